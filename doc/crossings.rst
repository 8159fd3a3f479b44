Crossings
=========

The four sign-off corners tie the passives to the transistors: slow
transistors with high resistors and capacitors, fast transistors with low
ones. The constant-gm loop sets gm(M1) from Rset, so the cases that stress
it most are the crossings, where the resistor moves against the transistor.
The crossings below pair slow transistors with low passives and fast
transistors with high passives, run fast transistors hot at the lowest
supply, take the typical corner to both supply ends, and add the two skewed
processes. They are run outside CI, once per bench, and gate nothing.

Corners
-------

The crossings are defined in ``crossings/crossings.toml``. That file
includes the sign-off configuration of sugarmatch, so it carries the same
cells, benches and rows, and it adds nine corners of its own. CI runs
``signoff run`` only on the configurations in ``signoff/``, so it never
sees these corners.

===================  =======  =====  ======  =================
Corner               Process  VDD/V  Temp/C  Resistors and MIM
===================  =======  =====  ======  =================
ss_cold_1v62_rclow   ss       1.62   -40     low
ss_hot_1v62_rclow    ss       1.62   85      low
ff_hot_1v62_rchigh   ff       1.62   85      high
ff_hot_1v62_rclow    ff       1.62   85      low
ff_cold_1v98_rchigh  ff       1.98   -40     high
tt_1v62              tt       1.62   27      nominal
tt_1v98              tt       1.98   27      nominal
sf_cold_1v62_rchigh  sf       1.62   -40     high
fs_hot_1v62_rclow    fs       1.62   85      low
===================  =======  =====  ======  =================

Running the crossings
---------------------

To run the benches sp, noise, startup, func, fixed, sp_lowgain,
startup_lowgain and noise_lowgain once at each crossing and print the
table, use::

    make crossings

To add the four sign-off corners (tt, ss_cold, ss_hot and ff_cold) to the
same table, run ``make crossings-locked`` and then ``make crossings-table``.
The table takes a sign-off corner in only when its runs are present.

Each run is one ``signoff sim`` of one bench at one corner, with
``--samples 0`` and one core. The mismatch row (S11 over mismatch) is
therefore not run at the crossings. Every run writes into its own folder
``build/signoff/crossings/CORNER/BENCH``, and its ``values.csv``,
``table.md``, printed log, exit status and commit are kept in
``build/crossings/CORNER/BENCH``. At most two simulations run at once. A
bench that misses a row exits non-zero, and the run is still kept so that
the table can report the miss.

Reading the table
-----------------

``tcl/crossings.tcl`` reads no configuration. It takes the limit and the
verdict of every row from the ``table.md`` that signoff wrote for each run,
and the values behind them from the run's ``values.csv``. Both files list
the rows in the same order, so each line of the table is paired with the
row of the same place and checked against it: unit, corner, worst, least,
greatest and the verdict must all agree with the values. The crossing names
and the sign-off corners come from the Makefile, which reads them from
``crossings/crossings.toml`` and ``CORNERS``.

Each figure is named after its bench and row, for example ``sp.s11``. A row
with both a least and a greatest value, such as the gain step, is judged as
two figures, one for each bound. Stretch rows are printed and judged
nowhere, which covers the S11 of the fixed-current copy and the typical
noise figure. The worst value is the greatest for a bound from above and the
least for a bound from below, and the margin is the distance to the limit,
positive where the row is met.

Note that ``signoff sim --corner`` holds every row at the corner that it is
given, so a row that the specification binds at tt alone (supply power and
the typical function row) is judged at every crossing as well. The power
row can therefore miss at a fast, hot crossing without a sign-off failure
behind it.

noise_lowgain has no row, so its ``table.md`` and ``values.csv`` are empty.
Its figures are read from the summary line that signoff prints for the run
(``sim.log``), and the table gives the least and greatest of each without a
verdict.

A missing run, a missing or empty file, a garbled line, a row that is
missing or not measured, a value that is not a finite number, or a table
that disagrees with its values stops the table with a message that names
the file. So does a run whose exit status does not match its rows, or a
bench whose rows or limits differ between corners. It is never read as a
pass or as zero. The tests in ``tests/crossings.test`` run under ``make
test-tcl``, and they need tcllib for its CSV reader.

Results
-------

The figures below come from ``make crossings-runs`` at the nine crossings
and at the four sign-off corners, run four at a time, and ``make
crossings-table``, all on commit dbb28d5 in a clean clone. lna_core is
drawn and extracted (``signoff extract`` on build/layout/lna_core.gds),
and input_match and tank are on the schematic. signoff's own files label
these runs "schematic netlists" because two of the three cells have no
layout. The tables are ``tcl/crossings.tcl``'s output as printed, one per
bench, with each row named as signoff names it (``bench.row``). An
asterisk marks a value that misses its row.

One row is missed at one crossing, and it is listed, not mended here:

=====================  ===================  ========  ========
Row                    Corner               Value     Limit
=====================  ===================  ========  ========
gain_switch_ns (func)  sf_cold_1v62_rchigh  113.8 ns  100 ns
=====================  ===================  ========  ========

The power row also reads as missed at ff_hot_1v62_rclow (12.36 mW) and at
ff_cold (12.25 mW). The specification binds it at tt alone (9.09 mW), and
``signoff run`` judges it there only, so these two are printed, not
missed.

===================  =======  ======  =======  ============  ========
Corner               sp.s11   sp.s21  sp.s12   sp.rollett_k  sp.delta
===================  =======  ======  =======  ============  ========
ss_cold_1v62_rclow   -34.531  14.323  -41.189  2.2133        0.9902
ss_hot_1v62_rclow    -29.288  14.571  -41.325  2.1364        0.99055
ff_hot_1v62_rchigh   -21.636  13.927  -36.162  2.072         0.99235
ff_hot_1v62_rclow    -25.932  14.106  -35.225  1.9383        0.99113
ff_cold_1v98_rchigh  -32.178  15.509  -39.467  1.4235        0.99195
tt_1v62              -24.969  15.006  -38.371  2.1934        0.9914
tt_1v98              -27.041  15.53   -39.022  1.9834        0.99134
sf_cold_1v62_rchigh  -22.086  14.24   -39.531  1.6189        0.99181
fs_hot_1v62_rclow    -32.017  14.623  -38.39   2.4337        0.99079
tt                   -26.08   15.285  -38.707  2.0786        0.99137
ss_cold              -23.812  13.98   -41.193  2.2117        0.99158
ss_hot               -25.853  14.27   -41.346  2.1466        0.99188
ff_cold              -25.57   15.225  -39.171  1.5332        0.99062
===================  =======  ======  =======  ============  ========

===================  ========  ================
Corner               noise.nf  noise.nf_typical
===================  ========  ================
ss_cold_1v62_rclow   1.9387    1.9387
ss_hot_1v62_rclow    2.7228    2.7228
ff_hot_1v62_rchigh   2.7563    2.7563
ff_hot_1v62_rclow    2.5769    2.5769
ff_cold_1v98_rchigh  1.7972    1.7972
tt_1v62              2.3867    2.3867
tt_1v98              2.306     2.306
sf_cold_1v62_rchigh  2.0159    2.0159
fs_hot_1v62_rclow    2.6427    2.6427
tt                   2.3434    2.3434
ss_cold              2.1109    2.1109
ss_hot               2.9447    2.9447
ff_cold              1.7013    1.7013
===================  ========  ================

===================  =====================  =============  ===================  ============================  ===================
Corner               startup.bias_settling  startup.power  startup.startup_off  startup.enable_settling_time  startup.enable_peak
===================  =====================  =============  ===================  ============================  ===================
ss_cold_1v62_rclow   1.1729e-05             7.2062         4.8557e-06           369.03                        1
ss_hot_1v62_rclow    1.8121e-05             9.8514         0.0037701            446.38                        1
ff_hot_1v62_rchigh   0.0073427              9.0312         0.076882             534.38                        1
ff_hot_1v62_rclow    7.4947e-06             12.362*        0.073838             348.87                        1
ff_cold_1v98_rchigh  0.0028405              8.9856         0.00022395           487.76                        1
tt_1v62              0.00031458             7.7368         0.00072292           454.16                        1
tt_1v98              0.00013008             10.53          0.0015503            404.13                        1
sf_cold_1v62_rchigh  0.0047207              5.425          3.6971e-06           533.12                        1
fs_hot_1v62_rclow    1.0538e-05             10.76          0.066985             382.36                        1
tt                   0.00017478             9.0929         0.0010544            420.55                        1
ss_cold              0.0061345              5.1856         4.8676e-06           564.9                         1
ss_hot               0.012863               7.1846         0.0039363            603.92                        1
ff_cold              2.6805e-06             12.245*        0.00018307           297.35                        1
===================  =====================  =============  ===================  ============================  ===================

===================  =====================  =============  ===================  =========================  =========================  =================
Corner               func.function_typical  func.function  func.gain_switch_ns  func.tone_gain_step (max)  func.tone_gain_step (min)  func.vcas_step_mv
===================  =====================  =============  ===================  =========================  =========================  =================
ss_cold_1v62_rclow   14.772                 14.772         55.631               11.967                     11.967                     2.1893
ss_hot_1v62_rclow    15.031                 15.031         46.601               11.984                     11.984                     2.1415
ff_hot_1v62_rchigh   13.45                  13.45          56.433               11.404                     11.404                     1.4212
ff_hot_1v62_rclow    14.43                  14.43          35.936               12.019                     12.019                     1.9684
ff_cold_1v98_rchigh  15.051                 15.051         61.367               11.737                     11.737                     1.6606
tt_1v62              15.039                 15.039         55.628               11.715                     11.715                     1.8809
tt_1v98              15.598                 15.598         53.99                11.769                     11.769                     2.2537
sf_cold_1v62_rchigh  13.763                 13.763         113.83*              11.617                     11.617                     1.9523
fs_hot_1v62_rclow    15.002                 15.002         38.803               11.999                     11.999                     1.925
tt                   15.335                 15.335         54.81                11.746                     11.746                     2.0783
ss_cold              13.425                 13.425         88.828               11.625                     11.625                     1.6752
ss_hot               13.72                  13.72          72.019               11.636                     11.636                     1.6125
ff_cold              15.676                 15.676         40.466               12.105                     12.105                     2.1799
===================  =====================  =============  ===================  =========================  =========================  =================

===================  ====================
Corner               fixed.fixed_bias_s11
===================  ====================
ss_cold_1v62_rclow   -33.981
ss_hot_1v62_rclow    -35.612
ff_hot_1v62_rchigh   -20.071
ff_hot_1v62_rclow    -20.442
ff_cold_1v98_rchigh  -26.795
tt_1v62              -22.891
tt_1v98              -24.472
sf_cold_1v62_rchigh  -20.686
fs_hot_1v62_rclow    -26.444
tt                   -23.672
ss_cold              -21.205
ss_hot               -23.781
ff_cold              -27.508
===================  ====================

===================  ==========================  ==========================  ===========================  ===========================  ====================  ========================
Corner               sp_lowgain.gain_step (max)  sp_lowgain.gain_step (min)  sp_lowgain.lowgain_s11_2400  sp_lowgain.lowgain_s11_2480  sp_lowgain.lowgain_k  sp_lowgain.lowgain_delta
===================  ==========================  ==========================  ===========================  ===========================  ====================  ========================
ss_cold_1v62_rclow   11.969                      11.969                      -23.386                      -27.311                      16.018                0.99017
ss_hot_1v62_rclow    11.988                      11.988                      -20.972                      -25.174                      15.947                0.99053
ff_hot_1v62_rchigh   11.394                      11.394                      -33.718                      -24.331                      18.083                0.99232
ff_hot_1v62_rclow    12.029                      12.029                      -22.436                      -32.92                       23.135                0.99108
ff_cold_1v98_rchigh  11.737                      11.737                      -26.213                      -34.745                      16.841                0.99193
tt_1v62              11.716                      11.716                      -30.599                      -27.158                      16.14                 0.99137
tt_1v98              11.77                       11.77                       -25.658                      -28.125                      16.132                0.99132
sf_cold_1v62_rchigh  11.612                      11.612                      -30.723                      -21.075                      11.894                0.99179
fs_hot_1v62_rclow    12.004                      12.004                      -21.276                      -25.645                      21.552                0.99076
tt                   11.746                      11.746                      -27.704                      -27.946                      16.112                0.99134
ss_cold              11.619                      11.619                      -34.774                      -21.781                      12.623                0.99156
ss_hot               11.635                      11.635                      -38.766                      -24.643                      12.772                0.99187
ff_cold              12.109                      12.109                      -17.9                        -23.464                      22.979                0.99059
===================  ==========================  ==========================  ===========================  ===========================  ====================  ========================

===================  =====================================  ===================================  ============================================
Corner               startup_lowgain.bias_settling_lowgain  startup_lowgain.enable_peak_lowgain  startup_lowgain.enable_settling_time_lowgain
===================  =====================================  ===================================  ============================================
ss_cold_1v62_rclow   1.4829e-06                             1                                    368.48
ss_hot_1v62_rclow    1.5067e-05                             1                                    446.38
ff_hot_1v62_rchigh   0.0072768                              1                                    533.87
ff_hot_1v62_rclow    3.8066e-06                             1                                    348.38
ff_cold_1v98_rchigh  0.0028265                              1                                    487.72
tt_1v62              0.00032671                             1                                    454.16
tt_1v98              0.00013029                             1                                    404.38
sf_cold_1v62_rchigh  0.0047174                              1                                    533.12
fs_hot_1v62_rclow    6.6515e-06                             1                                    382.16
tt                   0.00017797                             1                                    420.9
ss_cold              0.0061097                              1                                    565.05
ss_hot               0.012895                               1                                    604.16
ff_cold              6.9948e-06                             1                                    296.9
===================  =====================================  ===================================  ============================================

===================  =========================  ===================  ==============================  ========================  =========================  ===========================  ===================================  ========================
Corner               noise_lowgain.nf_freq_ghz  noise_lowgain.nf_db  noise_lowgain.nf_2440_freq_ghz  noise_lowgain.nf_2440_db  noise_lowgain.flicker_pct  noise_lowgain.nf_summary_db  noise_lowgain.nf_without_flicker_db  noise_lowgain.flicker_db
===================  =========================  ===================  ==============================  ========================  =========================  ===========================  ===================================  ========================
ss_cold_1v62_rclow   2.4                        5.6719               2.44                            5.7405                    12.558                     5.6719                       5.2548                               0.41703
ss_hot_1v62_rclow    2.4                        7.1783               2.44                            7.2551                    6.6966                     7.1783                       6.9366                               0.24174
ff_hot_1v62_rchigh   2.4                        7.3459               2.44                            7.4298                    10.451                     7.3459                       6.9589                               0.38701
ff_hot_1v62_rclow    2.4                        7.117                2.44                            7.1883                    12.557                     7.117                        6.6537                               0.46329
ff_cold_1v98_rchigh  2.4                        5.8882               2.44                            5.955                     21.736                     5.8882                       5.124                                0.76415
tt_1v62              2.4                        6.4946               2.44                            6.5716                    10.921                     6.4946                       6.1101                               0.3845
tt_1v98              2.4                        6.3581               2.44                            6.4311                    13.278                     6.3581                       5.8905                               0.46754
sf_cold_1v62_rchigh  2.4                        5.7869               2.44                            5.8648                    13.801                     5.7869                       5.3216                               0.46531
fs_hot_1v62_rclow    2.4                        7.0099               2.44                            7.0845                    9.2164                     7.0099                       6.6769                               0.33303
tt                   2.4                        6.4174               2.44                            6.4924                    12.095                     6.4174                       5.9918                               0.4256
ss_cold              2.4                        5.9731               2.44                            6.055                     10.709                     5.9731                       5.6108                               0.36224
ss_hot               2.4                        7.526                2.44                            7.6155                    5.9642                     7.526                        7.3074                               0.21865
ff_cold              2.4                        5.9157               2.44                            5.9695                    27.816                     5.9157                       4.9089                               1.0068
===================  =========================  ===================  ==============================  ========================  =========================  ===========================  ===================================  ========================

Worst over the nine crossings:

============================================  =====================  =========  ===================  =========  ================
Figure                                        Limit                  Worst      Corner               Margin     Verdict
============================================  =====================  =========  ===================  =========  ================
sp.s11                                        at most -10            -21.636    ff_hot_1v62_rchigh   11.636     met
sp.s21                                        at least 11            13.927     ff_hot_1v62_rchigh   2.9271     met
sp.s12                                        at most -25            -35.225    ff_hot_1v62_rclow    10.225     met
sp.rollett_k                                  at least 1             1.4235     ff_cold_1v98_rchigh  0.42349    met
sp.delta                                      at most 1              0.99235    ff_hot_1v62_rchigh   0.0076479  met
noise.nf                                      at most 4              2.7563     ff_hot_1v62_rchigh   1.2437     met
noise.nf_typical                              at most 3 (printed)    2.7563     ff_hot_1v62_rchigh   0.24372    printed only
startup.bias_settling                         at most 2              0.0073427  ff_hot_1v62_rchigh   1.9927     met
startup.power                                 at most 12             12.362     ff_hot_1v62_rclow    -0.3623    missed at 1 of 9
startup.startup_off                           at most 100            0.076882   ff_hot_1v62_rchigh   99.923     met
startup.enable_settling_time                  at most 1000           534.38     ff_hot_1v62_rchigh   465.62     met
startup.enable_peak                           at most 1.5            1          ss_cold_1v62_rclow   0.5        met
func.function_typical                         at least 11            13.45      ff_hot_1v62_rchigh   2.45       met
func.function                                 at least 11            13.45      ff_hot_1v62_rchigh   2.45       met
func.gain_switch_ns                           at most 100            113.83     sf_cold_1v62_rchigh  -13.827    missed at 1 of 9
func.tone_gain_step (max)                     at most 14             12.019     ff_hot_1v62_rclow    1.9809     met
func.tone_gain_step (min)                     at least 10            11.404     ff_hot_1v62_rchigh   1.404      met
func.vcas_step_mv                             at most 10             2.2537     tt_1v98              7.7463     met
fixed.fixed_bias_s11                          at most -10 (printed)  -20.071    ff_hot_1v62_rchigh   10.071     printed only
sp_lowgain.gain_step (max)                    at most 14             12.029     ff_hot_1v62_rclow    1.971      met
sp_lowgain.gain_step (min)                    at least 10            11.394     ff_hot_1v62_rchigh   1.394      met
sp_lowgain.lowgain_s11_2400                   at most -10            -20.972    ss_hot_1v62_rclow    10.972     met
sp_lowgain.lowgain_s11_2480                   at most -10            -21.075    sf_cold_1v62_rchigh  11.075     met
sp_lowgain.lowgain_k                          at least 1             11.894     sf_cold_1v62_rchigh  10.894     met
sp_lowgain.lowgain_delta                      at most 1              0.99232    ff_hot_1v62_rchigh   0.0076781  met
startup_lowgain.bias_settling_lowgain         at most 2              0.0072768  ff_hot_1v62_rchigh   1.9927     met
startup_lowgain.enable_peak_lowgain           at most 1.5            1          ss_cold_1v62_rclow   0.5        met
startup_lowgain.enable_settling_time_lowgain  at most 1000           533.87     ff_hot_1v62_rchigh   466.13     met
============================================  =====================  =========  ===================  =========  ================

Worst over all thirteen corners:

============================================  =====================  ========  ===================  =========  =================
Figure                                        Limit                  Worst     Corner               Margin     Verdict
============================================  =====================  ========  ===================  =========  =================
sp.s11                                        at most -10            -21.636   ff_hot_1v62_rchigh   11.636     met
sp.s21                                        at least 11            13.927    ff_hot_1v62_rchigh   2.9271     met
sp.s12                                        at most -25            -35.225   ff_hot_1v62_rclow    10.225     met
sp.rollett_k                                  at least 1             1.4235    ff_cold_1v98_rchigh  0.42349    met
sp.delta                                      at most 1              0.99235   ff_hot_1v62_rchigh   0.0076479  met
noise.nf                                      at most 4              2.9447    ss_hot               1.0553     met
noise.nf_typical                              at most 3 (printed)    2.9447    ss_hot               0.05529    printed only
startup.bias_settling                         at most 2              0.012863  ss_hot               1.9871     met
startup.power                                 at most 12             12.362    ff_hot_1v62_rclow    -0.3623    missed at 2 of 13
startup.startup_off                           at most 100            0.076882  ff_hot_1v62_rchigh   99.923     met
startup.enable_settling_time                  at most 1000           603.92    ss_hot               396.08     met
startup.enable_peak                           at most 1.5            1         ss_cold_1v62_rclow   0.5        met
func.function_typical                         at least 11            13.425    ss_cold              2.425      met
func.function                                 at least 11            13.425    ss_cold              2.425      met
func.gain_switch_ns                           at most 100            113.83    sf_cold_1v62_rchigh  -13.827    missed at 1 of 13
func.tone_gain_step (max)                     at most 14             12.105    ff_cold              1.895      met
func.tone_gain_step (min)                     at least 10            11.404    ff_hot_1v62_rchigh   1.404      met
func.vcas_step_mv                             at most 10             2.2537    tt_1v98              7.7463     met
fixed.fixed_bias_s11                          at most -10 (printed)  -20.071   ff_hot_1v62_rchigh   10.071     printed only
sp_lowgain.gain_step (max)                    at most 14             12.109    ff_cold              1.891      met
sp_lowgain.gain_step (min)                    at least 10            11.394    ff_hot_1v62_rchigh   1.394      met
sp_lowgain.lowgain_s11_2400                   at most -10            -17.9     ff_cold              7.8996     met
sp_lowgain.lowgain_s11_2480                   at most -10            -21.075   sf_cold_1v62_rchigh  11.075     met
sp_lowgain.lowgain_k                          at least 1             11.894    sf_cold_1v62_rchigh  10.894     met
sp_lowgain.lowgain_delta                      at most 1              0.99232   ff_hot_1v62_rchigh   0.0076781  met
startup_lowgain.bias_settling_lowgain         at most 2              0.012895  ss_hot               1.9871     met
startup_lowgain.enable_peak_lowgain           at most 1.5            1         ss_cold_1v62_rclow   0.5        met
startup_lowgain.enable_settling_time_lowgain  at most 1000           604.16    ss_hot               395.84     met
============================================  =====================  ========  ===================  =========  =================

Printed without a limit (noise_lowgain, which binds no row), over all thirteen corners:

===================================  =======  ==================  ========  ==================
Figure                               Least    Corner              Greatest  Corner
===================================  =======  ==================  ========  ==================
noise_lowgain.nf_freq_ghz            2.4      ss_cold_1v62_rclow  2.4       ss_cold_1v62_rclow
noise_lowgain.nf_db                  5.6719   ss_cold_1v62_rclow  7.526     ss_hot
noise_lowgain.nf_2440_freq_ghz       2.44     ss_cold_1v62_rclow  2.44      ss_cold_1v62_rclow
noise_lowgain.nf_2440_db             5.7405   ss_cold_1v62_rclow  7.6155    ss_hot
noise_lowgain.flicker_pct            5.9642   ss_hot              27.816    ff_cold
noise_lowgain.nf_summary_db          5.6719   ss_cold_1v62_rclow  7.526     ss_hot
noise_lowgain.nf_without_flicker_db  4.9089   ff_cold             7.3074    ss_hot
noise_lowgain.flicker_db             0.21865  ss_hot              1.0068    ff_cold
===================================  =======  ==================  ========  ==================

Notes on the results
--------------------

**Match.** Lg is set for the best worst S11 over both gain modes
(doc/failures.rst). The worst S11 in high gain over all thirteen corners is
-21.6 dB at ff_hot_1v62_rchigh, and in low gain -17.9 dB at 2.40 GHz at
ff_cold. The sp bench prints Re(Zin) between 46.9 and 53.5 ohm over the
thirteen corners and Im(Zin) between -5.0 and +8.3 ohm.

**Gain and step.** The least S21 over all thirteen corners is 13.93 dB at
ff_hot_1v62_rchigh and the least transient gain 13.43 dB at ss_cold. The
step lies between 11.39 and 12.11 dB at every corner, in the sp bench and
in the tone's gain at the end of each hold alike.

**Low-gain noise.** noise_lowgain binds no row. Its noise figure at
2.4 GHz spans 5.67 dB (ss_cold_1v62_rclow) to 7.53 dB (ss_hot) over the
thirteen corners. The kit's 1/f noise makes 6.0 % (ss_hot) to 27.8 %
(ff_cold) of F - 1 in low gain, 0.22 to 1.01 dB of the noise figure, from
the per-device noise summary that tcl/noise_share.tcl reads.

**Switching time.** The output settles within 0.5 dB of its final value in
at most 88.8 ns at the sign-off corners (ss_cold), but in 113.8 ns at
sf_cold_1v62_rchigh, both after LOWGAIN rises. A func run at ss_cold on the
schematic, with GB, GC and VCASR written out, shows the slow part: GC
charges through Mcp, which has about 0.2 V of overdrive there, so GC ramps
at about 70 uA while VCASR dips by only 0.17 V and the leg is not the limit.
This crossing was not probed the same way. A func run at this crossing on the schematic gave 106.9 ns with Mbp
and Mcp at 12 um / 0.35 um and 82.3 ns with 24 um / 0.35 um in four
fingers. That change needs the switches redrawn, and it is not made yet.

**Stability.** \|Delta\| has the thinnest margin, 0.99235 against 1 at
ff_hot_1v62_rchigh, in both modes. It peaks at 0.1 GHz at every corner,
where both ports reflect almost fully. The least K in high gain, 1.42 at
ff_cold_1v98_rchigh (1.28 before the third cascode and the new Lg), lies
near 10 GHz, and K in low gain is at least 11.9. The fall of K from the
schematic comes from the kit's body network per device, which extraction
places once per finger (doc/failures.rst).

**Supply power.** The power row binds at tt only. Where the resistors are
low the loop draws more current, and the VCASR leg adds about 0.2 mA, so the
highest crossing figure is 12.36 mW at ff_hot_1v62_rclow at 1.62 V
(11.95 mW before the gain step). At ff_cold it is 12.25 mW.

**Fixed-current copy.** The copy places the same pair wiring as the drawn
core (its coupling capacitances, taken from the extraction with GB on VCAS
and GC on VSS) and the same gate resistance. Over the thirteen corners its
Re(Zin) spans 43.1 to 58.3 ohm against 46.9 to 53.5 ohm for the design, and
its Im(Zin) -1.3 to +10.0 ohm against -5.0 to +8.3 ohm. Its supply current
stays within 4.61 to 5.00 mA, while the design's spans 3.20 to 7.63 mA,
because the loop sets gm(M1) from 1/Rset. The worst S11 of both lies at
ff_hot_1v62_rchigh, -20.1 dB for the copy against -21.6 dB for the design.
The figures of Re(Zin), Im(Zin) and the current are read from each run's
log (``rezin_ohm``, ``imzin_ohm`` and ``idd_ma`` of the sp and fixed
benches), which the table above does not carry.
