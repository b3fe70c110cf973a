* synapse_pair, hand-written extraction of A and B nets just inside and past their match
.subckt synapse_pair pa pb post vdd vss
X0 son_a syn_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 son_b syn_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 sw_a son_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 sw_b son_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X4 post sw_a x_a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X5 post sw_b x_b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X6 syn_a pa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
X7 syn_b pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
Cw0 syn_a vss 1.23e-14
Cw1 syn_b vss 1.21e-14
Cw2 sw_a vss 1.5e-15
Cw3 sw_b vss 1.7e-15
Cw4 son_a vss 2.21e-15
Cw5 son_b vss 2e-15
Cw6 x_a vss 1e-15
Cw7 x_b vss 1.21e-15
Cw8 pa vdd 3e-15
Cw9 pb vdd 3e-15
.ends synapse_pair
