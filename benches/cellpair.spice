* ==============================================================================
* benches/cellpair.spice   two synapses and a neuron with ideal bias
* ==============================================================================

.param t_first=10n t_a={t_first} t_b={t_first} t_p=0.15n t_s=30p
.param i_w=10.5u i_tau=12u k_tau=1 i_leak=8u i_rfr=8u

* ------------------------------------------------------------------ supplies
vdd   vdd   0  {vdd}
vrst  rst   0  pwl(0 {vdd} 2n {vdd} 2.05n 0)

* ------------------------------------------------------------------ bias replicas
* each one finger of the device that it biases in the cell, at that device's
* current over its finger count
XBw   vw    vw    0     0    sky130_fd_pr__nfet_01v8  w=0.5  l=3
Iw    vdd   vw    {i_w/6}
Cdw   vw    0     300f
XBt   vtau  vtau  0     0    sky130_fd_pr__nfet_01v8  w=0.5  l=4
It    vdd   vtau  {i_tau*k_tau/4}
Cdt   vtau  0     300f
XBl   vleak vleak vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=1.8
Il    vleak 0     {i_leak/6}
Cdl   vleak vdd   300f
XBf   vrfr  vrfr  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=2
If    vrfr  0     {i_rfr/4}
Cdf   vrfr  vdd   300f

* ------------------------------------------------------------------ detector
va    pa    0     pwl(0 {vdd} {t_a} {vdd} {t_a+t_s} 0 {t_a+t_p} 0 {t_a+t_p+t_s} {vdd})
vb    pb    0     pwl(0 {vdd} {t_b} {vdd} {t_b+t_s} 0 {t_b+t_p} 0 {t_b+t_p+t_s} {vdd})
XA    pa    mem   vw    vtau  vdd   0     dpi_synapse
XB    pb    mem   vw    vtau  vdd   0     dpi_synapse
XN    mem   out   rst   vleak vrfr  vdd   0   lif_neuron
Cl    out   0     20f
