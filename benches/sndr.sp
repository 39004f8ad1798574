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
.save v(xdut.cke0) v(xdut.vcm) i(vdd)
.options klu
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
