* stab: 10 mV steps into the hold buffer, the test drivers and the vcm loop
.param vdd=1.8
.param istep=0.4u $ moves the vcm reference by about 10 mV
.csparam hold_end=30n
.csparam vcm_end=280n
* Expected steps: A through alpha and the buffer gain, the driver at unity, and
* istep through the 26k ocm resistor.
.csparam hold_expect=9m
.csparam test_expect=10m
.csparam vcm_expect=10.4m
.include ../circuits/hold_bias.spice
.include ../circuits/hold_buffer.spice
.include ../circuits/test_mux.spice

* SUPPLY AND BIAS
* The vcm loop is stepped through ibias at 80 ns, after the other steps have settled
* and the mux has been released.
Vdd vdd 0 {vdd}
Vss vss 0 0
Iib vdd ibias pwl(0 20u 80n 20u 80.05n {20u+istep})
XBI ibias vcm nb pb ocm itest vdd vss hold_bias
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
Vo on_src 0 dc 0.5 pwl(0 0.5 8n 0.5 8.05n 0.51)
Ro on_src o0n 100
XL0N o0n vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* TEST MUX ON CHANNEL 0
* The mux opens at 31 ns, after the driver window, so the 200 ns vcm window runs
* without it.
Vmen men 0 pwl(0 {vdd} 31n {vdd} 31.1n 0)
Vms0 msel0 0 0
Vms1 msel1 0 0
Vtrst trst 0 0
XTM o0p o0n o0p o0n o0p o0n o0p o0n msel0 msel1 men trst ocm itest testp testn vdd vss test_mux
CLP testp vss 2p
CLN testn vss 2p

.save v(o0p) v(o0n) v(testn) v(vcm)
* Gear, because the trapezoidal rule rang at 50 uV on o0p with the mux closed, which
* the ripple figure would read.
.options klu method=gear

.control
* DRIVER INPUT RANGE
* The n-side driver follows o0n over the held output window. Its offset is common
* to every channel, so the departure from the error at 0.5 V is judged.
dc Vo 0.15 0.85 0.01
let follow = v(testn) - v(o0n)
meas dc follow_mid find follow at=0.5
let bend = abs(follow - follow_mid)
meas dc bend_max max bend
let driver_offset_mv = 1000*follow_mid
let range_error_mv = 1000*bend_max
echo "driver_offset_mv = $&driver_offset_mv"
echo "range_error_mv = $&range_error_mv"

tran 5p $&vcm_end
let tlast = time[length(time)-1]
let complete = tlast ge 0.9999*vcm_end

* END LEVELS AS THE MEAN OVER THE LAST 5 NS
* A single end sample can land on a crest of a ringing loop, so the end level
* is averaged and the ripple over the same 5 ns is judged on its own.
let hold_from = hold_end - 5n
let vcm_from = vcm_end - 5n
meas tran hold_v0 find v(o0p) at=7.9n
meas tran hold_max max v(o0p) from=8n to=$&hold_end
meas tran hold_end_v avg v(o0p) from=$&hold_from to=$&hold_end
meas tran hold_pp pp v(o0p) from=$&hold_from to=$&hold_end
meas tran test_v0 find v(testn) at=7.9n
meas tran test_max max v(testn) from=8n to=$&hold_end
meas tran test_end_v avg v(testn) from=$&hold_from to=$&hold_end
meas tran test_pp pp v(testn) from=$&hold_from to=$&hold_end
meas tran vcm_v0 find v(vcm) at=79.9n
meas tran vcm_max max v(vcm) from=80n to=$&vcm_end
meas tran vcm_end_v avg v(vcm) from=$&vcm_from to=$&vcm_end
meas tran vcm_pp pp v(vcm) from=$&vcm_from to=$&vcm_end

* OVERSHOOT, RIPPLE AND STEP
let hold_step = hold_end_v - hold_v0
let test_step = test_end_v - test_v0
let vcm_step = vcm_end_v - vcm_v0
let overshoot_hold = 100*(hold_max-hold_end_v)/hold_step
let overshoot_test = 100*(test_max-test_end_v)/test_step
let overshoot_vcm = 100*(vcm_max-vcm_end_v)/vcm_step
let worst = max(overshoot_hold, max(overshoot_test, overshoot_vcm))
let ripple_hold = 100*hold_pp/abs(hold_step)
let ripple_test = 100*test_pp/abs(test_step)
let ripple_vcm = 100*vcm_pp/abs(vcm_step)
let ripple = max(ripple_hold, max(ripple_test, ripple_vcm))
let step_hold = 100*abs(hold_step/hold_expect - 1)
let step_test = 100*abs(test_step/test_expect - 1)
let step_vcm = 100*abs(vcm_step/vcm_expect - 1)
let step_error = max(step_hold, max(step_test, step_vcm))
let hold_step_mv = 1000*hold_step
let test_step_mv = 1000*test_step
let vcm_step_mv = 1000*vcm_step
if complete = 0
  echo "data ends short"
  let worst = 100
  let ripple = 100
  let step_error = 100
end
echo "out_cm = $&hold_v0"
echo "vcm = $&vcm_v0"
echo "hold_step_mv = $&hold_step_mv"
echo "test_step_mv = $&test_step_mv"
echo "vcm_step_mv = $&vcm_step_mv"
echo "overshoot_hold = $&overshoot_hold"
echo "overshoot_test = $&overshoot_test"
echo "overshoot_vcm = $&overshoot_vcm"
echo "ripple_hold = $&ripple_hold"
echo "ripple_test = $&ripple_test"
echo "ripple_vcm = $&ripple_vcm"
echo "overshoot_pct = $&worst"
echo "ripple_pct = $&ripple"
echo "step_error_pct = $&step_error"
.endc

.end
