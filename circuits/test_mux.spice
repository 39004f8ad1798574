.subckt test_mux o0p o0n o1p o1n o2p o2n o3p o3n msel0 msel1 men trst ocm itest testp testn vdd vss

* DECODE
* Drive-2 gates, because the decode delay comes out of each 1.1 ns window.
XIM0 msel0 vss vss vdd vdd m0b sky130_fd_sc_hd__inv_1
XIM1 msel1 vss vss vdd vdd m1b sky130_fd_sc_hd__inv_1
XIEN men vss vss vdd vdd menb sky130_fd_sc_hd__inv_1
XNEN trst menb vss vss vdd vdd en sky130_fd_sc_hd__nor2_2 $ one gate from trst, as channel 0's window starts on it
XARS men trst vss vss vdd vdd rst sky130_fd_sc_hd__and2_1
XAS0 m1b m0b en vss vss vdd vdd s0 sky130_fd_sc_hd__and3_2
XAS1 m1b msel0 en vss vss vdd vdd s1 sky130_fd_sc_hd__and3_2
XAS2 msel1 m0b en vss vss vdd vdd s2 sky130_fd_sc_hd__and3_2
XAS3 msel1 msel0 en vss vss vdd vdd s3 sky130_fd_sc_hd__and3_2
XIS0 s0 vss vss vdd vdd s0b sky130_fd_sc_hd__inv_2
XIS1 s1 vss vss vdd vdd s1b sky130_fd_sc_hd__inv_2
XIS2 s2 vss vss vdd vdd s2b sky130_fd_sc_hd__inv_2
XIS3 s3 vss vss vdd vdd s3b sky130_fd_sc_hd__inv_2
XIRB rst vss vss vdd vdd rstb sky130_fd_sc_hd__inv_1

* P SIDE MUX
* lvt nfets, so the gates still pass 0.85 V at ss -40 C. The reset ties the driver
* input to ocm, the held output common mode, with every channel switch open.
XNP0 o0p s0 dp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XPP0 o0p s0b dp vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XNP1 o1p s1 dp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XPP1 o1p s1b dp vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XNP2 o2p s2 dp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XPP2 o2p s2b dp vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XNP3 o3p s3 dp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XPP3 o3p s3b dp vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XNPR ocm rst dp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XPPR ocm rstb dp vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XNPD dp menb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks the driver input in normal mode
Cw_dp dp vss 40f $ wire estimate

* N SIDE MUX
XNN0 o0n s0 dn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XPN0 o0n s0b dn vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XNN1 o1n s1 dn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XPN1 o1n s1b dn vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XNN2 o2n s2 dn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XPN2 o2n s2b dn vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XNN3 o3n s3 dn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XPN3 o3n s3b dn vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XNNR ocm rst dn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XPNR ocm rstb dn vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XNND dn menb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_dn dn vss 40f $ wire estimate

* DRIVER BIAS
* The drivers take their own leg from ibias (itest), so pb and the hold buffers
* never see the tail gates. With men low the switch is open, leg and tg sit at vdd
* and mid at vss, so the bias draws nothing.
* The 20 uA leg charges only the small gates on leg, and two mirrors raise it to
* 480 uA for the tg diode, which brings tg within 1 % in 14 ns after men rises. The
* leg alone took up to 190 ns to charge the 1060 um2 of tail gates. The mirrors add
* 0.56 mA in tester mode.
XES leg men itest vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLD leg leg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA, small so leg settles in about 3 ns
XLM mid leg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 4 x XLD, 80 uA. l=1 because its drain sits up to 0.4 V from leg
XLUP leg men vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD mid mid vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 80 uA, l=1 as tg sits up to 0.6 V above mid
XMM tg mid vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ 6 x XMD, 480 uA into the tg diode
XMDN mid menb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks mid, so XMM cannot pull on tg in normal mode
XTD tg tg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=144 l=0.5 nf=18 ad=20.88 as=23.2 pd=149.2 ps=165.8 $ 18 units, 26.7 uA each as in the tails
XEUP tg men vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* P SIDE DRIVER
* Two-stage Miller amplifier in unity gain. The lvt pfet pair takes inputs down to 0.15 V.
XT1P tsp tg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=256 l=0.5 nf=32 ad=37.12 as=39.44 pd=265.3 ps=281.9 $ 32 units, 0.85 mA
XIAP mp testp tsp vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XIBP np dp tsp vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XMAP mp mp vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XMBP np mp vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XT2P testp tg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=800 l=0.5 nf=100 ad=116 as=118.3 pd=829 ps=845.6 $ 100 units, 2.7 mA into 2 pF
XOP testp np vss vss sky130_fd_pr__nfet_01v8_lvt w=240 l=0.15 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5 $ wide enough to sink 2.7 mA at a 0.15 V output
XCCP np testp sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.41 pF, 0.85 GHz closed loop at tt
XOFP testp menb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the pin low while off

* N SIDE DRIVER
XT1N tsn tg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=256 l=0.5 nf=32 ad=37.12 as=39.44 pd=265.3 ps=281.9 $ 32 units, 0.85 mA
XIAN mn testn tsn vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XIBN nn dn tsn vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XMAN mn mn vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XMBN nn mn vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XT2N testn tg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=800 l=0.5 nf=100 ad=116 as=118.3 pd=829 ps=845.6 $ 100 units, 2.7 mA into 2 pF
XON testn nn vss vss sky130_fd_pr__nfet_01v8_lvt w=240 l=0.15 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5
XCCN nn testn sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.41 pF Miller
XOFN testn menb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends test_mux
