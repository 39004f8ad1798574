* stab: 10 mV steps into the hold buffer, the test drivers and the vcm loop
.param vdd=1.8
.param istep=0.4u $ moves the vcm reference by about 10 mV
.include ../circuits/hold_bias.spice
.include ../circuits/hold_buffer.spice
.include ../circuits/test_mux.spice

* SUPPLY AND BIAS
* The vcm loop is stepped through ibias at 40 ns, after the other steps have settled.
Vdd vdd 0 {vdd}
Vss vss 0 0
Iib vdd ibias pwl(0 20u 40n 20u 40.05n {20u+istep})
XBI ibias vcm nb pb vdd vss hold_bias
Vvicm vicm_src 0 0.6
Rvicm vicm_src vicm 25

* HELD CS ON THE BUFFER INPUT
* B is reset to vcm until 3 ns and then floats. A is held at vicm through an nfet
* like S_h and steps by 10 mV at 8 ns.
Vrs rs 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)
Vrsb rsb 0 pwl(0 0 3n 0 3.05n {vdd})
XSBN vcm rs b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSBP vcm rsb b vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Va va_src 0 pwl(0 0.6 8n 0.6 8.05n 0.61)
Ra va_src va 25
XSH va vdd a vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=2.9 pd=41.16 ps=20.58
XCS0 a b sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2
XCS1 a b sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2
XCS2 a b sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2
XCS3 a b sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2
Cw_b b vss 40f $ wire estimate
Cw_a a vss 60f $ wire estimate

* HOLD BUFFER INTO THE SUB-ADC AND THE MUX
* The mux is enabled, so the buffer also carries the driver input as in tester mode.
XHB b o0p nb pb vdd vss hold_buffer
XL0P o0p vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
Cw_o0p o0p vss 30f $ wire estimate

* N SIDE DRIVER INPUT
* A 100 ohm source into 0.5 pF stands in for a hold buffer output.
Vo on_src 0 pwl(0 0.5 8n 0.5 8.05n 0.51)
Ro on_src o0n 100
XL0N o0n vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* TEST MUX ON CHANNEL 0
Vmen men 0 {vdd}
Vms0 msel0 0 0
Vms1 msel1 0 0
Vtrst trst 0 0
XTM o0p o0n o0p o0n o0p o0n o0p o0n msel0 msel1 men trst vicm testp testn nb pb vdd vss test_mux
CLP testp vss 2p
CLN testn vss 2p

.options klu

.control
tran 5p 240n
meas tran hold_v0 find v(o0p) at=7.9n
meas tran hold_max max v(o0p) from=8n to=30n
meas tran hold_end find v(o0p) at=30n
meas tran test_v0 find v(testn) at=7.9n
meas tran test_max max v(testn) from=8n to=30n
meas tran test_end find v(testn) at=30n
meas tran vcm_v0 find v(vcm) at=39.9n
meas tran vcm_max max v(vcm) from=40n to=240n
meas tran vcm_end find v(vcm) at=240n
let overshoot_hold = 100*(hold_max-hold_end)/(hold_end-hold_v0)
let overshoot_test = 100*(test_max-test_end)/(test_end-test_v0)
let overshoot_vcm = 100*(vcm_max-vcm_end)/(vcm_end-vcm_v0)
let worst = overshoot_hold
let worst = (overshoot_test gt worst)*overshoot_test + (overshoot_test le worst)*worst
let worst = (overshoot_vcm gt worst)*overshoot_vcm + (overshoot_vcm le worst)*worst
let hold_step_mv = 1000*(hold_end-hold_v0)
let test_step_mv = 1000*(test_end-test_v0)
let vcm_step_mv = 1000*(vcm_end-vcm_v0)
echo "out_cm = $&hold_v0"
echo "vcm = $&vcm_v0"
echo "hold_step_mv = $&hold_step_mv"
echo "test_step_mv = $&test_step_mv"
echo "vcm_step_mv = $&vcm_step_mv"
echo "overshoot_hold = $&overshoot_hold"
echo "overshoot_test = $&overshoot_test"
echo "overshoot_vcm = $&overshoot_vcm"
echo "overshoot_pct = $&worst"
.endc

.end
