* stages: phase of each stage of half p in place, and the leads of the state-node networks
.include benches/fixture.sp
.include benches/codes.sp
.param code=7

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
.probe i(xcf1p,3) i(xdaca1,5) i(xcf2p,3) i(xcf2p,5) i(xdaca2,5) i(xcf3p,4)
.probe i(xr1p1,1) i(xr1p2,2) i(xr2p1,1) i(xr2p4,2)


.include benches/start_top.sp

iinp half inp dc 0 ac 0.5u
iinn half inn dc 0 ac 0.5u 180

.control
* the starting guesses follow the corner's temperature
alterparam temp_c=$temp
reset
set wr_vecnames
set wr_singlescale
ac dec 40 1k 20meg
let lp = (i(vslpp) - i(vslpn))/1u

* half p: currents arriving at each input node, stage output currents, state-node voltages
let x1 = 0.5u - xcf2p:o3#branch - xcf3p:o2#branch
let cf1 = xcf1p:o1#branch
let daca1 = xdaca1:outp#branch
let n1 = v(n1p)
let z1 = v(z1p)
let r1in = xr1p1:1#branch
let x2 = -xr1p2:2#branch
let cf2 = xcf2p:o1#branch
let daca2 = xdaca2:outp#branch
let n2 = v(n2p)
let z2 = v(z2p)
let r2in = xr2p1:1#branch
let x3 = -xr2p4:2#branch
let cf3 = xcf3p:o2#branch
let bp = (i(vsbpp) - i(vsbpn))/1u
let hp = (i(vshpp) - i(vshpn))/1u
wrdata stages.data lp bp hp x1 cf1 daca1 n1 z1 r1in x2 cf2 daca2 n2 z2 r2in x3 cf3
.endc
.end
