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

To run every bench (sp, noise, startup, func and fixed) once at each
crossing and print the table, use::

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

``tcl/crossings.tcl`` reads the limits from the configuration and the files
that it includes, so each limit is the specification's as locked, plus the
project's own rows (the start-up gate). A row bound to named corners binds
only there, so supply power is judged at tt alone and is printed at every
other corner. Stretch rows are printed and judged nowhere, which covers the
S11 of the fixed-current copy. The worst value is the greatest for a row
with a maximum and the least for a row with a minimum. The margin is the
distance to the limit, positive where the row is met.

A missing run, a missing figure, or a value that is not a finite number
stops the table with a message that names the file and line. It is never
read as a pass or as zero. The tests in ``tests/crossings.test`` run under
``make test-tcl``.

Results
-------

The figures below come from ``make crossings-locked`` followed by
``make crossings`` on commit 80852e5, with lna_core drawn and extracted
(``signoff extract`` on build/layout/lna_core.gds) and input_match and tank
on the schematic. signoff's own files label these runs "schematic" because
two of the three cells have no layout. Every row is met at every crossing.
No miss is listed.

Every figure at every corner (S11, S21, S12 at 2.4 GHz; K and \|Delta\|
over 0.1 to 10 GHz):

===================  =========  =========  =========  ========  ============  ===========  ==================  ================  ============  ============  =======================  =================  ==================
Corner               sp.s11_db  sp.s21_db  sp.s12_db  sp.k_min  sp.delta_max  noise.nf_db  startup.settle_pct  startup.power_mw  func.gain_db  fixed.s11_db  startup.startup_gate_mv  startup.settle_ns  startup.peak_ratio
===================  =========  =========  =========  ========  ============  ===========  ==================  ================  ============  ============  =======================  =================  ==================
tt                   -30.331    15.565     -37.347    1.6434    0.9914        2.27         0.058027            8.7623            15.259        -33.755       0.10127                  415.37             1.0006
ss_cold              -34.452    13.284     -40.768    1.6786    0.9916        2.0287       0.032279            4.9969            12.545        -22.195       0.053165                 554.45             1.0337
ss_hot               -28.433    13.552     -40.939    1.6306    0.99189       2.8429       0.0146              6.9235            12.821        -27.24        0.0058425                595.52             1.0001
ff_cold              -22.243    16.283     -36.797    1.3447    0.99069       1.6526       0.024761            11.819            16.536        -22.759       0.75493                  295.61             1.0006
ss_cold_1v62_rclow   -29.571    15.5       -38.747    1.7504    0.99027       1.8736       0.037516            6.9395            15.719        -29.003       0.049128                 361.1              1.0005
ss_hot_1v62_rclow    -25.503    15.744     -38.878    1.6952    0.9906        2.6413       0.0087538           9.4967            15.97         -29.322       0.0063266                428.18             1.0001
ff_hot_1v62_rchigh   -31.477    13.308     -35.984    1.6574    0.99236       2.6746       0.013831            8.7228            12.667        -31.225       0.081584                 526.07             1.0001
ff_hot_1v62_rclow    -28.897    15.005     -33.49     1.6182    0.99118       2.5077       0.018196            11.945            15.125        -21.843       0.075293                 340.24             1.0002
ff_cold_1v98_rchigh  -27.635    14.826     -38.925    1.2643    0.99197       1.7411       0.036454            8.6785            14.161        -26.031       0.31008                  484.89             1.0004
tt_1v62              -31.555    15.271     -37.073    1.7191    0.99143       2.3108       0.016867            7.4564            14.952        -32.07        0.045805                 446.73             1.0002
tt_1v98              -28.839    15.825     -37.604    1.5815    0.99137       2.2347       0.017373            10.147            15.533        -35.229       0.017942                 401.26             1.0002
sf_cold_1v62_rchigh  -34.829    13.631     -39.1      1.3249    0.99184       1.947        0.073288            5.2315            12.943        -24.251       0.11428                  527.95             1.0009
fs_hot_1v62_rclow    -31.712    15.628     -36.342    1.9479    0.99083       2.5631       0.025343            10.383            15.762        -31.929       0.067548                 377.84             1.0004
===================  =========  =========  =========  ========  ============  ===========  ==================  ================  ============  ============  =======================  =================  ==================

Worst over the nine crossings:

=======================  =====================  ========  ===================  =========  ============
Figure                   Limit                  Worst     Corner               Margin     Verdict
=======================  =====================  ========  ===================  =========  ============
sp.s11_db                at most -10            -25.503   ss_hot_1v62_rclow    15.503     met
sp.s21_db                at least 11            13.308    ff_hot_1v62_rchigh   2.3082     met
sp.s12_db                at most -25            -33.49    ff_hot_1v62_rclow    8.4896     met
sp.k_min                 at least 1             1.2643    ff_cold_1v98_rchigh  0.26431    met
sp.delta_max             at most 1              0.99236   ff_hot_1v62_rchigh   0.0076408  met
noise.nf_db              at most 4.0            2.6746    ff_hot_1v62_rchigh   1.3254     met
startup.settle_pct       at most 2              0.073288  sf_cold_1v62_rchigh  1.9267     met
startup.power_mw         at most 12 (tt only)   11.945    ff_hot_1v62_rclow    0.0546     printed only
func.gain_db             at least 11            12.667    ff_hot_1v62_rchigh   1.6674     met
fixed.s11_db             at most -10 (printed)  -21.843   ff_hot_1v62_rclow    11.843     printed only
startup.startup_gate_mv  at most 100            0.31008   ff_cold_1v98_rchigh  99.69      met
startup.settle_ns        at most 1000           527.95    sf_cold_1v62_rchigh  472.05     met
startup.peak_ratio       at most 1.5            1.0009    sf_cold_1v62_rchigh  0.49914    met
=======================  =====================  ========  ===================  =========  ============

Worst over all thirteen corners:

=======================  =====================  ========  ===================  =========  ============
Figure                   Limit                  Worst     Corner               Margin     Verdict
=======================  =====================  ========  ===================  =========  ============
sp.s11_db                at most -10            -22.243   ff_cold              12.243     met
sp.s21_db                at least 11            13.284    ss_cold              2.2841     met
sp.s12_db                at most -25            -33.49    ff_hot_1v62_rclow    8.4896     met
sp.k_min                 at least 1             1.2643    ff_cold_1v98_rchigh  0.26431    met
sp.delta_max             at most 1              0.99236   ff_hot_1v62_rchigh   0.0076408  met
noise.nf_db              at most 4.0            2.8429    ss_hot               1.1571     met
startup.settle_pct       at most 2              0.073288  sf_cold_1v62_rchigh  1.9267     met
startup.power_mw         at most 12 (tt only)   8.7623    tt                   3.2377     met
func.gain_db             at least 11            12.545    ss_cold              1.5453     met
fixed.s11_db             at most -10 (printed)  -21.843   ff_hot_1v62_rclow    11.843     printed only
startup.startup_gate_mv  at most 100            0.75493   ff_cold              99.245     met
startup.settle_ns        at most 1000           595.52    ss_hot               404.48     met
startup.peak_ratio       at most 1.5            1.0337    ss_cold              0.46631    met
=======================  =====================  ========  ===================  =========  ============


Notes on the results
--------------------

**Match.** The worst S11 of the crossings is -25.5 dB at
ss_hot_1v62_rclow, and the sign-off corner ff_cold stays the worst of all
thirteen at -22.2 dB. The sp bench prints Re(Zin) between 46.8 and
53.7 ohm over the thirteen corners and Im(Zin) between -7.3 and +1.8 ohm.
ff_cold has both the lowest Re(Zin) and the most negative Im(Zin).

**Gain.** The least S21 (13.31 dB) and the least transient gain
(12.67 dB) of the crossings are both at ff_hot_1v62_rchigh. Every corner
with high resistors and MIM capacitance has S21 between 13.28 and
14.83 dB, and every corner with low ones between 15.00 and 16.28 dB. A
larger Rset lowers gm and the larger MIM capacitance tunes the tank lower,
and these runs do not separate the two.

**Stability.** \|Delta\| has the thinnest margin, 0.99236 against 1 at
ff_hot_1v62_rchigh. It peaks at 0.1 GHz at every corner, where both ports
reflect almost fully, and moves by only 0.002 over all thirteen corners.
The least K, 1.26 at ff_cold_1v98_rchigh, is near 10 GHz, the top of
the range. There K depends on the drawn coupling between the cascode node
and the drain (19.5 fF): an earlier layout with 55 fF gave K below 0 at
tt (doc/failures.rst).

**Supply power.** The power row binds at tt only. Where the resistors are
low the loop draws more current, and the highest crossing figure is
11.9 mW (7.37 mA) at ff_hot_1v62_rclow at 1.62 V.

**Fixed-current copy.** The copy places the same pair wiring as the drawn
core (its coupling capacitances, taken from the extraction) and the same
gate resistance. Over the thirteen corners its Re(Zin) spans 42.6 to
58.0 ohm against 46.8 to 53.7 ohm for the design, and its worst S11 is
-21.8 dB against -22.2 dB. Its supply current stays within 4.61 to
4.99 mA, while the design's spans 3.08 to 7.37 mA, because the loop sets
gm(M1) from 1/Rset. The loop therefore narrows the real part of the match
to less than half the fixed copy's range, and gains 0.4 dB on the worst
S11, where the resonance moving sets most of the remaining error.
