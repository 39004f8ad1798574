* SUPPLY AND PINS
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 20u
vvicm vicm_src 0 {vcm_in}
rvicm vicm_src vicm 10

* CLOCK AND RESET
* The reset is released between clk edges, so the synchroniser sees a clean level.
vclk clk_src 0 pulse(0 {vdd} 0 50p 50p 1.2n 2.5n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {trelease} 0 {trelease+100p} {vdd})
rrst rst_src rst_n 100

* LOADS: SUB-ADC ON EACH OUTPUT, SEQUENCER ON FRAME
xl0p out0p vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xl0n out0n vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xl1p out1p vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xl1n out1n vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xl2p out2p vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xl2n out2n vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xl3p out3p vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xl3n out3n vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xlframe frame vss vss vdd vdd frame_load sky130_fd_sc_hd__inv_1
