v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -80 240 0 1 {name=p1 lab=b}
C {iopin.sym} 80 240 0 0 {name=p2 lab=bn}
C {iopin.sym} 380 60 0 0 {name=p3 lab=pon}
C {iopin.sym} 980 60 0 0 {name=p4 lab=poff}
C {iopin.sym} 380 420 0 0 {name=p5 lab=non}
C {iopin.sym} 980 420 0 0 {name=p6 lab=noff}
C {iopin.sym} 220 180 0 1 {name=p7 lab=vbpc}
C {iopin.sym} 220 300 0 1 {name=p8 lab=vbnc}
C {iopin.sym} -80 -60 0 1 {name=p9 lab=vdd}
C {iopin.sym} -80 560 0 1 {name=p10 lab=vss}
T {steering of one code bit, shared by both halves of the DACA} -80 -170 0 0 0.3 0.3 {}
N -80 -60 820 -60 {lab=vdd}
N -80 560 820 560 {lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=MBP l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter for the complement of the bit} -80 -30 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=MBN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {static, no current when settled} -80 500 0 0 0.16 0.16 {}
N 20 -60 20 120 {lab=vdd}
N 20 360 20 560 {lab=vss}
N 20 150 20 330 {lab=bn}
N -20 120 -20 360 {lab=b}
N -80 240 -20 240 {lab=b}
N 20 240 80 240 {lab=bn}

C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MSAU l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=b}
T {pulls pon to vdd, cascode off} 420 -20 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 120 2 1 {name=MSAP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 120 0 0 {name=l2 lab=bn}
C {lab_pin.sym} 220 120 0 1 {name=l3 lab=vdd}
T {pairs with MSAN, passes vbpc at any corner} 420 135 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 0 {name=MSAN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 120 0 0 {name=l4 lab=b}
C {lab_pin.sym} 320 120 0 1 {name=l5 lab=vss}
T {gate switch, l=0.5u for low leakage} 420 100 0 0 0.16 0.16 {}
N 220 -60 220 0 {lab=vdd}
N 220 30 220 90 {lab=pon}
N 220 60 380 60 {lab=pon}
N 320 60 320 90 {lab=pon}
N 220 150 220 180 {lab=vbpc}
N 220 180 320 180 {lab=vbpc}
N 320 150 320 180 {lab=vbpc}

C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MSBU l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l6 lab=bn}
T {pulls poff to vdd} 1020 -20 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 120 2 1 {name=MSBP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 120 0 0 {name=l7 lab=b}
C {lab_pin.sym} 820 120 0 1 {name=l8 lab=vdd}
T {pairs with MSBN} 1020 135 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 120 0 0 {name=MSBN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 120 0 0 {name=l9 lab=bn}
C {lab_pin.sym} 920 120 0 1 {name=l10 lab=vss}
T {gate switch for the dump cascodes} 1020 100 0 0 0.16 0.16 {}
C {lab_pin.sym} 820 180 0 0 {name=l11 lab=vbpc}
N 820 -60 820 0 {lab=vdd}
N 820 30 820 90 {lab=poff}
N 820 60 980 60 {lab=poff}
N 920 60 920 90 {lab=poff}
N 820 150 820 180 {lab=vbpc}
N 820 180 920 180 {lab=vbpc}
N 920 150 920 180 {lab=vbpc}

C {sg13g2_pr/sg13_lv_nmos.sym} 200 360 2 1 {name=MSCN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 360 0 0 {name=l12 lab=b}
C {lab_pin.sym} 220 360 0 1 {name=l13 lab=vss}
T {gate switch for the removal cascodes} 420 340 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 360 0 0 {name=MSCP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 360 0 0 {name=l14 lab=bn}
C {lab_pin.sym} 320 360 0 1 {name=l15 lab=vdd}
T {pairs with MSCN} 420 375 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 480 0 0 {name=MSCD l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 480 0 0 {name=l16 lab=bn}
T {pulls non to vss, cascode off} 420 470 0 0 0.16 0.16 {}
N 220 330 220 300 {lab=vbnc}
N 220 300 320 300 {lab=vbnc}
N 320 330 320 300 {lab=vbnc}
N 220 390 220 450 {lab=non}
N 220 420 380 420 {lab=non}
N 320 390 320 420 {lab=non}
N 220 480 220 560 {lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 800 360 2 1 {name=MSDN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 360 0 0 {name=l17 lab=bn}
C {lab_pin.sym} 820 360 0 1 {name=l18 lab=vss}
T {gate switch for the removal dumps} 1020 340 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 360 0 0 {name=MSDP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 360 0 0 {name=l19 lab=b}
C {lab_pin.sym} 920 360 0 1 {name=l20 lab=vdd}
T {pairs with MSDN} 1020 375 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 480 0 0 {name=MSDD l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 480 0 0 {name=l21 lab=b}
T {pulls noff to vss} 1020 470 0 0 0.16 0.16 {}
C {lab_pin.sym} 820 300 0 0 {name=l22 lab=vbnc}
N 820 330 820 300 {lab=vbnc}
N 820 300 920 300 {lab=vbnc}
N 920 330 920 300 {lab=vbnc}
N 820 390 820 450 {lab=noff}
N 820 420 980 420 {lab=noff}
N 920 390 920 420 {lab=noff}
N 820 480 820 560 {lab=vss}
