.include ../circuits/thistle.spice
.include ../circuits/track_hold.spice
.include ../circuits/bootstrap_switch.spice
.include ../circuits/sampler_array.spice
.include ../circuits/bottom_plate.spice
.include ../circuits/clock_gen.spice
.include ../circuits/hold_buffer.spice
.include ../circuits/hold_bias.spice
.include ../circuits/test_mux.spice
.include rig.inc

* TESTER MODE OFF
vtm tm_src 0 0
rtm tm_src tm 100

* TEST MULTIPLEXER PINS, TESTER OFF
vmen men_src 0 0
rmen men_src men 100
vtrst trst_src 0 0
rtrst trst_src trst 100
vmsel0 msel0_src 0 0
rmsel0 msel0_src msel0 100
vmsel1 msel1_src 0 0
rmsel1 msel1_src msel1 100

xdut vdd vss inp inn vicm clk rst_n tm frame msel0 msel1 men trst ibias
+ out0p out0n out1p out1n out2p out2n out3p out3n testp testn thistle

* TESTER PINS OFF CHIP
cltp testp 0 2p
cltn testn 0 2p
