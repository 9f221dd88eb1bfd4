v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XS0"
}
V {}
S {}
E {}
L 4 -50 -80 50 -80 {}
L 4 50 -80 50 80 {}
L 4 50 80 -50 80 {}
L 4 -50 80 -50 -80 {}
L 4 -70 -40 -50 -40 {}
L 4 -70 40 -50 40 {}
L 4 50 -60 70 -60 {}
L 4 50 -20 70 -20 {}
L 4 50 20 70 20 {}
L 4 50 60 70 60 {}
L 4 -30 -100 -30 -80 {}
L 4 30 -100 30 -80 {}
L 4 -30 80 -30 100 {}
L 4 30 80 30 100 {}
B 5 -72.5 -42.5 -67.5 -37.5 {name=b dir=inout}
B 5 -72.5 37.5 -67.5 42.5 {name=bn dir=inout}
B 5 67.5 -62.5 72.5 -57.5 {name=pon dir=inout}
B 5 67.5 -22.5 72.5 -17.5 {name=poff dir=inout}
B 5 67.5 17.5 72.5 22.5 {name=non dir=inout}
B 5 67.5 57.5 72.5 62.5 {name=noff dir=inout}
B 5 -32.5 -102.5 -27.5 -97.5 {name=vbpc dir=inout}
B 5 -32.5 97.5 -27.5 102.5 {name=vbnc dir=inout}
B 5 27.5 -102.5 32.5 -97.5 {name=vdd dir=inout}
B 5 27.5 97.5 32.5 102.5 {name=vss dir=inout}
T {@name} -45 -125 0 0 0.2 0.2 {}
T {@symname} -45 82 0 0 0.16 0.16 {}
T {b} -46 -46 0 0 0.14 0.14 {}
T {bn} -46 34 0 0 0.14 0.14 {}
T {pon} 46 -66 0 1 0.14 0.14 {}
T {poff} 46 -26 0 1 0.14 0.14 {}
T {non} 46 14 0 1 0.14 0.14 {}
T {noff} 46 54 0 1 0.14 0.14 {}
T {vbpc} -26 -76 0 0 0.14 0.14 {}
T {vdd} 26 -76 0 1 0.14 0.14 {}
T {vbnc} -26 64 0 0 0.14 0.14 {}
T {vss} 26 64 0 1 0.14 0.14 {}
