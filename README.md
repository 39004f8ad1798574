# thistle

thistle is the track-and-hold front end of a 10-bit, 400 MS/s time-interleaved
ADC on SKY130 (sky130_fd_pr and sky130_fd_sc_hd). Four channels, each tracking
in its own 2.5 ns slot of a 400 MHz clock, sample a 1 Vpp differential input
from 25 ohm per side onto bottom-plate MIM capacitors and hold it for the
sub-ADC through flipped-voltage-follower buffers. The sampling network is sized
statistically against bandwidth mismatch by the closed form of Sin, Chio, U and
Martins, "Statistical Spectra and Distortion Analysis of Time-Interleaved
Sampling Bandwidth Mismatch" (IEEE Transactions on Circuits and Systems II,
2008, section III, equations 21 and 22). It runs from 1.62 to 1.98 V over -40
to 85 C. In tester mode a small sequencer in sky130_fd_sc_hd puts all four
channels on one sampling edge and reads them in turn through a test multiplexer,
so that each channel's sampling delay can be measured on the part. A real-number
SystemVerilog model of the four channels takes its parameters from block
simulations at the corner it is run at.

```
            25 ohm                            (one side shown; the n side mirrors it)
  inp ──/\/\──┬── S_in,k ── A_k ──┤├── B_k ──┬── hold_buffer ── out_kn ── 0.5 pF (sub-ADC)
              │  bootstrap        Cs 0.7 pF   │   (FVF, lvt input)   └── test_mux ── testp/testn
              │  nfet             MIM          └── S_b,k ── vcm
              └── channels 1..3       A_k ── S_h,k ── vicm (hold)

  clk, rst_n, tm ── clock_gen ── ck_k ckb_k (S_in)  cke_k ckeb_k (S_b)  ckh_k (S_h)  frame
  ibias ── hold_bias ── vcm, nb, pb, ocm and itest (test driver reset level and bias)
  clk, rst_n, frame ── sequencer (tester mode) ── tm, men, trst, msel0, msel1
```

B_p - B_n holds minus the sampled input, so each side's buffer drives the other
side's output. The sampling instant of channel k is the opening of S_b,k, at the
fixed potential vcm.

## Results

Figures from the whole sign-off run of both configurations (`make signoff`) on
commit f07e919, except the tau bench's rows (track_bw, sigma_r, tau_spread, the
skew, track, non-overlap and mismatch-gap rows), which come from the tau bench
run again on commit 8e4132f, after one mismatch sample of that run had met a
second crossing of a weak first boost (`doc/failures.rst`), and the
sequencer flow's rows, which come from the seq_flow bench run on commit c72cb76.
The drawn core (sampler_array, the positive-side switches and capacitors) is
extracted by Magic, capacitance only, in every bench that holds it; every other
block is simulated from its schematic with junction areas and wire estimates on
its own transistors. The standard cells of clock_gen and test_mux are the kit's
schematic netlists, which carry no junctions and no wiring.
Rows are judged at the corners of `signoff/thistle.limits.toml`: tt (1.8 V,
27 C), ss_cold (ss, 1.62 V, -40 C, passives high), ss_hot (ss, 1.62 V, 85 C,
passives high) and ff_hot (ff, 1.98 V, 85 C, passives low). The crossed corners
are in `doc/corners.rst`, and the datasheet is `doc/datasheet.rst`.

| row | figure | limit | worst corner | source |
|---|---|---|---|---|
| sndr_tt | 77.3 dB | >= 48 dB | tt | extracted core |
| sndr | 73.7 dB | >= 48 dB | ff_hot | extracted core |
| track_bw | 2.20 GHz (tau 72.4 ps) | >= 2 GHz | ss_hot | extracted core |
| sigma_r to sigma_r3 | 0.50, 0.50, 0.46, 0.53 % | <= 2 % | ss_cold, 30 samples | extracted core |
| hold_settle | **6.58 ns, unmet** | <= 5 ns | ss_cold (6.35 ns at ss_hot) | extracted core |
| noise | 268 uV | <= 300 uV | ff_hot, 85 C | schematic, .noise estimate |
| power | 9.93 mW | <= 13 mW | tt | extracted core |
| stability | 9.04 % | <= 10 % | ss, -40 C | schematic |
| model_sndr (stretch) and goal model_error_db | 77.50 dB, 0.22 dB from sndr_tt (see the datasheet on what the agreement rests on) | <= 1.5 dB | tt | model |
| model_mc | 0.056 dB (1000 trials) | <= 0.5 dB | | model |
| tester_delay | **0.43 to 1.50, unmet** (tester delays 1.15 to 1.3 times the reference's) | <= 1 | tt, 3 samples | extracted core |
| seq_bench, seq_reset | 0 failures, 0 unknown outputs | 0 | | RTL in Icarus |
| seq_route, seq_setup, seq_hold | 0, 0.214 ns, 0.118 ns (frame from clock_gen 1.99 ns after clk at slow) | 0, >= 0, >= 0 | slow, fast | stock OpenROAD flow |
| sndr_196 (stretch) | 78.7 dB | >= 54 dB | tt | extracted core |
| track_bw of the core alone (thistle_core) | 2.18 GHz | >= 2 GHz | ss_hot | extracted core |

The project's own rows, from the same runs:

| row | figure | limit | worst corner | source |
|---|---|---|---|---|
| sampling_gap (S_b(k) off to S_in(k+1) closing) | 277 ps | >= 100 ps | ff_hot | extracted core |
| sampling_gap_mismatch | 722 ps | >= 100 ps | ss_cold, 30 samples | extracted core |
| skew_sigma1 to skew_sigma3 | 1.47, 1.42, 1.40 ps | <= 5 ps | ss_cold, 30 samples | extracted core |
| track_time | 2.11 ns | >= 2.1 ns | ss_cold | extracted core |
| nonoverlap (from the previous sampling edge) | 194 ps | >= 100 ps | ff_hot | extracted core |
| tau_spread (nominal channels) | **1.94 %, unmet** | <= 0.2 % | ss_cold | extracted core |
| bsw_stress, bsw_junction | 2.08 V, -0.17 V, of the schematic switch (the drawn core's switch fails both rows) | <= 2.1 V, >= -0.2 V | ss_cold | schematic |
| stab_ripple, stab_step | 0.67 %, 7.3 % | <= 1 %, <= 33 % | ss, ff_hot | schematic |
| driver_range | 10.6 mV | <= 25 mV | ss, 85 C | schematic |
| entry_pb, entry_vcm, entry_out | 0.019, 0.072, 0.014 % | <= 0.1 % | ss_hot, ff_hot | schematic |
| entry_bias (test driver bias within 1 % after men) | 13.3 ns | <= 20 ns | ss_hot | schematic |
| test_residue, test_read | 2.60 %, 96.7 % | <= 5 %, >= 90 % | ff_hot, tt | schematic |
| b_coupling (thistle_core) | 0.38 fF | <= 0.5 fF | | extracted core |

Per corner, from the same runs:

| corner | SNDR (dB) | SFDR (dB) | tau, slowest (ps) | noise (uV, 85 C) | power (mW) | held out common mode (V) | gap (ps) |
|---|---|---|---|---|---|---|---|
| tt | 77.3 | 79.4 | 50.1 | 260 | 9.93 | 0.461 to 0.462 | 369 |
| ss_cold | 76.6 | 79.3 | 59.1 | 254 | 7.49 | 0.481 to 0.483 | 655 |
| ss_hot | 78.4 | 82.0 | 72.4 | 254 | 8.13 | 0.523 to 0.525 | 585 |
| ff_hot | 73.7 | 77.2 | 45.3 | 268 | 12.68 | 0.418 to 0.419 | 277 |

With the standard cells' extracted netlists in place of their schematic ones,
channel 3 samples early at the slow corners, so SNDR and SFDR there are
markedly lower than this table gives, and the skew spread is larger
than the skew rows above give.

The transient is noiseless, as the SNDR rows ask, and runs on the nominal
devices, so these SNDR figures hold distortion and settling only. Mismatch is
judged by the sigma_r rows, and the sampling skew and gap on the same 30
samples.

The noise figure is an estimate. ngspice has no periodic noise analysis and
its devices are silent in transient, so `benches/noise_est.sp` adds the
integrated .noise of the track network at the moment S_b opens to that of the
held network (S_h, Cs and the hold buffers into 0.5 pF) referred to the input.

What is not met stands in `signoff/pending`, each with its reason and the
record of its three attempts in `doc/failures.rst`: hold settling on the
extracted core, the 0.2 % agreement of nominal channels that the tau bench aims
at, and the tester's delays, which follow each sample's mismatch but come out
1.15 to 1.3 times the reference's (two of the three samples miss). The CI time
on two cores is open as well.

## Set-up and use

On a machine with the SKY130 kit under `$PDK_ROOT`, ngspice, Magic, Netgen,
KLayout, Icarus Verilog, Yosys, OpenROAD with its flow scripts under
`$FLOW_HOME`, and signoff:

```
make          # main job: the whole front end's SNDR transient at tt, with its table
make test     # Tcl tests, the drawn core, the whole sign-off run of both configurations, then signoff/pending
```

Both install tclsh (Debian's tcl package) when it is missing, and both draw the
core first (`make layout`, Magic Tcl into `build/layout`). `.ci/run` calls
`make test` and prints each configuration's verdict and the count of the
project's own tests last. `make crossed` runs the short benches at the crossed
corners (`doc/corners.rst`), and `make layout-plot` redraws
`doc/sampler_array_layout.png` from the built GDS with `layout/plot_layout.py`.
Other targets:

| target | what |
|---|---|
| `make model` | the model bench at tt (block simulations, then the model's SNDR) |
| `make flow` | the sequencer through the stock OpenROAD flow into `build/flow`, with its slack and violations |
| `make seq-netlist` | the flow's final netlist in the sequencer's bench, zero-delay, through the kit's Verilog models |
| `make tester-duty` | the tester bench on two mismatch samples at 45 % and 55 % clk duty, table in `build/tester-duty` |
| `make plots RUN=build/signoff/thistle` | the datasheet's plots (`doc/plots`) from a whole run's folder, with Debian's gnuplot-nox (installed when missing) |

The project needs `signoff`, the sign-off command on this machine, which runs
every bench at every corner and mismatch sample and holds each figure to the
specification. Its last line is the verdict: only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.
`signoff/thistle_core.toml` (kind analog) signs off the drawn core alone: DRC in
KLayout's deck and in Magic, LVS, extraction, its bandwidth row and the planted
layout fault. `signoff/thistle.toml` (kind models) holds every row of the
specification on the whole front end.

## Contents

| folder | what |
|---|---|
| `rtl/` | the tester sequencer (`sequencer.sv`, SystemVerilog for sky130_fd_sc_hd) |
| `flow/` | the stock OpenROAD flow's configuration, constraints and hooks for the sequencer, `frame_arrival.tcl` (clock_gen's path to frame in OpenSTA), and `run_flow.tcl`, which times frame, runs the flow with it and prints its figures |
| `model/` | the real-number SystemVerilog model of the four channels, their clock ring and the test multiplexer |
| `circuits/` | one block a file, hand-written SPICE: bootstrap_switch, sampler_array, bottom_plate, clock_gen, hold_buffer, hold_bias, test_mux; the levels above are track_hold (everything but the test multiplexer) and the top level thistle |
| `layout/` | `sampler_array.tcl` (the drawn core from the kit's device generators), `coupling.tcl` (largest extracted coupling into a held node), `plot_layout.py` (the layout picture) |
| `benches/` | plain ngspice decks and their rigs (`rig.inc`, `front_end.inc`, `track_hold.inc`), deck templates of the command benches (`levels.sp`, `tester.sp`, `tester_ref.sp`), and the SystemVerilog benches of the model and the sequencer |
| `scripts/` | Tcl measurement code: coherent DFT of the held reads (`sndr.tcl`), the track time constant and skew (`tau.tcl`), the tester's phase fit (`tester.tcl`) and its command (`tester_bench.tcl`), the model bench (`model_bench.tcl`, `model_fit.tcl`) and its Monte Carlo (`model_mc.tcl`), the flow's figures and frame's arrival (`seq_flow.tcl`), clock_gen's standard cells as a Verilog netlist for timing (`cell_netlist.tcl`), the crossed-corner table (`corner_table.tcl`), the datasheet plots (`plots.tcl`), and the file and CSV readers they share (`files.tcl`) |
| `tests/` | tcltest cases for the Tcl code (inputs in `tests/cases/`) and the planted faults that signoff applies to a copy (`tests/faults/`) |
| `signoff/` | the two sign-off configurations, the locked limits and the pending list |
| `crossed/` | the crossed-corner configuration, outside CI |
| `doc/` | the datasheet (`datasheet.rst`, with its plots in `plots/`, made by `make plots` from `scripts/plots.tcl`), sizing against bandwidth mismatch (`sizing.rst`), design review (`design_review.rst`), design failure notes (`failures.rst`), crossed corners (`corners.rst`) and the core's layout (`sampler_array_layout.png`) |

## Benches

CPU time is one core's per run, from an earlier whole run on an otherwise idle machine with 8 cores; the tau, tm_entry and tester figures are from the runs above.

| bench | what it does | figures | runs | CPU a run |
|---|---|---|---|---|
| sndr | whole front end, clk through 50 ohm with 50 ps edges, reset from time zero, four periods of lead-in, then 128 coherent reads, each channel read 7.0 ns after its sampling edge | sndr_db, sfdr_db, gain and offset per channel (untrimmed), power_mw, out_cm_min and out_cm_max, vcm_pp_mv, gap0_ps to gap3_ps and gap_ps | 5 | 7 to 11 min |
| tau | track and hold without the test multiplexer; input low for two periods, then steps placed from each channel's own sampling instant in the second period (found in the same run), with lead-in slots so every read follows the same input history; pre-step and settled levels | tau0_ps to tau3_ps, bw_ghz, spread_pct, skew1_ps to skew3_ps, track_ns, nonoverlap_ps, gap_ps, steady_delays | 34 | 2 min |
| settle | channel 0 sampling positive full scale after negative full scale, and the reverse; the input edges fall in channel 0's own track | settle_ns (the worse), out_cm_v | 2 | 2 min |
| noise_est | .noise of the track and held networks, both sides | track_uv, buffer_uv, noise_uv | 4 | seconds |
| stab | 10 mV steps into the hold buffer (from a held Cs, into 0.5 pF), the test driver (into 2 pF) and the vcm loop, both temperature ends; end level the mean of the last 5 ns | overshoot_pct, ripple_pct, step_error_pct, range_error_mv | 8 | 1 min |
| bsw_stress | channel 0's four bootstrap switches with their real loads and clock_gen's edges, full scale at both input common-mode ends | stress_v, junction_v | 2 | 3 min |
| test_path | the test multiplexer and drivers reading four held channels into 2 pF in 1.1 ns windows | residue_pct, read_pct, reset_offset_mv | 2 | 10 s |
| tm_entry | hold_bias, eight held buffers and test_mux with men stepped, 300 ns after entry | pb_entry_pct, vcm_entry_pct, out_entry_pct, tg_settle_ns, supply_settle_ns | 4 | 30 s |
| model (command) | tau and levels decks of the track and hold at the run's corner (one thread each, side by side), the channel fit, then the model in Icarus on the sndr bench's record | sndr_db (model), tau0_ps to tau3_ps, delay0_ps to delay3_ps, gain0 to gain3, offset0_mv to offset3_mv, a3_0 to a3_3 | 1 | 8 min (6 min wall) |
| model_mc (command) | 1000 fixed-seed trials of the model with tau (1 + r_k), sigma_r 1 %, at w0 tau = 0.8 (a 1.6875 GHz tone sampled at 400 MS/s), against equations 21 and 22 | spur_err_db, spur_db, closed_form_db | 1 | 5 min |
| tester (command) | the whole front end in tester mode with the sequencer through d_cosim, and the normal-mode reference at 196.875 MHz on the same mismatch sample, side by side | delay_err_ratio, tester0_ps to tester3_ps, reference0_ps to reference3_ps, gains, residuals | 3 | 50 min (27 min wall) in the loaded run above |
| seq_bench, seq_reset (command) | the sequencer around the model at 45 % and 55 % duty with rst_n released at 12 points; the reset test | failures, unknown_outputs | 1 each | 12 s, 1 s |
| seq_flow (command) | clock_gen's standard cells in OpenSTA for frame's arrival, then the stock OpenROAD flow on sky130hd with it, slow and fast Liberty, 5 % derate, one core | frame_max_ns, frame_min_ns, route_violations, setup_slack_ns, hold_slack_ns | 1 | 1.2 min |
| core_tau (thistle_core) | the drawn core alone from 25 ohm, each b through a bottom-plate switch to vcm | bw_ghz | 4 | under 1 min |
| core_coupling (thistle_core) | the extracted netlist read by `layout/coupling.tcl` | b_coupling_ff | 1 | seconds |

The whole run above took 58 minutes on 8 cores and 298 CPU-minutes of user
time, while `make tester-duty` (four more tester runs) shared the machine, so
its per-run times are inflated. `.ci/run` on a clean clone of commit 8e4132f
with an empty HOME gave the same verdicts and figures (drawn core SIGNOFF PASS,
front end SIGNOFF OPEN, every planted fault caught, "138 passed, 0 failed",
exit 0) in 31 minutes on an otherwise idle machine, with 218 CPU-minutes of
user time. The tester bench's transient now
ends at 371 ns instead of about 530 ns (the sequencer waits four periods, not
20), and the tau bench's is 10 ns longer. A 2-core machine would need at least
109 minutes with perfect packing and more in practice. The 2-core time was not
measured, and the item is listed in `signoff/pending`.
