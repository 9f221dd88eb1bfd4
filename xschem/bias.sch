v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 100 180 0 1 {name=p1 lab=iref}
C {iopin.sym} 2400 180 0 0 {name=p2 lab=vcm}
C {iopin.sym} 400 240 0 0 {name=p3 lab=vbn}
C {iopin.sym} 1100 180 0 0 {name=p4 lab=vbnc}
C {iopin.sym} 1400 180 0 0 {name=p5 lab=vbp}
C {iopin.sym} 780 180 0 0 {name=p6 lab=vbpc}
C {iopin.sym} 2120 180 0 0 {name=p7 lab=vrz}
C {iopin.sym} 100 -60 0 1 {name=p8 lab=vdd}
C {iopin.sym} 100 440 0 1 {name=p9 lab=vss}
N 100 -60 2320 -60 {lab=vdd}
N 100 440 2320 440 {lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 2 1 {name=Mclamp l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds iref near vdd
while the supply ramps} 40 -170 0 0 0.2 0.2 {}
N 180 -60 180 0 {lab=vdd}
N 220 -60 220 0 {lab=vdd}
N 220 30 220 330 {lab=iref}
N 100 180 220 180 {lab=iref}

C {sg13g2_pr/sg13_lv_nmos.sym} 200 360 0 0 {name=Mref l=8u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ten sink units carry the 10 uA reference;
a plain diode, since a cascode in this path
let iref float while the solver searched} 280 330 0 0 0.2 0.2 {}
N 180 360 180 300 {lab=iref}
N 180 300 220 300 {lab=iref}
N 220 360 220 440 {lab=vss}

C {sg13g2_pr/rppd.sym} 300 240 3 0 {name=Rf w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {100 k, filters vbn
with its gate load} 250 270 0 0 0.2 0.2 {}
N 220 240 270 240 {lab=iref}
N 330 240 400 240 {lab=vbn}

C {sg13g2_pr/cap_cpara.sym} 140 240 0 0 {name=Cw1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 140 270 0 1 {name=l1 lab=vss}
T {iref wire} 40 225 0 0 0.2 0.2 {}
N 140 180 140 210 {lab=iref}

C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Msu l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 0 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 420 60 0 1 {name=l3 lab=vbnc}
T {start-up, off once iref
is below vbnc} 330 -170 0 0 0.2 0.2 {}
N 420 -60 420 -30 {lab=vdd}
N 420 30 420 60 {lab=vbnc}
N 220 90 300 90 {lab=iref}
N 300 90 300 0 {lab=iref}
N 300 0 380 0 {lab=iref}

C {sg13g2_pr/rppd.sym} 660 0 0 0 {name=Rp1 w=0.5e-6 l=360e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {183 k, unit drain 0.2 V
below vdd at 1 uA} 640 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 120 0 0 {name=Mkp1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 120 0 1 {name=l4 lab=vdd}
T {cascode replica} 720 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 240 0 0 {name=Ms1 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 240 0 0 {name=l5 lab=vbn}
T {sink unit, 1 uA} 720 280 0 0 0.2 0.2 {}
N 660 -60 660 -30 {lab=vdd}
N 660 30 660 90 {lab=sp1}
N 620 120 620 180 {lab=vbpc}
N 620 180 660 180 {lab=vbpc}
N 660 150 660 210 {lab=vbpc}
N 660 180 780 180 {lab=vbpc}
N 660 240 660 440 {lab=vss}

C {sg13g2_pr/rppd.sym} 980 0 0 0 {name=Rp2 w=0.5e-6 l=360e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {degeneration matched
to Rp1} 940 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 120 0 0 {name=Mkp2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 120 0 0 {name=l6 lab=vbpc}
C {lab_pin.sym} 980 120 0 1 {name=l7 lab=vdd}
T {copies the 1 uA
of Mkp1} 1040 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 240 0 0 {name=Mkn l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 240 0 1 {name=l8 lab=vss}
T {cascode replica} 1045 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 980 360 0 0 {name=Rn w=0.5e-6 l=336e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {171 k, unit drain
near 0.2 V} 760 345 0 0 0.2 0.2 {}
N 980 -60 980 -30 {lab=vdd}
N 980 30 980 90 {lab=sp2}
N 940 240 940 180 {lab=vbnc}
N 940 180 980 180 {lab=vbnc}
N 980 150 980 210 {lab=vbnc}
N 980 180 1100 180 {lab=vbnc}
N 980 270 980 330 {lab=sn}
N 980 390 980 440 {lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 1 {name=Mpref l=2u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ten mirror units at 10 uA} 1280 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 120 0 1 {name=Mprefc l=0.5u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 120 0 1 {name=l9 lab=vbpc}
C {lab_pin.sym} 1260 120 0 0 {name=l10 lab=vdd}
T {ten cascodes, drain of Mpref
at vdd - 0.2 V} 1375 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 240 0 1 {name=Mpnc l=0.5u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 240 0 1 {name=l11 lab=vbnc}
C {lab_pin.sym} 1260 240 0 0 {name=l12 lab=vss}
T {ten cascodes} 1340 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 360 0 1 {name=Mpn l=8u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 360 0 1 {name=l13 lab=vbn}
T {ten sink units copy
the reference} 1340 370 0 0 0.2 0.2 {}
N 1260 -60 1260 0 {lab=vdd}
N 1260 30 1260 90 {lab=pd}
N 1260 150 1260 210 {lab=vbp}
N 1260 270 1260 330 {lab=pnd}
N 1260 360 1260 440 {lab=vss}
N 1300 0 1360 0 {lab=vbp}
N 1360 0 1360 180 {lab=vbp}
N 1260 180 1400 180 {lab=vbp}

C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=Mzq l=2u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l14 lab=vbp}
T {2 uA into the servo's
reference diode, like Mzp} 1540 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 120 0 0 {name=Mzqc l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 120 0 0 {name=l15 lab=vbpc}
C {lab_pin.sym} 1620 120 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 240 0 1 {name=Mz1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak inversion at 2 uA,
like the amplifier
pairs} 1490 300 0 0 0.2 0.2 {}
N 1620 -60 1620 0 {lab=vdd}
N 1620 30 1620 90 {lab=zq}
N 1620 150 1620 210 {lab=zg}
N 1660 240 1660 180 {lab=zg}
N 1660 180 1620 180 {lab=zg}
N 1620 240 1620 440 {lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=Mzp l=2u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l17 lab=vbp}
T {2 uA into vrz, the
servo's output node} 1800 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 120 0 0 {name=Mzpc l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 120 0 0 {name=l18 lab=vbpc}
C {lab_pin.sym} 1820 120 0 1 {name=l19 lab=vdd}
T {cascodes of Mzp,
same ng} 1880 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 240 0 0 {name=Mz2 l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 240 0 1 {name=l20 lab=vss}
T {four times Mz1 at
the same current,
so zs sits n Ut ln 4 up} 1910 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 360 0 1 {name=Mrt l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {triode replica of Rz,
keep L equal; vrz settles
where it holds n Ut ln 4
at 2 uA} 1910 330 0 0 0.2 0.2 {}
N 1820 -60 1820 0 {lab=vdd}
N 1820 30 1820 90 {lab=zd}
N 1820 150 1820 210 {lab=vrz}
N 1660 240 1780 240 {lab=zg}
N 1820 270 1820 330 {lab=zs}
N 1820 360 1820 440 {lab=vss}
N 1860 360 1900 360 {lab=vrz}
N 1900 360 1900 180 {lab=vrz}
N 1820 180 2120 180 {lab=vrz}

C {sg13g2_pr/cap_cmim.sym} 2080 240 0 0 {name=Cz model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
T {2 pF, the servo's
dominant pole} 2100 280 0 0 0.2 0.2 {}
N 2080 180 2080 210 {lab=vrz}
N 2080 270 2080 440 {lab=vss}

C {sg13g2_pr/rhigh.sym} 2320 120 0 0 {name=Rc1 w=0.5e-6 l=432e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {1.4 M, 0.27 uA at slow_cold,
vcm at vdd/2} 2340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2320 240 0 0 {name=Rc2 w=0.5e-6 l=432e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {matched to Rc1} 2190 255 0 0 0.2 0.2 {}
N 2320 -60 2320 90 {lab=vdd}
N 2320 150 2320 210 {lab=vcm}
N 2320 180 2400 180 {lab=vcm}
N 2320 270 2320 440 {lab=vss}
C {lab_wire.sym} 660 60 0 0 {name=w1 lab=sp1}
C {lab_wire.sym} 980 60 0 0 {name=w2 lab=sp2}
C {lab_wire.sym} 980 300 0 0 {name=w3 lab=sn}
C {lab_wire.sym} 1260 60 0 0 {name=w4 lab=pd}
C {lab_wire.sym} 1260 300 0 0 {name=w5 lab=pnd}
C {lab_wire.sym} 1620 60 0 0 {name=w6 lab=zq}
C {lab_wire.sym} 1640 180 0 0 {name=w7 lab=zg}
C {lab_wire.sym} 1820 60 0 0 {name=w8 lab=zd}
C {lab_wire.sym} 1820 300 0 0 {name=w9 lab=zs}
