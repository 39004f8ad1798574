* thistle sndr: coherent 128-read transient of the whole front end
.include front_end.inc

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

* INPUT: 1 VPP DIFFERENTIAL FROM 25 OHM PER SIDE
vinp inp_src 0 sin({vcm_in} {swing} {fin})
vinn inn_src 0 sin({vcm_in} {-swing} {fin})
rsp inp_src inp 25
rsn inn_src inn 25

.save v(out0p) v(out0n) v(out1p) v(out1n) v(out2p) v(out2n) v(out3p) v(out3n)
.save v(xdut.xth.cke0) v(xdut.xth.vcm) i(vdd)
.save v(inp) v(inn) v(xdut.xth.xsp.gate0) v(xdut.xth.xsn.gate0) v(xdut.xth.xsp.gate1) v(xdut.xth.xsn.gate1)
.save v(xdut.xth.xsp.gate2) v(xdut.xth.xsn.gate2) v(xdut.xth.xsp.gate3) v(xdut.xth.xsn.gate3)
.save v(xdut.xth.xbp0.gatep) v(xdut.xth.xbp0.gaten) v(xdut.xth.xbp1.gatep) v(xdut.xth.xbp1.gaten)
.save v(xdut.xth.xbp2.gatep) v(xdut.xth.xbp2.gaten) v(xdut.xth.xbp3.gatep) v(xdut.xth.xbp3.gaten)
.options klu
.tran 10p 395n 0 20p

.control
run

* FIRST COUNTED SAMPLING EDGE
let edge = leadin + 1
meas tran tfirst when v(xdut.xth.cke0)=$&vhalf fall=$&edge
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
meas tran vcm_pp pp v(xdut.xth.vcm) from=$&tfirst to=$&tone
meas tran vcm_mean avg v(xdut.xth.vcm) from=$&tfirst to=$&tone
let vcm_pp_mv = vcm_pp * 1e3
print vcm_pp_mv
print vcm_mean

* GAP FROM S_B(K) OFF TO S_IN(K+1) CLOSING (R12)
* S_b(k) is off once both its gates are below vcm + 0.3 V, and S_in(k+1) starts to close
* when either of its gates passes its input + 0.3 V. Every complete period from channel 0's
* second sample on, up to four, counts. Needs the saved vectors of the eight S_b gates, the
* eight S_in gates, inp, inn and vcm.
define gap_min(a, b) (a + b - abs(a - b)) / 2
define gap_max(a, b) (a + b + abs(a - b)) / 2
foreach gap_k 0 1 2 3
  let gap_bp{$gap_k} = v(xdut.xth.xbp{$gap_k}.gatep) - v(xdut.xth.vcm)
  let gap_bn{$gap_k} = v(xdut.xth.xbp{$gap_k}.gaten) - v(xdut.xth.vcm)
  let gap_sp{$gap_k} = v(xdut.xth.xsp.gate{$gap_k}) - v(inp)
  let gap_sn{$gap_k} = v(xdut.xth.xsn.gate{$gap_k}) - v(inn)
  let gap{$gap_k}_ps = 1e6
end
let gap_tref = -1
meas tran gap_tref when gap_bp0=0.3 fall=2
let gap_periods = floor((time[length(time) - 1] - gap_tref - 3n) / 10n)
if gap_periods > 4
  let gap_periods = 4
end
if gap_tref < 0 or gap_periods < 1
  echo "error: no complete period for the gap"
end
let gap_period = 0
while gap_period < gap_periods
  foreach gap_k 0 1 2 3
    let gap_next = $gap_k + 1 - 4 * floor(($gap_k + 1) / 4)
    set gap_j = "$&gap_next"
    let gap_from = gap_tref + gap_period * 10n + $gap_k * 2.5n - 1.25n
    let gap_offp = -1
    let gap_offn = -1
    let gap_onp = -1
    let gap_onn = -1
    meas tran gap_offp when gap_bp{$gap_k}=0.3 fall=1 td=$&gap_from
    meas tran gap_offn when gap_bn{$gap_k}=0.3 fall=1 td=$&gap_from
    meas tran gap_onp when gap_sp{$gap_j}=0.3 rise=1 td=$&gap_from
    meas tran gap_onn when gap_sn{$gap_j}=0.3 rise=1 td=$&gap_from
    if gap_offp < gap_from or gap_offn < gap_from or gap_onp < gap_from or gap_onn < gap_from
      echo "error: gap edge of channel $gap_k not found"
    end
    let gap_here = (gap_min(gap_onp, gap_onn) - gap_max(gap_offp, gap_offn)) * 1e12
    let gap{$gap_k}_ps = gap_min(gap{$gap_k}_ps, gap_here)
  end
  let gap_period = gap_period + 1
end
let gap_ps = gap_min(gap_min(gap0_ps, gap1_ps), gap_min(gap2_ps, gap3_ps))
print gap0_ps gap1_ps gap2_ps gap3_ps gap_ps
.endc
.end
