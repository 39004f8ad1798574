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
XMcas gate vdd mid vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMoff mid ckb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMup mid ckb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* BOOST
XMpass gate ctl top top sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMin bot gate in vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Mearly starts lifting bot with ck, because bot would otherwise swing about 0.25 V
* below vss while top feeds the gate and Min is not yet on.
XMearly bot ck in vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PASS DEVICE CONTROL
* ctl is pulled to bot, not to vss, to keep Mpass within vdd of top.
XMstart ctl ck bot vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMkeep ctl gate bot vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ weak, Mrel must overcome it at turn-off
XMrel ctl ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bootstrap_switch
