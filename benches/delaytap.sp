* delay tap of the converter's line
* ==============================================================================
* benches/delaytap.sp   delay and pulse width of one delay_tap
* ==============================================================================

.param t_start=0.5n t_w=1n t_s=50p c_wire=0

* ------------------------------------------------------------------ supply and bias
vdd   vdd   0     {vdd}
iref  vdd   iref  1u
vtau  vtau  0     {vdd/2}
vrst  rst   0     0
XBS   iref  vtau  vw    gtau  vleak vrfr  vp    vdd   0     bias_slice

* ------------------------------------------------------------------ line
* An ideal 1 ns pulse is shaped by the first tap. Each tap output carries the
* next tap and one pulse generator input, as in the line, so that the tap
* under test (XT) sees the edges and the load of a tap in the middle of it.
* c_wire adds the wire to the next tap and detector, none by default.
vsrc  src   0     pwl(0 0 {t_start} 0 {t_start+t_s} {vdd} {t_start+t_w} {vdd} {t_start+t_w+t_s} 0)
XS    src   in    vdd   0     delay_tap
XT    in    out   vdd   0     delay_tap
XN    out   next  vdd   0     delay_tap
Cwire out   0     {c_wire}

* detector inputs
XPI   in    pre_i rst   vp    vdd   0     pulse_gen
XPO   out   pre_o rst   vp    vdd   0     pulse_gen
XSI   pre_i post  vw    gtau  vdd   0     dpi_synapse
XSO   pre_o post  vw    gtau  vdd   0     dpi_synapse
vpost post  0     {vdd-0.3}

* rst is held low, so the latches are guided to their state after rst
* (benches/detector.spice).
.nodeset v(xpi.q)=0 v(xpo.q)=0 v(xpi.qb)={vdd} v(xpo.qb)={vdd}

.csparam t_start = {t_start}
.csparam t_w     = {t_w}
.csparam t_s     = {t_s}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------ run
let t_stop = 4n
shell rm -f source.txt wave.txt
shell sh -c "date +%s.%N > clock.txt"
tran 1p $&t_stop 0 1p
wrdata wave.txt v(src) v(in) v(out) v(next) v(pre_o)
echo "source $&t_start $&t_w $&t_s $&t_stop" > source.txt
shell sh -c "date +%s.%N >> clock.txt"
.endc
.end
