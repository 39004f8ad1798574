.subckt thistle vdd vss inp inn vicm clk rst_n tm frame msel0 msel1 men trst ibias
+ out0p out0n out1p out1n out2p out2n out3p out3n testp testn

* TRACK AND HOLD
xth vdd vss inp inn vicm clk rst_n tm frame ibias out0p out0n out1p out1n out2p out2n
+ out3p out3n ocm itest track_hold

* TEST MULTIPLEXER
xmux out0p out0n out1p out1n out2p out2n out3p out3n msel0 msel1 men trst ocm itest testp testn vdd vss test_mux

.ends thistle
