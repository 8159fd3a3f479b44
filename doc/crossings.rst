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
and at the four sign-off corners, run five at a time, and ``make
crossings-table``, on commits e747bc8 to 3667dda. Those commits hold the
same circuits and benches. Between them only documents, the tt model
parameters and the func bench's post step changed, and the post step change
(two rows at one printed time are taken) was made because the first func
run at ss_cold_1v62_rclow stopped on such a pair, after which that run was
repeated. lna_core is drawn and extracted (``signoff extract`` on
build/layout/lna_core.gds), and input_match and tank are on the schematic.
signoff's own files label these runs "schematic" because two of the three
cells have no layout. A row with both a least and a greatest value, such as
the gain step, is judged as two figures, one for each bound.

One row is missed at one crossing, and it is listed, not mended:

=====================  ===================  ========  ========
Row                    Corner               Value     Limit
=====================  ===================  ========  ========
gain_switch_ns (func)  sf_cold_1v62_rchigh  113.8 ns  100 ns
=====================  ===================  ========  ========

High gain at every corner (S11, S21, S12 and NF at 2.4 GHz; K and \|Delta\|
over 0.1 to 10 GHz; the transient gain of a -30 dBm tone):

===================  =========  =========  =========  ========  ============  ===========  ============  ============
Corner               sp.s11_db  sp.s21_db  sp.s12_db  sp.k_min  sp.delta_max  noise.nf_db  func.gain_db  fixed.s11_db
===================  =========  =========  =========  ========  ============  ===========  ============  ============
tt                   -26.08     15.285     -38.707    2.0786    0.99137       2.3434       15.335        -23.672
ss_cold              -23.812    13.98      -41.193    2.2117    0.99158       2.1109       13.425        -21.205
ss_hot               -25.853    14.27      -41.346    2.1466    0.99188       2.9447       13.72         -23.781
ff_cold              -25.57     15.225     -39.171    1.5332    0.99062       1.7013       15.676        -27.508
ss_cold_1v62_rclow   -34.531    14.323     -41.189    2.2133    0.9902        1.9387       14.772        -33.981
ss_hot_1v62_rclow    -29.288    14.571     -41.325    2.1364    0.99055       2.7228       15.031        -35.612
ff_hot_1v62_rchigh   -21.636    13.927     -36.162    2.072     0.99235       2.7563       13.45         -20.071
ff_hot_1v62_rclow    -25.932    14.106     -35.225    1.9383    0.99113       2.5769       14.43         -20.442
ff_cold_1v98_rchigh  -32.178    15.509     -39.467    1.4235    0.99195       1.7972       15.051        -26.795
tt_1v62              -24.969    15.006     -38.371    2.1934    0.9914        2.3867       15.039        -22.891
tt_1v98              -27.041    15.53      -39.022    1.9834    0.99134       2.306        15.598        -24.472
sf_cold_1v62_rchigh  -22.086    14.24      -39.531    1.6189    0.99181       2.0159       13.763        -20.686
fs_hot_1v62_rclow    -32.017    14.623     -38.39     2.4337    0.99079       2.6427       15.002        -26.444
===================  =========  =========  =========  ========  ============  ===========  ============  ============

Start-up and enable in high gain:

===================  ==================  ================  =======================  =================  ==================
Corner               startup.settle_pct  startup.power_mw  startup.startup_gate_mv  startup.settle_ns  startup.peak_ratio
===================  ==================  ================  =======================  =================  ==================
tt                   0.00017478          9.0929            0.0010544                420.55             1
ss_cold              0.0061345           5.1856            4.8676e-06               564.9              1
ss_hot               0.012863            7.1846            0.0039363                603.92             1
ff_cold              2.6805e-06          12.245            0.00018307               297.35             1
ss_cold_1v62_rclow   1.1729e-05          7.2062            4.8557e-06               369.03             1
ss_hot_1v62_rclow    1.8121e-05          9.8514            0.0037701                446.38             1
ff_hot_1v62_rchigh   0.0073427           9.0312            0.076882                 534.38             1
ff_hot_1v62_rclow    7.4947e-06          12.362            0.073838                 348.87             1
ff_cold_1v98_rchigh  0.0028405           8.9856            0.00022395               487.76             1
tt_1v62              0.00031458          7.7368            0.00072292               454.16             1
tt_1v98              0.00013008          10.53             0.0015503                404.13             1
sf_cold_1v62_rchigh  0.0047207           5.425             3.6971e-06               533.12             1
fs_hot_1v62_rclow    1.0538e-05          10.76             0.066985                 382.36             1
===================  ==================  ================  =======================  =================  ==================

Low gain at every corner (step and S11 from sp_lowgain; switching time,
step of the tone's gain and VCAS movement from func):

===================  =============================  ======================  ======================  ================  ====================  ===================  =======================  =================
Corner               sp_lowgain.gain_step_db        sp_lowgain.s11_2400_db  sp_lowgain.s11_2480_db  sp_lowgain.k_min  sp_lowgain.delta_max  func.gain_switch_ns  func.tone_step_db        func.vcas_step_mv
===================  =============================  ======================  ======================  ================  ====================  ===================  =======================  =================
tt                   11.746                         -27.704                 -27.946                 16.112            0.99134               54.81                11.746                   2.0783
ss_cold              11.619                         -34.774                 -21.781                 12.623            0.99156               88.828               11.625                   1.6752
ss_hot               11.635                         -38.766                 -24.643                 12.772            0.99187               72.019               11.636                   1.6125
ff_cold              12.109                         -17.9                   -23.464                 22.979            0.99059               40.466               12.105                   2.1799
ss_cold_1v62_rclow   11.969                         -23.386                 -27.311                 16.018            0.99017               55.631               11.967                   2.1893
ss_hot_1v62_rclow    11.988                         -20.972                 -25.174                 15.947            0.99053               46.601               11.984                   2.1415
ff_hot_1v62_rchigh   11.394                         -33.718                 -24.331                 18.083            0.99232               56.433               11.404                   1.4212
ff_hot_1v62_rclow    12.029                         -22.436                 -32.92                  23.135            0.99108               35.936               12.019                   1.9684
ff_cold_1v98_rchigh  11.737                         -26.213                 -34.745                 16.841            0.99193               61.367               11.737                   1.6606
tt_1v62              11.716                         -30.599                 -27.158                 16.14             0.99137               55.628               11.715                   1.8809
tt_1v98              11.77                          -25.658                 -28.125                 16.132            0.99132               53.99                11.769                   2.2537
sf_cold_1v62_rchigh  11.612                         -30.723                 -21.075                 11.894            0.99179               113.83*              11.617                   1.9523
fs_hot_1v62_rclow    12.004                         -21.276                 -25.645                 21.552            0.99076               38.803               11.999                   1.925
===================  =============================  ======================  ======================  ================  ====================  ===================  =======================  =================

Start-up and enable in low gain:

===================  ==========================  ==========================  =========================
Corner               startup_lowgain.settle_pct  startup_lowgain.peak_ratio  startup_lowgain.settle_ns
===================  ==========================  ==========================  =========================
tt                   0.00017797                  1                           420.9
ss_cold              0.0061097                   1                           565.05
ss_hot               0.012895                    1                           604.16
ff_cold              6.9948e-06                  1                           296.9
ss_cold_1v62_rclow   1.4829e-06                  1                           368.48
ss_hot_1v62_rclow    1.5067e-05                  1                           446.38
ff_hot_1v62_rchigh   0.0072768                   1                           533.87
ff_hot_1v62_rclow    3.8066e-06                  1                           348.38
ff_cold_1v98_rchigh  0.0028265                   1                           487.72
tt_1v62              0.00032671                  1                           454.16
tt_1v98              0.00013029                  1                           404.38
sf_cold_1v62_rchigh  0.0047174                   1                           533.12
fs_hot_1v62_rclow    6.6515e-06                  1                           382.16
===================  ==========================  ==========================  =========================

Worst over the nine crossings:

=============================  =====================  =========  ===================  =========  ================
Figure                         Limit                  Worst      Corner               Margin     Verdict
=============================  =====================  =========  ===================  =========  ================
sp.s11_db                      at most -10            -21.636    ff_hot_1v62_rchigh   11.636     met
sp.s21_db                      at least 11            13.927     ff_hot_1v62_rchigh   2.9271     met
sp.s12_db                      at most -25            -35.225    ff_hot_1v62_rclow    10.225     met
sp.k_min                       at least 1             1.4235     ff_cold_1v98_rchigh  0.42349    met
sp.delta_max                   at most 1              0.99235    ff_hot_1v62_rchigh   0.0076479  met
noise.nf_db                    at most 4.0            2.7563     ff_hot_1v62_rchigh   1.2437     met
startup.settle_pct             at most 2              0.0073427  ff_hot_1v62_rchigh   1.9927     met
startup.power_mw               at most 12 (tt only)   12.362     ff_hot_1v62_rclow    -0.3623    printed only
func.gain_db                   at least 11            13.45      ff_hot_1v62_rchigh   2.45       met
fixed.s11_db                   at most -10 (printed)  -20.071    ff_hot_1v62_rchigh   10.071     printed only
startup.startup_gate_mv        at most 100            0.076882   ff_hot_1v62_rchigh   99.923     met
startup.settle_ns              at most 1000           534.38     ff_hot_1v62_rchigh   465.62     met
startup.peak_ratio             at most 1.5            1          ss_cold_1v62_rclow   0.5        met
sp_lowgain.gain_step_db (max)  at most 14             12.029     ff_hot_1v62_rclow    1.971      met
sp_lowgain.gain_step_db (min)  at least 10            11.394     ff_hot_1v62_rchigh   1.394      met
sp_lowgain.s11_2400_db         at most -10            -20.972    ss_hot_1v62_rclow    10.972     met
sp_lowgain.s11_2480_db         at most -10            -21.075    sf_cold_1v62_rchigh  11.075     met
sp_lowgain.k_min               at least 1             11.894     sf_cold_1v62_rchigh  10.894     met
sp_lowgain.delta_max           at most 1              0.99232    ff_hot_1v62_rchigh   0.0076781  met
func.gain_switch_ns            at most 100            113.83     sf_cold_1v62_rchigh  -13.827    missed at 1 of 9
func.tone_step_db (max)        at most 14             12.019     ff_hot_1v62_rclow    1.9809     met
func.tone_step_db (min)        at least 10            11.404     ff_hot_1v62_rchigh   1.404      met
func.vcas_step_mv              at most 10             2.2537     tt_1v98              7.7463     met
startup_lowgain.settle_pct     at most 2              0.0072768  ff_hot_1v62_rchigh   1.9927     met
startup_lowgain.peak_ratio     at most 1.5            1          ss_cold_1v62_rclow   0.5        met
startup_lowgain.settle_ns      at most 1000           533.87     ff_hot_1v62_rchigh   466.13     met
=============================  =====================  =========  ===================  =========  ================

Worst over all thirteen corners:

=============================  =====================  ========  ===================  =========  =================
Figure                         Limit                  Worst     Corner               Margin     Verdict
=============================  =====================  ========  ===================  =========  =================
sp.s11_db                      at most -10            -21.636   ff_hot_1v62_rchigh   11.636     met
sp.s21_db                      at least 11            13.927    ff_hot_1v62_rchigh   2.9271     met
sp.s12_db                      at most -25            -35.225   ff_hot_1v62_rclow    10.225     met
sp.k_min                       at least 1             1.4235    ff_cold_1v98_rchigh  0.42349    met
sp.delta_max                   at most 1              0.99235   ff_hot_1v62_rchigh   0.0076479  met
noise.nf_db                    at most 4.0            2.9447    ss_hot               1.0553     met
startup.settle_pct             at most 2              0.012863  ss_hot               1.9871     met
startup.power_mw               at most 12 (tt only)   9.0929    tt                   2.9071     met
func.gain_db                   at least 11            13.425    ss_cold              2.425      met
fixed.s11_db                   at most -10 (printed)  -20.071   ff_hot_1v62_rchigh   10.071     printed only
startup.startup_gate_mv        at most 100            0.076882  ff_hot_1v62_rchigh   99.923     met
startup.settle_ns              at most 1000           603.92    ss_hot               396.08     met
startup.peak_ratio             at most 1.5            1         tt                   0.5        met
sp_lowgain.gain_step_db (max)  at most 14             12.109    ff_cold              1.891      met
sp_lowgain.gain_step_db (min)  at least 10            11.394    ff_hot_1v62_rchigh   1.394      met
sp_lowgain.s11_2400_db         at most -10            -17.9     ff_cold              7.8996     met
sp_lowgain.s11_2480_db         at most -10            -21.075   sf_cold_1v62_rchigh  11.075     met
sp_lowgain.k_min               at least 1             11.894    sf_cold_1v62_rchigh  10.894     met
sp_lowgain.delta_max           at most 1              0.99232   ff_hot_1v62_rchigh   0.0076781  met
func.gain_switch_ns            at most 100            113.83    sf_cold_1v62_rchigh  -13.827    missed at 1 of 13
func.tone_step_db (max)        at most 14             12.105    ff_cold              1.895      met
func.tone_step_db (min)        at least 10            11.404    ff_hot_1v62_rchigh   1.404      met
func.vcas_step_mv              at most 10             2.2537    tt_1v98              7.7463     met
startup_lowgain.settle_pct     at most 2              0.012895  ss_hot               1.9871     met
startup_lowgain.peak_ratio     at most 1.5            1         tt                   0.5        met
startup_lowgain.settle_ns      at most 1000           604.16    ss_hot               395.84     met
=============================  =====================  ========  ===================  =========  =================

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
