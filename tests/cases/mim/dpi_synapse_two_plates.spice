* dpi_synapse, hand-written extraction with C_syn split in two plates
.subckt dpi_synapse pre_n post vw vtau vdd vss
X0 syn pre_n vdd vdd sky130_fd_pr__pfet_01v8 ad=0.82 pd=4.82 as=0.53 ps=2.53 w=2 l=0.15
X1 syn vtau vss vss sky130_fd_pr__nfet_01v8 ad=0.07 pd=0.78 as=0.1425 ps=1.57 w=0.5 l=4
X2 son syn vss vss sky130_fd_pr__nfet_01v8 ad=0.41 pd=2.82 as=0.265 ps=1.53 w=1 l=0.15
X3 son syn vdd vdd sky130_fd_pr__pfet_01v8 ad=0.47075 pd=2.53 as=0.51125 ps=2.53 w=2 l=0.15
X4 syn vss sky130_fd_pr__cap_mim_m3_1 l=1.6 w=1.6
X5 syn vss sky130_fd_pr__cap_mim_m3_1 l=1 w=1
Cw0 syn vss 1.2e-15
Cw1 pre_n syn 5e-16
Cw2 son syn 3e-16
Cw3 son vss 1e-15
.ends dpi_synapse
