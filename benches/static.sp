* coincidence detector static current
* ==============================================================================
* benches/static.sp   supply current with the inputs idle
* ==============================================================================

.include detector.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------ idle run
* Both inputs parked 1 s out. The bias lines settle within 50 ns of rst at
* every corner, so the average is taken from 50 to 250 ns. Steps near 1 ns
* make the current through the decoupling ring from point to point, which
* the average over the window removes; 0.97 ns keeps them off the grid of the
* sources' corners (benches/rate.sp).
let t_start = 50n
let t_end   = 250n
alterparam t_a = 1
alterparam t_b = 1
reset

shell rm -f charge.txt wave_idle.txt
shell sh -c "date +%s.%N > clock.txt"
tran 0.97n $&t_end
shell sh -c "date +%s.%N >> clock.txt"
wrdata wave_idle.txt i(vdd) v(out) v(ina) v(inb)
let charge = integ(i(vdd))
meas tran q_start find charge at=$&t_start
meas tran q_end find charge at=$&t_end
let charge = q_end - q_start
echo "idle $&t_start $&t_end $&charge" > charge.txt
destroy all

* ------------------------------------------------------------------ operating point
* The same circuit at DC with rst low, as a cross-check of the window.
alter vrst dc = 0
op
let op_ua = -i(vdd) * 1e6
print op_ua
.endc
.end
