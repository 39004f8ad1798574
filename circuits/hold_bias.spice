.subckt hold_bias ibias vcm nb pb vdd vss

* IBIAS MIRROR
XMN0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nb unit, 20 uA
XMN1 pb ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP0 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pb unit, 20 uA, wide for headroom at ss -40 C
XMP1 nb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2 nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_pb pb vss 100f $ wire estimate
Cw_nb nb vss 100f $ wire estimate

* VCM REFERENCE
* The reference current has its own pfet branch, because pb carries the
* gates of every buffer and settles slowly.
XMN3 rp ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3 rp rp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ long, so ref tracks 20 uA over supply
XMP4 ref rp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMR ref ref ocm ocm sky130_fd_pr__nfet_01v8_lvt w=4.6 l=0.35 ad=1.334 as=1.334 pd=9.78 ps=9.78 $ one M1 finger at 20 uA, own p-well
XRO ocm vss vss sky130_fd_pr__res_high_po w=0.35 l=25 $ 26k, out common mode 0.52 V

* VCM ERROR AMPLIFIER
XMA ta vcm tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB g ref tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLA ta ta vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMLB g ta vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT tail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA

* VCM PASS DEVICE
* A pfet leaves vdd - vcm down to 0.45 V at ss -40 C, where an nfet follower would
* need its gate above vdd. Miller compensation puts p2 at gm/C of the decoupling.
XMPS vcm g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XMFS vcm nb vss vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=15 ad=4.64 as=4.64 pd=36.64 ps=36.64 $ 15 nb units, 0.3 mA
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
