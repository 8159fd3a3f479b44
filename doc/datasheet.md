# sugarmatch datasheet

sugarmatch is a 2.4 GHz single-ended cascode low-noise amplifier with
inductive source degeneration for the Bluetooth receiver of a radio SoC on
SKY130. A constant-gm bias sets the input device's gm from a res_high_po
resistor, so the real part of the input impedance, gm·Ls/Cgs, spreads less
over process, supply and temperature than it would with a fixed bias
current. The core (input pair, cascode, bias loop, start-up and enable) is
drawn. The coils Lg, Ls and Ld, the DC block, the output tap and the supply
decoupling are placed outside it.

Every figure is tagged:

| Tag | Meaning |
|---|---|
| extracted | lna_core extracted from its layout (capacitance only), input_match and tank on their schematics with estimated routes and M1's gate resistance |
| schematic | every cell on its schematic |
| model | the behavioural model in Icarus, with parameters fitted to the extracted circuit at the same corner |

The tables below are written by `tcl/datasheet.tcl` from the runs of
`make datasheet-runs`, which simulates every bench at the four sign-off
corners with `signoff sim` and the drawn core's sign-off with `signoff run
signoff/lna_core.toml`. Run `make datasheet-runs datasheet plots` to renew
them.

<!-- table commit: written by tcl/datasheet.tcl -->
These tables come from `make datasheet-runs` and `make datasheet` on commit 98dbfe3.
<!-- end of table commit -->

## Pins

| Pin | Direction | Description |
|---|---|---|
| RFIN | in | 50 ohm RF input, DC blocked by a 5 pF MIM capacitor |
| RFOUT | out | 50 ohm RF output from the capacitive tap of the drain tank, with no DC path inside |
| EN | in | 1.8 V CMOS enable, high is on |
| LOWGAIN | in | 1.8 V CMOS, high selects low gain, about 12 dB less |
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground and substrate |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Source and load | 50 ohm |
| Band | 2.400 to 2.4835 GHz |
| EN | rises after the supply has settled; the enable figures hold for a 1 ns edge driven through 1 kohm |
| Coils | Q of 10 at 2.4 GHz (Lg 7.1 nH, Ls 0.7 nH, Ld 2.8 nH) |

The four corners are tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C, resistors
and MIM high), ss_hot (1.62 V, 85 C, resistors and MIM high) and ff_cold
(1.98 V, -40 C, resistors and MIM low). Nine crossings of these (slow
transistors with low passives, fast transistors with high ones and at low
supply, the typical corner at both supply ends, and the skewed processes)
are reported in doc/crossings.rst.

## Results

Each row holds at every corner unless its limit says otherwise. Rows
marked "own row" are the project's own bounds beside the specification's.

<!-- table results: written by tcl/datasheet.tcl -->
| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|---|
| S11 at 2.4 GHz (dB) | at most -10 | -27.8 | -32.5 | -26.5 | -16.7 | extracted |
| S21 at 2.4 GHz (dB) | at least 11 | 15.28 | 14.14 | 14.41 | 15.03 | extracted |
| S12 at 2.4 GHz (dB) | at most -25 | -37.6 | -39.9 | -40.1 | -38.1 | extracted |
| Rollett K, least from 0.1 to 10 GHz | above 1 | 1.658 | 1.702 | 1.655 | 1.359 | extracted |
| abs(Delta), greatest from 0.1 to 10 GHz | below 1 | 0.9914 | 0.9917 | 0.9919 | 0.9907 | extracted |
| Noise figure at 2.4 GHz (dB) | at most 4.0, 3.0 at tt (stretch) | 2.25 | 2.01 | 2.83 | 1.64 | extracted |
| Bias current error from 1 us after each enable (%) | at most 2 | 0.00017 | 0.0053 | 0.011 | 4.5e-06 | extracted |
| Supply power (mW) | at most 12 at tt | 8.76 | 5.00 | 6.92 | 11.82 | extracted |
| Transducer gain, -30 dBm tone at 2.44 GHz (dB) | at least 11 | 15.38 | 13.64 | 13.92 | 15.50 | extracted |
| Model S21 error at 2.40 GHz (dB) | at most 0.5 | 0.031 | 0.034 | 0.034 | 0.016 | model against extracted |
| Model S21 error at 2.48 GHz (dB) | at most 0.5 | 0.031 | 0.023 | 0.023 | 0.029 | model against extracted |
| IIP3 (dBm) | at least -12 (stretch) | -0.8 | -3.2 | -0.3 | -1.9 | model |
| Start-up gate at the end of each on interval (mV) | at most 100 (own row) | 0.0011 | 4.9e-06 | 0.0039 | 0.00018 | extracted |
| Time into the 2 % band after each enable (ns) | at most 1000 (own row) | 416 | 555 | 594 | 300 | extracted |
| Peak over final supply current after each enable | at most 1.5 (own row) | 1.000 | 1.051 | 1.000 | 1.000 | extracted |
| Least S21 of the model, 2.40 to 2.48 GHz (dB) | at least 11 (own row) | 15.25 | 13.04 | 13.31 | 15.01 | model |
| Model NF error at 2.44 GHz (dB) | at most 0.2 (own row) | 0.006 | 0.008 | 0.010 | 0.003 | model against extracted |
| Model enable delay error (ns) | at most 2 (own row) | 0.16 | 0.18 | 0.14 | 0.16 | model against extracted |
<!-- end of table results -->

The input match over mismatch is judged by `signoff run` on ten samples at
tt; the spread over 30 samples is given under Supply current below.

## Area

The drawn core takes the area below (lna_core.area_um2 of `signoff run
signoff/lna_core.toml`, which also checks DRC, LVS and the extraction). The
coils, Cdc, C1, C2 and Cdec lie outside it.

<!-- table area: written by tcl/datasheet.tcl -->
5956 um²
<!-- end of table area -->

![Drawn core](plots/lna_core_layout.png)

## Band

S11 and S21 at the band edges and centre, and the frequencies of the least
S11 and greatest S21 on the sp bench's 10 MHz grid (extracted). The slow
corners' larger MIM capacitance tunes the tank and the input lower, and the
fast corners' smaller one higher, so the band centre is held at tt.

<!-- table band: written by tcl/datasheet.tcl -->
| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| S11 at 2.40 GHz (dB) | -27.8 | -32.5 | -26.5 | -16.7 |
| S11 at 2.44 GHz (dB) | -38.7 | -40.2 | -30.2 | -19.6 |
| S11 at 2.48 GHz (dB) | -29.2 | -31.1 | -31.0 | -24.2 |
| S21 at 2.40 GHz (dB) | 15.28 | 14.14 | 14.41 | 15.03 |
| S21 at 2.44 GHz (dB) | 15.40 | 13.67 | 13.94 | 15.52 |
| S21 at 2.48 GHz (dB) | 15.33 | 13.06 | 13.33 | 15.93 |
| Least S11, 2 to 3 GHz (GHz) | 2.44 | 2.43 | 2.47 | 2.54 |
| Greatest S21, 2 to 3 GHz (GHz) | 2.45 | 2.33 | 2.33 | 2.58 |
<!-- end of table band -->

![S-parameters at tt](plots/sparams_tt.png)

## Stability

Rollett K and abs(Delta) over 0.1 to 10 GHz (extracted):

<!-- table stability: written by tcl/datasheet.tcl -->
| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Least K | 1.658 | 1.702 | 1.655 | 1.359 |
| at (GHz) | 9.76 | 9.87 | 9.80 | 10.00 |
| Greatest abs(Delta) | 0.9914 | 0.9917 | 0.9919 | 0.9907 |
| at (GHz) | 0.10 | 0.10 | 0.10 | 0.10 |
<!-- end of table stability -->

The greatest abs(Delta) lies at 0.1 GHz, the bottom of the range, at every
corner. There the DC block at the input and the tap capacitor at the output
make both ports almost lossless reflections, so S11 and S22 are both close
to 1 and abs(Delta) approaches 1 while K is far above 1. The least K lies
near 10 GHz. It is lower on the extracted core than on the schematic
because the kit's transistor model gives every device its own body
network, which extraction places once per finger (doc/failures.rst).

## Noise

The noise figure is referred to a 290 K source at every corner and
includes the noise of the coils, Rset, Rfeed and M1's gate resistance.

![Noise figure at tt](plots/nf_tt.png)

## Constant-gm bias against a fixed current

The same LNA biased from fixed currents (the loop's leg currents at tt)
runs beside the design. The copy is tagged schematic, since its pair is
the schematic pair with the extracted core's wiring capacitances placed as
an estimate.

<!-- table bias: written by tcl/datasheet.tcl -->
| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Re(Zin) at 2.4 GHz, constant-gm (ohm) | 49.5 | 50.1 | 51.4 | 46.0 |
| Re(Zin) at 2.4 GHz, fixed current (ohm) | 48.4 | 55.4 | 51.9 | 44.1 |
| Im(Zin) at 2.4 GHz, constant-gm (ohm) | -4.0 | -2.4 | -4.6 | -13.6 |
| Im(Zin) at 2.4 GHz, fixed current (ohm) | -3.4 | -4.9 | -4.5 | -11.5 |
| S11 at 2.4 GHz, constant-gm (dB) | -27.8 | -32.5 | -26.5 | -16.7 |
| S11 at 2.4 GHz, fixed current (dB) | -28.3 | -23.3 | -26.4 | -17.3 |
| Supply current, constant-gm (mA) | 4.87 | 3.08 | 4.27 | 5.97 |
| Supply current, fixed current (mA) | 4.72 | 4.63 | 4.68 | 4.97 |
<!-- end of table bias -->

The loop narrows the spread of Re(Zin), which follows gm·Ls/Cgs, at the
cost of a supply current that follows 1/Rset. The worst S11 is set by the
resonance moving with the MIM and gate capacitance, which no bias removes,
and at ff_cold, the worst corner of both, the fixed copy reads 0.6 dB
better.

## Supply current

The supply current over 30 mismatch samples at tt (extracted, sp bench for
the current, S11 and S21, noise bench for NF, the same seed for both):

<!-- table mismatch: written by tcl/datasheet.tcl -->
| Figure | Least | Mean | Greatest | Sigma |
|---|---|---|---|---|
| Supply current (mA) | 3.60 | 4.85 | 5.56 | 0.35 |
| S11 at 2.4 GHz (dB) | -28.0 | -27.6 | -25.3 | 0.6 |
| S21 at 2.4 GHz (dB) | 14.09 | 15.24 | 15.72 | 0.28 |
| NF at 2.4 GHz (dB) | 2.18 | 2.26 | 2.45 | 0.05 |

The lowest-current sample is number 29: 3.60 mA, S21 14.09 dB, NF 2.45 dB.
<!-- end of table mismatch -->

The supply current against the supply (extracted, sp bench):

<!-- table supply: written by tcl/datasheet.tcl -->
| Corner | 1.62 V (mA) | 1.8 V (mA) | 1.98 V (mA) | % per % of supply |
|---|---|---|---|---|
| tt | 4.603 | 4.868 | 5.125 | 0.54 |
| ss_cold | 3.084 | 3.309 | 3.529 | 0.67 |
<!-- end of table supply -->

## Enable

The supply ramps in 10 us and EN rises 0.5 us after it with a 1 ns edge
through 1 kohm. EN then goes low for 3 us, 5 ns, 20 ns, 100 ns and 1 us,
each followed by 2 us on, and a train of ten 20 ns EN-low pulses 200 ns
apart precedes the last enable. The times below run from EN crossing VDD/2
to the supply current's last entry into its 2 % band of the value at the
end of the first on interval (extracted, startup bench). With EN low the
bias is off and the supply current falls to leakage. Ccas keeps its
charge, so a re-enable does not overshoot. The figures hold for the EN
edge above. A slower EN edge was not run for this datasheet.

<!-- table enable: written by tcl/datasheet.tcl -->
| Time into the 2 % band from EN crossing VDD/2 | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| First enable after power-up (ns) | 333 | 428 | 577 | 219 |
| After 3 us off (ns) | 415 | 554 | 594 | 299 |
| After 5 ns off (ns) | 270 | 340 | 324 | 206 |
| After 20 ns off (ns) | 318 | 408 | 400 | 246 |
| After 100 ns off (ns) | 382 | 510 | 486 | 290 |
| After 1 us off (ns) | 416 | 554 | 592 | 296 |
| After ten 20 ns EN-low pulses (ns) | 322 | 416 | 410 | 248 |
| Peak over final supply current, worst enable | 1.000 | 1.051 | 1.000 | 1.000 |
| Supply current with EN low (uA) | 0.0055 | 0.0037 | 0.0111 | 0.0034 |
<!-- end of table enable -->

![Supply current through power-up and re-enables](plots/startup_tt.png)

## Linearity

Full two-tone linearity is taken on the model. The transistors' input P1dB
is read from the compression staircase of the model bench, one transient
that holds each tone level for about 10 ns.

<!-- table linearity: written by tcl/datasheet.tcl -->
| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Input P1dB at 2.44 GHz, extracted (dBm) | -10.8 | -12.8 | -10.5 | -11.5 |
| Input P1dB at 2.44 GHz, model (dBm) | -10.5 | -12.8 | -9.9 | -11.5 |
| IIP3, model (dBm) | -0.8 | -3.2 | -0.3 | -1.9 |
| NF at 2.44 GHz, extracted (dB) | 2.27 | 2.03 | 2.85 | 1.64 |
| NF at 2.44 GHz, model (dB) | 2.27 | 2.04 | 2.86 | 1.65 |
<!-- end of table linearity -->

![Gain compression at tt](plots/compression_tt.png)

The cubic is fitted below the 1 dB point, where model and transistors
agree within 0.1 dB. Past it the transistors compress faster, by about
0.8 dB at -7 dBm at tt, so the model reads strong blockers optimistically.

## Gain step

LOWGAIN high steers 36 of the 48 cascode fingers' signal current into VDD,
so the next stage gets about 12 dB less signal. The mode protects the mixer
and baseband behind the LNA. It does not raise the input P1dB, which M1's
own gate swing sets in both modes, and its input P1dB is no worse than high
gain's. The figures below come from `signoff run signoff/sugarmatch.toml`
on commit 3cbe8a9 (extracted), `signoff sim` of noise_lowgain on the same
circuits (extracted), and `make compression` on the same circuits
(extracted, outside CI). The other tables of this datasheet come from the
core before the gain step, in high gain, on the commit named above them.

| Figure, extracted | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Step, high gain less low gain at 2.44 GHz (dB) | 11.75 | 11.62 | 11.63 | 12.11 |
| Change of S21's phase at 2.44 GHz (degrees) | -4.9 | -2.8 | -2.9 | -3.3 |
| S21 at 2.44 GHz, high gain (dB) | 15.36 | 13.46 | 13.75 | 15.69 |
| S21 at 2.44 GHz, low gain (dB) | 3.61 | 1.84 | 2.12 | 3.58 |
| S11 at 2.40 GHz, high gain (dB) | -26.1 | -23.8 | -25.9 | -25.6 |
| S11 at 2.40 GHz, low gain (dB) | -27.7 | -34.8 | -38.8 | -17.9 |
| S11 at 2.48 GHz, low gain (dB) | -27.9 | -21.8 | -24.6 | -23.5 |
| Frequency of the least S11, high gain (GHz) | 2.35 | 2.32 | 2.34 | 2.45 |
| Frequency of the least S11, low gain (GHz) | 2.44 | 2.38 | 2.41 | 2.56 |
| Im(Zin) at 2.44 GHz, low gain (ohm) | -0.2 | 5.0 | 2.6 | -9.6 |
| NF at 2.40 GHz, high gain (dB) | 2.34 | 2.11 | 2.94 | 1.70 |
| NF at 2.40 GHz, low gain (dB) | 6.42 | 5.97 | 7.53 | 5.92 |
| Rollett K, least from 0.1 to 10 GHz, low gain | 16.1 | 12.6 | 12.8 | 23.0 |
| Time to within 0.5 dB, to low gain (ns) | 54.8 | 88.8 | 72.0 | 40.5 |
| Time to within 0.5 dB, to high gain (ns) | 33.1 | 61.8 | 42.9 | 26.5 |
| Movement of the loop's VCAS (mV) | 2.1 | 1.7 | 1.6 | 2.2 |
| Input P1dB at 2.44 GHz, high gain (dBm) | -10.5 | -11.6 | not run | not run |
| Input P1dB at 2.44 GHz, low gain (dBm) | -7.3 | -10.4 | not run | not run |

The switching times run from LOWGAIN crossing VDD/2 to the last entry of
the output envelope, taken over each whole cycle of a -30 dBm tone, into
0.5 dB of its final value. The input P1dB comes from a staircase that holds
each level for 100 ns, long enough for M1's gate bias to follow the tone
through Rfeed. It was run at tt and ss_cold only.

## Behavioural model

model/sugarmatch_rnm.sv is a real-number SystemVerilog model of the LNA on
complex envelopes around 2.44 GHz, sampled every TS (0.25 ns by default).
It covers the gain with one complex pole fitted over 2.40 to 2.48 GHz, the
gain with EN low, the added noise referred to the source, a cubic
compression clamped at its peak, the enable delay and the supply current.
The ports carry the incident wave at RFIN and the wave delivered into a
50 ohm load at RFOUT, in peak volts, so that S21 = out/in and
Pin = |in|²/100.

| Port | Type | Description |
|---|---|---|
| en | logic | the EN pin |
| in_re, in_im | real | incident wave at RFIN, peak volts across 50 ohm |
| out_re, out_im | real | wave delivered into the 50 ohm load at RFOUT |
| idd_ma | real | supply current in mA |

The model samples its inputs at multiples of TS, so drive them between
those instants. Place it with a parameter set:

```systemverilog
sugarmatch_rnm #(
`include "sugarmatch_tt.svh"
) lna (.en(en), .in_re(in_re), .in_im(in_im),
       .out_re(out_re), .out_im(out_im), .idd_ma(idd_ma));
```

model/sugarmatch_tt.svh holds the parameters fitted at tt and is written
by `make model-params`. The model bench (`signoff sim
signoff/sugarmatch.toml model --corner C`) writes the set for any corner
into its run folder as sugarmatch_params.svh. The fitted parameters at
the four corners (extracted):

<!-- table model: written by tcl/datasheet.tcl -->
| Parameter | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Gain abs(A) (dB) | 15.43 | 14.20 | 14.48 | 16.07 |
| Gain phase (degrees) | 76.9 | 66.4 | 67.9 | 87.2 |
| Pole centre (MHz) | 2443.5 | 2370.4 | 2369.7 | 2527.1 |
| Pole half bandwidth B (MHz) | 212.0 | 197.1 | 197.2 | 240.4 |
| Worst pole fit error, 2.40 to 2.48 GHz (dB) | 0.033 | 0.031 | 0.030 | 0.024 |
| Gain with EN low (dB) | -36.3 | -38.1 | -38.5 | -36.9 |
| Added noise, EMF referred (nV/rtHz) | 0.741 | 0.691 | 0.861 | 0.607 |
| Cubic coefficient c3 (1/V^2) | -12.12 | -20.76 | -10.72 | -15.49 |
| Enable delay (ns) | 334 | 405 | 578 | 221 |
| Supply current, on (mA) | 4.868 | 3.084 | 4.274 | 5.969 |
| Supply current, off (uA) | 0.0016 | 0.0003 | 0.0073 | 0.0002 |
<!-- end of table model -->
