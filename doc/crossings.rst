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
``make crossings`` on commit 5bb13b5, on the schematic (the core is not
drawn yet, so its estimated wire loads are in place). Every row is met at
every crossing. No miss is listed.

S-parameters at 2.4 GHz, with K and \|Delta\| over 0.1 to 10 GHz:

===================  =======  ======  =======  ======  ===============  ============
Corner               S11/dB   S21/dB  S12/dB   K min   \|Delta\| max    Fixed S11/dB
===================  =======  ======  =======  ======  ===============  ============
tt                   -22.463  15.848  -37.911  4.0525  0.99135          -31.091
ss_cold              -22.79   13.806  -41.262  6.0085  0.99158          -21.044
ss_hot               -20.138  14.054  -41.467  6.0036  0.99186          -24.156
ff_cold              -16.915  16.274  -37.64   2.8286  0.99061          -20.623
ss_cold_1v62_rclow   -19.618  15.58   -39.641  4.6485  0.99018          -24.205
ss_hot_1v62_rclow    -18.132  15.802  -39.806  4.6459  0.9905           -24.366
ff_hot_1v62_rchigh   -25.396  13.757  -36.241  3.3535  0.99234          -42.853
ff_hot_1v62_rclow    -24.522  15.162  -34.036  2.7099  0.99111          -21.739
ff_cold_1v98_rchigh  -19.673  15.146  -39.447  3.4546  0.99195          -22.549
tt_1v62              -23.74   15.571  -37.602  4.1436  0.99138          -32.188
tt_1v98              -21.4    16.091  -38.201  3.98    0.99132          -29.978
sf_cold_1v62_rchigh  -26.536  13.986  -39.516  4.3939  0.99184          -23.953
fs_hot_1v62_rclow    -20.737  15.761  -37.062  3.8414  0.99074          -28.151
===================  =======  ======  =======  ======  ===============  ============

Noise, start-up and the whole circuit in transient:

===================  ======  ==========  ========  ================  =======
Corner               NF/dB   Settling/%  Power/mW  Start-up gate/mV  Gain/dB
===================  ======  ==========  ========  ================  =======
tt                   2.2556  0.011483    8.8409    0.072138          15.615
ss_cold              1.99    0.036005    5.1338    0.046137          13.109
ss_hot               2.7879  0.11806     7.0694    0.013619          13.365
ff_cold              1.6744  0.011495    11.764    0.24715           16.591
ss_cold_1v62_rclow   1.8613  0.0092104   7.141     0.30601           15.861
ss_hot_1v62_rclow    2.6186  0.006537    9.7146    0.02698           16.092
ff_hot_1v62_rchigh   2.6495  0.036776    8.6822    0.12956           13.137
ff_hot_1v62_rclow    2.5042  0.0050378   11.93     0.11492           15.351
ff_cold_1v98_rchigh  1.7518  0.012014    8.6026    0.13976           14.514
tt_1v62              2.2917  0.0042854   7.5227    0.077739          15.325
tt_1v98              2.2244  0.0040804   10.239    0.14887           15.872
sf_cold_1v62_rchigh  1.9369  0.022646    5.1005    0.037809          13.337
fs_hot_1v62_rclow    2.5444  0.0039928   10.711    0.1251            15.961
===================  ======  ==========  ========  ================  =======

Worst over the nine crossings:

=======================  =====================  ========  ==================  =========  ============
Figure                   Limit                  Worst     Corner              Margin     Verdict
=======================  =====================  ========  ==================  =========  ============
sp.s11_db                at most -10            -18.132   ss_hot_1v62_rclow   8.1315     met
sp.s21_db                at least 11            13.757    ff_hot_1v62_rchigh  2.7569     met
sp.s12_db                at most -25            -34.036   ff_hot_1v62_rclow   9.0359     met
sp.k_min                 at least 1             2.7099    ff_hot_1v62_rclow   1.7099     met
sp.delta_max             at most 1              0.99234   ff_hot_1v62_rchigh  0.0076606  met
noise.nf_db              at most 4.0            2.6495    ff_hot_1v62_rchigh  1.3505     met
startup.settle_pct       at most 2              0.036776  ff_hot_1v62_rchigh  1.9632     met
startup.power_mw         at most 12 (tt only)   11.93     ff_hot_1v62_rclow   0.0698     printed only
func.gain_db             at least 11            13.137    ff_hot_1v62_rchigh  2.137      met
fixed.s11_db             at most -10 (printed)  -21.739   ff_hot_1v62_rclow   11.739     printed only
startup.startup_gate_mv  at most 100            0.30601   ss_cold_1v62_rclow  99.694     met
=======================  =====================  ========  ==================  =========  ============

Worst over all thirteen corners:

=======================  =====================  =======  ==================  =========  ============
Figure                   Limit                  Worst    Corner              Margin     Verdict
=======================  =====================  =======  ==================  =========  ============
sp.s11_db                at most -10            -16.915  ff_cold             6.9148     met
sp.s21_db                at least 11            13.757   ff_hot_1v62_rchigh  2.7569     met
sp.s12_db                at most -25            -34.036  ff_hot_1v62_rclow   9.0359     met
sp.k_min                 at least 1             2.7099   ff_hot_1v62_rclow   1.7099     met
sp.delta_max             at most 1              0.99234  ff_hot_1v62_rchigh  0.0076606  met
noise.nf_db              at most 4.0            2.7879   ss_hot              1.2121     met
startup.settle_pct       at most 2              0.11806  ss_hot              1.8819     met
startup.power_mw         at most 12 (tt only)   8.8409   tt                  3.1591     met
func.gain_db             at least 11            13.109   ss_cold             2.1094     met
fixed.s11_db             at most -10 (printed)  -20.623  ff_cold             10.623     printed only
startup.startup_gate_mv  at most 100            0.30601  ss_cold_1v62_rclow  99.694     met
=======================  =====================  =======  ==================  =========  ============

Notes on the results
--------------------

**Match.** The worst S11 of the crossings, -18.1 dB, is at ss_hot_1v62_rclow,
and the sign-off corner ff_cold stays the worst of all thirteen at -16.9 dB.
The sp bench prints Re(Zin) between 48.1 and 55.4 ohm over the thirteen
corners and Im(Zin) between -4.4 and -14.4 ohm. These two corners have the
most negative Im(Zin) (-12.2 and -14.4 ohm, against -6.4 ohm at tt), so
their loss of match comes mainly from the input resonance moving, and not
from the real part.

**Gain.** The least S21 (13.76 dB) and the least transient gain (13.14 dB)
are both at ff_hot_1v62_rchigh. Every corner with high resistors and MIM
capacitance has S21 between 13.76 and 15.15 dB, and every corner with low
ones between 15.16 and 16.27 dB. Two causes act together there, a lower gm
from the larger Rset and a tank tuned lower by the larger MIM capacitance,
and these runs do not separate them.

**Stability.** \|Delta\| has the thinnest margin in the table, 0.99234
against 1 at ff_hot_1v62_rchigh. It peaks at 0.1 GHz at every corner, where
both ports reflect almost fully (\|S11\| about 0.993 and \|S22\| about 0.999
at that corner) and \|Delta\| is close to their product. It moves by only
0.002 over all thirteen corners, so it follows the networks at the band
edge rather than the corner.

**Supply power.** The power row binds at tt only. Where the resistors are
low, the loop draws more current, and the highest crossing figure is
11.93 mW (7.36 mA) at ff_hot_1v62_rclow at 1.62 V. A single further run at
the same corner with the supply at 1.98 V
(``signoff sim crossings/crossings.toml startup --corner ff_hot_1v62_rclow
--at vdd=1.98 --samples 0``) printed 16.4 mW (8.30 mA). That corner is not
one of the crossings and is not in the table.

**Fixed-current copy.** The copy fed from a fixed current has a better worst
S11 than the design, both over the crossings (-21.7 dB against -18.1 dB)
and over all thirteen corners (-20.6 dB against -16.9 dB). Its supply
current (fixed bench) stays within 4.61 to 4.99 mA. The design's supply
current (sp bench) spans 3.15 to 7.36 mA and is higher wherever the
resistors are low, for example 7.36 mA at ff_hot_1v62_rclow against
5.36 mA at ff_hot_1v62_rchigh. With the present sizes the
constant-gm loop does not improve the worst S11 at these corners.
