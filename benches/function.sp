* function: 20 khz tone through the filter, code 0 to 7 through denbi_ctrl's cells
.include spice/denbi.sp
.include benches/fixture.sp
.include build/rtl/denbi_ctrl.spice
xdut inp inn lpp lpn bpp bpn hpp hpn b0 b1 b2 iref vdd 0 denbi
* the register holds code 0 from reset, the code that the starting guesses take
.param code=0
.include benches/start.sp
xctrl clk rst_n load code0 code1 code2 b0 b1 b2 vdd 0 denbi_ctrl

iinp half inp dc 0 sin(0 0.5u 20k)
iinn half inn dc 0 sin(0 -0.5u 20k)

* control lines through the kit's buffers, 1 ns edges; reset at the start, code 7 waiting
vrstin rst_in 0 pwl(0 0 40n 0 41n {vdd})
vcodein code_in 0 {vdd}
xbrst rst_n rst_in vdd 0 sg13g2_buf_1
xbc0 code0 code_in vdd 0 sg13g2_buf_1
xbc1 code1 code_in vdd 0 sg13g2_buf_1
xbc2 code2 code_in vdd 0 sg13g2_buf_1

* 50 mhz clock only around the load at 160 us, load high across the edge at 160 us
vclkin clk_in 0 pwl(0 0 159.92u 0 159.921u {vdd} 159.93u {vdd} 159.931u 0
+ 159.94u 0 159.941u {vdd} 159.95u {vdd} 159.951u 0 159.96u 0 159.961u {vdd} 159.97u {vdd} 159.971u 0
+ 159.98u 0 159.981u {vdd} 159.99u {vdd} 159.991u 0 160u 0 160.001u {vdd} 160.01u {vdd} 160.011u 0
+ 160.02u 0 160.021u {vdd} 160.03u {vdd} 160.031u 0 160.04u 0 160.041u {vdd} 160.05u {vdd} 160.051u 0
+ 160.06u 0 160.061u {vdd} 160.07u {vdd} 160.071u 0 160.08u 0 160.081u {vdd} 160.09u {vdd} 160.091u 0)
vloadin load_in 0 pwl(0 0 159.99u 0 159.991u {vdd} 160.01u {vdd} 160.011u 0)
xbclk clk clk_in vdd 0 sg13g2_buf_1
xbload load load_in vdd 0 sg13g2_buf_1

.control
set wr_vecnames
set wr_singlescale
let tone_hz = 20k
let before_from_s = 50u
let before_to_s = 150u
let after_from_s = 200u
let after_to_s = 300u
print tone_hz before_from_s before_to_s after_from_s after_to_s
tran 100n 302u
let iin = 1u*sin(2*pi*20k*time)
let lp = i(vslpp) - i(vslpn)
let code_out = (v(b0) + 2*v(b1) + 4*v(b2))/v(vdd)
wrdata function.data iin lp
meas tran code_before find code_out at=150u
meas tran code_after find code_out at=200u
.endc
.end
