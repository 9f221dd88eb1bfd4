* ac: low-pass, band-pass and high-pass responses at every code
.include spice/denbi.sp
.include benches/fixture.sp
.include benches/codes.sp
xdut inp inn lpp lpn bpp bpn hpp hpn b0 b1 b2 iref vdd 0 denbi
.include benches/start.sp

iinp half inp dc 0 ac 0.5u
iinn half inn dc 0 ac 0.5u 180

.control
* the starting guesses follow the corner's temperature
alterparam temp_c=$temp
reset
set wr_vecnames
set wr_singlescale

* state-node levels at code 0, for the swing and headroom figures
op
let dc_vcm = v(xdut.xcore.vcm)
let dc_n1p = v(xdut.xcore.n1p)
let dc_n1n = v(xdut.xcore.n1n)
let dc_n2p = v(xdut.xcore.n2p)
let dc_n2n = v(xdut.xcore.n2n)
wrdata op.data dc_vcm dc_n1p dc_n1n dc_n2p dc_n2n

foreach k 0 1 2 3 4 5 6 7
  alterparam code=$k
  reset
  ac dec 40 100 20meg
  let lp = (i(vslpp) - i(vslpn))/1u
  let bp = (i(vsbpp) - i(vsbpn))/1u
  let hp = (i(vshpp) - i(vshpn))/1u
  let n1 = v(xdut.xcore.n1p)
  let n2 = v(xdut.xcore.n2p)
  wrdata ac_code{$k}.data lp bp hp n1 n2
end
.endc
.end
