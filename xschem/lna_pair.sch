v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Cascode pair} -560 -760 0 0 0.5 0.5 {}
T {48 x 5/0.15, half of M1
to limit the MID capacitance,
same current density as its
replica, so MID sits near 0.36 V} -40 -580 0 0 0.2 0.2 {}
T {96 x 5/0.15, about 4.7 mA at tt
gm about 63 mS, Cgs plus Miller
about 0.6 pF sets Lg + Ls
short fingers keep Rg low} -40 -380 0 0 0.2 0.2 {}
N -180 -590 -180 -610 {lab=DRAIN}
N -220 -560 -240 -560 {lab=VCAS}
N -180 -560 -120 -560 {lab=VSS}
N -180 -330 -180 -310 {lab=SOURCE}
N -220 -360 -240 -360 {lab=GATE}
N -180 -360 -120 -360 {lab=VSS}
N -180 -530 -180 -490 {lab=MID}
N -180 -490 -180 -390 {lab=MID}
C {devices/ipin.sym} -500 -680 0 0 {name=p1 lab=GATE}
C {devices/iopin.sym} -520 -650 0 0 {name=p2 lab=SOURCE}
C {devices/iopin.sym} -520 -620 0 0 {name=p3 lab=DRAIN}
C {devices/ipin.sym} -500 -590 0 0 {name=p4 lab=VCAS}
C {devices/iopin.sym} -520 -560 0 0 {name=p5 lab=VSS}
C {devices/iopin.sym} -520 -530 0 0 {name=p6 lab=MID}
C {sky130_fd_pr/nfet_01v8.sym} -200 -560 0 0 {name=M2
W=240
L=0.15
nf=48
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
C {devices/lab_pin.sym} -180 -610 0 0 {name=l1 sig_type=std_logic lab=DRAIN}
C {devices/lab_pin.sym} -240 -560 0 0 {name=l2 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} -120 -560 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 -360 0 0 {name=M1
W=480
L=0.15
nf=96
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
C {devices/lab_pin.sym} -180 -310 0 0 {name=l4 sig_type=std_logic lab=SOURCE}
C {devices/lab_pin.sym} -240 -360 0 0 {name=l5 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} -120 -360 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 -490 0 1 {name=l7 sig_type=std_logic lab=MID}
