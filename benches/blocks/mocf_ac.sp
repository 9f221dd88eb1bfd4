* mocf and mocf_inner block bench: regulating-loop margin and current response in their filter places
.csparam supply={vdd}

* bench bias from unit diodes
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vhalf half 0 {vdd/2}
ibn vdd vbn 1u
xbn vbn vbn 0 0 sg13_lv_nmos w=2u l=8u
ibp vbp 0 1u
xbp vbp vbp vdd vdd sg13_lv_pmos w=1u l=2u
bbnc vbnc 0 v=v(vbn)+0.1
bbpc vbpc 0 v=v(vbp)-0.05

* cf1 place: the source's 1 pf and 1 meg on x
iin1 half x1 dc 0 ac 0
rin1 x1 half 1meg
cin1 x1 half 1p
vprobe1 x1 s1 dc 0 ac 0
iprobe1 0 x1 dc 0 ac 0
xcf1 x1 s1 a1 a2 a3 a4 vcm vbn vbnc vbp vbpc vdd 0 mocf
va1 a1 half 0
va2 a2 half 0
ra3 a3 half 1meg
ra4 a4 half 1meg

* x2 place: r1 from a state node held at vdd/2, and the 50 ff that the core adds
iin2 half x2 dc 0 ac 0
xr2a x2 r2m 0 rhigh w=1u l=60.7u m=1 b=0
xr2b r2m half 0 rhigh w=1u l=60.7u m=1 b=0
xc2 x2 0 cap_cmim w=5.8u l=5.8u m=1
vprobe2 x2 s2 dc 0 ac 0
iprobe2 0 x2 dc 0 ac 0
xcf2 x2 s2 b1 b2 b3 b4 vcm vbn vbnc vbp vbpc vdd 0 mocf_inner
vb1 b1 half 0
vb2 b2 half 0
vb3 b3 half 0
vb4 b4 half 0

.nodeset v(x1)={vdd/2} v(x2)={vdd/2} v(xcf1.g)={vdd-0.55} v(xcf2.g)={vdd-0.55}
.control
op
let mocf_x_offset_mv = 1000*(v(x1)-v(vcm))
let mocf_inner_x_offset_mv = 1000*(v(x2)-v(vcm))
let mocf_class_a_na = 1e9*@n.xcf1.xmin.nsg13_lv_pmos[ids]
let mocf_inner_class_a_na = 1e9*@n.xcf2.xmin.nsg13_lv_pmos[ids]
print mocf_x_offset_mv mocf_inner_x_offset_mv mocf_class_a_na mocf_inner_class_a_na

* loop gain by tian's method, both places at once since they share no signal node; x1 is mocf, x2 mocf_inner
alter vprobe1 acmag=1
alter vprobe2 acmag=1
ac dec 40 10k 1g
set voltage_run = $curplot
alter vprobe1 acmag=0
alter vprobe2 acmag=0
alter iprobe1 acmag=1
alter iprobe2 acmag=1
ac dec 40 10k 1g
foreach k 1 2
  let tv = -{$voltage_run}.v(x$k) / {$voltage_run}.v(s$k)
  let ti = (1 - i(vprobe$k)) / i(vprobe$k)
  let loop = (tv*ti - 1) / (tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac fc when loop_db=0 fall=1
  meas ac phase_at_fc find loop_deg when loop_db=0 fall=1
  let fc_mhz = fc/1e6
  let pm = 180 + phase_at_fc
  echo "x$k loop: crossing $&fc_mhz MHz, margin $&pm deg"
end
alter iprobe1 acmag=0
alter iprobe2 acmag=0

* current response from x to the first output
alter iin1 acmag=1
alter iin2 acmag=1
ac dec 40 10k 1g
let h1 = -i(va1)
let h2 = -i(vb1)
foreach k 1 2
  let ph = 180/pi*(cph(h$k) - cph(h$k)[0])
  let hdb = db(h$k) - db(h$k)[0]
  meas ac lag_919k find ph at=919.5k
  meas ac lag_1m45 find ph at=1.454meg
  meas ac peak max hdb
  meas ac bw when hdb=-3 fall=1
  let bw_mhz = bw/1e6
  echo "x$k response: phase $&lag_919k deg at 919.5 kHz, $&lag_1m45 deg at 1.454 MHz, peak $&peak dB, bandwidth $&bw_mhz MHz"
end
.endc
.end
