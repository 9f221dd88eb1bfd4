* starting guesses for the operating point of denbi as xdut; without the ones on the bias
* lines and the cmfb integrators the solver can lose its way at slow_cold under mismatch
.nodeset v(iref)=0.4 v(xdut.xcore.vbn)=0.4 v(xdut.xcore.vbnc)=0.55 v(xdut.xcore.vbp)={vdd-0.6}
+ v(xdut.xcore.vbpc)={vdd-0.7} v(xdut.xcore.int1)=0.4 v(xdut.xcore.int2)=0.4
+ v(xdut.xcore.iz1)=0.4 v(xdut.xcore.iz2)=0.4 v(xdut.cmc1)=0.39 v(xdut.cmc2)=0.39
+ v(xdut.xcore.n1p)={vdd/2} v(xdut.xcore.n1n)={vdd/2} v(xdut.xcore.n2p)={vdd/2} v(xdut.xcore.n2n)={vdd/2}
* followers and dacas: the regulated inputs sit at vcm and the gate lines near vdd - 0.55 v
.nodeset v(xdut.xcore.vcm)={vdd/2} v(xdut.x2p)={vdd/2} v(xdut.xcore.x2n)={vdd/2} v(xdut.x3p)={vdd/2} v(xdut.xcore.x3n)={vdd/2}
+ v(xdut.a1p)={vdd/2} v(xdut.xcore.a1n)={vdd/2} v(xdut.a2p)={vdd/2} v(xdut.xcore.a2n)={vdd/2}
+ v(xdut.xcore.xcf1p.g)={vdd-0.55} v(xdut.xcore.xcf1n.g)={vdd-0.55} v(xdut.xcore.xcf2p.g)={vdd-0.55}
+ v(xdut.xcore.xcf2n.g)={vdd-0.55} v(xdut.xcore.xcf3p.g)={vdd-0.55} v(xdut.xcore.xcf3n.g)={vdd-0.55}
+ v(xdut.xcore.xdaca1.gp)={vdd-0.56} v(xdut.xcore.xdaca1.gn)={vdd-0.56} v(xdut.xcore.xdaca2.gp)={vdd-0.56}
+ v(xdut.xcore.xdaca2.gn)={vdd-0.56}
