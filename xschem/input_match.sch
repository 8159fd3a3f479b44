v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Input match} -560 -760 0 0 0.5 0.5 {}
T {Cdc bottom plate
to substrate, estimate
about 2500 um2} -40 -560 0 0 0.2 0.2 {}
T {5 pF, 13 ohm at 2.4 GHz
taken into the Lg resonance
bottom plate c0 on RFIN} 560 -560 0 0 0.2 0.2 {}
T {Ls sets Re(Zin) = gm Ls (Ctot - Cgd) / Ctot^2
+ R(Lg) + R(Ls). Lg is taken with the core
extracted for the best worst S11 at 2.40 and
2.48 GHz over both gain modes and the four
corners. Low gain resonates 3 to 6 % above
high gain, and ff_cold in low gain sets it.} 1160 -560 0 0 0.2 0.2 {}
N -200 -570 -200 -590 {lab=RFIN}
N -200 -510 -200 -490 {lab=VSS}
N 400 -570 400 -590 {lab=RFIN}
N 400 -510 400 -490 {lab=A}
N 1000 -570 1000 -590 {lab=A}
N 1000 -510 1000 -490 {lab=GATE}
N 1000 -370 1000 -390 {lab=SOURCE}
N 1000 -310 1000 -290 {lab=VSS}
C {devices/iopin.sym} -520 -680 0 0 {name=p1 lab=RFIN}
C {devices/iopin.sym} -520 -650 0 0 {name=p2 lab=GATE}
C {devices/iopin.sym} -520 -620 0 0 {name=p3 lab=SOURCE}
C {devices/iopin.sym} -520 -590 0 0 {name=p4 lab=VSS}
C {devices/capa.sym} -200 -540 0 0 {name=Cbp
m=1
value=40f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} -200 -590 0 0 {name=l1 sig_type=std_logic lab=RFIN}
C {devices/lab_pin.sym} -200 -490 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -540 0 0 {name=Cdc model=cap_mim_m3_1 W=25 L=25 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 400 -590 0 0 {name=l3 sig_type=std_logic lab=RFIN}
C {devices/lab_pin.sym} 400 -490 0 0 {name=l4 sig_type=std_logic lab=A}
C {xschem/coil.sym} 1000 -540 0 0 {name=Lg L=7.1n spiceprefix=X}
C {devices/lab_pin.sym} 1000 -590 0 0 {name=l5 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1000 -490 0 0 {name=l6 sig_type=std_logic lab=GATE}
C {xschem/coil.sym} 1000 -340 0 0 {name=Ls L=0.7n spiceprefix=X}
C {devices/lab_pin.sym} 1000 -390 0 0 {name=l7 sig_type=std_logic lab=SOURCE}
C {devices/lab_pin.sym} 1000 -290 0 0 {name=l8 sig_type=std_logic lab=VSS}
