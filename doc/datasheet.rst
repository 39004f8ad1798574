thistle datasheet
=================

thistle is the track-and-hold front end of a 10-bit, 400 MS/s time-interleaved
ADC on SKY130. Four pseudo-differential channels take turns on a 400 MHz clock:
channel k tracks the input in slot k of each 10 ns period through an Abo-Gray
bootstrapped nfet_01v8 switch onto a 0.7 pF bottom-plate MIM capacitor, samples
when its bottom-plate switch opens at the fixed potential vcm, and holds the
sample for the sub-ADC through a flipped-voltage-follower buffer with an lvt
input in its own p-well. The sampling network is sized against bandwidth
mismatch by the closed form of Sin, Chio, U and Martins, "Statistical Spectra
and Distortion Analysis of Time-Interleaved Sampling Bandwidth Mismatch" (IEEE
Transactions on Circuits and Systems II, 2008, section III, equations 21 and
22). In tester mode a small sequencer in sky130_fd_sc_hd puts all four channels
on one sampling edge and reads them one after the other through a test
multiplexer and driver, so that each channel's effective sampling delay can be
measured on the part.

Block diagram
-------------

::

               25 ohm                             (one side shown; the n side mirrors it)
     inp ──/\/\──┬── S_in,k ── A_k ──┤├── B_k ──┬── hold_buffer ── out_kn ── 0.5 pF (sub-ADC)
                 │  bootstrap        Cs 0.7 pF   │   (FVF, lvt input)   │
                 │  nfet             MIM          └── S_b,k ── vcm       └── test_mux ── testp, testn
                 └── channels 1..3       A_k ── S_h,k ── vicm (hold)          (4:1 per side, driver, 2 pF)

     clk, rst_n, tm ── clock_gen ── ck_k ckb_k (S_in)  cke_k ckeb_k (S_b)  ckh_k (S_h)  frame
     ibias ── hold_bias ── vcm, nb, pb, ocm, itest
     clk, rst_n, frame ── sequencer (tester mode) ── tm, men, trst, msel0, msel1

B_p - B_n holds minus the sampled input, so each side's buffer drives the other
side's output. The drawn core is one side's four S_in switches with their
capacitors (``sampler_array``, 190 x 144.8 um, 4 x 4 common-centroid MIMs).

.. image:: sampler_array_layout.png
   :width: 480

Made by ``make layout-plot`` (``layout/plot_layout.py``) from the core's GDS.

Ports
-----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - inp, inn
     - in
     - differential input, 1 Vpp full scale, common mode 0.60 V +-50 mV, from 25 ohm per side
   * - vicm
     - in
     - input common-mode reference, 0.60 V (A nodes in hold)
   * - clk
     - in
     - 400 MHz CMOS clock, duty 45 to 55 %
   * - rst_n
     - in
     - reset, active low; synchronised on chip, the ring restarts at channel 0
   * - tm
     - in
     - tester mode, taken at a period boundary (from the sequencer)
   * - frame
     - out
     - high in slot 0 of each period (to the sequencer)
   * - msel0, msel1, men, trst
     - in
     - test multiplexer select (channel = 2 msel1 + msel0), enable, driver reset
   * - ibias
     - in
     - 20 uA bias current into the pin
   * - out0p/n to out3p/n
     - out
     - held differential outputs, each loaded by 0.5 pF; channel k valid from t_k + 7.0 ns
   * - testp, testn
     - out
     - test driver outputs into 2 pF off chip
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - vdd
     - temperature
     - passives
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ss_hot
     - ss
     - 1.62 V
     - 85 C
     - high
   * - ff_hot
     - ff
     - 1.98 V
     - 85 C
     - low

Seven crossed corners (``make crossed``) are in ``corners.rst``.

Performance
-----------

Every figure below comes from one whole sign-off run of both configurations
(``make signoff``) on commit 6978511, except the tester's, which come from the
tester bench run again on commit e07fc16 (the sequencer's lead grown from 4 to
20 periods). Rows are judged at the four locked corners, with the
drawn core extracted by Magic (capacitance only) and every other block from its
schematic with junction areas and wire estimates. Figures marked model come
from the real-number model, and the noise figure is a ``.noise`` estimate, since
ngspice has no periodic noise analysis. Worst corner is the one whose figure
lies closest to the limit.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - figure
     - worst corner
     - source
   * - SNDR at 96.875 MHz, 1 Vpp (sndr_tt, sndr)
     - at least 48 dB
     - 77.2 dB at tt, 73.7 dB worst
     - ff_hot
     - extracted core
   * - SNDR at 196.875 MHz (sndr_196, stretch)
     - at least 54 dB
     - 78.7 dB
     - tt
     - extracted core
   * - track bandwidth (track_bw)
     - at least 2 GHz
     - 2.09 GHz (tau 76.3 ps)
     - ss_hot
     - extracted core
   * - hold settling to 0.1 % (hold_settle)
     - at most 5 ns
     - **6.57 ns, unmet**
     - ss_cold (6.34 ns at ss_hot)
     - extracted core
   * - sampled noise at 85 C (noise)
     - at most 300 uV
     - 268 uV
     - ff_hot
     - schematic, .noise estimate
   * - bandwidth mismatch sigma_r, channels 0 to 3 (sigma_r to sigma_r3)
     - at most 2 %
     - 0.47, 0.46, 0.38, 0.40 %
     - ss_cold, 30 samples
     - extracted core
   * - power at 1.8 V (power)
     - at most 13 mW
     - 9.89 mW
     - tt
     - extracted core
   * - overshoot of every feedback amplifier (stability)
     - at most 10 %
     - 9.03 %
     - ss, -40 C
     - schematic
   * - model against transistors (goal model_error_db)
     - at most 1.5 dB
     - **3.34 dB, unmet** (model 80.55 dB, transistors 77.21 dB)
     - tt
     - model and extracted core
   * - model Monte Carlo against equations 21 and 22 (model_mc)
     - at most 0.5 dB
     - 0.056 dB (1000 trials, -45.39 against -45.34 dB)
     - tt
     - model
   * - tester delay against the reference (tester_delay)
     - at most 1
     - **6.6 to 12.4, unmet**
     - tt, 3 samples
     - extracted core
   * - sequencer bench failures (seq_bench), unknown outputs after reset (seq_reset)
     - 0
     - 0 and 0
     - 
     - RTL in Icarus
   * - sequencer route violations, setup and hold slack (seq_route, seq_setup, seq_hold)
     - 0, at least 0 ns, at least 0 ns
     - 0, 0.141 ns, 0.017 ns
     - slow (setup), fast (hold)
     - stock OpenROAD flow

Per corner:

.. list-table::
   :header-rows: 1

   * - corner
     - SNDR (dB)
     - SFDR (dB)
     - slowest tau (ps)
     - power (mW)
     - held output common mode (V)
     - S_b to next S_in gap (ps)
   * - tt
     - 77.2
     - 79.3
     - 49.5
     - 9.89
     - 0.461 to 0.462
     - 358
   * - ss_cold
     - 76.9
     - 79.6
     - 60.7
     - 7.46
     - 0.481 to 0.483
     - 651
   * - ss_hot
     - 78.9
     - 83.6
     - 76.3
     - 8.10
     - 0.523 to 0.525
     - 564
   * - ff_hot
     - 73.7
     - 77.2
     - 43.9
     - 12.63
     - 0.418 to 0.419
     - 266

The plots below are made by ``make plots`` (``scripts/plots.tcl``, gnuplot)
from that run's folder, the tester's from the tester bench's own run.

Offsets and gains are untrimmed. Each channel's gain at tt is 0.828 to 0.829 of
the input, and its offset is below 0.01 mV on nominal devices.

.. image:: plots/spectrum.png
   :width: 480

.. image:: plots/sndr_corners.png
   :width: 480

The held-output spectrum at tt is limited by the fs/2 - fin image (-79.3 dBc),
which forms late in the hold (``failures.rst``, real-number model), then by the
fs/4 - fin image and HD3 near -87 dBc.

.. image:: plots/tau_samples.png
   :width: 480

.. image:: plots/settling.png
   :width: 480

Hold settling misses the 5 ns row at the slow corners by 1.3 to 1.6 ns. The
error falls below 1 % within 3.7 ns and then carries the tail of the buffers'
level shift and a kick from the next channel's S_in turn-on.

Tester mode
-----------

In tester mode the sequencer (``rtl/sequencer.sv``) raises tm and men, locks to
frame and waits four periods, then records 32 periods. clock_gen takes tm at
the edge that ends slot 1, after which all four channels track in slot 0 and
sample on the clk edge that ends it. In each recorded period the driver is
reset in slot 1, and the multiplexer reads the four channels in the four half
periods of slots 2 and 3. The order turns from period to period: window w of
recorded period p reads channel w XOR (p mod 4), so over any four periods every
channel is read once in every window, and what a window's position adds to its
reads (the held output's settling since the sample, the driver's history) falls
on all four channels alike. The digitiser reads testp - testn at the clk edge
that ends each window and files each read under the channel its select pins
name, and ``scripts/tester.tcl`` fits each channel's phase at the 196.875 MHz
tone (32 periods hold 63 cycles). A channel's effective sampling delay is its
phase over 2 pi f, relative to the channel mean, so it holds the channel's
clock skew and its bandwidth error together.

The reference is a normal-mode transient of the same mismatch sample, each
channel's 32 held reads fitted alone (delay less k x 2.5 ns). The kick that the
next channel's S_in puts on the input line in normal mode is absent in tester
mode, where all channels sample together. The reference needs no correction for
it, because S_b(k) opens at least 265 ps before S_in(k+1) starts to close at
every corner (row sampling_gap), so the kick never reaches a sample.

.. list-table::
   :header-rows: 1

   * - sample
     - tester delays, channels 0 to 3 (ps)
     - reference delays (ps)
     - tester less reference (ps)
     - delay_err_ratio
   * - 1
     - +3.31, -0.86, -1.27, -1.18
     - +0.83, +0.01, +0.16, -1.00
     - +2.48, -0.87, -1.43, -0.18
     - 12.4
   * - 2
     - +2.88, -0.39, -1.61, -0.88
     - +0.39, +0.41, -0.26, -0.54
     - +2.48, -0.80, -1.35, -0.34
     - 12.4
   * - 3
     - +5.42, -0.09, -3.39, -1.94
     - +2.33, +0.76, -1.56, -1.53
     - +3.08, -0.84, -1.84, -0.40
     - 6.6

.. image:: plots/tester_delays.png
   :width: 480

The tester follows each sample's mismatch (its difference from the reference
moves by at most 0.6 ps from sample to sample), but each window position adds
its own delay, about +2.5 to +3.1 ps for channel 0, read first after the driver
reset, -0.8 ps, -1.4 to -1.8 ps and -0.2 to -0.4 ps for the others. The row
allows 0.2 ps here, so it is not met. The fit leaves 0.3 to 0.4 % of the tone
as residual, against 0.005 % for the reference. With a lead of four periods the
first recorded periods still carried the test driver's start-up (its bias comes
within 10 % of its level 92 ns after men rises) and the ratio was 84 to 204.
Of the window errors that remain, about +1.0, -0.7, -0.8 and +0.5 ps are
already on the held outputs at the four read times, which are not yet settled
at 3.75 ns, and the multiplexer and driver add the rest.

``make tester-duty`` runs the bench on the first two mismatch samples at both
ends of the clk duty range (commit 843d61f). At 45 % the windows after the
rising edges shrink to 1.125 ns and the ratio grows, at 55 % it falls:

.. list-table::
   :header-rows: 1

   * - duty
     - delay_err_ratio, samples 1 and 2
     - tester residual
   * - 45 %
     - 17.3, 20.0
     - 0.49, 0.45 %
   * - 50 % (the row)
     - 12.4, 12.4
     - 0.40, 0.32 %
   * - 55 %
     - 8.8, 8.7
     - 0.33, 0.26 %

Real-number model
-----------------

``model/thistle_model.sv`` holds each channel's first-order track with its own
time constant, its sampling delay from the clk edge, and its static transfer
out = offset + gain (x + a3 x^3). The model bench takes these from block
simulations at the run's corner (the tau bench's deck, and a staircase of
static levels through the hold buffers) and runs the model on the transistor
bench's 128-read record.

.. list-table::
   :header-rows: 1

   * - channel
     - tau (ps)
     - delay (ps)
     - gain
     - a3 (1/V^2)
   * - 0
     - 49.43
     - 483.105
     - 0.828838
     - -3.04e-4
   * - 1
     - 49.47
     - 483.130
     - 0.828869
     - -2.97e-4
   * - 2
     - 49.53
     - 483.155
     - 0.828903
     - -2.97e-4
   * - 3
     - 49.50
     - 483.165
     - 0.829037
     - -3.04e-4

The model reads 80.55 dB at tt against 77.21 dB on the transistors. The
difference is a channel gain pattern of 1e-4 that appears at speed and forms
late in the hold, which no static parameter holds (``failures.rst``). The model
is still what the tester sequencer's bench runs around, and its own Monte Carlo
of bandwidth mismatch alone at w0 tau = 0.8 and sigma_r = 1 % reads -45.39 dB
of spur power against -45.34 dB from equations 21 and 22.

With channel 2's boot capacitor cut to a fifth (the planted fault
``tests/faults/cboot_cut.patch`` applied to a copy), the model bench takes
tau2 = 56.88 ps at tt against 49.53 ps, and channel 2's delay moves 47 ps
early, because its weaker gate passes vcm + 1.0 V sooner. The model then reads
36.9 dB.

Planted faults
--------------

Each fault is a patch that signoff applies to a copy of the project, where the
named row must fail.

.. list-table::
   :header-rows: 1

   * - fault
     - slip
     - row
     - result
   * - no_compensation
     - the hold buffer loses both compensation capacitors
     - stability
     - caught
   * - cboot_cut
     - channel 2's bottom-plate switches get a fifth of the boot capacitor
     - track_bw
     - **not counted as caught**: 1.79 GHz at ss_cold (tau2 88.8 ps), but the tau
       bench refuses the ss_hot record, where channel 2's gate barely passes
       vcm + 1.0 V and its instant wanders 13 ps between periods
   * - mim_swap
     - channel 1's MIM plates swapped in the drawn core
     - lvs (``signoff/thistle_core.toml``)
     - caught
   * - mux_order
     - the sequencer swaps its select bits (0-2-1-3 in a period of order 0)
     - seq_bench
     - caught (9216 failed checks)
