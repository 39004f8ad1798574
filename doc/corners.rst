Crossed corners
===============

The locked corners hold each process at its own worst supply, temperature and
passives. The crossings that the ranges also allow were run once, outside CI,
with the short bench of every block: tau (sampling network, bottom-plate
switches, clock generator, hold buffers), settle (hold buffer), noise_est,
stab (every feedback loop), bsw_stress (bootstrap switch), test_path (test
multiplexer and drivers) and tm_entry (tester-mode entry). The sndr transient
was not run at these corners.

``make crossed`` runs them through ``crossed/thistle_crossed.toml``, which
includes ``signoff/thistle.toml`` and its locked limits and adds the corners
below, and writes the table with ``scripts/corner_table.tcl``. ``--corner``
takes the place of each row's own corners, so rows that the specification
states at fewer corners (hold_settle, the test path, the stress rows) are
printed at every crossing too.

=============  =======  =======  ======  ==========
corner         process  supply   temp    passives
=============  =======  =======  ======  ==========
ss_cold_plow   ss       1.62 V   -40 C   low
ff_lv_hot      ff       1.62 V   85 C    high
ff_cold        ff       1.98 V   -40 C   low
sf_lv_cold     sf       1.62 V   -40 C   typical
fs_lv_cold     fs       1.62 V   -40 C   typical
sf_hv_hot      sf       1.98 V   85 C    typical
fs_hv_hot      fs       1.98 V   85 C    typical
=============  =======  =======  ======  ==========

Results
-------

The table holds each row's worst value at each corner, from one ``make crossed``
run on the tree of the commit that last changed this table, with the drawn core extracted and every
other block from its schematic (the table's netlist column reads schematic
for all, because it names the configuration's kind). Noise is judged at 85 C,
so ff_cold reads as ff_hot there. A star marks a figure outside its limit.

============================  ===========  ============  =========  =======  ==========  ==========  =========  =========
row                           limit        ss_cold_plow  ff_lv_hot  ff_cold  sf_lv_cold  fs_lv_cold  sf_hv_hot  fs_hv_hot
============================  ===========  ============  =========  =======  ==========  ==========  =========  =========
track_bw                      >= 2.00 GHz  3.35          2.64       4.36     3.59        3.18        3.24       2.89
hold_settle                   <= 5.00 ns   6.55 *        5.91 *     5.28 *   6.35 *      6.18 *      4.41       4.32
noise                         <= 300 uV    294           239        268      261         267         258        260
stability                     <= 10.0 %    9.34          6.80       5.86     7.87        8.29        7.76       8.03
stab_ripple                   <= 1.00 %    0.276         0.709      0.339    0.530       0.476       0.546      0.557
stab_step                     <= 33.0 %    17.5          3.84       7.32     7.73        9.02        5.88       5.82
driver_range                  <= 25.0 mV   10.6          8.83       8.49     3.44        25.4 *      3.95       18.1
entry_pb                      <= 0.100 %   0.011         0.018      0.010    0.011       0.013       0.015      0.015
entry_vcm                     <= 0.100 %   0.047         0.047      0.054    0.045       0.045       0.063      0.061
entry_out                     <= 0.100 %   0.005         0.008      0.006    0.003       0.005       0.012      0.013
entry_bias                    <= 20.0 ns   11.7          13.4       10.7     11.7        11.6        12.5       13.5
test_residue                  <= 5.00 %    10.5 *        17.4 *     2.81     11.2 *      6.56 *      3.17       2.25
test_read                     >= 90.0 %    89.9 *        85.5 *     96.9     89.8 *      92.8        95.8       99.0
bsw_stress                    <= 2.10 V    2.05          1.92       2.08     1.99        2.05        2.06       2.08
bsw_junction                  >= -0.200 V  -0.190        -0.138     -0.184   -0.178      -0.181      -0.162     -0.153
tau_spread                    <= 0.200 %   0.735 *       0.967 *    0.426 *  0.905 *     0.761 *     0.414 *    0.593 *
track_time                    >= 2.10 ns   2.11          2.24       2.32     2.17        2.20        2.29       2.28
nonoverlap                    >= 100 ps    386           256        178      331         302         213        222
gap (tau bench, no row here)  >= 100 ps    776           429        279      636         585         323        302
============================  ===========  ============  =========  =======  ==========  ==========  =========  =========

What failed
-----------

- hold_settle misses 5 ns at five of the seven crossings, as it does at both
  locked slow corners on the extracted core. The cause and the attempts are in
  ``failures.rst`` (settling on the extracted core), and the row is on the
  pending list.
- tau_spread misses 0.2 % at every crossing, as at the locked corners, and is on
  the pending list.
- The test path leaves 6.6 to 17.4 % of the previous read at the low-supply
  crossings and reads 85.5 % at ff 1.62 V 85 C, passives high, and 89.8 and
  89.9 % at sf and ss 1.62 V -40 C, where the driver's faster bias start-up
  left its current up to 5 % lower at slow corners. Its rows are stated at tt
  and ff_hot, where the tester is judged, and the slow decode is a known open
  point. Listed as crossed_test_path on the pending list.
- driver_range reads 25.4 mV at fs 1.62 V, 85 C, against 25 mV: the test
  driver's follower error at 0.15 V grows where its nfets are slow. Listed as
  crossed_driver_range on the pending list.
- Nothing stopped working: every bench ran at every crossing, the bootstrap
  stress of the schematic switch stays within 2.1 V and -0.2 V (-0.190 V at ss
  1.62 V -40 C with passives low is the closest; the drawn core's switch fails
  both rows), the test driver's bias settles within 13.5 ns
  everywhere, and the gap from S_b(k) off to S_in(k+1) closing is 279 ps or
  more.
