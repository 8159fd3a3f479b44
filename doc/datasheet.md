# sugarmatch datasheet

sugarmatch is a 2.4 GHz single-ended cascode low-noise amplifier with
inductive source degeneration for the Bluetooth receiver of a radio SoC on
SKY130. A constant-gm bias sets the input device's gm from a res_high_po
resistor, so the real part of the input impedance, gm·Ls/Cgs, spreads less
over process, supply and temperature than it would with a fixed bias
current. LOWGAIN selects a low-gain mode about 12 dB down. The core (input
pair, cascode and its gain switch, bias loop, start-up and enable) is
drawn. The coils Lg, Ls and Ld, the DC block, the output tap and the supply
decoupling are placed outside it.

Every table is tagged, and names the bench that made it:

| Tag | Meaning |
|---|---|
| extracted | lna_core extracted from its layout (capacitance only), input_match and tank on their schematics with estimated routes and M1's gate resistance |
| schematic | every cell on its schematic |
| model | the behavioural model in Icarus, with parameters fitted to the extracted circuit at the same corner |

The tables below are written by `tcl/datasheet.tcl` from the runs of
`make datasheet-runs`, which simulates every bench at the four sign-off
corners with `signoff sim` and the drawn core's sign-off with `signoff run
signoff/lna_core.toml`. The two-tone table also reads the runs of `make
two-tone` and names their own commit. Run `make datasheet-runs two-tone
datasheet plots` to renew them.

<!-- table commit: written by tcl/datasheet.tcl -->
These tables come from `make datasheet-runs` and `make datasheet` on commit ffc25ed.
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
| EN | rises after the supply has settled, and the enable figures hold for a 1 ns edge driven through 1 kohm |
| Coils | Q of 10 at 2.4 GHz (Lg 7.1 nH, Ls 0.7 nH, Ld 2.8 nH) |
| Supply and ground | VDD and VSS ideal at RF at the IP's pins, with the source at RFIN and the load at RFOUT returned to VSS. Every figure is taken so. Inductance in the supply or ground path resonates with Cdec or couples the output into the input, and can take the gain, the match and Rollett K past their limits. |
| Input level | No largest safe input is stated. In high gain the cascodes' drain-source voltage rises above the highest supply at inputs below the input P1dB, so the P1dB is not a safe input level. |

The four corners are tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C, resistors
and MIM high), ss_hot (1.62 V, 85 C, resistors and MIM high) and ff_cold
(1.98 V, -40 C, resistors and MIM low). Nine crossings of these (slow
transistors with low passives, fast transistors with high ones and at low
supply, the typical corner at both supply ends, and the skewed processes)
are reported in the Crossings document.

## Results

Each row holds at every corner unless its limit says otherwise. Rows
marked "own row" are the project's own bounds beside the specification's.
The last two columns give each row's tag and bench.

<!-- table results: written by tcl/datasheet.tcl -->
| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | Tag | Bench |
|---|---|---|---|---|---|---|---|
| S11 at 2.4 GHz (dB) | at most -10 | -26.1 | -23.8 | -25.9 | -25.6 | extracted | sp |
| S21 at 2.4 GHz (dB) | at least 11 | 15.28 | 13.98 | 14.27 | 15.22 | extracted | sp |
| S12 at 2.4 GHz (dB) | at most -25 | -38.7 | -41.2 | -41.3 | -39.2 | extracted | sp |
| Rollett K, least from 0.1 to 10 GHz | above 1 | 2.079 | 2.212 | 2.147 | 1.533 | extracted | sp |
| abs(Delta), greatest from 0.1 to 10 GHz | below 1 | 0.9914 | 0.9916 | 0.9919 | 0.9906 | extracted | sp |
| Noise figure at 2.4 GHz (dB) | at most 4.0, 3.0 at tt (stretch) | 2.34 | 2.11 | 2.94 | 1.70 | extracted | noise |
| Bias current error from 1 us after each enable (%) | at most 2 | 0.00017 | 0.0061 | 0.013 | 2.7e-06 | extracted | startup |
| Supply power (mW) | at most 12 at tt | 9.09 | 5.19 | 7.18 | 12.24 | extracted | startup |
| Transducer gain, -30 dBm tone at 2.44 GHz (dB) | at least 11 | 15.34 | 13.43 | 13.72 | 15.68 | extracted | func |
| Model S21 error at 2.40 GHz (dB) | at most 0.5 | 0.038 | 0.039 | 0.039 | 0.024 | model against extracted | model |
| Model S21 error at 2.48 GHz (dB) | at most 0.5 | 0.037 | 0.027 | 0.027 | 0.035 | model against extracted | model |
| IIP3 (dBm) | at least -12 (stretch) | -0.6 | -3.1 | -0.3 | -2.2 | model | model |
| Start-up gate at the end of each on interval (mV) | at most 100 (own row) | 0.0011 | 4.9e-06 | 0.0039 | 0.00018 | extracted | startup |
| Time into the 2 % band after each enable (ns) | at most 1000 (own row) | 421 | 565 | 604 | 297 | extracted | startup |
| Peak over final supply current after each enable | at most 1.5 (own row) | 1.000 | 1.000 | 1.000 | 1.000 | extracted | startup |
| Gain step, high less low gain at 2.44 GHz (dB) | 10 to 14 (own row) | 11.75 | 11.62 | 11.63 | 12.11 | extracted | sp_lowgain |
| S11 at 2.40 GHz, low gain (dB) | at most -10 (own row) | -27.7 | -34.8 | -38.8 | -17.9 | extracted | sp_lowgain |
| S11 at 2.48 GHz, low gain (dB) | at most -10 (own row) | -27.9 | -21.8 | -24.6 | -23.5 | extracted | sp_lowgain |
| Rollett K, least from 0.1 to 10 GHz, low gain | above 1 (own row) | 16.11 | 12.62 | 12.77 | 22.98 | extracted | sp_lowgain |
| abs(Delta), greatest from 0.1 to 10 GHz, low gain | below 1 (own row) | 0.9913 | 0.9916 | 0.9919 | 0.9906 | extracted | sp_lowgain |
| Time to within 0.5 dB after a LOWGAIN edge (ns) | at most 100 (own row) | 54.8 | 88.8 | 72.0 | 40.5 | extracted | func |
| Tone gain, high less low gain (dB) | 10 to 14 (own row) | 11.75 | 11.63 | 11.64 | 12.10 | extracted | func |
| Movement of VCAS after a LOWGAIN edge (mV) | at most 10 (own row) | 2.08 | 1.68 | 1.61 | 2.18 | extracted | func |
| Bias current error from 1 us after each enable, low gain (%) | at most 2 (own row) | 0.00018 | 0.0061 | 0.013 | 7e-06 | extracted | startup_lowgain |
| Time into the 2 % band after each enable, low gain (ns) | at most 1000 (own row) | 421 | 565 | 604 | 297 | extracted | startup_lowgain |
| Peak over final supply current after each enable, low gain | at most 1.5 (own row) | 1.000 | 1.000 | 1.000 | 1.000 | extracted | startup_lowgain |
| Least S21 of the model, 2.40 to 2.48 GHz (dB) | at least 11 (own row) | 15.20 | 12.78 | 13.07 | 15.20 | model | model |
| Model NF error at 2.44 GHz (dB) | at most 0.2 (own row) | 0.009 | 0.010 | 0.013 | 0.007 | model against extracted | model |
| Model enable delay error (ns) | at most 2 (own row) | 0.37 | 0.37 | 0.35 | 0.32 | model against extracted | model |
| Model S21 error at 2.40 GHz, low gain (dB) | at most 0.5 (own row) | 0.038 | 0.040 | 0.040 | 0.022 | model against extracted | model_lowgain |
| Model S21 error at 2.48 GHz, low gain (dB) | at most 0.5 (own row) | 0.038 | 0.029 | 0.028 | 0.035 | model against extracted | model_lowgain |
<!-- end of table results -->

The input match over mismatch is judged by `signoff run` on ten samples at
tt. The spread over 30 samples is given under Supply current below.

## Area

The drawn core takes the area below (lna_core.area_um2 of `signoff run
signoff/lna_core.toml`, which also checks DRC, LVS and the extraction). The
coils, Cdc, C1, C2 and Cdec lie outside it.

<!-- table area: written by tcl/datasheet.tcl -->
11341 um²
<!-- end of table area -->

![Drawn core](plots/lna_core_layout.png)

## Band

S11 and S21 in high gain at the band edges and centre, and the frequencies
of the least S11 and greatest S21 on the bench's 10 MHz grid (extracted, sp
bench). The slow corners' larger MIM capacitance tunes the tank and the
input lower, and the fast corners' smaller one higher, so the band centre
is held at tt. Low gain is given under Gain step.

<!-- table band: written by tcl/datasheet.tcl -->
| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| S11 at 2.40 GHz (dB) | -26.1 | -23.8 | -25.9 | -25.6 |
| S11 at 2.44 GHz (dB) | -21.4 | -20.9 | -22.5 | -38.5 |
| S11 at 2.48 GHz (dB) | -18.7 | -18.9 | -20.2 | -29.4 |
| S21 at 2.40 GHz (dB) | 15.28 | 13.98 | 14.27 | 15.22 |
| S21 at 2.44 GHz (dB) | 15.36 | 13.46 | 13.75 | 15.69 |
| S21 at 2.48 GHz (dB) | 15.23 | 12.81 | 13.10 | 16.08 |
| Least S11, 2 to 3 GHz (GHz) | 2.35 | 2.32 | 2.34 | 2.45 |
| Greatest S21, 2 to 3 GHz (GHz) | 2.43 | 2.32 | 2.32 | 2.57 |
<!-- end of table band -->

![S-parameters at tt](plots/sparams_tt.png)

## Stability

Rollett K and abs(Delta) in high gain over 0.1 to 10 GHz (extracted, sp
bench and its post step tcl/stability.tcl). Low gain is given under Gain
step.

<!-- table stability: written by tcl/datasheet.tcl -->
| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Least K | 2.079 | 2.212 | 2.147 | 1.533 |
| at (GHz) | 9.07 | 9.33 | 9.28 | 10.00 |
| Greatest abs(Delta) | 0.9914 | 0.9916 | 0.9919 | 0.9906 |
| at (GHz) | 0.10 | 0.10 | 0.10 | 0.10 |
<!-- end of table stability -->

The greatest abs(Delta) lies at 0.1 GHz, the bottom of the range, at every
corner. There the DC block at the input and the tap capacitor at the output
make both ports almost lossless reflections, so S11 and S22 are both close
to 1 and abs(Delta) approaches 1 while K is far above 1. The least K lies
between 9 and 10 GHz. It is lower on the extracted core than on the schematic
because the kit's transistor model gives every device its own body
network, which extraction places once per finger (Design failures, section
"Rollett K lower with the core extracted").

## Noise

The noise figure is referred to a 290 K source at every corner and
includes the noise of the coils, Rset, Rfeed and M1's gate resistance. The
post step of both noise benches (tcl/noise_share.tcl) splits the output
noise at 2.4 GHz into the kit's 1/f (flicker) terms and the rest, and gives
the noise figure with the 1/f terms taken out (extracted, benches noise and
noise_lowgain).

<!-- table noise: written by tcl/datasheet.tcl -->
| Figure | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| NF at 2.4 GHz, high gain (dB) | 2.34 | 2.11 | 2.94 | 1.70 | noise |
| NF at 2.4 GHz, low gain (dB) | 6.42 | 5.97 | 7.53 | 5.92 | noise_lowgain |
| 1/f share of the added noise, high gain (%) | 3.50 | 3.82 | 2.36 | 6.10 | noise |
| 1/f share of the added noise, low gain (%) | 12.09 | 10.71 | 5.96 | 27.82 | noise_lowgain |
| NF without the 1/f noise, high gain (dB) | 2.28 | 2.05 | 2.89 | 1.61 | noise |
| NF without the 1/f noise, low gain (dB) | 5.99 | 5.61 | 7.31 | 4.91 | noise_lowgain |
| NF added by the 1/f noise, high gain (dB) | 0.064 | 0.064 | 0.051 | 0.087 | noise |
| NF added by the 1/f noise, low gain (dB) | 0.426 | 0.362 | 0.219 | 1.007 | noise_lowgain |
<!-- end of table noise -->

![Noise figure at tt](plots/nf_tt.png)

## Constant-gm bias against a fixed current

The same LNA biased from fixed currents (the loop's leg currents at tt)
runs beside the design in high gain. The copy is tagged schematic, since
its pair is the schematic pair with the extracted core's wiring
capacitances placed as an estimate. The last column gives each row's tag
and bench.

<!-- table bias: written by tcl/datasheet.tcl -->
| Figure | tt | ss_cold | ss_hot | ff_cold | Tag, bench |
|---|---|---|---|---|---|
| Re(Zin) at 2.4 GHz, constant-gm (ohm) | 52.2 | 52.3 | 53.5 | 48.5 | extracted, sp |
| Re(Zin) at 2.4 GHz, fixed current (ohm) | 51.2 | 58.3 | 54.7 | 46.2 | schematic, fixed |
| Im(Zin) at 2.4 GHz, constant-gm (ohm) | 4.6 | 6.2 | 3.9 | -5.0 | extracted, sp |
| Im(Zin) at 2.4 GHz, fixed current (ohm) | 6.5 | 4.6 | 4.9 | -1.3 | schematic, fixed |
| S11 at 2.4 GHz, constant-gm (dB) | -26.1 | -23.8 | -25.9 | -25.6 | extracted, sp |
| S11 at 2.4 GHz, fixed current (dB) | -23.7 | -21.2 | -23.8 | -27.5 | schematic, fixed |
| Supply current, constant-gm (mA) | 5.05 | 3.20 | 4.43 | 6.18 | extracted, sp |
| Supply current, fixed current (mA) | 4.72 | 4.63 | 4.67 | 4.98 | schematic, fixed |
<!-- end of table bias -->

The loop narrows the spread of Re(Zin), which follows gm·Ls/Cgs, at the
cost of a supply current that follows 1/Rset. The worst S11 is set by the
resonance moving with the MIM and gate capacitance, which no bias removes.

## Supply current

The supply current over 30 mismatch samples at tt (extracted, sp bench for
the current, S11 and S21, noise bench for NF, the same seed for both):

<!-- table mismatch: written by tcl/datasheet.tcl -->
| Figure | Least | Mean | Greatest | Sigma |
|---|---|---|---|---|
| Supply current (mA) | 4.22 | 5.09 | 6.19 | 0.42 |
| S11 at 2.4 GHz (dB) | -26.1 | -25.9 | -24.9 | 0.3 |
| S21 at 2.4 GHz (dB) | 14.57 | 15.29 | 15.96 | 0.31 |
| NF at 2.4 GHz (dB) | 2.23 | 2.34 | 2.46 | 0.05 |

The lowest-current sample is number 26: 4.22 mA, S21 14.57 dB, NF 2.46 dB.
<!-- end of table mismatch -->

The supply current against the supply (extracted, sp bench):

<!-- table supply: written by tcl/datasheet.tcl -->
| Corner | 1.62 V (mA) | 1.8 V (mA) | 1.98 V (mA) | % per % of supply |
|---|---|---|---|---|
| tt | 4.776 | 5.052 | 5.318 | 0.54 |
| ss_cold | 3.201 | 3.434 | 3.663 | 0.67 |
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
| First enable after power-up (ns) | 360 | 338 | 603 | 230 |
| After 3 us off (ns) | 420 | 564 | 601 | 296 |
| After 5 ns off (ns) | 270 | 337 | 322 | 206 |
| After 20 ns off (ns) | 321 | 413 | 404 | 248 |
| After 100 ns off (ns) | 385 | 516 | 493 | 291 |
| After 1 us off (ns) | 416 | 564 | 599 | 297 |
| After ten 20 ns EN-low pulses (ns) | 324 | 422 | 417 | 249 |
| Peak over final supply current, worst enable | 1.000 | 1.000 | 1.000 | 1.000 |
| Supply current with EN low (uA) | 0.0082 | 0.0055 | 0.0167 | 0.0050 |
<!-- end of table enable -->

![Supply current through power-up and re-enables at tt](plots/startup_tt.png)

## Gain step

LOWGAIN high hands the next stage about 12 dB less signal, for when a
strong blocker would overdrive the mixer and baseband behind the LNA. It
steers 36 of the 48 cascode fingers' signal current into VDD, while all 48
keep carrying M1's current, so the bias and the supply current stay as
they are. The mode is there to protect the stages behind the LNA, not to
raise the LNA's own input P1dB, and the table gives the input P1dB of both
modes as the staircase runs give it (see Linearity).

The table gives both modes side by side (extracted, benches in the last
column). The step and the change of phase are taken at 2.44 GHz within one
run of the sp_lowgain bench. The input P1dB of high gain comes from the
model bench's staircase and that of low gain from the model_lowgain
bench's. Both show how far M1's gate moved off VG and how much the gain
changed between two reads of a level 20 ns apart.

<!-- table gainstep: written by tcl/datasheet.tcl -->
| Figure | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| Step, high less low gain at 2.44 GHz (dB) | 11.75 | 11.62 | 11.63 | 12.11 | sp_lowgain |
| Change of S21's phase at 2.44 GHz (degrees) | -4.9 | -2.8 | -2.9 | -3.3 | sp_lowgain |
| S21 at 2.40 GHz, high gain (dB) | 15.28 | 13.98 | 14.27 | 15.22 | sp |
| S21 at 2.40 GHz, low gain (dB) | 3.42 | 2.32 | 2.59 | 3.07 | sp_lowgain |
| S21 at 2.44 GHz, high gain (dB) | 15.36 | 13.46 | 13.75 | 15.69 | sp |
| S21 at 2.44 GHz, low gain (dB) | 3.61 | 1.84 | 2.12 | 3.58 | sp_lowgain |
| S21 at 2.48 GHz, high gain (dB) | 15.23 | 12.81 | 13.10 | 16.08 | sp |
| S21 at 2.48 GHz, low gain (dB) | 3.60 | 1.21 | 1.48 | 4.03 | sp_lowgain |
| S11 at 2.40 GHz, high gain (dB) | -26.1 | -23.8 | -25.9 | -25.6 | sp |
| S11 at 2.40 GHz, low gain (dB) | -27.7 | -34.8 | -38.8 | -17.9 | sp_lowgain |
| S11 at 2.44 GHz, high gain (dB) | -21.4 | -20.9 | -22.5 | -38.5 | sp |
| S11 at 2.44 GHz, low gain (dB) | -31.9 | -26.0 | -30.9 | -20.3 | sp_lowgain |
| S11 at 2.48 GHz, high gain (dB) | -18.7 | -18.9 | -20.2 | -29.4 | sp |
| S11 at 2.48 GHz, low gain (dB) | -27.9 | -21.8 | -24.6 | -23.5 | sp_lowgain |
| NF at 2.4 GHz, high gain (dB) | 2.34 | 2.11 | 2.94 | 1.70 | noise |
| NF at 2.4 GHz, low gain (dB) | 6.42 | 5.97 | 7.53 | 5.92 | noise_lowgain |
| Rollett K, least from 0.1 to 10 GHz, high gain | 2.079 | 2.212 | 2.147 | 1.533 | sp |
| Rollett K, least from 0.1 to 10 GHz, low gain | 16.11 | 12.62 | 12.77 | 22.98 | sp_lowgain |
| abs(Delta), greatest from 0.1 to 10 GHz, high gain | 0.9914 | 0.9916 | 0.9919 | 0.9906 | sp |
| abs(Delta), greatest from 0.1 to 10 GHz, low gain | 0.9913 | 0.9916 | 0.9919 | 0.9906 | sp_lowgain |
| Input P1dB at 2.44 GHz, high gain (dBm) | -10.7 | -12.7 | -10.3 | -11.8 | model |
| Input P1dB at 2.44 GHz, low gain (dBm) | -8.7 | -12.4 | -8.4 | -10.1 | model_lowgain |
| Largest offset of M1's gate from VG, high gain (mV) | 3.21 | 2.89 | 2.80 | 3.55 | model |
| Largest offset of M1's gate from VG, low gain (mV) | 1.80 | 2.14 | 1.73 | 1.65 | model_lowgain |
| Change of gain between the two reads of a level, high gain (dB) | 0.0061 | 0.0020 | 0.0013 | 0.0048 | model |
| Change of gain between the two reads of a level, low gain (dB) | 0.0054 | 0.0013 | 0.0011 | 0.0010 | model_lowgain |
<!-- end of table gainstep -->

The switching times run from LOWGAIN crossing VDD/2 to the last entry of
the output envelope, taken over each whole cycle of a -30 dBm tone, into
0.5 dB of its final value (extracted, func bench and its post step
tcl/gain_switch.tcl). The enable in low gain repeats the startup bench's
pattern with LOWGAIN high at every judged enable (extracted,
startup_lowgain bench).

<!-- table gainswitch: written by tcl/datasheet.tcl -->
| Figure | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| Time to within 0.5 dB, to low gain (ns) | 54.8 | 88.8 | 72.0 | 40.5 | func |
| Time to within 0.5 dB, to high gain (ns) | 33.1 | 61.8 | 42.9 | 26.5 | func |
| Time to within 0.5 dB, worse edge (ns) | 54.8 | 88.8 | 72.0 | 40.5 | func |
| Tone gain, high less low gain at the end of each hold (dB) | 11.75 | 11.63 | 11.64 | 12.10 | func |
| Largest movement of VCAS after a LOWGAIN edge (mV) | 2.08 | 1.68 | 1.61 | 2.18 | func |
| Bias current error from 1 us after each enable, low gain (%) | 0.00018 | 0.0061 | 0.013 | 7e-06 | startup_lowgain |
| Time into the 2 % band after each enable, low gain (ns) | 421 | 565 | 604 | 297 | startup_lowgain |
| Peak over final supply current, worst enable, low gain | 1.000 | 1.000 | 1.000 | 1.000 | startup_lowgain |
| Supply current with EN low, low gain (uA) | 0.0073 | 0.0044 | 0.0149 | 0.0049 | startup_lowgain |
| Supply power, low gain (mW) | 9.10 | 5.19 | 7.19 | 12.26 | startup_lowgain |
<!-- end of table gainswitch -->

## Linearity

The transistors' input P1dB at 2.44 GHz comes from the compression
staircase of the model bench in high gain and of the model_lowgain bench
in low gain. It is one transient at reltol 1e-4 and vntol 10 nV, without
which a strong tone pumps M1's gate off VG. In the runs on ffc25ed behind
these tables it crossed the power-up first, with a step guide. Since
commit f1d4103 it starts from the operating point with the supply up and
EN high and its step capped at 1/64 of the tone period. In `make
datasheet-runs` on f1d4103 every cell of the table below rounds to the
same value except four of the model's: high gain's P1dB at tt
(-10.28 dBm), low gain's P1dB at ff_cold (-10.46 dBm), and high gain's
IIP3 at tt (-0.65 dBm) and at ff_cold (-2.27 dBm). The levels about each mode's
1 dB point are held 61 cycles and read twice, 20 ns apart, and the Gain
step table gives the largest gate offset and the change between the two
reads. The model's P1dB and IIP3 come from its own sweep and two-tone run
in Icarus with the parameters of the same corner.

The input P1dB is not a safe input level: in high gain the cascodes'
drain-source voltage rises above the highest supply at inputs below the
input P1dB, and no largest safe input is stated.

<!-- table linearity: written by tcl/datasheet.tcl -->
| Figure | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| Input P1dB at 2.44 GHz, high gain, extracted (dBm) | -10.7 | -12.7 | -10.3 | -11.8 | model |
| Input P1dB at 2.44 GHz, high gain, model (dBm) | -10.2 | -12.7 | -9.9 | -11.9 | model |
| Input P1dB at 2.44 GHz, low gain, extracted (dBm) | -8.7 | -12.4 | -8.4 | -10.1 | model_lowgain |
| Input P1dB at 2.44 GHz, low gain, model (dBm) | -8.6 | -12.4 | -8.4 | -10.4 | model_lowgain |
| IIP3, high gain, model (dBm) | -0.6 | -3.1 | -0.3 | -2.2 | model |
| IIP3, low gain, model (dBm) | 1.0 | -2.8 | 1.2 | -0.8 | model_lowgain |
<!-- end of table linearity -->

The model's cubic is fitted below the 1 dB point. Beyond it the table
below compares the gain drop of the transistors and of the model, each
against its own gain at -35 dBm, at 2 dB above the transistors' P1dB and at
the top level of the staircase (benches model and model_lowgain, the
transistors' levels from compression.txt and the model's sweep from
model_compression.txt and model_compression_lowgain.txt in the run
folder). A positive gap means that the model holds more gain than the
transistors. The model holds its output at the peak of the cubic, reached
at |x|² = -1/(3·c3), so past that input its gain falls by 1 dB for every
dB of input. Where c3 is large the model therefore compresses harder than
the transistors at the top of the staircase, and the gap can change sign
between corners.

<!-- table compression: written by tcl/datasheet.tcl -->
| Figure | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| Transistors' P1dB + 2 dB, high gain (dBm) | -8.7 | -10.7 | -8.3 | -9.8 | model |
| Gain drop at P1dB + 2 dB, transistors, high gain (dB) | 2.03 | 1.57 | 1.95 | 1.55 | model |
| Gain drop at P1dB + 2 dB, model, high gain (dB) | 1.48 | 1.66 | 1.47 | 1.66 | model |
| Model above transistors at P1dB + 2 dB, high gain (dB) | 0.55 | -0.09 | 0.47 | -0.12 | model |
| Gain drop at -4 dBm, transistors, high gain (dB) | 5.58 | 5.22 | 4.97 | 5.38 | model |
| Gain drop at -4 dBm, model, high gain (dB) | 4.90 | 7.38 | 4.55 | 6.51 | model |
| Model above transistors at -4 dBm, high gain (dB) | 0.68 | -2.16 | 0.42 | -1.13 | model |
| Transistors' P1dB + 2 dB, low gain (dBm) | -6.7 | -10.4 | -6.4 | -8.1 | model_lowgain |
| Gain drop at P1dB + 2 dB, transistors, low gain (dB) | 1.55 | 1.50 | 1.57 | 1.35 | model_lowgain |
| Gain drop at P1dB + 2 dB, model, low gain (dB) | 1.60 | 1.65 | 1.63 | 1.79 | model_lowgain |
| Model above transistors at P1dB + 2 dB, low gain (dB) | -0.05 | -0.15 | -0.06 | -0.43 | model_lowgain |
| Gain drop at -4 dBm, transistors, low gain (dB) | 2.61 | 4.06 | 2.52 | 2.62 | model_lowgain |
| Gain drop at -4 dBm, model, low gain (dB) | 3.25 | 7.04 | 3.12 | 5.09 | model_lowgain |
| Model above transistors at -4 dBm, low gain (dB) | -0.63 | -2.98 | -0.59 | -2.47 | model_lowgain |

At -4 dBm in high gain the model holds more gain than the transistors at tt (+0.68 dB) and ss_hot (+0.42 dB), so it reads strong signals optimistically there, and holds less gain than the transistors at ss_cold (-2.16 dB) and ff_cold (-1.13 dB), so it reads strong signals pessimistically there. At -4 dBm in low gain the model holds less gain than the transistors at tt (-0.63 dB), ss_cold (-2.98 dB), ss_hot (-0.59 dB) and ff_cold (-2.47 dB), so it reads strong signals pessimistically there.
<!-- end of table compression -->

![Gain compression at tt](plots/compression_tt.png)

The transistors' IIP3 is taken from two tones at 2.43 and 2.45 GHz in high
gain, three levels per tone, each read over whole periods of the tones and
their third-order products (two_tone bench and its post step
tcl/two_tone.tcl, run by `make two-tone` outside CI). The model's IIP3
follows from its cubic alone. For y = x(1 + c3·|x|²) the intercept lies
9.6 dB above the 1 dB point by construction, and the two IM3 products are
equal, so the model cannot show them differing. Take the transistors'
figures where the intercept matters.

<!-- table two_tone: written by tcl/datasheet.tcl -->
The transistors' figures come from `make two-tone` on commit de6f5a5 (extracted, two_tone bench, high gain, 3 levels from -40 to -30 dBm per tone).

| Figure | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| IIP3, two tones, transistors (dBm) | -0.3 | -3.1 | 0.2 | -3.1 | two_tone |
| IIP3 from the lower IM3 product, transistors (dBm) | -0.1 | -3.2 | 0.1 | -2.8 | two_tone |
| IIP3 from the upper IM3 product, transistors (dBm) | -0.4 | -3.1 | 0.3 | -3.3 | two_tone |
| Slope of IM3 against input power, transistors (dB/dB) | 3.02 | 3.11 | 3.13 | 3.03 | two_tone |
| IIP3, model (dBm) | -0.6 | -3.1 | -0.3 | -2.2 | model |
| Model IIP3 less model P1dB (dB) | 9.62 | 9.62 | 9.63 | 9.63 | model |
| Transistors' IIP3 less the model's (dB) | 0.3 | 0.0 | 0.5 | -0.8 | two_tone, model |
<!-- end of table two_tone -->

## Behavioural model

model/sugarmatch_rnm.sv is a real-number SystemVerilog model of the LNA on
complex envelopes around 2.44 GHz, sampled every TS (0.25 ns by default).
Each gain mode has its own gain with one complex pole fitted over 2.40 to
2.48 GHz, its own added noise referred to the source and its own cubic
compression clamped at its peak. The model also covers the gain with EN
low, the delay of a change of mode, the enable delay and the supply
current. The ports carry the incident wave at RFIN and the wave delivered
into a 50 ohm load at RFOUT, in peak volts, so that S21 = out/in and
Pin = |in|²/100.

| Port | Type | Description |
|---|---|---|
| en | logic | the EN pin |
| low_gain | logic | the LOWGAIN pin, high selects the low-gain set |
| in_re, in_im | real | incident wave at RFIN, peak volts across 50 ohm |
| out_re, out_im | real | wave delivered into the 50 ohm load at RFOUT |
| idd_ma | real | supply current in mA |

The model samples its inputs at multiples of TS, so drive them between
those instants. Each output sample is the mean of the pole's state before
and after the input sample, which takes out the state's half-sample lag.
The output follows the input with no sampling delay beyond 2π·B·TS²/12
(8 ps at B = 250 MHz). A change of LOWGAIN takes effect TO_LOW_S or
TO_HIGH_S after its edge. Place the model with a parameter set:

```systemverilog
sugarmatch_rnm #(
`include "sugarmatch_tt.svh"
) lna (.en(en), .low_gain(low_gain), .in_re(in_re), .in_im(in_im),
       .out_re(out_re), .out_im(out_im), .idd_ma(idd_ma));
```

The model runs in Icarus Verilog 13 and in Verilator 5.046, and
`verilator --lint-only -Wall` reports nothing on it. tests/model_simulators.test
runs S21 at 2.44 GHz and the noise of two seeds in both simulators.

model/sugarmatch_tt.svh holds the parameters fitted at tt and is written
by `make model-params` from three benches: LOW_C3 from model_lowgain,
TO_LOW_S and TO_HIGH_S from model_switch and the rest from model. Each of
them (`signoff sim signoff/sugarmatch.toml model --corner C`, and likewise
model_lowgain and model_switch) writes its set for any corner into its run
folder as sugarmatch_params.svh. The fitted parameters at the four corners
(model, fitted to extracted, benches in the last column):

<!-- table model: written by tcl/datasheet.tcl -->
| Parameter | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| Gain abs(A), high gain (dB) | 15.38 | 14.08 | 14.38 | 16.16 | model |
| Gain abs(A), low gain (dB) | 3.65 | 2.37 | 2.65 | 4.21 | model_lowgain |
| Gain phase, high gain (degrees) | 70.3 | 59.1 | 60.6 | 81.5 | model |
| Gain phase, low gain (degrees) | 71.2 | 60.2 | 61.8 | 81.9 | model_lowgain |
| Pole centre, high gain (MHz) | 2436.8 | 2365.8 | 2365.3 | 2518.2 | model |
| Pole centre, low gain (MHz) | 2451.1 | 2373.5 | 2373.2 | 2532.4 | model_lowgain |
| Pole half bandwidth B, high gain (MHz) | 208.9 | 193.1 | 193.3 | 237.3 | model |
| Pole half bandwidth B, low gain (MHz) | 205.6 | 189.2 | 189.7 | 238.3 | model_lowgain |
| Worst pole fit error, 2.40 to 2.48 GHz, high gain (dB) | 0.035 | 0.031 | 0.031 | 0.027 | model |
| Worst pole fit error, 2.40 to 2.48 GHz, low gain (dB) | 0.036 | 0.033 | 0.032 | 0.026 | model_lowgain |
| Added noise, EMF referred, high gain (nV/rtHz) | 0.762 | 0.714 | 0.889 | 0.623 | model |
| Added noise, EMF referred, low gain (nV/rtHz) | 1.664 | 1.558 | 1.955 | 1.538 | model_lowgain |
| Cubic coefficient C3, high gain (1/V^2) | -11.52 | -20.41 | -10.62 | -16.68 | model |
| Cubic coefficient LOW_C3, low gain (1/V^2) | -7.84 | -18.83 | -7.58 | -12.01 | model_lowgain |
| Gain with EN low, OFF_RE and OFF_IM (dB) | -37.3 | -39.2 | -39.5 | -37.7 | model |
| Switching delay TO_LOW_S (ns) | 51.8 | 85.5 | 68.7 | 37.8 | model_switch |
| Switching delay TO_HIGH_S (ns) | 31.1 | 59.7 | 40.8 | 24.8 | model_switch |
| Supply current on, IDD_ON_MA (mA) | 5.052 | 3.201 | 4.435 | 6.184 | model |
| Supply current off, IDD_OFF_MA (uA) | 0.0082 | 0.0055 | 0.0167 | 0.0050 | model |
| Rise time constant of the supply current, IDD_RISE_S (ns) | 57.9 | 24.7 | 79.5 | 44.6 | model |
| Fall time constant of the supply current, IDD_FALL_S (ns) | 5.24 | 4.88 | 7.11 | 3.85 | model |
<!-- end of table model -->

The enable delay follows the time EN was low. The model takes POWERUP_DELAY_S
for the first enable after power-up and interpolates the table below in the
logarithm of the EN-low time for every later one. That time decays with
RECOVER_S while EN is high, so a train of short EN-low pulses adds up
(model bench):

<!-- table model_delay: written by tcl/datasheet.tcl -->
| Parameter | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Power-up delay, POWERUP_DELAY_S (ns) | 360.5 | 338.1 | 603.9 | 231.1 |
| Delay after 5 ns off, DELAY1_S (ns) | 270.6 | 338.1 | 322.5 | 206.4 |
| Delay after 20 ns off, DELAY2_S (ns) | 321.1 | 414.0 | 404.8 | 248.5 |
| Delay after 100 ns off, DELAY3_S (ns) | 385.4 | 516.9 | 494.0 | 291.1 |
| Delay after 1 us off, DELAY4_S (ns) | 416.9 | 564.9 | 600.0 | 297.3 |
| Delay after 3 us off, DELAY5_S (ns) | 420.6 | 564.9 | 601.4 | 296.8 |
| Recovery time constant, RECOVER_S (ns) | 74.8 | 88.9 | 111.5 | 62.4 |
<!-- end of table model_delay -->

The model bench runs the startup bench's deck and fits the model to its
seven enables. Each cell below gives three times in ns: the startup
bench's own time from EN crossing VDD/2 (the Enable table), the model
bench's time of the same entry from the start of the EN edge, and the
model's delay. The two benches run one deck with one step guide at each
corner. The last row compares the startup bench's times from the start of
the EN edge with the model bench's, so that their agreement shows without
the offset of the VDD/2 crossing (benches startup and model).

<!-- table model_enable: written by tcl/datasheet.tcl -->
| Startup bench / transistors / model | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| First enable after power-up (ns) | 359.9 / 360.5 / 360.8 | 337.6 / 338.1 / 338.2 | 603.4 / 603.9 / 604.2 | 230.3 / 231.1 / 231.2 |
| After 3 us off (ns) | 420.0 / 420.6 / 420.8 | 564.3 / 564.9 / 565.2 | 600.8 / 601.4 / 601.8 | 296.0 / 296.8 / 297.0 |
| After 5 ns off (ns) | 269.9 / 270.6 / 270.8 | 337.4 / 338.1 / 338.5 | 321.9 / 322.5 / 322.8 | 205.7 / 206.4 / 206.8 |
| After 20 ns off (ns) | 320.5 / 321.1 / 321.2 | 413.3 / 414.0 / 414.2 | 404.2 / 404.8 / 405.0 | 247.9 / 248.5 / 248.8 |
| After 100 ns off (ns) | 384.8 / 385.4 / 385.8 | 516.3 / 516.9 / 517.2 | 493.5 / 494.0 / 494.2 | 290.6 / 291.1 / 291.2 |
| After 1 us off (ns) | 416.3 / 416.9 / 417.0 | 564.4 / 564.9 / 565.2 | 599.4 / 600.0 / 600.2 | 296.7 / 297.3 / 297.5 |
| After ten 20 ns EN-low pulses (ns) | 324.4 / 324.9 / 325.2 | 422.5 / 423.1 / 423.2 | 416.5 / 417.1 / 417.2 | 249.4 / 250.0 / 250.2 |
| Startup bench from the start of the EN edge against the model bench, largest difference (ns) | 0.000 | 0.000 | 0.000 | 0.000 |
<!-- end of table model_enable -->

The model against the transistors at the same corner (model against
extracted, benches in the last column). The phase errors and the S21
errors are taken at the band edges. The supply charge is integrated over
the first microsecond after the first enable.

<!-- table model_check: written by tcl/datasheet.tcl -->
| Model against transistors | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| abs(S21 error) at 2.40 GHz, high gain (dB) | 0.038 | 0.039 | 0.039 | 0.024 | model |
| S21 phase error at 2.40 GHz, high gain (degrees) | 0.081 | 0.175 | 0.173 | 0.013 | model |
| abs(S21 error) at 2.48 GHz, high gain (dB) | 0.037 | 0.027 | 0.027 | 0.035 | model |
| S21 phase error at 2.48 GHz, high gain (degrees) | -0.030 | 0.084 | 0.081 | -0.150 | model |
| abs(NF error) at 2.44 GHz, high gain (dB) | 0.009 | 0.010 | 0.013 | 0.007 | model |
| abs(S21 error) at 2.40 GHz, low gain (dB) | 0.038 | 0.040 | 0.040 | 0.022 | model_lowgain |
| S21 phase error at 2.40 GHz, low gain (degrees) | 0.063 | 0.168 | 0.166 | 0.008 | model_lowgain |
| abs(S21 error) at 2.48 GHz, low gain (dB) | 0.038 | 0.029 | 0.028 | 0.035 | model_lowgain |
| S21 phase error at 2.48 GHz, low gain (degrees) | -0.043 | 0.086 | 0.082 | -0.158 | model_lowgain |
| abs(NF error) at 2.44 GHz, low gain (dB) | 0.017 | 0.019 | 0.021 | 0.016 | model_lowgain |
| Time to within 0.5 dB to low gain, transistors (ns) | 54.8 | 88.8 | 72.0 | 40.5 | model_switch |
| Time to within 0.5 dB to low gain, model (ns) | 54.9 | 88.1 | 71.4 | 40.1 | model_switch |
| Time to within 0.5 dB to high gain, transistors (ns) | 33.1 | 61.8 | 42.9 | 26.5 | model_switch |
| Time to within 0.5 dB to high gain, model (ns) | 33.1 | 61.6 | 42.6 | 26.4 | model_switch |
| Switching time error, larger (ns) | 0.07 | 0.70 | 0.64 | 0.34 | model_switch |
| Enable delay error, first enable after power-up (ns) | 0.28 | 0.13 | 0.33 | 0.20 | model |
| Enable delay error, after 3 us off (ns) | 0.20 | 0.35 | 0.35 | 0.20 | model |
| Enable delay error, after 5 ns off (ns) | 0.15 | 0.37 | 0.27 | 0.32 | model |
| Enable delay error, after 20 ns off (ns) | 0.13 | 0.25 | 0.18 | 0.27 | model |
| Enable delay error, after 100 ns off (ns) | 0.37 | 0.35 | 0.25 | 0.13 | model |
| Enable delay error, after 1 us off (ns) | 0.14 | 0.35 | 0.25 | 0.15 | model |
| Enable delay error, after ten 20 ns EN-low pulses (ns) | 0.35 | 0.20 | 0.13 | 0.25 | model |
| Enable delay error, largest (ns) | 0.37 | 0.37 | 0.35 | 0.32 | model |
| Supply charge in the first 1 us after EN, transistors (nC) | 4.082 | 2.348 | 2.784 | 5.558 | model |
| Supply charge in the first 1 us after EN, model (nC) | 4.081 | 2.348 | 2.783 | 5.557 | model |
| Supply charge error (nC) | -0.0008 | -0.0001 | -0.0012 | -0.0011 | model |
<!-- end of table model_check -->
