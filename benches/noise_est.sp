* thistle noise_est: sampled noise of one channel, a .noise estimate, both sides
* ngspice has no periodic noise analysis and its devices are silent in transient, so the
* sampled noise is estimated from two .noise runs and labelled as an estimate:
* the track network as it is when S_b opens (its whole integrated noise is frozen on Cs), and
* the held network as the sub-ADC sees it (S_h, Cs, the hold buffers into 0.5 pF).
* Both switches in track are the bootstrap switch's main device, with the gate held where the
* boot capacitor puts it (0.9 vdd above the source). Off switches keep their junctions.
.include ../circuits/hold_buffer.spice
.include ../circuits/hold_bias.spice

.param vdd=1.8
.param vcm_in=0.6
.param boost={0.9*vdd}
.csparam vhalf={vdd/2}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 20u
xbias ibias vcm nb pb ocm itest vdd vss hold_bias
vvicm vicm_src 0 {vcm_in}
rvicm vicm_src vicm 10
xcvicm vicm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* TRACK NETWORK, P SIDE: 25 OHM, S_in, Cs, S_b TO VCM
vin inp_src 0 dc {vcm_in} ac 1
rsp inp_src tinp 25
vgin_p tgin_p tinp {boost}
xsin_p tap tgin_p tinp vss sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=8 ad=20.88 as=20.88 pd=94.64 ps=76.64
xcs_p0 tbp tap sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2
xcs_p1 tbp tap sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2
xcs_p2 tbp tap sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2
xcs_p3 tbp tap sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2
vgb_p tgb_p vcm {boost}
xsb_p tbp tgb_p vcm vss sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=8 ad=20.88 as=20.88 pd=94.64 ps=76.64

* TRACK NETWORK, N SIDE
vinn_dc inn_src 0 dc {vcm_in}
rsn inn_src tinn 25
vgin_n tgin_n tinn {boost}
xsin_n tan tgin_n tinn vss sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=8 ad=20.88 as=20.88 pd=94.64 ps=76.64
xcs_n0 tbn tan sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2
xcs_n1 tbn tan sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2
xcs_n2 tbn tan sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2
xcs_n3 tbn tan sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2
vgb_n tgb_n vcm {boost}
xsb_n tbn tgb_n vcm vss sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=8 ad=20.88 as=20.88 pd=94.64 ps=76.64

* Voltage across the two Cs, differential (a noiseless probe)
btrack track 0 v=v(tap)-v(tbp)-v(tan)+v(tbn)

* HELD NETWORK, P SIDE: S_h TIES A TO VICM, B FLOATS ON THE BUFFER
* vgain injects a test signal at A for the gain. The noiseless resistor gives B its held level
* against the junction leakage of the off S_b.
vgain hvicm_p vicm dc 0 ac 1
xsh_p hap vdd hvicm_p vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xsoff_p hap vss vicm vss sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=8 ad=20.88 as=20.88 pd=94.64 ps=76.64
xhcs_p0 hbp hap sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2
xhcs_p1 hbp hap sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2
xhcs_p2 hbp hap sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2
xhcs_p3 hbp hap sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2
xsboff_p hbp vss vcm vss sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=8 ad=20.88 as=20.88 pd=94.64 ps=76.64
rhold_p hbp vcm 10meg noisy=0
xbuf_p hbp houtn nb pb vdd vss hold_buffer
xload_p houtn vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* HELD NETWORK, N SIDE
xsh_n han vdd vicm vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xsoff_n han vss vicm vss sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=8 ad=20.88 as=20.88 pd=94.64 ps=76.64
xhcs_n0 hbn han sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2
xhcs_n1 hbn han sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2
xhcs_n2 hbn han sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2
xhcs_n3 hbn han sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2
xsboff_n hbn vss vcm vss sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=8 ad=20.88 as=20.88 pd=94.64 ps=76.64
rhold_n hbn vcm 10meg noisy=0
xbuf_n hbn houtp nb pb vdd vss hold_buffer
xload_n houtp vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

bheld held 0 v=v(houtp)-v(houtn)

.control
* GAIN FROM A SAMPLE ON A_P TO THE DIFFERENTIAL OUTPUT
ac lin 1 1meg 1meg
let gain = mag(v(held))
print gain

* TRACK: NOISE ACROSS CS WHEN S_B OPENS
noise v(track) vin dec 20 1k 100g
setplot noise2
let track_uv = onoise_total * 1e6
print track_uv

* HOLD: NOISE AT THE OUTPUT, REFERRED TO THE INPUT THROUGH THE GAIN
setplot ac1
noise v(held) vgain dec 20 1k 100g
setplot noise4
let buffer_uv = onoise_total / ac1.gain * 1e6
print buffer_uv
let noise_uv = sqrt(noise2.track_uv^2 + buffer_uv^2)
print noise_uv
.endc
.end
