* dpi_synapse and lif_neuron kernel edges
* ==============================================================================
* benches/celledge.sp   kernel edges of the detector cells by bisection
* ==============================================================================

.include cellpair.spice
.csparam t_first = {t_first}
.csparam t_p     = {t_p}
.csparam vsupply = {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "$&t_p" > pulse.txt

* ------------------------------------------------------------------ settings
* The window counts steps of the 2 ps tran grid, so 50 of them span 100 ps.
let t_tail     = 12n
let level_high = 0.9 * vsupply
let level_low  = 0.1 * vsupply
let window     = 50
let bound      = 16n
let resolution = 10p

* ------------------------------------------------------------------ bias
let vtau_v = 0
op
let vtau_v = v(vtau)
destroy all

* ------------------------------------------------------------------ search
* Stages per sign: 0 ns (only with A leading, as it serves both signs), 0.5 ns,
* 4 ns, then doubling from 4 ns while it fires and bisection once a probe is
* silent. The edge is the upper end of the final bracket. Vectors that outlive
* a probe are made here in the const plot, because a let under an analysis
* plot makes a new vector there, which destroy all removes.
set side = pos
let sign  = 1
let stage = 0
let zero  = -1
let lo    = -1
let hi    = -1
let sep   = 0
let count = 0
let fired = 0
let edge  = 0
let edge_pos_ns = -1
let edge_neg_ns = -1
let probes = 0

shell rm -f probes.txt edges.txt wave_*.txt
shell sh -c "date +%s.%N > clock.txt"
while sign ne 0
  * next separation, or none once the bracket is closed
  let sep = -1
  if stage eq 0
    let sep = 0
  end
  if stage eq 1 and zero gt 0
    let sep = 0.5n
  end
  if stage eq 2
    let sep = 4n
  end
  if stage eq 3 and hi lt 0 and lo lt bound
    let sep = 2 * lo
  end
  if stage eq 3 and hi ge 0 and hi - lo gt resolution
    let sep = (lo + hi) / 2
  end

  if sep ge 0
    * probe
    let t_a    = t_first
    let t_b    = t_first + sep
    if sign lt 0
      let t_a  = t_first + sep
      let t_b  = t_first
    end
    let t_stop = t_first + sep + t_tail
    alterparam t_a = $&t_a
    alterparam t_b = $&t_b
    reset
    tran 2p $&t_stop 0 5p
    wrdata wave_probe.txt v(out) v(pa) v(pb)

    * spikes
.include spike_count.ctl
    destroy all

    * bracket
    let probes = probes + 1
    let sep_ns = sign * sep * 1e9
    echo "$&sep_ns $&count" >> probes.txt
    if sep eq 0
      let zero = fired
      shell cp wave_probe.txt wave_zero.txt
    end
    if fired gt 0 and sep gt lo
      let lo = sep
      if sep gt 0
        shell cp wave_probe.txt wave_{$side}_fire.txt
      end
    end
    if fired eq 0 and (hi lt 0 or sep lt hi)
      let hi = sep
      if sep gt 0
        shell cp wave_probe.txt wave_{$side}_silent.txt
      end
    end
    if stage lt 3
      let stage = stage + 1
    end
  else
    * edge, then the other sign
    let edge = hi
    if hi lt 0
      let edge = bound
    end
    let edge_ns = edge * 1e9
    echo "$side $&edge_ns" >> edges.txt
    if sign gt 0
      let edge_pos_ns = edge_ns
      set side = neg
      let sign  = -1
      let stage = 1
      let lo = -1
      let hi = -1
      if zero gt 0
        let lo = 0
      else
        let hi = 0
      end
    else
      let edge_neg_ns = edge_ns
      let sign = 0
    end
  end
end
shell sh -c "date +%s.%N >> clock.txt"
shell rm -f wave_probe.txt

print edge_pos_ns
print edge_neg_ns
print probes
print vtau_v
.endc
.end
