v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 900 180 0 0 {name=p1 lab=inp}
C {iopin.sym} 900 980 0 0 {name=p2 lab=inn}
C {iopin.sym} 280 240 0 1 {name=p16 lab=sp}
C {iopin.sym} 280 1040 0 1 {name=p17 lab=sn}
C {iopin.sym} 3100 480 0 0 {name=p3 lab=outp}
C {iopin.sym} 3100 1280 0 0 {name=p4 lab=outn}
C {iopin.sym} 3330 60 0 1 {name=p5 lab=b0}
C {iopin.sym} 3330 460 0 1 {name=p6 lab=b1}
C {iopin.sym} 3330 860 0 1 {name=p7 lab=b2}
C {iopin.sym} 40 -420 0 1 {name=p8 lab=vcm}
C {iopin.sym} 40 -400 0 1 {name=p9 lab=vcmc}
C {iopin.sym} 40 -380 0 1 {name=p10 lab=vbn}
C {iopin.sym} 40 -360 0 1 {name=p11 lab=vbnc}
C {iopin.sym} 40 -340 0 1 {name=p12 lab=vbp}
C {iopin.sym} 40 -320 0 1 {name=p13 lab=vbpc}
C {iopin.sym} 40 -60 0 1 {name=p14 lab=vdd}
C {iopin.sym} 40 560 0 1 {name=p15 lab=vss}
T {vbp is not used by this cell} 70 -350 0 0 0.2 0.2 {}
T {half p} 40 -220 0 0 0.5 0.5 {}
N 40 -60 3000 -60 {lab=vdd}
N 40 560 3000 560 {lab=vss}

T {regulating amplifier} 80 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MLX0P l=0.5u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MLX1P l=0.5u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MLX2P l=0.5u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {x-side load, a copy of the gate-line diodes} 80 -100 0 0 0.16 0.16 {}
N 120 -60 120 0 {lab=vdd}
N 220 -60 220 0 {lab=vdd}
N 320 -60 320 0 {lab=vdd}
N 80 0 80 60 {lab=loadp}
N 180 0 180 60 {lab=loadp}
N 280 0 280 60 {lab=loadp}
N 120 30 120 60 {lab=loadp}
N 220 30 220 60 {lab=loadp}
N 320 30 320 210 {lab=loadp}
N 80 60 320 60 {lab=loadp}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 0 0 0 {name=MLG0P l=0.5u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=MLG1P l=0.5u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 0 0 0 {name=MLG2P l=0.5u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {short diode; three carry half the tail and
leave the gate line its nine unit gates} 440 -100 0 0 0.16 0.16 {}
N 480 -60 480 0 {lab=vdd}
N 580 -60 580 0 {lab=vdd}
N 680 -60 680 0 {lab=vdd}
N 440 0 440 210 {lab=gp}
N 540 0 540 60 {lab=gp}
N 640 0 640 60 {lab=gp}
N 480 30 480 60 {lab=gp}
N 580 30 580 60 {lab=gp}
N 680 30 680 60 {lab=gp}
N 440 60 2920 60 {lab=gp}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 240 0 0 {name=MAXP l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 240 0 1 {name=l1p lab=vss}
T {short and narrow, so the input node stays
small; gate is the sense pin sp, tied to
inp above} 60 110 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 240 0 1 {name=MAVP l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 240 0 1 {name=l2p lab=vcm}
C {lab_pin.sym} 440 240 0 0 {name=l3p lab=vss}
T {matches MAX, its drain is the gate line} 540 236 0 0 0.16 0.16 {}
N 320 270 320 300 {lab=tailp}
N 320 300 440 300 {lab=tailp}
N 440 270 440 300 {lab=tailp}
N 380 300 380 330 {lab=tailp}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 360 0 0 {name=MTP l=8u w=3u ng=1 m=27 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 360 0 0 {name=l4p lab=vbn}
T {tail, 27 sink units of 1.5 uA} 420 400 0 0 0.16 0.16 {}
N 380 360 380 560 {lab=vss}

T {input branch, units and removal sinks} 780 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MIP l=2u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input device, a mirror unit at 1.5 uA} 870 -20 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 120 0 0 {name=MICP l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 120 0 0 {name=l5p lab=vbpc}
C {lab_pin.sym} 820 120 0 1 {name=l6p lab=vdd}
T {w=8u like the unit cascodes,
so all unit drains match} 870 100 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 240 0 0 {name=MINCP l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 240 0 0 {name=l7p lab=vbnc}
C {lab_pin.sym} 820 240 0 1 {name=l8p lab=vss}
T {wide-swing cascode, keeps the
input node high-impedance} 870 250 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 360 0 0 {name=MINSP l=8u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 360 0 0 {name=l9p lab=vbn}
T {1.5 uA bias, 0.9% sigma, its
error is multiplied by A} 870 370 0 0 0.16 0.16 {}
N 780 0 780 60 {lab=gp}
N 820 -60 820 0 {lab=vdd}
N 820 30 820 90 {lab=pinp}
N 820 150 820 210 {lab=inp}
N 820 180 900 180 {lab=inp}
N 820 270 820 330 {lab=ninp}
N 820 360 820 560 {lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MU0P l=2u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {fixed unit, 1.5% copy sigma
(22 nA) at 1.5 uA} 1170 -20 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 120 0 0 {name=MUO0P l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 120 0 0 {name=l10p lab=vbpc}
C {lab_pin.sym} 1120 120 0 1 {name=l11p lab=vdd}
T {weak inversion, w=8u leaves
the unit 0.21 V at 1.5 uA} 1170 100 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 240 0 0 {name=MRO0P l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 240 0 0 {name=l12p lab=vbnc}
C {lab_pin.sym} 1120 240 0 1 {name=l13p lab=vss}
T {wide-swing cascode,
vdsat below 0.1 V} 1210 230 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 360 0 0 {name=MR0P l=8u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 360 0 0 {name=l14p lab=vcmc}
T {fixed removal sink,
1.5 uA, 0.9% sigma} 1210 370 0 0 0.16 0.16 {}
N 1080 0 1080 60 {lab=gp}
N 1120 -60 1120 0 {lab=vdd}
N 1120 30 1120 90 {lab=pu0p}
N 1120 150 1120 210 {lab=outp}
N 1120 180 1200 180 {lab=outp}
N 1200 180 1200 480 {lab=outp}
N 1200 480 3100 480 {lab=outp}
N 1120 270 1120 330 {lab=nu0p}
N 1120 360 1120 560 {lab=vss}
C {daca_unit.sym} 1400 300 0 0 {name=XU1P}
C {lab_pin.sym} 1330 270 0 0 {name=l1pu lab=pu1p}
C {lab_pin.sym} 1330 330 0 0 {name=l1nu lab=nu1p}
C {lab_pin.sym} 1470 240 0 1 {name=l1ponp lab=pon0}
C {lab_pin.sym} 1470 270 0 1 {name=l1poffp lab=poff0}
C {lab_pin.sym} 1470 300 0 1 {name=l1nonp lab=non0}
C {lab_pin.sym} 1470 330 0 1 {name=l1noffp lab=noff0}
C {lab_pin.sym} 1470 360 0 1 {name=l1cp lab=vcmc}
N 1360 60 1360 200 {lab=gp}
N 1440 -60 1440 200 {lab=vdd}
N 1360 400 1360 480 {lab=outp}
N 1440 400 1440 560 {lab=vss}
C {daca_unit.sym} 1660 300 0 0 {name=XU2P}
C {lab_pin.sym} 1590 270 0 0 {name=l2pu lab=pu2p}
C {lab_pin.sym} 1590 330 0 0 {name=l2nu lab=nu2p}
C {lab_pin.sym} 1730 240 0 1 {name=l2ponp lab=pon1}
C {lab_pin.sym} 1730 270 0 1 {name=l2poffp lab=poff1}
C {lab_pin.sym} 1730 300 0 1 {name=l2nonp lab=non1}
C {lab_pin.sym} 1730 330 0 1 {name=l2noffp lab=noff1}
C {lab_pin.sym} 1730 360 0 1 {name=l2cp lab=vcmc}
N 1620 60 1620 200 {lab=gp}
N 1700 -60 1700 200 {lab=vdd}
N 1620 400 1620 480 {lab=outp}
N 1700 400 1700 560 {lab=vss}
C {daca_unit.sym} 1920 300 0 0 {name=XU3P}
C {lab_pin.sym} 1850 270 0 0 {name=l3pu lab=pu3p}
C {lab_pin.sym} 1850 330 0 0 {name=l3nu lab=nu3p}
C {lab_pin.sym} 1990 240 0 1 {name=l3ponp lab=pon1}
C {lab_pin.sym} 1990 270 0 1 {name=l3poffp lab=poff1}
C {lab_pin.sym} 1990 300 0 1 {name=l3nonp lab=non1}
C {lab_pin.sym} 1990 330 0 1 {name=l3noffp lab=noff1}
C {lab_pin.sym} 1990 360 0 1 {name=l3cp lab=vcmc}
N 1880 60 1880 200 {lab=gp}
N 1960 -60 1960 200 {lab=vdd}
N 1880 400 1880 480 {lab=outp}
N 1960 400 1960 560 {lab=vss}
C {daca_unit.sym} 2180 300 0 0 {name=XU4P}
C {lab_pin.sym} 2110 270 0 0 {name=l4pu lab=pu4p}
C {lab_pin.sym} 2110 330 0 0 {name=l4nu lab=nu4p}
C {lab_pin.sym} 2250 240 0 1 {name=l4ponp lab=pon2}
C {lab_pin.sym} 2250 270 0 1 {name=l4poffp lab=poff2}
C {lab_pin.sym} 2250 300 0 1 {name=l4nonp lab=non2}
C {lab_pin.sym} 2250 330 0 1 {name=l4noffp lab=noff2}
C {lab_pin.sym} 2250 360 0 1 {name=l4cp lab=vcmc}
N 2140 60 2140 200 {lab=gp}
N 2220 -60 2220 200 {lab=vdd}
N 2140 400 2140 480 {lab=outp}
N 2220 400 2220 560 {lab=vss}
C {daca_unit.sym} 2440 300 0 0 {name=XU5P}
C {lab_pin.sym} 2370 270 0 0 {name=l5pu lab=pu5p}
C {lab_pin.sym} 2370 330 0 0 {name=l5nu lab=nu5p}
C {lab_pin.sym} 2510 240 0 1 {name=l5ponp lab=pon2}
C {lab_pin.sym} 2510 270 0 1 {name=l5poffp lab=poff2}
C {lab_pin.sym} 2510 300 0 1 {name=l5nonp lab=non2}
C {lab_pin.sym} 2510 330 0 1 {name=l5noffp lab=noff2}
C {lab_pin.sym} 2510 360 0 1 {name=l5cp lab=vcmc}
N 2400 60 2400 200 {lab=gp}
N 2480 -60 2480 200 {lab=vdd}
N 2400 400 2400 480 {lab=outp}
N 2480 400 2480 560 {lab=vss}
C {daca_unit.sym} 2700 300 0 0 {name=XU6P}
C {lab_pin.sym} 2630 270 0 0 {name=l6pu lab=pu6p}
C {lab_pin.sym} 2630 330 0 0 {name=l6nu lab=nu6p}
C {lab_pin.sym} 2770 240 0 1 {name=l6ponp lab=pon2}
C {lab_pin.sym} 2770 270 0 1 {name=l6poffp lab=poff2}
C {lab_pin.sym} 2770 300 0 1 {name=l6nonp lab=non2}
C {lab_pin.sym} 2770 330 0 1 {name=l6noffp lab=noff2}
C {lab_pin.sym} 2770 360 0 1 {name=l6cp lab=vcmc}
N 2660 60 2660 200 {lab=gp}
N 2740 -60 2740 200 {lab=vdd}
N 2660 400 2660 480 {lab=outp}
N 2740 400 2740 560 {lab=vss}
C {daca_unit.sym} 2960 300 0 0 {name=XU7P}
C {lab_pin.sym} 2890 270 0 0 {name=l7pu lab=pu7p}
C {lab_pin.sym} 2890 330 0 0 {name=l7nu lab=nu7p}
C {lab_pin.sym} 3030 240 0 1 {name=l7ponp lab=pon2}
C {lab_pin.sym} 3030 270 0 1 {name=l7poffp lab=poff2}
C {lab_pin.sym} 3030 300 0 1 {name=l7nonp lab=non2}
C {lab_pin.sym} 3030 330 0 1 {name=l7noffp lab=noff2}
C {lab_pin.sym} 3030 360 0 1 {name=l7cp lab=vcmc}
N 2920 60 2920 200 {lab=gp}
N 3000 -60 3000 200 {lab=vdd}
N 2920 400 2920 480 {lab=outp}
N 3000 400 3000 560 {lab=vss}
T {b0 unit} 1360 130 0 0 0.2 0.2 {}
T {b1 units} 1620 130 0 0 0.2 0.2 {}
T {b2 units} 2140 130 0 0 0.2 0.2 {}

T {half n} 40 580 0 0 0.5 0.5 {}
N 40 740 3000 740 {lab=vdd}
C {lab_pin.sym} 40 740 0 0 {name=lrdn lab=vdd}
N 40 1360 3000 1360 {lab=vss}
C {lab_pin.sym} 40 1360 0 0 {name=lrsn lab=vss}

T {regulating amplifier} 80 650 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 800 0 0 {name=MLX0N l=0.5u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MLX1N l=0.5u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=MLX2N l=0.5u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {x-side load, a copy of the gate-line diodes} 80 700 0 0 0.16 0.16 {}
N 120 740 120 800 {lab=vdd}
N 220 740 220 800 {lab=vdd}
N 320 740 320 800 {lab=vdd}
N 80 800 80 860 {lab=loadn}
N 180 800 180 860 {lab=loadn}
N 280 800 280 860 {lab=loadn}
N 120 830 120 860 {lab=loadn}
N 220 830 220 860 {lab=loadn}
N 320 830 320 1010 {lab=loadn}
N 80 860 320 860 {lab=loadn}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 800 0 0 {name=MLG0N l=0.5u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 800 0 0 {name=MLG1N l=0.5u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 800 0 0 {name=MLG2N l=0.5u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {short diode; three carry half the tail and
leave the gate line its nine unit gates} 440 700 0 0 0.16 0.16 {}
N 480 740 480 800 {lab=vdd}
N 580 740 580 800 {lab=vdd}
N 680 740 680 800 {lab=vdd}
N 440 800 440 1010 {lab=gn}
N 540 800 540 860 {lab=gn}
N 640 800 640 860 {lab=gn}
N 480 830 480 860 {lab=gn}
N 580 830 580 860 {lab=gn}
N 680 830 680 860 {lab=gn}
N 440 860 2920 860 {lab=gn}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 1040 0 0 {name=MAXN l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1040 0 1 {name=l1n lab=vss}
T {short and narrow, so the input node stays
small; gate is the sense pin sn, tied to
inn above} 60 910 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1040 0 1 {name=MAVN l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1040 0 1 {name=l2n lab=vcm}
C {lab_pin.sym} 440 1040 0 0 {name=l3n lab=vss}
T {matches MAX, its drain is the gate line} 540 1036 0 0 0.16 0.16 {}
N 320 1070 320 1100 {lab=tailn}
N 320 1100 440 1100 {lab=tailn}
N 440 1070 440 1100 {lab=tailn}
N 380 1100 380 1130 {lab=tailn}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1160 0 0 {name=MTN l=8u w=3u ng=1 m=27 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1160 0 0 {name=l4n lab=vbn}
T {tail, 27 sink units of 1.5 uA} 420 1200 0 0 0.16 0.16 {}
N 380 1160 380 1360 {lab=vss}

T {input branch, units and removal sinks} 780 650 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MIN l=2u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input device, a mirror unit at 1.5 uA} 870 780 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 920 0 0 {name=MICN l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 920 0 0 {name=l5n lab=vbpc}
C {lab_pin.sym} 820 920 0 1 {name=l6n lab=vdd}
T {w=8u like the unit cascodes,
so all unit drains match} 870 900 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1040 0 0 {name=MINCN l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1040 0 0 {name=l7n lab=vbnc}
C {lab_pin.sym} 820 1040 0 1 {name=l8n lab=vss}
T {wide-swing cascode, keeps the
input node high-impedance} 870 1050 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1160 0 0 {name=MINSN l=8u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1160 0 0 {name=l9n lab=vbn}
T {1.5 uA bias, 0.9% sigma, its
error is multiplied by A} 870 1170 0 0 0.16 0.16 {}
N 780 800 780 860 {lab=gn}
N 820 740 820 800 {lab=vdd}
N 820 830 820 890 {lab=pinn}
N 820 950 820 1010 {lab=inn}
N 820 980 900 980 {lab=inn}
N 820 1070 820 1130 {lab=ninn}
N 820 1160 820 1360 {lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 1100 800 0 0 {name=MU0N l=2u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {fixed unit, 1.5% copy sigma
(22 nA) at 1.5 uA} 1170 780 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 920 0 0 {name=MUO0N l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 920 0 0 {name=l10n lab=vbpc}
C {lab_pin.sym} 1120 920 0 1 {name=l11n lab=vdd}
T {weak inversion, w=8u leaves
the unit 0.21 V at 1.5 uA} 1170 900 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1040 0 0 {name=MRO0N l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 1040 0 0 {name=l12n lab=vbnc}
C {lab_pin.sym} 1120 1040 0 1 {name=l13n lab=vss}
T {wide-swing cascode,
vdsat below 0.1 V} 1210 1030 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1160 0 0 {name=MR0N l=8u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 1160 0 0 {name=l14n lab=vcmc}
T {fixed removal sink,
1.5 uA, 0.9% sigma} 1210 1170 0 0 0.16 0.16 {}
N 1080 800 1080 860 {lab=gn}
N 1120 740 1120 800 {lab=vdd}
N 1120 830 1120 890 {lab=pu0n}
N 1120 950 1120 1010 {lab=outn}
N 1120 980 1200 980 {lab=outn}
N 1200 980 1200 1280 {lab=outn}
N 1200 1280 3100 1280 {lab=outn}
N 1120 1070 1120 1130 {lab=nu0n}
N 1120 1160 1120 1360 {lab=vss}
C {daca_unit.sym} 1400 1100 0 0 {name=XU1N}
C {lab_pin.sym} 1330 1070 0 0 {name=l1pu lab=pu1n}
C {lab_pin.sym} 1330 1130 0 0 {name=l1nu lab=nu1n}
C {lab_pin.sym} 1470 1040 0 1 {name=l1ponn lab=pon0}
C {lab_pin.sym} 1470 1070 0 1 {name=l1poffn lab=poff0}
C {lab_pin.sym} 1470 1100 0 1 {name=l1nonn lab=non0}
C {lab_pin.sym} 1470 1130 0 1 {name=l1noffn lab=noff0}
C {lab_pin.sym} 1470 1160 0 1 {name=l1cn lab=vcmc}
N 1360 860 1360 1000 {lab=gn}
N 1440 740 1440 1000 {lab=vdd}
N 1360 1200 1360 1280 {lab=outn}
N 1440 1200 1440 1360 {lab=vss}
C {daca_unit.sym} 1660 1100 0 0 {name=XU2N}
C {lab_pin.sym} 1590 1070 0 0 {name=l2pu lab=pu2n}
C {lab_pin.sym} 1590 1130 0 0 {name=l2nu lab=nu2n}
C {lab_pin.sym} 1730 1040 0 1 {name=l2ponn lab=pon1}
C {lab_pin.sym} 1730 1070 0 1 {name=l2poffn lab=poff1}
C {lab_pin.sym} 1730 1100 0 1 {name=l2nonn lab=non1}
C {lab_pin.sym} 1730 1130 0 1 {name=l2noffn lab=noff1}
C {lab_pin.sym} 1730 1160 0 1 {name=l2cn lab=vcmc}
N 1620 860 1620 1000 {lab=gn}
N 1700 740 1700 1000 {lab=vdd}
N 1620 1200 1620 1280 {lab=outn}
N 1700 1200 1700 1360 {lab=vss}
C {daca_unit.sym} 1920 1100 0 0 {name=XU3N}
C {lab_pin.sym} 1850 1070 0 0 {name=l3pu lab=pu3n}
C {lab_pin.sym} 1850 1130 0 0 {name=l3nu lab=nu3n}
C {lab_pin.sym} 1990 1040 0 1 {name=l3ponn lab=pon1}
C {lab_pin.sym} 1990 1070 0 1 {name=l3poffn lab=poff1}
C {lab_pin.sym} 1990 1100 0 1 {name=l3nonn lab=non1}
C {lab_pin.sym} 1990 1130 0 1 {name=l3noffn lab=noff1}
C {lab_pin.sym} 1990 1160 0 1 {name=l3cn lab=vcmc}
N 1880 860 1880 1000 {lab=gn}
N 1960 740 1960 1000 {lab=vdd}
N 1880 1200 1880 1280 {lab=outn}
N 1960 1200 1960 1360 {lab=vss}
C {daca_unit.sym} 2180 1100 0 0 {name=XU4N}
C {lab_pin.sym} 2110 1070 0 0 {name=l4pu lab=pu4n}
C {lab_pin.sym} 2110 1130 0 0 {name=l4nu lab=nu4n}
C {lab_pin.sym} 2250 1040 0 1 {name=l4ponn lab=pon2}
C {lab_pin.sym} 2250 1070 0 1 {name=l4poffn lab=poff2}
C {lab_pin.sym} 2250 1100 0 1 {name=l4nonn lab=non2}
C {lab_pin.sym} 2250 1130 0 1 {name=l4noffn lab=noff2}
C {lab_pin.sym} 2250 1160 0 1 {name=l4cn lab=vcmc}
N 2140 860 2140 1000 {lab=gn}
N 2220 740 2220 1000 {lab=vdd}
N 2140 1200 2140 1280 {lab=outn}
N 2220 1200 2220 1360 {lab=vss}
C {daca_unit.sym} 2440 1100 0 0 {name=XU5N}
C {lab_pin.sym} 2370 1070 0 0 {name=l5pu lab=pu5n}
C {lab_pin.sym} 2370 1130 0 0 {name=l5nu lab=nu5n}
C {lab_pin.sym} 2510 1040 0 1 {name=l5ponn lab=pon2}
C {lab_pin.sym} 2510 1070 0 1 {name=l5poffn lab=poff2}
C {lab_pin.sym} 2510 1100 0 1 {name=l5nonn lab=non2}
C {lab_pin.sym} 2510 1130 0 1 {name=l5noffn lab=noff2}
C {lab_pin.sym} 2510 1160 0 1 {name=l5cn lab=vcmc}
N 2400 860 2400 1000 {lab=gn}
N 2480 740 2480 1000 {lab=vdd}
N 2400 1200 2400 1280 {lab=outn}
N 2480 1200 2480 1360 {lab=vss}
C {daca_unit.sym} 2700 1100 0 0 {name=XU6N}
C {lab_pin.sym} 2630 1070 0 0 {name=l6pu lab=pu6n}
C {lab_pin.sym} 2630 1130 0 0 {name=l6nu lab=nu6n}
C {lab_pin.sym} 2770 1040 0 1 {name=l6ponn lab=pon2}
C {lab_pin.sym} 2770 1070 0 1 {name=l6poffn lab=poff2}
C {lab_pin.sym} 2770 1100 0 1 {name=l6nonn lab=non2}
C {lab_pin.sym} 2770 1130 0 1 {name=l6noffn lab=noff2}
C {lab_pin.sym} 2770 1160 0 1 {name=l6cn lab=vcmc}
N 2660 860 2660 1000 {lab=gn}
N 2740 740 2740 1000 {lab=vdd}
N 2660 1200 2660 1280 {lab=outn}
N 2740 1200 2740 1360 {lab=vss}
C {daca_unit.sym} 2960 1100 0 0 {name=XU7N}
C {lab_pin.sym} 2890 1070 0 0 {name=l7pu lab=pu7n}
C {lab_pin.sym} 2890 1130 0 0 {name=l7nu lab=nu7n}
C {lab_pin.sym} 3030 1040 0 1 {name=l7ponn lab=pon2}
C {lab_pin.sym} 3030 1070 0 1 {name=l7poffn lab=poff2}
C {lab_pin.sym} 3030 1100 0 1 {name=l7nonn lab=non2}
C {lab_pin.sym} 3030 1130 0 1 {name=l7noffn lab=noff2}
C {lab_pin.sym} 3030 1160 0 1 {name=l7cn lab=vcmc}
N 2920 860 2920 1000 {lab=gn}
N 3000 740 3000 1000 {lab=vdd}
N 2920 1200 2920 1280 {lab=outn}
N 3000 1200 3000 1360 {lab=vss}
T {b0 unit} 1360 930 0 0 0.2 0.2 {}
T {b1 units} 1620 930 0 0 0.2 0.2 {}
T {b2 units} 2140 930 0 0 0.2 0.2 {}

T {code bits and steering lines, shared by both halves} 3300 -150 0 0 0.3 0.3 {}
C {daca_steer.sym} 3400 100 0 0 {name=XS0}
C {lab_pin.sym} 3330 140 0 0 {name=ls0bn lab=b0n}
C {lab_pin.sym} 3470 40 0 1 {name=ls0pon lab=pon0}
C {lab_pin.sym} 3470 80 0 1 {name=ls0poff lab=poff0}
C {lab_pin.sym} 3470 120 0 1 {name=ls0non lab=non0}
C {lab_pin.sym} 3470 160 0 1 {name=ls0noff lab=noff0}
C {lab_pin.sym} 3370 0 0 0 {name=ls0vbpc lab=vbpc}
C {lab_pin.sym} 3430 0 0 1 {name=ls0vdd lab=vdd}
C {lab_pin.sym} 3370 200 0 0 {name=ls0vbnc lab=vbnc}
C {lab_pin.sym} 3430 200 0 1 {name=ls0vss lab=vss}
C {daca_steer.sym} 3400 500 0 0 {name=XS1}
C {lab_pin.sym} 3330 540 0 0 {name=ls1bn lab=b1n}
C {lab_pin.sym} 3470 440 0 1 {name=ls1pon lab=pon1}
C {lab_pin.sym} 3470 480 0 1 {name=ls1poff lab=poff1}
C {lab_pin.sym} 3470 520 0 1 {name=ls1non lab=non1}
C {lab_pin.sym} 3470 560 0 1 {name=ls1noff lab=noff1}
C {lab_pin.sym} 3370 400 0 0 {name=ls1vbpc lab=vbpc}
C {lab_pin.sym} 3430 400 0 1 {name=ls1vdd lab=vdd}
C {lab_pin.sym} 3370 600 0 0 {name=ls1vbnc lab=vbnc}
C {lab_pin.sym} 3430 600 0 1 {name=ls1vss lab=vss}
C {daca_steer.sym} 3400 900 0 0 {name=XS2}
C {lab_pin.sym} 3330 940 0 0 {name=ls2bn lab=b2n}
C {lab_pin.sym} 3470 840 0 1 {name=ls2pon lab=pon2}
C {lab_pin.sym} 3470 880 0 1 {name=ls2poff lab=poff2}
C {lab_pin.sym} 3470 920 0 1 {name=ls2non lab=non2}
C {lab_pin.sym} 3470 960 0 1 {name=ls2noff lab=noff2}
C {lab_pin.sym} 3370 800 0 0 {name=ls2vbpc lab=vbpc}
C {lab_pin.sym} 3430 800 0 1 {name=ls2vdd lab=vdd}
C {lab_pin.sym} 3370 1000 0 0 {name=ls2vbnc lab=vbnc}
C {lab_pin.sym} 3430 1000 0 1 {name=ls2vss lab=vss}
C {lab_wire.sym} 100 60 0 0 {name=w1p lab=loadp}
C {lab_wire.sym} 100 860 0 0 {name=w1n lab=loadn}
C {lab_wire.sym} 720 60 0 0 {name=w2p lab=gp}
C {lab_wire.sym} 720 860 0 0 {name=w2n lab=gn}
C {lab_wire.sym} 350 300 0 0 {name=w3p lab=tailp}
C {lab_wire.sym} 350 1100 0 0 {name=w3n lab=tailn}
C {lab_wire.sym} 820 80 0 0 {name=w4p lab=pinp}
C {lab_wire.sym} 820 880 0 0 {name=w4n lab=pinn}
C {lab_wire.sym} 820 300 0 0 {name=w5p lab=ninp}
C {lab_wire.sym} 820 1100 0 0 {name=w5n lab=ninn}
C {lab_wire.sym} 1120 80 0 0 {name=w6p lab=pu0p}
C {lab_wire.sym} 1120 880 0 0 {name=w6n lab=pu0n}
C {lab_wire.sym} 1120 300 0 0 {name=w7p lab=nu0p}
C {lab_wire.sym} 1120 1100 0 0 {name=w7n lab=nu0n}
