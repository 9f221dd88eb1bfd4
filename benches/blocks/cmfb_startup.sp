cmfb start-up from a 10 us supply ramp with the reference on
.include benches/blocks/cmfb_plant.inc

vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
xn1_c0 vdd 0 loopcode0 rcml=34.68u leadw=8.2u rzl=218u ciw=74.3u
xn1_c7 vdd 0 loopcode7 rcml=2.79u leadw=8.2u rzl=218u ciw=74.3u
xn2_c0 vdd 0 loopcode0 rcml=104.26u leadw=13u rzl=186u ciw=113u
xn2_c7 vdd 0 loopcode7 rcml=28.88u leadw=13u rzl=186u ciw=113u

.control
set loops = ( n1_c0 n1_c7 n2_c0 n2_c7 )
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
