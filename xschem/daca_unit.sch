v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -20 0 0 1 {name=p1 lab=g}
C {iopin.sym} -80 210 0 1 {name=p2 lab=out}
C {iopin.sym} -20 120 0 1 {name=p3 lab=pon}
C {iopin.sym} 180 120 0 1 {name=p4 lab=poff}
C {iopin.sym} -20 300 0 1 {name=p5 lab=non}
C {iopin.sym} 420 300 0 1 {name=p6 lab=noff}
C {iopin.sym} -20 420 0 1 {name=p7 lab=vcmc}
C {iopin.sym} 280 60 0 0 {name=p8 lab=pu}
C {iopin.sym} 520 360 0 0 {name=p9 lab=nu}
C {iopin.sym} -80 -60 0 1 {name=p10 lab=vdd}
C {iopin.sym} -80 560 0 1 {name=p11 lab=vss}
T {switched unit of the DACA, placed seven times in each half (one on b0, two on b1, four on b2)} -80 -170 0 0 0.3 0.3 {}
N -80 -60 460 -60 {lab=vdd}
N -80 560 220 560 {lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MU l=2u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {unit, 1.5% copy sigma
(22 nA) at 1.5 uA} 80 -30 0 0 0.16 0.16 {}
N 20 -60 20 0 {lab=vdd}
N 20 30 20 90 {lab=pu}
N 20 60 280 60 {lab=pu}
N 220 60 220 90 {lab=pu}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=MUO l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l1 lab=vdd}
T {steers the unit to the output
when the bit is high} 40 165 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 120 0 0 {name=MUD l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 120 0 1 {name=l2 lab=vdd}
T {dump to vss, so the
gate-line load stays fixed} 280 100 0 0 0.16 0.16 {}
N 20 150 20 270 {lab=out}
N -80 210 20 210 {lab=out}
N 220 150 220 560 {lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MRO l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 300 0 1 {name=l3 lab=vss}
T {removal cascode,
on with the bit} 80 280 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 300 0 0 {name=MRD l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 300 0 1 {name=l4 lab=vss}
T {dump from vdd, so the
vcmc load stays fixed} 520 290 0 0 0.16 0.16 {}
N 460 -60 460 270 {lab=vdd}
N 460 330 460 360 {lab=nu}
N 20 330 20 390 {lab=nu}
N 20 360 520 360 {lab=nu}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=MR l=8u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switched removal sink,
1.5 uA, 0.9% sigma} 80 410 0 0 0.16 0.16 {}
N 20 420 20 560 {lab=vss}
