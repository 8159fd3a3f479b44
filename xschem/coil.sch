v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Coil, Q of 10 at 2.4 GHz} -560 -760 0 0 0.5 0.5 {}
T {fixed series resistance
sets Q = 10 at 2.4 GHz} 60 -440 0 0 0.2 0.2 {}
T {The L=1n default on the .subckt line
comes from the @L=1n token in the
format of coil.sym, because xschem
writes no symbol template values on
the top-level .subckt line.} -560 -580 0 0 0.15 0.15 {}
N -200 -590 -200 -610 {lab=A}
N -200 -390 -200 -370 {lab=B}
N -200 -530 -200 -500 {lab=N}
N -200 -500 -200 -450 {lab=N}
C {devices/iopin.sym} -520 -680 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -520 -650 0 0 {name=p2 lab=B}
C {devices/ind.sym} -200 -560 0 0 {name=L1
m=1
value=\{L\}
footprint=1206
device=inductor}
C {devices/lab_pin.sym} -200 -610 0 0 {name=l1 sig_type=std_logic lab=A}
C {devices/res.sym} -200 -420 0 0 {name=R1
value=\{2*3.141592653589793*2.4e9*L/10\}
footprint=1206
device=resistor
m=1}
C {devices/lab_pin.sym} -200 -370 0 0 {name=l2 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} -200 -500 0 1 {name=l3 sig_type=std_logic lab=N}
