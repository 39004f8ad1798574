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
     - high in slot 0 of each period (to the sequencer), changing 0.56 to 1.99 ns
       after clk rises on the kit's Liberty (fast to slow corner, 5 % derate)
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
(``make signoff``) on commit f07e919, except the tau bench's (track bandwidth,
sigma_r, the slowest tau per corner), which come from the tau bench run again
on commit 8e4132f after one mismatch sample had met a second crossing of a
weak first boost, and the sequencer flow's, which come from the seq_flow
bench run on commit c72cb76. Rows are judged at the four locked corners, with the
drawn core extracted by Magic (capacitance only) and every other block from its
schematic with junction areas and wire estimates on its own transistors. The
standard cells of clock_gen and test_mux are the kit's schematic netlists, which
carry no junctions and no wiring. Figures marked model come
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
     - 77.3 dB at tt, 73.7 dB worst
     - ff_hot
     - extracted core
   * - SNDR at 196.875 MHz (sndr_196, stretch)
     - at least 54 dB
     - 78.7 dB
     - tt
     - extracted core
   * - track bandwidth (track_bw)
     - at least 2 GHz
     - 2.20 GHz (tau 72.4 ps)
     - ss_hot
     - extracted core
   * - hold settling to 0.1 % (hold_settle)
     - at most 5 ns
     - **6.58 ns, unmet**
     - ss_cold (6.35 ns at ss_hot)
     - extracted core
   * - sampled noise at 85 C (noise)
     - at most 300 uV
     - 268 uV
     - ff_hot
     - schematic, .noise estimate
   * - bandwidth mismatch sigma_r, channels 0 to 3 (sigma_r to sigma_r3)
     - at most 2 %
     - 0.50, 0.50, 0.46, 0.53 %
     - ss_cold, 30 samples
     - extracted core
   * - power at 1.8 V (power)
     - at most 13 mW
     - 9.93 mW
     - tt
     - extracted core
   * - overshoot of every feedback amplifier (stability)
     - at most 10 %
     - 9.04 %
     - ss, -40 C
     - schematic
   * - model against transistors (goal model_error_db)
     - at most 1.5 dB
     - 0.22 dB (model 77.50 dB, transistors 77.28 dB), see below
     - tt
     - model and extracted core
   * - model Monte Carlo against equations 21 and 22 (model_mc)
     - at most 0.5 dB
     - 0.056 dB (1000 trials, -45.39 against -45.34 dB)
     - tt
     - model
   * - tester delay against the reference (tester_delay)
     - at most 1
     - **0.43 to 1.50, unmet**
     - tt, 3 samples
     - extracted core
   * - sequencer bench failures (seq_bench), unknown outputs after reset (seq_reset)
     - 0
     - 0 and 0
     - 
     - RTL in Icarus
   * - sequencer route violations, setup and hold slack (seq_route, seq_setup, seq_hold)
     - 0, at least 0 ns, at least 0 ns
     - 0, 0.214 ns, 0.118 ns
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
     - 77.3
     - 79.4
     - 50.1
     - 9.93
     - 0.461 to 0.462
     - 369
   * - ss_cold
     - 76.6
     - 79.3
     - 59.1
     - 7.49
     - 0.481 to 0.483
     - 655
   * - ss_hot
     - 78.4
     - 82.0
     - 72.4
     - 8.13
     - 0.523 to 0.525
     - 585
   * - ff_hot
     - 73.7
     - 77.2
     - 45.3
     - 12.68
     - 0.418 to 0.419
     - 277

With the standard cells' extracted netlists in place of their schematic ones,
channel 3 samples early at the slow corners, so SNDR and SFDR there are
markedly lower than this table gives, and the channels' skew spread
is larger.

The plots below are made by ``make plots`` (``scripts/plots.tcl``, gnuplot)
from that run's folder, with the tau bench's runs of commit 8e4132f in place
of its own.

Offsets and gains are untrimmed. Each channel's gain at tt is 0.828 to 0.829 of
the input, and its offset is below 0.01 mV on nominal devices. The SNDR figures
are of nominal devices as well. Channel offsets from mismatch are not
characterized and must be trimmed after the front end, because untrimmed they
can bring a part's SNDR below 48 dB.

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
it, because S_b(k) opens at least 277 ps before S_in(k+1) starts to close at
every corner (row sampling_gap), so the kick never reaches a sample.

Tester-mode reads are shown at tt and ff_hot only. They fail at 1.62 V, ss_cold
and ss_hot included, where the test path's 1.1 ns windows do not settle.

.. list-table::
   :header-rows: 1

   * - sample
     - tester delays, channels 0 to 3 (ps)
     - reference delays (ps)
     - tester less reference (ps)
     - delay_err_ratio
   * - 1
     - -0.27, +1.30, +0.14, -1.17
     - -0.18, +1.11, -0.04, -0.89
     - -0.09, +0.19, +0.19, -0.28
     - 1.42
   * - 2
     - +0.10, +1.62, -1.45, -0.27
     - +0.22, +1.25, -1.13, -0.33
     - -0.12, +0.37, -0.32, +0.06
     - 1.50
   * - 3
     - +0.38, -0.63, +0.33, -0.07
     - +0.33, -0.55, +0.27, -0.05
     - +0.05, -0.09, +0.06, -0.03
     - 0.43

.. image:: plots/tester_delays.png
   :width: 480

The tester follows each sample's larger delays, but they
come out about 1.15 to 1.3 times the reference's, so two of the three samples
miss the row (0.2 ps or 20 % allowed). The fit leaves 0.35 to 0.53 % of the
tone as residual, against 0.005 % for the reference. Turning the channel order
every period removed the window errors of up to 3.1 ps that a fixed order left
(ratio 6.6 to 12.4 before). What remains lies in the sampling itself. In tester
mode all four channels track together from the shared 25 ohm line, and vcm
moves 27.5 mV from the clk edge to the instant against 5 mV in normal mode
(``failures.rst``).

``make tester-duty`` runs the bench on the first two mismatch samples at both
ends of the clk duty range. At 45 % the windows after the rising edges shrink
to 1.125 ns and the residual grows:

.. list-table::
   :header-rows: 1

   * - duty
     - delay_err_ratio, samples 1 and 2
     - tester residual
   * - 45 %
     - 1.34, 1.76
     - 0.91, 1.51 %
   * - 50 % (the row)
     - 1.42, 1.50
     - 0.40, 0.35 %
   * - 55 %
     - 1.41, 1.49
     - 0.65, 0.56 %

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
     - 49.93
     - 455.120
     - 0.828929
     - -2.82e-4
   * - 1
     - 49.67
     - 455.125
     - 0.828958
     - -2.68e-4
   * - 2
     - 50.00
     - 455.120
     - 0.828993
     - -2.75e-4
   * - 3
     - 50.10
     - 455.120
     - 0.829128
     - -2.82e-4

The model reads 77.50 dB at tt against 77.28 dB on the transistors, so the
goal model_error_db (1.5 dB) is met with 0.22 dB. The agreement should be read
with care. The model's fs/2 - fin image now comes from the spread of the four
time constants that the tau bench gives (0.86 % at tt), which is itself larger
than the 0.2 % the tau bench aims at, partly because vcm still drifts through
the bench's reads. With an earlier tau bench the four constants lay within
0.2 %, the model read 80.55 dB, and the transistors' image was traced to a
channel gain pattern that forms late in the hold (``failures.rst``). Two
mechanisms of similar size may thus stand behind the same image.

The model is also what the tester sequencer's bench runs around, and its own
Monte Carlo of bandwidth mismatch alone at w0 tau = 0.8 and sigma_r = 1 % reads
-45.39 dB of spur power against -45.34 dB from equations 21 and 22.

With channel 2's boot capacitor cut to a fifth (the planted fault
``tests/faults/cboot_cut.patch`` applied to a copy of commit f07e919), the
model bench takes tau2 = 55.58 ps at tt against 50.00 ps, and channel 2's delay
moves 49 ps early (406.5 against 455.1 ps), because its weaker gate passes
vcm + 1.0 V sooner. The model then reads 36.9 dB.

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
     - caught: 1.72 GHz at ss_hot (tau2 92.7 ps) and 1.84 GHz at ss_cold
       (86.3 ps). At tt (55.6 ps) and ff_hot (47.4 ps) the weak switch still
       meets 2 GHz
   * - mim_swap
     - channel 1's MIM plates swapped in the drawn core
     - lvs (``signoff/thistle_core.toml``)
     - caught
   * - mux_order
     - the sequencer swaps its select bits (0-2-1-3 in a period of order 0)
     - seq_bench
     - caught (9216 failed checks)
