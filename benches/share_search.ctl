* ==============================================================================
* benches/share_search.ctl   both kernel edges from a start bracket, in ps
* ==============================================================================

* ------------------------------------------------------------------ search
* It reads pos_lo, pos_hi, neg_lo, neg_hi, step_ps and bound_ps, all in ps and
* made in the const plot before the first probe. Every separation is a whole
* number of ps, so the probe records stay exact at 1 ps. The lower end must
* fire and the upper end must be silent; an end that does not is moved out by
* the bracket width, doubled at each move, and the old end closes the other
* side. Bisection stops at step_ps. Each side writes its final bracket to
* brackets.txt, with -1 for an end that was never found (a silent pair at
* 0 ps or a pair still firing at bound_ps).
set side = pos
let sign   = 1
let lo_ps  = pos_lo
let hi_ps  = pos_hi
let widen  = pos_hi - pos_lo
let stage  = 0
let closed = 0

while sign ne 0
  * next separation, or none once the bracket is closed or lost
  let sep_ps = -1
  if stage eq 0
    let sep_ps = lo_ps
  end
  if stage eq 1
    let sep_ps = hi_ps
  end
  if stage eq 2 and hi_ps - lo_ps gt step_ps
    let sep_ps = floor((lo_ps + hi_ps) / 2)
  end

  if sep_ps ge 0
    let sep = sep_ps * 1p
.include pair_probe.ctl

    * lower end
    if stage eq 0
      if fired gt 0
        let stage = 1
        if closed gt 0
          let stage = 2
        end
      else
        if lo_ps le 0
          let lo_ps = -1
          let stage = 3
        else
          let hi_ps  = lo_ps
          let closed = 1
          let lo_ps  = lo_ps - widen
          if lo_ps lt 0
            let lo_ps = 0
          end
          let widen  = 2 * widen
        end
      end
    else
      * upper end
      if stage eq 1
        if fired gt 0
          if hi_ps ge bound_ps
            let hi_ps = -1
            let stage = 3
          else
            let lo_ps = hi_ps
            let hi_ps = hi_ps + widen
            let widen = 2 * widen
          end
        else
          let stage = 2
        end
      else
        * bisection
        if fired gt 0
          let lo_ps = sep_ps
        else
          let hi_ps = sep_ps
        end
      end
    end
  else
    * bracket, then the other sign
    echo "{$role} $side $&lo_ps $&hi_ps" >> brackets.txt
    if sign gt 0
      set side = neg
      let sign   = -1
      let lo_ps  = neg_lo
      let hi_ps  = neg_hi
      let widen  = neg_hi - neg_lo
      let stage  = 0
      let closed = 0
    else
      let sign = 0
    end
  end
end
