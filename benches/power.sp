* power: supply power at gain 8 from a transient, and each block's share
.include benches/fixture.sp
.include benches/codes.sp
.param code=7

* the core's instances at the top level, so that .probe reaches their supply pins
.include spice/denbi_core.sp
vground vss 0 0
vtie_cmfb1 cmc1 cmd1 0
vtie_cmfb2 cmc2 cmd2 0
vtie_cf1 x1s inp 0
vtie_cf2 x2s x2p 0
vtie_cf3 x3s x3p 0
vtie_daca1 a1s a1p 0
vtie_daca2 a2s a2p 0
.probe i(xbias,8) i(xcf1p,12) i(xcf1n,12) i(xcf2p,12) i(xcf2n,12) i(xcf3p,12) i(xcf3n,12)
.probe i(xdaca1,16) i(xdaca2,16) i(xcmfb1,10) i(xcmfb2,10) i(xsparep,3)
.include benches/start_top.sp

iinp half inp 0
iinn half inn 0

.control
* the starting guesses follow the corner's temperature
alterparam temp_c=$temp
reset
tran 100n 60u
let supply_power = -i(vdd)*v(vdd)
meas tran power_avg avg supply_power from=40u to=60u
let power_mw = power_avg*1e3
print power_mw

* block shares, in uW at the supply
let block_cf1 = (xcf1p:vdd#branch + xcf1n:vdd#branch)*v(vdd)
let block_cf23 = (xcf2p:vdd#branch + xcf2n:vdd#branch + xcf3p:vdd#branch + xcf3n:vdd#branch)*v(vdd)
let block_daca = (xdaca1:vdd#branch + xdaca2:vdd#branch)*v(vdd)
let block_cmfb = (xcmfb1:vdd#branch + xcmfb2:vdd#branch)*v(vdd)
let block_bias = xbias:vdd#branch*v(vdd)
let block_spare = xsparep:s#branch*v(vdd)
meas tran cf1_avg avg block_cf1 from=40u to=60u
meas tran cf23_avg avg block_cf23 from=40u to=60u
meas tran daca_avg avg block_daca from=40u to=60u
meas tran cmfb_avg avg block_cmfb from=40u to=60u
meas tran bias_avg avg block_bias from=40u to=60u
meas tran spare_avg avg block_spare from=40u to=60u
let power_cf1_uw = cf1_avg*1e6
let power_cf23_uw = cf23_avg*1e6
let power_daca_uw = daca_avg*1e6
let power_cmfb_uw = cmfb_avg*1e6
let power_bias_uw = bias_avg*1e6
let power_spare_uw = spare_avg*1e6
print power_cf1_uw power_cf23_uw power_daca_uw power_cmfb_uw power_bias_uw power_spare_uw
.endc
.end
