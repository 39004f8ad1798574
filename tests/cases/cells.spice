* Three cells in the kit's pin order, for scripts/cell_netlist.tcl
.subckt sky130_fd_sc_hd__buf_4 A VGND VNB VPB VPWR X
MN0 X A VGND VNB nfet_01v8 w=0.65 l=0.15
.ends

.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB
+ VPWR Q
MN0 Q D VGND VNB nfet_01v8 w=0.42 l=0.15
.ends

.subckt sky130_fd_sc_hd__nor2_1 A B VGND VNB VPB VPWR Y
MN0 Y A VGND VNB nfet_01v8 w=0.65 l=0.15
.ends
