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
to 85 C.

```
            25 ohm                            (one side shown; the n side mirrors it)
  inp ──/\/\──┬── S_in,k ── A_k ──┤├── B_k ──┬── hold_buffer ── out_kn ── 0.5 pF (sub-ADC)
              │  bootstrap        Cs 0.7 pF   │   (FVF, lvt input)   └── test_mux ── testp/testn
              │  nfet             MIM          └── S_b,k ── vcm
              └── channels 1..3       A_k ── S_h,k ── vicm (hold)

  clk, rst_n, tm ── clock_gen ── ck_k ckb_k (S_in)  cke_k ckeb_k (S_b)  ckh_k (S_h)  frame
  ibias ── hold_bias ── vcm, nb, pb
```

B_p - B_n holds minus the sampled input, so each side's buffer drives the other
side's output. The sampling instant of channel k is the opening of S_b,k, at the
fixed potential vcm.

## Results

Figures from the schematic (transistors, no layout yet), made by the whole
sign-off run (`signoff run signoff/thistle.toml`, as `make test` and CI run it)
on the commit that carries this table. No figure here comes from the model or
an extracted layout yet. Every row is judged at the corners of
`signoff/thistle.limits.toml`: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C,
passives high), ss_hot (ss, 1.62 V, 85 C, passives high) and ff_hot (ff,
1.98 V, 85 C, passives low).

| row | figure | limit | worst corner | source |
|---|---|---|---|---|
| sndr_tt | 75.7 dB | >= 48 dB | tt | schematic |
| sndr | 71.6 dB | >= 48 dB | ff_hot | schematic (the row asks for the extracted core, not drawn yet) |
| track_bw | 2.67 GHz (tau 59.7 ps) | >= 2 GHz | ss_hot | schematic (the row asks for the extracted core) |
| sigma_r | 0.51 % | <= 2 % | ss_cold, 30 samples | schematic (the row asks for the extracted core) |
| hold_settle | 4.51 ns | <= 5 ns | ss_hot | schematic |
| noise | 271 uV | <= 300 uV | ff_hot, 85 C | schematic, .noise estimate |
| power | 8.61 mW | <= 13 mW | tt | schematic |
| stability | 7.8 % | <= 10 % | ss, -40 C | schematic |
| sndr_196 (stretch) | 75.5 dB | >= 54 dB | tt | schematic |
| model_sndr, model_mc | not built | | | model |
| tester_delay, seq_* | not built | | | |

Per corner, from the same run:

| corner | SNDR (dB) | SFDR (dB) | tau, slowest (ps) | noise (uV, 85 C) | power (mW) | held out common mode (V) |
|---|---|---|---|---|---|---|
| tt | 75.7 | 76.1 | 39.6 | 262 | 8.61 | 0.455 to 0.466 |
| ss_cold | 74.7 | 75.0 | 49.9 | 256 | 6.56 | 0.478 to 0.488 |
| ss_hot | 74.8 | 75.5 | 59.7 | 256 | 7.08 | 0.516 to 0.527 |
| ff_hot | 71.6 | 72.3 | 33.9 | 271 | 10.97 | 0.411 to 0.422 |

The transient is noiseless, as the SNDR rows ask, and runs on the nominal
devices, so these SNDR figures hold distortion and settling only. Mismatch is
judged by the sigma_r row.

The noise figure is an estimate. ngspice has no periodic noise analysis and
its devices are silent in transient, so `benches/noise_est.sp` adds the
integrated .noise of the track network at the moment S_b opens to that of the
held network (S_h, Cs and the hold buffers into 0.5 pF) referred to the input.

Rows not met, and parts not built yet, are listed in `signoff/pending` with
their reasons.

## Set-up and use

On a machine with the SKY130 kit under `$PDK_ROOT`, ngspice and signoff:

```
make          # main job: the whole front end's SNDR transient at tt, with its table
make test     # Tcl tests, the whole sign-off run, then signoff/pending
```

Both install tclsh (Debian's tcl package) when it is missing. `.ci/run` calls
`make test` and prints the count of the project's own tests last.

The project needs `signoff`, the sign-off command on this machine, which runs
every bench at every corner and mismatch sample and holds each figure to the
specification. Its last line is the verdict: only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Contents

| folder | what |
|---|---|
| `circuits/` | one block a file, hand-written SPICE: bootstrap_switch, sampler_array, bottom_plate, clock_gen, hold_buffer, hold_bias, test_mux, and the top level thistle |
| `benches/` | plain ngspice decks: sndr, tau, settle, noise_est, stab |
| `scripts/` | Tcl measurement code: coherent DFT of the held reads (`sndr.tcl`) and the track time constant (`tau.tcl`) |
| `tests/` | tcltest cases for the measurement code (inputs in `tests/cases/`) and the planted faults that signoff applies to a copy (`tests/faults/`) |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | sizing against bandwidth mismatch (`sizing.rst`), design review (`design_review.rst`) and design failure notes (`failures.rst`) |

## Benches

| bench | what it does | figures |
|---|---|---|
| sndr | whole front end, clk through 50 ohm with 50 ps edges, reset from time zero, four periods of lead-in, then 128 coherent reads, each channel read 7.0 ns after its sampling edge | sndr_db, sfdr_db, gain and offset per channel (untrimmed), power_mw, out_cm_min and out_cm_max, vcm_pp_mv |
| tau | whole front end with input steps 30 and 100 ps before each channel's sampling instant, plus the pre-step and settled levels, in four periods | tau0_ps to tau3_ps, bw_ghz of the slowest channel |
| settle | channel 0 sampling positive full scale after negative full scale, and the reverse | settle_ns (the worse), out_cm_v |
| noise_est | .noise of the track and held networks, both sides | track_uv, buffer_uv, noise_uv |
| stab | 10 mV steps into the hold buffer (from a held Cs, into 0.5 pF), the test driver (into 2 pF) and the vcm loop | overshoot_pct (the worst) and each one |

The sndr transient (395 ns) takes 8 to 10.5 minutes of one core at tt, and the
whole sign-off run about 25 minutes on 8 cores.
