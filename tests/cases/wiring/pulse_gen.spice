* pulse_gen, hand-written extraction with one inner net just past its limit
.subckt pulse_gen in pre_n rst vp vdd vss
X0 set_n in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.15
X1 set_n in vss vss sky130_fd_pr__nfet_01v8 ad=0.2394 pd=2.25 as=0.2394 ps=2.25 w=0.84 l=0.15
X2 xs vp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.07 pd=0.78 as=0.07 ps=0.78 w=0.5 l=0.5
X3 ramp set_n xs vdd sky130_fd_pr__pfet_01v8 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=0.15
X4 t_n ramp vss vss sky130_fd_pr__nfet_01v8 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=0.15
X5 t_n ramp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.57 pd=4.57 as=0.57 ps=4.57 w=2 l=0.15
X6 pre_n t_n vdd vdd sky130_fd_pr__pfet_01v8 ad=0.4275 pd=3.57 as=0.4275 ps=3.57 w=1.5 l=0.15
X7 pre_n t_n vss vss sky130_fd_pr__nfet_01v8 ad=0.4275 pd=3.57 as=0.4275 ps=3.57 w=1.5 l=0.15
X8 ramp vss sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5
Cw0 in vss 5e-15
Cw1 set_n vss 3e-15
Cw2 vdd xs 3.01e-15
Cw3 ramp vss 2e-15
Cw4 t_n vss 1e-15
Cw5 pre_n vss 3e-15
Cw6 vp vdd 9e-15
.ends pulse_gen
