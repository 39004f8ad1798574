* thistle settle: full-scale hold step after the opposite full-scale sample, channel 0
.include front_end.inc

.param vdd=1.8
.param vcm_in=0.6
.param swing=0.25
.param trelease=3.1n
* Channel 0's sampling edge one period before the negative sample. The control block finds
* it in a short first run and sets it before the real run.
.param t0=20n
.csparam vhalf={vdd/2}

* INPUT: NEGATIVE FULL SCALE, POSITIVE FOR ONE PERIOD, THEN NEGATIVE AGAIN
* The edges fall 2 ns before channel 0's sampling edges, inside its own track. A 50 ps
* full-scale edge while channel 0 holds would kick the held node through the input line,
* which a 96.875 MHz input, 65 times slower, does not.
.param tin=2n
vinp inp_src 0 pwl(0 {vcm_in-swing} {t0+20n-tin} {vcm_in-swing} {t0+20.05n-tin} {vcm_in+swing}
+ {t0+30n-tin} {vcm_in+swing} {t0+30.05n-tin} {vcm_in-swing})
vinn inn_src 0 pwl(0 {vcm_in+swing} {t0+20n-tin} {vcm_in+swing} {t0+20.05n-tin} {vcm_in-swing}
+ {t0+30n-tin} {vcm_in-swing} {t0+30.05n-tin} {vcm_in+swing})
rsp inp_src inp 25
rsn inn_src inn 25

.save v(out0p) v(out0n) v(xdut.xth.cke0)
.options klu
.tran 5p 60n 0 20p

.control
* FIRST SAMPLING EDGE
tran 10p 20n 0 20p
meas tran track when v(xdut.xth.cke0)=$&vhalf rise=1
meas tran sampled when v(xdut.xth.cke0)=$&vhalf fall=1 td=$&track
let tbase = sampled
set base = "$&tbase"
let tstop = tbase + 38n
set stop = "$&tstop"
alterparam t0=$base
reset
tran 5p $stop 0 20p
let t0c = $base
let diff = v(out0p) - v(out0n)
let cm = (v(out0p) + v(out0n)) / 2

* RISING: POSITIVE SAMPLE AFTER THE NEGATIVE ONE
let from = t0c + 19n
let to = t0c + 21n
meas tran edge_rise when v(xdut.xth.cke0)=$&vhalf fall=1 from=$&from to=$&to
let tfinal = edge_rise + 7.4n
meas tran final_rise find diff at=$&tfinal
let error_rise = abs(diff - final_rise) / abs(final_rise)
meas tran done_rise when error_rise=1e-3 cross=LAST from=$&edge_rise to=$&tfinal
let settle_rise_ns = (done_rise - edge_rise) * 1e9
let tread = edge_rise + 7n
meas tran out_cm_v find cm at=$&tread

* FALLING: NEGATIVE SAMPLE AFTER THE POSITIVE ONE
let from = t0c + 29n
let to = t0c + 31n
meas tran edge_fall when v(xdut.xth.cke0)=$&vhalf fall=1 from=$&from to=$&to
let tfinal = edge_fall + 7.4n
meas tran final_fall find diff at=$&tfinal
let error_fall = abs(diff - final_fall) / abs(final_fall)
meas tran done_fall when error_fall=1e-3 cross=LAST from=$&edge_fall to=$&tfinal
let settle_fall_ns = (done_fall - edge_fall) * 1e9

let settle_ns = settle_rise_ns
if settle_fall_ns > settle_rise_ns
  let settle_ns = settle_fall_ns
end
print settle_rise_ns
print settle_fall_ns
print settle_ns
print final_rise

* WAVEFORM FOR THE DATASHEET
* The rising step's error against its final value, from its sampling edge.
echo "edge $&edge_rise" > settle_wave.txt
echo "final $&final_rise" >> settle_wave.txt
wrdata settle_diff.txt diff
.endc
.end
