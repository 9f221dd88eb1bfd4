* x stands for the follower inputs that the common-mode resistances return to. a follower input
* is about 25 kohm, several times the 4.29 kohm of n1 at code 7, so x is held by a buffer of its
* own instead: about 80 ohm up to 3 khz at tt, 130 ohm at 30 khz
.subckt vcmhold vcm x vbn vdd vss
xinx mirror x tail vss sg13_lv_nmos w=16u l=8u ng=1 m=1
xinv gate vcm tail vss sg13_lv_nmos w=16u l=8u ng=1 m=1
xtail tail vbn vss vss sg13_lv_nmos w=2u l=8u ng=1 m=2
xmirror mirror mirror vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xcopy gate mirror vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
* twenty mirror devices at twenty times the mirror current, so the stage adds no systematic offset
xout x gate vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=20
xsink x vbn vss vss sg13_lv_nmos w=2u l=8u ng=1 m=20
xcc gate x cap_cmim w=36.5u l=36.5u m=1
.ends

* one state node: 5 pf over its lead device, its common-mode resistance to x, and a units and
* a removal sinks of the daca, sized as in the cell. the units sit on vbp, which gives the
* daca's 1.5 ua without its amplifier
.subckt statenode n x vcmc vbp vbpc vbnc vrz vdd vss a=1 rcml=34.68u leadw=8.2u
xcap n lead cap_cmim w=57.7u l=57.7u m=1
xlead lead vrz vss vss sg13_lv_nmos w={leadw} l=4u ng=1 m=1
xrcm n x vss rhigh w=1u l={rcml} m=1 b=0
xunit unit vbp vdd vdd sg13_lv_pmos w=1.5u l=2u ng=1 m={a}
xunitc n vbpc unit vdd sg13_lv_pmos w=8u l=0.5u ng=1 m={a}
xsink sink vcmc vss vss sg13_lv_nmos w=3u l=8u ng=1 m={a}
xsinkc n vbnc sink vss sg13_lv_nmos w=4u l=0.5u ng=1 m={a}
.ends

* the removal units that code 0 steers to vdd, still on vcmc
.subckt offsinks vcmc vbnc vdd vss
xsink sink vcmc vss vss sg13_lv_nmos w=3u l=8u ng=1 m=7
xsinkc vdd vbnc sink vss sg13_lv_nmos w=4u l=0.5u ng=1 m=7
.ends

* one loop: its own bias cell and reference, the core's vcm decoupling, the cmfb with its
* integrator (rzl and ciw as beside xcmfb1 or xcmfb2 in the core) and a state-node pair.
* the probe sits between the cmfb output (ret) and the gates of the removal sinks (fwd)
.subckt loopcode0 vdd vss rcml=34.68u leadw=8.2u rzl=218u ciw=74.3u
iref vdd iref 10u
rref vdd iref 10meg
xbias iref vcm vbn vbnc vbp vbpc vrz vdd vss bias
xcvh vdd vcm cap_cmim w=40u l=40u m=1
xcvl vcm vss cap_cmim w=40u l=40u m=1

vsupply vdd vddcmfb 0
xcmfb np nn vcm ret vi vbn vbnc vbp vbpc vddcmfb vss iz cmfb
xrz vi iz vss rhigh w=0.5u l={rzl} m=1 b=0
xci iz vss cap_cmim w={ciw} l={ciw} m=1
vprobe ret fwd dc 0 ac 0
iprobe vss ret dc 0 ac 0

xhold vcm x vbn vdd vss vcmhold
xp np x fwd vbp vbpc vbnc vrz vdd vss statenode a=1 rcml={rcml} leadw={leadw}
xn nn x fwd vbp vbpc vbnc vrz vdd vss statenode a=1 rcml={rcml} leadw={leadw}
xoffp fwd vbnc vdd vss offsinks
xoffn fwd vbnc vdd vss offsinks
.ends

.subckt loopcode7 vdd vss rcml=2.79u leadw=8.2u rzl=218u ciw=74.3u
iref vdd iref 10u
rref vdd iref 10meg
xbias iref vcm vbn vbnc vbp vbpc vrz vdd vss bias
xcvh vdd vcm cap_cmim w=40u l=40u m=1
xcvl vcm vss cap_cmim w=40u l=40u m=1

vsupply vdd vddcmfb 0
xcmfb np nn vcm ret vi vbn vbnc vbp vbpc vddcmfb vss iz cmfb
xrz vi iz vss rhigh w=0.5u l={rzl} m=1 b=0
xci iz vss cap_cmim w={ciw} l={ciw} m=1
vprobe ret fwd dc 0 ac 0
iprobe vss ret dc 0 ac 0

xhold vcm x vbn vdd vss vcmhold
xp np x fwd vbp vbpc vbnc vrz vdd vss statenode a=8 rcml={rcml} leadw={leadw}
xn nn x fwd vbp vbpc vbnc vrz vdd vss statenode a=8 rcml={rcml} leadw={leadw}
.ends
