v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Output tank} -560 -760 0 0 0.5 0.5 {}
T {2.8 nH resonates at 2.44 GHz
with C1 in series with C2
plus the drain capacitance} -40 -560 0 0 0.2 0.2 {}
T {about 1.9 pF
bottom plate c0 on RFOUT} 560 -560 0 0 0.2 0.2 {}
T {about 3.8 pF, the 1:3 tap
turns 50 ohm into about 450 ohm
at the drain, loaded Q under 5} 1160 -560 0 0 0.2 0.2 {}
T {C1 bottom plate
to substrate, estimate} 560 -360 0 0 0.2 0.2 {}
T {ten 30 um squares, about 18 pF
supply decoupling at the tank} -40 -360 0 0 0.2 0.2 {}
N -200 -570 -200 -590 {lab=VDD}
N -200 -510 -200 -490 {lab=DRAIN}
N 400 -570 400 -590 {lab=RFOUT}
N 400 -510 400 -490 {lab=DRAIN}
N 1000 -570 1000 -590 {lab=VSS}
N 1000 -510 1000 -490 {lab=RFOUT}
N 400 -370 400 -390 {lab=RFOUT}
N 400 -310 400 -290 {lab=VSS}
N -200 -370 -200 -390 {lab=VDD}
N -200 -310 -200 -290 {lab=VSS}
C {devices/iopin.sym} -520 -680 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -520 -650 0 0 {name=p2 lab=DRAIN}
C {devices/iopin.sym} -520 -620 0 0 {name=p3 lab=RFOUT}
C {devices/iopin.sym} -520 -590 0 0 {name=p4 lab=VSS}
C {xschem/coil.sym} -200 -540 0 0 {name=Ld L=2.8n spiceprefix=X}
C {devices/lab_pin.sym} -200 -590 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -200 -490 0 0 {name=l2 sig_type=std_logic lab=DRAIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -540 0 0 {name=C1 model=cap_mim_m3_1 W=30.7 L=30.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -590 0 0 {name=l3 sig_type=std_logic lab=RFOUT}
C {devices/lab_pin.sym} 400 -490 0 0 {name=l4 sig_type=std_logic lab=DRAIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -540 0 0 {name=C2 model=cap_mim_m3_1 W=43.5 L=43.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -590 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 -490 0 0 {name=l6 sig_type=std_logic lab=RFOUT}
C {devices/capa.sym} 400 -340 0 0 {name=Cbp1
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 -390 0 0 {name=l7 sig_type=std_logic lab=RFOUT}
C {devices/lab_pin.sym} 400 -290 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -340 0 0 {name=Cdec model=cap_mim_m3_1 W=30 L=30 MF=10 spiceprefix=X}
C {devices/lab_pin.sym} -200 -390 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -200 -290 0 0 {name=l10 sig_type=std_logic lab=VSS}
