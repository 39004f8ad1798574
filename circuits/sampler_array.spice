.subckt sampler_array in a0 a1 a2 a3 b0 b1 b2 b3 ck0 ck1 ck2 ck3 ckb0 ckb1 ckb2 ckb3 vdd vss

* INPUT SWITCHES
XS0 in a0 ck0 ckb0 gate0 top0 bot0 vdd vss bootstrap_switch
XS1 in a1 ck1 ckb1 gate1 top1 bot1 vdd vss bootstrap_switch
XS2 in a2 ck2 ckb2 gate2 top2 bot2 vdd vss bootstrap_switch
XS3 in a3 ck3 ckb3 gate3 top3 bot3 vdd vss bootstrap_switch

* SAMPLING CAPACITORS
* Bottom plate (c1) on the driven a node, top plate (c0) on the floating b node, to keep C_B small.
XC00 b0 a0 sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2 $ unit 0.175 pF
XC01 b0 a0 sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2 $ unit 0.175 pF
XC02 b0 a0 sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2 $ unit 0.175 pF
XC03 b0 a0 sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2 $ unit 0.175 pF

XC10 b1 a1 sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2 $ unit 0.175 pF
XC11 b1 a1 sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2 $ unit 0.175 pF
XC12 b1 a1 sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2 $ unit 0.175 pF
XC13 b1 a1 sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2 $ unit 0.175 pF

XC20 b2 a2 sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2 $ unit 0.175 pF
XC21 b2 a2 sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2 $ unit 0.175 pF
XC22 b2 a2 sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2 $ unit 0.175 pF
XC23 b2 a2 sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2 $ unit 0.175 pF

XC30 b3 a3 sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2 $ unit 0.175 pF
XC31 b3 a3 sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2 $ unit 0.175 pF
XC32 b3 a3 sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2 $ unit 0.175 pF
XC33 b3 a3 sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2 $ unit 0.175 pF

.ends sampler_array
