.subckt bottom_plate ap an bp bn vcm vicm cke ckeb ckh vdd vss

* BOTTOM PLATE SWITCHES
XSbp vcm bp cke ckeb vdd vss bootstrap_switch
XSbn vcm bn cke ckeb vdd vss bootstrap_switch

* HOLD CLAMPS
* Small on purpose: a settles within the hold through about 1 kohm, and every junction here adds to C_A.
XMhp ap ckh vicm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMhn an ckh vicm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends bottom_plate
