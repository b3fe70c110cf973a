* ==============================================================================
* benches/detector.spice   the coincidence detector with its sources
* ==============================================================================

* Input spikes rise at t_a and t_b and stay high t_wa and t_wb. A lone spike
* parks the other input's edge past the end of its run (t_b = 1 s). rst is
* low from the start, so a run starts from the operating point at rest; a
* bench that needs rst sets rst_held = 1 and releases it at t_rst.
.param t_rst=1n rst_held=0 t_first=0.5n t_a={t_first} t_b={t_first} t_w=1n t_wa={t_w} t_wb={t_w} t_s=30p
.param dvtau=0 vtau_lo=-0.12 vtau_hi=0.04
.csparam vsupply = {vdd}

* ------------------------------------------------------------------ supplies
vdd   vdd   0     {vdd}
iref  vdd   iref  1u
vtau  vtau  0     {vdd/2 + dvtau}
vrst  rst   0     pwl(0 {vdd*rst_held} {t_rst} {vdd*rst_held} {t_rst+t_s} 0)

* With rst low the operating point may put a pulse generator's latch at its
* metastable balance (q and qb near 0.85 V, seen in one mismatch sample at
* tt), where a transient leaves it, so the latches are guided to their state
* after rst. The neuron has a second operating point too, with mem held near
* its inverter's threshold by Mfb (0.885 V in one sample at tt, which then
* fired at every separation), so mem is guided to its rest at vdd. Every
* probe checks that pa, pb and mem start high and out low.
.nodeset v(xdut.xpa.q)=0 v(xdut.xpb.q)=0 v(xdut.xpa.qb)={vdd} v(xdut.xpb.qb)={vdd} v(xdut.mem)={vdd}

* ------------------------------------------------------------------ detector
va    ina   0     pwl(0 0 {t_a} 0 {t_a+t_s} {vdd} {t_a+t_wa} {vdd} {t_a+t_wa+t_s} 0)
vb    inb   0     pwl(0 0 {t_b} 0 {t_b+t_s} {vdd} {t_b+t_wb} {vdd} {t_b+t_wb+t_s} 0)
Xdut  ina   inb   out   rst   iref  vtau  vdd   0   coincidence
Cl    out   0     20f
