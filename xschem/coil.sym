v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist @L=1n @symname L=@L"
template="name=L1 L=1n spiceprefix=X"
}
V {}
S {}
E {}
L 4 0 -30 0 -20 {}
L 4 0 20 0 30 {}
A 4 0 -15 5 270 180 {}
A 4 0 -5 5 270 180 {}
A 4 0 5 5 270 180 {}
A 4 0 15 5 270 180 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=A dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=B dir=inout}
T {A} 5 -27.5 0 0 0.15 0.15 {layer=7}
T {B} 5 18.75 0 0 0.15 0.15 {layer=7}
T {@name} 15 -18.75 0 0 0.2 0.2 {}
T {L=@L} 15 -6.25 0 0 0.2 0.2 {}
T {Q=10} 15 6.25 0 0 0.2 0.2 {layer=13}
