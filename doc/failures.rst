Design failures
===============

Each note gives what failed, the cause and the fix. Unless a note names a
bench, its figures come from hand-run operating-point, sp or transient decks
on the schematic at the corner named, made while the blocks were sized and
before the benches existed. Those decks ran without the kit's ngspice start-up
file, so their figures differ slightly from the bench runs (see the note on
local runs below).

Mirror diode too high at ss_cold
--------------------------------

With pfet_01v8 at 40 um / 0.5 um the M3 diode took 1.24 V at tt, which left
Mb2 0.27 V. At ss_cold the loop current fell to 0.14 mA per leg instead of
0.2 mA. The cause is the high threshold of the standard PMOS. The mirror
(M3, M4, M5 and the start-up sense Ms) was moved to pfet_01v8_lvt, whose
diode takes 0.67 V at tt and 0.82 V at ss_cold.

Mirror ratio off by 12 %
------------------------

With pfet_01v8_lvt at 80 um / 0.5 um the Ma and Mb legs carried 0.285 mA and
0.253 mA at tt, because M4 works at about 1 V and the M3 diode at 0.67 V and
the short channel has little output resistance. gm(Ma)·Rset rose to 1.15
and the supply power to 12.9 mW. The mirror was lengthened to 160 um / 1 um,
which brought the legs within 4 % of each other.

Start-up pull-down out of the model's range
-------------------------------------------

A single 0.42 um / 20 um NMOS as the weak pull-down of the sense node stops
ngspice at ss with a fatal BSIM4 parameter check (Pclm negative). A single
0.42 um / 8 um device ran, but at ff_cold it was stronger than the sensed
loop current: the sense node sat at 0.96 V and the start-up gate at 0.66 V,
so the start-up kept conducting while the loop ran. Four 0.42 um / 8 um
devices in series fixed both, and the start-up gate now stays within
0.4 mV of VSS at every corner (startup bench).

Tone not resolved in the func bench
-----------------------------------

A global maximum step of 2 ns left the 2.44 GHz tone unresolved, so the
fundamental of the EMF read 8.7 mV instead of 20 mV. A global maximum step
of 20 ps resolved it but took 56 s, because it also held the 10 us ramp to
that step. An unloaded pulse train that starts with the tone now caps the
step only while the tone runs. With its edges at 1/32 of the tone period the
gain was 0.3 dB off, and at 1/64 it agrees with 1/128 within 0.015 dB.

Local runs without the kit's start-up file
------------------------------------------

Decks run by hand without the kit's ngspice start-up file (which sets
``ngbehavior=hsa``) gave a func gain 0.34 dB lower than the same deck under
``signoff sim``, which writes that file. Every figure in the documents comes
from ``signoff sim`` or ``signoff run``. Run decks by hand only with the
same start-up file.

MIM multiplicity lost in a hand netlist
---------------------------------------

A hand-written netlist line with ``MF=4`` alone gave Cdc 1.26 pF instead of
5 pF, and S11 at tt fell to -8.4 dB. The kit's MIM subcircuit ignores MF, and
only ``m`` multiplies it. The kit's xschem symbol writes both, so netlists
from the schematics are right. The same hand netlist without junction areas
also detuned the match, which is why the schematics keep the symbols'
ad, as, pd and ps expressions.

ngspice crash on a measure in sp
--------------------------------

``meas sp NAME when VECTOR=VALUE`` after an ``sp`` analysis crashed ngspice 45
with a segmentation fault. The sp bench uses ``find ... at=`` only.

Cascode bias discharged while EN is low
---------------------------------------

The enable block pulled VCAS and its 3.4 pF Ccas to VSS whenever EN was low.
After a short EN-low pulse M1's gate had not yet discharged through Rfeed,
and when EN rose the cascodes stayed off while M5 recharged Ccas. VG ran up
ahead of them to about 1.7 V at tt and M1's gate followed, so M1 conducted
hard once VCAS returned. In the startup bench the peak supply current was
5.0 to 5.8 times its final value at the four corners, M1's gate rose 0.46 to
0.82 V above its bias, and the current last entered its 2 % band 345 to
822 ns after the edge. The pull-down on VCAS was removed. Ccas now keeps its
charge while EN is low and only Mc drains it, so the cascodes conduct as soon
as EN rises. The peak is now at most 1.0006 times the final current at the
four corners and the band is entered within 589 ns (ss_hot).

Dead-loop floor above a live loop
---------------------------------

The startup bench first took its dead-loop floor as half the budgeted supply
current (2.77 mA). One of ten mismatch samples at ss_cold settles at
2.34 mA, so the bench read a 100 % error on a loop that ran. The floor is now
1 mA, far below every live loop and about a thousand times the current of a
loop that never started.

Start-up faults that never fired
--------------------------------

A start-up that fires at the first enable only was first sought in four
forms in the startup bench. With the weak pull-down of SNS moved to KICK, or
with its gates on KICK, SNS rose with the supply during the ramp and the
start-up never fired, not even at the first enable, at any corner. A keeper
PMOS on SNS driven by KICK did the same at three corners and fired once at
ss_cold. With the start-up inverter sensing VCAS, Mc still carries about
0.1 mA when EN falls and drains Ccas by about 0.3 V in a 20 ns EN-low pulse,
so the start-up fired after every pulse. The planted fault replaces the
pull-down chain with one MIM unit on SNS. The capacitor holds SNS low through
the ramp, and nothing discharges it after the first enable.

Rollett K below 1 on the first extracted core
---------------------------------------------

The first drawing of the core carried m1 along the whole of every contact
column of M2, as the kit's generator draws it. Extraction put 55 fF between
MID and DRAIN, which bypasses the cascode, and the sp bench at tt on the
extracted core gave k_min = -0.33 at 10 GHz (4.05 on the schematic). With m1
over the middle 30 % of each column the coupling was 35 fF and k_min 0.61.
M2's columns now reach m1 at one end only (drains at the top, sources at the
bottom), and the upper half row of MID is joined round the west end of the
drain plate instead of under it. MID to DRAIN is 19.5 fF, and k_min is 1.64
at tt and 1.34 at ff_cold (sp bench, extracted core). The price is the li
along each finger, which carries M2's current to one end. Its resistance is
not in the capacitance-only extraction.

Resistors lost their implant in the written GDS
-----------------------------------------------

With the GDS written after ``drc style drc(full)``, Magic left out the
resistor implant (RPM, 86/20), and extraction read Rset and Rfeed as
res_generic_po, so LVS failed. The full DRC style switches the CIF output
style. layout/lna_core.tcl writes the GDS first and runs the full DRC after.

Ccas plates shorted by an m4 join
---------------------------------

The MIM generator brings each unit's bottom plate up to an m4 strap beside
the top plate. A m4 bar across the middle of the 2 × 2 array, drawn to join
the two columns of top plates, crossed that strap and shorted VCAS to VSS.
The top plates are now joined above the array, clear of the straps.
Bias ring tied to VSS only through the substrate
------------------------------------------------

The substrate ring round the bias loop first had no metal path to VSS and
reached it only through the p-substrate. signoff's LVS takes a net fed only
through the substrate as open, so the bias ring did not match VSS. The ring
is now joined in li to the ring of the start-up and enable strip, which is
strapped to VSS in metal.

Band below its centre with the core extracted
---------------------------------------------

Lg and Ld were tuned on the schematic core. The drawn core adds about
50 fF to the gate net and more at the cascode and drain, so with the core
extracted S11 was least at 2.38 GHz and S21 peaked at 2.36 GHz at tt, and at
ss_cold S21 fell to 11.8 dB at 2.48 GHz (sp bench, core extracted). Lg was
lowered from 6.7 nH to 6.45 nH and Ld from 3 nH to 2.8 nH, found with a
sweep deck around the extracted core. The sp bench then puts the S11 minimum
at 2.44 GHz and the S21 peak at 2.45 GHz at tt on its 10 MHz grid, and
ss_cold gives 13.1 dB at 2.48 GHz (``signoff sim`` on commit 80a4520). The
price is S11 at 2.4 GHz at ff_cold, which moved from -22.2 dB to -16.7 dB
(``signoff run signoff/lna_core.toml`` on commit 80a4520), because the fast
corner's resonance now sits above the band centre.

Rollett K lower with the core extracted
---------------------------------------

The sp bench at tt gave k_min = 1.64 at 9.7 GHz with the core extracted,
against 4.05 at 5.2 GHz on the schematic, and 1.34 at ff_cold. The pair's
extracted wiring capacitances on the schematic account for a fall to 3.42
only. The rest comes from the kit's transistor model, not from the drawing.
nfet_01v8 is BSIM4 with ``rbodymod = 1``, which gives every device its own
substrate network of five 50 ohm resistors that do not scale with W or nf.
The schematic's M1 (nf = 96) and M2 (nf = 48) carry one network each, so
their junctions reach VSS through about 50 ohm, and that loss damps the
amplifier near 10 GHz. Extraction writes every finger as its own nf = 1
device, so the networks are 96 and 48 in parallel (about 0.5 ohm and 1 ohm)
and the damping is gone.

The cause was found in three attempts by swapping parts of the core netlist
in the sp bench at tt (``signoff sim`` with a scratch configuration whose
``netlist`` key pointed at each hand-edited core, coils of commit 2e4397e
for the last three lines):

=============================================================  =====  =========
Core netlist                                                   k_min  at
=============================================================  =====  =========
Schematic devices, every extracted coupling                    3.42   6.60 GHz
Extracted devices, no coupling                                 2.74   7.37 GHz
Extracted pair, schematic rest, every coupling                 1.64   9.69 GHz
Schematic pair split into nf = 1 fingers, pair wiring added    1.60   10 GHz
Extracted                                                      1.66   9.76 GHz
Extracted, one body network per device again                   3.61   6.45 GHz
Schematic                                                      4.13   5.26 GHz
=============================================================  =====  =========

The couplings outside the pair (bias, VCAS, Ccas plates, wells) moved k_min
by 0.02, and the source and drain resistance and the junction areas by less
than 0.07. Nothing was redrawn. The substrate resistance of the drawn pair
lies between the two models and is not extracted, so the extracted figure,
with the least damping, is the one that the rollett_k row holds. With coils
of Q 12 in place of 10 the extracted core gives k_min = 1.50 at 9.82 GHz at
ss_hot (1.66 with Q 10), with S21 of 15.3 dB and S11 of -28.9 dB at 2.4 GHz
(sp bench in a scratch copy, coils of commit 2e4397e).

Start-up peak set by the time step
----------------------------------

The startup bench ran with a 5 ns maximum step and read the first enable's
peak at ss_cold as 1.034 times the final current. With 2 ns and 0.5 ns it
read 1.058 and 1.051, so the figure was the integrator's. Ccas starts empty
at the first enable, the supply current stays near 0.1 mA for about 250 ns
and then rises to its peak within about 100 ns, and the step through that
rise sets the peak. A 1 ns global step was close enough but took 65 s
against 17 s. The bench now keeps the 5 ns maximum step and adds an
unloaded step guide that puts a breakpoint every 2 ns for 1 us after each
judged enable (startup bench, core extracted, commit 2e4397e with the
guide):

=======  ============  ==============  ==========  =========  ========  ========
Corner   Guide         peak_en1_ratio  settle_pct  settle_ns  power_mw  Run time
=======  ============  ==============  ==========  =========  ========  ========
ss_cold  none (5 ns)   1.03339         0.0856      554.79     4.99675   12.6 s
ss_cold  2 ns          1.05077         0.00526     554.82     4.99680   25.4 s
ss_cold  1 ns          1.05022         0.00525     555.00     4.99680   42.2 s
tt       2 ns          1.00000         0.000175    416.43     8.76267   25.8 s
tt       1 ns          1.00000         0.000174    416.40     8.76267   40.8 s
=======  ============  ==============  ==========  =========  ========  ========

Halving the guide moves the peak by 0.05 % at ss_cold and not at all at tt.

Compression staircase misread with a loose step control
-------------------------------------------------------

The model bench's staircase first capped its step with a sine source on a
capacitor in place of a pulse train, so that the error control rather than
breakpoints set the step. It ran five to seven times faster, but at -35 dBm
it read the gain as -33 dB instead of +15.4 dB, because the error control is
too loose at small signals. The staircase keeps the pulse-train guide at
1/64 of the tone period, which agrees with a 1/128 guide within 0.013 dB
(model bench at tt, core extracted).

Compression gain that remembers the level before
------------------------------------------------

A level's gain moved by about 0.02 dB when the level before it was 9 dB
lower rather than 1 dB lower. The staircase therefore climbs in steps of
1 to 2 dB around the 1 dB point (-35, -25, -19, -15, then -13 to -9 dBm in
1 dB steps, then -7 to -1 dBm in 2 dB steps). Each level is held for 24
cycles and read over its last 12, which agrees with a reading over its last
4 cycles within 0.002 dB at tt and 0.006 dB at ss_cold (model bench, core
extracted).

Cascode gate switch below threshold at ss_cold
----------------------------------------------

The first cascode_switch passed VCASR to the conducting gate through a
pfet_01v8 of 4 um / 0.15 um with its body on VDD. At ss_cold VCASR sits near
1.06 V, so with its gate at VSS the switch sees 1.06 V of gate drive against
a threshold of 1.10 V, raised by the 0.56 V between its source and body (an
operating-point deck of the kit's ss models at -40 C). The switch then
conducts 0.67 uA at 60 mV across it, and GB and GC creep towards VCASR for
microseconds. The func bench at ss_cold on the schematic read 12.94 dB in
high gain instead of 14.09 dB and 10.82 dB in low gain, a step of 2.1 dB
where the sp bench's operating point gives 11.5 dB. Its switching time read
2.8 ns, because each hold's final value had not arrived either. The
switches were moved to pfet_01v8_lvt of 12 um / 0.35 um in two fingers,
whose threshold is 0.69 V there and which conducts 58 uA at the same bias.
The func bench now also prints the tone's step between the ends of the two
holds (row tone_gain_step), which a gate that never arrives fails.

VCASR leg too weak to refill a gate in 100 ns
---------------------------------------------

With the switches fixed, the VCASR leg at first carried 0.1 mA (M6 of
80 um / 1 um into one copy of Mc). A gate that turns on draws its charge
from that leg, and at ss_cold the func bench on the schematic read 135 ns
to low gain and 94 ns back to high gain. M6 was made a copy of M4
(160 um / 1 um, about 0.2 mA) into two copies of Mc, which gives 83 ns and
58 ns on the schematic and keeps VCASR at VCAS.

Input match centred on high gain alone
--------------------------------------

With Lg at 6.45 nH, tuned before the gain step for the least S11 at
2.44 GHz in high gain, the drawn gain-step core put the least S11 of low
gain at 2.51 to 2.71 GHz against 2.45 to 2.55 GHz in high gain, because
M2c into VDD lowers MID's impedance and removes part of M1's Miller
capacitance. Low gain then read -13.3 dB at 2.40 GHz at ff_cold. Lg was
stepped with the core extracted (sp and sp_lowgain at the four corners, in
scratch copies of the drawn core), taking the worst S11 at 2.40 and
2.48 GHz over both modes and the four corners:

=====  ===============  ===========================  ====================
Lg     Worst S11        Where                        Least S21 at 2.4 GHz
=====  ===============  ===========================  ====================
6.45   -13.3 dB         low gain, ff_cold, 2.40 GHz  14.08 dB (ss_cold)
6.80   -15.5 dB         low gain, ff_cold, 2.40 GHz  14.03 dB (ss_cold)
6.95   -16.6 dB         low gain, ff_cold, 2.40 GHz  14.01 dB (ss_cold)
7.10   -17.9 dB         low gain, ff_cold, 2.40 GHz  13.98 dB (ss_cold)
7.25   -17.3 dB         high gain, tt, 2.48 GHz      13.95 dB (ss_cold)
=====  ===============  ===========================  ====================

Lg is now 7.1 nH, where the two modes' worst cases nearly meet. High gain's
least S11 moves to 2.32 to 2.45 GHz and low gain's to 2.38 to 2.56 GHz.

Compression read before M1's gate had settled
---------------------------------------------

The model bench's first staircase ran at ngspice's default tolerances and
held each level about 10 ns. At ss_cold the transistors' gain at -12 dBm
then kept rising for over 100 ns with a time constant of about 67 ns,
together with the supply current, as M1's gate crept above VG under the
tone: 12.44 dB in the bench's window against 12.61 dB after 148 ns. The
P1dB of -12.8 dBm and the cubic at ss_cold rested on that reading, about
0.4 to 0.8 dB pessimistic for a steady blocker. The settling check of the
time compared two windows of the same 10 ns hold and could not see a drift
that slow.

Most of the drift was integration error. A gate fed through Rfeed and
coupled through capacitors carries no DC once the tone is steady, and at
reltol 1e-4 and vntol 10 nV M1's gate stays within 0.71 mV of VG (low
gain, ss_cold) up to the highest held level. Both model staircases now run
at those tolerances and print the gate's offset at every level. The levels
about each mode's 1 dB point at tt are held 61 cycles and read 6 to 12 and
55 to 61 cycles after their step, and every other level is held 12 cycles
and read 6 to 12 cycles after its step, where the held levels' early
reading lies. In ``make datasheet-runs`` on commit ffc25ed the two readings
differ by at most 0.0061 dB (high gain, tt) at the four corners in both
modes, so the gain settles within a few nanoseconds of each step at these
tolerances, and the short levels' readings stand.

CI past its 30 minutes, and two model faults that no row could see
------------------------------------------------------------------

A clean-clone run of .ci/run on commit 1254234 took 4397 s on this
machine's 8 cores and failed. The sign-off rows took 1740 s: the func bench
ran 25 minutes a corner and each model bench 13 to 14 minutes, whose
high-gain staircase alone took 10 minutes. The planted faults then took
2411 s, since each fault runs its rows on one core, and three of them ran
the model bench at four corners in turn.

- func kept every node of the extracted core over its 600 ns of holds,
  about 1.9 GB a run. It now saves the five vectors that it reads; at tt
  (commit 1254234, run by hand) that took the run from 25 to 13 minutes
  and gave the same gain_db and switching figures to 1e-8.
- The staircases crossed the 10 us power-up and capped their step with a
  pulse-train guide. At reltol 1e-4 each of the guide's edges cuts the
  step and costs several more, about 285 points a tone cycle. They now
  start from the operating point with the supply up and EN high, where
  the sp decks stand, and cap the step at 1/64 of the period by tran's
  maximum step, about 68 points a cycle: 105 s instead of 600 s at tt. In
  the model bench at tt with the core extracted (the old staircase from the
  CI run on 1254234, the new one run by hand on the same netlists) the
  gain at -35 dBm came within 0.007 dB of the sp deck's S21 at 2.44 GHz
  against 0.034 dB before, and the transistors' P1dB moved from -10.66 to
  -10.68 dBm and c3 by 0.6 % (high gain). This is not the loose step control of the note
  above: the cap is tran's own and holds at every level. The model bench
  checks that the operating point draws the powered-up supply current
  within 2 %.
- Finished transistor runs are kept under build/model_runs by the digest
  of the deck and all that it includes, the ngspice start-up file and
  the simulator's version, so that a fault planted in the model alone
  reads them back instead of running ngspice again (15 s a corner instead
  of 2 minutes, model bench at tt with model_input_halved applied, run by
  hand on f1d4103's sources).
- The model testbench ended in $fatal on any failed self-check, so the
  model faults model_input_halved and model_lowgain_polarity left their
  rows with no value, and signoff does not count a run that gives no
  value as a catch. The halved input moved the output with EN low off the
  testbench's expected off level, and the swapped low_gain pin ran a set
  whose cubic the low-gain bench does not fit, so the low-gain sweep never
  fell 1 dB. A failed self-check now leaves out only the figures that it
  bears on and is counted in model_failures, which the rows model_checks
  and model_lowgain_checks hold at zero; the rows of the figures left out
  fail as unmeasured.
- The Tcl tests and the four touchstone runs now run four at a time.
