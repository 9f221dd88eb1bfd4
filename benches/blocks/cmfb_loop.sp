cmfb loop gain at codes 0 and 7
.include $ROOT/benches/blocks/cmfb_plant.inc

vdd vdd 0 {vdd}
* n1 sees 180 k/(2 + a + a^2/2) and n2 sees 360 k/(2 + a^2/(2 + a)) in common mode
xn1code0 vdd 0 loopcode0 rcm=51.4k rz=7k
xn1code7 vdd 0 loopcode7 rcm=4.29k rz=7k
xn2code0 vdd 0 loopcode0 rcm=154k rz=5k rzl=186e-6 ciw=113e-6
xn2code7 vdd 0 loopcode7 rcm=42.9k rz=5k rzl=186e-6 ciw=113e-6

.control
set loops = ( n1code0 n1code7 n2code0 n2code7 )
op
foreach name $loops
  let cmfb_offset_mv = 1e3*((v(x{$name}.np)+v(x{$name}.nn))/2-v(x{$name}.vcm))
  let cmfb_supply_ua = 1e6*i(v.x{$name}.vsup)
  let cmfb_vcmc_v = v(x{$name}.tout)
  let cmfb_vcmc_above_vbn_mv = 1e3*(v(x{$name}.tout)-v(x{$name}.vbn))
  echo $name
  print cmfb_offset_mv cmfb_supply_ua cmfb_vcmc_v cmfb_vcmc_above_vbn_mv
end
.endc

.include $ROOT/benches/blocks/cmfb_margin.inc

.control
foreach name $loops
  let found = margin_ok_{$name}
  if found eq 0
    echo "error: the loop gain of $name has no unity-gain crossing"
  end
end
if margin_failed gt 0
  quit 1
end
foreach name $loops
  let cmfb_dc_gain_db = margin_dc_{$name}
  let cmfb_pm_deg = margin_pm_{$name}
  echo $name
  print cmfb_dc_gain_db cmfb_pm_deg
end

* the sense string alone, from the mean of the state nodes to its midpoint
let sense_db = db({$voltage_run}.v(xn2code0.xcmfb.mid)/(({$voltage_run}.v(xn2code0.np)+{$voltage_run}.v(xn2code0.nn))/2))
let sense_pole = -1
meas ac sense_pole when sense_db=-3 fall=1
let cmfb_sense_pole_khz = sense_pole/1e3
print cmfb_sense_pole_khz
let cmfb_fc_khz = margin_fc_n1code0/1e3
print cmfb_fc_khz
let cmfb_fc_khz = margin_fc_n2code0/1e3
print cmfb_fc_khz
let cmfb_fc_code7_khz = margin_fc_n1code7/1e3
print cmfb_fc_code7_khz
let cmfb_fc_code7_khz = margin_fc_n2code7/1e3
print cmfb_fc_code7_khz
.endc
.end
