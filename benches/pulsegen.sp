* pulse_gen characterisation
* ==============================================================================
* benches/pulsegen.sp   pulse width, input filter and low time of pulse_gen
* ==============================================================================

.param t_in=3n t_w=1n t_gap=1n t_w2=1n second=0 t_s=30p

* ------------------------------------------------------------------ bias and load
vdd   vdd   0     {vdd}
iref  vdd   iref  1u
vtau  vtau  0     {vdd/2}
vrst  rst   0     pwl(0 {vdd} 1n {vdd} {1n+t_s} 0)
XBS   iref  vtau  vw    gtau  vleak vrfr  vp    vdd   0     bias_slice
XS    pre_n post  vw    gtau  vdd   0     dpi_synapse
vpost post  0     {vdd-0.3}

* ------------------------------------------------------------------ one-shot
* The second spike, when asked for, rises t_gap after the first one falls.
vin   in    0     pwl(0 0 {t_in} 0 {t_in+t_s} {vdd} {t_in+t_w} {vdd} {t_in+t_w+t_s} 0
+                     {t_in+t_w+t_gap} 0 {t_in+t_w+t_gap+t_s} {vdd*second}
+                     {t_in+t_w+t_gap+t_w2} {vdd*second} {t_in+t_w+t_gap+t_w2+t_s} 0)
XP    in    pre_n rst   vp    vdd   0     pulse_gen

.csparam vhalf  = {vdd/2}
.csparam t_slew = {t_s}

.control
set num_threads=1

* ------------------------------------------------------------------ width
* Vectors that outlive a run are made first, in the const plot.
let half = vhalf
let t_p_ns = 0
let t_p_short_ns = 0
let delay_ns = 0
let ramp_ns = 0
let ignored_below_ns = 0
let lo = 0
let hi = 0
alterparam t_w = 1n
reset
tran 1p 6n
meas tran t_fall when v(pre_n)=$&half fall=1
meas tran t_rise when v(pre_n)=$&half rise=1
meas tran t_edge when v(in)=$&half rise=1
meas tran t_ramp when v(xp.ramp)=$&half rise=1
meas tran t_set when v(xp.set_n)=$&half fall=1
let t_p_ns = (t_rise - t_fall) * 1e9
let delay_ns = (t_fall - t_edge) * 1e9
let ramp_ns = (t_ramp - t_set) * 1e9
destroy all

alterparam t_w = 0.3n
reset
tran 1p 6n
meas tran t_fall when v(pre_n)=$&half fall=1
meas tran t_rise when v(pre_n)=$&half rise=1
let t_p_short_ns = (t_rise - t_fall) * 1e9
destroy all

* ------------------------------------------------------------------ input filter
* Widest input that gives no pulse and narrowest that does, bisected to 5 ps.
let lo = 10p
let hi = 0.3n
while hi - lo gt 5p
  let mid = (lo + hi) / 2
  alterparam t_w = $&mid
  reset
  tran 1p 5n
  meas tran low min v(pre_n)
  if low lt half
    let hi = mid
  else
    let lo = mid
  end
  destroy all
end
let ignored_below_ns = lo * 1e9

* ------------------------------------------------------------------ low time
* Least gap after a 1 ns spike for which a second 1 ns spike gives a full
* pulse, then one probe at the datasheet's 0.5 ns.
alterparam t_w = 1n
alterparam second = 1
.include low_time.ctl

let gap = 0.5n
.include low_probe.ctl
let width_at_datasheet_low_ns = width2_ns
let datasheet_low_ok = full

print t_p_ns t_p_short_ns delay_ns ramp_ns ignored_below_ns
print low_min_ns low_bracketed width_at_datasheet_low_ns datasheet_low_ok
.endc
.end
