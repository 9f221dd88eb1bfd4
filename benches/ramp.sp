* ramp: every node after a supply ramp, the source of the benches' starting guesses
.include spice/denbi.sp
.include benches/fixture.sp
.include benches/codes.sp
.param supply_start=0
xdut inp inn lpp lpn bpp bpn hpp hpn b0 b1 b2 iref vdd 0 denbi

iinp half inp 0
iinn half inn 0

.control
set filetype=ascii
tran 50n 400u 399u
write ramp_end.raw
.endc
.end
