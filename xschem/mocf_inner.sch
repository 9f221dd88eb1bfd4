v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -400 0 0 {name=p1 lab=x}
C {iopin.sym} 40 -420 0 0 {name=p13 lab=xs}
C {iopin.sym} 40 -380 0 0 {name=p2 lab=o1}
C {iopin.sym} 40 -360 0 0 {name=p3 lab=o2}
C {iopin.sym} 40 -340 0 0 {name=p4 lab=o3}
C {iopin.sym} 40 -320 0 0 {name=p5 lab=o4}
C {iopin.sym} 40 -300 0 0 {name=p6 lab=vcm}
C {iopin.sym} 40 -280 0 0 {name=p7 lab=vbn}
C {iopin.sym} 40 -260 0 0 {name=p8 lab=vbnc}
C {iopin.sym} 40 -240 0 0 {name=p9 lab=vbp}
C {iopin.sym} 40 -220 0 0 {name=p10 lab=vbpc}
C {iopin.sym} 40 -200 0 0 {name=p11 lab=vdd}
C {iopin.sym} 40 -180 0 0 {name=p12 lab=vss}
T {regulating amplifier} 200 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 40 0 0 {name=MD1 l=1u w=2u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 10 0 1 {name=q1 lab=vdd}
C {lab_pin.sym} 220 40 0 0 {name=q2 lab=d1}
C {lab_pin.sym} 260 70 0 1 {name=q3 lab=d1}
C {lab_pin.sym} 260 40 0 1 {name=q4 lab=vdd}
T {x-side diode, 40 uA} 220 88 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 40 0 0 {name=MM3 l=1u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 10 0 1 {name=q5 lab=vdd}
C {lab_pin.sym} 460 40 0 0 {name=q6 lab=d1}
C {lab_pin.sym} 500 70 0 1 {name=q7 lab=g}
C {lab_pin.sym} 500 40 0 1 {name=q8 lab=vdd}
T {4/5 of it into g, so the pair stays balanced with about 10 uA in MDG} 460 88 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 40 0 0 {name=MDG l=0.5u w=1u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 10 0 1 {name=q9 lab=vdd}
C {lab_pin.sym} 700 40 0 0 {name=q10 lab=g}
C {lab_pin.sym} 740 70 0 1 {name=q11 lab=g}
C {lab_pin.sym} 740 40 0 1 {name=q12 lab=vdd}
T {three short diodes, 10 uA: a low gain and a fast gate line, so x2 and x3 need only 50 fF added} 700 88 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 200 0 0 {name=MA1 l=0.5u w=30u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 170 0 1 {name=q13 lab=d1}
C {lab_pin.sym} 220 200 0 0 {name=q14 lab=xs}
C {lab_pin.sym} 260 230 0 1 {name=q15 lab=t}
C {lab_pin.sym} 260 200 0 1 {name=q16 lab=vss}
T {short pair, small gate load on x; gate is the sense pin xs, tied to x above} 220 248 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 200 0 0 {name=MA2 l=0.5u w=30u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 170 0 1 {name=q17 lab=g}
C {lab_pin.sym} 460 200 0 0 {name=q18 lab=vcm}
C {lab_pin.sym} 500 230 0 1 {name=q19 lab=t}
C {lab_pin.sym} 500 200 0 1 {name=q20 lab=vss}
T {pair to MA1, its drain is the gate line} 460 248 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 360 0 0 {name=MT l=1u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 330 0 1 {name=q21 lab=t}
C {lab_pin.sym} 220 360 0 0 {name=q22 lab=tb}
C {lab_pin.sym} 260 390 0 1 {name=q23 lab=vss}
C {lab_pin.sym} 260 360 0 1 {name=q24 lab=vss}
T {tail 80 uA, 20 fingers the size of MTD} 220 408 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 360 0 0 {name=MTD l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 330 0 1 {name=q25 lab=tb}
C {lab_pin.sym} 460 360 0 0 {name=q26 lab=tb}
C {lab_pin.sym} 500 390 0 1 {name=q27 lab=vss}
C {lab_pin.sym} 500 360 0 1 {name=q28 lab=vss}
T {local tail diode at 4 uA, one finger of MT} 460 408 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 360 0 0 {name=MTP l=2u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 330 0 1 {name=q29 lab=vdd}
C {lab_pin.sym} 700 360 0 0 {name=q30 lab=vbp}
C {lab_pin.sym} 740 390 0 1 {name=q31 lab=tb}
C {lab_pin.sym} 740 360 0 1 {name=q32 lab=vdd}
T {four vbp units feed the tail diode} 700 408 0 0 0.16 0.16 {}
T {input branch} 1000 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 40 0 0 {name=MIN l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 10 0 1 {name=q33 lab=vdd}
C {lab_pin.sym} 1020 40 0 0 {name=q34 lab=g}
C {lab_pin.sym} 1060 70 0 1 {name=q35 lab=s0}
C {lab_pin.sym} 1060 40 0 1 {name=q36 lab=vdd}
T {mirror unit, 2% copy sigma at 1 uA, vov 0.2 V} 1020 88 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 140 0 0 {name=MCIN l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 110 0 1 {name=q37 lab=s0}
C {lab_pin.sym} 1020 140 0 0 {name=q38 lab=vbpc}
C {lab_pin.sym} 1060 170 0 1 {name=q39 lab=x}
C {lab_pin.sym} 1060 140 0 1 {name=q40 lab=vdd}
T {cascode, weak inversion for a low vdsat} 1020 188 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 240 0 0 {name=MNCIN l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 210 0 1 {name=q41 lab=x}
C {lab_pin.sym} 1020 240 0 0 {name=q42 lab=vbnc}
C {lab_pin.sym} 1060 270 0 1 {name=q43 lab=n0}
C {lab_pin.sym} 1060 240 0 1 {name=q44 lab=vss}
T {cascode like the outputs, same sink vds} 1020 288 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 340 0 0 {name=MNIN l=8u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 310 0 1 {name=q45 lab=n0}
C {lab_pin.sym} 1020 340 0 0 {name=q46 lab=vbn}
C {lab_pin.sym} 1060 370 0 1 {name=q47 lab=n0b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 440 0 0 {name=MNINB l=8u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 410 0 1 {name=rmnind lab=n0b}
C {lab_pin.sym} 1020 440 0 0 {name=rmning lab=vbn}
C {lab_pin.sym} 1060 470 0 1 {name=rmnins lab=vss}
C {lab_pin.sym} 1060 440 0 1 {name=rmninb lab=vss}
C {lab_pin.sym} 1060 340 0 1 {name=q48 lab=vss}
T {class-A bias 1 uA, twice the peak; four vbn units, two in series under two, for 0.6% sigma at the unit current} 1020 388 0 0 0.16 0.16 {}
T {outputs} 1400 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 40 0 0 {name=MP1 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 10 0 1 {name=q49 lab=vdd}
C {lab_pin.sym} 1420 40 0 0 {name=q50 lab=g}
C {lab_pin.sym} 1460 70 0 1 {name=q51 lab=s1}
C {lab_pin.sym} 1460 40 0 1 {name=q52 lab=vdd}
T {each output: a copy of the input branch} 1420 88 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 140 0 0 {name=MPC1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 110 0 1 {name=q53 lab=s1}
C {lab_pin.sym} 1420 140 0 0 {name=q54 lab=vbpc}
C {lab_pin.sym} 1460 170 0 1 {name=q55 lab=o1}
C {lab_pin.sym} 1460 140 0 1 {name=q56 lab=vdd}
T {as MCIN} 1420 188 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 240 0 0 {name=MNC1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 210 0 1 {name=q57 lab=o1}
C {lab_pin.sym} 1420 240 0 0 {name=q58 lab=vbnc}
C {lab_pin.sym} 1460 270 0 1 {name=q59 lab=n1}
C {lab_pin.sym} 1460 240 0 1 {name=q60 lab=vss}
T {as MNCIN} 1420 288 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 340 0 0 {name=MN1 l=8u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 310 0 1 {name=q61 lab=n1}
C {lab_pin.sym} 1420 340 0 0 {name=q62 lab=vbn}
C {lab_pin.sym} 1460 370 0 1 {name=q63 lab=n1b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 440 0 0 {name=MN1B l=8u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 410 0 1 {name=rmn1d lab=n1b}
C {lab_pin.sym} 1420 440 0 0 {name=rmn1g lab=vbn}
C {lab_pin.sym} 1460 470 0 1 {name=rmn1s lab=vss}
C {lab_pin.sym} 1460 440 0 1 {name=rmn1b lab=vss}
C {lab_pin.sym} 1460 340 0 1 {name=q64 lab=vss}
T {as MNIN} 1420 388 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 40 0 0 {name=MP2 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 10 0 1 {name=q65 lab=vdd}
C {lab_pin.sym} 1660 40 0 0 {name=q66 lab=g}
C {lab_pin.sym} 1700 70 0 1 {name=q67 lab=s2}
C {lab_pin.sym} 1700 40 0 1 {name=q68 lab=vdd}
T {as the first output} 1660 88 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 140 0 0 {name=MPC2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 110 0 1 {name=q69 lab=s2}
C {lab_pin.sym} 1660 140 0 0 {name=q70 lab=vbpc}
C {lab_pin.sym} 1700 170 0 1 {name=q71 lab=o2}
C {lab_pin.sym} 1700 140 0 1 {name=q72 lab=vdd}
T {as MCIN} 1660 188 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 240 0 0 {name=MNC2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 210 0 1 {name=q73 lab=o2}
C {lab_pin.sym} 1660 240 0 0 {name=q74 lab=vbnc}
C {lab_pin.sym} 1700 270 0 1 {name=q75 lab=n2}
C {lab_pin.sym} 1700 240 0 1 {name=q76 lab=vss}
T {as MNCIN} 1660 288 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 340 0 0 {name=MN2 l=8u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 310 0 1 {name=q77 lab=n2}
C {lab_pin.sym} 1660 340 0 0 {name=q78 lab=vbn}
C {lab_pin.sym} 1700 370 0 1 {name=q79 lab=n2b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 440 0 0 {name=MN2B l=8u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 410 0 1 {name=rmn2d lab=n2b}
C {lab_pin.sym} 1660 440 0 0 {name=rmn2g lab=vbn}
C {lab_pin.sym} 1700 470 0 1 {name=rmn2s lab=vss}
C {lab_pin.sym} 1700 440 0 1 {name=rmn2b lab=vss}
C {lab_pin.sym} 1700 340 0 1 {name=q80 lab=vss}
T {as MNIN} 1660 388 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 40 0 0 {name=MP3 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 10 0 1 {name=q81 lab=vdd}
C {lab_pin.sym} 1900 40 0 0 {name=q82 lab=g}
C {lab_pin.sym} 1940 70 0 1 {name=q83 lab=s3}
C {lab_pin.sym} 1940 40 0 1 {name=q84 lab=vdd}
T {as the first output} 1900 88 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 140 0 0 {name=MPC3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 110 0 1 {name=q85 lab=s3}
C {lab_pin.sym} 1900 140 0 0 {name=q86 lab=vbpc}
C {lab_pin.sym} 1940 170 0 1 {name=q87 lab=o3}
C {lab_pin.sym} 1940 140 0 1 {name=q88 lab=vdd}
T {as MCIN} 1900 188 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 240 0 0 {name=MNC3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 210 0 1 {name=q89 lab=o3}
C {lab_pin.sym} 1900 240 0 0 {name=q90 lab=vbnc}
C {lab_pin.sym} 1940 270 0 1 {name=q91 lab=n3}
C {lab_pin.sym} 1940 240 0 1 {name=q92 lab=vss}
T {as MNCIN} 1900 288 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 340 0 0 {name=MN3 l=8u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 310 0 1 {name=q93 lab=n3}
C {lab_pin.sym} 1900 340 0 0 {name=q94 lab=vbn}
C {lab_pin.sym} 1940 370 0 1 {name=q95 lab=n3b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 440 0 0 {name=MN3B l=8u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 410 0 1 {name=rmn3d lab=n3b}
C {lab_pin.sym} 1900 440 0 0 {name=rmn3g lab=vbn}
C {lab_pin.sym} 1940 470 0 1 {name=rmn3s lab=vss}
C {lab_pin.sym} 1940 440 0 1 {name=rmn3b lab=vss}
C {lab_pin.sym} 1940 340 0 1 {name=q96 lab=vss}
T {as MNIN} 1900 388 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 40 0 0 {name=MP4 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 10 0 1 {name=q97 lab=vdd}
C {lab_pin.sym} 2140 40 0 0 {name=q98 lab=g}
C {lab_pin.sym} 2180 70 0 1 {name=q99 lab=s4}
C {lab_pin.sym} 2180 40 0 1 {name=q100 lab=vdd}
T {as the first output} 2140 88 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 140 0 0 {name=MPC4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 110 0 1 {name=q101 lab=s4}
C {lab_pin.sym} 2140 140 0 0 {name=q102 lab=vbpc}
C {lab_pin.sym} 2180 170 0 1 {name=q103 lab=o4}
C {lab_pin.sym} 2180 140 0 1 {name=q104 lab=vdd}
T {as MCIN} 2140 188 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 240 0 0 {name=MNC4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 210 0 1 {name=q105 lab=o4}
C {lab_pin.sym} 2140 240 0 0 {name=q106 lab=vbnc}
C {lab_pin.sym} 2180 270 0 1 {name=q107 lab=n4}
C {lab_pin.sym} 2180 240 0 1 {name=q108 lab=vss}
T {as MNCIN} 2140 288 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 340 0 0 {name=MN4 l=8u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 310 0 1 {name=q109 lab=n4}
C {lab_pin.sym} 2140 340 0 0 {name=q110 lab=vbn}
C {lab_pin.sym} 2180 370 0 1 {name=q111 lab=n4b}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 440 0 0 {name=MN4B l=8u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 410 0 1 {name=rmn4d lab=n4b}
C {lab_pin.sym} 2140 440 0 0 {name=rmn4g lab=vbn}
C {lab_pin.sym} 2180 470 0 1 {name=rmn4s lab=vss}
C {lab_pin.sym} 2180 440 0 1 {name=rmn4b lab=vss}
C {lab_pin.sym} 2180 340 0 1 {name=q112 lab=vss}
T {as MNIN} 2140 388 0 0 0.16 0.16 {}
T {estimated wire loads} 200 480 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 240 580 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 240 550 0 1 {name=q117 lab=g}
C {lab_pin.sym} 240 610 0 1 {name=q118 lab=vss}
T {gate line} 260 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 480 580 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 480 550 0 1 {name=q119 lab=x}
C {lab_pin.sym} 480 610 0 1 {name=q120 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 580 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 720 550 0 1 {name=q121 lab=d1}
C {lab_pin.sym} 720 610 0 1 {name=q122 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 240 720 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 240 690 0 1 {name=q123 lab=t}
C {lab_pin.sym} 240 750 0 1 {name=q124 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 720 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 480 690 0 1 {name=q125 lab=o1}
C {lab_pin.sym} 480 750 0 1 {name=q126 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 720 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 720 690 0 1 {name=q127 lab=o2}
C {lab_pin.sym} 720 750 0 1 {name=q128 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 720 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 960 690 0 1 {name=q129 lab=o3}
C {lab_pin.sym} 960 750 0 1 {name=q130 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 720 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 690 0 1 {name=q131 lab=o4}
C {lab_pin.sym} 1200 750 0 1 {name=q132 lab=vss}
