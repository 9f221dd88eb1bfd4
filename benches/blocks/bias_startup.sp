bias start-up from a 10 us supply ramp with the reference on
.include benches/blocks/bias_load.inc

vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
iref vdd iref 10u
rref vdd iref 10meg
vcell vdd vddcell 0
xbias iref vcm vbn vbnc vbp vbpc vrz vddcell 0 bias
xload vcm vbn vbnc vbp vbpc vrz vdd 0 filterload

.control
set wr_vecnames
set wr_singlescale

* the operating point at the full supply is the target of the ramp
op
let supply_ua = 1e6*i(vcell)
print supply_ua
foreach line vbn vbnc vbp vbpc vcm vrz
  let target_{$line}_v = v({$line})
  print target_{$line}_v
end

let ramp_end_s = 10u
print ramp_end_s
tran 20n 100u uic
wrdata bias_lines.data vbn vbnc vbp vbpc vcm vrz
.endc
.end
