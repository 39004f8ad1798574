Design review
=============

The plan was reviewed once, before any design work, in three independent passes
by readers who had only the specification, the locked limits and the plan. Each
pass looked for one kind of failure (normal operation, limits and mode changes,
budgets) and worked from the kit's model files by arithmetic. Each finding below
was checked by recomputing its numbers, and the plan was fixed. No requirement
was eased.

The last column names the bench or test that covers each finding. Where that
bench or test is not built yet, the row says so.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Once S_b and then S_in open, A_p, A_n, B_p and B_n float as one island.
       S_in's gate feedthrough and channel charge pull its common mode down by
       0.1 to 0.45 V, so the output reaches 0.0 to 0.09 V and M2 leaves
       saturation.
     - blocks
     - S_h ties A_p and A_n to vicm (0.60 V pin, decoupled on chip) in hold.
       The out window is budgeted at out_cm +-0.35 V.
     - ``sndr`` and ``settle`` print the held output common mode
       (``out_cm_min``, ``out_cm_max``, ``out_cm_v``). ``sndr`` runs at every
       corner.
   * - R2
     - The eight S_b bootstraps draw their gate charge from vcm (about 0.46 pC
       in one lump at each sampling edge, 0.18 mA DC). An lvt replica fed from
       20 uA sags by 0.1 V or more.
     - blocks
     - vcm is driven stiff (0.3 mA or more, 20 pF or more of decoupling) and
       counted in power. cke_k rises 100 ps or more after cke_(k-1) falls.
     - ``sndr`` prints vcm's ripple over a period (``vcm_pp_mv``) and the
       power row.
   * - R3
     - At ss_hot with cap high, a 0.8 pF Cs with the input node's junctions
       gives an Elmore tau of 78 to 81 ps against 79.6 ps.
     - blocks
     - Cs is 0.7 pF, Ron(S_in) at most 25 ohm, Ron(S_b) at most 20 ohm, and
       C_in at most 0.25 pF: 62.7 ps at cap high.
     - ``tau`` at every corner on the extracted core (row track_bw), and
       ``core_tau`` on the core alone (``signoff/thistle_core.toml``).
   * - R4
     - With the test multiplexer on the floating B node, each read overwrites
       70 % of the sample. On out_k, 2 pF through 200 ohm keeps 4 to 54 % of the
       previous window, which gives 5 to 110 ps of delay error.
     - blocks
     - The multiplexer reads out_k, one test driver per side drives 2 pF, and
       the driver's input is reset before each period's first window. The
       reset level is vicm rather than vcm, because vcm lies above the out
       window.
     - ``stab`` runs the test driver into 2 pF. The tester bench compares each
       channel's delay with the normal-mode reference on three mismatch samples
       (row tester_delay), and ``tests/tester.test`` holds a record with a
       planted memory term.
   * - R5
     - At 45 % clk duty, half of the four mux windows are 1.125 ns, below the
       1.25 ns planned.
     - costs margin
     - Windows are 1.1 ns or more at 45 % duty. Reads are not static functions
       of the period's sample (the held outputs still settle at the first
       reads, and the driver keeps some of its history), so the sequencer turns
       the channel order every recorded period and every channel is read
       equally often in every window.
     - The tester bench at 50 % duty in CI (row tester_delay), ``make
       tester-duty`` at 45 % and 55 % (results in the datasheet), and
       ``seq_bench`` at 45 % and 55 % (every window at least 1.1 ns).
   * - R6
     - tau from two step delays alone is off by 2.3 % for 0.1 % of untrimmed
       gain or offset error, and by 11 % for 0.5 %.
     - blocks
     - Each channel's pre-step and settled levels are read as well, and
       tau = (d2 - d1) / ln[(V_inf - V1) / (V_inf - V2)].
     - ``tests/measure.test`` (``tau-known``: 60 ps through a planted gain of
       0.93 and offset of -0.12 V, within 1 %).
   * - R7
     - The sequencer and the ring both count from rst_n. The flop's removal
       time at ss, -40 C, 1.60 V is 0.68 to 4.4 ns against a 2.5 ns clk, so the
       ring can start a slot late.
     - blocks
     - rst_n is synchronised in clock_gen, which exports frame (high in slot
       0). The sequencer takes its phase from frame.
     - ``seq_bench``: the sequencer around the model with rst_n released at
       12 points across a clk period, the ring's reset one period early or
       late, at 45 % and 55 % duty (row seq_bench).
   * - R8
     - With M1 in the substrate the follower gain is 0.82 to 0.85. At ff_hot
       with cap low the sampled noise is 298 to 307 uV against 300 uV.
     - blocks
     - M1 and its replica sit in an isolated p-well with the body tied to the
       source. The budget is taken at cap low, 255 uV RSS.
     - ``noise_est`` at every corner, at 85 C (row noise).
   * - R9
     - Equation 22 gives 66.3 dB at tau = 65 ps and sigma_r = 0.7 %, and that
       is a mean, with the 90 % point 3.2 dB lower. The 54 dB stretch row had
       no distortion budget.
     - costs margin
     - Figures corrected. Track-phase and buffer HD3 are each budgeted at
       -62 dBc at 196.875 MHz, and tau may vary by +-4 % over the swing.
     - ``sndr`` at 196.875 MHz (stretch row sndr_196). ``model_mc`` checks
       equations 21 and 22 with 1000 trials of the model (row model_mc).
   * - R10
     - At the ss corners the 0.5 pF load is 0.6 pF with junctions. Slew, then
       seven buffer time constants, take about 4.5 ns of the 5 ns.
     - costs margin
     - Budgeted at 0.6 pF: 0.2 mA source or more, tau_buf at most 0.4 ns. The
       settling bench starts from the opposite full-scale sample.
     - ``settle`` at ss_cold and ss_hot (row hold_settle).

Review of the first cut
-----------------------

After the first cut met every transistor row on the schematic, its waveforms,
its mismatch run and its netlists were read once more for hazards that no row
caught (R11 to R19). Two more cases came from a second reading of the plan
(C1 and C2), and drawing the core raised three of its own (L1 to L3). Each is
repaired and held by a row of ``signoff/thistle.toml`` or
``signoff/thistle_core.toml`` where a number can hold it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R11
     - When S_in turned on, ck rose 130 to 150 ps before ckb fell, so the
       boost started while Moff and Mbot still held the gate and bot low. Bot
       dipped to -0.44 V and Mbot saw 2.37 V at ff_hot. An early device on ck
       lifted top above vdd with the gate still at 0.
     - costs margin (reliability)
     - The boost starts on ckb through a local inverter (go). Mwait holds ctl
       at vdd until then, Mearly is gone, Min is 8 um and Mcas 12 um.
     - ``bsw_stress`` at ff_hot and ss_cold: rows bsw_stress (at most 2.1 V)
       and bsw_junction (at least -0.2 V).
   * - R12
     - ck(k+1) rose about 50 ps before S_b(k)'s gate had fallen, so the next
       channel's switching kicked the input while S_b(k) still conducted.
     - costs margin
     - The sampling edge comes straight from a shared clk, and the next track
       starts one clkbuf_2 after clk.
     - ``sndr`` prints the gap per channel (row sampling_gap, at least 100 ps
       at every corner). ``tau`` prints it on every mismatch sample (row
       sampling_gap_mismatch) and at the crossed corners.
   * - R13
     - Channel 0's tau read 0.3 to 1.1 % above the other three, because only
       its reads followed a slot with another step delay.
     - costs margin
     - A lead-in slot before each group of reads, so every read slot follows a
       slot with the same step delay.
     - ``tau``: row tau_spread (nominal channels within 0.2 %) at every corner.
   * - R14, C1
     - The test driver kept about 24 % of the previous window after 1.1 ns.
       That remainder carries the other channel's phase, so it shifts the
       reported delays.
     - blocks (tester rows)
     - A faster driver (2.7 mA output stage), larger decode gates and lvt
       transmission gates.
     - ``test_path`` with a high channel after a low one and the reverse: rows
       test_residue (at most 5 %) and test_read (at least 90 %) at tt and
       ff_hot.
   * - C2
     - The driver's input was reset to vicm (first to vcm in the plan), 0.07 to
       0.19 V above the held output common mode, so the first window spent
       itself on a common-mode step.
     - blocks (tester rows)
     - The reset level is hold_bias's output common-mode reference (ocm, a new
       port), with the mux open during trst.
     - ``test_path`` prints the reset offset (-3.4 mV at tt) and row test_read.
   * - R15
     - The mismatch run judged channel 0 alone, and the steps of channels 1 to
       3 were placed from channel 0's edge, which mismatch moves by tens of ps.
     - blocks
     - Each channel's steps are placed from its own sampling instant, found on
       the same sample in the same run. Every channel is judged.
     - Locked rows sigma_r to sigma_r3. Tcl test ``tau-two-pole-shifted-instant``.
   * - R16
     - Each channel's sampling edge came from its own flop, nand2, inverter and
       driver: about 27 ps sigma of skew at ss_cold.
     - costs margin
     - One shared, buffered clk samples every channel through one hand-sized
       gate and the driver.
     - ``tau`` prints each channel's skew per sample: rows skew_sigma1 to
       skew_sigma3 (at most 5 ps over the 30 samples).
   * - R17
     - Tester-mode entry shared the drivers' tail gates with pb, which biases
       every hold buffer: pb jumped 0.36 V and vcm took 200 ns to return.
     - blocks (tester rows)
     - The drivers have their own 20 uA leg from ibias (itest), switched in
       test_mux.
     - ``tm_entry``: rows entry_pb, entry_vcm and entry_out (within 0.1 % from
       20 ns after men).
   * - R18
     - No netlist carried the p-well to deep n-well junction of M1 and its
       replica, about 34 fF on each output.
     - costs margin
     - The junction is sized from the well to be drawn (90 um^2, 40 um). The
       kit's diode model does not simulate here (see the failure notes), so a
       MIM of its value to vdd stands in.
     - ``settle`` and ``stab`` with the stand-ins.
   * - R19
     - The stab figure used one end sample, so a loop still ringing could read
       near 0 %.
     - costs margin (check)
     - The end level is the mean of the last 5 ns, and ripple and step are
       judged on their own.
     - ``stab``: rows stab_ripple and stab_step. The planted no_compensation
       patch fails stability with the window ending at 30 ns and at 27.5 ns.
   * - V1
     - When the clocks start, the S_b bootstraps begin to draw from vcm. vcm
       fell 160 mV and took 100 ns to return, and S_b's resistance follows vcm
       through the body effect, so channels read at different times differed
       by 0.7 % in tau.
     - costs margin
     - The vcm amplifier runs at 60 uA and the pass device at 0.6 mA standing.
     - ``tau``: row tau_spread. ``stab`` holds the vcm loop's overshoot and
       ripple.
   * - L1
     - In the first drawn array the held b nodes coupled 19 to 24 fF to each
       other and up to 2.7 fF to other channels' a nodes.
     - blocks
     - Separate a and b wire groups with no crossings, vss shields in the gaps,
       around the bars and between rows, and every b wire past every bar.
     - ``thistle_core``: row b_coupling (at most 0.5 fF).
   * - L2
     - Reads taken when another channel's step arrives picked up a-a coupling
       and spread the core's tau by channel (3.8 % at ss_cold).
     - costs margin
     - Shields between the a wires and the feed wires (a-a at most 4.2 fF), and
       core_tau reads 4.6 ns after each instant.
     - ``core_tau`` at every corner.
   * - L3
     - The extracted wiring adds about 10 ps to tau at ss_hot.
     - costs margin
     - None. The bandwidth row keeps about 9 % margin on the core alone.
     - Row track_bw of ``thistle_core`` and of ``thistle`` on the extracted core.
   * - S1
     - frame's input delay came from cell netlists without junctions or wiring,
       0.79 ns early at slow.
     - blocks
     - frame feeds one register. The flow times clock_gen's path on the kit's
       Liberty.
     - ``seq_flow``: row seq_setup.
