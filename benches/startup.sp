* coincidence detector start-up
* ==============================================================================
* benches/startup.sp   output spikes after the supplies ramp from 0
* ==============================================================================

* rst is held from the start of the ramp to t_rst_min after its end. The
* first input comes t_ready after rst falls; A may pulse a second time at t_a2.
.param t_ramp=100n t_rst_min=2u t_ready=6n t_w=1n t_s=30p dvtau=0
.param t_rst={t_ramp+t_rst_min} t_first={t_rst+t_ready} t_fine={t_rst-2n}
.param t_a={t_first} t_a2=1 t_b={t_first}
.csparam t_ramp    = {t_ramp}
.csparam t_rst     = {t_rst}
.csparam t_first   = {t_first}
.csparam t_w       = {t_w}

* ------------------------------------------------------------------ supplies
* vdd, iref and vtau ramp together from 0, and rst follows vdd.
vdd   vdd   0     pwl(0 0 {t_ramp} {vdd})
iref  vdd   iref  pwl(0 0 {t_ramp} 1u)
vtau  vtau  0     pwl(0 0 {t_ramp} {vdd/2 + dvtau})
vrst  rst   0     pwl(0 0 {t_ramp} {vdd} {t_rst} {vdd} {t_rst+t_s} 0)

* ------------------------------------------------------------------ pacer
* ngspice keeps one maximum step for a whole run. A breakpoint every 40 ps
* from t_fine on holds the steps near 10 ps around the events, while the ramp
* and the wait in rst take steps of up to 0.97 ns, off the grid of the
* sources' corners (benches/rate.sp).
vpace pace  0     pwl(0 0 40p 1 80p 0 r=0 td={t_fine})
rpace pace  0     1k

* ------------------------------------------------------------------ detector
va    ina   0     pwl(0 0 {t_a} 0 {t_a+t_s} {vdd} {t_a+t_w} {vdd} {t_a+t_w+t_s} 0
+                     {t_a2} 0 {t_a2+t_s} {vdd} {t_a2+t_w} {vdd} {t_a2+t_w+t_s} 0)
vb    inb   0     pwl(0 0 {t_b} 0 {t_b+t_s} {vdd} {t_b+t_w} {vdd} {t_b+t_w+t_s} 0)
Xdut  ina   inb   out   rst   iref  vtau  vdd   0   coincidence
Cl    out   0     20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------ cases
* quiet: a lone spike on A, then 20 ns later a pair with A 4 ns ahead.
* near: a pair at 0, +0.5 or -0.5 ns as the first event after rst.
*                       quiet  near_0  near_pos  near_neg
compose delay_a  values 0      0       0         0.5n
compose delay_a2 values 20n    0       0         0
compose delay_b  values 24n    0       0.5n      0
compose park_a2  values 0      1       1         1
let t_tail = 8n
let k = 0

shell rm -f cases.txt wave_*.txt
shell sh -c "date +%s.%N > clock.txt"
foreach case quiet near_0 near_pos near_neg
  let t_a    = t_first + delay_a[k]
  let t_a2   = t_first + delay_a2[k] + park_a2[k]
  let t_b    = t_first + delay_b[k]
  let t_stop = t_first + delay_a[k] + delay_b[k] + t_w + t_tail
  alterparam t_a  = $&t_a
  alterparam t_a2 = $&t_a2
  alterparam t_b  = $&t_b
  reset
  tran 0.97n $&t_stop 0 0.97n uic
  wrdata wave_{$case}.txt v(out) v(ina) v(inb) v(rst) v(vdd) v(xdut.mem) v(xdut.gtau) v(xdut.vw)
  echo "$case $&t_ramp $&t_rst $&t_a $&t_a2 $&t_b $&t_w $&t_stop" >> cases.txt
  destroy all
  let k = k + 1
end
shell sh -c "date +%s.%N >> clock.txt"

let cases = k
print cases
.endc
.end
