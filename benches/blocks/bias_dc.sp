bias lines at the operating point
.include benches/blocks/bias_load.inc
vdd vdd 0 {vdd}
iref vdd ref 10u
rref vdd ref 10meg
vcell vdd vddcell 0
xbias ref vcm vbn vbnc vbp vbpc vrz vddcell 0 bias

xload vcm vbn vbnc vbp vbpc vrz vdd 0 filterload

* unit probes: a sink unit and a mirror unit with their cascodes, and a 1.5 uA sink, all with drains at vdd/2
vsinkunit sinkout 0 {vdd/2}
xsinkc sinkout vbnc sinkdrain 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xsink sinkdrain vbn 0 0 sg13_lv_nmos w=2u l=8u ng=1 m=1
vmirrorunit mirrorout 0 {vdd/2}
xmirrorc mirrorout vbpc mirrordrain vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1
xmirror mirrordrain vbp vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
vwideunit wideout 0 {vdd/2}
xwidec wideout vbnc widedrain 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xwide widedrain vbn 0 0 sg13_lv_nmos w=3u l=8u ng=1 m=1

.control
op
let bias_vbn_v = v(vbn)
let bias_vbnc_v = v(vbnc)
let bias_vbp_v = v(vbp)
let bias_vbpc_v = v(vbpc)
let bias_vcm_v = v(vcm)
let bias_vrz_v = v(vrz)
print bias_vbn_v bias_vbnc_v bias_vbp_v bias_vbpc_v bias_vcm_v bias_vrz_v
let bias_vcm_centre_mv = 1e3*(v(vcm)-v(vdd)/2)
let bias_sink_unit_ua = -1e6*i(vsinkunit)
let bias_mirror_unit_ua = 1e6*i(vmirrorunit)
let bias_wide_sink_ua = -1e6*i(vwideunit)
let bias_sink_drain_v = v(sinkdrain)
let bias_mirror_drain_below_vdd_v = v(vdd)-v(mirrordrain)
let bias_supply_ua = 1e6*i(vcell)
print bias_vcm_centre_mv bias_sink_unit_ua bias_mirror_unit_ua bias_wide_sink_ua
print bias_sink_drain_v bias_mirror_drain_below_vdd_v bias_supply_ua
.endc
.end
