* coincidence detector far pairs
* ==============================================================================
* benches/far.sp   output spikes of pairs far outside the kernel
* ==============================================================================

.include detector.spice
.csparam t_first = {t_first}
.csparam t_w     = {t_w}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------ pairs
* The leading input rises at t_first and the other one its delay later. The
* delays are all positive, since compose would take "0 -4n" for a subtraction.
* The 9.7 ps step stays off the grid of the sources' corners (benches/rate.sp).
*                      p4  p6  p10  p20  m4  m6  m10  m20
compose delay_a values 0   0   0    0    4n  6n  10n  20n
compose delay_b values 4n  6n  10n  20n  0   0   0    0
let t_tail = 8n
let k = 0

shell rm -f cases.txt wave_*.txt
shell sh -c "date +%s.%N > clock.txt"
foreach pair p4 p6 p10 p20 m4 m6 m10 m20
  let t_a    = t_first + delay_a[k]
  let t_b    = t_first + delay_b[k]
  let t_stop = t_first + delay_a[k] + delay_b[k] + t_tail
  alterparam t_a = $&t_a
  alterparam t_b = $&t_b
  reset
  tran 9.7p $&t_stop
  wrdata wave_{$pair}.txt v(out) v(ina) v(inb) v(xdut.mem)
  echo "$pair $&t_a $&t_b $&t_w $&t_w $&t_stop" >> cases.txt
  destroy all
  let k = k + 1
end
shell sh -c "date +%s.%N >> clock.txt"

let cases = k
print cases
.endc
.end
