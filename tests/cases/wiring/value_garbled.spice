* dpi_synapse, hand-written extraction with a garbled capacitance
.subckt dpi_synapse pre_n post vw vtau vdd vss
X0 syn pre_n vdd vdd sky130_fd_pr__pfet_01v8 ad=0.28 pd=2.28 as=0.57 ps=4.57 w=2 l=0.15
X1 syn vtau vss vss sky130_fd_pr__nfet_01v8 ad=0.07 pd=0.78 as=0.1425 ps=1.57 w=0.5 l=4
X2 son syn vss vss sky130_fd_pr__nfet_01v8 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=0.15
X3 son syn vdd vdd sky130_fd_pr__pfet_01v8 ad=0.57 pd=4.57 as=0.57 ps=4.57 w=2 l=0.15
X4 sw son vss vss sky130_fd_pr__nfet_01v8 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=0.15
X5 sw son vdd vdd sky130_fd_pr__pfet_01v8 ad=0.4275 pd=3.57 as=0.4275 ps=3.57 w=1.5 l=0.15
X6 post sw x vss sky130_fd_pr__nfet_01v8 ad=0.57 pd=4.57 as=0.57 ps=4.57 w=2 l=0.15
X7 x vw vss vss sky130_fd_pr__nfet_01v8 ad=0.07 pd=0.78 as=0.1425 ps=1.57 w=0.5 l=3
X8 syn vss sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
Cw0 syn vss 4e-15
Cw1 syn vdd 1.5e-15
Cw2 son syn 5e-16
Cw3 son vss 2e-15ff
Cw4 son sw 5e-16
Cw5 sw vss 2.5e-15
Cw6 vss x 3e-15
Cw7 vdd vss 1e-14
.ends dpi_synapse
