* coincidence detector sizing bench
* ==============================================================================
* tests/cases/sizing_pair.sp   pair bench and inverter trip sweep
* ==============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option rshunt=1e12

$cells

* ------------------------------------------------------------------ supplies
vdd   vdd   0  1.8
vrst  rst   0  pwl(0 1.8 2n 1.8 2.05n 0)

* ------------------------------------------------------------------ bias replicas
* each one finger of the device it biases, at that device's current over its fingers
XBw   vw    vw    0     0    sky130_fd_pr__nfet_01v8  w=$w_w    l=$l_w
Iw    vdd   vw    $i_w
Cdw   vw    0     300f
XBt   vtau  vtau  0     0    sky130_fd_pr__nfet_01v8  w=$w_tau  l=$l_tau
It    vdd   vtau  $i_tau
Cdt   vtau  0     300f
XBl   vleak vleak vdd   vdd  sky130_fd_pr__pfet_01v8  w=$w_leak l=$l_leak
Il    vleak 0     $i_leak
Cdl   vleak vdd   300f
XBf   vrfr  vrfr  vdd   vdd  sky130_fd_pr__pfet_01v8  w=$w_rfr  l=$l_rfr
If    vrfr  0     $i_rfr
Cdf   vrfr  vdd   300f

* ------------------------------------------------------------------ detector
va    pa    0     pwl($pulse_a)
vb    pb    0     pwl($pulse_b)
XA    pa    qa    vw    vtau  vdd   0     dpi_synapse
XB    pb    qb    vw    vtau  vdd   0     dpi_synapse
vqa   qa    mem   0
vqb   qb    mem   0
XN    mem   out   rst   vleak vrfr  vdd   0   $neuron
Cl    out   0     20f

* ------------------------------------------------------------------ trip replica
vm    mt    0     1.8
XTA   vdd   mt    vw    vtau  vdd   0     dpi_synapse
XTB   vdd   mt    vw    vtau  vdd   0     dpi_synapse
XT    mt    outt  rst   vleak vrfr  vdd   0   lif_neuron_open

.control
set num_threads=1
set wr_singlescale
tran 2p $t_end 0 5p
meas tran v_rest find v(mem) at=$t_rest
meas tran v_min min v(mem) from=$t_rest to=$t_end
meas tran i_rest find i(vqa) at=$t_rest
meas tran q_a integ i(vqa) from=$t_rest to=$t_end
wrdata {work}/wave.txt v(mem) v(out) i(vqa)
dc vm 0.3 1.5 1m
meas dc v_trip when v(xt.n1)=v(mt)
meas dc i_net find i(vm) when v(xt.n1)=v(mt)
.endc
.end
