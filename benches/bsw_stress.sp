* thistle bsw_stress: device stress of channel 0's bootstrap switches over whole cycles
.include ../circuits/bootstrap_switch.spice
.include ../circuits/clock_gen.spice

.param vdd=1.8
.param vcm_in=0.6
.param swing=0.25
.param shift=0.05
.param vcm_ref=1.2
.param trelease=3.1n
.csparam vhalf={vdd/2}

* SUPPLY, BIAS AND CLOCK
vdd vdd 0 {vdd}
vss vss 0 0
* vcm is a stiff source here: hold_bias puts it at 1.07 V (ff_hot) to 1.21 V (ss_cold), and the
* deck runs both ends of that range. hold_bias's own start-up made ss_cold ten times slower.
vvcm vcm_src 0 {vcm_ref}
rvcm vcm_src vcm 10
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
vvicm vicm_src 0 {vcm_in}
rvicm vicm_src vicm 10
xcvicm vicm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
vclk clk_src 0 pulse(0 {vdd} 0 50p 50p 1.2n 2.5n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {trelease} 0 {trelease+100p} {vdd})
rrst rst_src rst_n 100
vtm tm 0 0
xclk clk rst_n tm frame ck0 ck1 ck2 ck3 ckb0 ckb1 ckb2 ckb3 cke0 cke1 cke2 cke3
+ ckeb0 ckeb1 ckeb2 ckeb3 ckh0 ckh1 ckh2 ckh3 vdd vss clock_gen

* INPUT: FULL SCALE AT BOTH COMMON-MODE ENDS
* Each channel-0 period sees another corner of the input range (p side 0.9, 0.3, 0.8, 0.4 V),
* with a full-scale ramp of 0.3 V/ns in between, so turn-on meets every extreme on both sides.
.param hi={vcm_in+shift+swing}
.param lo={vcm_in-shift-swing}
.param mhi={vcm_in-shift+swing}
.param mlo={vcm_in+shift-swing}
vinp inp_src 0 pwl(0 {hi} 22n {hi} 24n {lo} 32n {lo} 34n {mhi} 42n {mhi} 44n {mlo})
vinn inn_src 0 pwl(0 {mlo} 22n {mlo} 24n {mhi} 32n {mhi} 34n {lo} 42n {lo} 44n {hi})
rsp inp_src inp 25
rsn inn_src inn 25
cwinp inp vss 40f
cwinn inn vss 40f

* CHANNEL 0, BOTH SIDES
xsinp inp ap ck0 ckb0 gate_inp top_inp bot_inp vdd vss bootstrap_switch
xsinn inn an ck0 ckb0 gate_inn top_inn bot_inn vdd vss bootstrap_switch
xcp0 bp ap sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2
xcp1 bp ap sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2
xcp2 bp ap sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2
xcp3 bp ap sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2
xcn0 bn an sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2
xcn1 bn an sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2
xcn2 bn an sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2
xcn3 bn an sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2
xsbp vcm bp cke0 ckeb0 gate_bp top_bp bot_bp vdd vss bootstrap_switch
xsbn vcm bn cke0 ckeb0 gate_bn top_bn bot_bn vdd vss bootstrap_switch
xmhp ap ckh0 vicm vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmhn an ckh0 vicm vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* WIRE AND BUFFER LOADS
cbp bp vss 28f $ wire and hold buffer gate
cbn bn vss 28f
ctop_bp top_bp vss 14f
ctop_bn top_bn vss 14f
cbot_bp bot_bp vss 24f
cbot_bn bot_bn vss 24f
cwck0 ck0 vss 20f
cwckb0 ckb0 vss 20f
cwcke0 cke0 vss 20f
cwckeb0 ckeb0 vss 20f
cwckh0 ckh0 vss 15f

.save v(ck0) v(ckb0) v(cke0) v(ckeb0) v(inp) v(inn) v(ap) v(an) v(bp) v(bn) v(vcm) v(vdd)
.save v(gate_inp) v(top_inp) v(bot_inp) v(xsinp.ctl) v(xsinp.mid) v(xsinp.go)
.save v(gate_inn) v(top_inn) v(bot_inn) v(xsinn.ctl) v(xsinn.mid) v(xsinn.go)
.save v(gate_bp) v(top_bp) v(bot_bp) v(xsbp.ctl) v(xsbp.mid) v(xsbp.go)
.save v(gate_bn) v(top_bn) v(bot_bn) v(xsbn.ctl) v(xsbn.mid) v(xsbn.go)
.options klu
.tran 2p 60n 0 10p

.control
define max2(a, b) (a + b + abs(a - b)) / 2
define min2(a, b) (a + b - abs(a - b)) / 2
set gs_worst = 0
set gd_worst = 0
set ds_worst = 0
set junction_worst = 10

foreach level 1.05 1.25
alterparam vcm_ref=$level
reset
run

* WHOLE CYCLES: FOUR CHANNEL-0 PERIODS FROM THE SECOND TRACK
meas tran tstart when v(ck0)=$&vhalf rise=2
let tfrom = tstart - 1n
let tto = tfrom + 40n
if tto > time[length(time) - 1]
  echo "error: the run ends before the last period"
end
let window = (time ge tfrom) * (time le tto)

* PER SWITCH: ITS SOURCE, DRAIN AND CLOCKS
let in_inp = v(inp)
let in_inn = v(inn)
let in_bp = v(vcm)
let in_bn = v(vcm)
let out_inp = v(ap)
let out_inn = v(an)
let out_bp = v(bp)
let out_bn = v(bn)
let ck_inp = v(ck0)
let ck_inn = v(ck0)
let ck_bp = v(cke0)
let ck_bn = v(cke0)
let ckb_inp = v(ckb0)
let ckb_inn = v(ckb0)
let ckb_bp = v(ckeb0)
let ckb_bn = v(ckeb0)

foreach sw inp inn bp bn
  let in = in_{$sw}
  let out = out_{$sw}
  let ck = ck_{$sw}
  let ckb = ckb_{$sw}
  let g = v(gate_{$sw})
  let t = v(top_{$sw})
  let b = v(bot_{$sw})
  let c = v(xs{$sw}.ctl)
  let m = v(xs{$sw}.mid)
  let go = v(xs{$sw}.go)
  let dd = v(vdd)
  let z = 0 * dd

  * GATE-SOURCE, GATE-DRAIN, DRAIN-SOURCE OF EVERY DEVICE
  * three lines a device in the netlist's order: Msw Mbot Mtop Mcas Moff Mup Mpass Min
  * Mgop Mgon Mstart Mwait Mkeep Mrel
  let vgs = 0 * dd
  let vgd = 0 * dd
  let vds = 0 * dd
  let vgs = max2(vgs, abs(g - in))
  let vgd = max2(vgd, abs(g - out))
  let vds = max2(vds, abs(out - in))
  let vgs = max2(vgs, abs(ckb - z))
  let vgd = max2(vgd, abs(ckb - b))
  let vds = max2(vds, abs(b - z))
  let vgs = max2(vgs, abs(g - t))
  let vgd = max2(vgd, abs(g - dd))
  let vds = max2(vds, abs(dd - t))
  let vgs = max2(vgs, abs(dd - m))
  let vgd = max2(vgd, abs(dd - g))
  let vds = max2(vds, abs(g - m))
  let vgs = max2(vgs, abs(ckb - z))
  let vgd = max2(vgd, abs(ckb - m))
  let vds = max2(vds, abs(m - z))
  let vgs = max2(vgs, abs(ckb - dd))
  let vgd = max2(vgd, abs(ckb - m))
  let vds = max2(vds, abs(m - dd))
  let vgs = max2(vgs, abs(c - t))
  let vgd = max2(vgd, abs(c - g))
  let vds = max2(vds, abs(g - t))
  let vgs = max2(vgs, abs(g - in))
  let vgd = max2(vgd, abs(g - b))
  let vds = max2(vds, abs(b - in))
  let vgs = max2(vgs, abs(ckb - dd))
  let vgd = max2(vgd, abs(ckb - go))
  let vds = max2(vds, abs(go - dd))
  let vgs = max2(vgs, abs(ckb - z))
  let vgd = max2(vgd, abs(ckb - go))
  let vds = max2(vds, abs(go - z))
  let vgs = max2(vgs, abs(go - b))
  let vgd = max2(vgd, abs(go - c))
  let vds = max2(vds, abs(c - b))
  let vgs = max2(vgs, abs(go - dd))
  let vgd = max2(vgd, abs(go - c))
  let vds = max2(vds, abs(c - dd))
  let vgs = max2(vgs, abs(g - b))
  let vgd = max2(vgd, abs(g - c))
  let vds = max2(vds, abs(c - b))
  let vgs = max2(vgs, abs(ck - dd))
  let vgd = max2(vgd, abs(ck - c))
  let vds = max2(vds, abs(c - dd))

  * JUNCTIONS: N DIFFUSION TO SUBSTRATE, P DIFFUSION TO ITS N-WELL, N-WELL TO SUBSTRATE
  let jn = min2(min2(min2(in, out), min2(b, m)), min2(min2(g, c), go))
  let jp = min2(min2(t - dd, t - g), min2(min2(dd - m, dd - c), dd - go))
  let junction = min2(min2(jn, jp), t)

  let sw_gs = vecmax(vgs * window)
  let sw_gd = vecmax(vgd * window)
  let sw_ds = vecmax(vds * window)
  let sw_junction = vecmin(junction * window + 10 * (1 - window))
  echo "vcm $level switch $sw: gs $&sw_gs gd $&sw_gd ds $&sw_ds junction $&sw_junction"
  let gs_worst = max2($gs_worst, sw_gs)
  let gd_worst = max2($gd_worst, sw_gd)
  let ds_worst = max2($ds_worst, sw_ds)
  let junction_worst = min2($junction_worst, sw_junction)
  set gs_worst = "$&gs_worst"
  set gd_worst = "$&gd_worst"
  set ds_worst = "$&ds_worst"
  set junction_worst = "$&junction_worst"
end
end

* WORST OVER BOTH VCM LEVELS AND ALL FOUR SWITCHES
let vgs_max = $gs_worst
let vgd_max = $gd_worst
let vds_max = $ds_worst
let stress_v = max2(max2(vgs_max, vgd_max), vds_max)
let junction_v = $junction_worst
print vgs_max vgd_max vds_max stress_v junction_v
.endc
.end
