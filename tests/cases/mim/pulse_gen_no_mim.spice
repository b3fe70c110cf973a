* pulse_gen, hand-written extraction whose ramp has lost its MiM
.subckt pulse_gen in pre_n rst vp vdd vss
X0 xs vp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.07 pd=0.78 as=0.07 ps=0.78 w=0.5 l=0.5
X1 ramp set_n xs vdd sky130_fd_pr__pfet_01v8 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=0.15
X2 ramp qb xs vdd sky130_fd_pr__pfet_01v8 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=0.15
X3 t_n ramp vss vss sky130_fd_pr__nfet_01v8 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=0.15
X4 t_n ramp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.57 pd=4.57 as=0.57 ps=4.57 w=2 l=0.15
Cw0 ramp vss 1.5e-15
Cw1 ramp xs 5e-16
Cw2 t_n vss 1e-15
.ends pulse_gen
