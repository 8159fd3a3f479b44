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
       fault startup_once (the sense pull-down replaced by a capacitor)
       fires at the first enable only and fails bias_settling at tt.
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

Review of the first schematic
-----------------------------

The whole circuit was later run on the schematic at the four corners, at
nine crossings and under start-up stress, and its findings are listed
here with the same columns. The figures in the Fix column come from
``signoff sim`` on the schematic at the corner named unless they say
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The documents said that the loop holds gm(M1). gm(M1) follows
       1/Rset, and Rset spans 320 to 450 ohm over the corners, so gm(M1)
       spreads more with the loop than with a fixed current.
     - high
     - The README states what the loop does as measured, beside the
       fixed-current copy. The fixed bench prints Re(Zin) and Im(Zin) at
       2.4 GHz beside S11.
     - ``fixed.s11_db``, ``fixed.rezin_ohm``, ``fixed.imzin_ohm``,
       ``sp.rezin_ohm`` and ``sp.imzin_ohm`` at every corner and at the
       crossings (doc/crossings.rst).
   * - A2
     - After a short EN-low pulse the VCAS pull-down had emptied Ccas, so
       VG and M1's gate ran ahead of the cascodes. The peak supply current
       reached 5.0 to 5.8 times its final value and settled 345 to 822 ns
       after the edge.
     - medium
     - The VCAS pull-down (Mvc) is removed. Ccas keeps its charge while EN
       is low and only Mc drains it. The peak is now at most 1.0006 times
       the final current at the four corners, and the current settles
       within 589 ns (ss_hot).
     - ``startup.peak_ratio`` (row enable_peak, at most 1.5) and
       ``startup.settle_ns`` (row enable_settling_time, under 1 us) at
       every corner.
   * - A3
     - settle_pct read the current at one instant 1 us after each edge, so
       ringing or drift could pass.
     - medium
     - settle_pct is the largest error from 1 us after each judged enable
       to the end of its on interval.
     - ``startup.settle_pct`` (row bias_settling) at every corner.
   * - A4
     - M1's poly gate resistance (about 5.6 ohm) was simulated nowhere,
       because the kit's model has rgatemod = 0 and the extraction is
       capacitance only.
     - medium
     - spice/pair_estimates.spice holds it as a series resistor with its
       basis, and both tops place it between the gate route and the core.
     - ``noise.nf_db`` and ``sp.rezin_ohm`` at every corner.
   * - A5
     - The sp bench read gm(Ma) and Id(Mb) by device name, which
       extraction renumbers.
     - medium
     - Those reads moved to the op bench, which binds no row and runs
       under ``make`` with ``--schematic``. The benches that signoff runs
       probe only VG, VCAS and KICK at lna_core's own level.
     - ``signoff run`` on the extracted core; ``make sim-op``.
   * - A6
     - The sheets were typed out by a 403-line schematic writer.
     - low
     - The script and its rebuilt check are retired. The sheets are the
       sources, and the planted faults patch them.
     - ``make netlist``.
   * - A7
     - S21 peaks below the band at tt and at the slow corners.
     - low
     - Done with C1 on the extracted core. The sp bench prints S11 and S21
       at 2.40, 2.44 and 2.48 GHz, and the datasheet tabulates them at
       every corner.
     - ``sp.s11_2400_db`` to ``sp.s21_2480_db`` at every corner; the
       datasheet's band table.
   * - A8
     - The supply current spreads 6.9 % (one sigma) over mismatch at tt.
     - low
     - No circuit change. The datasheet reports the spread over 30 samples
       at tt, with S21 and NF at the lowest-current sample.
     - The datasheet's mismatch table (``make datasheet-runs``).

Review of the drawn-core plan
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - A planted fault that patches only a sheet leaves the drawn core
       unchanged once its layout runs, so the fault is not caught.
     - high
     - Every fault inside the core patches layout/lna_core.tcl as well as
       the sheet and stays LVS-clean.
     - The faults startup_sense_weak and startup_once in
       ``signoff run signoff/sugarmatch.toml`` with the core drawn.
   * - B2
     - Probes into the core's sub-blocks (xstartup.kick, xbias.nr) find no
       vector in the flat extracted core.
     - high
     - KICK is a port of the start-up and a net of lna_core. The benches
       probe VG, VCAS and KICK only, and the layout labels them in its top
       cell.
     - startup and sp under ``signoff run`` with the layout key.
   * - B3
     - A loop dead at every enable gave a leakage reference, and every
       later check passed against it.
     - medium
     - A reference under 1 mA reads as a 100 % error. A dead loop also
       reads the whole interval as its settling time.
     - Rows bias_settling and enable_settling_time at every corner; the
       fault startup_once.
   * - B4
     - The fixed-current copy lost the pair's wire loads with the drawn
       core, and a gate resistor in one top only would shift its Re(Zin)
       more than the loop narrows it.
     - medium
     - spice/pair_estimates.spice holds M1's gate resistance, which both
       tops place, and the pair's wiring, which only the copy places
       because the drawn core carries its own. The copy is tagged
       schematic.
     - fixed and sp at every corner.
   * - B5
     - A train of 20 ns EN-low pulses leaves 180 ns on intervals, too short
       for a window that starts 1 us after the edge, and a last enable
       judged alone was bound by nothing.
     - medium
     - The train preconditions a seventh enable that stays on for 2 us and
       is judged like the others. Its peak and settling time are rows.
     - Rows enable_peak and enable_settling_time at every corner.

Review of the drawn core
------------------------

The landed core was run outside CI with lna_core extracted, at several
corners, coil qualities, EN drives and time steps. Figures below come from
``signoff run signoff/sugarmatch.toml`` on commit 091af84 unless a line
names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With the core extracted the band sat low. At tt S11 was least at
       2.38 GHz and S21 peaked at 2.36 GHz, and at ss_cold S21 fell to
       11.8 dB at 2.48 GHz.
     - medium
     - Lg 6.45 nH (was 6.7 nH) and Ld 2.8 nH (was 3 nH), tuned around the
       extracted core. At tt the S11 minimum is at 2.44 GHz and the S21
       peak at 2.45 GHz, and the least S21 from 2.40 to 2.48 GHz is
       13.04 dB (model bench, ss_cold). The crossings were run again
       (doc/crossings.rst).
     - ``sp.s11_min_ghz``, ``sp.s21_peak_ghz`` and the band figures at
       every corner; row s21_min_db; the datasheet's band table.
   * - C2
     - Rollett K fell from 4.05 on the schematic to 1.64 (tt) and 1.34
       (ff_cold) with the core extracted, for a cause not known.
     - medium
     - Found in three recorded attempts, and not a drawing fault. The kit's
       nfet_01v8 gives every device a 50 ohm body network (BSIM4
       ``rbodymod = 1``), and extraction writes each finger as a device, so
       the damping of that network is lost. Nothing was redrawn. k_min is
       1.36 at ff_cold and 1.50 at ss_hot with coils of Q 12 (doc/failures.rst).
     - ``sp.k_min`` (row rollett_k) at every corner; the part-swap runs and
       the Q 12 run in doc/failures.rst.
   * - C3
     - The first enable's peak at ss_cold read 1.034 with a 5 ns step and
       1.051 to 1.058 with finer steps, so the row enable_peak held the
       integrator's figure.
     - medium
     - A step guide puts a breakpoint every 2 ns for 1 us after each judged
       enable. Halving it moves the peak by 0.05 % (1.0508 against 1.0502,
       doc/failures.rst). The comment above enable_peak gives the extracted
       figures.
     - ``startup.peak_ratio`` (row enable_peak, 1.051 at ss_cold) at every
       corner.
   * - C4
     - Every assembled deck defines the coil subcircuit twice.
     - low
     - None needed. Both copies come from build/netlist/coil.spice. The
       model bench fails on a log that redefines lna_core, input_match or
       tank, which is where a shadowed cell would matter (M3).
     - signoff's assembled cells.spice; the model bench's log check.
   * - C5
     - The enable time was defined for a fast EN edge only, and the
       recovery after a short EN-low pulse was not stated.
     - low
     - The startup bench also times each enable from EN crossing VDD/2.
       The datasheet states the EN edge that the figures hold for (1 ns,
       through 1 kohm) and tabulates the recovery after EN-low intervals
       of 5 ns to 3 us and after a train of 20 ns pulses.
     - ``startup.settle_en1_half_ns`` to ``settle_en7_half_ns`` at every
       corner; the datasheet's enable table.
   * - C6
     - The supply current moves with the supply and spreads over mismatch,
       and no row binds either.
     - low
     - No circuit change. The datasheet reports the current at 1.62, 1.8
       and 1.98 V at tt and ss_cold, and its spread over 30 mismatch
       samples at tt with S21 and NF at the lowest-current sample.
     - The datasheet's supply and mismatch tables (``make datasheet-runs``).
   * - C7
     - abs(Delta) reads 0.99 at 0.1 GHz at every corner, a margin under
       0.01.
     - low
     - No circuit change. The datasheet explains that the DC blocks make
       both ports nearly lossless reflections there, with K far above 1.
     - ``sp.delta_max`` and ``sp.delta_max_freq_ghz`` at every corner; the
       datasheet's stability table.

Review of the model and datasheet plan
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Subtracting the source's 4kT0R from an inoise that already holds the
       added noise alone gives a negative density at every corner.
     - high
     - The model bench takes Sv from a .noise run with noiseless port
       resistors and subtracts nothing. nf_err_db is at most 0.010 dB.
     - Row nf_err_db (own, at most 0.2 dB) at every corner.
   * - M2
     - A noise factor written two ways, and a source made by the same code
       as the added noise, would hide a factor of 2.
     - medium
     - E|n|² = Sv/(2·Ts) in the model. The model's NF is taken against the
       analytic 2·50·k·T0. The noise test reads a mean abs(out)² of
       1.597e-9 V² at 0.25 ns and 3.997e-10 V² at 1 ns (expected 1.60e-9
       and 4.00e-10).
     - tests/model.test (noise case); row nf_err_db.
   * - M3
     - A model deck that includes the schematic core before signoff's
       netlist fits the model on the schematic.
     - medium
     - The decks include $SIGNOFF_HEADER, $SIGNOFF_NETLIST and then
       spice/sugarmatch_top.spice, which holds no cell. The bench fails on
       a log that redefines lna_core, input_match or tank.
     - The model bench at every corner.
   * - M4
     - A gain slip in the extraction moved only c3 and the stretch row, and
       no circuit fault moved a model figure.
     - medium
     - Two planted faults: the model's input halved (model_s21_2400 reads
       6.05 dB) and the tank coil entered as 3.8 nH (s21_min_db reads
       8.14 dB at ss_cold).
     - Faults model_input_halved and tank_coil_slip in ``signoff run``.
   * - M5
     - With Ts = 1 ns the pole's update errs by up to 0.22 dB, and a test
       against the continuous H fails correct code.
     - low
     - Ts = 0.25 ns by default. The response test compares the model with
       the discrete response of its own update at six frequencies within
       0.01 dB and 0.1 degrees.
     - tests/model.test (response case); rows model_s21_2400 and
       model_s21_2480 (at most 0.034 dB).

Review of the gain-step plan
----------------------------

Unless a line says otherwise, its figures come from ``signoff run
signoff/sugarmatch.toml`` on commit 3cbe8a9, with lna_core drawn and
extracted, at tt, ss_cold, ss_hot and ff_cold.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Cascode gates switched between VCAS and VSS need under 20 ohm at the
       conducting gate for K, and then draw 1.7 to 4.5 pC from Ccas, which
       drops VCAS to 0.6 V or below and brings back the enable overshoot.
     - high
     - The switched gates take VCASR, a rail of their own (M6, a copy of
       M4, into Mcr, two copies of Mc, about 0.2 mA). GB and GC each carry
       a local MIM of four 20.5 um units (about 3.4 pF), so the switches
       are pfet_01v8_lvt of 12 um / 0.35 um and nfet_01v8 of 1 um / 0.15 um.
       The loop's VCAS moves by at most 2.2 mV (ff_cold) on a mode change,
       and the output settles within 0.5 dB in at most 88.8 ns (ss_cold).
       The switch size and the leg current were each set by a failure at
       ss_cold (doc/failures.rst).
     - ``func.vcas_step_mv`` (row vcas_step_mv), ``func.gain_switch_ns``
       (row gain_switch_ns) and ``func.tone_step_db`` (row
       tone_gain_step, 11.6 to 12.1 dB); rows rollett_k (least 1.53 at
       ff_cold) and lowgain_k (least 12.6 at ss_cold).
   * - G2
     - A low-gain input P1dB 6 dB above high gain's cannot come from
       steering above MID, because M1's gate swing sets the compression in
       both modes.
     - high
     - The mode is stated as what it gives: 12 dB less signal to the next
       stage, with the input P1dB no worse than high gain's. The README
       and the datasheet say so. A step ahead of M1 is left to a later
       mode.
     - ``model.p1db_dbm`` and ``model_lowgain.p1db_dbm``, the
       transistors' input P1dB from each model bench's staircase at every
       corner, printed beside each other in the datasheet's gain-step
       table; ``make compression`` (both modes at tt and ss_cold, outside
       CI).
   * - G3
     - Switches that also took EN would switch a gate on every EN edge in
       low gain and drain Ccas with the VCAS leg off, and no bench powered
       up or re-enabled in low gain.
     - high
     - The switches follow LOWGAIN alone. benches/startup_lowgain.spice
       raises LOWGAIN halfway up the supply ramp and pulses it low for 1 us
       inside the 3 us EN-low interval, and judges all seven enables in
       low gain: settling error at most 0.013 % (ss_hot), peak 1.000 at
       every corner, band entry at most 604 ns (ss_hot).
     - Rows bias_settling_lowgain, enable_peak_lowgain and
       enable_settling_time_lowgain (``startup_lowgain``) at every corner.
   * - G4
     - In low gain MID's impedance falls, part of M1's Miller capacitance
       goes and the input resonance rises, so a match centred on high gain
       reads about -13 dB at 2.40 GHz at ff_cold.
     - medium
     - Lg was stepped from 6.45 to 7.25 nH on the extracted core and set
       to 7.1 nH, which gives the best worst S11 at 2.40 and 2.48 GHz over
       both modes and the four corners (doc/failures.rst). Low gain reads
       -17.9 dB at 2.40 GHz at ff_cold and high gain -23.8 dB at 2.4 GHz at
       ss_cold. Both sp decks print Im(Zin) and the frequency of the least
       S11.
     - Rows s11, lowgain_s11_2400 and lowgain_s11_2480 at every corner;
       ``sp.s11_min_ghz``, ``sp_lowgain.s11_min_ghz``, ``sp.imzin_ohm``
       and ``sp_lowgain.imzin_ohm``; ``make crossings`` (doc/crossings.rst).
   * - G5
     - MID was budgeted as its wiring alone (157 fF), while with the device
       capacitances it is about 750 to 800 fF with its pole near 10 GHz,
       where k_min lies.
     - medium
     - MID is judged by K on the drawn 84 fingers. Its extracted wiring is
       181 fF (was 157 fF), mostly the drain columns of M2c. K is at least
       1.53 in high gain (ff_cold) and 12.6 in low gain (ss_cold).
     - Rows rollett_k and lowgain_k at every corner; ``make crossings``,
       including ff_cold_1v98_rchigh (doc/crossings.rst).

Review of the model and the datasheet against the transistors
-------------------------------------------------------------

The model and the datasheet, as they stood for high gain alone, were run
against the extracted transistors outside CI. Unless a line says otherwise,
its figures come from ``make datasheet-runs`` on commit ffc25ed (the
startup, func, model, model_lowgain and model_switch benches at tt,
ss_cold, ss_hot and ff_cold, core extracted).

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The model carried one enable delay, taken at the first enable after
       power-up, while the transistors re-enable faster after a short
       EN-low pulse and slower after a long one (65 ns late after 5 ns off
       and 81 ns early after 1 us off at tt). delay_err_ns judged the first
       enable only.
     - medium
     - The delay follows an equivalent EN-low time T, which grows while EN
       is low and decays with RECOVER_S while EN is high. It is
       interpolated in ln T between five points fitted from the startup
       pattern's re-enables, and the first enable after power-up has its
       own. delay_err_ns is the worst error over the pattern's seven
       enables: at most 0.37 ns (ss_cold).
     - Row delay_err_ns (own, at most 2 ns) at every corner, with
       ``model.delay_err_en1_ns`` to ``model.delay_err_en7_ns``;
       tests/model.test (bench-enable, tb-enable-delays,
       tb-enable-table-points and tb-enable-train).
   * - D2
     - The model bench timed the enable in its own power-up transient with
       a 5 ns step, 405 ns at ss_cold against the startup bench's 428 ns.
     - medium
     - The model bench runs the startup bench's own deck, with its step
       guide, and takes the seven enable times from it. In the recorded
       run the model bench's ``delay_en1_ns`` to ``delay_en7_ns`` equal
       the startup bench's ``settle_en1_ns`` to ``settle_en7_ns`` to the
       printed digit at all four corners. The datasheet's enable table
       times from EN crossing VDD/2, which is 0.52 to 0.79 ns later than
       the edge's start.
     - The model and startup benches at every corner in ``make
       datasheet-runs``; the datasheet's model enable table.
   * - D3
     - idd_ma took its off current before the first enable, dropped to
       leakage at once on a falling EN, and counted 3.24 nC in the first
       microsecond after an enable against 3.84 to 4.50 nC.
     - low
     - IDD_OFF_MA is read at the end of an EN-low interval that follows an
       on interval. The current falls with IDD_FALL_S (3.8 to 7.1 ns) and
       rises with IDD_RISE_S (25 to 80 ns), placed so that it enters its
       2 % band when the enable delay ends. The charge in the first
       microsecond after the first enable differs from the transistors' by
       at most 0.0012 nC (ss_hot), of 2.35 to 5.56 nC.
     - ``model.charge_err_nc`` and ``model.idd_off_ua`` against
       ``model.model_idd_off_ma`` at every corner; tests/model.test
       (bench-supply and tb-supply).
   * - D4
     - The sampled update delayed the output by half a sample, a phase
       error of up to 2.0 degrees at the band edges.
     - low
     - The output is the mean of the state before and after each update,
       which takes out the half-sample lag and leaves 2·pi·B·TS²/12 (about
       8 ps). The port table says so. The phase error is printed at 2.40
       and 2.48 GHz in both modes: at most 0.17 degrees (ss_cold, 2.40 GHz,
       both modes).
     - ``model.s21_phase_err_2400_deg``, ``model.s21_phase_err_2480_deg``
       and the same figures of model_lowgain at every corner;
       tests/model.test (bench-response and tb-no-sample-delay).
   * - D5
     - Verilator 5.046 stopped on eight lint warnings, SEED changed
       nothing, and the testbench did not compile in Verilator.
     - low
     - The model is clean under ``verilator --lint-only -Wall``. Its noise
       draws from a seed variable set from SEED, advanced through a copy,
       and a literal default density no longer merges two instances'
       parameter sets in Verilator. The testbench compiles in both
       simulators. .ci/run checks that Verilator is installed.
     - tests/model_simulators.test under ``make test``: the lint, S21 at
       2.44 GHz and the noise of two seeds in Icarus and Verilator, and
       the testbench in both.
   * - D6
     - The datasheet gave the compression gap beyond the 1 dB point as
       0.8 dB where the runs gave 0.92 dB, several tables carried no tag or
       bench, and the kit's 1/f share of the noise figure was not listed.
     - low
     - The compression gap is written by tcl/datasheet.tcl from the runs at
       every corner. Every table is tagged and names its bench. The noise
       and noise_lowgain benches print the 1/f share from a per-device
       noise summary (tcl/noise_share.tcl): 2.4 to 6.1 % of F - 1 in high gain
       (0.05 to 0.09 dB of the noise figure) and 6.0 to 27.8 % in low gain
       (0.22 to 1.01 dB).
     - ``make datasheet``; tests/datasheet.test and
       tests/noise_share.test under ``make test``.
   * - L1
     - The compression staircase held each level about 10 ns, while at
       ss_cold the gain at -12 dBm kept rising with a time constant of
       about 67 ns, so the P1dB and c3 read 0.4 to 0.8 dB pessimistic.
     - medium
     - Most of the drift was integration error (doc/failures.rst). Both
       staircases run at reltol 1e-4 and vntol 10 nV and print M1's gate
       offset from VG at every level. The levels about each mode's 1 dB
       point are read 6 to 12 and 55 to 61 cycles after their step, and
       the short levels 6 to 12 cycles after theirs. The largest change
       between the two readings is 0.0061 dB (high gain, tt), and the gate
       stays within
       0.71 mV (low gain, ss_cold) of VG up to the highest held level. The P1dB
       holds for a
       blocker that has been steady for about 5 ns or more.
     - ``model.window_change_db``, ``model_lowgain.window_change_db`` and
       the gate offsets (``gate_m12_mv`` and so on) at every corner.
   * - L2
     - The datasheet said that past the 1 dB point the model reads strong
       blockers optimistically, which holds at tt only. At ss_cold the
       model was 1.75 dB pessimistic at -5 dBm.
     - low
     - The datasheet gives the transistors' gain and the model's beside
       each other at every level of the staircase and every corner, with
       the gap by corner.
     - ``make datasheet`` (model_compression.txt and the staircase of the
       model bench at every corner).
   * - L3
     - "Full two-tone linearity is taken on the model" read as if a
       two-tone run stood behind the IIP3 row, while the model's IIP3 is
       its P1dB plus 9.6 dB by construction.
     - low
     - The datasheet says how the model's IIP3 follows from its cubic.
       ``make two-tone`` runs two tones at 2.43 and 2.45 GHz (-40 to
       -30 dBm) on the extracted transistors at each corner, outside CI.
       On commit de6f5a5 it gives IIP3 of -0.29 dBm at tt, -3.15 dBm at
       ss_cold, +0.20 dBm at ss_hot and -3.07 dBm at ff_cold, with IM3 slopes
       of 3.02 to 3.13 and the two products' intercepts apart by up to 0.51 dB
       (ff_cold), against the model's -0.63, -3.11, -0.27 and -2.24 dBm.
     - ``make two-tone`` (benches/two_tone.spice, tcl/two_tone.tcl), its
       figures in the datasheet beside the model's; tests/two_tone.test.
   * - L4
     - The documents omitted that the figures need VDD and VSS ideal at RF,
       and that high gain's cascodes pass the highest supply below the
       input P1dB.
     - medium
     - Datasheet rows and README sentences state both.
     - No run; documents only.
