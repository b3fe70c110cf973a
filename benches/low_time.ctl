* ==============================================================================
* benches/low_time.ctl   least input low time before a full second pulse
* ==============================================================================

* ------------------------------------------------------------------ settings
* The gap is the input's low time at half supply. It starts at twice the
* input slew t_slew, because at one slew the input's corners meet and below
* it the source's time points would run backwards.
setplot const
let probes     = 0
let gap        = 0
let full       = 0
let width2_ns  = -1
let e2         = -1
let f2         = -1
let r2         = -1
let low_end    = 2 * t_slew
let high_end   = 1n
let resolution = 5p
let lo         = low_end
let hi         = high_end
let full_low   = 0
let full_high  = 0

* ------------------------------------------------------------------ bracket ends
* low_bracketed is 1 when the low end gives no full pulse and the high end
* does, and low_min_ns is then the upper end of the final bracket. It is 0
* when the low end already gives one, and low_min_ns is low_end, a bound
* only. It is -1, with low_min_ns -1, when the high end gives none or the
* inputs are unusable.
let low_bracketed = -1
let low_min_ns    = -1
if t_p_ns gt 0 and t_slew gt 0 and low_end lt high_end
  let gap = high_end
.include low_probe.ctl
  let full_high = full
  let gap = low_end
.include low_probe.ctl
  let full_low = full
end
if full_high gt 0 and full_low gt 0
  let low_bracketed = 0
  let low_min_ns    = low_end * 1e9
end

* ------------------------------------------------------------------ bisection
if full_high gt 0 and full_low eq 0
  while hi - lo gt resolution
    let gap = (lo + hi) / 2
.include low_probe.ctl
    if full gt 0
      let hi = gap
    else
      let lo = gap
    end
  end
  let low_bracketed = 1
  let low_min_ns    = hi * 1e9
end
