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
C {iopin.sym} 1920 180 0 0 {name=p4 lab=o3}
C {iopin.sym} 2220 180 0 0 {name=p5 lab=o4}
C {iopin.sym} -160 -120 0 1 {name=p6 lab=vcm}
C {iopin.sym} -160 -100 0 1 {name=p7 lab=vbn}
C {iopin.sym} -160 -80 0 1 {name=p8 lab=vbnc}
C {iopin.sym} -160 -60 0 1 {name=p9 lab=vbp}
C {iopin.sym} -160 -40 0 1 {name=p10 lab=vbpc}
C {iopin.sym} 100 -60 0 1 {name=p11 lab=vdd}
C {iopin.sym} 100 520 0 1 {name=p12 lab=vss}
N 100 -60 2100 -60 {lab=vdd}
N 100 520 2100 520 {lab=vss}

T {regulating amplifier} 160 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 1 {name=MD1 l=1u w=2u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
T {x-side diode, 40 uA} 20 -118 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MM3 l=1u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
T {4/5 of it into g, so the pair stays
balanced with about 10 uA in MDG} 290 -118 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MDG l=0.5u w=1u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
T {three short diodes, 10 uA: a low gain
and a fast gate line, so x2 and x3
need only 50 fF added} 470 -128 0 0 0.16 0.16 {}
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

C {sg13g2_pr/sg13_lv_nmos.sym} 160 240 0 0 {name=MA1 l=0.5u w=30u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 240 0 1 {name=q16 lab=vss}
T {short pair, small gate load on x;
gate is the sense pin xs, tied to x above} 20 160 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 240 0 1 {name=MA2 l=0.5u w=30u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 240 0 1 {name=q18 lab=vcm}
C {lab_pin.sym} 320 240 0 0 {name=q20 lab=vss}
T {pair to MA1, its drain is the gate line} 380 256 0 0 0.16 0.16 {}
N 180 270 180 300 {lab=t}
N 180 300 320 300 {lab=t}
N 320 270 320 300 {lab=t}
N 250 300 250 340 {lab=t}

C {sg13g2_pr/sg13_lv_nmos.sym} 270 370 0 1 {name=MT l=1u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail 80 uA, 20 fingers the size of MTD} 120 410 0 0 0.16 0.16 {}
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

N 320 60 2060 60 {lab=g}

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

C {sg13g2_pr/sg13_lv_pmos.sym} 1780 0 0 0 {name=MP3 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as the first output} 1830 -118 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 120 0 0 {name=MPC3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 120 0 0 {name=q170 lab=vbpc}
C {lab_pin.sym} 1800 120 0 1 {name=q172 lab=vdd}
T {as MCIN} 1860 110 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 240 0 0 {name=MNC3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 240 0 0 {name=q174 lab=vbnc}
C {lab_pin.sym} 1800 240 0 1 {name=q176 lab=vss}
T {as MNCIN} 1830 282 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 340 0 0 {name=MN3 l=8u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 340 0 0 {name=q178 lab=vbn}
C {lab_pin.sym} 1800 340 0 1 {name=q180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 440 0 0 {name=MN3B l=8u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {as MNIN} 1860 380 0 0 0.16 0.16 {}
N 1760 0 1760 60 {lab=g}
N 1800 -60 1800 0 {lab=vdd}
N 1800 30 1800 90 {lab=s3}
N 1800 150 1800 210 {lab=o3}
N 1800 270 1800 310 {lab=n3}
N 1800 370 1800 410 {lab=n3b}
N 1800 440 1800 520 {lab=vss}
N 1760 340 1760 440 {lab=vbn}
N 1800 180 1920 180 {lab=o3}

C {sg13g2_pr/sg13_lv_pmos.sym} 2080 0 0 0 {name=MP4 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as the first output} 2130 -118 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 120 0 0 {name=MPC4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 120 0 0 {name=q270 lab=vbpc}
C {lab_pin.sym} 2100 120 0 1 {name=q272 lab=vdd}
T {as MCIN} 2160 110 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 240 0 0 {name=MNC4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 240 0 0 {name=q274 lab=vbnc}
C {lab_pin.sym} 2100 240 0 1 {name=q276 lab=vss}
T {as MNCIN} 2130 282 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 340 0 0 {name=MN4 l=8u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 340 0 0 {name=q278 lab=vbn}
C {lab_pin.sym} 2100 340 0 1 {name=q280 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 440 0 0 {name=MN4B l=8u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {as MNIN} 2160 380 0 0 0.16 0.16 {}
N 2060 0 2060 60 {lab=g}
N 2100 -60 2100 0 {lab=vdd}
N 2100 30 2100 90 {lab=s4}
N 2100 150 2100 210 {lab=o4}
N 2100 270 2100 310 {lab=n4}
N 2100 370 2100 410 {lab=n4b}
N 2100 440 2100 520 {lab=vss}
N 2060 340 2060 440 {lab=vbn}
N 2100 180 2220 180 {lab=o4}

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
C {sg13g2_pr/cap_cpara.sym} 1880 240 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1880 270 0 1 {name=q97 lab=vss}
N 1880 180 1880 210 {lab=o3}
C {sg13g2_pr/cap_cpara.sym} 2180 240 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2180 270 0 1 {name=q98 lab=vss}
N 2180 180 2180 210 {lab=o4}
C {lab_wire.sym} 1800 80 0 0 {name=w14 lab=s3}
C {lab_wire.sym} 1800 290 0 0 {name=w15 lab=n3}
C {lab_wire.sym} 1800 390 0 0 {name=w16 lab=n3b}
C {lab_wire.sym} 2100 80 0 0 {name=w17 lab=s4}
C {lab_wire.sym} 2100 290 0 0 {name=w18 lab=n4}
C {lab_wire.sym} 2100 390 0 0 {name=w19 lab=n4b}
