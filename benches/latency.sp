* coincidence detector threshold-to-spike latency
* ==============================================================================
* benches/latency.sp   membrane threshold crossing to output spike
* ==============================================================================

.include detector.spice
.csparam t_first = {t_first}
.csparam t_w     = {t_w}
.csparam dvtau   = {dvtau}
.csparam vdd_v   = {vdd}

* ------------------------------------------------------------------ trip replica
* A second neuron with its membrane on a source gives the transfer curve of
* the threshold inverter Mi1n/Mi1p, whatever its sizes. The leak pfets are
* off, rst is low, and vrfr at 0 holds rf, which would float otherwise; none
* of them loads n1 at DC.
vtrip trip_in 0        {vdd}
Xtrip trip_in trip_out 0   vdd 0 vdd 0 lif_neuron

.control
set num_threads=1
.include pair_setup.ctl

* ------------------------------------------------------------------ trip point
* Each point solves the whole detector too, with gmin stepping at ff_cold, so
* the sweep steps 5 mV; the post script interpolates between points.
dc vtrip 0 $&vdd_v 5m
wrdata trip.txt v(trip_in) v(xtrip.n1)
destroy all

* ------------------------------------------------------------------ edges
set role = edge
.include edge_search.ctl

* ------------------------------------------------------------------ inside the edges
* The zero-separation pair of the search serves as the third case. An edge
* within 20 ps of 0 leaves its side without a probe.
set role = inside
let inside = 20p
let sep  = edge_pos - inside
let sign = 1
if sep gt 0
.include pair_probe.ctl
end
let sep  = edge_neg - inside
let sign = -1
if sep gt 0
.include pair_probe.ctl
end

shell sh -c "date +%s.%N >> clock.txt"
print probes
.endc
.end
