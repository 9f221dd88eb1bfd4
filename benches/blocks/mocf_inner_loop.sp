mocf_inner_loop: regulating loops of the inner follower on x2 (cf2, r1) and x3 (cf3, r2) at codes 0 and 7, by tian's method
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

* cf1 of both halves on the source's 1 meg and 1 pf, driving daca1 as in the filter
rinp x1p half 1meg
cinp x1p half 1p
rinn x1n half 1meg
cinn x1n half 1p
xwx1p x1p 0 cparasitic C=20f
xwx1n x1n 0 cparasitic C=20f
xcf1p x1p x1p a1p hpp spare spare vcm vbn vbnc vbp vbpc vdd 0 mocf
xcf1n x1n x1n a1n hpn spare spare vcm vbn vbnc vbp vbpc vdd 0 mocf

* daca1 and the n1 pair with cmfb1, as in the core
xca1p a1p 0 cap_cmim w=3.65u l=3.65u m=1
xca1n a1n 0 cap_cmim w=3.65u l=3.65u m=1
xdaca1 a1p a1n a1p a1n n1p n1n b0 b1 b2 vcm cmc1 vbn vbnc vbp vbpc vdd 0 daca
xcmfb1 n1p n1n vcm cmc1 int1 vbn vbnc vbp vbpc vdd 0 iz1 cmfb
xrz1 int1 iz1 0 rhigh w=0.5e-6 l=218e-6 m=1 b=0
xci1 iz1 0 cap_cmim w=74.3e-6 l=74.3e-6 m=1
xc1p n1p z1p cap_cmim w=57.7u l=57.7u m=1
xc1n n1n z1n cap_cmim w=57.7u l=57.7u m=1
xz1p z1p vrz 0 0 sg13_lv_nmos w=8.2u l=4u ng=1 m=1
xz1n z1n vrz 0 0 sg13_lv_nmos w=8.2u l=4u ng=1 m=1
xw1p n1p 0 cparasitic C=30f
xw1n n1n 0 cparasitic C=30f

* cf2 place: r1 from n1, the core's 50 ff on x2; the probe opens half p
xr1p1 n1p r1p 0 rhigh w=1u l=60.7u m=1 b=0
xr1p2 r1p x2p 0 rhigh w=1u l=60.7u m=1 b=0
xr1n1 n1n r1n 0 rhigh w=1u l=60.7u m=1 b=0
xr1n2 r1n x2n 0 rhigh w=1u l=60.7u m=1 b=0
xcx2p x2p 0 cap_cmim w=5.8u l=5.8u m=1
xcx2n x2n 0 cap_cmim w=5.8u l=5.8u m=1
xcf2p x2p x2ps a2p bpp l1p n1n vcm vbn vbnc vbp vbpc vdd 0 mocf_inner
xcf2n x2n x2n a2n bpn l1n n1p vcm vbn vbnc vbp vbpc vdd 0 mocf_inner
vprobe_cf2 x2p x2ps dc 0 ac 0
iprobe_cf2 0 x2p dc 0 ac 0

* daca2 and the n2 pair with cmfb2, as in the core
xca2p a2p 0 cap_cmim w=3.65u l=3.65u m=1
xca2n a2n 0 cap_cmim w=3.65u l=3.65u m=1
xdaca2 a2p a2n a2p a2n n2p n2n b0 b1 b2 vcm cmc2 vbn vbnc vbp vbpc vdd 0 daca
xcmfb2 n2p n2n vcm cmc2 int2 vbn vbnc vbp vbpc vdd 0 iz2 cmfb
xrz2 int2 iz2 0 rhigh w=0.5e-6 l=186e-6 m=1 b=0
xci2 iz2 0 cap_cmim w=113e-6 l=113e-6 m=1
xc2p n2p z2p cap_cmim w=57.7u l=57.7u m=1
xc2n n2n z2n cap_cmim w=57.7u l=57.7u m=1
xz2p z2p vrz 0 0 sg13_lv_nmos w=13u l=4u ng=1 m=1
xz2n z2n vrz 0 0 sg13_lv_nmos w=13u l=4u ng=1 m=1
xw2p n2p 0 cparasitic C=30f
xw2n n2n 0 cparasitic C=30f

* cf3 place: r2 from n2, the core's 50 ff on x3; the probe opens half p
xr2p1 n2p r2p1 0 rhigh w=1u l=60.7u m=1 b=0
xr2p2 r2p1 r2p2 0 rhigh w=1u l=60.7u m=1 b=0
xr2p3 r2p2 r2p3 0 rhigh w=1u l=60.7u m=1 b=0
xr2p4 r2p3 x3p 0 rhigh w=1u l=60.7u m=1 b=0
xr2n1 n2n r2n1 0 rhigh w=1u l=60.7u m=1 b=0
xr2n2 r2n1 r2n2 0 rhigh w=1u l=60.7u m=1 b=0
xr2n3 r2n2 r2n3 0 rhigh w=1u l=60.7u m=1 b=0
xr2n4 r2n3 x3n 0 rhigh w=1u l=60.7u m=1 b=0
xcx3p x3p 0 cap_cmim w=5.8u l=5.8u m=1
xcx3n x3n 0 cap_cmim w=5.8u l=5.8u m=1
xcf3p x3p x3ps lpp l1p n2n spare vcm vbn vbnc vbp vbpc vdd 0 mocf_inner
xcf3n x3n x3n lpn l1n n2p spare vcm vbn vbnc vbp vbpc vdd 0 mocf_inner
vprobe_cf3 x3p x3ps dc 0 ac 0
iprobe_cf3 0 x3p dc 0 ac 0

* damping and loop outputs land on an x1 of their own: a cf1 on the source's 1 meg and 1 pf whose
* outputs go to the dummy load. fed back into the driving cf1 they would close the filter's outer loops
rlp l1p half 1meg
clp l1p half 1p
rln l1n half 1meg
cln l1n half 1p
xwl1p l1p 0 cparasitic C=20f
xwl1n l1n 0 cparasitic C=20f
xl1p l1p l1p spare spare spare spare vcm vbn vbnc vbp vbpc vdd 0 mocf
xl1n l1n l1n spare spare spare spare vcm vbn vbnc vbp vbpc vdd 0 mocf

* adc stand-ins and the core's dummy load
xrhpp hpp half 0 rppd w=1u l=77.6u m=1 b=0
xrhpn hpn half 0 rppd w=1u l=77.6u m=1 b=0
xrbpp bpp half 0 rppd w=1u l=77.6u m=1 b=0
xrbpn bpn half 0 rppd w=1u l=77.6u m=1 b=0
xrlpp lpp half 0 rppd w=1u l=77.6u m=1 b=0
xrlpn lpn half 0 rppd w=1u l=77.6u m=1 b=0
xsparep spare spare vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=4
xsparen spare vbn 0 0 sg13_lv_nmos w=2u l=8u ng=1 m=4

.control
set wr_vecnames
set wr_singlescale
foreach code 0 7
  alterparam code=$code
  reset
  foreach k 2 3
    alter vprobe_cf$k acmag=1
    ac dec 20 10 1g
    let forward_v = v(x{$k}ps)
    let return_v = v(x{$k}p)
    set voltage_run = $curplot
    alter vprobe_cf$k acmag=0
    alter iprobe_cf$k acmag=1
    ac dec 20 10 1g
    let forward_v = {$voltage_run}.forward_v
    let return_v = {$voltage_run}.return_v
    let probe_i = i(vprobe_cf$k)
    wrdata stb_cf{$k}_c{$code}.data forward_v return_v probe_i
    alter iprobe_cf$k acmag=0
  end
end
echo stb_group pm_deg cf2_c0 cf2_c7 cf3_c0 cf3_c7
.endc
.end
