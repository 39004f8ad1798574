* thistle core_tau: track time constant of each channel of the drawn sampler array alone
.include ../circuits/sampler_array.spice
.include ../circuits/bootstrap_switch.spice

.param vdd=1.8
* vcm as hold_bias sets it, 0.9 to 1.1 V
.param vcm=1.0
.param vcm_in=0.6
.param step=0.25
.param period=10n
.param edge=80p
.param late=240p
.param d1=30p
.param d2=100p
.param in_edge=20p
* Each channel's sampling instant in the period of the pre-step reads. The control block
* measures them in a short first run and sets them before the real run, so each channel's
* steps follow its own instant at any corner.
.param ts0=21n
.param ts1=23.5n
.param ts2=26n
.param ts3=28.5n
.csparam d1c={d1}
.csparam d2c={d2}
.csparam vmid={vcm_in}
.csparam periodc={period}

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vss vss 0 0
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 10
vvicm vicm_src 0 {vcm_in}
rvicm vicm_src vicm 10

* INPUT FROM 25 OHM
* Period 0 stays low for the pre-step reads. Period 1 steps in channel 3's slot only, so that
* in period 2 channel 0 follows a falling step 1.5 ns before its instant as the others do.
* In periods 2 and 3 the input rises d1 and then d2 before each channel's instant and falls
* 1 ns after it, each edge centred on its planned time. From channel 3's last step on it stays
* high for the settled reads in period 4.
.param vlow={vcm_in-step/2}
.param vhigh={vcm_in+step/2}
vin in_src 0 pwl(0 {vlow}
+ {ts3+period-d1-in_edge/2} {vlow} {ts3+period-d1+in_edge/2} {vhigh} {ts3+period+1n} {vhigh} {ts3+period+1n+in_edge} {vlow}
+ {ts0+2*period-d1-in_edge/2} {vlow} {ts0+2*period-d1+in_edge/2} {vhigh} {ts0+2*period+1n} {vhigh} {ts0+2*period+1n+in_edge} {vlow}
+ {ts1+2*period-d1-in_edge/2} {vlow} {ts1+2*period-d1+in_edge/2} {vhigh} {ts1+2*period+1n} {vhigh} {ts1+2*period+1n+in_edge} {vlow}
+ {ts2+2*period-d1-in_edge/2} {vlow} {ts2+2*period-d1+in_edge/2} {vhigh} {ts2+2*period+1n} {vhigh} {ts2+2*period+1n+in_edge} {vlow}
+ {ts3+2*period-d1-in_edge/2} {vlow} {ts3+2*period-d1+in_edge/2} {vhigh} {ts3+2*period+1n} {vhigh} {ts3+2*period+1n+in_edge} {vlow}
+ {ts0+3*period-d2-in_edge/2} {vlow} {ts0+3*period-d2+in_edge/2} {vhigh} {ts0+3*period+1n} {vhigh} {ts0+3*period+1n+in_edge} {vlow}
+ {ts1+3*period-d2-in_edge/2} {vlow} {ts1+3*period-d2+in_edge/2} {vhigh} {ts1+3*period+1n} {vhigh} {ts1+3*period+1n+in_edge} {vlow}
+ {ts2+3*period-d2-in_edge/2} {vlow} {ts2+3*period-d2+in_edge/2} {vhigh} {ts2+3*period+1n} {vhigh} {ts2+3*period+1n+in_edge} {vlow}
+ {ts3+3*period-d2-in_edge/2} {vlow} {ts3+3*period-d2+in_edge/2} {vhigh})
rin in_src in 25

* CLOCKS
* Four slots of 2.5 ns from 1 ns on, as clock_gen makes them: ck rises 240 ps into the slot
* and falls 240 ps after it, cke rises with ck and falls at the slot's end (the sampling
* instant), ckh clamps A from 100 ps after ck falls until the next slot. Each source has
* 80 ps edges and drives its line through 100 ohm.
.param slot0=1n
.param slot1=3.5n
.param slot2=6n
.param slot3=8.5n
vck0 ck0_src 0 pulse(0 {vdd} {slot0+late-edge/2} {edge} {edge} {2.5n-edge} {period})
vck1 ck1_src 0 pulse(0 {vdd} {slot1+late-edge/2} {edge} {edge} {2.5n-edge} {period})
vck2 ck2_src 0 pulse(0 {vdd} {slot2+late-edge/2} {edge} {edge} {2.5n-edge} {period})
vck3 ck3_src 0 pulse(0 {vdd} {slot3+late-edge/2} {edge} {edge} {2.5n-edge} {period})
vckb0 ckb0_src 0 pulse({vdd} 0 {slot0+late-edge/2} {edge} {edge} {2.5n-edge} {period})
vckb1 ckb1_src 0 pulse({vdd} 0 {slot1+late-edge/2} {edge} {edge} {2.5n-edge} {period})
vckb2 ckb2_src 0 pulse({vdd} 0 {slot2+late-edge/2} {edge} {edge} {2.5n-edge} {period})
vckb3 ckb3_src 0 pulse({vdd} 0 {slot3+late-edge/2} {edge} {edge} {2.5n-edge} {period})
vcke0 cke0_src 0 pulse(0 {vdd} {slot0+late-edge/2} {edge} {edge} {2.5n-late-edge} {period})
vcke1 cke1_src 0 pulse(0 {vdd} {slot1+late-edge/2} {edge} {edge} {2.5n-late-edge} {period})
vcke2 cke2_src 0 pulse(0 {vdd} {slot2+late-edge/2} {edge} {edge} {2.5n-late-edge} {period})
vcke3 cke3_src 0 pulse(0 {vdd} {slot3+late-edge/2} {edge} {edge} {2.5n-late-edge} {period})
vckeb0 ckeb0_src 0 pulse({vdd} 0 {slot0+late-edge/2} {edge} {edge} {2.5n-late-edge} {period})
vckeb1 ckeb1_src 0 pulse({vdd} 0 {slot1+late-edge/2} {edge} {edge} {2.5n-late-edge} {period})
vckeb2 ckeb2_src 0 pulse({vdd} 0 {slot2+late-edge/2} {edge} {edge} {2.5n-late-edge} {period})
vckeb3 ckeb3_src 0 pulse({vdd} 0 {slot3+late-edge/2} {edge} {edge} {2.5n-late-edge} {period})
vckh0 ckh0_src 0 pulse({vdd} 0 {slot0-edge/2} {edge} {edge} {2.5n+late+100p-edge} {period})
vckh1 ckh1_src 0 pulse({vdd} 0 {slot1-edge/2} {edge} {edge} {2.5n+late+100p-edge} {period})
vckh2 ckh2_src 0 pulse({vdd} 0 {slot2-edge/2} {edge} {edge} {2.5n+late+100p-edge} {period})
vckh3 ckh3_src 0 pulse({vdd} 0 {slot3-edge/2} {edge} {edge} {2.5n+late+100p-edge} {period})
rck0 ck0_src ck0 100
rck1 ck1_src ck1 100
rck2 ck2_src ck2 100
rck3 ck3_src ck3 100
rckb0 ckb0_src ckb0 100
rckb1 ckb1_src ckb1 100
rckb2 ckb2_src ckb2 100
rckb3 ckb3_src ckb3 100
rcke0 cke0_src cke0 100
rcke1 cke1_src cke1 100
rcke2 cke2_src cke2 100
rcke3 cke3_src cke3 100
rckeb0 ckeb0_src ckeb0 100
rckeb1 ckeb1_src ckeb1 100
rckeb2 ckeb2_src ckeb2 100
rckeb3 ckeb3_src ckeb3 100
rckh0 ckh0_src ckh0 100
rckh1 ckh1_src ckh1 100
rckh2 ckh2_src ckh2 100
rckh3 ckh3_src ckh3 100

* CORE
xdut in a0 a1 a2 a3 b0 b1 b2 b3 ck0 ck1 ck2 ck3 ckb0 ckb1 ckb2 ckb3 vdd vss sampler_array

* BOTTOM-PLATE SWITCHES TO VCM AND HOLD CLAMPS, AS IN BOTTOM_PLATE, WITH ITS WIRE ESTIMATES
xsb0 vcm b0 cke0 ckeb0 gateb0 topb0 botb0 vdd vss bootstrap_switch
xsb1 vcm b1 cke1 ckeb1 gateb1 topb1 botb1 vdd vss bootstrap_switch
xsb2 vcm b2 cke2 ckeb2 gateb2 topb2 botb2 vdd vss bootstrap_switch
xsb3 vcm b3 cke3 ckeb3 gateb3 topb3 botb3 vdd vss bootstrap_switch
cbotb0 botb0 vss 24f
cbotb1 botb1 vss 24f
cbotb2 botb2 vss 24f
cbotb3 botb3 vss 24f
cwellb0 topb0 vss 14f
cwellb1 topb1 vss 14f
cwellb2 topb2 vss 14f
cwellb3 topb3 vss 14f
cgateb0 gateb0 vss 4f
cgateb1 gateb1 vss 4f
cgateb2 gateb2 vss 4f
cgateb3 gateb3 vss 4f
xmh0 a0 ckh0 vicm vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmh1 a1 ckh1 vicm vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmh2 a2 ckh2 vicm vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmh3 a3 ckh3 vicm vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

.save v(b0) v(b1) v(b2) v(b3) v(gateb0) v(gateb1) v(gateb2) v(gateb3) v(vcm) v(in_src)
.options klu
.tran 5p 75n 0 20p

.control
* SAMPLING INSTANTS: S_B'S GATE FALLING THROUGH VCM + 1.0 V, CHANNEL 0 FIRST, FROM THE THIRD PERIOD
let tfirst = 3 * periodc + 2n
set first = "$&tfirst"
tran 10p $first 0 20p
let gate0 = v(gateb0) - v(vcm)
let gate1 = v(gateb1) - v(vcm)
let gate2 = v(gateb2) - v(vcm)
let gate3 = v(gateb3) - v(vcm)
let from = 2 * periodc
meas tran first0 when gate0=1.0 fall=1 td=$&from
meas tran first1 when gate1=1.0 fall=1 td=$&first0
meas tran first2 when gate2=1.0 fall=1 td=$&first0
meas tran first3 when gate3=1.0 fall=1 td=$&first0
set instant0 = "$&first0"
set instant1 = "$&first1"
set instant2 = "$&first2"
set instant3 = "$&first3"
let tstop = first3 + 4 * periodc + 5.5n
set stop = "$&tstop"
alterparam ts0=$instant0
alterparam ts1=$instant1
alterparam ts2=$instant2
alterparam ts3=$instant3
reset

* The record stays unreadable unless the transient reaches its end.
echo "incomplete" > tau_reads.txt
tran 5p $stop 0 20p
let tend = time[length(time) - 1]
if tend < $stop - 1p
  echo "core_tau: the transient ended at $&tend, short of $stop"
else
  let gate0 = v(gateb0) - v(vcm)
  let gate1 = v(gateb1) - v(vcm)
  let gate2 = v(gateb2) - v(vcm)
  let gate3 = v(gateb3) - v(vcm)
  let r0 = v(b0)
  let r1 = v(b1)
  let r2 = v(b2)
  let r3 = v(b3)
  compose base values $instant0 $instant1 $instant2 $instant3

  * HELD READS, INSTANTS AND STEP MIDPOINTS
  * Reads are taken 4.6 ns after each instant, before the step of the channel two slots on,
  * which reaches a through the wiring. At 5 ns that step split the channels by 3.7 %.
  echo "d1 $&d1c" > tau_reads.txt
  echo "d2 $&d2c" >> tau_reads.txt
  echo "slot 2.5e-9" >> tau_reads.txt
  echo "instants $instant0 $instant1 $instant2 $instant3" >> tau_reads.txt
  let k = 0
  while k < 4
    let from = base[k] - 1n
    meas tran inst0 when gate$&k=1.0 fall=1 td=$&from
    let from = base[k] + 2 * periodc - 1n
    meas tran inst1 when gate$&k=1.0 fall=1 td=$&from
    meas tran step1 when v(in_src)=$&vmid rise=1 td=$&from
    let from = base[k] + 3 * periodc - 1n
    meas tran inst2 when gate$&k=1.0 fall=1 td=$&from
    meas tran step2 when v(in_src)=$&vmid rise=1 td=$&from
    let from = base[k] + 4 * periodc - 1n
    meas tran inst3 when gate$&k=1.0 fall=1 td=$&from
    let tread = inst0 + 4.6n
    meas tran vpre find r$&k at=$&tread
    let tread = inst1 + 4.6n
    meas tran vone find r$&k at=$&tread
    let tread = inst2 + 4.6n
    meas tran vtwo find r$&k at=$&tread
    let tread = inst3 + 4.6n
    meas tran vset find r$&k at=$&tread
    echo "channel$&k $&vpre $&vone $&vtwo $&vset" >> tau_reads.txt
    echo "timing$&k $&inst1 $&step1 $&inst2 $&step2" >> tau_reads.txt
    unlet inst0 inst1 inst2 inst3 step1 step2 vpre vone vtwo vset
    let k = k + 1
  end
end
.endc
.end
