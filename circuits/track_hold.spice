.subckt track_hold vdd vss inp inn vicm clk rst_n tm frame ibias
+ out0p out0n out1p out1n out2p out2n out3p out3n ocm itest

* CLOCKS
xclk clk rst_n tm frame ck0 ck1 ck2 ck3 ckb0 ckb1 ckb2 ckb3 cke0 cke1 cke2 cke3
+ ckeb0 ckeb1 ckeb2 ckeb3 ckh0 ckh1 ckh2 ckh3 vdd vss clock_gen

* BIAS
xbias ibias vcm nb pb ocm itest vdd vss hold_bias

* SAMPLERS, ONE A SIDE
xsp inp a0p a1p a2p a3p b0p b1p b2p b3p ck0 ck1 ck2 ck3 ckb0 ckb1 ckb2 ckb3 vdd vss sampler_array
xsn inn a0n a1n a2n a3n b0n b1n b2n b3n ck0 ck1 ck2 ck3 ckb0 ckb1 ckb2 ckb3 vdd vss sampler_array

* BOTTOM PLATE AND HOLD SWITCHES
xbp0 a0p a0n b0p b0n vcm vicm cke0 ckeb0 ckh0 vdd vss bottom_plate
xbp1 a1p a1n b1p b1n vcm vicm cke1 ckeb1 ckh1 vdd vss bottom_plate
xbp2 a2p a2n b2p b2n vcm vicm cke2 ckeb2 ckh2 vdd vss bottom_plate
xbp3 a3p a3n b3p b3n vcm vicm cke3 ckeb3 ckh3 vdd vss bottom_plate

* HOLD BUFFERS
* B_p - B_n is minus the sampled input, so each side's buffer drives the other side's output.
xhb0p b0p out0n nb pb vdd vss hold_buffer
xhb0n b0n out0p nb pb vdd vss hold_buffer
xhb1p b1p out1n nb pb vdd vss hold_buffer
xhb1n b1n out1p nb pb vdd vss hold_buffer
xhb2p b2p out2n nb pb vdd vss hold_buffer
xhb2n b2n out2p nb pb vdd vss hold_buffer
xhb3p b3p out3n nb pb vdd vss hold_buffer
xhb3n b3n out3p nb pb vdd vss hold_buffer

* VICM DECOUPLING
xcvicm0 vicm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ holds vicm while S_h takes the A nodes
xcvicm1 vicm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvicm2 vicm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvicm3 vicm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvicm4 vicm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* WIRE ESTIMATES
* Input lines run from the pads to the middle of each sampler array.
cwinp inp vss 40f
cwinn inn vss 40f
* B nodes run from the capacitor array to the bottom-plate switches and the buffer gate.
cwb0p b0p vss 5f
cwb0n b0n vss 5f
cwb1p b1p vss 5f
cwb1n b1n vss 5f
cwb2p b2p vss 5f
cwb2n b2n vss 5f
cwb3p b3p vss 5f
cwb3n b3n vss 5f
* Clock lines run from the generator to both sampler arrays.
cwck0 ck0 vss 20f
cwck1 ck1 vss 20f
cwck2 ck2 vss 20f
cwck3 ck3 vss 20f
cwckb0 ckb0 vss 20f
cwckb1 ckb1 vss 20f
cwckb2 ckb2 vss 20f
cwckb3 ckb3 vss 20f
cwcke0 cke0 vss 20f
cwcke1 cke1 vss 20f
cwcke2 cke2 vss 20f
cwcke3 cke3 vss 20f
cwckeb0 ckeb0 vss 20f
cwckeb1 ckeb1 vss 20f
cwckeb2 ckeb2 vss 20f
cwckeb3 ckeb3 vss 20f
cwckh0 ckh0 vss 15f
cwckh1 ckh1 vss 15f
cwckh2 ckh2 vss 15f
cwckh3 ckh3 vss 15f
* The vcm line runs past all eight bottom-plate switches.
cwvcm vcm vss 50f
.ends track_hold
