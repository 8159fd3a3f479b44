v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Bias enable} -560 -760 0 0 0.5 0.5 {}
T {EN inverter for ENB} -40 -580 0 0 0.2 0.2 {}
T {holds the mirror gates at VDD} 560 -580 0 0 0.2 0.2 {}
T {holds VG at VSS, M1 gate
discharges through Rfeed} 560 -400 0 0 0.2 0.2 {}
T {VCAS has no pull-down. Ccas keeps its charge through a short
EN-low pulse, so the cascodes conduct as soon as EN rises and VG
cannot run up ahead of them. Mc alone discharges Ccas over
microseconds, and it draws no supply current while EN is low.} 860 -440 0 0 0.2 0.2 {}
N -180 -590 -180 -610 {lab=VDD}
N -220 -560 -240 -560 {lab=EN}
N -180 -560 -120 -560 {lab=VDD}
N -180 -390 -180 -370 {lab=VSS}
N -220 -420 -240 -420 {lab=EN}
N -180 -420 -120 -420 {lab=VSS}
N -180 -530 -180 -510 {lab=ENB}
N -180 -510 -180 -450 {lab=ENB}
N 420 -530 420 -510 {lab=PG}
N 420 -590 420 -610 {lab=VDD}
N 380 -560 360 -560 {lab=EN}
N 420 -560 480 -560 {lab=VDD}
N 420 -410 420 -430 {lab=VG}
N 420 -350 420 -330 {lab=VSS}
N 380 -380 360 -380 {lab=ENB}
N 420 -380 480 -380 {lab=VSS}
C {devices/iopin.sym} -520 -680 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -520 -650 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -500 -620 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} -520 -590 0 0 {name=p4 lab=PG}
C {devices/iopin.sym} -520 -560 0 0 {name=p5 lab=VG}
C {sky130_fd_pr/pfet_01v8.sym} -200 -560 0 0 {name=Mip
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -610 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -240 -560 0 0 {name=l2 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} -120 -560 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 -420 0 0 {name=Min
W=1
L=0.15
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
C {devices/lab_pin.sym} -180 -370 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -240 -420 0 0 {name=l5 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} -120 -420 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 -510 0 1 {name=l7 sig_type=std_logic lab=ENB}
C {sky130_fd_pr/pfet_01v8.sym} 400 -560 0 0 {name=Mpg
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -510 0 0 {name=l8 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 420 -610 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 360 -560 0 0 {name=l10 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 480 -560 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -380 0 0 {name=Mvg
W=2
L=0.15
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
C {devices/lab_pin.sym} 420 -430 0 0 {name=l12 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 -380 0 0 {name=l14 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 480 -380 0 1 {name=l15 sig_type=std_logic lab=VSS}
