* lif_neuron, hand-written extraction with a garbled wiring value
.subckt lif_neuron mem out rst vleak vrfr vdd vss
X0 mem vss sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X1 n1 mem vss vss sky130_fd_pr__nfet_01v8 ad=0.41 pd=2.82 as=0.41 ps=2.82 w=1 l=0.15
X2 n1 mem vdd vdd sky130_fd_pr__pfet_01v8 ad=0.82 pd=4.82 as=0.82 ps=4.82 w=2 l=0.15
X3 mem vleak vdd vdd sky130_fd_pr__pfet_01v8 ad=0.07 pd=0.78 as=0.07 ps=0.78 w=0.5 l=4
Cw0 mem vss 3e-15
Cw1 mem vdd 1.5e-15ff
Cw2 mem n1 5e-16
Cw3 n1 vss 1e-15
.ends lif_neuron
