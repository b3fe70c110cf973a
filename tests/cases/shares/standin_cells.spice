* ==============================================================================
* tests/cases/shares/standin_cells.spice   a detector that fires by its separation
* ==============================================================================

* out spikes when B follows A by less than edge_pos or leads it by less than
* edge_neg, which the test sets; pa, pb and mem stay at rest
.subckt coincidence ina inb out rst iref vtau vdd vss
.param fire={(t_b - t_a < edge_pos) && (t_a - t_b < edge_neg) ? 1 : 0}
Vout out vss pwl(0 0 2n 0 2.03n {1.8*fire} 2.33n {1.8*fire} 2.36n 0)
Vpa  pa  vss 1.8
Vpb  pb  vss 1.8
Vmem mem vss 1.8
.ends coincidence
