.include ../circuits/track_hold.spice
.include ../circuits/bootstrap_switch.spice
.include ../circuits/sampler_array.spice
.include ../circuits/bottom_plate.spice
.include ../circuits/clock_gen.spice
.include ../circuits/hold_buffer.spice
.include ../circuits/hold_bias.spice
.include rig.inc

* TESTER MODE OFF
vtm tm_src 0 0
rtm tm_src tm 100

* The test multiplexer is left out: it is off in normal mode and sets neither tau nor the
* sampling instants. Its bias leg (itest) then has no load and sits at 0 V as in normal mode.
xdut vdd vss inp inn vicm clk rst_n tm frame ibias
+ out0p out0n out1p out1n out2p out2n out3p out3n ocm itest track_hold
