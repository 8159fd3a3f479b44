# sugarmatch

sugarmatch is a 2.4 GHz single-ended cascode low-noise amplifier with
inductive source degeneration, for the Bluetooth receiver of a low-power radio
SoC on SKY130. Its input stays matched to 50 ohm over process, supply and
temperature, because a constant-gm bias holds the gm of the input device.
In the degenerated stage Re(Zin) = gm·Ls/Cgs, so with gm fixed by a
res_high_po resistor the match moves only with the resistor and Cgs spread.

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
VG and VCAS go to VSS, and the supply current falls to leakage.

## Results at tt

Each figure is from the schematic with estimated wire loads, made by `make`
(`signoff sim signoff/sugarmatch.toml BENCH --corner tt` for every bench) on
the committed sources. The core is not drawn yet, so no figure is extracted.

| Figure | Value | Limit | Source |
|---|---|---|---|
| S11 at 2.4 GHz | -28.4 dB | at most -10 dB | schematic, sp bench at tt |
| S11 over 10 mismatch samples, worst | -23.0 dB | at most -10 dB | schematic, sp bench at tt |
| S21 at 2.4 GHz | 16.1 dB | at least 11 dB | schematic, sp bench at tt |
| S12 at 2.4 GHz | -37.7 dB | at most -25 dB | schematic, sp bench at tt |
| Rollett K, least from 0.1 to 10 GHz | 3.83 | above 1 | schematic, sp bench at tt |
| Delta, greatest from 0.1 to 10 GHz | 0.992 | below 1 | schematic, sp bench at tt |
| Re(Zin) at 2.4 GHz | 46.8 ohm | | schematic, sp bench at tt |
| gm(Ma)·Rset | 1.06 | | schematic, sp bench at tt |
| Noise figure at 2.4 GHz | 1.90 dB | at most 4.0 dB (3.0 dB stretch) | schematic, noise bench at tt |
| Bias current error 1 us after every enable | 0.0026 % | at most 2 % | schematic, startup bench at tt |
| Supply power | 8.84 mW | at most 12 mW | schematic, startup bench at tt |
| Off current | 0.005 uA | | schematic, startup bench at tt |
| Time for VG to reach 90 % after EN | 87 ns | | schematic, startup bench at tt |
| Transducer gain of a -30 dBm 2.44 GHz tone | 15.7 dB | at least 11 dB | schematic, func bench at tt |
| S11 of the fixed-current copy | -28.4 dB | printed only | schematic, fixed bench at tt |

![S-parameters at tt](doc/plots/sparams_tt.png)

![Supply current through power-up and re-enables](doc/plots/startup_tt.png)

The plots are made by `make plots` (gnuplot, from the sp and startup benches
at tt). The current spikes after the 5 ns and 20 ns EN-low pulses come from
M1's gate, which keeps its charge while VG is pulled low, and they settle well
within the 1 us window.

## Commands

```
make          # netlists, every bench at tt, and the results table
make test     # Tcl tests, the scikit-rf cross-check, and signoff run
```

`make netlist` writes the netlists of the xschem leaves into build/netlist,
and `make sim-BENCH` runs one bench at tt. `make layout` draws the core with
Magic from layout/lna_core.tcl into build/layout/lna_core.gds, and
`make layout-plot` redraws doc/plots/lna_core_layout.png from it. The CI script .ci/run installs
what it needs and runs `make test`.

## Tools

The project needs ngspice 45, xschem, Tcl 8.6, Python 3 with scikit-rf (in
the venv build/venv that .ci/run makes), the SKY130 kit under `$PDK_ROOT`,
gnuplot for the plots, and `signoff`, the sign-off command. `signoff run`
holds every bench to the specification's locked rows at tt, ss_cold, ss_hot
and ff_cold, with a fixed-seed mismatch run for S11. Only its last line
SIGNOFF PASS is signed off. Today it ends SIGNOFF OPEN, and signoff/pending
lists what is still open, with its reason.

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
| lna_core | spice/lna_core.spice | lna_pair, cgm_bias, startup, enable (the core to be drawn) |
| sugarmatch | spice/sugarmatch.spice | lna_core, input_match, tank, estimated routes to the coils |
| sugarmatch_fixed | spice/sugarmatch_fixed.spice | the same LNA biased by fixed_bias |

The sheets are typed out by xschem/draw_sheets.py. Edit the script, not the
sheets.

| Port | Direction | Description |
|---|---|---|
| RFIN | in | 50 ohm RF input, DC blocked by Cdc |
| RFOUT | out | 50 ohm RF output from the C1 and C2 tap, with no DC path inside |
| EN | in | 1.8 V CMOS enable, high is on |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Benches

| Bench | Deck | Prints |
|---|---|---|
| sp | benches/sp.spice | s11_db, s21_db, s12_db, s22_db at 2.4 GHz, Re and Im of Zin, gm(Ma)·Rset, headroom; k_min and delta_max from tcl/stability.tcl |
| noise | benches/noise.spice | nf_db, with the source referred to 290 K at every corner; Lg, Ls, Ld, Rfeed and Rset each add their own noise (device contributions read once by hand at tt) |
| startup | benches/startup.spice | settle_pct over six enables, power_mw, off_ua, startup_gate_mv, vg90_ns |
| func | benches/func.spice | gain_db of a -30 dBm 2.44 GHz tone after power-up |
| fixed | benches/fixed.spice | s11_db of the fixed-current copy |

The planted fault startup_sense_weak (tests/faults) draws the start-up sense
device 1 um wide instead of 10 um, and `signoff run` must see it fail the row
startup_off. The design review of the plan is kept in doc/design_review.rst, and the
design failures met so far in doc/failures.rst.
