v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 100 -10 0 1 {name=p1 lab=inp}
C {iopin.sym} 60 -30 0 1 {name=p2 lab=inn}
C {iopin.sym} -300 -200 0 1 {name=p3 lab=vcm}
C {iopin.sym} 3380 300 0 0 {name=p4 lab=vcmc}
C {iopin.sym} 740 300 0 1 {name=p5 lab=vi}
C {iopin.sym} -300 -180 0 1 {name=p6 lab=vbn}
C {iopin.sym} -300 -160 0 1 {name=p7 lab=vbnc}
C {iopin.sym} -300 -140 0 1 {name=p8 lab=vbp}
C {iopin.sym} -300 -120 0 1 {name=p9 lab=vbpc}
C {iopin.sym} 780 -60 0 1 {name=p10 lab=vdd}
C {iopin.sym} 780 680 0 1 {name=p11 lab=vss}
C {iopin.sym} 2920 300 0 0 {name=p223 lab=vic}
N 780 -60 3300 -60 {lab=vdd}
N 780 680 3300 680 {lab=vss}

C {sg13g2_pr/rhigh.sym} 100 60 0 1 {name=Rsp1 w=0.5e-6 l=771.25e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {half the length of the earlier 20 M strings,
so four in series make about 10 M and spread
its capacitance: mid follows the state nodes
at start-up, while the string still loads a
state node little beside R1 (5 M moved the
f0 ratio by 3.5%)} -360 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 100 180 0 1 {name=Rsp2 w=0.5e-6 l=771.25e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 100 300 0 1 {name=Rsp3 w=0.5e-6 l=771.25e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 100 420 0 1 {name=Rsp4 w=0.5e-6 l=771.25e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 200 60 0 0 {name=Rsn1 w=0.5e-6 l=771.25e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {half the length of the earlier 20 M strings,
so four in series make about 10 M and spread
its capacitance: mid follows the state nodes
at start-up, while the string still loads a
state node little beside R1 (5 M moved the
f0 ratio by 3.5%)} 220 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 180 0 0 {name=Rsn2 w=0.5e-6 l=771.25e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 200 300 0 0 {name=Rsn3 w=0.5e-6 l=771.25e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 200 420 0 0 {name=Rsn4 w=0.5e-6 l=771.25e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 100 -10 100 30 {lab=inp}
N 200 30 200 -30 {lab=inn}
N 200 -30 60 -30 {lab=inn}
N 100 90 100 150 {lab=sp1}
N 100 210 100 270 {lab=sp2}
N 100 330 100 390 {lab=sp3}
N 200 90 200 150 {lab=sn1}
N 200 210 200 270 {lab=sn2}
N 200 330 200 390 {lab=sn3}
N 100 450 100 480 {lab=mid}
N 200 450 200 480 {lab=mid}
N 100 480 700 480 {lab=mid}
N 700 480 700 420 {lab=mid}
N 700 420 940 420 {lab=mid}
N 940 420 940 240 {lab=mid}
N 940 240 980 240 {lab=mid}
C {sg13g2_pr/cap_cpara.sym} 300 540 0 0 {name=Cw1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 570 0 1 {name=l1 lab=vss}
N 300 480 300 510 {lab=mid}

C {sg13g2_pr/sg13_lv_pmos.sym} 860 0 0 1 {name=Mpos l=4u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 120 0 1 {name=Mpo l=4u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 120 0 0 {name=l2 lab=vdd}
T {half copies, 0.3 uA into vi. each
copy and diode is a stack like the
tails, since their mismatch over the
pair's gm is most of the offset} 760 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 240 0 1 {name=Mpoc l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 240 0 1 {name=l3 lab=vbpc}
C {lab_pin.sym} 840 240 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 360 0 1 {name=Mnoc l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 360 0 1 {name=l5 lab=vbnc}
C {lab_pin.sym} 840 360 0 0 {name=l6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 480 0 1 {name=Mno l=16u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 480 0 0 {name=l7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 600 0 1 {name=Mnos l=16u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
N 840 -60 840 0 {lab=vdd}
N 840 30 840 90 {lab=pom}
N 840 150 840 210 {lab=po}
N 840 270 840 330 {lab=vi}
N 840 390 840 450 {lab=no}
N 840 510 840 570 {lab=nom}
N 840 600 840 680 {lab=vss}
N 880 0 880 120 {lab=da}
N 880 0 980 0 {lab=da}
N 880 480 880 640 {lab=nb}
N 880 640 1500 640 {lab=nb}
N 840 300 740 300 {lab=vi}
C {sg13g2_pr/cap_cpara.sym} 780 330 0 0 {name=Cw2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 780 360 0 1 {name=l8 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=Mpas l=4u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 120 0 0 {name=Mpa l=4u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 120 0 1 {name=l9 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 240 0 0 {name=M1 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 240 0 1 {name=l10 lab=vss}
T {linear pair, 1 mV Vth sigma} 1080 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 360 0 0 {name=Mta l=16u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 360 0 1 {name=l11 lab=vss}
T {0.5 uA each side, stacked with Mtas
for four times the area of the unit} 940 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 480 0 0 {name=Mtas l=16u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 480 0 0 {name=l12 lab=vbn}
N 1020 -60 1020 0 {lab=vdd}
N 1020 30 1020 90 {lab=pam}
N 980 0 980 180 {lab=da}
N 980 180 1020 180 {lab=da}
N 1020 150 1020 210 {lab=da}
N 1020 270 1020 330 {lab=sa}
N 1020 300 1120 300 {lab=sa}
N 1020 390 1020 450 {lab=tam}
N 1020 480 1020 680 {lab=vss}
N 980 360 980 480 {lab=vbn}

C {sg13g2_pr/rhigh.sym} 1150 300 3 0 {name=Rd w=0.5e-6 l=123e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {0.36 M between split tails, the
pair's gm is four times that of 1.8 M
and its offset a sixth} 1060 330 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 1 {name=Mpbs l=4u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 120 0 1 {name=Mpb l=4u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 120 0 0 {name=l13 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 240 0 1 {name=M2 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 240 0 1 {name=l14 lab=vcm}
C {lab_pin.sym} 1280 240 0 0 {name=l15 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 360 0 1 {name=Mtb l=16u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 360 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 480 0 1 {name=Mtbs l=16u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 480 0 1 {name=l17 lab=vbn}
N 1280 -60 1280 0 {lab=vdd}
N 1280 30 1280 90 {lab=pbm}
N 1320 0 1320 180 {lab=db}
N 1320 180 1280 180 {lab=db}
N 1280 150 1280 210 {lab=db}
N 1280 270 1280 330 {lab=sb}
N 1180 300 1280 300 {lab=sb}
N 1280 390 1280 450 {lab=tbm}
N 1280 480 1280 680 {lab=vss}
N 1320 360 1320 480 {lab=vbn}
N 1320 0 1420 0 {lab=db}

C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=Mpbcs l=4u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 120 0 0 {name=Mpbc l=4u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 120 0 1 {name=l18 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 240 0 0 {name=Mpbcc l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 240 0 0 {name=l19 lab=vbpc}
C {lab_pin.sym} 1460 240 0 1 {name=l20 lab=vdd}
T {cascoded like Mpo, so both copies
see the same drain voltage} 1510 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 360 0 0 {name=Mnbc l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 360 0 0 {name=l21 lab=vbnc}
C {lab_pin.sym} 1460 360 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 480 0 1 {name=Mnb l=16u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 480 0 0 {name=l23 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 600 0 1 {name=Mnbs l=16u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
N 1460 -60 1460 0 {lab=vdd}
N 1460 30 1460 90 {lab=pbcm}
N 1420 0 1420 120 {lab=db}
N 1460 150 1460 210 {lab=pb}
N 1460 270 1460 330 {lab=nb}
N 1460 300 1500 300 {lab=nb}
N 1500 300 1500 640 {lab=nb}
N 1460 390 1460 450 {lab=nbs}
N 1460 510 1460 570 {lab=nbm}
N 1460 600 1460 680 {lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 1 {name=Mpbac l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 0 0 0 {name=Mpba l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 0 0 1 {name=Mpbb l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 360 0 0 {name=Mb1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 360 0 0 {name=l24 lab=mid}
C {lab_pin.sym} 1800 360 0 1 {name=l25 lab=vss}
T {boost pair, 1 uA, small so that
mid keeps its sense pole} 1700 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 360 0 1 {name=Mb2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 360 0 1 {name=l26 lab=vcm}
C {lab_pin.sym} 1920 360 0 0 {name=l27 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 480 0 0 {name=Mbt l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 480 0 0 {name=l28 lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 600 0 1 {name=Mna l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1660 -60 1660 0 {lab=vdd}
N 1800 -60 1800 0 {lab=vdd}
N 1920 -60 1920 0 {lab=vdd}
N 1700 0 1760 0 {lab=ba}
N 1730 0 1730 60 {lab=ba}
N 1730 60 1800 60 {lab=ba}
N 1800 30 1800 330 {lab=ba}
N 1960 0 1960 60 {lab=bb}
N 1960 60 1920 60 {lab=bb}
N 1920 30 1920 330 {lab=bb}
N 1800 390 1800 420 {lab=bt}
N 1800 420 1920 420 {lab=bt}
N 1920 390 1920 420 {lab=bt}
N 1860 420 1860 450 {lab=bt}
N 1860 480 1860 680 {lab=vss}
N 1660 30 1660 570 {lab=na}
N 1700 600 1700 540 {lab=na}
N 1700 540 1660 540 {lab=na}
N 1660 600 1660 680 {lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=Mub l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 0 0 0 {name=l29 lab=bb}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 120 0 0 {name=Mua l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 120 0 0 {name=l30 lab=na}
T {up rectifier, conducts above
the threshold only} 1940 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 0 0 0 {name=Muth l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 0 0 0 {name=l31 lab=vbp}
T {threshold current, a quarter of the
boost tail, so that the solver finds
the rectifiers well off at balance} 2180 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 0 0 0 {name=Mud l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2120 -60 2120 0 {lab=vdd}
N 2280 -60 2280 0 {lab=vdd}
N 2440 -60 2440 0 {lab=vdd}
N 2120 30 2120 90 {lab=up}
N 2120 120 2120 680 {lab=vss}
N 2120 60 2800 60 {lab=up}
N 2280 30 2280 60 {lab=up}
N 2440 30 2440 60 {lab=up}
N 2400 0 2400 60 {lab=up}

C {sg13g2_pr/sg13_lv_nmos.sym} 2180 600 0 0 {name=Mda l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 600 0 0 {name=l32 lab=na}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 600 0 0 {name=Mdth l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 600 0 0 {name=l33 lab=vbn}
T {threshold current, a quarter
of the boost tail} 2260 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 600 0 0 {name=Mdd l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 480 0 0 {name=Mdb l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 480 0 0 {name=l34 lab=bb}
C {lab_pin.sym} 2660 480 0 1 {name=l35 lab=vdd}
N 2200 540 2800 540 {lab=dn}
N 2200 540 2200 570 {lab=dn}
N 2360 540 2360 570 {lab=dn}
N 2520 540 2520 570 {lab=dn}
N 2480 600 2480 540 {lab=dn}
N 2660 510 2660 540 {lab=dn}
N 2660 -60 2660 450 {lab=vdd}
N 2200 600 2200 680 {lab=vss}
N 2360 600 2360 680 {lab=vss}
N 2520 600 2520 680 {lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 2820 0 0 0 {name=Muo l=16u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
T {normally off; long and narrow,
so it leaks little at fast_hot} 2880 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 120 0 0 {name=Muc l=0.5u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2800 120 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 2840 120 0 1 {name=l37 lab=vss}
T {ceiling: the boost stops near vdd - 0.55 V
on the integrator capacitor} 2880 160 0 0 0.2 0.2 {}
T {both boost outputs drive vic, the integrator
capacitor below Rz: the boost moves only the
integrator state, and leaves no step through
Rz when it stops} 2880 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 480 0 0 {name=Mdo l=16u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2840 480 0 1 {name=l38 lab=vss}
T {stacked, halves the off-state
leakage at fast_hot} 2880 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 600 0 0 {name=Mdos l=16u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
N 2800 60 2800 0 {lab=up}
N 2840 -60 2840 0 {lab=vdd}
N 2840 30 2840 90 {lab=uo}
N 2840 150 2840 450 {lab=vic}
N 2840 300 2920 300 {lab=vic}
N 2840 510 2840 570 {lab=do}
N 2840 600 2840 680 {lab=vss}
N 2800 480 2800 600 {lab=dn}

C {sg13g2_pr/sg13_lv_pmos.sym} 3100 0 0 0 {name=Mtc l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3080 0 0 0 {name=l39 lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 0 0 1 {name=Mtr l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 0 0 1 {name=l40 lab=vbp}
C {sg13g2_pr/rhigh.sym} 3200 60 3 0 {name=Rc w=0.5e-6 l=123e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {0.4 M, vcmc moves by 0.17 of vi} 3080 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 120 0 0 {name=Mc l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3080 120 0 0 {name=l41 lab=vi}
C {lab_pin.sym} 3120 120 0 1 {name=l42 lab=vdd}
T {output copy pair, 2/gm beside Rc} 3000 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 120 0 1 {name=Mr l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 120 0 1 {name=l43 lab=vbn}
C {lab_pin.sym} 3280 120 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 600 0 1 {name=Md l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink unit, vcmc equals
vbn at balance} 3360 560 0 0 0.2 0.2 {}
N 3120 -60 3120 0 {lab=vdd}
N 3280 -60 3280 0 {lab=vdd}
N 3120 30 3120 90 {lab=sc}
N 3280 30 3280 90 {lab=sr}
N 3120 60 3170 60 {lab=sc}
N 3230 60 3280 60 {lab=sr}
N 3120 150 3120 680 {lab=vss}
N 3280 150 3280 570 {lab=vcmc}
N 3320 600 3320 540 {lab=vcmc}
N 3320 540 3280 540 {lab=vcmc}
N 3280 600 3280 680 {lab=vss}
N 3280 300 3380 300 {lab=vcmc}
C {sg13g2_pr/cap_cpara.sym} 3340 360 0 0 {name=Cw3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3340 390 0 1 {name=l45 lab=vss}
N 3340 300 3340 330 {lab=vcmc}
C {lab_wire.sym} 100 120 0 0 {name=w1 lab=sp1}
C {lab_wire.sym} 100 240 0 0 {name=w2 lab=sp2}
C {lab_wire.sym} 100 360 0 0 {name=w3 lab=sp3}
C {lab_wire.sym} 200 120 0 0 {name=w4 lab=sn1}
C {lab_wire.sym} 200 240 0 0 {name=w5 lab=sn2}
C {lab_wire.sym} 200 360 0 0 {name=w6 lab=sn3}
C {lab_wire.sym} 250 480 0 0 {name=w7 lab=mid}
C {lab_wire.sym} 840 60 0 0 {name=w8 lab=pom}
C {lab_wire.sym} 840 180 0 0 {name=w9 lab=po}
C {lab_wire.sym} 840 400 0 0 {name=w10 lab=no}
C {lab_wire.sym} 840 540 0 0 {name=w11 lab=nom}
C {lab_wire.sym} 1000 180 0 0 {name=w12 lab=da}
C {lab_wire.sym} 1020 60 0 0 {name=w13 lab=pam}
C {lab_wire.sym} 1070 300 0 0 {name=w14 lab=sa}
C {lab_wire.sym} 1020 420 0 0 {name=w15 lab=tam}
C {lab_wire.sym} 1280 60 0 0 {name=w16 lab=pbm}
C {lab_wire.sym} 1300 180 0 0 {name=w17 lab=db}
C {lab_wire.sym} 1230 300 0 0 {name=w18 lab=sb}
C {lab_wire.sym} 1280 420 0 0 {name=w19 lab=tbm}
C {lab_wire.sym} 1460 60 0 0 {name=w20 lab=pbcm}
C {lab_wire.sym} 1460 180 0 0 {name=w21 lab=pb}
C {lab_wire.sym} 1480 300 0 0 {name=w22 lab=nb}
C {lab_wire.sym} 1460 420 0 0 {name=w23 lab=nbs}
C {lab_wire.sym} 1460 540 0 0 {name=w24 lab=nbm}
C {lab_wire.sym} 1765 60 0 0 {name=w25 lab=ba}
C {lab_wire.sym} 1940 60 0 0 {name=w26 lab=bb}
C {lab_wire.sym} 1830 420 0 0 {name=w27 lab=bt}
C {lab_wire.sym} 1680 540 0 0 {name=w28 lab=na}
C {lab_wire.sym} 2200 60 0 0 {name=w29 lab=up}
C {lab_wire.sym} 2840 60 0 0 {name=w30 lab=uo}
C {lab_wire.sym} 2740 540 0 0 {name=w31 lab=dn}
C {lab_wire.sym} 2840 540 0 0 {name=w32 lab=do}
C {lab_wire.sym} 3145 60 0 0 {name=w33 lab=sc}
C {lab_wire.sym} 3255 60 0 0 {name=w34 lab=sr}
