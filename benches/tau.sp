* thistle tau: short step bench of all four channels, track time constant from held reads
.include front_end.inc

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

* STEP INPUT FROM 25 OHM PER SIDE
* Period 0 stays low (pre-step level). In periods 1 and 2 the input rises d1 and d2 before each
* channel's sampling instant and falls 1 ns after it. From the last step on it stays high, so
* period 3 reads the settled level.
.param p1={ts+10n}
.param p2={ts+20n}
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

.save v(out0p) v(out0n) v(out1p) v(out1n) v(out2p) v(out2n) v(out3p) v(out3n) v(xdut.cke0) v(xdut.ckeb0)
.options klu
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
