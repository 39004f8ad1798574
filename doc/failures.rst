Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Entries
marked open are not fixed yet and are listed in ``signoff/pending`` where a row
depends on them.

Bootstrap switch
----------------

- **Static current through the pass device control.** The first control node
  was pulled down by a plain nfet, with its pull-up pfet gated by the switch gate.
  At turn-off the node followed the boot capacitor's bottom plate below vss, so
  the pass pfet stayed on and a path formed from vdd to vss (3 pC a cycle, about
  5 mW a switch). The pull-up now goes to vdd and is gated by ck.
- **Bottom plate below ground at turn-on.** The boot capacitor fed the gate while
  its bottom plate floated, so the bottom plate swung to -0.46 V and put 2.27 V
  across the start device. The gate is now precharged from vdd through a
  cascode, and a small device (Mearly) starts lifting the bottom plate with ck.
- **Boost node overstress.** A wider Mearly (w=2) let the boost node reach about
  2.07 V while the gate was still at 0, overstressing Mtop. Mearly is w=1.
- **Ron of S_b at ss_hot.** With a 54 um switch, Ron(S_b) was 28 ohm and the
  channel time constant 70.6 ps at ss, 1.62 V, 85 C against the 65 ps budget.
  The switch is 72 um (eight fingers) with the boot capacitor scaled to match.
- **Charge drawn from the input at turn-off.** Mbot pulls the bottom plate down
  while Min is still on, so 0.18 pC a cycle went from the input to vss. Mbot is
  w=1, which brings it to 0.15 pC. Open: most of this charge is drawn from vcm
  at the sampling instant, as a common-mode step.
- **Edge overstress.** At the rising ck edge, ck coupled into the control node
  and lifted it about 0.1 V above vdd for about 20 ps, so Mpass and Mkeep saw
  1.91 V at tt and 2.07 V at ff_hot. Fixed with the turn-on sequence below.
- **Boost started before the discharge path let go.** ck rose 130 to 150 ps
  before ckb fell, and Mstart turned Mpass on while Moff and Mbot still held the
  gate and bot low. The crossing current pulled bot to -0.44 V at ff_hot, with
  2.37 V across Mbot and 2.32 V gate-source on Mstart. Mearly, on ck, fought
  Mbot and lifted top to 2.09 to 2.13 V with the gate at 0. The boost now starts
  on ckb through a local inverter (go), and Mearly is removed.
- **Precharge lifted bot before Mpass connected.** With ctl's pull-down gated by
  mid, or by a ck and go stack, the precharge turned Min on and lifted top to
  2.2 to 2.4 V first, and the step coupled ctl to 2.15 to 2.22 V. A faster go
  inverter or a slower precharge deepened the bot dip to -0.22 to -0.28 V
  instead. Min is 8 um, which holds bot while top tops up the gate.
- **ctl floated after ck rose.** With Mrel off and the pull-down not yet on, the
  ck edge coupled ctl to 2.07 to 2.09 V at ff_hot. Mwait, on go, holds ctl at
  vdd.
- **Mcas overstressed at turn-off.** At vcm 1.25 V (ss_cold) Moff pulls mid down
  faster than Mcas discharges the gate, which still carries top through Mpass:
  2.12 V on the first cut, 2.21 V with the stronger boost. Mcas is 12 um, which
  gives 2.07 to 2.09 V.
- **Top below vdd at the sampling edge.** With cke falling about 250 ps after
  ckeb, Mrel no longer helped, and top fell 0.19 V below vdd at ff_hot. Mwait at
  1 um brings it to -0.17 V. Open: Mpass can't turn off at turn-off while its
  input sits above |Vtp|, which is always the case for S_b at vcm, so the boot
  capacitor gives up top's charge every cycle and sets the -0.17 V figure.
- **alpha below 0.92, open.** The eight-finger S_b puts its drain junction on B,
  and with an estimated 15 fF for the buffer gate alpha is 0.906. The measured
  buffer input is 23 fF. It lowers gain, not SNDR.

Clock generator
---------------

- **Channel 3 tracked on into tester slot 0.** tm_mode loaded at the end of slot
  2 merged channel 3's track with the first tester slot, a 5 ns track with no
  sample. tm_mode now loads at the end of slot 1, so channel 3 sits out slot 3
  on entry.
- **Slow frame edges.** frame from buf_2 had 0.8 ns edges into 100 fF. It is
  buf_4 now, 0.40 ns.
- **Simulation time.** The first version (four-flop ring, separate tm
  synchroniser, nand2_4 and inv_4 gates, a second delay cell for ckh) had 774
  MOSFETs and ran about three times slower. A two-bit Johnson counter, one tm
  flop, ckh gated by the ckb line and smaller gates bring it to 552.
- **Non-overlap at ff.** The clkdlybuf4s15_2 delay cell gave only 131 ps between
  cke_(k-1) falling and cke_k rising at tt, which extrapolates to about 105 ps at
  ff. clkdlybuf4s25_2 gave 184 ps at tt and 138 ps at ff. The clock has been
  rebuilt since (below).
- **Skew from per-channel flops.** Each channel's sampling edge came from its own
  retime flop, nand2, inverter and driver, about 27 ps sigma at ss_cold. It now
  comes from one shared clk_sample (clkbuf_8) through one hand-sized gate and the
  driver, with the channel's enable taken on the falling clk edge half a period
  before. Over 8 samples at ss_cold the sigma was 3.2, 2.6 and 2.1 ps on the
  first version of this clock (timing bench, schematic).
- **Next channel closed while S_b was on.** The old gap at tt and ff_hot was
  about -50 ps against vcm + 0.45 V. With the clk-timed sampling edge it is
  several hundred ps at every corner run.
- **Track shortened by the early sampling edge.** With the track still started
  from the slot flop, ck to ckeb was 1.61 ns at ss_cold. Started one
  clkdlybuf4s18_2 after clk it was 2.01 ns, and after clkdlybuf4s15_2 2.06 ns,
  both short of 2.1 ns. The delay cells swing too much between corners: any
  delay long enough for non-overlap at ff is too long at ss. A clkbuf_2 gives
  2.14 ns at ss_cold and 172 ps from the previous channel's sampling edge at
  ff_hot (tau bench, schematic). The non-overlap is now measured from that
  sampling edge (ckeb rising), the instant the plan protects, rather than from
  cke falling, which follows it by an inverter delay.
- **Skew is numerical at large steps.** With a 20 ps maximum step the cke skew
  reads 0.05 to 0.2 ps, which vanishes at 2 to 5 ps. Skew is measured at 5 ps or
  less.
- **S_b opens on ckeb.** The bootstrap switch discharges its gate through the
  device on ckb, so the sampling instant is ckeb rising, 85 ps after cke falls at
  tt. Both edges match across channels to 0.002 ps, so nothing fails. The tau
  bench times its steps from ckeb.

Hold buffer and bias
--------------------

- **Overshoot from a capacitor at X alone.** Its zero gave 13 to 16 %
  overshoot. A Miller capacitor from X to out was added and M2 doubled.
- **X collapses with a Miller capacitor alone.** On a rising step M1 pulls the
  load's charge out of X, so out overshot by 200 mV and took 4.3 ns to settle.
  1.8 pF from X to ground was added back and the source raised to 0.38 mA, which
  settles a 0.5 V step in 3.2 ns.
- **vcm follower out of headroom.** An nfet follower driving vcm needed its gate
  above vdd at ss, -40 C, where the error amplifier railed and vcm sat 0.14 V
  low. vcm is driven by an lvt pfet pass device in a Miller-compensated loop.
- **Reference current lost at ss, -40 C.** w=4 pfet bias units and a short
  reference mirror ran out of headroom, and V_OCM fell to 0.40 V. The units are
  w=8, the reference mirror is l=2, and V_OCM is 0.52 V.
- **No model bin.** pfet_01v8_lvt at l=0.15 has no model bin in the kit ("could
  not find a valid modelname"). l=0.35 is the shortest used.
- **Buffer noise.** The level-shift current sink reaches out through the
  resistor and M1's output resistance. Halving its current and doubling the
  resistor took the excess factor from 2.9 to 2.5, against 1.6 planned. Its
  noise current also crosses the bypass capacitor CB as a voltage on M2's gate,
  which the loop no longer suppresses above about 100 MHz. CB went from 0.52 to
  1.16 pF, which takes this part from 82 to 50 uV per side.
- **Weak hold clamp.** S_h at w=2 was 2.1 kohm at ss, 1.62 V, -40 C. A settled
  slowly, and the floating B node, coupled to out through M1's gate, made the
  held step ring by 10 %. Its thermal noise reached B nearly whole (105 uV per
  side), and noise_est read 332 to 351 uV against 300 uV, settle 5.3 to 5.5 ns
  against 5 ns. S_h is w=20 (165 ohm at ss, -40 C), which gives 256 to 271 uV
  and 4.1 to 4.5 ns.
- **Late glitch counted as settling.** With S_h at w=10, ss_cold settled at
  5.06 ns only because of a 0.10 % glitch 5.04 ns after the edge, most likely
  another channel's switching kicking the shared input line and reaching A
  through the off S_in. The lower clamp resistance at w=20 shortens it.
- **Larger CX rejected.** Raising CX from 1.82 to about 2.6 pF cut the small-step
  overshoot from 8.7 to 6.8 % but left a slow tail on X, and ss_hot settling
  became 5.06 ns.
- **Noise and settling margins, open.** The worst noise estimate is 271 uV
  (ff_hot) against the 255 uV design target, and the worst settling 4.51 ns
  (ss_hot) against the 4.0 ns target. Both slow corners end on a second
  overshoot of about 0.105 %, so more damping in the buffer loop is the next
  step. S_in only opens when ckb rises (0.65 ns after cke falls at ss_cold),
  and ckh follows ckb, so this sequencing takes about 0.8 ns of the 5 ns.
- **Settling on the extracted core, open.** With the core extracted, hold_settle
  reads 6.31 ns at ss_hot (4.94 ns on the schematic core, settle bench, same
  circuits). Two things end it late. The held output drifts by about 1 mV from
  4.4 to 7.4 ns after the edge, of which B gives 0.4 mV and the buffers the
  rest, at the pace of the level shift's 22 kohm and 1.16 pF (25 ns). And when
  channel 3's S_in turns on, about 6.2 ns after channel 0's edge at ss_hot, it
  kicks the input line by 55 mV, which reaches the held a node through the
  12 fF that the drawn switch puts between the input and a, and moves the output
  by 0.5 mV. Attempts, each on the extracted core at ss_hot: the input edges
  moved out of channel 0's hold into its own track (6.33 ns, kept, because a
  50 ps full-scale edge while holding is not what the 96.875 MHz input does);
  S_h at 40 and 60 um (5.91 and 5.74 ns, not kept, since they load the A node
  and the ckh lines and do not reach 5 ns); pb and nb diodes at eight units
  (6.33 ns, not kept). Next: a level shift that does not move with the output
  level, and a shield between the input line and the a wires in the core.
- **Slow test driver.** A five-transistor driver had a 0.8 ns time constant into
  2 pF. It is a two-stage Miller amplifier now.
- **Enable switch.** A lone pfet could not pass pb (0.82 V) at ss, -40 C. It is
  a transmission gate.
- **Test driver too slow for the tester windows.** Into 2 pF, about 24 % of the
  previous window was still present after a 1.1 ns window, and the first window
  after reset kept about 38 % of the step from vicm. A second driver (0.8 mA into
  2 pF) still left 28 to 30 %. The driver now has a 2.7 mA output stage, a
  0.85 mA tail and a 0.41 pF Miller capacitor, the decode gates are drive 2 with
  en from one nor2, and the transmission gates use lvt nfets at twice the size.
  It leaves 2.5 % at tt. Its input is reset to ocm, the held output common mode.
- **Driver bias slow to start.** With men low tg sits at vdd, and the 20 uA leg
  alone had to pull the 1060 um2 of tail gates down to their level through the
  diode's small gm: 92 ns to 10 % and 145 to 189 ns to 1 % of the step. Two
  small mirrors now raise the leg to 480 uA for a tg diode of the tails' own
  unit, so tg comes within 1 % in 10.7 to 13.3 ns at every corner (row
  entry_bias). Both mirrors are parked in normal mode, so normal-mode power is
  unchanged. The driver currents move by -5 % (ss_cold) to +4 % (ff_hot), and
  tester mode draws 0.16 to 0.98 mA more.
- **Decode and gates eat the window at ss, open.** At ss_cold the std-cell decode
  takes 0.4 ns and the gates pass 0.85 V slowly, so test_path leaves 30 %
  (ss_cold) and 67 % (ss_hot). The tester rows are judged at tt, and the
  test_path rows hold at tt and ff_hot only.
- **Driver error at the low end of its input range.** With the output nfet at
  w=160 the follower error at 0.15 V was 18.7 mV (tt) and 33.6 mV (ss_hot).
  Widening the mirror made it worse. An output nfet of w=240 gives at most
  10.4 mV at every corner.
- **Entry kick through ibias.** With an 8-unit test sink, its drain step at entry
  moved pb by 3.9 mV and vcm by 1.5 mV about 40 ns later. With two units vcm was
  still 0.101 % off. One unit gives 0.051 %. Open: the drivers now start from
  20 uA, roughly 270 ns by estimate (not simulated), so the sequencer must wait
  after men.
- **Kit p-well junction model unusable in transients.** The kit's
  pw2dn diode evaluates to a series resistance of about 10 pohm here (its
  rs = 900e-12 meets an area in um^2). In a constant reverse bias it gave a false
  transient current of 3.8 uA and 0 at DC, moved ocm by 13 mV, broke the
  operating point of stab at ff_hot, stretched settle at ss_hot from 4.52 to
  6.14 ns, and with KLU made the whole front end five to ten times slower. MIMs
  of the junction's value (34 fF on each buffer output, 10 fF on the replica)
  stand in for it. Open: a junction that simulates, or the drawn well.
- **vcm start-up.** When the clocks start, the S_b bootstraps begin to draw
  about 0.2 mA from vcm. With a 20 uA amplifier vcm fell 160 mV (tt) and took
  about 100 ns to return, and S_b's resistance follows vcm through its body, so
  in the tau bench channels read at different times differed by 0.7 %. The
  amplifier runs at 60 uA and the pass device at 0.6 mA standing: vcm dips 70 mV
  and settles in about 40 ns at ss_cold, with 0.3 % overshoot on the stab step.

Benches
-------

- **Steps timed from an assumed latency.** The first tau bench placed its input
  steps at an assumed clock latency. The latency from clk to the sampling
  instant runs from 0.55 ns (ff) to 1.14 ns (ss), which would put a step after
  the sampling instant at ff. The bench now finds channel 0's sampling instant
  in a short first run and moves its steps there before the real run. The
  settling bench does the same.
- **Reads too close to the settled level.** With step delays of 60 and 160 ps
  the second read was 1.7 mV from the settled level, and numerical error of
  about 80 uV in a held value moved tau by 1.5 % between identical channels.
  Delays of 30 and 100 ps leave about 10 mV, and identical channels agree to
  0.6 %.
- **Record cut short.** The first sndr run ended before the last read, so the
  last measure failed. The run is 395 ns and the deck stops with an error when
  the last read falls outside it.
- **Channel 0 reads slowest.** On the nominal devices the first tau bench gave
  channel 0 a time constant 0.3 % (tt) to 1.1 % (ss_cold) above the other three.
  Only channel 0's reads followed a slot with another step delay (or none), and
  its steps, like every channel's, were timed from channel 0's edge. See the
  entries below.
- **Steps timed from channel 0's edge.** The first tau bench placed every
  channel's steps at channel 0's ckeb edge plus k x 2.5 ns. Mismatch moves each
  channel's sampling instant by tens of ps, so channels 1 to 3 read delays that
  were off by as much, and their spread over the mismatch run was 5 to 7 %. The
  bench now takes each channel's own instant (S_b's gate falling through
  vcm + 1.0 V) in the first period after reset, on the same device sample, and
  places every later step from the instant of the slot it serves. The record
  carries the instants and step times as simulated, and a step more than 10 ps
  off its planned place is an error.
- **Later instants are no correction.** tau first used the delays as simulated,
  with each later instant taken from S_b's gate against vcm. On the 30 mismatch
  samples those instants moved by 3 to 7 ps with vcm's start-up while the held
  reads did not move, so the time constants split into two groups (58 and
  63 ps) and sigma_r read 3.6 %. tau uses the planned delays now, and the same
  records give sigma_r of 0.38 to 0.47 %. The later instants remain a check.
- **One run in place of two.** The instants were found in a short first run
  and the steps placed in a second run from time zero. The first run's coarser
  time step put the steps up to 2.5 ps off, and it cost a quarter of the CPU.
  The bench now stops its one run at channel 3's sampling instant in the
  second period, writes the step waveform into the source (alter) and resumes.
- **Steps placed from start-up instants.** The steps were placed from the
  first period's instants, which fall in vcm's start-up dip (1.09 to 1.13 V
  against 1.21 V once it recovers at 25 to 30 ns). Later instants come earlier
  with vcm, so at ss_hot the steps landed 6.7 to 8.1 ps off their plan, and
  after the mid-run alter ngspice drops the PWL breakpoints, which put step
  edges on the 20 ps time grid and added up to 1.7 ps more. A healthy channel
  came within 1 ps of the 10 ps tolerance, and channel 2 under the planted
  fault cboot_cut (its S_b gate tops out at vcm + 1.08 to 1.16 V) went past it,
  so the record was refused. The bench now holds the input low for two periods,
  places the steps from the second period's instants, and writes breakpoints
  every 0.5 ns into the placeholder source. Steps land within 1.3 ps of plan at
  the locked corners (2.0 ps at worst on the 30 samples), the faulty channel is
  measured at every corner, and the healthy time constants fell by up to 4.5 %
  (ss_hot), because the reads no longer come 4 to 10 ps early, where the
  response is not yet single-pole. The run is 10 ns longer.
- **A weak first boost crossed twice.** On one of the 30 mismatch samples at
  ss_cold (after clk_sample's buffer grew, which draws new samples) channel 1's
  S_b gate crossed vcm + 1.0 V at 9.87 ns in the first period, and channel 0's
  crossed again 2.5 ns after its instant, so counting crossings from reset
  placed that sample's steps a slot early and its reads failed. Every instant
  is now the first crossing in a window of one slot around its expected place,
  counted back from channel 3's second instant where the run stops, and the
  skew line holds the second period's instants.
- **Different history for channel 0.** Each channel's read followed the
  previous channel's pulse, except channel 0's in each step period, which
  followed a slot with another step delay or none. A lead-in slot before each
  group of reads (slots 4 and 9) now gives every read slot a predecessor with
  the same step delay.
- **vcm still settling during the bench.** With lead-in slots in place,
  nominal channels still differed by 0.76 % at tt, the channel with the longest
  time between its two reads being the slowest. vcm fell 160 mV when the clocks
  started and took about 100 ns to return, and S_b's on-resistance follows vcm
  through the body effect. A faster vcm loop brought the spread to 0.10 % at tt
  on the first cut's schematic.
- **Channels still apart, open.** On the final circuits with the drawn core
  extracted, nominal channels differ by 0.22 % (tt), 0.77 % (ss_cold), 1.02 %
  (ss_hot) and 0.11 % (ff_hot) against the 0.2 % the tau bench aims at (whole
  sign-off run). Starting
  the steps two periods later, once vcm has settled, gave 0.36 % and 0.86 % and
  costs a third more CPU, so it was not kept. The three attempts (lead-in
  slots, the faster vcm loop, the later steps) are recorded here, and the row
  tau_spread stays on the pending list with its figures. The core alone spreads
  0.13 % at tt (core_tau), so the rest comes from outside the core. Since the
  steps are placed from the second period (entry below), the reads fall where
  vcm still drifts about 1.2 mV/ns, and the spread reads 0.86 % (tt), 1.94 %
  (ss_cold), 1.49 % (ss_hot) and 0.36 % (ff_hot).
- **Sampling instant proxy.** S_b's gate at vcm + 0.5 V is 40 ps after the
  sample is actually taken at ss, -40 C, because S_b's source sits near 1.1 V
  and its threshold with body effect is near 1 V there. A 30 ps step then saw
  no response at all. The bench uses vcm + 1.0 V.
- **Timing bench folded into tau.** A separate whole-front-end timing bench
  took 4 to 5 minutes a corner at a 10 ps step, and its own 8 mismatch samples
  duplicated the mismatch run. The tau bench, which runs at every corner and on
  the 30 samples, now prints the skew, the track, the non-overlap and the
  S_b to S_in gap as well.
- **Floating B in .noise.** B's held level was set through 1 Tohm, and the off
  S_b's junction leakage pulled it to 0.06 V, where the buffer is off. A
  noiseless 10 Mohm sets it now.

Drawn core
----------

- **Stale cells in a rebuilt layout.** A second ``make layout`` loaded the
  ``.mag`` files saved by the first run and drew over them, which gave 32
  implant overlaps, hundreds of licon errors, and failed DRC, LVS and pex.
  ``make layout`` now deletes the old ``.mag`` and ``.gds`` files first.
- **Unused gate contact below minimum area.** At l = 0.15 each finger's second
  gate contact is an isolated 0.29 x 0.23 um metal1 pad (0.067 um^2), below the
  0.083 um^2 minimum (met1.6): 132 errors in Magic, 44 in KLayout. The script
  widens each unused pad to 0.52 x 0.23 um.
- **Main switch too far from a p-tap.** The 72 um switch has no guard ring, and
  with two pfets beside it Magic reported LU.2 in 8 places. The first upper-row
  device is now an nfet, whose ring serves as the switch's p-tap.
- **Held nodes coupled to each other.** In the first array routing four
  unshielded b wires shared each gap at 0.8 um pitch. Extraction gave 19 to
  24 fF between b nodes and up to 2.7 fF from another channel's a into a b node.
  Separate a and b groups with no crossings and vss shields between wires and
  around the bars bring b to b down to 0.38 fF and a to another channel's b to
  0.03 fF. A metal4 vss line between rows removed the last 0.35 to 1.48 fF
  between vertically adjacent top plates.
- **Unequal b loads.** With each b wire stopping at its own bar, b to vss ranged
  from 50.4 to 58.5 fF, about 1 % of gain between channels. Every b wire now runs
  past all four bars: 93.4 to 93.7 fF in total on each b node.
- **Reads timed on another channel's step.** core_tau read each b node 5 ns after
  its instant, when channel k+2's step arrives, and that step reached a through
  14 fF of a to a coupling: 3.8 % spread at ss_cold. Shields between the feed
  wires and between the a wires (a to a at most 4.2 fF) and reads at 4.6 ns
  bring the spread to 0.21 %.
- **Via patches too close on shields.** Shields 0.3 um wide with 0.4 um via
  patches broke metal3 spacing. Shields are now 0.34 um wide, keep their own
  width at vias, and sit 0.7 um from each b wire.
- **Feed channel over a taller upper device.** When Mcas grew to 12 um, the
  switch cell's top edge was still taken from the main switch, and the feed
  channel's metal2 shield crossed the upper devices' body vias (a3 shorted to
  vss in LVS). The cell's top edge now comes from the tallest upper device.
- **Planted fault also failed DRC.** Mirroring channel 1's units in place put
  their MIM 0.6 um from the a wires (capm.11, capm.2b_a). Shifting the mirrored
  units by 0.76 um keeps DRC clean, so only LVS catches the fault.

Tester sequencer
----------------

- **Select outputs too slow at the slow corner.** The reader takes testp - testn
  at the clk edge that ends each window, so trst, msel0 and msel1 must settle
  within the half period in which they open a window. In the first cut they came
  from flops behind the clock tree (0.52 ns of tree, 0.89 ns clock-to-output of
  dfrtn_1, 0.34 ns of XOR for msel0) and arrived 1.34 to 1.76 ns after their
  edge at ss, 1.60 V, 100 C against 1.125 ns at 45 % duty: setup slack -0.63 ns.
- **Window edges taken from clk through muxes.** Each output was a registered
  level selected by clk, with the level for the next phase taken from a
  falling-edge flop. Every mux input must still settle within half a period of
  an edge launched through the tree, and the tree builder put the mux selects
  into the tree behind an extra root buffer: -0.90 ns at slow. The form cannot
  beat a plain register.
- **Fix: the window registers on the clk port.** trst and msel1 are plain
  rising-edge registers fed from levels computed a slot ahead, and msel0 is one
  NOR of a registered level and clk. Before clock tree synthesis the flow's hook
  (``flow/port_stage.tcl``) moves these registers, the msel0 gate and every
  register that frame reaches onto a net of their own, and after the tree
  ``flow/port_stage_join.tcl`` puts them on the clk port and repairs. Setup slack
  is +0.14 ns at slow and +0.81 ns at fast, hold +0.04 and +0.02 ns, with no
  route violation. Nine clock pins and the gate load the clk port directly
  (about 47 fF), and the constraints give clk no driving cell, so a weak clk
  driver eats into the 0.14 ns.
- **Turned channel order, first form.** To read every channel in every window,
  msel0 became a mux of two registered halves selected by clk, one for the low
  and one for the high halves of slots 2 and 3, set at the edge that starts
  slot 2. A half then had half a period to pass the mux (0.56 ns of mux2_4 after
  0.75 ns of dfrtp_1), and the flow closed at -0.18 ns. Kept inverted into a
  mux2i, the set flops' 1.12 ns clock-to-output gave -0.19 ns, and a
  falling-edge flop for the high half gave -0.80 ns.
- **Fix: halves set a slot early.** Both halves now change only at the edges
  that start slots 1 and 0, where trst holds the driver in reset, so every
  window edge on msel0 comes from clk through the mux select. The constraints
  give the halves a two-cycle path to msel0. Setup slack is +0.05 ns at slow,
  hold +0.10 ns at fast, with no route violation. In odd orders msel0 still
  pulses high for one clock-to-output delay after the edge that ends window 3,
  after the read and while trst rises.
- **Icarus and $isunknown.** ``$isunknown({a, b})`` returned 1 for known
  values, so the reset test reduces with XOR and compares with 1'bx instead.
- **frame's input delay from the wrong cell model.** The constraints gave frame
  a typed 1.2 ns after clk, read off transistor benches whose standard cells are
  the kit's schematic netlists, with no junctions and no wiring. On the kit's
  Liberty, clock_gen's path (clkbuf_2, clkbuf_2, dfrtp_1, inv_1, nor2_1, buf_4)
  delivers frame 1.99 ns after clk at ss, 1.60 V, 100 C with the 5 % derate.
  frame went through logic into eight registers, and with that arrival the slow
  setup slack was -0.62 ns. Nothing tied the typed figure to clock_gen, so the
  flow run had passed with +0.067 ns.
- **Attempt: a ring that predicts slot 0.** frame now loads slot1 alone, and a
  four-register ring carries its phase on to slot0, which takes the place of
  frame in the period's decisions. The window halves then took slot0 from the
  tree while they sat on the clk port, and lost the tree's 0.49 ns: -0.10 ns.
  Guarding slot0 with frame (slot3 and not frame), so that the port stage
  picked it up, gave +0.02 ns, with slot3 into the halves as the next path.
- **Fix: frame into one register, the halves on the tree.** Only trst, msel1
  and the msel0 gate stay on the clk port. The halves reach msel0 on a
  two-cycle path, so the tree costs them nothing there, and their own inputs
  now have a whole period. frame's arrival comes from clock_gen's cells on the
  flow's own Liberty corners (``flow/frame_arrival.tcl``), and with 1.99 ns at
  slow and 0.56 ns at fast, frame into slot1 has +0.69 ns of setup and +0.38 ns
  of hold. The worst setup slack is +0.21 ns at slow, in the halves' own logic,
  and hold +0.12 ns at fast, with no route violation. In Icarus the sequencer
  gives the same outputs edge for edge as before for 40 resets at random
  points of the period.

Real-number model
-----------------

The model takes each channel's tau (the tau bench's own deck), its sampling
delay, and its gain, offset and third-order coefficient from static held levels,
all simulated at the run's corner with the core extracted. At tt the
transistors read 77.21 dB (``sndr``), limited by the fs/2 - fin image (bin 33,
-79.3 dBc). The goal of 1.5 dB was missed in three attempts and is now met,
with the caveat below.

- **Attempt 1, delays from the first period.** The tau record's instants are
  those of the first period after reset, where the channels still differ by up
  to 0.24 ps and echo prints them to 0.1 ps. The model read 78.65 dB (1.44 dB
  off), but only through that start-up skew. In the SNDR record every nominal
  channel samples within 60 fs of the others. This agreement is an artifact and
  is not claimed.
- **Attempt 2, steady delays.** The tau deck now also prints each channel's
  delay in a later period (``steady_delays``, period 3 then, period 5 since the
  steps moved), which the model uses. The model reads
  80.55 dB, 3.34 dB above the transistors. The staircase of static levels was
  reworked on the way: a six-period lead-in at 0 V while the hold bias recovers
  from the clocks' start, the offsets read at 0 V, and every read level entered
  and left by the same step, which brought the fit residuals to about 1 uV.
- **Attempt 3, a crosstalk term.** The missing part is a channel gain pattern
  that appears only at speed (relative to channel 0, +2.0e-4, +1.25e-4 and
  +3.2e-4 at 96.875 MHz against +0.46e-4, +0.88e-4 and +2.5e-4 at 3.125 MHz,
  which the static fit holds to 1e-5). Reading the transistor waveforms every
  0.25 ns after the sampling edge shows the image flat from 3.5 to 5.25 ns
  (80.9 dB at 4 ns) and growing from 5.5 to 7.25 ns, while channel k+2's b
  swings to its new sample and channel k+3's returns to vcm. The extracted core
  has 0.31 to 0.38 fF between the b nodes of different channels, so we take
  b-to-b coupling during hold as the likely cause. A feedthrough from the input
  line is ruled out: it would make the image at a 7 ns read 0.9 dB smaller than
  at 4 ns, where it is 11 dB larger, and the extracted netlist has no
  capacitor from the input line to a b node. A per-pair term measured with
  100 ps input pulses in the levels deck made the model worse (65.3 dB), because
  the pulse edges kick shared nodes that a sine does not, and one tone cannot
  separate the pairs. The term was removed.
- **Met once the tau bench changed, with a caveat.** Since the tau bench places
  its steps from the second period's instants, it gives the nominal channels
  49.67 to 50.10 ps at tt (0.86 %) instead of 49.43 to 49.53 ps, and the model
  reads 77.50 dB against the transistors' 77.28 dB (0.22 dB, whole sign-off run
  on commit f07e919). The model's image now comes from that spread, which is
  larger than the 0.2 % the tau bench aims at and partly follows vcm's drift
  through the reads, while the transistors' image was traced to the late gain
  pattern above. The agreement may therefore be partly a coincidence of two
  effects of similar size.
- **Next.** Measure the b-to-b term with slow ramps on the extracted core and
  check it against the read-time scan, or read the held outputs earlier in the
  hold, or shield the b nodes from one another in the layout.

Tester bench
------------

The tester bench compares each channel's effective sampling delay in tester
mode with a normal-mode reference on the same mismatch sample. Open: the row
tester_delay is not met.

- **Attempt 1, a wait of four periods.** The four channels read 0.25 V apart in
  the first recorded period and agreed within 1 % only from the ninth. The held
  outputs were within about 2 % from the first recorded period; the test
  driver's bias was not. Its tail gate tg falls from 1.8 V to 1.15 V when men
  rises and comes within 10 % only after 92 ns (1 % after 165 ns), while
  recording began 44 ns after men, so channel 0, read first after the driver
  reset, read 0 to 99 % of its held output over the first ten periods. The fit left 12 to 13 % of the tone
  as residual, and the delays lay 15 to 41 ps from the reference
  (delay_err_ratio 84 to 204 on the three samples).
- **Attempt 2, a wait of 20 periods.** The residual fell to 0.3 to 0.4 % and
  the ratio to 6.6 to 12.4. The tester now follows each sample's mismatch (its
  difference from the reference moves by at most 0.6 ps between samples), but
  each window position adds a delay of its own: +2.5 to +3.1 ps for channel 0,
  read first after the driver reset, then -0.8, -1.4 to -1.8 and -0.2 to -0.4 ps.
  The tester transient grew from 480 to 640 ns (about 17 minutes).
  The window errors have two parts. The held outputs themselves, read at 3.75,
  5, 6.25 and 7.5 ns after the sample (the four windows' ends), already give
  +1.01, -0.74, -0.76 and +0.48 ps: at 3.75 ns channel 0's output is still 2 %
  above its settled value, and at the end of each track the outputs still sit
  about 2.15 % of the previous held value away from their reset level. The
  multiplexer and driver add the rest. So reads in tester mode are not static
  functions of the period's sample, as the plan assumed (R5).
- **Attempt 3, the channel order turned every period.** Window w of recorded
  period p now reads channel w XOR (p mod 4), so over any four periods every
  channel is read once in every window and whatever a window's position adds
  falls on all four alike. The ratio fell to 0.75, 0.56 and 1.39 on the three
  samples (tester residual 0.35 to 0.40 %). On samples 2 and 3 the tester's
  delays are about 1.2 times the reference's (sample 3: +2.79, +0.88, -1.99,
  -1.69 ps against +2.33, +0.76, -1.56, -1.53 ps), so the worst channel of
  sample 3 lies 0.43 ps off where 0.31 ps is allowed. The delays are mostly
  clock skew, so the sampling edges themselves seem to differ between the modes,
  where all four channels sample on one edge in tester mode.
- **Attempt 3, continued: the sampling edge in tester mode.** In tester mode all
  four sampling gates switch on the same clk_sample edge, and their Miller
  charge slowed its 20 to 80 % rise from 111 to 121 ps. A 20 mV threshold
  offset on one sampling gate then gave 1.98 ps of skew in normal mode and
  2.28 ps in tester mode. clk_sample now comes from a clkbuf_16 (clk_track from
  a clkbuf_4, to keep the track), and the same offset gives 1.71 and 1.74 ps.
  The instants still differ by 2 to 9 % between the modes, because vcm falls
  27.5 mV from the clk edge to the instant in tester mode against 5 mV in normal
  mode. The reads also differ by more than the instants do: on the three
  samples the reference delays are about 1.15 times the instants' skew and the
  tester's about 1.3 times, which points at the four channels tracking together
  from the shared 25 ohm line in tester mode. The wait before recording fell from 20 to 4
  periods once the driver bias settles within 14 ns, which left the ratio at
  0.89, 0.65 and 1.38. With the new clk_sample buffer the mismatch samples are
  new draws, and the whole sign-off run on commit f07e919 gives 1.42, 1.50 and
  0.43 (tester delays 1.15 to 1.3 times the reference's), 1.34 and 1.76 at
  45 % duty and 1.41 and 1.49 at 55 %. The row stays open after three attempts.
