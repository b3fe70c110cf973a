* coincidence detector kernel over mismatch
* ==============================================================================
* benches/mc.sp   both kernel edges of one mismatch sample
* ==============================================================================

.include detector.spice
.csparam t_first = {t_first}
.csparam t_w     = {t_w}
.csparam dvtau   = {dvtau}

.control
set num_threads=1
.include pair_setup.ctl
shell rm -f levels.txt

* ------------------------------------------------------------------ levels at rest
* The bias lines at rest, before the search and again after it, so that a
* sample whose devices changed between probes shows.
op
echo "first $&v(xdut.vw) $&v(xdut.gtau) $&v(xdut.vleak) $&v(xdut.vrfr) $&v(xdut.vp) $&v(xdut.mem)" >> levels.txt
destroy all

* ------------------------------------------------------------------ edges
set role = mc
.include edge_search.ctl

* ------------------------------------------------------------------ repeat
* The zero-separation pair once more, against the search's first probe.
set role = repeat
let sep     = 0
let sign    = 1
let width_a = t_w
let width_b = t_w
.include pair_probe.ctl

op
echo "last $&v(xdut.vw) $&v(xdut.gtau) $&v(xdut.vleak) $&v(xdut.vrfr) $&v(xdut.vp) $&v(xdut.mem)" >> levels.txt
destroy all

shell sh -c "date +%s.%N >> clock.txt"
print probes
.endc
.end
