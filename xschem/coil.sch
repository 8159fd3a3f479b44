v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Coil, Q of 10 at 2.4 GHz} -160 -200 0 0 0.4 0.4 {}
T {Typed out by xschem/draw_rf_sheets.py
Edit the script, not this sheet} -160 -170 0 0 0.15 0.15 {}
T {fixed series resistance
sets Q = 10 at 2.4 GHz} 280 100 0 0 0.2 0.2 {}
T {The L=1n default on the .subckt line
comes from the @L=1n token in the
format of coil.sym, because xschem
writes no symbol template values on
the top-level .subckt line.} -160 240 0 0 0.15 0.15 {}
N 0 -30 0 -50 {lab=A}
N 0 150 0 170 {lab=B}
N 0 30 0 90 {lab=N}
C {devices/iopin.sym} -140 -120 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -140 -90 0 0 {name=p2 lab=B}
C {devices/ind.sym} 0 0 0 0 {name=L1
m=1
value=\{L\}
footprint=1206
device=inductor}
C {devices/res.sym} 0 120 0 0 {name=R1
value=\{2*3.141592653589793*2.4e9*L/10\}
footprint=1206
device=resistor
m=1}
C {devices/lab_pin.sym} 0 -50 1 1 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 0 170 3 1 {name=l2 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 0 60 0 1 {name=l3 sig_type=std_logic lab=N}
