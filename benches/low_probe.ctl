* ==============================================================================
* benches/low_probe.ctl   one second input after a low gap
* ==============================================================================

* ------------------------------------------------------------------ run
* The measures are reset in the const plot before the run, because a failed
* meas leaves whatever value its vector held, here the last probe's.
setplot const
let probes = probes + 1
let e2 = -1
let f2 = -1
let r2 = -1
alterparam t_gap = $&gap
reset
tran 1p 8n
meas tran e2 when v(in)=$&half rise=2
meas tran f2 when v(pre_n)=$&half fall=2
meas tran r2 when v(pre_n)=$&half rise=2
destroy all

* ------------------------------------------------------------------ second pulse
* It counts only if it starts after the second rising edge and ends, and it
* is full within 10 % of t_p_ns.
let width2_ns = -1
if e2 gt 0 and f2 gt e2 and r2 gt f2
  let width2_ns = (r2 - f2) * 1e9
end
let full = abs(width2_ns - t_p_ns) lt 0.1 * t_p_ns
