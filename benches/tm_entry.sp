* thistle tm_entry: tester-mode entry with eight held buffers on one hold_bias
.include ../circuits/hold_bias.spice
.include ../circuits/hold_buffer.spice
.include ../circuits/test_mux.spice

.param vdd=1.8
.param tsample=2.5n
.param sample=0.2 $ A step of every channel, differential
.param tmen=250.005n $ after vcm has recovered from the sampling at 2 ns, and off the 10 ps print grid
.csparam vhalf={vdd/2}
.csparam tend={tmen+301n} $ tg's final level is read 300 ns after the men edge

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
vrs rs 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
vrsb rsb 0 pwl(0 0 2n 0 2.05n {vdd})

* HELD SAMPLES
vap ap 0 pwl(0 0.6 {tsample} 0.6 {tsample+50p} {0.6-sample/2})
van an 0 pwl(0 0.6 {tsample} 0.6 {tsample+50p} {0.6+sample/2})
xh0p ap o0n vcm nb pb rs rsb vdd vss held_side
xh0n an o0p vcm nb pb rs rsb vdd vss held_side
xh1p ap o1n vcm nb pb rs rsb vdd vss held_side
xh1n an o1p vcm nb pb rs rsb vdd vss held_side
xh2p ap o2n vcm nb pb rs rsb vdd vss held_side
xh2n an o2p vcm nb pb rs rsb vdd vss held_side
xh3p ap o3n vcm nb pb rs rsb vdd vss held_side
xh3n an o3p vcm nb pb rs rsb vdd vss held_side

* TESTER MODE ENTRY
* men rises through a std-cell buffer with channel 0 selected, so out0 also
* takes the driver inputs' charge.
vmen men_src 0 pulse(0 {vdd} {tmen} 100p 100p 1 2)
xbmen men_src vss vss vdd vdd men sky130_fd_sc_hd__buf_2
xtm o0p o0n o1p o1n o2p o2n o3p o3n vss vss men vss ocm itest testp testn vdd vss test_mux
cltp testp 0 2p
cltn testn 0 2p

.save v(pb) v(vcm) v(o0p) v(o0n) v(o1p) v(men) v(xtm.tg) i(vdd)
.options klu

.control
tran 10p $&tend 0 20p
let tlast = time[length(time)-1]
let complete = tlast ge 0.9999*tend

* LEVELS BEFORE ENTRY
meas tran t_men when v(men)=$&vhalf rise=1
let tpre = t_men - 0.2n
meas tran pb_v find v(pb) at=$&tpre
meas tran vcm_v find v(vcm) at=$&tpre
meas tran o0p_v find v(o0p) at=$&tpre
meas tran o0n_v find v(o0n) at=$&tpre
meas tran o1p_v find v(o1p) at=$&tpre
meas tran vcm_early find v(vcm) at=200n
let vcm_drift_mv = 1000 * (vcm_v - vcm_early)

* WORST DEPARTURE FROM 20 NS AFTER THE MEN EDGE
let tcheck = t_men + 20n
let pb_err = abs(v(pb) - pb_v)
let vcm_err = abs(v(vcm) - vcm_v)
let out_err = max(abs(v(o0p) - o0p_v), max(abs(v(o0n) - o0n_v), abs(v(o1p) - o1p_v)))
meas tran pb_jump max pb_err from=$&t_men to=$&tcheck
meas tran vcm_jump max vcm_err from=$&t_men to=$&tcheck
meas tran out_jump max out_err from=$&t_men to=$&tcheck
meas tran pb_late max pb_err from=$&tcheck to=300n
meas tran vcm_late max vcm_err from=$&tcheck to=300n
meas tran out_late max out_err from=$&tcheck to=300n
let pb_entry_pct = 100 * pb_late / pb_v
let vcm_entry_pct = 100 * vcm_late / vcm_v
let out_entry_pct = 100 * out_late / o0p_v

* DRIVER BIAS SETTLING
* tg and the supply current are each judged against their level 300 ns after the
* edge. Each settling time runs from the men edge to the last exit from a band of
* 1 % of the step at entry (the supply step holds the drivers and their bias).
let tfinal = t_men + 300n
meas tran tg_pre find v(xtm.tg) at=$&tpre
meas tran tg_final find v(xtm.tg) at=$&tfinal
let tg_band = 0.01 * abs(tg_pre - tg_final)
let tg_err = abs(v(xtm.tg) - tg_final)
meas tran tg_exit when tg_err=$&tg_band cross=last from=$&t_men
let tg_settle_ns = 1e9 * (tg_exit - t_men)
let tpre_start = t_men - 10n
meas tran supply_pre avg i(vdd) from=$&tpre_start to=$&tpre
let tfinal_start = tfinal - 10n
meas tran supply_final avg i(vdd) from=$&tfinal_start to=$&tfinal
let step_band = 0.01 * abs(supply_final - supply_pre)
let supply_err = abs(i(vdd) - supply_final)
meas tran supply_exit when supply_err=$&step_band cross=last from=$&t_men
let supply_settle_ns = 1e9 * (supply_exit - t_men)
let supply_step_ma = -1000 * (supply_final - supply_pre)

let pb_jump_mv = 1000 * pb_jump
let vcm_jump_mv = 1000 * vcm_jump
let out_jump_mv = 1000 * out_jump
if complete = 0
  echo "data ends short"
  let pb_entry_pct = 100
  let vcm_entry_pct = 100
  let out_entry_pct = 100
  let tg_settle_ns = 300
  let supply_settle_ns = 300
end
echo "pb = $&pb_v"
echo "vcm = $&vcm_v"
echo "out_cm = $&o0p_v"
echo "vcm_drift_mv = $&vcm_drift_mv"
echo "pb_jump_mv = $&pb_jump_mv"
echo "vcm_jump_mv = $&vcm_jump_mv"
echo "out_jump_mv = $&out_jump_mv"
echo "pb_entry_pct = $&pb_entry_pct"
echo "vcm_entry_pct = $&vcm_entry_pct"
echo "out_entry_pct = $&out_entry_pct"
echo "tg_final = $&tg_final"
echo "tg_settle_ns = $&tg_settle_ns"
echo "supply_step_ma = $&supply_step_ma"
echo "supply_settle_ns = $&supply_settle_ns"
.endc
.end
