* a is 1 + code, rcm the common-mode resistance of the node and rz its phase-lead resistance
.subckt statenode n x vbp vbpc vdd vss a=1 rcm=51.4k rz=7k
xunit du vbp vdd vdd sg13_lv_pmos w=1.5u l=2u ng=1 m={a}
xunitc n vbpc du vdd sg13_lv_pmos w=4u l=0.5u ng=1 m={a}
xrcm n x vss rhigh w=1e-6 l={(rcm-160)/1478.3*1e-6} m=1 b=0
xcap n bottom cap_cmim w=57.74e-6 l=57.74e-6 m=1
rlead bottom vss {rz}
.ends

* the daca removal units of one half, 8 in all
.subckt removal1 n dump vcmc vbnc vss
xon don vcmc vss vss sg13_lv_nmos w=3u l=8u ng=1 m=1
xonc n vbnc don vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xoff doff vcmc vss vss sg13_lv_nmos w=3u l=8u ng=1 m=7
xoffc dump vbnc doff vss sg13_lv_nmos w=4u l=0.5u ng=1 m=7
.ends

.subckt removal8 n dump vcmc vbnc vss
xon don vcmc vss vss sg13_lv_nmos w=3u l=8u ng=1 m=8
xonc n vbnc don vss sg13_lv_nmos w=4u l=0.5u ng=1 m=8
.ends

* the bias lines carry about the gate load of the whole filter
.subckt biasload vdd vss vcm vbn vbnc vbp vbpc vrz
xbias iref vcm vbn vbnc vbp vbpc vrz vdd vss bias
iref vdd iref 10u
rref vdd iref 10meg
cbn vbn vss 50p
cbnc vbnc vss 7p
cbp vbp vss 2p
cbpc vbpc vss 1p
ccm vcm vss 2p
crz vrz vss 1p
.ends

* rzl and ciw size the integrator of the instance, as beside xcmfb1 (n1) or xcmfb2 (n2) in the core
* x stands for the current-follower inputs, held at vdd/2.
* the probe sits between the cmfb output (tout) and the gates of the removal units (tin).
.subckt loopcode0 vdd vss rcm=51.4k rz=7k rzl=218e-6 ciw=74.3e-6
xsupply vdd vss vcm vbn vbnc vbp vbpc vrz biasload
ex x vss vdd vss 0.5
vsup vdd vddcmfb dc 0
xcmfb np nn vcm tout int vbn vbnc vbp vbpc vddcmfb vss iz cmfb
xrz int iz vss rhigh w=0.5e-6 l={rzl} m=1 b=0
xci iz vss cap_cmim w={ciw} l={ciw} m=1
vprb tin tout dc 0 ac 0
iprb vss tin dc 0 ac 0
xp np x vbp vbpc vdd vss statenode a=1 rcm={rcm} rz={rz}
xn nn x vbp vbpc vdd vss statenode a=1 rcm={rcm} rz={rz}
xsinkp np x tin vbnc vss removal1
xsinkn nn x tin vbnc vss removal1
.ends

.subckt loopcode7 vdd vss rcm=4.29k rz=7k rzl=218e-6 ciw=74.3e-6
xsupply vdd vss vcm vbn vbnc vbp vbpc vrz biasload
ex x vss vdd vss 0.5
vsup vdd vddcmfb dc 0
xcmfb np nn vcm tout int vbn vbnc vbp vbpc vddcmfb vss iz cmfb
xrz int iz vss rhigh w=0.5e-6 l={rzl} m=1 b=0
xci iz vss cap_cmim w={ciw} l={ciw} m=1
vprb tin tout dc 0 ac 0
iprb vss tin dc 0 ac 0
xp np x vbp vbpc vdd vss statenode a=8 rcm={rcm} rz={rz}
xn nn x vbp vbpc vdd vss statenode a=8 rcm={rcm} rz={rz}
xsinkp np x tin vbnc vss removal8
xsinkn nn x tin vbnc vss removal8
.ends
