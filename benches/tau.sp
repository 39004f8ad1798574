* thistle tau: short step bench of all four channels, track time constant from held reads
.include ../circuits/thistle.spice
.include ../circuits/bootstrap_switch.spice
.include ../circuits/sampler_array.spice
.include ../circuits/bottom_plate.spice
.include ../circuits/clock_gen.spice
.include ../circuits/hold_buffer.spice
.include ../circuits/hold_bias.spice
.include ../circuits/test_mux.spice

.param vdd=1.8
.param vcm_in=0.6
.param step=0.25
.param trelease=3.1n
* Channel 0's sampling instant in the first counted period. The control block finds it in a
* short first run and sets it before the real run, so the steps follow the clock at any corner.
.param ts=30n
.param d1=30p
.param d2=100p
.param edge=20p
.csparam d1c={d1}
.csparam d2c={d2}
.csparam vhalf={vdd/2}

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
vclk clk_src 0 pulse(0 {vdd} 0 50p 50p 1.2n 2.5n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {trelease} 0 {trelease+100p} {vdd})
rrst rst_src rst_n 100

* STEP INPUT FROM 25 OHM PER SIDE
* Period 0 stays low (pre-step level). In periods 1 and 2 the input rises d1 and d2 before each
* channel's sampling instant and falls 1 ns after it. From the last step on it stays high, so
* period 3 reads the settled level.
.param p1={ts+10n}
.param p2={ts+20n}
.param p3={ts+30n}
vstep stp 0 pwl(0 0
+ {p1-d1} 0 {p1-d1+edge} 1 {p1+1n} 1 {p1+1n+edge} 0
+ {p1+2.5n-d1} 0 {p1+2.5n-d1+edge} 1 {p1+3.5n} 1 {p1+3.5n+edge} 0
+ {p1+5n-d1} 0 {p1+5n-d1+edge} 1 {p1+6n} 1 {p1+6n+edge} 0
+ {p1+7.5n-d1} 0 {p1+7.5n-d1+edge} 1 {p1+8.5n} 1 {p1+8.5n+edge} 0
+ {p2-d2} 0 {p2-d2+edge} 1 {p2+1n} 1 {p2+1n+edge} 0
+ {p2+2.5n-d2} 0 {p2+2.5n-d2+edge} 1 {p2+3.5n} 1 {p2+3.5n+edge} 0
+ {p2+5n-d2} 0 {p2+5n-d2+edge} 1 {p2+6n} 1 {p2+6n+edge} 0
+ {p2+7.5n-d2} 0 {p2+7.5n-d2+edge} 1)
vinp inp_src 0 {vcm_in-step/2}
vinn inn_src 0 {vcm_in+step/2}
einp inp_drive inp_src stp 0 {step}
einn inn_drive inn_src stp 0 {-step}
rsp inp_drive inp 25
rsn inn_drive inn 25

xdut vdd vss inp inn vicm clk rst_n tm frame msel0 msel1 men trst ibias
+ out0p out0n out1p out1n out2p out2n out3p out3n testp testn thistle

* LOADS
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

.save v(out0p) v(out0n) v(out1p) v(out1n) v(out2p) v(out2n) v(out3p) v(out3n) v(xdut.cke0) v(xdut.ckeb0)
.tran 5p 70n 0 20p

.control
* FIRST SAMPLING INSTANT: S_b OPENS ON CKEB RISING
tran 10p 20n 0 20p
meas tran track when v(xdut.cke0)=$&vhalf rise=1
meas tran sampled when v(xdut.ckeb0)=$&vhalf rise=1 td=$&track
let tbase = sampled + 10n
set base = "$&tbase"
let tstop = tbase + 45n
set stop = "$&tstop"
alterparam ts=$base
reset
tran 5p $stop 0 20p
let tbase = $base
let d0 = v(out0p) - v(out0n)
let d1 = v(out1p) - v(out1n)
let d2 = v(out2p) - v(out2n)
let d3 = v(out3p) - v(out3n)

echo "d1 $&d1c" > tau_reads.txt
echo "d2 $&d2c" >> tau_reads.txt
let k = 0
while k < 4
  let tpre = tbase + k * 2.5n + 7n
  let tone = tpre + 10n
  let ttwo = tpre + 20n
  let tset = tpre + 30n
  meas tran vpre find d$&k at=$&tpre
  meas tran vone find d$&k at=$&tone
  meas tran vtwo find d$&k at=$&ttwo
  meas tran vset find d$&k at=$&tset
  echo "channel$&k $&vpre $&vone $&vtwo $&vset" >> tau_reads.txt
  let k = k + 1
end
.endc
.end
