v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm bias loop} -560 -760 0 0 0.5 0.5 {}
T {16 x 10/1 LVT, diode near 0.67 V at tt and 0.82 V
at ss, -40 C, which leaves Mb2 and Mb headroom at 1.62 V} -40 -580 0 0 0.2 0.2 {}
T {same as M3, L = 1 um holds 1:1 with VDS
near 1 V against 0.67 V} 560 -580 0 0 0.2 0.2 {}
T {half of M4, about 0.1 mA into Mc} 1160 -580 0 0 0.2 0.2 {}
T {2 x 5/0.15, at the current density of Ma2} -40 -380 0 0 0.2 0.2 {}
T {2 x 5/0.15, 1/24 of M2 at its current
density, so the Ma drain tracks M1} 560 -380 0 0 0.2 0.2 {}
T {1.5/0.5, narrow, so VGS is VGS(Ma2) + 0.3 V
(VCAS near 1.18 V at tt) and the Ma and M1
drains sit near 0.3 V, above VDSAT} 1160 -380 0 0 0.2 0.2 {}
T {16 x 5/0.15, K = 4, with Rset sets gm(Ma) near 1/Rset
(gm(Ma) Rset about 1.04 at tt with body effect)} -40 -220 0 0 0.2 0.2 {}
T {4 x 5/0.15, 1/24 of M1, about 3.5 %
current mismatch to M1 (1 sigma)} 560 -220 0 0 0.2 0.2 {}
T {5.73 x 5.5, about 0.39 kohm with heads,
gm(Ma) near 2.7 mS and 0.2 mA per leg} -20 -120 0 0 0.2 0.2 {}
T {0.35 x 9.07, about 10 kohm, adds under 0.1 dB
of noise, sets 56 ns at the gate with Cdc and Cgs} 1760 -560 0 0 0.2 0.2 {}
T {4 units of 20.5 x 20.5 (2 x 2 in the layout), about 3.4 pF,
under 20 ohm at 2.4 GHz} 1760 -360 0 0 0.2 0.2 {}
T {16 x 10/1 LVT like M4, about 0.2 mA into Mcr} 2360 -580 0 0 0.2 0.2 {}
T {2 x 1.5/0.5, two copies of Mc at twice its current, so
VCASR sits at VCAS. It feeds only the cascode gate
switches, so their switching charge never comes from
VCAS and Ccas. About half the leg current recharges a
4 pC gate while the diode is pulled down, so 0.2 mA
rather than Mc's 0.1 mA. It is off with the loop
while EN is low.} 2360 -380 0 0 0.2 0.2 {}
N -180 -590 -180 -610 {lab=VDD}
N -220 -560 -240 -560 {lab=PG}
N -180 -560 -120 -560 {lab=VDD}
N 420 -590 420 -610 {lab=VDD}
N 380 -560 360 -560 {lab=PG}
N 420 -560 480 -560 {lab=VDD}
N 1020 -590 1020 -610 {lab=VDD}
N 980 -560 960 -560 {lab=PG}
N 1020 -560 1080 -560 {lab=VDD}
N -220 -360 -240 -360 {lab=VCAS}
N -180 -360 -120 -360 {lab=VSS}
N 380 -360 360 -360 {lab=VCAS}
N 420 -360 480 -360 {lab=VSS}
N 1020 -330 1020 -310 {lab=VSS}
N 980 -360 960 -360 {lab=VCAS}
N 1020 -360 1080 -360 {lab=VSS}
N -220 -200 -240 -200 {lab=VG}
N -180 -200 -120 -200 {lab=VSS}
N 420 -170 420 -150 {lab=VSS}
N 380 -200 360 -200 {lab=VG}
N 420 -200 480 -200 {lab=VSS}
N -180 -70 -180 -50 {lab=VSS}
N -160 -100 -140 -100 {lab=VSS}
N -180 -530 -180 -490 {lab=PG}
N -180 -490 -180 -390 {lab=PG}
N -180 -330 -180 -320 {lab=NB}
N -180 -320 -180 -230 {lab=NB}
N -180 -170 -180 -160 {lab=NR}
N -180 -160 -180 -130 {lab=NR}
N 420 -530 420 -490 {lab=VG}
N 420 -490 420 -390 {lab=VG}
N 420 -330 420 -320 {lab=NA}
N 420 -320 420 -230 {lab=NA}
N 1020 -530 1020 -490 {lab=VCAS}
N 1020 -490 1020 -390 {lab=VCAS}
N 1600 -570 1600 -590 {lab=VG}
N 1600 -510 1600 -490 {lab=GATE}
N 1620 -540 1640 -540 {lab=VSS}
N 1600 -370 1600 -390 {lab=VCAS}
N 1600 -310 1600 -290 {lab=VSS}
N 2220 -590 2220 -610 {lab=VDD}
N 2180 -560 2160 -560 {lab=PG}
N 2220 -560 2280 -560 {lab=VDD}
N 2220 -530 2220 -390 {lab=VCASR}
N 2220 -330 2220 -310 {lab=VSS}
N 2180 -360 2160 -360 {lab=VCASR}
N 2220 -360 2280 -360 {lab=VSS}
C {devices/iopin.sym} -520 -680 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -520 -650 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -520 -620 0 0 {name=p3 lab=PG}
C {devices/iopin.sym} -520 -590 0 0 {name=p4 lab=VG}
C {devices/iopin.sym} -520 -560 0 0 {name=p5 lab=VCAS}
C {devices/iopin.sym} -520 -530 0 0 {name=p7 lab=VCASR}
C {devices/opin.sym} -520 -500 0 0 {name=p6 lab=GATE}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -560 0 0 {name=M3
W=160
L=1
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -610 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -240 -560 0 0 {name=l2 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} -120 -560 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -560 0 0 {name=M4
W=160
L=1
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -610 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 360 -560 0 0 {name=l5 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 480 -560 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -560 0 0 {name=M5
W=80
L=1
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -610 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 960 -560 0 0 {name=l8 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1080 -560 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 -360 0 0 {name=Mb2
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
C {devices/lab_pin.sym} -240 -360 0 0 {name=l10 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} -120 -360 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -360 0 0 {name=Ma2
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
C {devices/lab_pin.sym} 360 -360 0 0 {name=l12 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 480 -360 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -360 0 0 {name=Mc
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
C {devices/lab_pin.sym} 1020 -310 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 -360 0 0 {name=l15 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 1080 -360 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 -200 0 0 {name=Mb
W=80
L=0.15
nf=16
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
C {devices/lab_pin.sym} -240 -200 0 0 {name=l17 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} -120 -200 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=Ma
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
C {devices/lab_pin.sym} 420 -150 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 -200 0 0 {name=l20 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 480 -200 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} -180 -100 2 0 {name=Rset
L=5.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -180 -50 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -140 -100 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 -490 0 1 {name=l24 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} -180 -320 0 1 {name=l25 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} -180 -160 0 1 {name=l26 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 420 -490 0 1 {name=l27 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 420 -320 0 1 {name=l28 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 1020 -490 0 1 {name=l29 sig_type=std_logic lab=VCAS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 -540 2 0 {name=Rfeed
L=9.07
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 -590 0 0 {name=l30 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1600 -490 0 0 {name=l31 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 1640 -540 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -340 0 0 {name=Ccas model=cap_mim_m3_1 W=20.5 L=20.5 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -390 0 0 {name=l33 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 1600 -290 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -560 0 0 {name=M6
W=160
L=1
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -610 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2160 -560 0 0 {name=l36 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 2280 -560 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -360 0 0 {name=Mcr
W=3
L=0.5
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
C {devices/lab_pin.sym} 2220 -310 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2160 -360 0 0 {name=l39 sig_type=std_logic lab=VCASR}
C {devices/lab_pin.sym} 2280 -360 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 -460 0 1 {name=l41 sig_type=std_logic lab=VCASR}
