* static code lines: pwl sources through the kit's buffers

.param code=0
.param bit0={vdd*(code-2*floor(code/2))}
.param bit1={vdd*(floor(code/2)-2*floor(code/4))}
.param bit2={vdd*floor(code/4)}
vcode0 c0 0 pwl(0 {bit0} 1 {bit0})
vcode1 c1 0 pwl(0 {bit1} 1 {bit1})
vcode2 c2 0 pwl(0 {bit2} 1 {bit2})
xbuf0 b0 c0 vdd 0 sg13g2_buf_1
xbuf1 b1 c1 vdd 0 sg13g2_buf_1
xbuf2 b2 c2 vdd 0 sg13g2_buf_1
* the code lines start the solver at their values; the switches inside the dacas follow them
.nodeset v(c0)={bit0} v(c1)={bit1} v(c2)={bit2} v(b0)={bit0} v(b1)={bit1} v(b2)={bit2}
