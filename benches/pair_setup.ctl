* ==============================================================================
* benches/pair_setup.ctl   settings and records of the detector pair probes
* ==============================================================================

set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------ settings
* The window counts steps of the 2 ps grid, so 50 of them span 100 ps. A
* probe stops 5 ns after its later input, once the membrane is past its peak,
* and the step is held to 10 ps, the largest that leaves the edges unchanged
* within the 10 ps resolution.
let t_tail     = 5n
let t_grid     = 2p
let t_max      = 10p
let level_high = 0.9 * vsupply
let level_low  = 0.1 * vsupply
let window     = 50
let bound      = 16n
let resolution = 10p

* ------------------------------------------------------------------ state
* Every vector that outlives a probe is made here, in the const plot, because
* a let under an analysis plot makes a new vector there, which destroy all
* removes. The probes and the search read and write only these.
let probes   = 0
let sep      = 0
let sign     = 1
let width_a  = t_w
let width_b  = t_w
let dvtau_v  = dvtau
let count    = 0
let fired    = 0
let stage    = 0
let zero     = -1
let lo       = -1
let hi       = -1
let edge     = 0
let edge_ns  = 0
let edge_pos = -1
let edge_neg = -1
let sep_ns   = 0
let wa_ns    = 0
let wb_ns    = 0
let t_a      = 0
let t_b      = 0
let t_stop   = 0

shell rm -f probes.txt edges.txt wave_*.txt
shell sh -c "date +%s.%N > clock.txt"
