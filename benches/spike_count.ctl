* ==============================================================================
* benches/spike_count.ctl   firing spikes of out on the tran grid
* ==============================================================================

* ------------------------------------------------------------------ held stretches
* It reads level_high, level_low and window and sets count and fired. held marks each
* grid point that starts a run of window steps above level_high.
linearize v(out)
let high  = v(out) gt level_high
let last  = length(high) - 1 - window
let held  = high[0, last]
let shift = 1
while shift le window
  let held  = held * high[shift, last + shift]
  let shift = shift + 1
end

* ------------------------------------------------------------------ returns
* A spike starts at a rise of held and counts once out is back below
* level_low. Rises before that return belong to the same spike, and a spike
* that the end of the run cuts off does not count. Indices of no event are
* pushed to none or past it, so vecmin finds the next event after a point.
let none    = length(high) + 1
let rises   = held[1, last] gt held[0, last - 1]
let rise_at = vector(last) + 1 + (1 - rises) * none
let low     = v(out) lt level_low
let low_at  = vector(length(low)) + (1 - low) * none
let count   = 0
let rise    = vecmin(rise_at)
if held[0] gt 0
  let rise = 0
end
while rise lt none
  let back = vecmin(low_at + (low_at le rise) * none)
  let rise = none
  if back lt none
    let count = count + 1
    let rise  = vecmin(rise_at + (rise_at le back) * none)
  end
end
let fired = count gt 0
