# sugarmatch

sugarmatch is a 2.4 GHz single-ended cascode low-noise amplifier with
inductive source degeneration, for the Bluetooth receiver of a low-power radio
SoC on SKY130. Its input stays matched to 50 ohm over process, supply,
temperature and extraction. In the degenerated stage Re(Zin) = gm·Ls/Cgs,
and a constant-gm bias sets the gm of the input device from a res_high_po
resistor instead of from mobility and threshold. The datasheet,
doc/datasheet.md, gives every figure at every corner for placing the IP.

```
 VDD ───────────────┬───────────────────────────── tank ──┐
                    Ld (coil, Q 10)                       Cdec
                    ├── C1 ──┬── RFOUT (50 ohm)            │
                    │        C2                           VSS
                    │        │
 VCAS, GB ── M2a, M2b       VSS       GC ── M2c ── VDD
                    │                        │
                    ├──────── MID ───────────┘
 RFIN ─ Cdc ─ Lg ── M1                    input_match: Cdc, Lg, Ls
              │     │
            Rfeed   Ls ── VSS
              │
 VG, VCAS ── cgm_bias ── startup ── enable ── EN
              │ VCASR
             cascode_switch (GB, GC, Cgb, Cgc) ── LOWGAIN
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

The loop holds gm(Ma)·Rset near 1 (1.06 at tt, `make sim-op` on commit
220201c, schematic), so
gm(M1) follows 1/Rset. Rset itself moves with the resistor corner and
temperature, so gm(M1) and the supply current spread more with the loop
than with a fixed current. What the loop narrows is the real part of the
input impedance. The table compares the design with a copy of the same LNA
biased from a fixed current (sugarmatch_fixed, which places the same pair
wiring, taken from the extracted core, and the same gate resistance), in
high gain. Both come from `make crossings-runs` on commit dbb28d5 (13
corners, the four sign-off corners and nine crossings), with the core
extracted. See doc/crossings.rst.

| Figure over 13 corners | Constant-gm bias | Fixed current |
|---|---|---|
| Re(Zin) at 2.4 GHz | 46.9 to 53.5 ohm | 43.1 to 58.3 ohm |
| Im(Zin) at 2.4 GHz | -5.0 to +8.3 ohm | -1.3 to +10.0 ohm |
| Worst S11 at 2.4 GHz | -21.6 dB (ff_hot_1v62_rchigh) | -20.1 dB (ff_hot_1v62_rchigh) |
| Supply current | 3.20 to 7.63 mA | 4.61 to 5.00 mA |

The loop narrows the spread of Re(Zin) from 15.1 ohm to 6.6 ohm. The worst
S11 of both copies lies at the same crossing, fast transistors at 85 C and
1.62 V with high passives, where the loop gives 1.5 dB more margin.

## Gain step

LOWGAIN high hands the next stage about 12 dB less signal, for when a strong
blocker would overdrive the mixer and baseband behind the LNA. The cascode is
split into three devices of the same finger geometry on MID, the node above
M1: M2a (12 fingers) always drains into the tank, M2b (36 fingers) drains
into the tank in high gain, and M2c (36 fingers) drains into VDD in low gain.
The off one of M2b and M2c has its gate at VSS. In both modes 48 fingers
carry M1's current, so the supply current and the bias loop stay as they
are, and in low gain the tank sees 12/48 of the signal current.

The switched gates GB and GC take their voltage from VCASR, a copy of the
M5-into-Mc leg (M6 into Mcr, about 0.2 mA), so the loop's VCAS and Ccas
never supply switching charge. Each gate carries its own 3.4 pF MIM, which
grounds it at RF, so the switches can be small. The switches follow LOWGAIN
alone, and an EN edge never moves them.

The mode is not meant to raise the input P1dB, and it raises it little.
Steering acts above MID, so M1 sees the same gate swing in both modes. In
the runs named below the low-gain input P1dB lies 0.3 dB (ss_cold) to
2.0 dB (tt) above high gain's. Use the mode to protect the stages after the
LNA. A step ahead of M1, such as a switched attenuator at RFIN, would be
needed to protect the LNA itself. Nor is the P1dB a safe input level: in
high gain the cascodes' drain-source voltage rises above the highest
supply at inputs below the input P1dB, and no largest safe input is
stated.

| Figure, worst of the four corners | High gain | Low gain |
|---|---|---|
| S21 at 2.44 GHz | 13.46 to 15.69 dB | 1.84 to 3.61 dB |
| Step at 2.44 GHz (row gain_step, 10 to 14 dB) | | 11.62 dB (ss_cold) to 12.11 dB (ff_cold) |
| Change of S21's phase at 2.44 GHz | | -2.8 to -4.9 degrees |
| S11 at 2.40 GHz (rows s11, lowgain_s11_2400) | -23.8 dB (ss_cold) | -17.9 dB (ff_cold) |
| S11 at 2.48 GHz (row lowgain_s11_2480 in low gain) | -18.7 dB (tt) | -21.8 dB (ss_cold) |
| Frequency of the least S11 | 2.32 to 2.45 GHz | 2.38 to 2.56 GHz |
| Im(Zin) | -5.0 to 6.2 ohm at 2.4 GHz | -9.6 to 5.0 ohm at 2.44 GHz |
| Noise figure at 2.4 GHz | 1.70 to 2.94 dB | 5.92 to 7.53 dB |
| Rollett K, least from 0.1 to 10 GHz | 1.53 (ff_cold) | 12.6 (ss_cold) |
| Input P1dB at 2.44 GHz | -12.7 dBm (ss_cold) to -10.3 dBm (ss_hot) | -12.4 dBm (ss_cold) to -8.4 dBm (ss_hot) |

| Mode change | Worst of the four corners | Limit |
|---|---|---|
| Output within 0.5 dB after LOWGAIN rises (to low gain) | 88.8 ns (ss_cold) | 100 ns (row gain_switch_ns) |
| Output within 0.5 dB after LOWGAIN falls (to high gain) | 61.8 ns (ss_cold) | 100 ns (row gain_switch_ns) |
| Movement of the loop's VCAS | 2.2 mV (ff_cold) | 10 mV (row vcas_step_mv) |
| Step of the tone's gain at the end of each hold | 11.63 dB (ss_cold) | 10 to 14 dB (row tone_gain_step) |

The figures come from `signoff run signoff/sugarmatch.toml` on commit
3cbe8a9 with the core extracted (the sp, sp_lowgain, noise and func
benches), except the low-gain noise figure, which comes from `signoff sim
signoff/sugarmatch.toml noise_lowgain` at the four corners on the same
circuits, and the input P1dB, which comes from the staircases of the model
and model_lowgain benches in `make datasheet-runs` on commit ffc25ed (the
same circuits). The noise figure rises in low gain because the tank and
load noise are referred through 12 dB less gain. The staircases run at
reltol 1e-4 and vntol 10 nV, without which a strong tone pumps M1's gate
off VG in the simulation. Since commit f1d4103 they start from the
operating point with the supply up and EN high, with the step capped at
1/64 of the tone period, instead of crossing the power-up with a step
guide; `make datasheet-runs` on f1d4103 gives the same input P1dB ranges
as the table above to 0.1 dB (doc/failures.rst). They read the levels about the 1 dB point twice,
about 3 ns and 23 ns after each step. The two readings differ by at most
0.006 dB, and M1's gate stays within 0.71 mV of VG up to the highest held
level (doc/failures.rst). The datasheet gives both modes' P1dB at every
corner.

## Results

Every locked row of the specification is met at tt, ss_cold, ss_hot and
ff_cold with the core drawn and extracted, and so is every row of the
project's own. The extracted column comes from `signoff run
signoff/sugarmatch.toml` on commit 3cbe8a9, with lna_core extracted from
build/layout/lna_core.gds and input_match and tank on their schematics
(signoff labels these rows "met on the schematic" because two of the three
cells have no layout). The model rows of that column come from `make
datasheet-runs` on commit ffc25ed, which runs the same benches with
`signoff sim` at the four corners after the model gained its low-gain set.
The schematic column comes from `signoff sim
signoff/sugarmatch.toml sp sp_lowgain noise noise_lowgain startup
startup_lowgain func --corner tt,ss_cold,ss_hot,ff_cold --schematic` on the
same circuits and benches, which does not run the mismatch samples, the
fixed-current copy or the model. Lg and Ld are tuned on the extracted core,
so the schematic's band sits higher. Each cell gives the worst of the four
corners and where it occurs, except the rows held at tt alone.

| Figure | Limit | Schematic | Extracted core |
|---|---|---|---|
| S11 at 2.4 GHz | at most -10 dB | -18.3 dB (ff_cold) | -23.8 dB (ss_cold) |
| S11 over 10 mismatch samples at tt | at most -10 dB | | -25.2 dB |
| S21 at 2.4 GHz | at least 11 dB | 14.5 dB (ss_cold) | 14.0 dB (ss_cold) |
| S12 at 2.4 GHz | at most -25 dB | -39.4 dB (tt) | -38.7 dB (tt) |
| Rollett K, least from 0.1 to 10 GHz | above 1 | 3.15 (ff_cold) | 1.53 (ff_cold) |
| abs(Delta), greatest from 0.1 to 10 GHz | below 1 | 0.9919 (ss_hot) | 0.9919 (ss_hot) |
| Noise figure at 2.4 GHz | at most 4.0 dB | 2.87 dB (ss_hot) | 2.94 dB (ss_hot) |
| Noise figure at tt (stretch) | at most 3.0 dB | 2.31 dB | 2.34 dB |
| Bias current error from 1 us after each enable | at most 2 % | 0.013 % (ss_hot) | 0.013 % (ss_hot) |
| Supply power at tt | at most 12 mW | 9.17 mW | 9.09 mW |
| Transducer gain of a -30 dBm 2.44 GHz tone, tt | at least 11 dB | 15.6 dB | 15.3 dB |
| Transducer gain of a -30 dBm 2.44 GHz tone | at least 11 dB | 14.0 dB (ss_cold) | 13.4 dB (ss_cold) |
| Model S21 error at 2.40 GHz | at most 0.5 dB | | 0.039 dB (ss_cold) |
| Model S21 error at 2.48 GHz | at most 0.5 dB | | 0.037 dB (tt) |
| IIP3 on the model (stretch) | at least -12 dBm | | -3.1 dBm (ss_cold) |
| Start-up gate at the end of every on interval (own row) | at most 100 mV | 0.0044 mV (ss_hot) | 0.0039 mV (ss_hot) |
| Time into the 2 % band after each enable (own row) | at most 1000 ns | 607 ns (ss_hot) | 604 ns (ss_hot) |
| Peak supply current over its final value (own row) | at most 1.5 | 1.000 | 1.000 |
| Least S21 of the model, 2.40 to 2.48 GHz (own row) | at least 11 dB | | 12.78 dB (ss_cold) |
| Model NF error at 2.44 GHz (own row) | at most 0.2 dB | | 0.013 dB (ss_hot) |
| Model enable delay error, worst of seven enables (own row) | at most 2 ns | | 0.37 ns (ss_cold) |
| Model S21 error in low gain at 2.40 GHz (own row) | at most 0.5 dB | | 0.040 dB (ss_cold) |
| Model S21 error in low gain at 2.48 GHz (own row) | at most 0.5 dB | | 0.038 dB (tt) |
| Failed self-checks of the model testbench, high gain and enable (own row) | none | | 0 at every corner (CI on f1d4103) |
| Failed self-checks of the model testbench, low gain (own row) | none | | 0 at every corner (CI on f1d4103) |
| Step, high gain less low gain at 2.44 GHz (own row) | 10 to 14 dB | 11.43 dB (ss_cold) | 11.62 dB (ss_cold) |
| S11 at 2.40 GHz in low gain (own row) | at most -10 dB | -14.4 dB (ff_cold) | -17.9 dB (ff_cold) |
| S11 at 2.48 GHz in low gain (own row) | at most -10 dB | -17.6 dB (ff_cold) | -21.8 dB (ss_cold) |
| Rollett K in low gain (own row) | above 1 | 62.5 (ff_cold) | 12.6 (ss_cold) |
| abs(Delta) in low gain (own row) | below 1 | 0.9918 (ss_hot) | 0.9919 (ss_hot) |
| Output within 0.5 dB after a LOWGAIN edge (own row) | at most 100 ns | 83.1 ns (ss_cold) | 88.8 ns (ss_cold) |
| Step of the tone's gain at the end of each hold (own row) | 10 to 14 dB | 11.44 dB (ss_cold) | 11.63 dB (ss_cold) |
| Movement of the loop's VCAS on a LOWGAIN edge (own row) | at most 10 mV | 2.1 mV (tt) | 2.2 mV (ff_cold) |
| Bias current error after each enable in low gain (own row) | at most 2 % | 0.013 % (ss_hot) | 0.013 % (ss_hot) |
| Peak supply current in low gain (own row) | at most 1.5 | 1.000 | 1.000 |
| Time into the 2 % band in low gain (own row) | at most 1000 ns | 606 ns (ss_hot) | 604 ns (ss_hot) |
| S11 of the fixed-current copy (printed only) | | | -21.2 dB (ss_cold), schematic copy |

The core before the gain step peaked at 1.051 on the first enable at
ss_cold. The drawn gain-step core peaks at 1.000 at every corner in both
modes. doc/datasheet.md gives the figures at every corner in both modes,
the band edges, the mismatch and supply spread of the current, the enable
times, the compression and two-tone intercept, and the model's parameters,
from `make datasheet-runs` on commit ffc25ed.

![S-parameters at tt](doc/plots/sparams_tt.png)

![Supply current through power-up and re-enables](doc/plots/startup_tt.png)

The plots are made by `make plots` (gnuplot) from the runs of `make
datasheet-runs` at tt with the core extracted. The startup bench powers up,
enables, and then re-enables after EN-low intervals of 3 us, 5 ns, 20 ns,
100 ns and 1 us, and after a train of ten 20 ns EN-low pulses 200 ns apart.

## Drawn core

The core (input pair, the three cascodes, the bias loop with its replica and
the VCASR leg, the cascode switches with their MIMs, start-up and enable) is
drawn by layout/lna_core.tcl, a Magic script that places the kit's device
generators and paints the wires. `signoff run signoff/lna_core.toml` on
commit e747bc8 ends SIGNOFF PASS: zero errors in the kit's KLayout deck and
in Magic's full rules, an LVS match, the capacitance extraction, and S11 at
2.4 GHz with the core extracted at every corner. The core takes 11341 um²
(lna_core.area_um2 from that run, 95.0 um × 119.4 um). Lg, Ls, Ld, Cdc and
the tap capacitors stay outside it.

![Drawn core](doc/plots/lna_core_layout.png)

| Part | Placement |
|---|---|
| M1 | four rows of 24 fingers of 5 um / 0.15 um at the west edge, GATE on the west |
| M2a, M2b, M2c | three rows of seven 4-finger units above M1, each row B C C A B B C (A M2a, B M2b, C M2c), so the centroids of the 12, 36 and 36 fingers coincide and B and C share their spread; DRAIN on the north |
| Ma, Mb | one common-centroid row of 4 A and 16 B one-finger units with a dummy at each end, beside M1 in the same orientation |
| M3, M4, M5, Ms | one row of 10 um / 1 um fingers, M3 and M4 alternating, dummies at both ends |
| M6, Mcr | M6 over the middle of the mirror row, Mcr as two copies of Mc below it |
| Ccas | 2 × 2 MIM units of 20.5 um, carried with m = 4 in the sheet |
| Cgb, Cgc | one 4 × 2 array of 20.5 um MIM units on the north edge, its columns taken GB, GC, GB, GC |
| cascode switches | above the west end of the mirror row, LOWGAIN on the west edge |
| start-up, enable | a strip along the south edge, EN there |

In `signoff extract signoff/lna_core.toml` of the core drawn at commit
3cbe8a9 (extracted), the GATE net carries 50.5 fF of wiring and the
cascode node MID 181 fF (157 fF before the third cascode), mostly to M1's source
strap, and M2c's drain columns add 15 fF of it to VDD. M1's poly gate
resistance (5.6 ohm) is simulated as an estimate in
spice/pair_estimates.spice, because the kit's model and the
capacitance-only extraction both leave it out. Rollett K is lower with the
core extracted than on the schematic because the kit's transistor model
gives every device its own 50 ohm body network, which extraction places
once per finger (doc/failures.rst).

## Behavioural model

model/sugarmatch_rnm.sv is a real-number SystemVerilog model of the whole
LNA for your chip's simulations. It works on complex envelopes around
2.44 GHz, sampled every TS (0.25 ns by default). Each gain mode has its own
complex gain with one complex pole fitted over 2.40 to 2.48 GHz, its own
added noise referred to the source and its own cubic compression, clamped
at its peak. The model also covers the gain with EN low, the change of
gain set after a LOWGAIN edge, an enable delay that follows how long EN
was low, and the supply current with its own rise and fall. Its ports carry
the incident wave at RFIN and the wave delivered into 50 ohm at RFOUT in
peak volts, so that S21 = out/in, and the output follows the input with no
sampling delay beyond 2·pi·B·TS²/12 (about 8 ps). It runs in Icarus
Verilog 13 (`iverilog -g2012 -Wall`, no warning) and Verilator 5.046
(`verilator --lint-only -Wall`, clean), and its noise is seeded from SEED
in both.

```systemverilog
sugarmatch_rnm #(
`include "sugarmatch_tt.svh"
) lna (.en(en), .low_gain(low_gain), .in_re(in_re), .in_im(in_im),
       .out_re(out_re), .out_im(out_im), .idd_ma(idd_ma));
```

model/sugarmatch_tt.svh is the parameter set at tt, generated by `make
model-params`. Three command benches fit the model to the extracted circuit
at any corner (`signoff sim signoff/sugarmatch.toml model --corner C`),
each writing its set into its run folder as sugarmatch_params.svh:

| Bench | Runs | Fits |
|---|---|---|
| model | sp with EN high and low, .noise with noiseless port resistors, the startup bench's deck, and a staircase of tone levels in high gain from the operating point | the high-gain set, the gain with EN low, the enable delay and the supply current |
| model_lowgain | the same sp and .noise runs, and a staircase in low gain from the operating point | the low-gain set |
| model_switch | the same sp and .noise runs, and the func bench's deck | the change of set after a LOWGAIN edge; binds no row and runs outside CI |

Each bench then runs the model on model/sugarmatch_tb.sv in Icarus and
prints its agreement with the transistors: S21 and its phase at 2.40 and
2.48 GHz, the noise figure, the time into the 2 % band after each of the
startup pattern's seven enables, the supply charge in the first
microsecond, and the switching times. Both staircases run at reltol 1e-4
and vntol 10 nV and print M1's gate offset from VG at every level, and the
model bench stops if the staircase's operating point draws a supply
current more than 2 % from the powered-up circuit's. A self-check of the
testbench that fails (the enable against the supply current, the 1 dB
point reached, the shape of the noise, the decay of the impulse response)
leaves out the figures that it bears on and is counted in model_failures,
which the rows model_checks and model_lowgain_checks hold at zero.

The benches keep each finished ngspice run under build/model_runs, named by
the SHA-256 digest of its deck with every file that it includes (the kit's
by path), the ngspice start-up file and the simulator's version. A run of
the same deck with the same inputs, as in a fault planted in the model
alone, reads the kept run back and checks its log as it would a fresh one.
`make clean` removes them. The
model's IIP3 follows from its cubic, at its P1dB plus about 9.6 dB, so it
cannot show the two IM3 products apart. `make two-tone` runs two tones on
the transistors at each corner, outside CI, and the datasheet gives both.

sugarmatch has no control logic (EN is a pin), so it has no logic bench,
no OpenROAD flow and no logic fault.

## Commands

```
make                 # netlists, the layout, every bench at tt but func, and the results table (about a minute)
make test            # Tcl and model tests, Touchstone files and the scikit-rf check, signoff run on both configurations
make layout          # build/layout/lna_core.gds from layout/lna_core.tcl
make layout-plot     # doc/plots/lna_core_layout.png from the GDS
make touchstone      # build/touchstone/sugarmatch_CORNER.s2p, the extracted S-parameters of each corner
make model-params    # model/sugarmatch_tt.svh from fresh runs of the three model benches at tt
make two-tone        # two-tone IIP3 of the transistors at the four corners, outside CI
make compression     # compression staircase with long holds in both modes at tt and ss_cold, outside CI
make crossings       # every bench at the nine crossings, outside CI (doc/crossings.rst)
make datasheet-runs  # the runs behind the datasheet, outside CI
make datasheet       # the tables of doc/datasheet.md from those runs
make plots           # the plots of doc/plots from those runs
```

`make netlist` writes the netlists of the xschem leaves into build/netlist,
`make sim-BENCH` runs one bench at tt (`make sim-model` the model bench),
and `make sim-op` prints the loop's operating point (gm(Ma)·Rset, leg
currents) from the schematic, since it reads devices by name. The CI script
.ci/run installs what it needs and runs `make test`, which runs the Tcl
tests and the four touchstone runs four at a time and then `signoff run`
on both configurations. Its last full run, on a fresh clone of commit
c37974c with nothing beside it and an empty HOME on this machine's 8 cores,
took 1269 s of wall time (21 min 9 s): 26 s to install, 63 s for the tests,
the touchstone runs and lna_core's sign-off, 798 s for the sign-off rows of
sugarmatch and 382 s for its planted faults. The run before it, on
f1d4103, took 1592 s on the same machine (1024 s of rows, 444 s of
faults), and one on dfa3238 with ../shared copied beside the clone, so
that signoff compared the lock (LOCK PASS in both configurations), took
1724 s (1164 s of rows, 460 s of faults). The func bench, which holds each gain mode for 300 ns after its
high-gain reading, is the longest single run (12.4 to 13.2 minutes a corner
on c37974c), and the rows cannot end before it does.

## Tools

The project needs ngspice 45, xschem, Magic, netgen, KLayout, Icarus
Verilog 13, Verilator 5.046, Tcl 8.6 with tcllib, Python 3 with scikit-rf (in the venv build/venv that
.ci/run makes), the SKY130 kit under `$PDK_ROOT`, gnuplot for the plots,
and `signoff`, the sign-off command. `signoff run` holds every bench to the
specification's locked rows at tt, ss_cold, ss_hot and ff_cold, with a
fixed-seed mismatch run for S11, runs the planted faults, and checks the
drawn core's DRC, LVS and extraction. Only its last line SIGNOFF PASS is
signed off. Both signoff/lna_core.toml and signoff/sugarmatch.toml end
SIGNOFF PASS, and signoff/pending is empty.

## Blocks and ports

| Block | File | Contents |
|---|---|---|
| lna_pair | xschem/lna_pair.sch | M1 input device, the cascodes M2a, M2b and M2c on MID |
| cgm_bias | xschem/cgm_bias.sch | constant-gm loop, Rset, Rfeed, Ccas, and the VCASR leg (M6 into Mcr) |
| cascode_switch | xschem/cascode_switch.sch | the switches that put GB and GC on VCASR or VSS, and their local MIMs Cgb and Cgc |
| startup | xschem/startup.sch | start-up of the loop, gated by EN |
| enable | xschem/enable.sch | EN inverter and the power-down switches |
| input_match | xschem/input_match.sch | Cdc (cap_mim_m3_1), Lg (7.1 nH) and Ls (0.7 nH) |
| tank | xschem/tank.sch | Ld (2.8 nH), the C1 and C2 tap, supply decoupling |
| coil | xschem/coil.sch | ideal L with the series R that gives Q = 10 at 2.4 GHz |
| fixed_bias | xschem/fixed_bias.sch | replica legs and Rfeed fed from outside currents |
| lna_core | spice/lna_core.spice, layout/lna_core.tcl | lna_pair, cgm_bias, cascode_switch, startup, enable (the drawn core) |
| pair estimates | spice/pair_estimates.spice | M1's gate resistance for both tops, the pair's extracted wiring for the fixed copy |
| sugarmatch | spice/sugarmatch.spice, spice/sugarmatch_top.spice | the cells, and the top with the estimated routes to the coils |
| sugarmatch_fixed | spice/sugarmatch_fixed.spice | the same LNA biased by fixed_bias |
| model | model/sugarmatch_rnm.sv | the behavioural model |

The sheets are the sources. Edit them in xschem. spice/sugarmatch_top.spice
holds no cell of its own, so that the model bench can place it after
signoff's netlist of the cells.

| Port | Direction | Description |
|---|---|---|
| RFIN | in | 50 ohm RF input, DC blocked by Cdc |
| RFOUT | out | 50 ohm RF output from the C1 and C2 tap, with no DC path inside |
| EN | in | 1.8 V CMOS enable, high is on |
| LOWGAIN | in | 1.8 V CMOS, high selects low gain (about 12 dB less) |
| VDD, VSS | supply | 1.62 to 1.98 V |

VDD and VSS are taken ideal at RF at the IP's pins, with the source at
RFIN and the load at RFOUT returned to VSS. Every figure is taken so.
Inductance in the supply or ground path resonates with Cdec or couples
the output into the input, and can take the gain, the match and Rollett K
past their limits.

## Benches

| Bench | Deck | Prints |
|---|---|---|
| sp | benches/sp.spice | s11_db, s21_db, s12_db, s22_db at 2.4 GHz, S11 and S21 at 2.40, 2.44 and 2.48 GHz, the frequencies of the least S11 and greatest S21, Re and Im of Zin, headroom; k_min and delta_max from tcl/stability.tcl |
| noise | benches/noise.spice | nf_db at 2.4 GHz, with the source referred to 290 K at every corner, and NF from 2.2 to 2.6 GHz for the plot; tcl/noise_share.tcl prints the kit's 1/f share of the noise figure from a per-device summary |
| startup | benches/startup.spice | settle_pct, settle_ns and peak_ratio over seven judged enables, each enable's entry time from its edge and from EN crossing VDD/2, power_mw, off_ua, startup_gate_mv, vg90_ns |
| sp_lowgain | benches/sp_lowgain.spice | the same S-parameters in low gain, Im(Zin) and the frequency of the least S11, and gain_step_db and phase_step_deg against high gain at 2.44 GHz; k_min and delta_max from tcl/stability.tcl |
| noise_lowgain | benches/noise_lowgain.spice | nf_db at 2.40 GHz and nf_2440_db in low gain, and the 1/f share as for noise; binds no row |
| startup_lowgain | benches/startup_lowgain.spice | the startup figures with LOWGAIN high at every enable, after one LOWGAIN edge during the ramp and a 1 us LOWGAIN-low pulse while EN is low |
| func | benches/func.spice | gain_db of a -30 dBm 2.44 GHz tone after power-up, then LOWGAIN high for 300 ns and low for 300 ns; tcl/gain_switch.tcl prints lowgain_gain_db, switch_to_low_ns, switch_to_high_ns, gain_switch_ns, tone_step_db and vcas_step_mv from the envelope of each whole cycle |
| compression | benches/compression.spice | input P1dB from eleven tone levels held 100 ns each, run by `make compression` in both modes at tt and ss_cold, outside CI and binding no row |
| fixed | benches/fixed.spice | s11_db, Re and Im of Zin of the fixed-current copy |
| model | model/extract.tcl (a command) | s21_err_2400_db, s21_err_2480_db and their phase errors, iip3_dbm, s21_min_db, nf_err_db, delay_err_ns over seven enables, charge_err_nc, the transistors' high-gain P1dB, the fitted parameters and the transistors' figures beside them |
| model_lowgain | model/extract.tcl lowgain (a command) | the same S21, phase and noise figures in low gain, the transistors' low-gain P1dB and the low-gain set |
| model_switch | model/extract.tcl switch (a command) | switch_err_ns, the model's switching times against the func deck's, and TO_LOW_S and TO_HIGH_S; binds no row, outside CI |
| two_tone | benches/two_tone.spice | iip3_dbm of the transistors from tones at 2.43 and 2.45 GHz at -40, -35 and -30 dBm, each IM3 product's own intercept and the IM3 slope, from tcl/two_tone.tcl; run by `make two-tone`, outside CI and binding no row |
| op | benches/op.spice | gm(Ma)·Rset and leg currents, schematic only, binds no row |

The benches probe only VG, VCAS and KICK inside the core, which are nets of
lna_core and labelled in the layout's top cell, so they run unchanged on the
extracted core. Every bench drives LOWGAIN through 1 kohm, low unless its
name says otherwise. The startup bench caps its time step with a step guide for
1 us after each judged enable, so that the first enable's peak does not
depend on the integrator (doc/failures.rst).

## Planted faults

Each fault is a patch in tests/faults that `signoff run` applies to a copy,
rebuilds, and must see fail. All seven were caught in the CI run named under
Commands.

| Fault | Slip | Caught by |
|---|---|---|
| startup_sense_weak | the start-up sense device Ms drawn 1 um wide instead of 10 um, in the sheet and the layout | row startup_off |
| startup_once | the sense node's pull-down chain replaced by one MIM unit, so the start-up fires at the first enable only | row bias_settling |
| bias_unit_swap | one letter of the common-centroid pattern swapped, so Ma has 5 units and Mb 15 | LVS of lna_core |
| model_input_halved | the model takes its input as the source EMF and halves it, so its gain falls by 6 dB | row model_s21_2400 |
| model_lowgain_polarity | the model reads low_gain as active low, so it runs its high-gain set in low gain | row model_lowgain_s21_2400 |
| tank_coil_slip | the tank coil Ld entered as 3.8 nH instead of 2.8 nH, which moves the transistors and the model alike | row s21_min_db (7.9 dB at ss_cold) |
| cascode_drain_slip | M2c's drain tied to DRAIN instead of VDD, in the sheet and the layout, so low gain keeps all 84 fingers in the tank | row gain_step (-0.008 dB at ff_cold) |

The datasheet is doc/datasheet.md. The design review is kept in
doc/design_review.rst, the crossings in doc/crossings.rst, and the design
failures met so far in doc/failures.rst.
