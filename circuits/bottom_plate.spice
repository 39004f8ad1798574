.subckt bottom_plate ap an bp bn vcm vicm cke ckeb ckh vdd vss

* BOTTOM PLATE SWITCHES
XSbp vcm bp cke ckeb gatep topp botp vdd vss bootstrap_switch
XSbn vcm bn cke ckeb gaten topn botn vdd vss bootstrap_switch

* SWITCH WIRE ESTIMATES
Cbotp botp vss 24f $ boot MIM bottom plate to substrate
Cbotn botn vss 24f
Cwellp topp vss 14f $ n-well of Mtop and Mpass
Cwelln topn vss 14f
Cw_gatep gatep vss 4f
Cw_gaten gaten vss 4f

* HOLD CLAMPS
* B floats, so the clamp's thermal noise reaches the buffer nearly whole, and its on
* resistance sets how fast a is pulled to vicm and how long a kick from the input line
* lasts. a takes the shared inner diffusion to keep C_A small.
XMhp ap ckh vicm vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 165 ohm at ss 1.62 V -40 C
XMhn an ckh vicm vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

.ends bottom_plate
