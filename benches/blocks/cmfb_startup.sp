cmfb start-up from a 10 us supply ramp with the reference on
.include $ROOT/benches/blocks/cmfb_plant.inc

vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
xn1code0 vdd 0 loopcode0 rcm=51.4k rz=7k
xn1code7 vdd 0 loopcode7 rcm=4.29k rz=7k
xn2code0 vdd 0 loopcode0 rcm=154k rz=5k rzl=186e-6 ciw=113e-6
xn2code7 vdd 0 loopcode7 rcm=42.9k rz=5k rzl=186e-6 ciw=113e-6

.control
set loops = ( n1code0 n1code7 n2code0 n2code7 )
tran 20n 150u uic
foreach name $loops
  let cm_error = abs((v(x{$name}.np)+v(x{$name}.nn))/2-v(x{$name}.vcm))
  let points = length(cm_error)
  let cmfb_startup_error_mv = 1e3*cm_error[points-1]
  let settled = 0
  meas tran settled when cm_error=0.02 fall=last
  * counted from the end of the ramp, and a loop that ends outside 20 mV has not settled at all
  let cmfb_settle_us = 1e6*(settled-10u)
  if cmfb_settle_us lt 0
    let cmfb_settle_us = 0
  end
  if cm_error[points-1] gt 0.02
    let cmfb_settle_us = 140
  end
  echo $name
  print cmfb_settle_us cmfb_startup_error_mv
end
.endc
.end
