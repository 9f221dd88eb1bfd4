v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=inp}
C {iopin.sym} -300 40 0 0 {name=p2 lab=inn}
C {iopin.sym} -300 80 0 0 {name=p3 lab=vcm}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vcmc}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vi}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vbn}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vbnc}
C {iopin.sym} -300 280 0 0 {name=p8 lab=vbp}
C {iopin.sym} -300 320 0 0 {name=p9 lab=vbpc}
C {iopin.sym} -300 360 0 0 {name=p10 lab=vdd}
C {iopin.sym} -300 400 0 0 {name=p11 lab=vss}
C {iopin.sym} -300 440 0 0 {name=p223 lab=vic}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=Rsp1 w=0.5e-6 l=771.25e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=p12 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 30 0 1 {name=p13 sig_type=std_logic lab=sp1}
T {half the length of the earlier 20 M strings, so four in series make about 10 M and spread its capacitance: mid follows the state nodes at start-up, while the string still loads a state node little beside R1 (5 M moved the f0 ratio by 3.5%)} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 440 0 0 0 {name=Rsp2 w=0.5e-6 l=771.25e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 -30 0 1 {name=p14 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 440 30 0 1 {name=p15 sig_type=std_logic lab=sp2}
C {sg13g2_pr/rhigh.sym} 880 0 0 0 {name=Rsp3 w=0.5e-6 l=771.25e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 -30 0 1 {name=p16 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 880 30 0 1 {name=p17 sig_type=std_logic lab=sp3}
C {sg13g2_pr/rhigh.sym} 1320 0 0 0 {name=Rsp4 w=0.5e-6 l=771.25e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 -30 0 1 {name=p18 sig_type=std_logic lab=sp3}
C {lab_pin.sym} 1320 30 0 1 {name=p19 sig_type=std_logic lab=mid}
C {sg13g2_pr/rhigh.sym} 1760 0 0 0 {name=Rsn1 w=0.5e-6 l=771.25e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 -30 0 1 {name=p20 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1760 30 0 1 {name=p21 sig_type=std_logic lab=sn1}
T {half the length of the earlier 20 M strings, so four in series make about 10 M and spread its capacitance: mid follows the state nodes at start-up, while the string still loads a state node little beside R1 (5 M moved the f0 ratio by 3.5%)} 1700 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2200 0 0 0 {name=Rsn2 w=0.5e-6 l=771.25e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -30 0 1 {name=p22 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 2200 30 0 1 {name=p23 sig_type=std_logic lab=sn2}
C {sg13g2_pr/rhigh.sym} 0 300 0 0 {name=Rsn3 w=0.5e-6 l=771.25e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 1 {name=p24 sig_type=std_logic lab=sn2}
C {lab_pin.sym} 0 330 0 1 {name=p25 sig_type=std_logic lab=sn3}
C {sg13g2_pr/rhigh.sym} 440 300 0 0 {name=Rsn4 w=0.5e-6 l=771.25e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 270 0 1 {name=p26 sig_type=std_logic lab=sn3}
C {lab_pin.sym} 440 330 0 1 {name=p27 sig_type=std_logic lab=mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 300 0 0 {name=M1 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 270 0 1 {name=p28 sig_type=std_logic lab=da}
C {lab_pin.sym} 860 300 0 0 {name=p29 sig_type=std_logic lab=mid}
C {lab_pin.sym} 900 330 0 1 {name=p30 sig_type=std_logic lab=sa}
C {lab_pin.sym} 900 300 0 1 {name=p31 sig_type=std_logic lab=vss}
T {linear pair, 1 mV Vth sigma} 820 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 300 0 0 {name=M2 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 270 0 1 {name=p32 sig_type=std_logic lab=db}
C {lab_pin.sym} 1300 300 0 0 {name=p33 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1340 330 0 1 {name=p34 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1340 300 0 1 {name=p35 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1760 300 0 0 {name=Rd w=0.5e-6 l=123e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 270 0 1 {name=p36 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1760 330 0 1 {name=p37 sig_type=std_logic lab=sb}
T {0.36 M between split tails, the pair's gm is four times that of 1.8 M and its offset a sixth} 1700 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 300 0 0 {name=Mta l=16u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 270 0 1 {name=p38 sig_type=std_logic lab=sa}
C {lab_pin.sym} 2180 300 0 0 {name=p39 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2220 330 0 1 {name=p40 sig_type=std_logic lab=tam}
C {lab_pin.sym} 2220 300 0 1 {name=p41 sig_type=std_logic lab=vss}
T {0.5 uA each side, stacked with Mtas for four times the area of the unit} 2140 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Mtb l=16u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=p42 sig_type=std_logic lab=sb}
C {lab_pin.sym} -20 600 0 0 {name=p43 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 630 0 1 {name=p44 sig_type=std_logic lab=tbm}
C {lab_pin.sym} 20 600 0 1 {name=p45 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 600 0 0 {name=Mpa l=4u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 570 0 1 {name=p46 sig_type=std_logic lab=pam}
C {lab_pin.sym} 420 600 0 0 {name=p47 sig_type=std_logic lab=da}
C {lab_pin.sym} 460 630 0 1 {name=p48 sig_type=std_logic lab=da}
C {lab_pin.sym} 460 600 0 1 {name=p49 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 600 0 0 {name=Mpb l=4u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 570 0 1 {name=p50 sig_type=std_logic lab=pbm}
C {lab_pin.sym} 860 600 0 0 {name=p51 sig_type=std_logic lab=db}
C {lab_pin.sym} 900 630 0 1 {name=p52 sig_type=std_logic lab=db}
C {lab_pin.sym} 900 600 0 1 {name=p53 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 600 0 0 {name=Mpo l=4u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 570 0 1 {name=p54 sig_type=std_logic lab=pom}
C {lab_pin.sym} 1300 600 0 0 {name=p55 sig_type=std_logic lab=da}
C {lab_pin.sym} 1340 630 0 1 {name=p56 sig_type=std_logic lab=po}
C {lab_pin.sym} 1340 600 0 1 {name=p57 sig_type=std_logic lab=vdd}
T {half copies, 0.3 uA into vi. each copy and diode is a stack like the tails, since their mismatch over the pair's gm is most of the offset} 1260 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 600 0 0 {name=Mpoc l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 570 0 1 {name=p58 sig_type=std_logic lab=po}
C {lab_pin.sym} 1740 600 0 0 {name=p59 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1780 630 0 1 {name=p60 sig_type=std_logic lab=vi}
C {lab_pin.sym} 1780 600 0 1 {name=p61 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 600 0 0 {name=Mpbc l=4u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 570 0 1 {name=p62 sig_type=std_logic lab=pbcm}
C {lab_pin.sym} 2180 600 0 0 {name=p63 sig_type=std_logic lab=db}
C {lab_pin.sym} 2220 630 0 1 {name=p64 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2220 600 0 1 {name=p65 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=Mpbcc l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=p66 sig_type=std_logic lab=pb}
C {lab_pin.sym} -20 900 0 0 {name=p67 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 20 930 0 1 {name=p68 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 900 0 1 {name=p69 sig_type=std_logic lab=vdd}
T {cascoded like Mpo, so both copies see the same drain voltage} -60 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 900 0 0 {name=Mnbc l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 870 0 1 {name=p70 sig_type=std_logic lab=nb}
C {lab_pin.sym} 420 900 0 0 {name=p71 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 460 930 0 1 {name=p72 sig_type=std_logic lab=nbs}
C {lab_pin.sym} 460 900 0 1 {name=p73 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 900 0 0 {name=Mnb l=16u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 870 0 1 {name=p74 sig_type=std_logic lab=nbs}
C {lab_pin.sym} 860 900 0 0 {name=p75 sig_type=std_logic lab=nb}
C {lab_pin.sym} 900 930 0 1 {name=p76 sig_type=std_logic lab=nbm}
C {lab_pin.sym} 900 900 0 1 {name=p77 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 900 0 0 {name=Mno l=16u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 870 0 1 {name=p78 sig_type=std_logic lab=no}
C {lab_pin.sym} 1300 900 0 0 {name=p79 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1340 930 0 1 {name=p80 sig_type=std_logic lab=nom}
C {lab_pin.sym} 1340 900 0 1 {name=p81 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 900 0 0 {name=Mnoc l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 870 0 1 {name=p82 sig_type=std_logic lab=vi}
C {lab_pin.sym} 1740 900 0 0 {name=p83 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1780 930 0 1 {name=p84 sig_type=std_logic lab=no}
C {lab_pin.sym} 1780 900 0 1 {name=p85 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 900 0 0 {name=Mb1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 870 0 1 {name=p86 sig_type=std_logic lab=ba}
C {lab_pin.sym} 2180 900 0 0 {name=p87 sig_type=std_logic lab=mid}
C {lab_pin.sym} 2220 930 0 1 {name=p88 sig_type=std_logic lab=bt}
C {lab_pin.sym} 2220 900 0 1 {name=p89 sig_type=std_logic lab=vss}
T {boost pair, 1 uA, small so that mid keeps its sense pole} 2140 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=Mb2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=p90 sig_type=std_logic lab=bb}
C {lab_pin.sym} -20 1200 0 0 {name=p91 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 1230 0 1 {name=p92 sig_type=std_logic lab=bt}
C {lab_pin.sym} 20 1200 0 1 {name=p93 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1200 0 0 {name=Mbt l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1170 0 1 {name=p94 sig_type=std_logic lab=bt}
C {lab_pin.sym} 420 1200 0 0 {name=p95 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 460 1230 0 1 {name=p96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 1200 0 1 {name=p97 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1200 0 0 {name=Mpba l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1170 0 1 {name=p98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1200 0 0 {name=p99 sig_type=std_logic lab=ba}
C {lab_pin.sym} 900 1230 0 1 {name=p100 sig_type=std_logic lab=ba}
C {lab_pin.sym} 900 1200 0 1 {name=p101 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1200 0 0 {name=Mpbb l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 1170 0 1 {name=p102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 1200 0 0 {name=p103 sig_type=std_logic lab=bb}
C {lab_pin.sym} 1340 1230 0 1 {name=p104 sig_type=std_logic lab=bb}
C {lab_pin.sym} 1340 1200 0 1 {name=p105 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1200 0 0 {name=Mpbac l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1170 0 1 {name=p106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 1200 0 0 {name=p107 sig_type=std_logic lab=ba}
C {lab_pin.sym} 1780 1230 0 1 {name=p108 sig_type=std_logic lab=na}
C {lab_pin.sym} 1780 1200 0 1 {name=p109 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1200 0 0 {name=Mna l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1170 0 1 {name=p110 sig_type=std_logic lab=na}
C {lab_pin.sym} 2180 1200 0 0 {name=p111 sig_type=std_logic lab=na}
C {lab_pin.sym} 2220 1230 0 1 {name=p112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 1200 0 1 {name=p113 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=Mua l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=p114 sig_type=std_logic lab=up}
C {lab_pin.sym} -20 1500 0 0 {name=p115 sig_type=std_logic lab=na}
C {lab_pin.sym} 20 1530 0 1 {name=p116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=p117 sig_type=std_logic lab=vss}
T {up rectifier, conducts above the threshold only} -60 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1500 0 0 {name=Mub l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1470 0 1 {name=p118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1500 0 0 {name=p119 sig_type=std_logic lab=bb}
C {lab_pin.sym} 460 1530 0 1 {name=p120 sig_type=std_logic lab=up}
C {lab_pin.sym} 460 1500 0 1 {name=p121 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1500 0 0 {name=Muth l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1470 0 1 {name=p122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1500 0 0 {name=p123 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 900 1530 0 1 {name=p124 sig_type=std_logic lab=up}
C {lab_pin.sym} 900 1500 0 1 {name=p125 sig_type=std_logic lab=vdd}
T {threshold current, a quarter of the boost tail, so that the solver finds the rectifiers well off at balance} 820 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1500 0 0 {name=Mud l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 1470 0 1 {name=p126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 1500 0 0 {name=p127 sig_type=std_logic lab=up}
C {lab_pin.sym} 1340 1530 0 1 {name=p128 sig_type=std_logic lab=up}
C {lab_pin.sym} 1340 1500 0 1 {name=p129 sig_type=std_logic lab=vdd}
T {normally off; long and narrow, so it leaks little at fast_hot} 1260 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1500 0 0 {name=Muo l=16u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1470 0 1 {name=p130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 1500 0 0 {name=p131 sig_type=std_logic lab=up}
C {lab_pin.sym} 1780 1530 0 1 {name=p132 sig_type=std_logic lab=uo}
C {lab_pin.sym} 1780 1500 0 1 {name=p133 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 1500 0 0 {name=Muc l=0.5u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 1470 0 1 {name=p186 sig_type=std_logic lab=uo}
C {lab_pin.sym} 2620 1500 0 0 {name=p187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2660 1530 0 1 {name=p188 sig_type=std_logic lab=vic}
C {lab_pin.sym} 2660 1500 0 1 {name=p189 sig_type=std_logic lab=vss}
T {ceiling: the boost stops near vdd - 0.55 V on the integrator capacitor} 2580 1560 0 0 0.2 0.2 {}
T {both boost outputs drive vic, the integrator capacitor below Rz: the boost moves only the integrator state, and leaves no step through Rz when it stops} 2580 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1500 0 0 {name=Mdb l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1470 0 1 {name=p134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 1500 0 0 {name=p135 sig_type=std_logic lab=bb}
C {lab_pin.sym} 2220 1530 0 1 {name=p136 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2220 1500 0 1 {name=p137 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=Mda l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=p138 sig_type=std_logic lab=dn}
C {lab_pin.sym} -20 1800 0 0 {name=p139 sig_type=std_logic lab=na}
C {lab_pin.sym} 20 1830 0 1 {name=p140 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=p141 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1800 0 0 {name=Mdth l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1770 0 1 {name=p142 sig_type=std_logic lab=dn}
C {lab_pin.sym} 420 1800 0 0 {name=p143 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 460 1830 0 1 {name=p144 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 1800 0 1 {name=p145 sig_type=std_logic lab=vss}
T {threshold current, a quarter of the boost tail} 380 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1800 0 0 {name=Mdd l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1770 0 1 {name=p146 sig_type=std_logic lab=dn}
C {lab_pin.sym} 860 1800 0 0 {name=p147 sig_type=std_logic lab=dn}
C {lab_pin.sym} 900 1830 0 1 {name=p148 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 1800 0 1 {name=p149 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1800 0 0 {name=Mdo l=16u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 1770 0 1 {name=p150 sig_type=std_logic lab=vic}
C {lab_pin.sym} 1300 1800 0 0 {name=p151 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1340 1830 0 1 {name=p152 sig_type=std_logic lab=do}
C {lab_pin.sym} 1340 1800 0 1 {name=p153 sig_type=std_logic lab=vss}
T {stacked, halves the off-state leakage at fast_hot} 1260 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1800 0 0 {name=Mdos l=16u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1770 0 1 {name=p154 sig_type=std_logic lab=do}
C {lab_pin.sym} 1740 1800 0 0 {name=p155 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1780 1830 0 1 {name=p156 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 1800 0 1 {name=p157 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1800 0 0 {name=Mtc l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1770 0 1 {name=p158 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 1800 0 0 {name=p159 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2220 1830 0 1 {name=p160 sig_type=std_logic lab=sc}
C {lab_pin.sym} 2220 1800 0 1 {name=p161 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=Mtr l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=p162 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2100 0 0 {name=p163 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 2130 0 1 {name=p164 sig_type=std_logic lab=sr}
C {lab_pin.sym} 20 2100 0 1 {name=p165 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rhigh.sym} 440 2100 0 0 {name=Rc w=0.5e-6 l=123e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 2070 0 1 {name=p166 sig_type=std_logic lab=sc}
C {lab_pin.sym} 440 2130 0 1 {name=p167 sig_type=std_logic lab=sr}
T {0.4 M, vcmc moves by 0.17 of vi} 380 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 2100 0 0 {name=Mc l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 2070 0 1 {name=p168 sig_type=std_logic lab=sc}
C {lab_pin.sym} 860 2100 0 0 {name=p169 sig_type=std_logic lab=vi}
C {lab_pin.sym} 900 2130 0 1 {name=p170 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 2100 0 1 {name=p171 sig_type=std_logic lab=vdd}
T {output copy pair, 2/gm beside Rc} 820 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 2100 0 0 {name=Mr l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 2070 0 1 {name=p172 sig_type=std_logic lab=sr}
C {lab_pin.sym} 1300 2100 0 0 {name=p173 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1340 2130 0 1 {name=p174 sig_type=std_logic lab=vcmc}
C {lab_pin.sym} 1340 2100 0 1 {name=p175 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 2100 0 0 {name=Md l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 2070 0 1 {name=p176 sig_type=std_logic lab=vcmc}
C {lab_pin.sym} 1740 2100 0 0 {name=p177 sig_type=std_logic lab=vcmc}
C {lab_pin.sym} 1780 2130 0 1 {name=p178 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 2100 0 1 {name=p179 sig_type=std_logic lab=vss}
T {sink unit, vcmc equals vbn at balance} 1700 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 2100 0 0 {name=Cw1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2200 2070 0 1 {name=p180 sig_type=std_logic lab=mid}
C {lab_pin.sym} 2200 2130 0 1 {name=p181 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2400 0 0 {name=Cw2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 2370 0 1 {name=p182 sig_type=std_logic lab=vi}
C {lab_pin.sym} 0 2430 0 1 {name=p183 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 440 2400 0 0 {name=Cw3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 440 2370 0 1 {name=p184 sig_type=std_logic lab=vcmc}
C {lab_pin.sym} 440 2430 0 1 {name=p185 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 2700 0 0 {name=Mtas l=16u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 2670 0 1 {name=p191 sig_type=std_logic lab=tam}
C {lab_pin.sym} 3080 2700 0 0 {name=p192 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3120 2730 0 1 {name=p193 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3120 2700 0 1 {name=p194 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 3000 0 0 {name=Mtbs l=16u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 2970 0 1 {name=p195 sig_type=std_logic lab=tbm}
C {lab_pin.sym} 3080 3000 0 0 {name=p196 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3120 3030 0 1 {name=p197 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3120 3000 0 1 {name=p198 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 3300 0 0 {name=Mnbs l=16u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 3270 0 1 {name=p199 sig_type=std_logic lab=nbm}
C {lab_pin.sym} 3080 3300 0 0 {name=p200 sig_type=std_logic lab=nb}
C {lab_pin.sym} 3120 3330 0 1 {name=p201 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3120 3300 0 1 {name=p202 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 3600 0 0 {name=Mnos l=16u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 3570 0 1 {name=p203 sig_type=std_logic lab=nom}
C {lab_pin.sym} 3080 3600 0 0 {name=p204 sig_type=std_logic lab=nb}
C {lab_pin.sym} 3120 3630 0 1 {name=p205 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3120 3600 0 1 {name=p206 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 3900 0 0 {name=Mpas l=4u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 3930 0 1 {name=p207 sig_type=std_logic lab=pam}
C {lab_pin.sym} 3080 3900 0 0 {name=p208 sig_type=std_logic lab=da}
C {lab_pin.sym} 3120 3870 0 1 {name=p209 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3120 3900 0 1 {name=p210 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 4200 0 0 {name=Mpbs l=4u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 4230 0 1 {name=p211 sig_type=std_logic lab=pbm}
C {lab_pin.sym} 3080 4200 0 0 {name=p212 sig_type=std_logic lab=db}
C {lab_pin.sym} 3120 4170 0 1 {name=p213 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3120 4200 0 1 {name=p214 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 4500 0 0 {name=Mpos l=4u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 4530 0 1 {name=p215 sig_type=std_logic lab=pom}
C {lab_pin.sym} 3080 4500 0 0 {name=p216 sig_type=std_logic lab=da}
C {lab_pin.sym} 3120 4470 0 1 {name=p217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3120 4500 0 1 {name=p218 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 4800 0 0 {name=Mpbcs l=4u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 4830 0 1 {name=p219 sig_type=std_logic lab=pbcm}
C {lab_pin.sym} 3080 4800 0 0 {name=p220 sig_type=std_logic lab=db}
C {lab_pin.sym} 3120 4770 0 1 {name=p221 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3120 4800 0 1 {name=p222 sig_type=std_logic lab=vdd}
