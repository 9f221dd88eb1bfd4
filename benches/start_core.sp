* starting guesses for the core as xdut., written by scripts/guesses.py from supply-ramp transients at tt, slow_cold and fast_hot;
* regenerate after a change to a cell or to the core
.nodeset v(xdut.a1n)={-0.0437+0.5373*vdd}
.nodeset v(xdut.a2n)={-0.0430+0.5351*vdd}
.nodeset v(xdut.n1n)={-0.0022+0.5032*vdd}
.nodeset v(xdut.n1p)={-0.0022+0.5032*vdd}
.nodeset v(xdut.n2n)={-0.0018+0.5030*vdd}
.nodeset v(xdut.n2p)={-0.0018+0.5030*vdd}
.nodeset v(xdut.r1n)={-0.0084+0.5075*vdd}
.nodeset v(xdut.r1p)={-0.0084+0.5075*vdd}
.nodeset v(xdut.r2n1)={-0.0050+0.5052*vdd}
.nodeset v(xdut.r2n2)={-0.0082+0.5074*vdd}
.nodeset v(xdut.r2n3)={-0.0114+0.5096*vdd}
.nodeset v(xdut.r2p1)={-0.0050+0.5052*vdd}
.nodeset v(xdut.r2p2)={-0.0082+0.5074*vdd}
.nodeset v(xdut.r2p3)={-0.0114+0.5096*vdd}
.nodeset v(xdut.spare)={-1.1394+1.4932*vdd}
.nodeset v(xdut.vbn)={0.8657-0.4307*vdd}
.nodeset v(xdut.vbnc)={1.4926-0.8755*vdd}
.nodeset v(xdut.vbp)={-1.1595+1.5146*vdd}
.nodeset v(xdut.vbpc)={-1.5245+1.7667*vdd}
.nodeset v(xdut.vcm)={0.0004+0.4996*vdd}
.nodeset v(xdut.vrz)={0.7801-0.1886*vdd}
.nodeset v(xdut.x2n)={-0.0146+0.5118*vdd}
.nodeset v(xdut.x3n)={-0.0146+0.5118*vdd}
.nodeset v(xdut.xbias.pd)={-0.2592+1.0529*vdd}
.nodeset v(xdut.xbias.pnd)={0.1600+0.0246*vdd}
.nodeset v(xdut.xbias.sn)={0.2778-0.0835*vdd}
.nodeset v(xdut.xbias.sp1)={-0.2754+1.0692*vdd}
.nodeset v(xdut.xbias.sp2)={-0.2619+1.0575*vdd}
.nodeset v(xdut.xbias.xcz.1)={0.7801-0.1886*vdd}
.nodeset v(xdut.xbias.xrc1.dt)={0.0000+0.0000*vdd}
.nodeset v(xdut.xbias.xrc2.dt)={0.0000+0.0000*vdd}
.nodeset v(xdut.xbias.xrf.dt)={0.0000+0.0000*vdd}
.nodeset v(xdut.xbias.xrn.dt)={0.0000+0.0000*vdd}
.nodeset v(xdut.xbias.xrp1.dt)={0.0000+0.0000*vdd}
.nodeset v(xdut.xbias.xrp2.dt)={0.0000+0.0000*vdd}
.nodeset v(xdut.xbias.zd)={-0.2476+1.0428*vdd}
.nodeset v(xdut.xbias.zg)={1.0900-0.6910*vdd}
.nodeset v(xdut.xbias.zq)={-0.2512+1.0447*vdd}
.nodeset v(xdut.xbias.zs)={-0.0426+0.0927*vdd}
.nodeset v(xdut.xc1n.1)={-0.0022+0.5032*vdd}
.nodeset v(xdut.xc1p.1)={-0.0022+0.5032*vdd}
.nodeset v(xdut.xc2n.1)={-0.0018+0.5030*vdd}
.nodeset v(xdut.xc2p.1)={-0.0018+0.5030*vdd}
.nodeset v(xdut.xcf1n.d1)={-0.9942+1.3899*vdd}
.nodeset v(xdut.xcf1n.g)={-1.1636+1.5166*vdd}
.nodeset v(xdut.xcf1n.n0)={0.1989-0.0095*vdd}
.nodeset v(xdut.xcf1n.n1)={0.1979-0.0085*vdd}
.nodeset v(xdut.xcf1n.n2)={0.1995-0.0099*vdd}
.nodeset v(xdut.xcf1n.n3)={0.1604+0.0241*vdd}
.nodeset v(xdut.xcf1n.n4)={0.1604+0.0241*vdd}
.nodeset v(xdut.xcf1n.s0)={-0.2505+1.0458*vdd}
.nodeset v(xdut.xcf1n.s1)={-0.2507+1.0459*vdd}
.nodeset v(xdut.xcf1n.s2)={-0.2504+1.0457*vdd}
.nodeset v(xdut.xcf1n.s3)={-0.2577+1.0520*vdd}
.nodeset v(xdut.xcf1n.s4)={-0.2577+1.0520*vdd}
.nodeset v(xdut.xcf1n.t)={-0.8547+0.9291*vdd}
.nodeset v(xdut.xcf1n.tb)={1.0515-0.6285*vdd}
.nodeset v(xdut.xcf1p.d1)={-0.9942+1.3899*vdd}
.nodeset v(xdut.xcf1p.g)={-1.1636+1.5166*vdd}
.nodeset v(xdut.xcf1p.n0)={0.1989-0.0095*vdd}
.nodeset v(xdut.xcf1p.n1)={0.1979-0.0085*vdd}
.nodeset v(xdut.xcf1p.n2)={0.1995-0.0099*vdd}
.nodeset v(xdut.xcf1p.n3)={0.1604+0.0241*vdd}
.nodeset v(xdut.xcf1p.n4)={0.1604+0.0241*vdd}
.nodeset v(xdut.xcf1p.s0)={-0.2505+1.0458*vdd}
.nodeset v(xdut.xcf1p.s1)={-0.2507+1.0459*vdd}
.nodeset v(xdut.xcf1p.s2)={-0.2504+1.0457*vdd}
.nodeset v(xdut.xcf1p.s3)={-0.2577+1.0520*vdd}
.nodeset v(xdut.xcf1p.s4)={-0.2577+1.0520*vdd}
.nodeset v(xdut.xcf1p.t)={-0.8547+0.9291*vdd}
.nodeset v(xdut.xcf1p.tb)={1.0515-0.6285*vdd}
.nodeset v(xdut.xcf2n.d1)={-0.9943+1.3899*vdd}
.nodeset v(xdut.xcf2n.g)={-1.1634+1.5191*vdd}
.nodeset v(xdut.xcf2n.n0)={0.1989-0.0094*vdd}
.nodeset v(xdut.xcf2n.n1)={0.1979-0.0086*vdd}
.nodeset v(xdut.xcf2n.n2)={0.1994-0.0099*vdd}
.nodeset v(xdut.xcf2n.n3)={0.1989-0.0095*vdd}
.nodeset v(xdut.xcf2n.n4)={0.1994-0.0097*vdd}
.nodeset v(xdut.xcf2n.s0)={-0.2507+1.0451*vdd}
.nodeset v(xdut.xcf2n.s1)={-0.2509+1.0453*vdd}
.nodeset v(xdut.xcf2n.s2)={-0.2507+1.0451*vdd}
.nodeset v(xdut.xcf2n.s3)={-0.2508+1.0451*vdd}
.nodeset v(xdut.xcf2n.s4)={-0.2506+1.0450*vdd}
.nodeset v(xdut.xcf2n.t)={-0.8547+0.9293*vdd}
.nodeset v(xdut.xcf2n.tb)={1.0515-0.6285*vdd}
.nodeset v(xdut.xcf2p.d1)={-0.9943+1.3899*vdd}
.nodeset v(xdut.xcf2p.g)={-1.1634+1.5191*vdd}
.nodeset v(xdut.xcf2p.n0)={0.1989-0.0094*vdd}
.nodeset v(xdut.xcf2p.n1)={0.1979-0.0086*vdd}
.nodeset v(xdut.xcf2p.n2)={0.1994-0.0099*vdd}
.nodeset v(xdut.xcf2p.n3)={0.1989-0.0095*vdd}
.nodeset v(xdut.xcf2p.n4)={0.1994-0.0097*vdd}
.nodeset v(xdut.xcf2p.s0)={-0.2507+1.0451*vdd}
.nodeset v(xdut.xcf2p.s1)={-0.2509+1.0453*vdd}
.nodeset v(xdut.xcf2p.s2)={-0.2507+1.0451*vdd}
.nodeset v(xdut.xcf2p.s3)={-0.2508+1.0451*vdd}
.nodeset v(xdut.xcf2p.s4)={-0.2506+1.0450*vdd}
.nodeset v(xdut.xcf2p.t)={-0.8547+0.9293*vdd}
.nodeset v(xdut.xcf2p.tb)={1.0515-0.6285*vdd}
.nodeset v(xdut.xcf3n.d1)={-0.9943+1.3899*vdd}
.nodeset v(xdut.xcf3n.g)={-1.1640+1.5191*vdd}
.nodeset v(xdut.xcf3n.n0)={0.1989-0.0094*vdd}
.nodeset v(xdut.xcf3n.n1)={0.1995-0.0099*vdd}
.nodeset v(xdut.xcf3n.n2)={0.1989-0.0095*vdd}
.nodeset v(xdut.xcf3n.n3)={0.1994-0.0098*vdd}
.nodeset v(xdut.xcf3n.n4)={0.1604+0.0241*vdd}
.nodeset v(xdut.xcf3n.s0)={-0.2505+1.0451*vdd}
.nodeset v(xdut.xcf3n.s1)={-0.2504+1.0450*vdd}
.nodeset v(xdut.xcf3n.s2)={-0.2505+1.0451*vdd}
.nodeset v(xdut.xcf3n.s3)={-0.2504+1.0450*vdd}
.nodeset v(xdut.xcf3n.s4)={-0.2577+1.0513*vdd}
.nodeset v(xdut.xcf3n.t)={-0.8547+0.9293*vdd}
.nodeset v(xdut.xcf3n.tb)={1.0515-0.6285*vdd}
.nodeset v(xdut.xcf3p.d1)={-0.9943+1.3899*vdd}
.nodeset v(xdut.xcf3p.g)={-1.1640+1.5191*vdd}
.nodeset v(xdut.xcf3p.n0)={0.1989-0.0094*vdd}
.nodeset v(xdut.xcf3p.n1)={0.1995-0.0099*vdd}
.nodeset v(xdut.xcf3p.n2)={0.1989-0.0095*vdd}
.nodeset v(xdut.xcf3p.n3)={0.1994-0.0098*vdd}
.nodeset v(xdut.xcf3p.n4)={0.1604+0.0241*vdd}
.nodeset v(xdut.xcf3p.s0)={-0.2505+1.0451*vdd}
.nodeset v(xdut.xcf3p.s1)={-0.2504+1.0450*vdd}
.nodeset v(xdut.xcf3p.s2)={-0.2505+1.0451*vdd}
.nodeset v(xdut.xcf3p.s3)={-0.2504+1.0450*vdd}
.nodeset v(xdut.xcf3p.s4)={-0.2577+1.0513*vdd}
.nodeset v(xdut.xcf3p.t)={-0.8547+0.9293*vdd}
.nodeset v(xdut.xcf3p.tb)={1.0515-0.6285*vdd}
.nodeset v(xdut.xcmfb1.da)={-1.2858+1.8379*vdd}
.nodeset v(xdut.xcmfb1.db)={-1.2889+1.8420*vdd}
.nodeset v(xdut.xcmfb1.mid)={-0.0026+0.5035*vdd}
.nodeset v(xdut.xcmfb1.nb)={0.9848-0.6520*vdd}
.nodeset v(xdut.xcmfb1.sc)={2.0166-0.9997*vdd}
.nodeset v(xdut.xcmfb1.sn1)={-0.0024+0.5033*vdd}
.nodeset v(xdut.xcmfb1.sn2)={-0.0025+0.5034*vdd}
.nodeset v(xdut.xcmfb1.sn3)={-0.0026+0.5034*vdd}
.nodeset v(xdut.xcmfb1.sp1)={-0.0024+0.5033*vdd}
.nodeset v(xdut.xcmfb1.sp2)={-0.0025+0.5034*vdd}
.nodeset v(xdut.xcmfb1.sp3)={-0.0026+0.5034*vdd}
.nodeset v(xdut.xcmfb1.sr)={1.7704-0.7991*vdd}
.nodeset v(xdut.xcmfb1.tail)={-1.0189+1.2065*vdd}
.nodeset v(xdut.xcmfb1.vi)={1.2230-0.7220*vdd}
.nodeset v(xdut.xcmfb1.vz)={1.2230-0.7220*vdd}
.nodeset v(xdut.xcmfb1.xci.1)={1.2230-0.7220*vdd}
.nodeset v(xdut.xcmfb1.xrc.dt)={0.0000+0.0000*vdd}
.nodeset v(xdut.xcmfb1.xrsn1.dt)={0.0000+0.0000*vdd}
.nodeset v(xdut.xcmfb1.xrsn2.dt)={0.0000+0.0000*vdd}
.nodeset v(xdut.xcmfb1.xrsn3.dt)={0.0000+0.0000*vdd}
.nodeset v(xdut.xcmfb1.xrsn4.dt)={0.0000+0.0000*vdd}
.nodeset v(xdut.xcmfb1.xrsp1.dt)={0.0000+0.0000*vdd}
.nodeset v(xdut.xcmfb1.xrsp2.dt)={0.0000+0.0000*vdd}
.nodeset v(xdut.xcmfb1.xrsp3.dt)={0.0000+0.0000*vdd}
.nodeset v(xdut.xcmfb1.xrsp4.dt)={0.0000+0.0000*vdd}
.nodeset v(xdut.xcmfb1.xrz.dt)={0.0000+0.0000*vdd}
.nodeset v(xdut.xcmfb2.da)={-1.2859+1.8381*vdd}
.nodeset v(xdut.xcmfb2.db)={-1.2887+1.8418*vdd}
.nodeset v(xdut.xcmfb2.mid)={-0.0022+0.5032*vdd}
.nodeset v(xdut.xcmfb2.nb)={0.9845-0.6518*vdd}
.nodeset v(xdut.xcmfb2.sc)={2.0662-1.0322*vdd}
.nodeset v(xdut.xcmfb2.sn1)={-0.0020+0.5031*vdd}
.nodeset v(xdut.xcmfb2.sn2)={-0.0021+0.5031*vdd}
.nodeset v(xdut.xcmfb2.sn3)={-0.0022+0.5032*vdd}
.nodeset v(xdut.xcmfb2.sp1)={-0.0020+0.5031*vdd}
.nodeset v(xdut.xcmfb2.sp2)={-0.0021+0.5031*vdd}
.nodeset v(xdut.xcmfb2.sp3)={-0.0022+0.5032*vdd}
.nodeset v(xdut.xcmfb2.sr)={1.7699-0.7978*vdd}
.nodeset v(xdut.xcmfb2.tail)={-1.0187+1.2063*vdd}
.nodeset v(xdut.xcmfb2.vi)={1.2907-0.7666*vdd}
.nodeset v(xdut.xcmfb2.vz)={1.2907-0.7666*vdd}
.nodeset v(xdut.xcmfb2.xci.1)={1.2907-0.7666*vdd}
.nodeset v(xdut.xcmfb2.xrc.dt)={0.0000+0.0000*vdd}
.nodeset v(xdut.xcmfb2.xrsn1.dt)={0.0000+0.0000*vdd}
.nodeset v(xdut.xcmfb2.xrsn2.dt)={0.0000+0.0000*vdd}
.nodeset v(xdut.xcmfb2.xrsn3.dt)={0.0000+0.0000*vdd}
.nodeset v(xdut.xcmfb2.xrsn4.dt)={0.0000+0.0000*vdd}
.nodeset v(xdut.xcmfb2.xrsp1.dt)={0.0000+0.0000*vdd}
.nodeset v(xdut.xcmfb2.xrsp2.dt)={0.0000+0.0000*vdd}
.nodeset v(xdut.xcmfb2.xrsp3.dt)={0.0000+0.0000*vdd}
.nodeset v(xdut.xcmfb2.xrsp4.dt)={0.0000+0.0000*vdd}
.nodeset v(xdut.xcmfb2.xrz.dt)={0.0000+0.0000*vdd}
.nodeset v(xdut.xcx2n.1)={-0.0146+0.5118*vdd}
.nodeset v(xdut.xcx2p.1)={-0.0146+0.5118*vdd}
.nodeset v(xdut.xcx3n.1)={-0.0146+0.5118*vdd}
.nodeset v(xdut.xcx3p.1)={-0.0146+0.5118*vdd}
.nodeset v(xdut.xdaca1.gn)={-1.1986+1.5403*vdd}
.nodeset v(xdut.xdaca1.gp)={-1.1986+1.5403*vdd}
.nodeset v(xdut.xdaca1.loadn)={-1.1047+1.4604*vdd}
.nodeset v(xdut.xdaca1.loadp)={-1.1047+1.4604*vdd}
.nodeset v(xdut.xdaca1.ninn)={0.1984-0.0209*vdd}
.nodeset v(xdut.xdaca1.ninp)={0.1984-0.0209*vdd}
.nodeset v(xdut.xdaca1.nu0n)={0.1998-0.0215*vdd}
.nodeset v(xdut.xdaca1.nu0p)={0.1998-0.0215*vdd}
.nodeset v(xdut.xdaca1.nu1n)={0.2001-0.0153*vdd}
.nodeset v(xdut.xdaca1.nu1p)={0.2001-0.0153*vdd}
.nodeset v(xdut.xdaca1.nu2n)={0.2001-0.0153*vdd}
.nodeset v(xdut.xdaca1.nu2p)={0.2001-0.0153*vdd}
.nodeset v(xdut.xdaca1.nu3n)={0.2001-0.0153*vdd}
.nodeset v(xdut.xdaca1.nu3p)={0.2001-0.0153*vdd}
.nodeset v(xdut.xdaca1.nu4n)={0.2001-0.0153*vdd}
.nodeset v(xdut.xdaca1.nu4p)={0.2001-0.0153*vdd}
.nodeset v(xdut.xdaca1.nu5n)={0.2001-0.0153*vdd}
.nodeset v(xdut.xdaca1.nu5p)={0.2001-0.0153*vdd}
.nodeset v(xdut.xdaca1.nu6n)={0.2001-0.0153*vdd}
.nodeset v(xdut.xdaca1.nu6p)={0.2001-0.0153*vdd}
.nodeset v(xdut.xdaca1.nu7n)={0.2001-0.0153*vdd}
.nodeset v(xdut.xdaca1.nu7p)={0.2001-0.0153*vdd}
.nodeset v(xdut.xdaca1.pinn)={-0.2360+1.0266*vdd}
.nodeset v(xdut.xdaca1.pinp)={-0.2360+1.0266*vdd}
.nodeset v(xdut.xdaca1.pu0n)={-0.2357+1.0264*vdd}
.nodeset v(xdut.xdaca1.pu0p)={-0.2357+1.0264*vdd}
.nodeset v(xdut.xdaca1.pu1n)={-0.2383+1.0276*vdd}
.nodeset v(xdut.xdaca1.pu1p)={-0.2383+1.0276*vdd}
.nodeset v(xdut.xdaca1.pu2n)={-0.2383+1.0276*vdd}
.nodeset v(xdut.xdaca1.pu2p)={-0.2383+1.0276*vdd}
.nodeset v(xdut.xdaca1.pu3n)={-0.2383+1.0276*vdd}
.nodeset v(xdut.xdaca1.pu3p)={-0.2383+1.0276*vdd}
.nodeset v(xdut.xdaca1.pu4n)={-0.2383+1.0276*vdd}
.nodeset v(xdut.xdaca1.pu4p)={-0.2383+1.0276*vdd}
.nodeset v(xdut.xdaca1.pu5n)={-0.2383+1.0276*vdd}
.nodeset v(xdut.xdaca1.pu5p)={-0.2383+1.0276*vdd}
.nodeset v(xdut.xdaca1.pu6n)={-0.2383+1.0276*vdd}
.nodeset v(xdut.xdaca1.pu6p)={-0.2383+1.0276*vdd}
.nodeset v(xdut.xdaca1.pu7n)={-0.2383+1.0276*vdd}
.nodeset v(xdut.xdaca1.pu7p)={-0.2383+1.0276*vdd}
.nodeset v(xdut.xdaca1.tailn)={-1.0085+1.0914*vdd}
.nodeset v(xdut.xdaca1.tailp)={-1.0085+1.0914*vdd}
.nodeset v(xdut.xdaca2.gn)={-1.1987+1.5386*vdd}
.nodeset v(xdut.xdaca2.gp)={-1.1987+1.5386*vdd}
.nodeset v(xdut.xdaca2.loadn)={-1.1035+1.4612*vdd}
.nodeset v(xdut.xdaca2.loadp)={-1.1035+1.4612*vdd}
.nodeset v(xdut.xdaca2.ninn)={0.1985-0.0210*vdd}
.nodeset v(xdut.xdaca2.ninp)={0.1985-0.0210*vdd}
.nodeset v(xdut.xdaca2.nu0n)={0.1999-0.0222*vdd}
.nodeset v(xdut.xdaca2.nu0p)={0.1999-0.0222*vdd}
.nodeset v(xdut.xdaca2.nu1n)={0.2003-0.0160*vdd}
.nodeset v(xdut.xdaca2.nu1p)={0.2003-0.0160*vdd}
.nodeset v(xdut.xdaca2.nu2n)={0.2003-0.0160*vdd}
.nodeset v(xdut.xdaca2.nu2p)={0.2003-0.0160*vdd}
.nodeset v(xdut.xdaca2.nu3n)={0.2003-0.0160*vdd}
.nodeset v(xdut.xdaca2.nu3p)={0.2003-0.0160*vdd}
.nodeset v(xdut.xdaca2.nu4n)={0.2003-0.0160*vdd}
.nodeset v(xdut.xdaca2.nu4p)={0.2003-0.0160*vdd}
.nodeset v(xdut.xdaca2.nu5n)={0.2003-0.0160*vdd}
.nodeset v(xdut.xdaca2.nu5p)={0.2003-0.0160*vdd}
.nodeset v(xdut.xdaca2.nu6n)={0.2003-0.0160*vdd}
.nodeset v(xdut.xdaca2.nu6p)={0.2003-0.0160*vdd}
.nodeset v(xdut.xdaca2.nu7n)={0.2003-0.0160*vdd}
.nodeset v(xdut.xdaca2.nu7p)={0.2003-0.0160*vdd}
.nodeset v(xdut.xdaca2.pinn)={-0.2360+1.0272*vdd}
.nodeset v(xdut.xdaca2.pinp)={-0.2360+1.0272*vdd}
.nodeset v(xdut.xdaca2.pu0n)={-0.2357+1.0270*vdd}
.nodeset v(xdut.xdaca2.pu0p)={-0.2357+1.0270*vdd}
.nodeset v(xdut.xdaca2.pu1n)={-0.2384+1.0282*vdd}
.nodeset v(xdut.xdaca2.pu1p)={-0.2384+1.0282*vdd}
.nodeset v(xdut.xdaca2.pu2n)={-0.2384+1.0282*vdd}
.nodeset v(xdut.xdaca2.pu2p)={-0.2384+1.0282*vdd}
.nodeset v(xdut.xdaca2.pu3n)={-0.2384+1.0282*vdd}
.nodeset v(xdut.xdaca2.pu3p)={-0.2384+1.0282*vdd}
.nodeset v(xdut.xdaca2.pu4n)={-0.2384+1.0282*vdd}
.nodeset v(xdut.xdaca2.pu4p)={-0.2384+1.0282*vdd}
.nodeset v(xdut.xdaca2.pu5n)={-0.2384+1.0282*vdd}
.nodeset v(xdut.xdaca2.pu5p)={-0.2384+1.0282*vdd}
.nodeset v(xdut.xdaca2.pu6n)={-0.2384+1.0282*vdd}
.nodeset v(xdut.xdaca2.pu6p)={-0.2384+1.0282*vdd}
.nodeset v(xdut.xdaca2.pu7n)={-0.2384+1.0282*vdd}
.nodeset v(xdut.xdaca2.pu7p)={-0.2384+1.0282*vdd}
.nodeset v(xdut.xdaca2.tailn)={-1.0079+1.0902*vdd}
.nodeset v(xdut.xdaca2.tailp)={-1.0079+1.0902*vdd}
.nodeset v(xdut.xr1n1.dt)={0.0000+0.0000*vdd}
.nodeset v(xdut.xr1n2.dt)={0.0000+0.0000*vdd}
.nodeset v(xdut.xr1p1.dt)={0.0000+0.0000*vdd}
.nodeset v(xdut.xr1p2.dt)={0.0000+0.0000*vdd}
.nodeset v(xdut.xr2n1.dt)={0.0000+0.0000*vdd}
.nodeset v(xdut.xr2n2.dt)={0.0000+0.0000*vdd}
.nodeset v(xdut.xr2n3.dt)={0.0000+0.0000*vdd}
.nodeset v(xdut.xr2n4.dt)={0.0000+0.0000*vdd}
.nodeset v(xdut.xr2p1.dt)={0.0000+0.0000*vdd}
.nodeset v(xdut.xr2p2.dt)={0.0000+0.0000*vdd}
.nodeset v(xdut.xr2p3.dt)={0.0000+0.0000*vdd}
.nodeset v(xdut.xr2p4.dt)={0.0000+0.0000*vdd}
.nodeset v(xdut.xy2n.dt)={0.0000+0.0000*vdd}
.nodeset v(xdut.xy2p.dt)={0.0000+0.0000*vdd}
.nodeset v(xdut.y2n)={-0.0000+0.0000*vdd}
.nodeset v(xdut.y2p)={-0.0000+0.0000*vdd}
.nodeset v(xdut.z1n)={-0.0000+0.0000*vdd}
.nodeset v(xdut.z1p)={-0.0000+0.0000*vdd}
.nodeset v(xdut.z2n)={-0.0000+0.0000*vdd}
.nodeset v(xdut.z2p)={-0.0000+0.0000*vdd}
