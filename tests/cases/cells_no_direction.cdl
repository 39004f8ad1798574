.SUBCKT sky130_fd_sc_hd__buf_4 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I
MN0 X A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
.ENDS
