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
run on the commit that adds this note, with the drawn core extracted and every
other block from its schematic (the table's netlist column reads schematic
for all, because it names the configuration's kind). Noise is judged at 85 C,
so ff_cold reads as ff_hot there. A star marks a figure outside its limit.

============================  ===========  ============  =========  =======  ==========  ==========  =========  =========
row                           limit        ss_cold_plow  ff_lv_hot  ff_cold  sf_lv_cold  fs_lv_cold  sf_hv_hot  fs_hv_hot
============================  ===========  ============  =========  =======  ==========  ==========  =========  =========
track_bw                      >= 2.00 GHz  3.32          2.60       4.61     3.56        3.17        3.28       2.85     
hold_settle                   <= 5.00 ns   6.54 *        5.91 *     5.29 *   6.34 *      6.16 *      4.37       4.28     
noise                         <= 300 uV    294           239        268      261         267         258        260      
stability                     <= 10.0 %    9.34          6.80       5.86     7.87        8.29        7.76       8.03     
stab_ripple                   <= 1.00 %    0.276         0.709      0.339    0.530       0.476       0.546      0.557    
stab_step                     <= 33.0 %    17.3          3.73       7.19     7.47        8.96        6.12       5.88     
driver_range                  <= 25.0 mV   10.4          8.81       7.83     3.82        25.6 *      3.95       19.2     
entry_pb                      <= 0.100 %   0.013         0.019      0.010    0.013       0.013       0.016      0.016    
entry_vcm                     <= 0.100 %   0.051         0.050      0.057    0.052       0.046       0.069      0.062    
entry_out                     <= 0.100 %   0.006         0.008      0.006    0.004       0.006       0.013      0.021    
test_residue                  <= 5.00 %    9.25 *        17.4 *     2.89     9.68 *      6.58 *      3.17       2.66     
test_read                     >= 90.0 %    91.3          85.5 *     96.8     91.4        92.7        95.8       98.3     
bsw_stress                    <= 2.10 V    2.06          1.93       2.07     1.96        2.05        2.07       2.07     
bsw_junction                  >= -0.200 V  -0.192        -0.138     -0.188   -0.178      -0.176      -0.162     -0.152   
tau_spread                    <= 0.200 %   0.237 *       0.603 *    0.314 *  0.670 *     0.453 *     0.220 *    0.314 *  
track_time                    >= 2.10 ns   2.12          2.25       2.33     2.17        2.21        2.30       2.29     
nonoverlap                    >= 100 ps    382           245        172      330         291         200        205      
gap (tau bench, no row here)  >= 100 ps    754           418        273      633         556         309        285      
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
  crossings and reads 85.5 % at ff 1.62 V 85 C, passives high. Its rows are
  stated at tt and ff_hot, where the tester is judged, and the slow decode is a
  known open point. Listed as crossed_test_path on the pending list.
- driver_range reads 25.6 mV at fs 1.62 V, 85 C, against 25 mV: the test
  driver's follower error at 0.15 V grows where its nfets are slow. Listed as
  crossed_driver_range on the pending list.
- Nothing stopped working: every bench ran at every crossing, the bootstrap
  stress stays within 2.1 V and -0.2 V (-0.192 V at ss 1.62 V -40 C with
  passives low is the closest), and the gap from S_b(k) off to S_in(k+1)
  closing is 273 ps or more.
