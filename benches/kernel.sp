* coincidence detector kernel
* ==============================================================================
* benches/kernel.sp   near pairs and bisected kernel edges of the detector
* ==============================================================================

.include detector.spice
.csparam t_first = {t_first}
.csparam t_w     = {t_w}
.csparam dvtau   = {dvtau}

.control
set num_threads=1
.include pair_setup.ctl

* ------------------------------------------------------------------ near pairs
* The search below probes 0 and 0.5 ns of each sign; these are the rest of
* the near set, and the zero-separation pair with narrow inputs.
set role = near
let sep  = 0.25n
let sign = -1
.include pair_probe.ctl
let sign = 1
.include pair_probe.ctl

set role = narrow
let sep     = 0
let width_a = 0.3n
let width_b = 0.3n
.include pair_probe.ctl

* ------------------------------------------------------------------ edges
set role = kernel
.include edge_search.ctl

shell sh -c "date +%s.%N >> clock.txt"
print probes
.endc
.end
