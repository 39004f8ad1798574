.subckt test_mux o0p o0n o1p o1n o2p o2n o3p o3n msel0 msel1 men trst vicm testp testn nb pb vdd vss

* DECODE
XIM0 msel0 vss vss vdd vdd m0b sky130_fd_sc_hd__inv_1
XIM1 msel1 vss vss vdd vdd m1b sky130_fd_sc_hd__inv_1
XIRS trst vss vss vdd vdd trstb sky130_fd_sc_hd__inv_1
XIEN men vss vss vdd vdd menb sky130_fd_sc_hd__inv_1
XAEN men trstb vss vss vdd vdd en sky130_fd_sc_hd__and2_1
XARS men trst vss vss vdd vdd rst sky130_fd_sc_hd__and2_1
XAS0 m1b m0b en vss vss vdd vdd s0 sky130_fd_sc_hd__and3_1
XAS1 m1b msel0 en vss vss vdd vdd s1 sky130_fd_sc_hd__and3_1
XAS2 msel1 m0b en vss vss vdd vdd s2 sky130_fd_sc_hd__and3_1
XAS3 msel1 msel0 en vss vss vdd vdd s3 sky130_fd_sc_hd__and3_1
XIS0 s0 vss vss vdd vdd s0b sky130_fd_sc_hd__inv_1
XIS1 s1 vss vss vdd vdd s1b sky130_fd_sc_hd__inv_1
XIS2 s2 vss vss vdd vdd s2b sky130_fd_sc_hd__inv_1
XIS3 s3 vss vss vdd vdd s3b sky130_fd_sc_hd__inv_1
XIRB rst vss vss vdd vdd rstb sky130_fd_sc_hd__inv_1

* P SIDE MUX
XNP0 o0p s0 dp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPP0 o0p s0b dp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNP1 o1p s1 dp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPP1 o1p s1b dp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNP2 o2p s2 dp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPP2 o2p s2b dp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNP3 o3p s3 dp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPP3 o3p s3b dp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNPR vicm rst dp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPPR vicm rstb dp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNPD dp menb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks the driver input in normal mode
Cw_dp dp vss 40f $ wire estimate

* N SIDE MUX
XNN0 o0n s0 dn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPN0 o0n s0b dn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNN1 o1n s1 dn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPN1 o1n s1b dn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNN2 o2n s2 dn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPN2 o2n s2b dn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNN3 o3n s3 dn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPN3 o3n s3b dn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNNR vicm rst dn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPNR vicm rstb dn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNND dn menb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_dn dn vss 40f $ wire estimate

* DRIVER ENABLE
* The tail gates see pb only while men is high, so the drivers draw nothing in normal mode.
XENS pb men tg vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pb is near 0.8 V at ss -40 C, where the pfet alone is off
XEPS pb menb tg vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XEUP tg men vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* P SIDE DRIVER
* Two-stage Miller amplifier in unity gain. The lvt pfet pair takes inputs down to 0.15 V.
XT1P tsp tg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 4 pb units, 80 uA
XIAP mp testp tsp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XIBP np dp tsp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMAP mp mp vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBP np mp vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2P testp tg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=0.5 nf=40 ad=46.4 as=48.72 pd=331.6 ps=348.2 $ 40 pb units, 0.8 mA for 2 pF
XOP testp np vss vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1 $ gm2/2 pF sets p2
XCCP np testp sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 0.15 pF Miller
XOFP testp menb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the pin low while off

* N SIDE DRIVER
XT1N tsn tg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 4 pb units, 80 uA
XIAN mn testn tsn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XIBN nn dn tsn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMAN mn mn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBN nn mn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2N testn tg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=0.5 nf=40 ad=46.4 as=48.72 pd=331.6 ps=348.2 $ 40 pb units, 0.8 mA for 2 pF
XON testn nn vss vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1 $ gm2/2 pF sets p2
XCCN nn testn sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 0.15 pF Miller
XOFN testn menb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the pin low while off

.ends test_mux
