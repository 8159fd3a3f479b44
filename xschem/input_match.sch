v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Input match} -160 -400 0 0 0.4 0.4 {}
T {Typed out by xschem/draw_rf_sheets.py
Edit the script, not this sheet} -160 -370 0 0 0.15 0.15 {}
T {Cdc bottom plate
to substrate, estimate
about 2500 um2} 40 0 0 0 0.2 0.2 {}
T {5 pF, 13 ohm at 2.4 GHz
taken into the Lg resonance
bottom plate c0 on RFIN} 290 0 0 0 0.2 0.2 {}
T {Lg and Ls tuned at tt for
Re(Zin) about 46 ohm and zero
reactance at 2.4 GHz, with
Re(Zin) = gm Ls (Ctot - Cgd) / Ctot^2
+ R(Lg) + R(Ls)} 540 0 0 0 0.2 0.2 {}
N 100 -130 100 -150 {lab=RFIN}
N 100 -70 100 -50 {lab=VSS}
N 350 -130 350 -150 {lab=RFIN}
N 350 -70 350 -50 {lab=A}
N 600 -130 600 -150 {lab=A}
N 600 -70 600 -50 {lab=GATE}
N 850 -130 850 -150 {lab=SOURCE}
N 850 -70 850 -50 {lab=VSS}
C {devices/iopin.sym} -140 -320 0 0 {name=p1 lab=RFIN}
C {devices/iopin.sym} -140 -290 0 0 {name=p2 lab=GATE}
C {devices/iopin.sym} -140 -260 0 0 {name=p3 lab=SOURCE}
C {devices/iopin.sym} -140 -230 0 0 {name=p4 lab=VSS}
C {devices/capa.sym} 100 -100 0 0 {name=Cbp
m=1
value=40f
footprint=1206
device="ceramic capacitor"}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 -100 0 0 {name=Cdc model=cap_mim_m3_1 W=25 L=25 MF=4 spiceprefix=X}
C {xschem/coil.sym} 600 -100 0 0 {name=Lg L=6.7n spiceprefix=X}
C {xschem/coil.sym} 850 -100 0 0 {name=Ls L=0.7n spiceprefix=X}
C {devices/lab_pin.sym} 100 -150 1 1 {name=l1 sig_type=std_logic lab=RFIN}
C {devices/lab_pin.sym} 100 -50 3 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 350 -150 1 1 {name=l3 sig_type=std_logic lab=RFIN}
C {devices/lab_pin.sym} 350 -50 3 1 {name=l4 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 600 -150 1 1 {name=l5 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 600 -50 3 1 {name=l6 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 850 -150 1 1 {name=l7 sig_type=std_logic lab=SOURCE}
C {devices/lab_pin.sym} 850 -50 3 1 {name=l8 sig_type=std_logic lab=VSS}
