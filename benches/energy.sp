* coincidence detector energy per spike
* ==============================================================================
* benches/energy.sp   burst and idle supply charge of the detector
* ==============================================================================

.include rate.spice
.csparam t_first  = {t_first}
.csparam t_period = {t_period}
.csparam t_w      = {t_w}
.csparam pairs    = {pairs}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------ window
* From 0.5 ns before the first pair to 20 ns after the last pair's slot, by
* when the refractory node and the membrane are back at rest. The idle run
* parks the burst 1 s out and gives the static charge over the same window.
let t_start = t_first - 0.5n
let t_end   = t_first + pairs * t_period + 20n
let t_stop  = t_end + 1n
let t_burst = t_first
let t_park  = 1

* ------------------------------------------------------------------ runs
* The maximum step stays off the 1 ps grid of the sources' corners, as in
* benches/rate.sp. reset evaluates the .csparam lines again, so t_first
* reads 1 s once parked and the burst takes its start from t_burst. The
* charge comes from integ() on the simulator's own points, since meas integ
* read 0.3 % high on the burst.
shell rm -f charge.txt wave_*.txt
shell sh -c "date +%s.%N > clock.txt"

* idle
alterparam t_first = $&t_park
reset
tran 97.3p $&t_stop
let charge = integ(i(vdd))
meas tran q_start find charge at=$&t_start
meas tran q_end find charge at=$&t_end
let charge = q_end - q_start
wrdata wave_idle.txt i(vdd) v(out) v(ina) v(inb)
echo "idle $&t_start $&t_end $&charge" >> charge.txt
destroy all

* burst
alterparam t_first = $&t_burst
reset
tran 23.7p $&t_stop
let charge = integ(i(vdd))
meas tran q_start find charge at=$&t_start
meas tran q_end find charge at=$&t_end
let charge = q_end - q_start
wrdata wave_burst.txt i(vdd) v(out) v(ina) v(inb)
echo "burst $&t_start $&t_end $&charge" >> charge.txt
destroy all
shell sh -c "date +%s.%N >> clock.txt"
.endc
.end
