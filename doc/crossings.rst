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

The figures below come from ``make crossings`` on commit 091af84 (the nine
crossings) and ``make crossings-locked`` on commit f2562e6 (the four
sign-off corners), with lna_core drawn and extracted (``signoff extract`` on
build/layout/lna_core.gds) and input_match and tank on the schematic. The
two commits hold the same circuits and benches, since f2562e6 adds only
documents, the datasheet script and make targets, and the tree of the
first run differed from 091af84 only in those files. signoff's own files
label these runs "schematic" because two of the three cells have no
layout. Every row is met at every crossing. No miss is listed.

Every figure at every corner (S11, S21, S12 at 2.4 GHz; K and \|Delta\|
over 0.1 to 10 GHz):

===================  =========  =========  =========  ========  ============  ===========  ==================  ================  ============  ============  =======================  =================  ==================
Corner               sp.s11_db  sp.s21_db  sp.s12_db  sp.k_min  sp.delta_max  noise.nf_db  startup.settle_pct  startup.power_mw  func.gain_db  fixed.s11_db  startup.startup_gate_mv  startup.settle_ns  startup.peak_ratio
===================  =========  =========  =========  ========  ============  ===========  ==================  ================  ============  ============  =======================  =================  ==================
tt                   -27.815    15.281     -37.635    1.658     0.99144       2.2514       0.0001747           8.7627            15.384        -28.302       0.0010544                416.43             1
ss_cold              -32.53     14.138     -39.916    1.7017    0.99166       2.0123       0.0052572           4.9968            13.636        -23.261       4.8676e-06               554.82             1.0508
ss_hot               -26.538    14.414     -40.079    1.6548    0.99194       2.8252       0.011359            6.9236            13.917        -26.39        0.0039363                594.38             1
ff_cold              -16.685    15.026     -38.06     1.3587    0.99072       1.6351       4.4779e-06          11.819            15.503        -17.29        0.00018307               300.15             1
ss_cold_1v62_rclow   -21.2      14.249     -40        1.7696    0.99031       1.8578       7.2513e-06          6.9399            14.726        -20.724       4.8557e-06               379.13             1.0025
ss_hot_1v62_rclow    -19.702    14.487     -40.138    1.7152    0.99063       2.6236       1.819e-05           9.4969            14.975        -20.73        0.0037701                430.13             1
ff_hot_1v62_rchigh   -39.238    14.052     -35.248    1.6657    0.99242       2.6534       0.0069366           8.7236            13.627        -31.287       0.076882                 530.38             1
ff_hot_1v62_rclow    -21.513    14.008     -34.497    1.6245    0.99122       2.4868       1.1092e-05          11.947            14.374        -18.849       0.073838                 346                1
ff_cold_1v98_rchigh  -23.966    15.517     -38.238    1.2846    0.99202       1.7233       0.0027764           8.6791            15.115        -24.363       0.00022395               487.12             1
tt_1v62              -29.502    15.021     -37.327    1.7331    0.99147       2.2925       0.00031495          7.4567            15.107        -29.725       0.00072292               451.79             1
tt_1v98              -26.211    15.51      -37.923    1.5966    0.99142       2.2159       0.00011383          10.148            15.628        -27.132       0.0015503                398.16             1
sf_cold_1v62_rchigh  -34.042    14.362     -38.372    1.3462    0.9919        1.9297       0.0048642           5.2317            13.939        -28.729       3.6971e-06               536.13             1
fs_hot_1v62_rclow    -22.327    14.551     -37.423    1.9634    0.99087       2.5437       1.4354e-05          10.384            14.965        -22.291       0.066985                 382.48             1
===================  =========  =========  =========  ========  ============  ===========  ==================  ================  ============  ============  =======================  =================  ==================

Worst over the nine crossings:

=======================  =====================  =========  ===================  ========  ============
Figure                   Limit                  Worst      Corner               Margin    Verdict
=======================  =====================  =========  ===================  ========  ============
sp.s11_db                at most -10            -19.702    ss_hot_1v62_rclow    9.7023    met
sp.s21_db                at least 11            14.008     ff_hot_1v62_rclow    3.0084    met
sp.s12_db                at most -25            -34.497    ff_hot_1v62_rclow    9.4973    met
sp.k_min                 at least 1             1.2846     ff_cold_1v98_rchigh  0.28464   met
sp.delta_max             at most 1              0.99242    ff_hot_1v62_rchigh   0.007584  met
noise.nf_db              at most 4.0            2.6534     ff_hot_1v62_rchigh   1.3466    met
startup.settle_pct       at most 2              0.0069366  ff_hot_1v62_rchigh   1.9931    met
startup.power_mw         at most 12 (tt only)   11.947     ff_hot_1v62_rclow    0.0535    printed only
func.gain_db             at least 11            13.627     ff_hot_1v62_rchigh   2.6267    met
fixed.s11_db             at most -10 (printed)  -18.849    ff_hot_1v62_rclow    8.8494    printed only
startup.startup_gate_mv  at most 100            0.076882   ff_hot_1v62_rchigh   99.923    met
startup.settle_ns        at most 1000           536.13     sf_cold_1v62_rchigh  463.87    met
startup.peak_ratio       at most 1.5            1.0025     ss_cold_1v62_rclow   0.49754   met
=======================  =====================  =========  ===================  ========  ============

Worst over all thirteen corners:

=======================  =====================  ========  ===================  ========  ============
Figure                   Limit                  Worst     Corner               Margin    Verdict
=======================  =====================  ========  ===================  ========  ============
sp.s11_db                at most -10            -16.685   ff_cold              6.685     met
sp.s21_db                at least 11            14.008    ff_hot_1v62_rclow    3.0084    met
sp.s12_db                at most -25            -34.497   ff_hot_1v62_rclow    9.4973    met
sp.k_min                 at least 1             1.2846    ff_cold_1v98_rchigh  0.28464   met
sp.delta_max             at most 1              0.99242   ff_hot_1v62_rchigh   0.007584  met
noise.nf_db              at most 4.0            2.8252    ss_hot               1.1748    met
startup.settle_pct       at most 2              0.011359  ss_hot               1.9886    met
startup.power_mw         at most 12 (tt only)   8.7627    tt                   3.2373    met
func.gain_db             at least 11            13.627    ff_hot_1v62_rchigh   2.6267    met
fixed.s11_db             at most -10 (printed)  -17.29    ff_cold              7.2904    printed only
startup.startup_gate_mv  at most 100            0.076882  ff_hot_1v62_rchigh   99.923    met
startup.settle_ns        at most 1000           594.38    ss_hot               405.62    met
startup.peak_ratio       at most 1.5            1.0508    ss_cold              0.44923   met
=======================  =====================  ========  ===================  ========  ============


Notes on the results
--------------------

**Match.** Lg and Ld were retuned on the extracted core so that the band
is centred at tt (doc/failures.rst), and that moves the fast corners'
resonance above the band. The worst S11 over all thirteen corners is
therefore -16.7 dB at ff_cold, where Im(Zin) is -13.6 ohm, and the worst
crossing is -19.7 dB at ss_hot_1v62_rclow. The sp bench prints Re(Zin)
between 44.1 and 51.4 ohm over the thirteen corners and Im(Zin) between
-13.6 and -0.2 ohm.

**Gain.** The least S21 over the crossings is 14.01 dB at
ff_hot_1v62_rclow and the least transient gain 13.63 dB at
ff_hot_1v62_rchigh. Over all thirteen corners S21 at 2.4 GHz stays
between 14.01 and 15.52 dB, narrower than before the retune (13.28 to
16.28 dB), because the slow corners' tank now sits nearer 2.4 GHz.

**Stability.** \|Delta\| has the thinnest margin, 0.99242 against 1 at
ff_hot_1v62_rchigh. It peaks at 0.1 GHz at every corner, where both ports
reflect almost fully, and moves by only 0.002 over all thirteen corners.
The least K, 1.28 at ff_cold_1v98_rchigh, is near 10 GHz, the top of the
range. The fall of K from the schematic comes from the kit's body network
per device, which extraction places once per finger (doc/failures.rst).

**Supply power.** The power row binds at tt only. Where the resistors are
low the loop draws more current, and the highest crossing figure is
11.9 mW (7.37 mA) at ff_hot_1v62_rclow at 1.62 V.

**Fixed-current copy.** The copy places the same pair wiring as the drawn
core (its coupling capacitances, taken from the extraction) and the same
gate resistance. Over the thirteen corners its Re(Zin) spans 40.7 to
55.4 ohm against 44.1 to 51.4 ohm for the design, and its Im(Zin) -11.5 to
+0.4 ohm against -13.6 to -0.2 ohm. Its supply current stays within 4.61
to 4.99 mA, while the design's spans 3.08 to 7.37 mA, because the loop sets
gm(M1) from 1/Rset. The loop halves the spread of the real part of the
match. The worst S11 of both lies at ff_cold and is set by the resonance,
not by the real part, and there the fixed copy reads -17.3 dB against
-16.7 dB for the design. The figures of Re(Zin), Im(Zin) and the current
are read from each run's log (``rezin_ohm``, ``imzin_ohm`` and ``idd_ma``
of the sp and fixed benches), which the table above does not carry.
