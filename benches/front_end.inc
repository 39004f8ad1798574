.include ../circuits/thistle.spice
.include ../circuits/bootstrap_switch.spice
.include ../circuits/sampler_array.spice
.include ../circuits/bottom_plate.spice
.include ../circuits/clock_gen.spice
.include ../circuits/hold_buffer.spice
.include ../circuits/hold_bias.spice
.include ../circuits/test_mux.spice

* SUPPLY AND PINS
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 20u
vvicm vicm_src 0 {vcm_in}
rvicm vicm_src vicm 10
vtm tm_src 0 0
rtm tm_src tm 100
vmen men_src 0 0
rmen men_src men 100
vtrst trst_src 0 0
rtrst trst_src trst 100
vmsel0 msel0_src 0 0
rmsel0 msel0_src msel0 100
vmsel1 msel1_src 0 0
rmsel1 msel1_src msel1 100

* CLOCK AND RESET
* The reset is released between clk edges, so the synchroniser sees a clean level.
vclk clk_src 0 pulse(0 {vdd} 0 50p 50p 1.2n 2.5n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {trelease} 0 {trelease+100p} {vdd})
rrst rst_src rst_n 100

xdut vdd vss inp inn vicm clk rst_n tm frame msel0 msel1 men trst ibias
+ out0p out0n out1p out1n out2p out2n out3p out3n testp testn thistle

* LOADS: SUB-ADC ON EACH OUTPUT, TESTER PINS OFF CHIP
xl0p out0p vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xl0n out0n vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xl1p out1p vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xl1n out1n vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xl2p out2p vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xl2n out2n vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xl3p out3p vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xl3n out3n vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
cltp testp 0 2p
cltn testn 0 2p
xlframe frame vss vss vdd vdd frame_load sky130_fd_sc_hd__inv_1

