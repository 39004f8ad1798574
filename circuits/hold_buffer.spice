.subckt hold_buffer in out nb pb vdd vss

* SOURCE INTO X
XMP x pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=152 l=0.5 nf=19 ad=23.2 as=23.2 pd=165.8 ps=165.8 $ 19 pb units, 0.38 mA

* INPUT FOLLOWER
* The body goes to out: M1 sits in its own p-well, so the gain stays near one.
XM1 x in out out sky130_fd_pr__nfet_01v8_lvt w=78.2 l=0.35 nf=17 ad=12.01 as=12.01 pd=88.02 ps=88.02 $ 17 replica fingers at 21 uA, l for gm*ro

* P-WELL JUNCTION
* The p-well sits in a deep n-well at vdd, so out carries their junction. The drawn
* well is 12.8 x 7.0 um: 17 fingers of 4.6/0.35 on 0.29 um strips (11.2 x 4.6 um), poly
* heads above and below, a 0.41 um p-tap ring 0.27 um out and 0.13 um to the n-well ring.
* As the kit's pw2dn (area=90 perim=40) it is about 34 fF at tt, but that model (rs = 900e-12)
* breaks the operating point at ff_hot and leaves false currents of a few uA in
* transients, so a MIM of the same value to vdd stands in until the well is drawn.
XCW out vdd sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 fF

* LEVEL SHIFT
* A resistor at a fixed current sets X above the gate of M2, so the shift does not follow Vt.
XRS x g2 vss sky130_fd_pr__res_high_po w=0.35 l=20.3 $ about 22k, 0.45 V at 20 uA
XMS g2 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one nb unit
* The sink's noise current crosses CB as a voltage in series with the gate of M2,
* which the loop no longer suppresses above 100 MHz, so CB is made large.
XCB x g2 sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ 1.16 pF, shorts the shift above 6 MHz

* SHUNT
XM2 out g2 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ gm2 sets the closed-loop decay rate

* COMPENSATION
* The Miller cap alone lets X collapse while out slews up, and the cap to ground
* alone leaves a zero that overshoots by 15 %, so both are used.
XCM x out sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 0.59 pF
XCX x vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF

.ends hold_buffer
