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
- **Edge overstress, open.** At the rising ck edge, ck couples into the control
  node and lifts it about 0.1 V above vdd for about 20 ps, so Mpass and Mkeep see
  1.91 V at tt and 2.07 V at ff_hot. At an input of 0.35 V the bottom plate dips
  to -0.085 V at turn-on (1.88 V across Mstart at tt). A slower control edge or a
  delayed local ck for Mearly are the candidates.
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
  ff. clkdlybuf4s25_2 gives 184 ps at tt and 138 ps at ff.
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
- **Slow test driver.** A five-transistor driver had a 0.8 ns time constant into
  2 pF. It is a two-stage Miller amplifier now.
- **Enable switch.** A lone pfet could not pass pb (0.82 V) at ss, -40 C. It is
  a transmission gate.
- **Test driver too slow for the tester windows, open.** Into 2 pF, about 24 % of
  the previous window is still present after a 1.1 ns window, and the first
  window after reset keeps about 38 % of the step from vicm. About 0.2 ns of each
  window goes to the decode. The reads are static functions of the period's
  sample, so this changes gain, but the driver needs about twice its bandwidth,
  or longer windows, before the tester rows are built. Its input range at ff,
  85 C starts at about 0.35 V rather than 0.15 V.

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
- **Channel 0 reads slowest, open.** On the nominal devices the tau bench gives
  channel 0 a time constant 0.3 % (tt) to 1.1 % (ss_cold) above the other three
  at every corner. Either the clock or the input sequence treats channel 0
  differently, or the bench does. It is within the sigma_r row but not yet
  explained.
- **Floating B in .noise.** B's held level was set through 1 Tohm, and the off
  S_b's junction leakage pulled it to 0.06 V, where the buffer is off. A
  noiseless 10 Mohm sets it now.
