* coincidence detector pair rate
* ==============================================================================
* benches/rate.sp   highest rate of coincident pairs that each fire once
* ==============================================================================

.include rate.spice
.csparam t_first = {t_first}
.csparam t_w     = {t_w}
.csparam pairs   = {pairs}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------ bursts
* Rates rise, each burst after its own rst, until a burst does not cross
* 0.9 VDD once for every pair; the post script judges each pair's slot. Inputs
* stay 1 ns wide, which leaves them low for 0.67 ns at 600 MHz.
* The maximum step stays off the 1 ps grid of the sources' corners. With a
* 20 ps step, runs ended in "timestep too small" at a corner of vb or at the
* stop time, 2.5e-23 s short of it.
let level     = 0.9 * vsupply
let t_tail    = 6n
let crossings = 0
let bursts    = 0

shell rm -f bursts.txt wave_*.txt
shell sh -c "date +%s.%N > clock.txt"
foreach rate 50 100 200 300 400 500 600
  let t_period = 1u / $rate
  let t_stop   = t_first + pairs * t_period + t_tail
  alterparam t_period = $&t_period
  reset
  tran 23.7p $&t_stop
  wrdata wave_{$rate}.txt v(out) v(ina) v(inb)

  * crossings of 0.9 VDD
  let high      = v(out) gt level
  let samples   = length(high)
  let rising    = high[1, samples - 1] gt high[0, samples - 2]
  let crossings = floor(mean(rising) * length(rising) + high[0] + 0.5)
  destroy all

  let bursts = bursts + 1
  echo "r$rate $&t_period $&t_w $&t_stop $&crossings" >> bursts.txt
  if crossings ne pairs
    break
  end
end
shell sh -c "date +%s.%N >> clock.txt"

print bursts
.endc
.end
