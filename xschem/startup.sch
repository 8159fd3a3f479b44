v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Bias start-up} -560 -760 0 0 0.5 0.5 {}
T {10/1 LVT, 1/16 of M3, about 13 uA
when the loop runs} -40 -580 0 0 0.2 0.2 {}
T {0.42/8, four in series for 1 to 2 uA} -40 -440 0 0 0.2 0.2 {}
T {One long device is too strong at ff, -40 C, and a single
20 um long device is outside the model range at ss.} -40 -300 0 0 0.2 0.2 {}
T {minimum inverter, KICK low
once SNS is high} 660 -580 0 0 0.2 0.2 {}
T {0.42/1, limits the kick to about
40 uA through M3} 1260 -540 0 0 0.2 0.2 {}
T {off while EN is low} 1260 -440 0 0 0.2 0.2 {}
T {The start-up senses the mirrored loop current rather than VG or VCAS,
so it fires again after an EN-low pulse of any length.} 500 -240 0 0 0.2 0.2 {}
N -180 -590 -180 -610 {lab=VDD}
N -220 -560 -240 -560 {lab=PG}
N -180 -560 -120 -560 {lab=VDD}
N -220 -420 -240 -420 {lab=VDD}
N -180 -420 -120 -420 {lab=VSS}
N -220 -320 -240 -320 {lab=VDD}
N -180 -320 -120 -320 {lab=VSS}
N -220 -220 -240 -220 {lab=VDD}
N -180 -220 -120 -220 {lab=VSS}
N -220 -120 -240 -120 {lab=VDD}
N -180 -120 -120 -120 {lab=VSS}
N -180 -530 -180 -510 {lab=SNS}
N -180 -510 -180 -450 {lab=SNS}
N -180 -390 -180 -370 {lab=P1}
N -180 -370 -180 -350 {lab=P1}
N -180 -290 -180 -270 {lab=P2}
N -180 -270 -180 -250 {lab=P2}
N -180 -190 -180 -170 {lab=P3}
N -180 -170 -180 -150 {lab=P3}
N -180 -90 -180 -70 {lab=VSS}
N 520 -590 520 -610 {lab=VDD}
N 480 -560 460 -560 {lab=SNS}
N 520 -560 580 -560 {lab=VDD}
N 520 -390 520 -370 {lab=VSS}
N 480 -420 460 -420 {lab=SNS}
N 520 -420 580 -420 {lab=VSS}
N 520 -530 520 -510 {lab=KICK}
N 520 -510 520 -450 {lab=KICK}
N 1120 -550 1120 -570 {lab=PG}
N 1080 -520 1060 -520 {lab=KICK}
N 1120 -520 1180 -520 {lab=VSS}
N 1120 -390 1120 -370 {lab=VSS}
N 1080 -420 1060 -420 {lab=EN}
N 1120 -420 1180 -420 {lab=VSS}
N 1120 -490 1120 -470 {lab=NS}
N 1120 -470 1120 -450 {lab=NS}
C {devices/iopin.sym} -520 -680 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -520 -650 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -500 -620 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} -520 -590 0 0 {name=p4 lab=PG}
C {devices/opin.sym} -520 -560 0 0 {name=p5 lab=KICK}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -560 0 0 {name=Ms
W=10
L=1
nf=1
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
C {sky130_fd_pr/nfet_01v8.sym} -200 -420 0 0 {name=Mpd0
W=0.42
L=8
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
C {devices/lab_pin.sym} -240 -420 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -120 -420 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 -320 0 0 {name=Mpd1
W=0.42
L=8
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
C {devices/lab_pin.sym} -240 -320 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -120 -320 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 -220 0 0 {name=Mpd2
W=0.42
L=8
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
C {devices/lab_pin.sym} -240 -220 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -120 -220 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 -120 0 0 {name=Mpd3
W=0.42
L=8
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
C {devices/lab_pin.sym} -240 -120 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -120 -120 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 -510 0 1 {name=l12 sig_type=std_logic lab=SNS}
C {devices/lab_pin.sym} -180 -370 0 1 {name=l13 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} -180 -270 0 1 {name=l14 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} -180 -170 0 1 {name=l15 sig_type=std_logic lab=P3}
C {devices/lab_pin.sym} -180 -70 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -560 0 0 {name=Mip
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -610 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 460 -560 0 0 {name=l18 sig_type=std_logic lab=SNS}
C {devices/lab_pin.sym} 580 -560 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 -420 0 0 {name=Min
W=0.42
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
C {devices/lab_pin.sym} 520 -370 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 -420 0 0 {name=l21 sig_type=std_logic lab=SNS}
C {devices/lab_pin.sym} 580 -420 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 -510 0 1 {name=l23 sig_type=std_logic lab=KICK}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -520 0 0 {name=Mst
W=0.42
L=1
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
C {devices/lab_pin.sym} 1120 -570 0 0 {name=l24 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1060 -520 0 0 {name=l25 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 1180 -520 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -420 0 0 {name=Men
W=0.42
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
C {devices/lab_pin.sym} 1120 -370 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 -420 0 0 {name=l28 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1180 -420 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 -470 0 1 {name=l30 sig_type=std_logic lab=NS}
