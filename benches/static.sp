* coincidence detector static current
* ==============================================================================
* benches/static.sp   supply current in reset and with the inputs idle
* ==============================================================================

.include detector.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------ runs
* Both inputs parked 1 s out. rst is held high for the whole rst run, as
* between conversions, and falls at 1 ns in the idle run. The bias lines
* settle within 50 ns of rst at every corner, so the average is taken from
* 50 to 250 ns in both. Steps near 1 ns make the current through the
* decoupling ring from point to point, which the average over the window
* removes; 0.97 ns keeps them off the grid of the sources' corners
* (benches/rate.sp).
*                    rst  idle
compose t_held values 1    1n
let t_start = 50n
let t_end   = 250n
let k = 0
alterparam t_a = 1
alterparam t_b = 1
alterparam rst_held = 1

shell rm -f charge.txt wave_*.txt
shell sh -c "date +%s.%N > clock.txt"
foreach state rst idle
  let t_rst = t_held[k]
  alterparam t_rst = $&t_rst
  reset
  tran 0.97n $&t_end
  wrdata wave_{$state}.txt i(vdd) v(out) v(ina) v(inb) v(rst)
  let charge = integ(i(vdd))
  meas tran q_start find charge at=$&t_start
  meas tran q_end find charge at=$&t_end
  let charge = q_end - q_start
  echo "$state $&t_start $&t_end $&charge" >> charge.txt
  destroy all
  let k = k + 1
end
shell sh -c "date +%s.%N >> clock.txt"

* ------------------------------------------------------------------ operating points
* The same circuit at DC, rst high (vrst at 0 s) and then low, as a
* cross-check of the windows.
op
let op_rst_ua = -i(vdd) * 1e6
print op_rst_ua
alter vrst dc = 0
op
let op_idle_ua = -i(vdd) * 1e6
print op_idle_ua
.endc
.end
