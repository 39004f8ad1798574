.subckt hold_bias ibias vcm nb pb ocm itest vdd vss

* IBIAS MIRROR
XMN0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nb unit, 20 uA
XMN1 pb ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP0 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pb unit, 20 uA, wide for headroom at ss -40 C
XMP1 nb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2 nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_pb pb vss 100f $ wire estimate
Cw_nb nb vss 100f $ wire estimate

* TEST DRIVER LEG
* Sinks the test drivers' bias in tester mode. test_mux opens the path in normal
* mode, and the drain then sits at 0 V and draws nothing. One unit only, because its
* drain step at entry kicks ibias, and through the vcm loop vcm, by its gate charge.
XMN4 itest ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, 20 uA

* VCM REFERENCE
* The reference current has its own pfet branch, because pb carries the
* gates of every buffer and settles slowly.
XMN3 rp ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3 rp rp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ long, so ref tracks 20 uA over supply
XMP4 ref rp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMR ref ref ocm ocm sky130_fd_pr__nfet_01v8_lvt w=4.6 l=0.35 ad=1.334 as=1.334 pd=9.78 ps=9.78 $ one M1 finger at 20 uA, own p-well
* The replica's p-well junction to the deep n-well (2.6 x 7.0 um well) is 10 fF. The
* kit's pw2dn model (rs = 900e-12) leaves a false transient current of up to 4 uA on this
* high-impedance node, which moved ocm by 13 mV at 85 C, so a MIM stands in.
XCR ocm vdd sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ 10 fF
XRO ocm vss vss sky130_fd_pr__res_high_po w=0.35 l=25 $ 26k, out common mode 0.52 V
* test_mux resets its driver inputs from ocm once a period. The capacitor holds ocm
* while that charge (about 35 fC) is shared.
XCO ocm vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38 $ 2.9 pF

* VCM ERROR AMPLIFIER
* When the clocks start, the S_b bootstraps begin to draw about 0.2 mA from vcm. A 20 uA
* amplifier let vcm fall 160 mV and take 100 ns to return, and S_b's resistance follows vcm
* through the body effect, so the amplifier runs at 60 uA.
XMA ta vcm tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMB g ref tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMLA ta ta vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMLB g ta vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMT tail nb vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 60 uA

* VCM PASS DEVICE
* A pfet leaves vdd - vcm down to 0.45 V at ss -40 C, where an nfet follower would
* need its gate above vdd. Miller compensation puts p2 at gm/C of the decoupling, so the
* pass device is wide and carries 0.6 mA standing to keep p2 above the faster amplifier.
XMPS vcm g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=32 ad=46.4 as=49.3 pd=329.28 ps=349.86
XMFS vcm nb vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=30 ad=8.7 as=9.28 pd=68.7 ps=73.28 $ 30 nb units, 0.6 mA
XCC g vcm sky130_fd_pr__cap_mim_m3_1 w=38 l=38 $ 2.9 pF

* VCM DECOUPLING
XCV0 vcm vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
XCV1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
XCV2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
XCV3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
XCV4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
XCV5 vcm vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
XCV6 vcm vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
XCV7 vcm vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38

.ends hold_bias
