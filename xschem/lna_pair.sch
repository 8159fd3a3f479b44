v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Cascode pair} -160 -400 0 0 0.4 0.4 {}
T {Typed out by xschem/draw_rf_sheets.py
Edit the script, not this sheet} -160 -370 0 0 0.15 0.15 {}
T {48 x 5/0.15, half of M1
to limit the MID capacitance,
same current density as its
replica, so MID sits near 0.36 V} 460 -300 0 0 0.2 0.2 {}
T {96 x 5/0.15, about 4.7 mA at tt
gm about 63 mS, Cgs plus Miller
about 0.6 pF sets Lg + Ls
short fingers keep Rg low} 460 -120 0 0 0.2 0.2 {}
T {gate, cascode-node and drain wiring,
estimates until the core is drawn} 740 40 0 0 0.2 0.2 {}
N 320 -270 320 -290 {lab=DRAIN}
N 280 -240 260 -240 {lab=VCAS}
N 320 -210 320 -190 {lab=MID}
N 320 -240 340 -240 {lab=VSS}
N 320 -90 320 -110 {lab=MID}
N 280 -60 260 -60 {lab=GATE}
N 320 -30 320 -10 {lab=SOURCE}
N 320 -60 340 -60 {lab=VSS}
N 760 -90 760 -110 {lab=GATE}
N 760 -30 760 -10 {lab=VSS}
N 880 -90 880 -110 {lab=MID}
N 880 -30 880 -10 {lab=VSS}
N 1000 -90 1000 -110 {lab=DRAIN}
N 1000 -30 1000 -10 {lab=VSS}
C {devices/ipin.sym} -120 -320 0 0 {name=p1 lab=GATE}
C {devices/iopin.sym} -140 -290 0 0 {name=p2 lab=SOURCE}
C {devices/iopin.sym} -140 -260 0 0 {name=p3 lab=DRAIN}
C {devices/ipin.sym} -120 -230 0 0 {name=p4 lab=VCAS}
C {devices/iopin.sym} -140 -200 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -240 0 0 {name=M2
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
C {sky130_fd_pr/nfet_01v8.sym} 300 -60 0 0 {name=M1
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
C {devices/capa.sym} 760 -60 0 0 {name=Cwg
m=1
value=40f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 880 -60 0 0 {name=Cwm
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 1000 -60 0 0 {name=Cwd
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 320 -290 1 1 {name=l1 sig_type=std_logic lab=DRAIN}
C {devices/lab_pin.sym} 260 -240 0 0 {name=l2 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 320 -190 3 1 {name=l3 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 340 -240 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -110 1 1 {name=l5 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 260 -60 0 0 {name=l6 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 320 -10 3 1 {name=l7 sig_type=std_logic lab=SOURCE}
C {devices/lab_pin.sym} 340 -60 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 -110 1 1 {name=l9 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 760 -10 3 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 -110 1 1 {name=l11 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 880 -10 3 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 -110 1 1 {name=l13 sig_type=std_logic lab=DRAIN}
C {devices/lab_pin.sym} 1000 -10 3 1 {name=l14 sig_type=std_logic lab=VSS}
