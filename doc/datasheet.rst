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
