* offset: low-pass differential output offset current at gains 1 and 8
.include spice/denbi.sp
.include benches/fixture.sp
.include benches/codes.sp
xdut inp inn lpp lpn bpp bpn hpp hpn b0 b1 b2 iref vdd 0 denbi
.include benches/start.sp

* no input current, the source impedance stays
iinp half inp 0
iinn half inn 0

.control
* the starting guesses follow the corner's temperature
alterparam temp_c=$temp
reset
* taken from a settled transient, since an operating point may hide a fallback
alterparam code=0
reset
tran 200n 200u
let lp = i(vslpp) - i(vslpn)
meas tran lp_gain1 avg lp from=150u to=200u
let offset_gain1_ua = lp_gain1*1e6
print offset_gain1_ua

alterparam code=7
reset
tran 200n 200u
let lp = i(vslpp) - i(vslpn)
meas tran lp_gain8 avg lp from=150u to=200u
let offset_gain8_ua = lp_gain8*1e6
print offset_gain8_ua
.endc
.end
