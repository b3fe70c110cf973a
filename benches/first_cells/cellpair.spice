* ==============================================================================
* benches/first_cells/cellpair.spice   the first cells (7a6128f) with ideal bias
* ==============================================================================

* The first pulse waits 30 ns, because rf climbs back from rst through the
* 1 uA refractory mirror for about 25 ns, and Mrst holds mem up until then.
.param t_first=30n t_a={t_first} t_b={t_first} t_p=0.25n t_s=30p
.param i_tau=2u k_tau=1

* ------------------------------------------------------------------ supplies
vdd   vdd   0  {vdd}
vrst  rst   0  pwl(0 {vdd} 2n {vdd} 2.05n 0)

* ------------------------------------------------------------------ bias replicas
* sizes and currents of the first working point
XBw   vw    vw    vdd   vdd  sky130_fd_pr__pfet_01v8  w=8    l=0.15
Iw    vw    0     110u
Cdw   vw    vdd   300f
XBr   vthr  vthr  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=2
Ir    vthr  0     0.05u
XBv   vrest vrest 0     0    sky130_fd_pr__nfet_01v8  w=2    l=0.25
Iv    vdd   vrest 0.05u
Cdv   vrest 0     300f
Er    vr2   0     vrest 0    1
XBt   vtau  vtau  vr2   0    sky130_fd_pr__nfet_01v8  w=0.42 l=0.15
It    vdd   vtau  {i_tau*k_tau}
Cdt   vtau  0     100f
XBl   vleak vleak vdd   vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.5
Il    vleak 0     8u
Cdl   vleak vdd   100f
XBf   vrfr  vrfr  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.5
If    vrfr  0     1u

* ------------------------------------------------------------------ detector
va    pa    0     pwl(0 {vdd} {t_a} {vdd} {t_a+t_s} 0 {t_a+t_p} 0 {t_a+t_p+t_s} {vdd})
vb    pb    0     pwl(0 {vdd} {t_b} {vdd} {t_b+t_s} 0 {t_b+t_p} 0 {t_b+t_p+t_s} {vdd})
XA    pa    mem   vw    vthr  vtau  vrest vdd 0 dpi_synapse
XB    pb    mem   vw    vthr  vtau  vrest vdd 0 dpi_synapse
XN    mem   out   rst   vleak vrfr  vdd   0   lif_neuron
Cl    out   0     20f
