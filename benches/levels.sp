* thistle levels: held outputs of all four channels for a staircase of static input levels
.include track_hold.inc

.param vdd=1.8
.param vcm_in=0.6
.param trelease=3.1n
.param l1=-0.5
.param l2=-0.3333
.param l3=-0.1667
.param l4=0
.param l5=0.1667
.param l6=0.3333
.param l7=0.5
.param below=-0.6667 $ one step below l1, not read
.param above=0.6667 $ one step above l7, not read
.param ramp=100p
.csparam trel={trelease}
.csparam level1={l1}
.csparam level2={l2}
.csparam level3={l3}
.csparam level4={l4}
.csparam level5={l5}
.csparam level6={l6}
.csparam level7={l7}

* STAIRCASE FROM 25 OHM PER SIDE
* The input holds 0 V through periods 0 to 5, counted from the clk edge at 10 ns that starts
* slot 0. When the clocks start, the hold bias (nb, pb) leaves its operating point and comes
* back with a time constant of about 16 ns, and its drift over the staircase would read as
* curvature. Period 4 gives the offsets. The levels (below, l1 to l7, above) then hold one
* period each. Each change falls 1.75 ns into channel 0's track, after channel 3 of the
* period before has sampled, so every channel samples every level once.
* A change kicks the held outputs by up to 0.2 mV, and at channels 1 to 3 the kick has not
* died out by the read of the level before. The kick follows the step, not the level, so every
* read level is entered and left by the same step and only the fit's constant term moves.
vlevel level 0 pwl(0 0 71.75n 0 {71.75n+ramp} {below} 81.75n {below} {81.75n+ramp} {l1}
+ 91.75n {l1} {91.75n+ramp} {l2} 101.75n {l2} {101.75n+ramp} {l3} 111.75n {l3} {111.75n+ramp} {l4}
+ 121.75n {l4} {121.75n+ramp} {l5} 131.75n {l5} {131.75n+ramp} {l6} 141.75n {l6} {141.75n+ramp} {l7}
+ 151.75n {l7} {151.75n+ramp} {above} 161.75n {above} {161.75n+ramp} 0)
vinp inp_cm 0 {vcm_in}
vinn inn_cm 0 {vcm_in}
einp inp_src inp_cm level 0 0.5
einn inn_src inn_cm level 0 -0.5
rsp inp_src inp 25
rsn inn_src inn 25

.save v(out0p) v(out0n) v(out1p) v(out1n) v(out2p) v(out2n) v(out3p) v(out3n) v(level)
.save v(xdut.vcm) v(xdut.nb) v(xdut.xbp0.gatep) v(xdut.xbp0.gaten) v(xdut.xbp1.gatep) v(xdut.xbp1.gaten)
.save v(xdut.xbp2.gatep) v(xdut.xbp2.gaten) v(xdut.xbp3.gatep) v(xdut.xbp3.gaten)
.options klu
.tran 10p 159n 0 20p

.control
run

* HELD READS AT T_K + 7.0 NS
* Sampling instants as in the tau bench: both S_b gates falling through vcm + 1.0 V. Channel
* k's instant in period p is its (p + 1)th after the reset is released: period 4 for the
* offsets, period j + 7 for level j.
echo levels $&level1 $&level2 $&level3 $&level4 $&level5 $&level6 $&level7 > levels_reads.txt
let zero = 0 * vector(4)
let zero_instants = 0 * vector(4)
let tlast = 0
foreach k 0 1 2 3
  let diff = v(out{$k}p) - v(out{$k}n)
  let gatep = v(xdut.xbp{$k}.gatep) - v(xdut.vcm)
  let gaten = v(xdut.xbp{$k}.gaten) - v(xdut.vcm)
  let reads = 0 * vector(8)
  let instants = 0 * vector(8)
  let j = 0
  while j < 8
    let count = j + 7
    if j eq 0
      let count = 5
    end
    meas tran fallp when gatep=1.0 fall=$&count td=$&trel
    meas tran falln when gaten=1.0 fall=$&count td=$&trel
    let instants[$&j] = (fallp + falln) / 2
    let tread = instants[$&j] + 7n
    meas tran held find diff at=$&tread
    let reads[$&j] = held
    let tlast = tread
    unlet fallp falln held
    let j = j + 1
  end
  let zero[$k] = reads[0]
  let zero_instants[$k] = instants[0]
  let reads = reads[1,7]
  let instants = instants[1,7]
  echo channel$k $&reads >> levels_reads.txt
  echo instants$k $&instants >> levels_reads.txt
end
echo zero $&zero >> levels_reads.txt
echo zero_instants $&zero_instants >> levels_reads.txt
if tlast > time[length(time) - 1]
  echo "error: the run ends before the last read"
end

* HOLD BIAS OVER THE STAIRCASE
meas tran nb_offsets avg v(xdut.nb) from=50n to=60n
meas tran nb_first avg v(xdut.nb) from=90n to=100n
meas tran nb_last avg v(xdut.nb) from=150n to=160n
.endc
.end
