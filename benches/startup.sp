* startup: supply ramp with the reference on, state nodes settling to vcm
.include spice/denbi.sp
.include benches/fixture.sp
.include benches/codes.sp
.param supply_start=0
xdut inp inn lpp lpn bpp bpn hpp hpn b0 b1 b2 iref vdd 0 denbi
.include benches/start.sp

iinp half inp 0
iinn half inn 0

.control
* the starting guesses follow the corner's temperature
alterparam temp_c=$temp
reset
set wr_vecnames
set wr_singlescale
let ramp_end_s = 10u
print ramp_end_s
tran 50n 300u
let vcm = v(xdut.xcore.vcm)
let n1p = v(xdut.xcore.n1p)
let n1n = v(xdut.xcore.n1n)
let n2p = v(xdut.xcore.n2p)
let n2n = v(xdut.xcore.n2n)
wrdata startup.data vcm n1p n1n n2p n2n

* vcm is designed as half the supply
let last = length(v(vdd)) - 1
let vcm_target_v = v(vdd)[last]/2
print vcm_target_v
.endc
.end
