* thistle test_path: test mux and drivers reading four held channels into 2 pF
.include ../circuits/hold_bias.spice
.include ../circuits/hold_buffer.spice
.include ../circuits/test_mux.spice

.param vdd=1.8
.param tsample=2.5n
.param high=0.45 $ A step of the high channels, differential
.param low=0.22 $ A step of the low channels
.csparam vhalf={vdd/2}

* ONE HELD SIDE
* B is reset to vcm until 2 ns and then floats, A is held through an S_h nfet and
* takes its sample at tsample. The buffer drives the sub-ADC's 0.5 pF.
.subckt held_side src out vcm nb pb rs rsb vdd vss
xsbn vcm rs b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsbp vcm rsb b vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
ra src ad 25
xsh ad vdd a vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=2.9 pd=41.16 ps=20.58
xcs0 a b sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2
xcs1 a b sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2
xcs2 a b sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2
xcs3 a b sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2
cwb b vss 40f $ wire estimate
cwa a vss 60f $ wire estimate
xhb b out nb pb vdd vss hold_buffer
xload out vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
cwo out vss 30f $ wire estimate
.ends held_side

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 20u
xbias ibias vcm nb pb ocm itest vdd vss hold_bias
vvicm vicm 0 0.6
vrs rs 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
vrsb rsb 0 pwl(0 0 2n 0 2.05n {vdd})

* HELD SAMPLES
* Channels 0 and 2 hold about 0.4 V and 1 and 3 about 0.2 V, so the mux steps down
* and up. A 2:1 ratio keeps a 5 % residue inside the 90 % read. In tester mode the
* channels hold one instant and differ far less. The p-side B drives out_kn.
va0p a0p 0 pwl(0 0.6 {tsample} 0.6 {tsample+50p} {0.6-high/2})
va0n a0n 0 pwl(0 0.6 {tsample} 0.6 {tsample+50p} {0.6+high/2})
va1p a1p 0 pwl(0 0.6 {tsample} 0.6 {tsample+50p} {0.6-low/2})
va1n a1n 0 pwl(0 0.6 {tsample} 0.6 {tsample+50p} {0.6+low/2})
va2p a2p 0 pwl(0 0.6 {tsample} 0.6 {tsample+50p} {0.6-high/2})
va2n a2n 0 pwl(0 0.6 {tsample} 0.6 {tsample+50p} {0.6+high/2})
va3p a3p 0 pwl(0 0.6 {tsample} 0.6 {tsample+50p} {0.6-low/2})
va3n a3n 0 pwl(0 0.6 {tsample} 0.6 {tsample+50p} {0.6+low/2})
xh0p a0p o0n vcm nb pb rs rsb vdd vss held_side
xh0n a0n o0p vcm nb pb rs rsb vdd vss held_side
xh1p a1p o1n vcm nb pb rs rsb vdd vss held_side
xh1n a1n o1p vcm nb pb rs rsb vdd vss held_side
xh2p a2p o2n vcm nb pb rs rsb vdd vss held_side
xh2n a2n o2p vcm nb pb rs rsb vdd vss held_side
xh3p a3p o3n vcm nb pb rs rsb vdd vss held_side
xh3n a3n o3p vcm nb pb rs rsb vdd vss held_side

* SEQUENCER OUTPUTS
* Std-cell buffers drive the select and reset lines as the sequencer's flops would.
* The first period has 2.5 ns windows, whose reads serve as settled values. The
* second has the tester's timing: reset in slot 1, then four 1.1 ns windows.
vmen men_src 0 {vdd}
vtrst trst_src 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 15n 0 15.05n {vdd} 17.5n {vdd} 17.55n 0)
vms0 msel0_src 0 pwl(0 0 7.5n 0 7.55n {vdd} 10n {vdd} 10.05n 0 12.5n 0 12.55n {vdd}
+ 15n {vdd} 15.05n 0 18.6n 0 18.65n {vdd} 19.7n {vdd} 19.75n 0 20.8n 0 20.85n {vdd})
vms1 msel1_src 0 pwl(0 0 10n 0 10.05n {vdd} 15n {vdd} 15.05n 0 19.7n 0 19.75n {vdd})
xbmen men_src vss vss vdd vdd men sky130_fd_sc_hd__buf_2
xbtrst trst_src vss vss vdd vdd trst sky130_fd_sc_hd__buf_2
xbms0 msel0_src vss vss vdd vdd msel0 sky130_fd_sc_hd__buf_2
xbms1 msel1_src vss vss vdd vdd msel1 sky130_fd_sc_hd__buf_2

* TEST MUX INTO THE TESTER
xtm o0p o0n o1p o1n o2p o2n o3p o3n msel0 msel1 men trst ocm itest testp testn vdd vss test_mux
cltp testp 0 2p
cltn testn 0 2p

.save v(o0p) v(o0n) v(o1p) v(o1n) v(o2p) v(o2n) v(o3p) v(o3n) v(testp) v(testn)
+ v(trst) v(msel0) v(msel1) v(ocm)
.options klu

.control
tran 5p 23n 0 5p
let tlast = time[length(time)-1]
let complete = tlast ge 22.99n
let test = v(testp) - v(testn)
let tcm = (v(testp) + v(testn)) / 2
let hd0 = v(o0p) - v(o0n)
let hd1 = v(o1p) - v(o1n)
let hd2 = v(o2p) - v(o2n)
let hd3 = v(o3p) - v(o3n)
let ocm0 = (v(o0p) + v(o0n)) / 2

* SETTLED READS, FIRST PERIOD
meas tran settled0 find test at=7.4n
meas tran settled1 find test at=9.9n
meas tran settled2 find test at=12.4n
meas tran settled3 find test at=14.9n

* HELD VALUES, MUX OPEN DURING RESET
meas tran held0 find hd0 at=17.4n
meas tran held1 find hd1 at=17.4n
meas tran held2 find hd2 at=17.4n
meas tran held3 find hd3 at=17.4n
meas tran out_cm find ocm0 at=17.4n
meas tran ocm_v find v(ocm) at=17.4n
meas tran reset_v find test at=17.4n
meas tran reset_cm find tcm at=17.4n

* WINDOW EDGES AT THE PINS, READS 1.1 NS LATER
meas tran w0 when v(trst)=$&vhalf fall=1 from=17n
meas tran w1 when v(msel0)=$&vhalf rise=1 from=18n
meas tran w2 when v(msel1)=$&vhalf rise=1 from=19n
meas tran w3 when v(msel0)=$&vhalf rise=1 from=20n
let r0 = w0 + 1.1n
let r1 = w1 + 1.1n
let r2 = w2 + 1.1n
let r3 = w3 + 1.1n
meas tran read0 find test at=$&r0
meas tran read1 find test at=$&r1
meas tran read2 find test at=$&r2
meas tran read3 find test at=$&r3

* PREVIOUS READ LEFT OVER, AND READ OVER HELD VALUE
let left0 = 100 * abs(read0 - settled0) / abs(reset_v - settled0)
let left1 = 100 * abs(read1 - settled1) / abs(read0 - settled1)
let left2 = 100 * abs(read2 - settled2) / abs(read1 - settled2)
let left3 = 100 * abs(read3 - settled3) / abs(read2 - settled3)
let residue_pct = max(max(left0, left1), max(left2, left3))
let ratio0 = 100 * read0 / held0
let ratio1 = 100 * read1 / held1
let ratio2 = 100 * read2 / held2
let ratio3 = 100 * read3 / held3
let read_pct = min(min(ratio0, ratio1), min(ratio2, ratio3))
let gain0 = settled0 / held0
let reset_offset_mv = 1000 * (reset_cm - out_cm)
if complete = 0
  echo "data ends short"
  let residue_pct = 100
  let read_pct = 0
end
echo "out_cm = $&out_cm"
echo "ocm = $&ocm_v"
echo "reset_offset_mv = $&reset_offset_mv"
echo "driver_gain = $&gain0"
echo "left0 = $&left0"
echo "left1 = $&left1"
echo "left2 = $&left2"
echo "left3 = $&left3"
echo "ratio0 = $&ratio0"
echo "ratio1 = $&ratio1"
echo "ratio2 = $&ratio2"
echo "ratio3 = $&ratio3"
echo "residue_pct = $&residue_pct"
echo "read_pct = $&read_pct"
.endc
.end
