.subckt bootstrap_switch in out ck ckb gate top bot vdd vss

* gate, top and bot are ports only so that a user simulated as a schematic can hang its
* wire estimates on them. The drawn core gets them from extraction.

* SWITCH
* in takes the four inner diffusions of the eight fingers, to keep C_in low
XMsw out gate in vss sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=8 ad=20.88 as=20.88 pd=94.64 ps=76.64 $ W*L >= 8 um^2, Ron(S_b) at vcm sets W

* BOOT CAPACITOR
XCboot top bot sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3 $ 1.2 pF, about 8x the gate node

* RECHARGE IN HOLD
XMbot bot ckb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, to limit the in-to-vss draw while Min turns off
XMtop vdd gate top top sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* GATE DRIVE THROUGH CASCODE
* mid is ckb inverted. It discharges the gate in hold and precharges it to about
* vdd - Vt at turn-on, so that the gate rises with top and Mtop is not overstressed.
* Mcas keeps mid within vdd of the boosted gate.
XMcas gate vdd mid vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ wide, so the gate follows mid down at turn-off: 2.08 V across it at ss_cold, vcm 1.25 V
XMoff mid ckb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMup mid ckb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* BOOST
XMpass gate ctl top top sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMin bot gate in vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ holds bot at in while top tops up the gate

* PASS DEVICE CONTROL
* The boost starts on ckb alone. go is ckb inverted by a small local inverter, so Mpass
* connects top to the gate as the precharge begins, whatever the order of ck and ckb.
* Started on ck while ckb was still high, Mpass fought Moff and pulled bot to -0.3 V.
* ck must rise no later than ckb falls, or Mrel holds ctl up against Mstart.
XMgop go ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgon go ckb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMstart ctl go bot vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ narrow, so Min catches bot before top dumps into the gate
XMwait ctl go vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds ctl at vdd from ck rising to go rising, and lifts it at the sampling edge before cke falls
XMkeep ctl gate bot vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ weak, Mrel must overcome it at turn-off
XMrel ctl ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls ctl up with Mwait at turn-off, which turns Mpass off at low inputs

.ends bootstrap_switch
