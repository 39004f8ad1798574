* thistle tau: step bench of all four channels, track time constant, skew and sampling order
.include track_hold.inc

.param vdd=1.8
.param vcm_in=0.6
.param step=0.25
.param trelease=3.1n
.param d1=30p
.param d2=100p
.param edge=20p
.param tfall=1.5n
.param period=10n
.csparam d1c={d1}
.csparam d2c={d2}
.csparam periodc={period}
.csparam edgec={edge}
.csparam tfallc={tfall}
.csparam vhalf={vdd/2}

* STEP INPUT FROM 25 OHM PER SIDE
* Slots 0 to 7 (the first two periods after reset) stay low, and slots 0 to 3 give the pre-step
* levels. The control block then places every later step from its own channel's sampling
* instant: from slot 8 on each slot's step rises d1 (slots 8 to 12) or d2 (slots 13 to 17)
* before that slot's instant, and falls tfall before the next slot's. Slots 8 and 13 only lead
* in, so that every read slot follows a slot with the same step delay and every channel tracks
* the same input history. From the last step on the input stays high, and slots 18 to 21 give
* the settled levels.
vstep stp 0 pwl(0 0 1n 0)
vinp inp_src 0 {vcm_in-step/2}
vinn inn_src 0 {vcm_in+step/2}
einp inp_drive inp_src stp 0 {step}
einn inn_drive inn_src stp 0 {-step}
rsp inp_drive inp 25
rsn inn_drive inn 25

.save v(out0p) v(out0n) v(out1p) v(out1n) v(out2p) v(out2n) v(out3p) v(out3n) v(stp) v(inp) v(inn)
.save v(xdut.vcm) v(xdut.xbp0.gatep) v(xdut.xbp0.gaten) v(xdut.xbp1.gatep) v(xdut.xbp1.gaten)
.save v(xdut.xbp2.gatep) v(xdut.xbp2.gaten) v(xdut.xbp3.gatep) v(xdut.xbp3.gaten)
.save v(xdut.xsp.gate0) v(xdut.xsn.gate0) v(xdut.xsp.gate1) v(xdut.xsn.gate1)
.save v(xdut.xsp.gate2) v(xdut.xsn.gate2) v(xdut.xsp.gate3) v(xdut.xsn.gate3)
.save v(xdut.ck0) v(xdut.ck1) v(xdut.ck2) v(xdut.ck3) v(xdut.cke0) v(xdut.cke1) v(xdut.cke2) v(xdut.cke3)
.save v(xdut.ckeb0) v(xdut.ckeb1) v(xdut.ckeb2) v(xdut.ckeb3)
.options klu
.tran 5p 150n 0 20p

.control
* PLACEHOLDER CORNERS
* ngspice sets a PWL source's next breakpoint only from a corner it has reached, so steps
* altered in mid-run would fall between time points and land up to 2 ps off their plan.
* Corners every 0.5 ns keep the source armed until the steps replace them.
let grid = 0 * vector(200)
let at = 2
while at < 200
  let grid[$&at] = at / 4 * 1n
  let at = at + 2
end
alter @vstep[pwl] = [ $&grid ]

* RUN TO CHANNEL 3'S SECOND SAMPLING INSTANT
stop when v(xdut.xbp3.gatep) > 2
tran 5p 150n 0 20p
delete all
stop when v(xdut.xbp3.gatep) < 1
resume
delete all
stop when v(xdut.xbp3.gatep) > 2
resume
delete all
stop when v(xdut.xbp3.gatep) < 1
resume
delete all

* SAMPLING INSTANTS: BOTH S_B GATES FALLING THROUGH VCM + 1.0 V
* The steps are placed from the second period's instants. Through the first period vcm is
* still about 0.1 V low after the clocks start, and every instant moves with it, by 7 to 8 ps
* at ss_hot and more where the boost is weak. A weak first boost can also cross the level
* more than once, so every instant is the first crossing in a window of one slot around its
* expected time, counted from channel 3's second instant, where the run stopped.
let third = time[length(time) - 1]
let second = 0 * vector(4)
foreach k 0 1 2 3
  let gatep = v(xdut.xbp{$k}.gatep) - v(xdut.vcm)
  let gaten = v(xdut.xbp{$k}.gaten) - v(xdut.vcm)
  let from = third - (3 - $k) * 2.5n - 1.25n
  meas tran nextp when gatep=1.0 fall=1 td=$&from
  meas tran nextn when gaten=1.0 fall=1 td=$&from
  let second[$k] = (nextp + nextn) / 2
  unlet nextp nextn
end
let first = second - periodc

* STEPS FROM EACH SLOT'S OWN INSTANT
let points = 0 * vector(78)
let n = 2
let slot = 8
while slot < 18
  let channel = slot - 4 * floor(slot / 4)
  let instant = second[$&channel] + (floor(slot / 4) - 1) * periodc
  let delay = d1c
  if slot > 12
    let delay = d2c
  end
  let at = n
  let points[$&at] = instant - delay - edgec / 2
  let at = n + 2
  let points[$&at] = instant - delay + edgec / 2
  let at = n + 3
  let points[$&at] = 1
  if slot < 17
    let next = slot + 1
    let channel = next - 4 * floor(next / 4)
    let instant = second[$&channel] + (floor(next / 4) - 1) * periodc
    let at = n + 4
    let points[$&at] = instant - tfallc - edgec
    let at = n + 5
    let points[$&at] = 1
    let at = n + 6
    let points[$&at] = instant - tfallc
  end
  let n = n + 8
  let slot = slot + 1
end
alter @vstep[pwl] = [ $&points ]
let tstop = second[1] + 4 * periodc + 7.5n
set stop = "$&tstop"
stop when time = $stop
resume

* HELD READS, INSTANTS, STEP TIMES AND STEADY DELAYS
* Channel k reads d1 in slot 4 period1 + k, d2 in slot 4 period2 + k, and its settled level a
* period after that. The instants line is the second period's, for the skew. Every channel's
* delay is also taken in period 5, where every slot holds the settled level, from the clk
* source edge (n x 2.5 ns + 25 ps) that ends its slot. A delay near 0.5 ns keeps femtoseconds
* in the six digits that echo prints. Each later instant is the first crossing in a window of
* one slot around its period's place.
echo "d1 $&d1c" > tau_reads.txt
echo "d2 $&d2c" >> tau_reads.txt
echo "slot 2.5e-9" >> tau_reads.txt
let second0 = second[0]
let second1 = second[1]
let second2 = second[2]
let second3 = second[3]
echo "instants $&second0 $&second1 $&second2 $&second3" >> tau_reads.txt
let steady = 0 * vector(4)
foreach k 0 1 2 3
  let diff = v(out{$k}p) - v(out{$k}n)
  let gatep = v(xdut.xbp{$k}.gatep) - v(xdut.vcm)
  let gaten = v(xdut.xbp{$k}.gaten) - v(xdut.vcm)
  let period1 = 2 + ($k eq 0)
  let period2 = 3 + ($k le 1)
  let from1 = first[$k] + period1 * periodc - 1.25n
  let from2 = first[$k] + period2 * periodc - 1.25n
  let fromset = from2 + periodc
  let fromsteady = first[$k] + 5 * periodc - 1.25n
  meas tran fallp1 when gatep=1.0 fall=1 td=$&from1
  meas tran falln1 when gaten=1.0 fall=1 td=$&from1
  meas tran fallp2 when gatep=1.0 fall=1 td=$&from2
  meas tran falln2 when gaten=1.0 fall=1 td=$&from2
  meas tran fallset when gatep=1.0 fall=1 td=$&fromset
  meas tran steadyp when gatep=1.0 fall=1 td=$&fromsteady
  meas tran steadyn when gaten=1.0 fall=1 td=$&fromsteady
  let inst1 = (fallp1 + falln1) / 2
  let inst2 = (fallp2 + falln2) / 2
  let rise1 = 4 * period1 + $k - 7
  let rise2 = 4 * period2 + $k - 7
  meas tran step1 when v(stp)=0.5 rise=$&rise1
  meas tran step2 when v(stp)=0.5 rise=$&rise2
  let tread = first[$k] + 7n
  meas tran vpre find diff at=$&tread
  let tread = inst1 + 7n
  meas tran vone find diff at=$&tread
  let tread = inst2 + 7n
  meas tran vtwo find diff at=$&tread
  let tread = fallset + 7n
  meas tran vset find diff at=$&tread
  echo "channel$k $&vpre $&vone $&vtwo $&vset" >> tau_reads.txt
  echo "timing$k $&inst1 $&step1 $&inst2 $&step2" >> tau_reads.txt
  let instant = (steadyp + steadyn) / 2
  let steady[$k] = instant - floor((instant - 25p) / 2.5n) * 2.5n - 25p
  unlet fallp1 falln1 fallp2 falln2 fallset steadyp steadyn step1 step2 vpre vone vtwo vset
end
let steady0 = steady[0]
let steady1 = steady[1]
let steady2 = steady[2]
let steady3 = steady[3]
echo "steady_delays $&steady0 $&steady1 $&steady2 $&steady3" >> tau_reads.txt

* TRACK AND NON-OVERLAP AT THE CLOCK LINES
* Track: ck_k rising to ckeb_k rising, the sampling edge. Non-overlap: cke_k and ck_k rising
* after channel k-1's sampling edge, ckeb_(k-1) rising. Both are taken in the second period.
define edge_min(a, b) (a + b - abs(a - b)) / 2
let track_ns = 10
let nonoverlap_ps = 1e6
foreach k 0 1 2 3
  let previous = $k + 3 - 4 * floor(($k + 3) / 4)
  set kp = "$&previous"
  let from = first[$k] + periodc - 2.5n - 1.25n
  meas tran prev_sample when v(xdut.ckeb{$kp})=$&vhalf rise=1 td=$&from
  meas tran ck_up when v(xdut.ck{$k})=$&vhalf rise=1 td=$&from
  meas tran cke_up when v(xdut.cke{$k})=$&vhalf rise=1 td=$&from
  meas tran ckeb_up when v(xdut.ckeb{$k})=$&vhalf rise=1 td=$&cke_up
  let track_ns = edge_min(track_ns, (ckeb_up - ck_up) * 1e9)
  let nonoverlap_ps = edge_min(nonoverlap_ps, (edge_min(ck_up, cke_up) - prev_sample) * 1e12)
  unlet prev_sample ck_up cke_up ckeb_up
end
print track_ns nonoverlap_ps

* GAP FROM S_B(K) OFF TO S_IN(K+1) CLOSING
* S_b(k) is off once both its gates are below vcm + 0.3 V, and S_in(k+1) starts to close
* when either of its gates passes its input + 0.3 V. Every complete period from channel 0's
* second sample on counts.
define edge_max(a, b) (a + b + abs(a - b)) / 2
foreach k 0 1 2 3
  let gap_bp{$k} = v(xdut.xbp{$k}.gatep) - v(xdut.vcm)
  let gap_bn{$k} = v(xdut.xbp{$k}.gaten) - v(xdut.vcm)
  let gap_sp{$k} = v(xdut.xsp.gate{$k}) - v(inp)
  let gap_sn{$k} = v(xdut.xsn.gate{$k}) - v(inn)
  let gap{$k}_ps = 1e6
end
let gap_periods = floor((time[length(time) - 1] - first[0] - periodc - 3n) / periodc)
let period = 1
while period le gap_periods
  foreach k 0 1 2 3
    let next = $k + 1 - 4 * floor(($k + 1) / 4)
    set kn = "$&next"
    let from = first[$k] + period * periodc - 1.25n
    meas tran offp when gap_bp{$k}=0.3 fall=1 td=$&from
    meas tran offn when gap_bn{$k}=0.3 fall=1 td=$&from
    meas tran onp when gap_sp{$kn}=0.3 rise=1 td=$&from
    meas tran onn when gap_sn{$kn}=0.3 rise=1 td=$&from
    let gap{$k}_ps = edge_min(gap{$k}_ps, (edge_min(onp, onn) - edge_max(offp, offn)) * 1e12)
    unlet offp offn onp onn
  end
  let period = period + 1
end
let gap_ps = edge_min(edge_min(gap0_ps, gap1_ps), edge_min(gap2_ps, gap3_ps))
print gap0_ps gap1_ps gap2_ps gap3_ps gap_ps
.endc
.end
