* coincidence detector single spikes and runts
* ==============================================================================
* benches/single.sp   output spikes of lone spikes and runts
* ==============================================================================

.include detector.spice
.csparam t_first = {t_first}
.csparam t_w     = {t_w}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------ cases
* A alone and B alone, the idle input parked 1 s out, then a 50 ps runt on
* one input rising with a full spike on the other. The 9.7 ps step stays off
* the grid of the sources' corners (benches/rate.sp).
*                     a   b   runt_a  runt_b
compose park_a values 0   1   0       0
compose park_b values 1   0   0       0
compose runt_a values 0   0   1       0
compose runt_b values 0   0   0       1
let t_runt = 50p
let t_tail = 8n
let t_stop = t_first + t_w + t_tail
let k = 0

shell rm -f cases.txt wave_*.txt
shell sh -c "date +%s.%N > clock.txt"
foreach case a b runt_a runt_b
  let t_a  = t_first + park_a[k]
  let t_b  = t_first + park_b[k]
  let t_wa = t_w - runt_a[k] * (t_w - t_runt)
  let t_wb = t_w - runt_b[k] * (t_w - t_runt)
  alterparam t_a  = $&t_a
  alterparam t_b  = $&t_b
  alterparam t_wa = $&t_wa
  alterparam t_wb = $&t_wb
  reset
  tran 9.7p $&t_stop
  wrdata wave_{$case}.txt v(out) v(ina) v(inb) v(xdut.mem) v(xdut.pa) v(xdut.pb)
  echo "$case $&t_a $&t_b $&t_wa $&t_wb $&t_stop" >> cases.txt
  destroy all
  let k = k + 1
end
shell sh -c "date +%s.%N >> clock.txt"

let cases = k
print cases
.endc
.end
