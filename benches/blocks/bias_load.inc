* gate load of the whole filter on each bias line, counted from the cell netlists (the daca
* extracted) and the core: one load per device size, with the number of gates as m. the
* removal and unit cascodes of the daca reach vbnc and vbpc through the code switches, one
* gate per unit at any code. sources and drains sit on the rail, so every load is in inversion.
* the vcm loads then draw more gate current than the filter's pairs, whose gates are only
* about 0.35 v above their sources, and pull vcm 1.4 mv low at tt and 8 mv low at fast_hot
.subckt filterload vcm vbn vbnc vbp vbpc vrz vdd vss
* vbn, 5024 um2 of nmos and 8 um2 of pmos
* sinks of the followers (104) and the cmfb tails (2), the spare-output load (4)
xvbn1 vss vbn vss vss sg13_lv_nmos w=2u l=8u ng=1 m=110
* daca amplifier tails (108) and input sinks (4)
xvbn2 vss vbn vss vss sg13_lv_nmos w=3u l=8u ng=1 m=112
* cmfb linear tails and down threshold
xvbn3 vss vbn vss vss sg13_lv_nmos w=2u l=16u ng=1 m=18
* cmfb output stage, replica side
xvbn4 vdd vbn vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=2

* vbnc, 132 um2: follower cascodes (26), cmfb (4), daca input and removal cascodes (36)
xvbnc1 vss vbnc vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=66

* vbp, 88 um2: follower tail references (24) and cmfb output tails (4), cmfb up threshold (2)
xvbp1 vdd vbp vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=28
xvbp2 vdd vbp vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=2

* vbpc, 204 um2: follower and cmfb cascodes (30), daca input and unit cascodes (36)
xvbpc1 vdd vbpc vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=30
xvbpc2 vdd vbpc vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=36

* vcm, 164 um2 of amplifier inputs: mocf (2), mocf_inner (4), daca in 4u fingers (8),
* cmfb boost (2) and linear (2) pairs
xvcm1 vss vcm vss vss sg13_lv_nmos w=40u l=0.6u ng=4 m=2
xvcm2 vss vcm vss vss sg13_lv_nmos w=30u l=0.5u ng=4 m=4
xvcm3 vss vcm vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=8
xvcm4 vss vcm vss vss sg13_lv_nmos w=4u l=1u ng=1 m=2
xvcm5 vss vcm vss vss sg13_lv_nmos w=8u l=2u ng=1 m=2
* and the core's decoupling, 2.4 pf to each rail
xcvh vdd vcm cap_cmim w=40u l=40u m=1
xcvl vcm vss cap_cmim w=40u l=40u m=1

* vrz, 170 um2: the four lead devices
xvrz1 vss vrz vss vss sg13_lv_nmos w=8.2u l=4u ng=1 m=2
xvrz2 vss vrz vss vss sg13_lv_nmos w=13u l=4u ng=1 m=2
.ends
