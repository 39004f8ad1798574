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
     - ``tau`` at every corner (row track_bw). The extracted core is not drawn
       yet.
   * - R4
     - With the test multiplexer on the floating B node, each read overwrites
       70 % of the sample. On out_k, 2 pF through 200 ohm keeps 4 to 54 % of the
       previous window, which gives 5 to 110 ps of delay error.
     - blocks
     - The multiplexer reads out_k, one test driver per side drives 2 pF, and
       the driver's input is reset before each period's first window. The
       reset level is vicm rather than vcm, because vcm lies above the out
       window.
     - ``stab`` runs the test driver into 2 pF. The tester bench and its Tcl
       test with a planted memory term are not built yet.
   * - R5
     - At 45 % clk duty, half of the four mux windows are 1.125 ns, below the
       1.25 ns planned.
     - costs margin
     - Windows are 1.1 ns or more at 45 % duty. Reads are static functions of
       the period's sample, so a short window changes gain only.
     - Not built yet (tester bench at 50 % duty in CI, ``make tester-duty`` at
       45 % and 55 %).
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
     - clock_gen has the synchroniser and frame. The sequencer bench is not
       built yet.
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
     - ``sndr`` at 196.875 MHz (stretch row sndr_196). The model's Monte Carlo
       is not built yet.
   * - R10
     - At the ss corners the 0.5 pF load is 0.6 pF with junctions. Slew, then
       seven buffer time constants, take about 4.5 ns of the 5 ns.
     - costs margin
     - Budgeted at 0.6 pF: 0.2 mA source or more, tau_buf at most 0.4 ns. The
       settling bench starts from the opposite full-scale sample.
     - ``settle`` at ss_cold and ss_hot (row hold_settle).
