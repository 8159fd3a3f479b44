v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Cascode pair with current steering} -560 -760 0 0 0.5 0.5 {}
T {12 x 5/0.15, always into the tank, so
low gain hands the tank 12/48 of the
signal current (12 dB)} -40 -640 0 0 0.2 0.2 {}
T {36 x 5/0.15, into the tank in high gain,
gate at VSS in low gain} 560 -640 0 0 0.2 0.2 {}
T {36 x 5/0.15, into VDD in low gain,
gate at VSS in high gain} 1160 -640 0 0 0.2 0.2 {}
T {48 fingers conduct in either mode, at the
current density of the replica Ma2, so the
supply current and MID (near 0.36 V) do not
move with the mode} 560 -500 0 0 0.2 0.2 {}
T {96 x 5/0.15, about 4.7 mA at tt
gm about 63 mS, Cgs plus Miller
about 0.6 pF sets Lg + Ls
short fingers keep Rg low} -40 -380 0 0 0.2 0.2 {}
N -180 -590 -180 -610 {lab=DRAIN}
N -220 -560 -240 -560 {lab=VCAS}
N -180 -560 -120 -560 {lab=VSS}
N -180 -530 -180 -510 {lab=MID}
N 420 -590 420 -610 {lab=DRAIN}
N 380 -560 360 -560 {lab=GB}
N 420 -560 480 -560 {lab=VSS}
N 420 -530 420 -510 {lab=MID}
N 1020 -590 1020 -610 {lab=VDD}
N 980 -560 960 -560 {lab=GC}
N 1020 -560 1080 -560 {lab=VSS}
N 1020 -530 1020 -510 {lab=MID}
N -180 -390 -180 -410 {lab=MID}
N -180 -330 -180 -310 {lab=SOURCE}
N -220 -360 -240 -360 {lab=GATE}
N -180 -360 -120 -360 {lab=VSS}
C {devices/ipin.sym} -500 -680 0 0 {name=p1 lab=GATE}
C {devices/iopin.sym} -520 -650 0 0 {name=p2 lab=SOURCE}
C {devices/iopin.sym} -520 -620 0 0 {name=p3 lab=DRAIN}
C {devices/ipin.sym} -500 -590 0 0 {name=p4 lab=VCAS}
C {devices/ipin.sym} -500 -560 0 0 {name=p7 lab=GB}
C {devices/ipin.sym} -500 -530 0 0 {name=p8 lab=GC}
C {devices/iopin.sym} -520 -500 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -520 -470 0 0 {name=p5 lab=VSS}
C {devices/iopin.sym} -520 -440 0 0 {name=p6 lab=MID}
C {sky130_fd_pr/nfet_01v8.sym} -200 -560 0 0 {name=M2a
W=60
L=0.15
nf=12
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
C {devices/lab_pin.sym} -180 -510 0 0 {name=l8 sig_type=std_logic lab=MID}
C {sky130_fd_pr/nfet_01v8.sym} 400 -560 0 0 {name=M2b
W=180
L=0.15
nf=36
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
C {devices/lab_pin.sym} 420 -610 0 0 {name=l9 sig_type=std_logic lab=DRAIN}
C {devices/lab_pin.sym} 360 -560 0 0 {name=l10 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 480 -560 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -510 0 0 {name=l12 sig_type=std_logic lab=MID}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -560 0 0 {name=M2c
W=180
L=0.15
nf=36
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
C {devices/lab_pin.sym} 1020 -610 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 960 -560 0 0 {name=l14 sig_type=std_logic lab=GC}
C {devices/lab_pin.sym} 1080 -560 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 -510 0 0 {name=l16 sig_type=std_logic lab=MID}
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
C {devices/lab_pin.sym} -180 -410 0 0 {name=l7 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} -180 -310 0 0 {name=l4 sig_type=std_logic lab=SOURCE}
C {devices/lab_pin.sym} -240 -360 0 0 {name=l5 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} -120 -360 0 1 {name=l6 sig_type=std_logic lab=VSS}
