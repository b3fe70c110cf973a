* ==============================================================================
* benches/edge_search.ctl   kernel edges of the detector by bisection
* ==============================================================================

* ------------------------------------------------------------------ search
* Stages per sign: 0 ns (only with A leading, as it serves both signs), 0.5 ns,
* 4 ns, then doubling from 4 ns while it fires and bisection once a probe is
* silent. The edge is the upper end of the final bracket, 0 when the pair at
* 0 ns is silent and the bound when no probe is. Edges go to edge_pos and
* edge_neg in seconds, and with the role to edges.txt in ns.
set side = pos
let sign     = 1
let stage    = 0
let zero     = -1
let lo       = -1
let hi       = -1
let width_a  = t_w
let width_b  = t_w
let edge_pos = -1
let edge_neg = -1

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
.include pair_probe.ctl

    * bracket
    if sep eq 0
      let zero = fired
    end
    if fired gt 0 and sep gt lo
      let lo = sep
    end
    if fired eq 0 and (hi lt 0 or sep lt hi)
      let hi = sep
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
    echo "{$role} $side $&edge_ns" >> edges.txt
    if sign gt 0
      let edge_pos = edge
      set side  = neg
      let sign  = -1
      let stage = 1
      let lo    = -1
      let hi    = -1
      if zero gt 0
        let lo = 0
      else
        let hi = 0
      end
    else
      let edge_neg = edge
      let sign     = 0
    end
  end
end
