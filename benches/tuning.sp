* coincidence detector kernel tuning
* ==============================================================================
* benches/tuning.sp   kernel edges at both ends of the vtau range
* ==============================================================================

.include detector.spice
.csparam t_first = {t_first}
.csparam t_w     = {t_w}
.csparam dvtau   = {dvtau}
.csparam vtau_lo = {vtau_lo}
.csparam vtau_hi = {vtau_hi}

.control
set num_threads=1
.include pair_setup.ctl

* ------------------------------------------------------------------ low end
let dvtau_v = vtau_lo
alterparam dvtau = $&dvtau_v
set role = lo
.include edge_search.ctl

* ------------------------------------------------------------------ high end
let dvtau_v = vtau_hi
alterparam dvtau = $&dvtau_v
set role = hi
.include edge_search.ctl

shell sh -c "date +%s.%N >> clock.txt"
print probes
.endc
.end
