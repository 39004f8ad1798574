.subckt counter clk rst_n
+ frame gate vdd vss

.param wn=2 $ not a net
Xflop clk slot_n rst_n vss vss vdd vdd slot sky130_fd_sc_hd__dfrtp_1
Xnot slot vss vss vss vdd vdd slot_n sky130_fd_sc_hd__nor2_1
Xout slot vss vss vdd vdd frame sky130_fd_sc_hd__buf_16 $ frame to the sequencer
XMgate gate slot_n vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
Cw_slot slot vss 10f $ wire estimate
Cw_cross slot slot_n 1.5f
Cw_gate gate vss 2p
.ends counter
