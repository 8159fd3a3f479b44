Design review
=============

The plan was read before design work by readers who had no part in it.
They worked concrete cases through it by hand and reported only faults that
they could show. Cases R11 and R12 came from a second reading of the plan.
Each line gives the failing case, its severity, what was done about it and
the run that covers it. Bench figures are named as ``bench.figure``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss, 1.62 V and -40 C a cascode stacked on the replica puts VCAS
       near 1.65 V and leaves M4 under 0.05 V, so the loop loses its
       current.
     - high
     - Low-voltage cascode loop: VG is taken from the drain of Ma2 and VCAS
       comes from its own leg (M5 into Mc) at about VGS(Ma2) + 0.3 V. The
       mirror is pfet_01v8_lvt, so the M3 diode takes about 0.8 V at
       ss_cold instead of 1.24 V (hand-run operating points, listed in
       doc/failures.rst).
     - ``sp.vdd_minus_vg``, ``sp.vcas`` and ``sp.idd_ma`` at every corner;
       rows s11, s21 and function at ss_cold.
   * - R2
     - A start-up bench that judges each enable against its own final value
       reads 0 % for a start-up that fires only once.
     - high
     - Every enable is judged against one reference, the supply current at
       the end of the first on interval.
     - ``startup.settle_pct`` (row bias_settling) at every corner. The planted
       fault of a start-up that fires only once is not built yet and is
       listed in signoff/pending.
   * - R3
     - The body effect of Mb moves gm(Ma)·Rset to 0.83 to 1.15, so a
       0.47 kohm Rset starves M1 and S21 and NF fail at ss_hot.
     - medium
     - Rset is sized from the simulated operating point (0.38 kohm in the sp
       bench at tt), and the bench prints gm(Ma)·Rset (0.96 to 1.07 over the
       four corners, signoff run on the schematic).
     - ``sp.gm_rset`` at every corner; rows s21 and nf at ss_hot.
   * - R4
     - A 7 uA start-up at ss_cold takes about 0.7 us to charge Ccas and the
       gate network, so the current is still 4 % short at 1 us.
     - medium
     - The start-up device pulls the mirror gate down until the mirrored
       loop current turns it off. VG reaches 90 % of its final value 131 ns
       after EN at ss_cold (startup bench, signoff run on the schematic).
     - ``startup.vg90_ns`` and ``startup.settle_pct`` at ss_cold.
   * - R5
     - A start-up device that keeps sinking current after the loop runs
       raises M1's current by 18 to 33 % at ff_cold, and no row sees it.
     - medium
     - The bench prints the start-up device's gate voltage at the end of
       every on interval, held by the project's row startup_off at every
       corner. The sense pull-down is four long devices in series, because
       one was strong enough at ff_cold to hold the start-up half on.
     - ``startup.startup_gate_mv`` (row startup_off) at every corner. The
       planted fault startup_sense_weak (Ms drawn 1 um wide) holds the
       start-up on and fails startup_off at every corner.
   * - R6
     - Re(Zin) computed as ωT·Ls treats Cgs plus Miller as one capacitance
       and gives about 30 ohm instead of the intended 38 ohm.
     - medium
     - Lg and Ls are tuned on the simulated input impedance, and the bench
       prints it.
     - ``sp.rezin_ohm`` and ``sp.imzin_ohm`` at every corner.
   * - R7
     - A func run that resolves the tone from t = 0 through the 10 us ramp
       needs 0.6 to 1.2 M points.
     - medium
     - Coarse steps over the ramp, the tone started by a source delay, and
       the fundamental read over the last 20 cycles. An unloaded pulse train
       caps the step at 1/64 of the tone period only once the tone runs.
     - The func bench at every corner. The whole signoff run on the
       schematic took 6 s on 8 cores, so the CI budget on the extracted core
       is still to be measured.
   * - R8
     - The kit spreads Rset by -16.5 % to +16.8 %, not ±14 %, so Re(Zin)
       reaches about 58 ohm at ff_cold.
     - low
     - The match is tuned near 47 ohm at tt.
     - ``sp.rezin_ohm`` at ff_cold and ss_hot.
   * - R9
     - 2 % of M1's current is 1.7 mV of gate at ss_cold, which takes about
       6 τ of Rfeed with Cdc and Cgs, not 4 τ.
     - low
     - The settling budget is 6 τ.
     - ``startup.settle_pct`` at tt and ss_cold.
   * - R10
     - The model holds its output at zero for a typed enable delay that no
       run measures.
     - low
     - The model bench must measure the delay from its own power-up
       transient.
     - Not built yet: the model is listed in signoff/pending.
   * - R11
     - A start-up that senses VG can stay off after a short EN-low pulse:
       M1's gate keeps most of its charge, lifts VG through Rfeed while
       VCAS is still low, and the loop stays dead.
     - high
     - The start-up senses the mirrored loop current (Ms into the weak
       pull-down), never the VG or VCAS voltage. The startup bench repeats
       the enable after off intervals of 5 ns, 20 ns, 100 ns and 1 us.
     - ``startup.settle_en3_pct`` to ``settle_en6_pct``, all in
       ``startup.settle_pct`` (row bias_settling) at every corner.
   * - R12
     - The model's gain is S21, so its input is the 50 ohm incident wave,
       half the EMF. Adding the EMF-referred density from .noise to it
       doubles the output noise and gives 5.8 dB instead of 2.3 dB.
     - medium
     - The model must halve the EMF-referred density, state whether its
       waves are peak or RMS, and have its simulated noise figure compared
       with ``noise.nf_db``.
     - Not built yet: the rule stands in the model's row of
       signoff/pending.
