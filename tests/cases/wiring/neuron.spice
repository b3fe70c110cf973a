* lif_neuron, hand-written extraction with mem and rf just past their limits
.subckt lif_neuron mem out rst vleak vrfr vdd vss
X0 mem vss sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X1 mem vleak vdd vdd sky130_fd_pr__pfet_01v8 ad=0.07 pd=0.78 as=0.1425 ps=1.57 w=0.5 l=1.8
X2 n1 mem vss vss sky130_fd_pr__nfet_01v8 ad=0.57 pd=4.57 as=0.57 ps=4.57 w=2 l=0.15
X3 n1 mem vdd vdd sky130_fd_pr__pfet_01v8 ad=1.14 pd=8.57 as=1.14 ps=8.57 w=4 l=0.15
X4 n2 n1 vss vss sky130_fd_pr__nfet_01v8 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=0.15
X5 out n2 vss vss sky130_fd_pr__nfet_01v8 ad=0.57 pd=4.57 as=0.57 ps=4.57 w=2 l=0.15
X6 rf out vss vss sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.5
X7 mem rf vdd vdd sky130_fd_pr__pfet_01v8 ad=0.57 pd=4.57 as=0.57 ps=4.57 w=2 l=0.15
Cw0 mem vss 6e-15
Cw1 mem vdd 2.0033e-15
Cw2 n1 vss 3e-15
Cw3 n2 vss 2e-15
Cw4 rf vdd 3.01e-15
Cw5 out vss 1.5e-15
.ends lif_neuron
