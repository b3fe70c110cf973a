* ==============================================================================
* benches/pair_probe.ctl   one input pair, its spike count and record
* ==============================================================================

* ------------------------------------------------------------------ pair
* It reads role and the vectors of pair_setup.ctl. sep is the magnitude and
* sign the order: B leads when sign is negative.
let probes = probes + 1
let t_a    = t_first
let t_b    = t_first + sep
if sign lt 0
  let t_a  = t_first + sep
  let t_b  = t_first
end
let t_stop = t_first + sep + t_tail
alterparam t_a  = $&t_a
alterparam t_b  = $&t_b
alterparam t_wa = $&width_a
alterparam t_wb = $&width_b
reset
tran $&t_grid $&t_stop 0 $&t_max
wrdata wave_{$&probes}.txt v(out) v(ina) v(inb) v(xdut.mem) v(vtau) v(xdut.pa) v(xdut.pb)

* ------------------------------------------------------------------ spikes
.include spike_count.ctl
destroy all

* ------------------------------------------------------------------ record
let sep_ns = sign * sep * 1e9
let wa_ns  = width_a * 1e9
let wb_ns  = width_b * 1e9
echo "$&probes {$role} $&sep_ns $&wa_ns $&wb_ns $&dvtau_v $&count" >> probes.txt
