* mismatch: in-place gain of every element that sets the f0 ratio and Q, both halves, codes 0 and 7
.include benches/fixture.sp
.include benches/codes.sp

* the core's instances at the top level, so that .probe reaches their terminals
.include spice/denbi_core.sp
vground vss 0 0
vtie_cmfb1 cmc1 cmd1 0
vtie_cmfb2 cmc2 cmd2 0
vtie_cf1 x1s inp 0
vtie_cf2 x2s x2p 0
vtie_cf3 x3s x3p 0
vtie_daca1 a1s a1p 0
vtie_daca2 a2s a2p 0
.probe i(xcf1p,3) i(xcf1n,3) i(xdaca1,5) i(xdaca1,6) i(xdaca2,5) i(xdaca2,6)
.probe i(xcf2p,3) i(xcf2p,5) i(xcf2p,6) i(xcf2n,3) i(xcf2n,5) i(xcf2n,6)
.probe i(xcf3p,3) i(xcf3p,4) i(xcf3p,5) i(xcf3n,3) i(xcf3n,4) i(xcf3n,5)
.probe i(xr1p1,1) i(xr1p2,2) i(xr1n1,1) i(xr1n2,2) i(xr2p1,1) i(xr2p4,2) i(xr2n1,1) i(xr2n4,2)
.probe i(xc1p,1) i(xc1n,1) i(xc2p,1) i(xc2n,1)
.include benches/start_top.sp

iinp half inp dc 0 ac 0.5u
iinn half inn dc 0 ac 0.5u 180

.control
* the starting guesses follow the corner's temperature
alterparam temp_c=$temp
reset
set wr_vecnames
set wr_singlescale
foreach k 0 7
  alterparam code=$k
  reset
  ac dec 20 100 20meg
  let lp = (i(vslpp) - i(vslpn))/1u
  let bp = (i(vsbpp) - i(vsbpn))/1u
  let hp = (i(vshpp) - i(vshpn))/1u
  let cf1p = xcf1p:o1#branch
  let cf1n = xcf1n:o1#branch
  let daca1p = xdaca1:outp#branch
  let daca1n = xdaca1:outn#branch
  let daca2p = xdaca2:outp#branch
  let daca2n = xdaca2:outn#branch
  let x2p = -xr1p2:2#branch
  let x2n = -xr1n2:2#branch
  let fwd2p = xcf2p:o1#branch
  let fwd2n = xcf2n:o1#branch
  let damp2p = xcf2p:o3#branch
  let damp2n = xcf2n:o3#branch
  let ret1p = -xcf2n:o4#branch
  let ret1n = -xcf2p:o4#branch
  let r1p = xr1p1:1#branch
  let r1n = xr1n1:1#branch
  let x3p = -xr2p4:2#branch
  let x3n = -xr2n4:2#branch
  let lp3p = xcf3p:o1#branch
  let lp3n = xcf3n:o1#branch
  let loop3p = xcf3p:o2#branch
  let loop3n = xcf3n:o2#branch
  let ret2p = -xcf3n:o3#branch
  let ret2n = -xcf3p:o3#branch
  let r2p = xr2p1:1#branch
  let r2n = xr2n1:1#branch
  let c1p = xc1p:plus#branch/(v(n1p) - v(z1p))
  let c1n = xc1n:plus#branch/(v(n1n) - v(z1n))
  let c2p = xc2p:plus#branch/(v(n2p) - v(z2p))
  let c2n = xc2n:plus#branch/(v(n2n) - v(z2n))
  let v1r1p = v(n1p) - v(x2p)
  let v1r1n = v(n1n) - v(x2n)
  let v2r2p = v(n2p) - v(x3p)
  let v2r2n = v(n2n) - v(x3n)
  wrdata mismatch_code{$k}.data lp bp hp cf1p cf1n daca1p daca1n daca2p daca2n x2p x2n fwd2p fwd2n damp2p damp2n ret1p ret1n r1p r1n x3p x3n lp3p lp3n loop3p loop3n ret2p ret2n r2p r2n c1p c1n c2p c2n v1r1p v1r1n v2r2p v2r2n
end
.endc
.end
