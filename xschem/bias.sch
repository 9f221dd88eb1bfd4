v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=iref}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vcm}
C {iopin.sym} -300 80 0 0 {name=p3 lab=vbn}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vbnc}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vbp}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vbpc}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vrz}
C {iopin.sym} -300 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 320 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mref l=8u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p10 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=p11 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=p12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=p13 sig_type=std_logic lab=vss}
T {ten sink units carry the 10 uA reference; a plain diode, since a cascode in this path let iref float while the solver searched} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 880 0 0 0 {name=Rf w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 -30 0 1 {name=p18 sig_type=std_logic lab=iref}
C {lab_pin.sym} 880 30 0 1 {name=p19 sig_type=std_logic lab=vbn}
T {100 k, filters vbn with its gate load} 820 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 0 0 0 {name=Msu l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 -30 0 1 {name=p20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 0 0 0 {name=p21 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1340 30 0 1 {name=p22 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1340 0 0 1 {name=p23 sig_type=std_logic lab=vss}
T {start-up, off once iref is below vbnc} 1260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 0 0 0 {name=Mclamp l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 30 0 1 {name=p24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 0 0 0 {name=p25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 -30 0 1 {name=p26 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1780 0 0 1 {name=p27 sig_type=std_logic lab=vdd}
T {holds iref near vdd while the supply ramps} 1700 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 0 0 0 {name=Rp1 w=0.5e-6 l=360e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -30 0 1 {name=p28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2200 30 0 1 {name=p29 sig_type=std_logic lab=sp1}
T {183 k, unit drain 0.2 V below vdd at 1 uA} 2140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=Mkp1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=p30 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} -20 300 0 0 {name=p31 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 20 270 0 1 {name=p32 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 20 300 0 1 {name=p33 sig_type=std_logic lab=vdd}
T {cascode replica} -60 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 300 0 0 {name=Ms1 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 270 0 1 {name=p34 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 420 300 0 0 {name=p35 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 460 330 0 1 {name=p36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 300 0 1 {name=p37 sig_type=std_logic lab=vss}
T {sink unit, 1 uA} 380 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 880 300 0 0 {name=Rp2 w=0.5e-6 l=360e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 270 0 1 {name=p38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 330 0 1 {name=p39 sig_type=std_logic lab=sp2}
T {degeneration matched to Rp1} 820 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 300 0 0 {name=Mkp2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 330 0 1 {name=p40 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1300 300 0 0 {name=p41 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1340 270 0 1 {name=p42 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 1340 300 0 1 {name=p43 sig_type=std_logic lab=vdd}
T {copies the 1 uA of Mkp1} 1260 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 300 0 0 {name=Mkn l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 270 0 1 {name=p44 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1740 300 0 0 {name=p45 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1780 330 0 1 {name=p46 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1780 300 0 1 {name=p47 sig_type=std_logic lab=vss}
T {cascode replica} 1700 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 300 0 0 {name=Rn w=0.5e-6 l=336e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 270 0 1 {name=p48 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2200 330 0 1 {name=p49 sig_type=std_logic lab=vss}
T {171 k, unit drain near 0.2 V} 2140 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=Mpref l=2u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=p50 sig_type=std_logic lab=pd}
C {lab_pin.sym} -20 600 0 0 {name=p51 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 570 0 1 {name=p52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=p53 sig_type=std_logic lab=vdd}
T {ten mirror units at 10 uA} -60 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 600 0 0 {name=Mprefc l=0.5u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 630 0 1 {name=p54 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 600 0 0 {name=p55 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 460 570 0 1 {name=p56 sig_type=std_logic lab=pd}
C {lab_pin.sym} 460 600 0 1 {name=p57 sig_type=std_logic lab=vdd}
T {ten cascodes, drain of Mpref at vdd - 0.2 V} 380 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 600 0 0 {name=Mpnc l=0.5u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 570 0 1 {name=p58 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 860 600 0 0 {name=p59 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 900 630 0 1 {name=p60 sig_type=std_logic lab=pnd}
C {lab_pin.sym} 900 600 0 1 {name=p61 sig_type=std_logic lab=vss}
T {ten cascodes} 820 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 600 0 0 {name=Mpn l=8u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 570 0 1 {name=p62 sig_type=std_logic lab=pnd}
C {lab_pin.sym} 1300 600 0 0 {name=p63 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1340 630 0 1 {name=p64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 600 0 1 {name=p65 sig_type=std_logic lab=vss}
T {ten sink units copy the reference} 1260 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 600 0 0 {name=Mzp l=2u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 630 0 1 {name=p66 sig_type=std_logic lab=zd}
C {lab_pin.sym} 1740 600 0 0 {name=p67 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1780 570 0 1 {name=p68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 600 0 1 {name=p69 sig_type=std_logic lab=vdd}
T {2 uA into vrz, the servo's output node} 1700 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 600 0 0 {name=Mzpc l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 630 0 1 {name=p70 sig_type=std_logic lab=vrz}
C {lab_pin.sym} 2180 600 0 0 {name=p71 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2220 570 0 1 {name=p72 sig_type=std_logic lab=zd}
C {lab_pin.sym} 2220 600 0 1 {name=p73 sig_type=std_logic lab=vdd}
T {cascodes of Mzp, same ng} 2140 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 760 0 0 {name=Mzq l=2u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 790 0 1 {name=p100 sig_type=std_logic lab=zq}
C {lab_pin.sym} 1740 760 0 0 {name=p101 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1780 730 0 1 {name=p102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 760 0 1 {name=p103 sig_type=std_logic lab=vdd}
T {2 uA into the servo's reference diode, like Mzp} 1700 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 760 0 0 {name=Mzqc l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 790 0 1 {name=p104 sig_type=std_logic lab=zg}
C {lab_pin.sym} 2180 760 0 0 {name=p105 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2220 730 0 1 {name=p106 sig_type=std_logic lab=zq}
C {lab_pin.sym} 2220 760 0 1 {name=p107 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=Mz1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=p74 sig_type=std_logic lab=zg}
C {lab_pin.sym} -20 900 0 0 {name=p75 sig_type=std_logic lab=zg}
C {lab_pin.sym} 20 930 0 1 {name=p76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=p77 sig_type=std_logic lab=vss}
T {weak inversion at 2 uA, like the amplifier pairs} -60 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=Mz2 l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=p108 sig_type=std_logic lab=vrz}
C {lab_pin.sym} -20 1100 0 0 {name=p109 sig_type=std_logic lab=zg}
C {lab_pin.sym} 20 1130 0 1 {name=p110 sig_type=std_logic lab=zs}
C {lab_pin.sym} 20 1100 0 1 {name=p111 sig_type=std_logic lab=vss}
T {four times Mz1 at the same current, so zs sits n Ut ln 4 up} -60 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=Mrt l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=p112 sig_type=std_logic lab=zs}
C {lab_pin.sym} -20 1300 0 0 {name=p113 sig_type=std_logic lab=vrz}
C {lab_pin.sym} 20 1330 0 1 {name=p114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1300 0 1 {name=p115 sig_type=std_logic lab=vss}
T {triode replica of Rz, keep L equal; vrz settles where it holds n Ut ln 4 at 2 uA} -60 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1300 0 0 {name=Cz model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1270 0 1 {name=p116 sig_type=std_logic lab=vrz}
C {lab_pin.sym} 400 1330 0 1 {name=p117 sig_type=std_logic lab=vss}
T {2 pF, the servo's dominant pole} 440 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 440 900 0 0 {name=Rc1 w=0.5e-6 l=432e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 870 0 1 {name=p78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 930 0 1 {name=p79 sig_type=std_logic lab=vcm}
T {1.4 M, 0.27 uA at slow_cold, vcm at vdd/2} 380 960 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 880 900 0 0 {name=Rc2 w=0.5e-6 l=432e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 870 0 1 {name=p80 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 880 930 0 1 {name=p81 sig_type=std_logic lab=vss}
T {matched to Rc1} 820 960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1320 900 0 0 {name=Cw1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1320 870 0 1 {name=p82 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1320 930 0 1 {name=p83 sig_type=std_logic lab=vss}
T {iref wire} 1260 960 0 0 0.2 0.2 {}
