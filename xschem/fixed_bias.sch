v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Fixed bias legs} -560 -760 0 0 0.5 0.5 {}
T {2 x 5/0.15, 1/24 of M2 at its current
density, so the Ma drain tracks M1} -40 -520 0 0 0.2 0.2 {}
T {4 x 5/0.15, 1/24 of M1, about 3.5 %
current mismatch to M1 (1 sigma)} -40 -360 0 0 0.2 0.2 {}
T {1.5/0.5, narrow, so VGS is VGS(Ma2) + 0.3 V
(VCAS near 1.18 V at tt) and the Ma and M1
drains sit near 0.3 V, above VDSAT} 660 -520 0 0 0.2 0.2 {}
T {0.35 x 9.07, about 10 kohm, adds under 0.1 dB
of noise, sets 56 ns at the gate with Cdc and Cgs} 1360 -540 0 0 0.2 0.2 {}
T {41 x 41, about 3.4 pF, under 20 ohm at 2.4 GHz} 1360 -340 0 0 0.2 0.2 {}
T {wire load estimate until the core is drawn} 1360 -140 0 0 0.2 0.2 {}
N -180 -530 -180 -550 {lab=VG}
N -220 -500 -240 -500 {lab=VCAS}
N -180 -500 -120 -500 {lab=VSS}
N -180 -310 -180 -290 {lab=VSS}
N -220 -340 -240 -340 {lab=VG}
N -180 -340 -120 -340 {lab=VSS}
N -180 -470 -180 -450 {lab=NA}
N -180 -450 -180 -370 {lab=NA}
N 520 -530 520 -550 {lab=VCAS}
N 520 -470 520 -450 {lab=VSS}
N 480 -500 460 -500 {lab=VCAS}
N 520 -500 580 -500 {lab=VSS}
N 1200 -550 1200 -570 {lab=VG}
N 1200 -490 1200 -470 {lab=GATE}
N 1220 -520 1240 -520 {lab=VSS}
N 1200 -350 1200 -370 {lab=VCAS}
N 1200 -290 1200 -270 {lab=VSS}
N 1200 -150 1200 -170 {lab=VG}
N 1200 -90 1200 -70 {lab=VSS}
C {devices/ipin.sym} -500 -680 0 0 {name=p1 lab=VG}
C {devices/ipin.sym} -500 -650 0 0 {name=p2 lab=VCAS}
C {devices/opin.sym} -520 -620 0 0 {name=p3 lab=GATE}
C {devices/iopin.sym} -520 -590 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 -500 0 0 {name=Ma2
W=10
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -550 0 0 {name=l1 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} -240 -500 0 0 {name=l2 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} -120 -500 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 -340 0 0 {name=Ma
W=20
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -290 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -240 -340 0 0 {name=l5 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} -120 -340 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 -450 0 1 {name=l7 sig_type=std_logic lab=NA}
C {sky130_fd_pr/nfet_01v8.sym} 500 -500 0 0 {name=Mc
W=1.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -550 0 0 {name=l8 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 520 -450 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 -500 0 0 {name=l10 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 580 -500 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 -520 2 0 {name=Rfeed
L=9.07
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -570 0 0 {name=l12 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1200 -470 0 0 {name=l13 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 1240 -520 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -320 0 0 {name=Ccas model=cap_mim_m3_1 W=20.5 L=20.5 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -370 0 0 {name=l15 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 1200 -270 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1200 -120 0 0 {name=Cwvg
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 -170 0 0 {name=l17 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1200 -70 0 0 {name=l18 sig_type=std_logic lab=VSS}
