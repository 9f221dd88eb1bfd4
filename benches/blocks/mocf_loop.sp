mocf_loop: regulating loop of the input follower at codes 0 and 7, by tian's method
.include benches/codes.sp

* supply, the vdd/2 bench source and the 10 ua norton reference
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
iref vdd iref 10u
rref vdd iref 10meg

* bias and the core's vcm decoupling
xbias iref vcm vbn vbnc vbp vbpc vrz vdd 0 bias
xcvh vdd vcm cap_cmim w=40u l=40u m=1
xcvl vcm 0 cap_cmim w=40u l=40u m=1

* cf1 of both halves, each x on the source's 1 meg and 1 pf and its wire; the probe opens half p
rinp x1p half 1meg
cinp x1p half 1p
rinn x1n half 1meg
cinn x1n half 1p
xwx1p x1p 0 cparasitic C=20f
xwx1n x1n 0 cparasitic C=20f
xcf1p x1p x1ps a1p hpp spare spare vcm vbn vbnc vbp vbpc vdd 0 mocf
xcf1n x1n x1n a1n hpn spare spare vcm vbn vbnc vbp vbpc vdd 0 mocf
vprobe_cf1 x1p x1ps dc 0 ac 0
iprobe_cf1 0 x1p dc 0 ac 0

* adc stand-ins on hp
xrhpp hpp half 0 rppd w=1u l=77.6u m=1 b=0
xrhpn hpn half 0 rppd w=1u l=77.6u m=1 b=0

* daca1 with the core's 20 ff on its inputs, sense pins tied
xca1p a1p 0 cap_cmim w=3.65u l=3.65u m=1
xca1n a1n 0 cap_cmim w=3.65u l=3.65u m=1
xdaca1 a1p a1n a1p a1n n1p n1n b0 b1 b2 vcm cmc1 vbn vbnc vbp vbpc vdd 0 daca

* n1 common mode, the core's cmfb1 with its integrator
xcmfb1 n1p n1n vcm cmc1 int1 vbn vbnc vbp vbpc vdd 0 iz1 cmfb
xrz1 int1 iz1 0 rhigh w=0.5e-6 l=218e-6 m=1 b=0
xci1 iz1 0 cap_cmim w=74.3e-6 l=74.3e-6 m=1

* n1 of each half: 5 pf over the rz1 device, wire, r1 into cf2
xc1p n1p z1p cap_cmim w=57.7u l=57.7u m=1
xc1n n1n z1n cap_cmim w=57.7u l=57.7u m=1
xz1p z1p vrz 0 0 sg13_lv_nmos w=8.2u l=4u ng=1 m=1
xz1n z1n vrz 0 0 sg13_lv_nmos w=8.2u l=4u ng=1 m=1
xw1p n1p 0 cparasitic C=30f
xw1n n1n 0 cparasitic C=30f
xr1p1 n1p r1p 0 rhigh w=1u l=60.7u m=1 b=0
xr1p2 r1p x2p 0 rhigh w=1u l=60.7u m=1 b=0
xr1n1 n1n r1n 0 rhigh w=1u l=60.7u m=1 b=0
xr1n2 r1n x2n 0 rhigh w=1u l=60.7u m=1 b=0
xcx2p x2p 0 cap_cmim w=5.8u l=5.8u m=1
xcx2n x2n 0 cap_cmim w=5.8u l=5.8u m=1

* cf2 returns the r1 loss to the other half; its other outputs and cf1's spares go to the core's dummy load
xcf2p x2p x2p spare spare spare n1n vcm vbn vbnc vbp vbpc vdd 0 mocf_inner
xcf2n x2n x2n spare spare spare n1p vcm vbn vbnc vbp vbpc vdd 0 mocf_inner
xsparep spare spare vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=4
xsparen spare vbn 0 0 sg13_lv_nmos w=2u l=8u ng=1 m=4

.control
set wr_vecnames
set wr_singlescale
foreach code 0 7
  alterparam code=$code
  reset
  alter vprobe_cf1 acmag=1
  ac dec 20 10 1g
  let forward_v = v(x1ps)
  let return_v = v(x1p)
  set voltage_run = $curplot
  alter vprobe_cf1 acmag=0
  alter iprobe_cf1 acmag=1
  ac dec 20 10 1g
  let forward_v = {$voltage_run}.forward_v
  let return_v = {$voltage_run}.return_v
  let probe_i = i(vprobe_cf1)
  wrdata stb_cf1_c{$code}.data forward_v return_v probe_i
  alter iprobe_cf1 acmag=0
end
echo stb_group pm_deg cf1_c0 cf1_c7
.endc
.end
