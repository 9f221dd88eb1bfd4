* bias and common mode
xbias iref vcm vbn vbnc vbp vbpc vrz vdd vss bias

* vcm decoupling, 2.4 pf to each rail. every regulating amplifier compares its input with vcm,
* so the divider alone would carry one loop's disturbance into all the others
xcvh vdd vcm cap_cmim w=40u l=40u m=1
xcvl vcm vss cap_cmim w=40u l=40u m=1
xcmfb1 n1p n1n vcm cmc1 int1 vbn vbnc vbp vbpc vdd vss iz1 cmfb
xcmfb2 n2p n2n vcm cmc2 int2 vbn vbnc vbp vbpc vdd vss iz2 cmfb

* cmfb integrators, each sized for its own loop. the n1 loop crosses about 2.3 times lower than the
* n2 loop at the same code, so it gets the smaller capacitor and its zero sits by the sense pole.
* at code 7 the n2 node's common mode still lags by about 40 degrees at 20 khz through the return
* paths of the filter, so the n2 zero is put near 15 khz, below its crossing.
* both capacitors return to vss. on vbn their charging current moved the bias line of every sink.
* the linear path drives int, above rz; the start-up boost drives the capacitor node iz, below it
xrz1 int1 iz1 vss rhigh w=0.5e-6 l=218e-6 m=1 b=0
xci1 iz1 vss cap_cmim w=74.3e-6 l=74.3e-6 m=1
xrz2 int2 iz2 vss rhigh w=0.5e-6 l=186e-6 m=1 b=0
xci2 iz2 vss cap_cmim w=113e-6 l=113e-6 m=1

* integrator gains, code set
xdaca1 a1p a1n a1s a1n n1p n1n b0 b1 b2 vcm cmd1 vbn vbnc vbp vbpc vdd vss daca
xdaca2 a2p a2n a2s a2n n2p n2n b0 b1 b2 vcm cmd2 vbn vbnc vbp vbpc vdd vss daca

* half p: cf1 to daca1 and hp, cf2 to daca2, bp, damping and the r1 return of half n,
* cf3 to lp, loop and the r2 return of half n
xcf1p inp x1s a1p hpp spare spare vcm vbn vbnc vbp vbpc vdd vss mocf
xcf2p x2p x2s a2p bpp inp n1n vcm vbn vbnc vbp vbpc vdd vss mocf_inner
xcf3p x3p x3s lpp inp n2n spare vcm vbn vbnc vbp vbpc vdd vss mocf_inner

* half n
xcf1n inn inn a1n hpn spare spare vcm vbn vbnc vbp vbpc vdd vss mocf
xcf2n x2n x2n a2n bpn inn n1p vcm vbn vbnc vbp vbpc vdd vss mocf_inner
xcf3n x3n x3n lpn inn n2p spare vcm vbn vbnc vbp vbpc vdd vss mocf_inner

* r1 = 2 x 90k, r2 = 4 x 90k, rhigh
xr1p1 n1p r1p vss rhigh w=1u l=60.7u m=1 b=0
xr1p2 r1p x2p vss rhigh w=1u l=60.7u m=1 b=0
xr1n1 n1n r1n vss rhigh w=1u l=60.7u m=1 b=0
xr1n2 r1n x2n vss rhigh w=1u l=60.7u m=1 b=0
xr2p1 n2p r2p1 vss rhigh w=1u l=60.7u m=1 b=0
xr2p2 r2p1 r2p2 vss rhigh w=1u l=60.7u m=1 b=0
xr2p3 r2p2 r2p3 vss rhigh w=1u l=60.7u m=1 b=0
xr2p4 r2p3 x3p vss rhigh w=1u l=60.7u m=1 b=0
xr2n1 n2n r2n1 vss rhigh w=1u l=60.7u m=1 b=0
xr2n2 r2n1 r2n2 vss rhigh w=1u l=60.7u m=1 b=0
xr2n3 r2n2 r2n3 vss rhigh w=1u l=60.7u m=1 b=0
xr2n4 r2n3 x3n vss rhigh w=1u l=60.7u m=1 b=0

* state capacitors, 5 pf over the phase-lead network
* both leads are triode devices on vrz, which follows the amplifiers' transconductance like the
* followers' and dacas' lag; rz1 mostly sets q at code 7 and rz2 the f0 ratio
xc1p n1p z1p cap_cmim w=57.7u l=57.7u m=1
xc1n n1n z1n cap_cmim w=57.7u l=57.7u m=1
xc2p n2p z2p cap_cmim w=57.7u l=57.7u m=1
xc2n n2n z2n cap_cmim w=57.7u l=57.7u m=1
xz1p z1p vrz vss vss sg13_lv_nmos w=8.2u l=4u ng=1 m=1
xz1n z1n vrz vss vss sg13_lv_nmos w=8.2u l=4u ng=1 m=1
xz2p z2p vrz vss vss sg13_lv_nmos w=13u l=4u ng=1 m=1
xz2n z2n vrz vss vss sg13_lv_nmos w=13u l=4u ng=1 m=1

* the daca inputs carry 20 ff more, which holds the daca loops above 54 degrees at slow_cold
* with the drawn cell's small input wiring
xca1p a1p vss cap_cmim w=3.65u l=3.65u m=1
xca1n a1n vss cap_cmim w=3.65u l=3.65u m=1
xca2p a2p vss cap_cmim w=3.65u l=3.65u m=1
xca2n a2n vss cap_cmim w=3.65u l=3.65u m=1

* x2 and x3 carry 50 ff more, so that the mocf_inner loop keeps its margin at slow_cold
xcx2p x2p vss cap_cmim w=5.8u l=5.8u m=1
xcx2n x2n vss cap_cmim w=5.8u l=5.8u m=1
xcx3p x3p vss cap_cmim w=5.8u l=5.8u m=1
xcx3n x3n vss cap_cmim w=5.8u l=5.8u m=1

* dummy load of the spare outputs, near vdd - 0.55 v; the two halves' signals cancel on it
xsparep spare spare vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=4
xsparen spare vbn vss vss sg13_lv_nmos w=2u l=8u ng=1 m=4

* wire loads of the long state and input nets
xw1p n1p vss cparasitic C=30f
xw1n n1n vss cparasitic C=30f
xw2p n2p vss cparasitic C=30f
xw2n n2n vss cparasitic C=30f
xwx1p inp vss cparasitic C=20f
xwx1n inn vss cparasitic C=20f
