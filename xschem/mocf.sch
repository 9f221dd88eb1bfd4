v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 1020 180 0 0 {name=p1 lab=x}
C {iopin.sym} 140 240 0 1 {name=p13 lab=xs}
C {iopin.sym} 1320 180 0 0 {name=p2 lab=o1}
C {iopin.sym} 1620 180 0 0 {name=p3 lab=o2}
C {iopin.sym} -160 -200 0 1 {name=p4 lab=o3}
C {iopin.sym} -160 -180 0 1 {name=p5 lab=o4}
C {iopin.sym} -160 -120 0 1 {name=p6 lab=vcm}
C {iopin.sym} -160 -100 0 1 {name=p7 lab=vbn}
C {iopin.sym} -160 -80 0 1 {name=p8 lab=vbnc}
C {iopin.sym} -160 -60 0 1 {name=p9 lab=vbp}
C {iopin.sym} -160 -40 0 1 {name=p10 lab=vbpc}
C {iopin.sym} 100 -60 0 1 {name=p11 lab=vdd}
C {iopin.sym} 100 520 0 1 {name=p12 lab=vss}
T {CF1 drives o1 and o2 only; o3 and o4 are unconnected
and stay for the port order} -140 -225 0 0 0.2 0.2 {}
N 100 -60 1500 -60 {lab=vdd}
N 100 520 1500 520 {lab=vss}

T {regulating amplifier} 160 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 1 {name=MD1 l=1u w=2u ng=1 m=20 model=sg13_lv_pmos spiceprefix=X}
T {x-side diode, 72 uA; short units keep
the d1 pole far above the crossing} 20 -118 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MM3 l=1u w=2u ng=1 m=19 model=sg13_lv_pmos spiceprefix=X}
T {19/20 of it into g, so the pair stays
balanced with one unit in MDG} 290 -118 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MDG l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one mirror unit as the g diode, 1 uA;
the pair and the mirror set the loop
gain through it and the gds of MA2} 470 -128 0 0 0.16 0.16 {}
N 180 -60 180 0 {lab=vdd}
N 320 -60 320 0 {lab=vdd}
N 500 -60 500 0 {lab=vdd}
N 220 0 280 0 {lab=d1}
N 250 0 250 60 {lab=d1}
N 180 60 250 60 {lab=d1}
N 180 30 180 210 {lab=d1}
N 320 30 320 210 {lab=g}
N 460 0 460 60 {lab=g}
N 500 30 500 60 {lab=g}

C {sg13g2_pr/sg13_lv_nmos.sym} 160 240 0 0 {name=MA1 l=0.6u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 240 0 1 {name=q16 lab=vss}
T {source's 1 pF on x: 72 uA per side for a
17 MHz crossing at typical; gate is the
sense pin xs, tied to x above} 20 160 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 240 0 1 {name=MA2 l=0.6u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 240 0 1 {name=q18 lab=vcm}
C {lab_pin.sym} 320 240 0 0 {name=q20 lab=vss}
T {pair to MA1, its drain is the gate line} 380 256 0 0 0.16 0.16 {}
N 180 270 180 300 {lab=t}
N 180 300 320 300 {lab=t}
N 320 270 320 300 {lab=t}
N 250 300 250 340 {lab=t}

C {sg13g2_pr/sg13_lv_nmos.sym} 270 370 0 1 {name=MT l=1u w=144u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail 144 uA, 36 fingers the size of MTD} 120 410 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 370 0 0 {name=MTD l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {local tail diode at 4 uA,
one finger of MT} 700 400 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 120 0 0 {name=MTP l=2u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 0 {name=q30 lab=vbp}
T {four vbp units feed
the tail diode} 540 170 0 0 0.16 0.16 {}
N 250 370 250 520 {lab=vss}
N 290 370 620 370 {lab=tb}
N 660 -60 660 120 {lab=vdd}
N 660 150 660 340 {lab=tb}
N 580 310 660 310 {lab=tb}
N 580 310 580 370 {lab=tb}
N 660 370 660 520 {lab=vss}

N 320 60 1460 60 {lab=g}

T {input branch} 860 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 0 0 0 {name=MIN l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror unit, 2% copy sigma
at 1 uA, vov 0.2 V} 930 -118 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 120 0 0 {name=MCIN l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 120 0 0 {name=q38 lab=vbpc}
C {lab_pin.sym} 900 120 0 1 {name=q40 lab=vdd}
T {cascode, weak inversion
for a low vdsat} 960 96 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 240 0 0 {name=MNCIN l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 240 0 0 {name=q42 lab=vbnc}
C {lab_pin.sym} 900 240 0 1 {name=q44 lab=vss}
T {cascode like the outputs,
same sink vds} 930 282 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 340 0 0 {name=MNIN l=8u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 340 0 0 {name=q46 lab=vbn}
C {lab_pin.sym} 900 340 0 1 {name=q48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 440 0 0 {name=MNINB l=8u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {class-A bias 1 uA, twice the peak;
four vbn units, two in series under two,
for 0.6% sigma at the unit current} 960 366 0 0 0.16 0.16 {}
N 860 0 860 60 {lab=g}
N 900 -60 900 0 {lab=vdd}
N 900 30 900 90 {lab=s0}
N 900 150 900 210 {lab=x}
N 900 270 900 310 {lab=n0}
N 900 370 900 410 {lab=n0b}
N 900 440 900 520 {lab=vss}
N 860 340 860 440 {lab=vbn}
N 900 180 1020 180 {lab=x}

T {outputs} 1160 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 0 0 0 {name=MP1 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {each output: a copy
of the input branch} 1230 -118 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 120 0 0 {name=MPC1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 120 0 0 {name=q54 lab=vbpc}
C {lab_pin.sym} 1200 120 0 1 {name=q56 lab=vdd}
T {as MCIN} 1260 110 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 240 0 0 {name=MNC1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 240 0 0 {name=q58 lab=vbnc}
C {lab_pin.sym} 1200 240 0 1 {name=q60 lab=vss}
T {as MNCIN} 1230 282 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 340 0 0 {name=MN1 l=8u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 340 0 0 {name=q62 lab=vbn}
C {lab_pin.sym} 1200 340 0 1 {name=q64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 440 0 0 {name=MN1B l=8u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {as MNIN} 1260 380 0 0 0.16 0.16 {}
N 1160 0 1160 60 {lab=g}
N 1200 -60 1200 0 {lab=vdd}
N 1200 30 1200 90 {lab=s1}
N 1200 150 1200 210 {lab=o1}
N 1200 270 1200 310 {lab=n1}
N 1200 370 1200 410 {lab=n1b}
N 1200 440 1200 520 {lab=vss}
N 1160 340 1160 440 {lab=vbn}
N 1200 180 1320 180 {lab=o1}

C {sg13g2_pr/sg13_lv_pmos.sym} 1480 0 0 0 {name=MP2 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as the first output} 1530 -118 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 120 0 0 {name=MPC2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 120 0 0 {name=q70 lab=vbpc}
C {lab_pin.sym} 1500 120 0 1 {name=q72 lab=vdd}
T {as MCIN} 1560 110 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 240 0 0 {name=MNC2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 240 0 0 {name=q74 lab=vbnc}
C {lab_pin.sym} 1500 240 0 1 {name=q76 lab=vss}
T {as MNCIN} 1530 282 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 340 0 0 {name=MN2 l=8u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 340 0 0 {name=q78 lab=vbn}
C {lab_pin.sym} 1500 340 0 1 {name=q80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 440 0 0 {name=MN2B l=8u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {as MNIN} 1560 380 0 0 0.16 0.16 {}
N 1460 0 1460 60 {lab=g}
N 1500 -60 1500 0 {lab=vdd}
N 1500 30 1500 90 {lab=s2}
N 1500 150 1500 210 {lab=o2}
N 1500 270 1500 310 {lab=n2}
N 1500 370 1500 410 {lab=n2b}
N 1500 440 1500 520 {lab=vss}
N 1460 340 1460 440 {lab=vbn}
N 1500 180 1620 180 {lab=o2}

T {estimated wire loads} 700 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 760 120 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 760 150 0 1 {name=q86 lab=vss}
T {gate line} 690 66 0 0 0.16 0.16 {}
N 760 60 760 90 {lab=g}
C {sg13g2_pr/cap_cpara.sym} 980 240 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 980 270 0 1 {name=q88 lab=vss}
N 980 180 980 210 {lab=x}
C {sg13g2_pr/cap_cpara.sym} 250 150 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 250 180 0 1 {name=q90 lab=vss}
N 250 60 250 120 {lab=d1}
C {sg13g2_pr/cap_cpara.sym} 140 330 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 140 360 0 1 {name=q92 lab=vss}
N 140 300 180 300 {lab=t}
C {sg13g2_pr/cap_cpara.sym} 1280 240 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1280 270 0 1 {name=q94 lab=vss}
N 1280 180 1280 210 {lab=o1}
C {sg13g2_pr/cap_cpara.sym} 1580 240 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1580 270 0 1 {name=q96 lab=vss}
N 1580 180 1580 210 {lab=o2}
C {lab_wire.sym} 215 60 0 0 {name=w1 lab=d1}
C {lab_wire.sym} 580 60 0 0 {name=w2 lab=g}
C {lab_wire.sym} 215 300 0 0 {name=w3 lab=t}
C {lab_wire.sym} 450 370 0 0 {name=w4 lab=tb}
C {lab_wire.sym} 900 80 0 0 {name=w5 lab=s0}
C {lab_wire.sym} 900 290 0 0 {name=w6 lab=n0}
C {lab_wire.sym} 900 390 0 0 {name=w7 lab=n0b}
C {lab_wire.sym} 1200 80 0 0 {name=w8 lab=s1}
C {lab_wire.sym} 1200 290 0 0 {name=w9 lab=n1}
C {lab_wire.sym} 1200 390 0 0 {name=w10 lab=n1b}
C {lab_wire.sym} 1500 80 0 0 {name=w11 lab=s2}
C {lab_wire.sym} 1500 290 0 0 {name=w12 lab=n2}
C {lab_wire.sym} 1500 390 0 0 {name=w13 lab=n2b}
