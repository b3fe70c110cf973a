* ==============================================================================
* tests/cases/shares/cells.spice   two made-up blocks under a top cell
* ==============================================================================

.subckt leaf in out bias vdd vss
XMa_1 out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2
XMa_2 out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2
XMa_3 out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2
XMb out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMab out bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
XCc out vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCd vss bias vss vss sky130_fd_pr__nfet_01v8 w=3 l=3
.ends leaf

.subckt other in out vdd vss
XMa out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends other

.subckt coincidence ina inb out bias vdd vss
XL1 ina mid bias vdd vss leaf
XL2 inb mid bias vdd vss leaf
XO mid out vdd vss other
.ends coincidence
