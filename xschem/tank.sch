v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Output tank} -160 -400 0 0 0.4 0.4 {}
T {Typed out by xschem/draw_rf_sheets.py
Edit the script, not this sheet} -160 -370 0 0 0.15 0.15 {}
T {3 nH resonates at 2.4 GHz
with C1 in series with C2
plus the drain capacitance} 40 0 0 0 0.2 0.2 {}
T {about 1.9 pF
bottom plate c0 on RFOUT} 340 0 0 0 0.2 0.2 {}
T {about 3.8 pF, the 1:3 tap
turns 50 ohm into about 450 ohm
at the drain, loaded Q under 5} 640 0 0 0 0.2 0.2 {}
T {C1 bottom plate
to substrate, estimate} 940 0 0 0 0.2 0.2 {}
T {ten 30 um squares, about 18 pF
supply decoupling at the tank} 1240 0 0 0 0.2 0.2 {}
N 100 -130 100 -150 {lab=VDD}
N 100 -70 100 -50 {lab=DRAIN}
N 400 -130 400 -150 {lab=RFOUT}
N 400 -70 400 -50 {lab=DRAIN}
N 700 -130 700 -150 {lab=VSS}
N 700 -70 700 -50 {lab=RFOUT}
N 1000 -130 1000 -150 {lab=RFOUT}
N 1000 -70 1000 -50 {lab=VSS}
N 1300 -130 1300 -150 {lab=VDD}
N 1300 -70 1300 -50 {lab=VSS}
C {devices/iopin.sym} -140 -320 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -140 -290 0 0 {name=p2 lab=DRAIN}
C {devices/iopin.sym} -140 -260 0 0 {name=p3 lab=RFOUT}
C {devices/iopin.sym} -140 -230 0 0 {name=p4 lab=VSS}
C {xschem/coil.sym} 100 -100 0 0 {name=Ld L=3n spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -100 0 0 {name=C1 model=cap_mim_m3_1 W=30.7 L=30.7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -100 0 0 {name=C2 model=cap_mim_m3_1 W=43.5 L=43.5 MF=1 spiceprefix=X}
C {devices/capa.sym} 1000 -100 0 0 {name=Cbp1
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -100 0 0 {name=Cdec model=cap_mim_m3_1 W=30 L=30 MF=10 spiceprefix=X}
C {devices/lab_pin.sym} 100 -150 1 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 -50 3 1 {name=l2 sig_type=std_logic lab=DRAIN}
C {devices/lab_pin.sym} 400 -150 1 1 {name=l3 sig_type=std_logic lab=RFOUT}
C {devices/lab_pin.sym} 400 -50 3 1 {name=l4 sig_type=std_logic lab=DRAIN}
C {devices/lab_pin.sym} 700 -150 1 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 -50 3 1 {name=l6 sig_type=std_logic lab=RFOUT}
C {devices/lab_pin.sym} 1000 -150 1 1 {name=l7 sig_type=std_logic lab=RFOUT}
C {devices/lab_pin.sym} 1000 -50 3 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 -150 1 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 -50 3 1 {name=l10 sig_type=std_logic lab=VSS}
