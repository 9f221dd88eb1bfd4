v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XU1"
}
V {}
S {}
E {}
L 4 -50 -80 50 -80 {}
L 4 50 -80 50 80 {}
L 4 50 80 -50 80 {}
L 4 -50 80 -50 -80 {}
L 4 -40 -100 -40 -80 {}
L 4 40 -100 40 -80 {}
L 4 -40 80 -40 100 {}
L 4 40 80 40 100 {}
L 4 -70 -30 -50 -30 {}
L 4 -70 30 -50 30 {}
L 4 50 -60 70 -60 {}
L 4 50 -30 70 -30 {}
L 4 50 0 70 0 {}
L 4 50 30 70 30 {}
L 4 50 60 70 60 {}
B 5 -42.5 -102.5 -37.5 -97.5 {name=g dir=inout}
B 5 -42.5 97.5 -37.5 102.5 {name=out dir=inout}
B 5 67.5 -62.5 72.5 -57.5 {name=pon dir=inout}
B 5 67.5 -32.5 72.5 -27.5 {name=poff dir=inout}
B 5 67.5 -2.5 72.5 2.5 {name=non dir=inout}
B 5 67.5 27.5 72.5 32.5 {name=noff dir=inout}
B 5 67.5 57.5 72.5 62.5 {name=vcmc dir=inout}
B 5 -72.5 -32.5 -67.5 -27.5 {name=pu dir=inout}
B 5 -72.5 27.5 -67.5 32.5 {name=nu dir=inout}
B 5 37.5 -102.5 42.5 -97.5 {name=vdd dir=inout}
B 5 37.5 97.5 42.5 102.5 {name=vss dir=inout}
T {@name} -45 -125 0 0 0.2 0.2 {}
T {@symname} -45 82 0 0 0.16 0.16 {}
T {g} -36 -76 0 0 0.14 0.14 {}
T {vdd} 36 -76 0 1 0.14 0.14 {}
T {out} -36 64 0 0 0.14 0.14 {}
T {vss} 36 64 0 1 0.14 0.14 {}
T {pu} -46 -36 0 0 0.14 0.14 {}
T {nu} -46 24 0 0 0.14 0.14 {}
T {pon} 46 -66 0 1 0.14 0.14 {}
T {poff} 46 -36 0 1 0.14 0.14 {}
T {non} 46 -6 0 1 0.14 0.14 {}
T {noff} 46 24 0 1 0.14 0.14 {}
T {vcmc} 46 54 0 1 0.14 0.14 {}
