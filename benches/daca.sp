daca: current gain at 125 khz at every code, fed by the bias cell and loaded by the n1 network
.include benches/codes.sp

* supply and the 10 ua norton reference
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
iref vdd iref 10u
rref vdd iref 10meg

xbias iref vcm vbn vbnc vbp vbpc vrz vdd 0 bias
xcvh vdd vcm cap_cmim w=40u l=40u m=1
xcvl vcm 0 cap_cmim w=40u l=40u m=1
xcmfb n1p n1n vcm cmc int vbn vbnc vbp vbpc vdd 0 iz cmfb
xrz int iz 0 rhigh w=0.5e-6 l=218e-6 m=1 b=0
xci iz 0 cap_cmim w=74.3e-6 l=74.3e-6 m=1

* 0.5 ua into each input in antiphase, through the impedance of a follower output
iinp half inp dc 0 ac 0.5u
iinn half inn dc 0 ac 0.5u 180
rinp inp half 10meg
cinp inp half 30f
rinn inn half 10meg
cinn inn half 30f
xcap inp 0 cap_cmim w=3.65u l=3.65u m=1
xcan inn 0 cap_cmim w=3.65u l=3.65u m=1

* sense pins tied to the inputs as in the filter, probes from the outputs into the state nodes
xdaca inp inn inp inn outp outn b0 b1 b2 vcm cmc vbn vbnc vbp vbpc vdd 0 daca
vprobep outp n1p 0
vproben outn n1n 0

* n1 of each half: 5 pf over the rz1 device, r1 into cf2, whose fourth output returns the r1 loss
* to the other half; its other outputs drive the dummy load of the filter
xc1p n1p z1p cap_cmim w=57.7u l=57.7u m=1
xc1n n1n z1n cap_cmim w=57.7u l=57.7u m=1
xz1p z1p vrz 0 0 sg13_lv_nmos w=8.2u l=4u ng=1 m=1
xz1n z1n vrz 0 0 sg13_lv_nmos w=8.2u l=4u ng=1 m=1
xr1p1 n1p r1p 0 rhigh w=1u l=60.7u m=1 b=0
xr1p2 r1p x2p 0 rhigh w=1u l=60.7u m=1 b=0
xr1n1 n1n r1n 0 rhigh w=1u l=60.7u m=1 b=0
xr1n2 r1n x2n 0 rhigh w=1u l=60.7u m=1 b=0
xcx2p x2p 0 cap_cmim w=5.8u l=5.8u m=1
xcx2n x2n 0 cap_cmim w=5.8u l=5.8u m=1
xw1p n1p 0 cparasitic C=30f
xw1n n1n 0 cparasitic C=30f
xcf2p x2p x2p spare spare spare n1n vcm vbn vbnc vbp vbpc vdd 0 mocf_inner
xcf2n x2n x2n spare spare spare n1p vcm vbn vbnc vbp vbpc vdd 0 mocf_inner
xsparep spare spare vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=4
xsparen spare vbn 0 0 sg13_lv_nmos w=2u l=8u ng=1 m=4

* starting guesses, as for the filter
.nodeset v(iref)=0.4 v(vbn)=0.4 v(vbnc)=0.55 v(vbp)={vdd-0.6} v(vbpc)={vdd-0.7}
+ v(int)=0.4 v(iz)=0.4 v(cmc)=0.39 v(n1p)={vdd/2} v(n1n)={vdd/2}
+ v(inp)={vdd/2} v(inn)={vdd/2}

.control
set wr_vecnames
set wr_singlescale
foreach k 0 1 2 3 4 5 6 7
  alterparam code=$k
  reset
  ac lin 1 125k 125k
  let ip = i(vprobep)
  let in = i(vproben)
  wrdata daca_code{$k}.data ip in
end
.endc
.end
