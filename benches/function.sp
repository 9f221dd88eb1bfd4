* function: 250 khz tone through the filter, code 0 to 7 through denbi_ctrl's cells
.include spice/denbi.sp
.include benches/fixture.sp
xdut inp inn lpp lpn bpp bpn hpp hpn b0 b1 b2 iref vdd 0 denbi

* code 0 is about 15 db down at the tone, code 7 still in its pass band
.param tone=250k
.csparam tone={tone}
iinp half inp dc 0 ac 0.5u sin(0 0.5u {tone})
iinn half inn dc 0 ac 0.5u 180 sin(0 -0.5u {tone})

* the tran runs with the register. the register's state cannot be set in an operating
* point, so the references reload the deck with static code lines on the same instance
.param reference=0
.if (reference == 0)
.include build/rtl/denbi_ctrl.spice
* the register holds code 0 from reset, the code that the starting guesses take
.param code=0
xctrl clk rst_n load code0 code1 code2 b0 b1 b2 vdd 0 denbi_ctrl

* control lines through the kit's buffers, 1 ns edges; reset at the start, code 7 waiting
vrstin rst_in 0 pwl(0 0 40n 0 41n {vdd})
vcodein code_in 0 {vdd}
xbrst rst_n rst_in vdd 0 sg13g2_buf_1
xbc0 code0 code_in vdd 0 sg13g2_buf_1
xbc1 code1 code_in vdd 0 sg13g2_buf_1
xbc2 code2 code_in vdd 0 sg13g2_buf_1

* 50 mhz clock only around the load at 44 us, load high across the edge at 44 us
vclkin clk_in 0 pwl(0 0 43.92u 0 43.921u {vdd} 43.93u {vdd} 43.931u 0
+ 43.94u 0 43.941u {vdd} 43.95u {vdd} 43.951u 0 43.96u 0 43.961u {vdd} 43.97u {vdd} 43.971u 0
+ 43.98u 0 43.981u {vdd} 43.99u {vdd} 43.991u 0 44u 0 44.001u {vdd} 44.01u {vdd} 44.011u 0
+ 44.02u 0 44.021u {vdd} 44.03u {vdd} 44.031u 0 44.04u 0 44.041u {vdd} 44.05u {vdd} 44.051u 0
+ 44.06u 0 44.061u {vdd} 44.07u {vdd} 44.071u 0 44.08u 0 44.081u {vdd} 44.09u {vdd} 44.091u 0)
vloadin load_in 0 pwl(0 0 43.99u 0 43.991u {vdd} 44.01u {vdd} 44.011u 0)
xbclk clk clk_in vdd 0 sg13g2_buf_1
xbload load load_in vdd 0 sg13g2_buf_1
.else
.include benches/codes.sp
.endif
.include benches/start.sp

.control
* the starting guesses follow the corner's temperature
alterparam temp_c=$temp
reset
set wr_vecnames
set wr_singlescale
let tone_hz = tone
let before_from_s = 20u
let before_to_s = 40u
let after_from_s = 84u
let after_to_s = 104u
print tone_hz before_from_s before_to_s after_from_s after_to_s

* code 0 from reset, then code 7 from the load at 44 us. the gain step kicks the state
* nodes' common mode by about 7 mv, so the after window waits 40 us for the cmfb loops
save i(vslpp) i(vslpn) v(vdd) v(b0) v(b1) v(b2)
+ v(xdut.xcore.xdaca1.b0n) v(xdut.xcore.xdaca1.b1n) v(xdut.xcore.xdaca1.b2n)
+ v(xdut.xcore.xdaca2.b0n) v(xdut.xcore.xdaca2.b1n) v(xdut.xcore.xdaca2.b2n)
* the step sets the tran's error at code 0: 0.03, 0.05 and 0.11 db under the ac at 25, 50 and 80 ns
tran 50n 105u
let iin = 1u*sin(2*pi*tone*time)
let lp = i(vslpp) - i(vslpn)

* the code as the register drives it and as each daca's own bit inverters see it
let code_register = (v(b0) + 2*v(b1) + 4*v(b2))/v(vdd)
let code_daca1 = 7 - (v(xdut.xcore.xdaca1.b0n) + 2*v(xdut.xcore.xdaca1.b1n) + 4*v(xdut.xcore.xdaca1.b2n))/v(vdd)
let code_daca2 = 7 - (v(xdut.xcore.xdaca2.b0n) + 2*v(xdut.xcore.xdaca2.b1n) + 4*v(xdut.xcore.xdaca2.b2n))/v(vdd)
wrdata function.data iin lp code_register code_daca1 code_daca2

* references: the ac of the same instance at each code, on static code lines
alterparam reference=1
reset
ac lin 1 $&tone $&tone
let lp = (i(vslpp) - i(vslpn))/1u
wrdata reference_code0.data lp
alterparam code=7
reset
ac lin 1 $&tone $&tone
let lp = (i(vslpp) - i(vslpn))/1u
wrdata reference_code7.data lp
.endc
.end
