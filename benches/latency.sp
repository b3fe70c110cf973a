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
* A copy of the neuron's threshold inverter (Mi1n, Mi1p) with its input on a
* source gives the transfer curve. It is written out here rather than taken
* as a second lif_neuron, because a deck's own instance of a drawn cell
* would bring in that cell's extracted view, which then also replaces the
* neuron inside the detector. Keep the fingers of cells/lif_neuron.spice,
* because the kit's models are binned by width and one device of the total
* width switches at another level.
.subckt trip_copy in vdd vss
XMi1n_1 n1  in    vss   vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15
XMi1n_2 n1  in    vss   vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15
XMi1p_1 n1  in    vdd   vdd  sky130_fd_pr__pfet_01v8  w=2 l=0.15
XMi1p_2 n1  in    vdd   vdd  sky130_fd_pr__pfet_01v8  w=2 l=0.15
.ends trip_copy
vtrip trip_in 0        {vdd}
Xtrip trip_in vdd   0     trip_copy

.control
set num_threads=1
.include pair_setup.ctl

* ------------------------------------------------------------------ trip point
* Each point solves the whole detector too, so the sweep steps 5 mV and the
* post script interpolates between points. rst is held through the sweep,
* because at ff_cold the detector at rest needs gmin stepping at every point.
alterparam rst_held = 1
reset
dc vtrip 0 $&vdd_v 5m
wrdata trip.txt v(trip_in) v(xtrip.n1)
destroy all
alterparam rst_held = 0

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
