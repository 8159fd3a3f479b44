# sugarmatch

sugarmatch is a 2.4 GHz single-ended cascode low-noise amplifier with
inductive source degeneration, for the Bluetooth receiver of a low-power radio
SoC on SKY130. Its input stays matched to 50 ohm over process, supply,
temperature and extraction. In the degenerated stage Re(Zin) = gm·Ls/Cgs,
and a constant-gm bias sets the gm of the input device from a res_high_po
resistor instead of from mobility and threshold.

```
 VDD ───────────────┬───────────────────────────── tank ──┐
                    Ld (coil, Q 10)                       Cdec
                    ├── C1 ──┬── RFOUT (50 ohm)            │
            VCAS ── M2       C2                           VSS
                    │        │
 RFIN ─ Cdc ─ Lg ── M1      VSS            input_match: Cdc, Lg, Ls
              │     │
            Rfeed   Ls ── VSS
              │
 VG, VCAS ── cgm_bias ── startup ── enable ── EN
             (Ma, Ma2, Mb, Mb2, Mc, M3, M4, M5, Rset)
```

The bias loop is a beta multiplier with low-voltage cascodes. Ma is a 1/24
replica of M1 and Mb is four times Ma with Rset in its source, so gm(Ma)
follows 1/Rset. M1 takes its gate from the loop through Rfeed and its
current is 24 times that of Ma. The start-up circuit senses the mirrored loop
current and pulls the mirror gate down until the loop runs, so it fires again
after an EN-low pulse of any length. With EN low the mirror gates go to VDD,
VG goes to VSS and the supply current falls to leakage. VCAS is left
undriven while EN is low, so Ccas keeps its charge and the cascodes conduct
as soon as EN rises again.

## What the constant-gm bias does

The loop holds gm(Ma)·Rset near 1 (1.06 at tt, op bench, schematic), so
gm(M1) follows 1/Rset. Rset itself moves with the resistor corner and
temperature, so gm(M1) and the supply current spread more with the loop
than with a fixed current. What the loop narrows is the real part of the
input impedance. The table compares the design with a copy of the same LNA
biased from a fixed current (sugarmatch_fixed, which places the same pair
wiring, taken from the extracted core, and the same gate resistance). Both
come from `make crossings-locked` and `make crossings` (13 corners, the
four sign-off corners and nine crossings) on commit 80852e5, with the core
extracted. See doc/crossings.rst.

| Figure over 13 corners | Constant-gm bias | Fixed current |
|---|---|---|
| Re(Zin) at 2.4 GHz | 46.8 to 53.7 ohm | 42.6 to 58.0 ohm |
| Im(Zin) at 2.4 GHz | -7.3 to +1.8 ohm | -5.5 to +2.7 ohm |
| Worst S11 at 2.4 GHz | -22.2 dB (ff_cold) | -21.8 dB (ff_hot_1v62_rclow) |
| Supply current | 3.08 to 7.37 mA | 4.61 to 4.99 mA |

The loop halves the spread of Re(Zin) and gains 0.4 dB on the worst S11.
The rest of the S11 error is the input resonance moving with the MIM and
gate capacitance, which no bias removes.

## Results

Every locked row of the specification is met at tt, ss_cold, ss_hot and
ff_cold with the core drawn and extracted, except the two rows of the
behavioural model, which is not built yet. The extracted column comes from
`signoff run signoff/sugarmatch.toml` on commit cbb9e64, with lna_core
extracted from build/layout/lna_core.gds and input_match and tank on their
schematics. signoff labels these rows "met on the schematic" because two of
the three cells have no layout, while its note names only input_match and
tank as simulated from SPICE. The schematic column comes from
`signoff sim signoff/sugarmatch.toml BENCH --corner C --schematic
--samples 0` for each bench and corner on the same commit, with the mismatch
row from `signoff sim ... sp --corner tt --schematic`. The core's schematic
holds kit devices only and no wire loads. Each cell gives the worst of the
four corners and where it occurs.

| Figure | Limit | Schematic | Extracted core |
|---|---|---|---|
| S11 at 2.4 GHz | at most -10 dB | -16.9 dB (ff_cold) | -22.2 dB (ff_cold) |
| S11 over 10 mismatch samples | at most -10 dB | -20.7 dB (tt) | -26.1 dB (tt) |
| S21 at 2.4 GHz | at least 11 dB | 13.8 dB (ss_cold) | 13.3 dB (ss_cold) |
| S12 at 2.4 GHz | at most -25 dB | -37.6 dB (ff_cold) | -36.8 dB (ff_cold) |
| Rollett K, least from 0.1 to 10 GHz | above 1 | 2.83 (ff_cold) | 1.34 (ff_cold) |
| abs(Delta), greatest from 0.1 to 10 GHz | below 1 | 0.9919 (ss_hot) | 0.9919 (ss_hot) |
| Noise figure at 2.4 GHz | at most 4.0 dB | 2.79 dB (ss_hot) | 2.84 dB (ss_hot) |
| Noise figure at tt (stretch) | at most 3.0 dB | 2.26 dB | 2.27 dB |
| Bias current error from 1 us after each enable | at most 2 % | 0.035 % (ss_cold) | 0.058 % (tt) |
| Supply power at tt | at most 12 mW | 8.84 mW | 8.76 mW |
| Transducer gain of a -30 dBm 2.44 GHz tone | at least 11 dB | 13.1 dB (ss_cold) | 12.5 dB (ss_cold) |
| Start-up gate at the end of every on interval (own row) | at most 100 mV | 3.5 mV (ff_cold) | 0.75 mV (ff_cold) |
| Time into the 2 % band after each enable (own row) | at most 1000 ns | 589 ns (ss_hot) | 596 ns (ss_hot) |
| Peak supply current over its final value (own row) | at most 1.5 | 1.0006 (ff_cold) | 1.034 (ss_cold) |
| S11 of the fixed-current copy (printed only) | | -22.2 dB (ss_cold) | -22.2 dB (ss_cold), schematic copy |

The fixed-current copy is always a schematic, so its two columns are the
same run of the same netlist. The peak of 1.034 at ss_cold on the extracted
core is the first enable after power-up, when Ccas starts empty.

![S-parameters at tt](doc/plots/sparams_tt.png)

![Supply current through power-up and re-enables](doc/plots/startup_tt.png)

The plots are made by `make plots` (gnuplot, from the sp and startup benches
at tt with the core extracted). The startup bench powers up, enables, and
then re-enables after EN-low intervals of 3 us, 5 ns, 20 ns, 100 ns and
1 us, and after a train of ten 20 ns EN-low pulses 200 ns apart.

## Drawn core

The core (input pair, cascode, bias loop with its replica, start-up and
enable) is drawn by layout/lna_core.tcl, a Magic script that places the
kit's device generators and paints the wires. `signoff run
signoff/lna_core.toml` on commit cbb9e64 ends SIGNOFF PASS: zero errors in
the kit's KLayout deck and in Magic's full rules, an LVS match, the
capacitance extraction, and S11 at 2.4 GHz with the core extracted at every
corner. The core takes 5956 um² (lna_core.area_um2 from that run, about
95 um × 63 um). Lg, Ls, Ld, Cdc and the tap capacitors stay outside it.

![Drawn core](doc/plots/lna_core_layout.png)

| Part | Placement |
|---|---|
| M1 | four rows of 24 fingers of 5 um / 0.15 um at the west edge, GATE on the west |
| M2 | two rows of 24 fingers above M1, DRAIN on the north |
| Ma, Mb | one common-centroid row of 4 A and 16 B one-finger units with a dummy at each end, beside M1 in the same orientation |
| M3, M4, M5, Ms | one row of 10 um / 1 um fingers, M3 and M4 alternating, dummies at both ends |
| Ccas | 2 × 2 MIM units of 20.5 um, carried with m = 4 in the sheet |
| start-up, enable | a strip along the south edge, EN there |

The extracted GATE net carries 49.9 fF, of which the route adds about
26 fF. The cascode node MID carries 157 fF, mostly to M1's source strap.
M1's poly gate resistance (5.6 ohm) is simulated as an estimate in
spice/pair_estimates.spice, because the kit's model and the
capacitance-only extraction both leave it out.

## Commands

```
make              # netlists, the layout, every bench at tt, and the results table
make test         # Tcl tests, the scikit-rf cross-check, and signoff run on both configurations
make layout       # build/layout/lna_core.gds from layout/lna_core.tcl
make layout-plot  # doc/plots/lna_core_layout.png from the GDS
make crossings    # every bench at the nine crossings, outside CI (doc/crossings.rst)
make plots        # doc/plots/sparams_tt.png and startup_tt.png
```

`make netlist` writes the netlists of the xschem leaves into build/netlist,
`make sim-BENCH` runs one bench at tt, and `make sim-op` prints the loop's
operating point (gm(Ma)·Rset, leg currents) from the schematic, since it
reads devices by name. The CI script .ci/run installs what it needs and
runs `make test`. Its last full run, on a fresh clone of commit 6c9060d with an empty HOME on 8 cores, took 81 s of wall time (1 min 21 s).

## Tools

The project needs ngspice 45, xschem, Magic, netgen, KLayout, Tcl 8.6,
Python 3 with scikit-rf (in the venv build/venv that .ci/run makes), the
SKY130 kit under `$PDK_ROOT`, gnuplot for the plots, and `signoff`, the
sign-off command. `signoff run` holds every bench to the specification's
locked rows at tt, ss_cold, ss_hot and ff_cold, with a fixed-seed mismatch
run for S11, and checks the drawn core's DRC, LVS and extraction. Only its
last line SIGNOFF PASS is signed off. signoff/lna_core.toml ends SIGNOFF
PASS. signoff/sugarmatch.toml ends SIGNOFF OPEN, and signoff/pending lists
what is still open, with its reason.

## Blocks and ports

| Block | File | Contents |
|---|---|---|
| lna_pair | xschem/lna_pair.sch | M1 input device, M2 cascode |
| cgm_bias | xschem/cgm_bias.sch | constant-gm loop, Rset, Rfeed, Ccas |
| startup | xschem/startup.sch | start-up of the loop, gated by EN |
| enable | xschem/enable.sch | EN inverter and the power-down switches |
| input_match | xschem/input_match.sch | Cdc (cap_mim_m3_1), Lg and Ls |
| tank | xschem/tank.sch | Ld, the C1 and C2 tap, supply decoupling |
| coil | xschem/coil.sch | ideal L with the series R that gives Q = 10 at 2.4 GHz |
| fixed_bias | xschem/fixed_bias.sch | replica legs and Rfeed fed from outside currents |
| lna_core | spice/lna_core.spice, layout/lna_core.tcl | lna_pair, cgm_bias, startup, enable (the drawn core) |
| pair estimates | spice/pair_estimates.spice | M1's gate resistance for both tops, the pair's extracted wiring for the fixed copy |
| sugarmatch | spice/sugarmatch.spice | lna_core, input_match, tank, estimated routes to the coils |
| sugarmatch_fixed | spice/sugarmatch_fixed.spice | the same LNA biased by fixed_bias |

The sheets are the sources. Edit them in xschem.

| Port | Direction | Description |
|---|---|---|
| RFIN | in | 50 ohm RF input, DC blocked by Cdc |
| RFOUT | out | 50 ohm RF output from the C1 and C2 tap, with no DC path inside |
| EN | in | 1.8 V CMOS enable, high is on |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Benches

| Bench | Deck | Prints |
|---|---|---|
| sp | benches/sp.spice | s11_db, s21_db, s12_db, s22_db at 2.4 GHz, Re and Im of Zin, headroom; k_min and delta_max from tcl/stability.tcl |
| noise | benches/noise.spice | nf_db, with the source referred to 290 K at every corner |
| startup | benches/startup.spice | settle_pct, settle_ns and peak_ratio over seven judged enables, power_mw, off_ua, startup_gate_mv, vg90_ns |
| func | benches/func.spice | gain_db of a -30 dBm 2.44 GHz tone after power-up |
| fixed | benches/fixed.spice | s11_db, Re and Im of Zin of the fixed-current copy |
| op | benches/op.spice | gm(Ma)·Rset and leg currents, schematic only, binds no row |

The benches probe only VG, VCAS and KICK inside the core, which are nets of
lna_core and labelled in the layout's top cell, so they run unchanged on the
extracted core.

## Planted faults

Each fault is a patch in tests/faults that `signoff run` applies to a copy,
rebuilds, and must see fail.

| Fault | Slip | Caught by |
|---|---|---|
| startup_sense_weak | the start-up sense device Ms drawn 1 um wide instead of 10 um, in the sheet and the layout | row startup_off |
| startup_once | the sense node's pull-down chain replaced by one MIM unit, so the start-up fires at the first enable only | row bias_settling |
| bias_unit_swap | one letter of the common-centroid pattern swapped, so Ma has 5 units and Mb 15 | LVS of lna_core |

The design review is kept in doc/design_review.rst, the crossings in
doc/crossings.rst, and the design failures met so far in doc/failures.rst.
