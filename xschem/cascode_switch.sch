v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Cascode gate switches} -560 -760 0 0 0.5 0.5 {}
T {minimum inverter, LGB for the GC side} -240 -660 0 0 0.2 0.2 {}
T {4/0.15 from VCASR, about 1.5 kohm with
1.2 V of gate drive, so with Cgb the gate
settles in a few ns once the leg refills it} 360 -700 0 0 0.2 0.2 {}
T {1/0.15 to VSS, the off gate} 360 -320 0 0 0.2 0.2 {}
T {same pair for GC, driven from LGB} 960 -700 0 0 0.2 0.2 {}
T {4 units of 20.5 x 20.5 each, about 3.4 pF, under 20 ohm at
2.4 GHz, so the conducting gate is grounded at RF by its own
capacitor and never couples DRAIN to MID through the switch} 360 -100 0 0 0.2 0.2 {}
T {The switches follow LOWGAIN alone, so an EN edge never
moves a gate. A gate that turns on draws about 4 pC from the
VCASR leg and never from the loop's VCAS and Ccas.} -240 -200 0 0 0.2 0.2 {}
N -180 -590 -180 -610 {lab=VDD}
N -220 -560 -240 -560 {lab=LOWGAIN}
N -180 -560 -120 -560 {lab=VDD}
N -180 -530 -180 -510 {lab=LGB}
N -180 -430 -180 -450 {lab=LGB}
N -220 -400 -240 -400 {lab=LOWGAIN}
N -180 -400 -120 -400 {lab=VSS}
N -180 -370 -180 -350 {lab=VSS}
N 420 -590 420 -610 {lab=VCASR}
N 380 -560 360 -560 {lab=LOWGAIN}
N 420 -560 480 -560 {lab=VDD}
N 420 -530 420 -510 {lab=GB}
N 420 -430 420 -450 {lab=GB}
N 380 -400 360 -400 {lab=LOWGAIN}
N 420 -400 480 -400 {lab=VSS}
N 420 -370 420 -350 {lab=VSS}
N 1020 -590 1020 -610 {lab=VCASR}
N 980 -560 960 -560 {lab=LGB}
N 1020 -560 1080 -560 {lab=VDD}
N 1020 -530 1020 -510 {lab=GC}
N 1020 -430 1020 -450 {lab=GC}
N 980 -400 960 -400 {lab=LGB}
N 1020 -400 1080 -400 {lab=VSS}
N 1020 -370 1020 -350 {lab=VSS}
N 420 -230 420 -250 {lab=GB}
N 420 -170 420 -150 {lab=VSS}
N 1020 -230 1020 -250 {lab=GC}
N 1020 -170 1020 -150 {lab=VSS}
C {devices/iopin.sym} -520 -680 0 0 {name=p1 lab=VCASR}
C {devices/opin.sym} -520 -650 0 0 {name=p2 lab=GB}
C {devices/opin.sym} -520 -620 0 0 {name=p3 lab=GC}
C {devices/ipin.sym} -500 -590 0 0 {name=p4 lab=LOWGAIN}
C {devices/iopin.sym} -520 -560 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -520 -530 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -200 -560 0 0 {name=Mlp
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
C {devices/lab_pin.sym} -180 -610 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -240 -560 0 0 {name=l2 sig_type=std_logic lab=LOWGAIN}
C {devices/lab_pin.sym} -120 -560 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -180 -510 0 0 {name=l4 sig_type=std_logic lab=LGB}
C {sky130_fd_pr/nfet_01v8.sym} -200 -400 0 0 {name=Mln
W=0.5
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
C {devices/lab_pin.sym} -180 -450 0 0 {name=l5 sig_type=std_logic lab=LGB}
C {devices/lab_pin.sym} -240 -400 0 0 {name=l6 sig_type=std_logic lab=LOWGAIN}
C {devices/lab_pin.sym} -120 -400 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 -350 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -560 0 0 {name=Mbp
W=12
L=0.35
nf=2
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
C {devices/lab_pin.sym} 420 -610 0 0 {name=l9 sig_type=std_logic lab=VCASR}
C {devices/lab_pin.sym} 360 -560 0 0 {name=l10 sig_type=std_logic lab=LOWGAIN}
C {devices/lab_pin.sym} 480 -560 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -510 0 0 {name=l12 sig_type=std_logic lab=GB}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=Mbn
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
C {devices/lab_pin.sym} 420 -450 0 0 {name=l13 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 360 -400 0 0 {name=l14 sig_type=std_logic lab=LOWGAIN}
C {devices/lab_pin.sym} 480 -400 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -350 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -560 0 0 {name=Mcp
W=12
L=0.35
nf=2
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
C {devices/lab_pin.sym} 1020 -610 0 0 {name=l17 sig_type=std_logic lab=VCASR}
C {devices/lab_pin.sym} 960 -560 0 0 {name=l18 sig_type=std_logic lab=LGB}
C {devices/lab_pin.sym} 1080 -560 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -510 0 0 {name=l20 sig_type=std_logic lab=GC}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -400 0 0 {name=Mcn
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
C {devices/lab_pin.sym} 1020 -450 0 0 {name=l21 sig_type=std_logic lab=GC}
C {devices/lab_pin.sym} 960 -400 0 0 {name=l22 sig_type=std_logic lab=LGB}
C {devices/lab_pin.sym} 1080 -400 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 -350 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -200 0 0 {name=Cgb model=cap_mim_m3_1 W=20.5 L=20.5 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 420 -250 0 0 {name=l25 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 420 -150 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 -200 0 0 {name=Cgc model=cap_mim_m3_1 W=20.5 L=20.5 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -250 0 0 {name=l27 sig_type=std_logic lab=GC}
C {devices/lab_pin.sym} 1020 -150 0 0 {name=l28 sig_type=std_logic lab=VSS}
