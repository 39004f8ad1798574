* thistle sndr: coherent 128-read transient of the whole front end
.include ../circuits/thistle.spice
.include ../circuits/bootstrap_switch.spice
.include ../circuits/sampler_array.spice
.include ../circuits/bottom_plate.spice
.include ../circuits/clock_gen.spice
.include ../circuits/hold_buffer.spice
.include ../circuits/hold_bias.spice
.include ../circuits/test_mux.spice

.param vdd=1.8
.param fin=96.875e6
.param vcm_in=0.6
.param swing=0.25
.param trelease=3.1n
.param leadin=4
.csparam reads=128
.csparam finc={fin}
.csparam vhalf={vdd/2}
.csparam leadin={leadin}
.csparam amplitude={2*swing}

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

* INPUT: 1 VPP DIFFERENTIAL FROM 25 OHM PER SIDE
vinp inp_src 0 sin({vcm_in} {swing} {fin})
vinn inn_src 0 sin({vcm_in} {-swing} {fin})
rsp inp_src inp 25
rsn inn_src inn 25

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

.save v(out0p) v(out0n) v(out1p) v(out1n) v(out2p) v(out2n) v(out3p) v(out3n)
.save v(xdut.cke0) v(xdut.vcm) i(vdd)
.tran 10p 395n 0 20p

.control
run

* FIRST COUNTED SAMPLING EDGE
let edge = leadin + 1
meas tran tfirst when v(xdut.cke0)=$&vhalf fall=$&edge
let period = 10n
let slot = 2.5n
let tend = tfirst + reads * slot
if tend + 7n > 395n
  echo "error: the run ends before the last read"
end

* HELD READS AT T_K + 7.0 NS
let d0 = v(out0p) - v(out0n)
let d1 = v(out1p) - v(out1n)
let d2 = v(out2p) - v(out2n)
let d3 = v(out3p) - v(out3n)
let c0 = (v(out0p) + v(out0n)) / 2
let c1 = (v(out1p) + v(out1n)) / 2
let c2 = (v(out2p) + v(out2n)) / 2
let c3 = (v(out3p) + v(out3n)) / 2
echo "fin $&finc" > reads.txt
echo "fs 400e6" >> reads.txt
echo "amplitude $&amplitude" >> reads.txt
echo "reads $&reads" >> reads.txt
let cmlow = 10
let cmhigh = -10
let n = 0
while n < reads
  let channel = n - 4 * floor(n / 4)
  let tread = tfirst + n * slot + 7n
  meas tran held find d$&channel at=$&tread
  meas tran heldcm find c$&channel at=$&tread
  echo "$&held" >> reads.txt
  if heldcm < cmlow
    let cmlow = heldcm
  end
  if heldcm > cmhigh
    let cmhigh = heldcm
  end
  let n = n + 1
end
let out_cm_min = cmlow
let out_cm_max = cmhigh
print out_cm_min
print out_cm_max

* SUPPLY POWER OVER WHOLE PERIODS
let tstop = tfirst + 32 * period
meas tran isupply avg i(vdd) from=$&tfirst to=$&tstop
let power_mw = -isupply * 2 * vhalf * 1e3
print power_mw

* VCM RIPPLE OVER ONE PERIOD (R2)
let tone = tfirst + period
meas tran vcm_pp pp v(xdut.vcm) from=$&tfirst to=$&tone
meas tran vcm_mean avg v(xdut.vcm) from=$&tfirst to=$&tone
let vcm_pp_mv = vcm_pp * 1e3
print vcm_pp_mv
print vcm_mean
.endc
.end
