* starting guesses for the core as the top level, written by scripts/guesses.py from supply-ramp transients at tt, slow_cold and fast_hot;
* regenerate after a change to a cell or to the core
.nodeset v(spare)={-1.1544+1.5015*vdd}
.nodeset v(vbn)={0.8668-0.4329*vdd}
.nodeset v(vbnc)={1.4947-0.8798*vdd}
.nodeset v(vbp)={-1.1607+1.5170*vdd}
.nodeset v(vbpc)={-1.5264+1.7717*vdd}
.nodeset v(vcm)={0.0003+0.4999*vdd}
.nodeset v(vrz)={0.7858-0.1957*vdd}
.nodeset v(x2n)={-0.0374+0.5329*vdd}
.nodeset v(x3n)={-0.0340+0.5340*vdd}
.nodeset v(xbias.pd)={-0.2603+1.0561*vdd}
.nodeset v(xbias.pnd)={0.1613+0.0218*vdd}
.nodeset v(xbias.sn)={0.2792-0.0865*vdd}
.nodeset v(xbias.sp1)={-0.2766+1.0726*vdd}
.nodeset v(xbias.sp2)={-0.2631+1.0609*vdd}
.nodeset v(xbias.xcz.1)={0.7858-0.1957*vdd}
.nodeset v(xbias.xrc1.dt)={0.0000+0.0000*vdd}
.nodeset v(xbias.xrc2.dt)={0.0000+0.0000*vdd}
.nodeset v(xbias.xrf.dt)={0.0000+0.0000*vdd}
.nodeset v(xbias.xrn.dt)={0.0000+0.0000*vdd}
.nodeset v(xbias.xrp1.dt)={0.0000+0.0000*vdd}
.nodeset v(xbias.xrp2.dt)={0.0000+0.0000*vdd}
.nodeset v(xbias.zd)={-0.2487+1.0460*vdd}
.nodeset v(xbias.zg)={1.0906-0.6922*vdd}
.nodeset v(xbias.zq)={-0.2523+1.0480*vdd}
.nodeset v(xbias.zs)={-0.0425+0.0924*vdd}
.nodeset v(xcf1n.d1)={-0.9806+1.3640*vdd}
.nodeset v(xcf1n.n0)={0.1998-0.0118*vdd}
.nodeset v(xcf1n.n0b)={-0.0282+0.0605*vdd}
.nodeset v(xcf1n.n1)={0.1989-0.0105*vdd}
.nodeset v(xcf1n.n1b)={-0.0283+0.0606*vdd}
.nodeset v(xcf1n.n2)={0.2005-0.0125*vdd}
.nodeset v(xcf1n.n2b)={-0.0281+0.0604*vdd}
.nodeset v(xcf1n.s0)={-0.2413+1.0416*vdd}
.nodeset v(xcf1n.s1)={-0.2412+1.0417*vdd}
.nodeset v(xcf1n.s2)={-0.2412+1.0415*vdd}
.nodeset v(xcf1n.t)={-0.9377+1.0071*vdd}
.nodeset v(xcf1n.tb)={1.0521-0.6298*vdd}
.nodeset v(xcf1p.d1)={-0.9806+1.3640*vdd}
.nodeset v(xcf1p.n0)={0.1998-0.0118*vdd}
.nodeset v(xcf1p.n0b)={-0.0282+0.0605*vdd}
.nodeset v(xcf1p.n1)={0.1989-0.0105*vdd}
.nodeset v(xcf1p.n1b)={-0.0283+0.0606*vdd}
.nodeset v(xcf1p.n2)={0.2005-0.0125*vdd}
.nodeset v(xcf1p.n2b)={-0.0281+0.0604*vdd}
.nodeset v(xcf1p.s0)={-0.2413+1.0416*vdd}
.nodeset v(xcf1p.s1)={-0.2412+1.0417*vdd}
.nodeset v(xcf1p.s2)={-0.2412+1.0415*vdd}
.nodeset v(xcf1p.t)={-0.9377+1.0071*vdd}
.nodeset v(xcf1p.tb)={1.0521-0.6298*vdd}
.nodeset v(xcf2n.d1)={-0.8563+1.1793*vdd}
.nodeset v(xcf2n.g)={-1.1576+1.5084*vdd}
.nodeset v(xcf2n.n0)={0.1990-0.0112*vdd}
.nodeset v(xcf2n.n0b)={-0.0282+0.0605*vdd}
.nodeset v(xcf2n.n1)={0.1978-0.0096*vdd}
.nodeset v(xcf2n.n1b)={-0.0283+0.0607*vdd}
.nodeset v(xcf2n.n2)={0.2003-0.0123*vdd}
.nodeset v(xcf2n.n2b)={-0.0281+0.0604*vdd}
.nodeset v(xcf2n.n3)={0.1998-0.0118*vdd}
.nodeset v(xcf2n.n3b)={-0.0282+0.0605*vdd}
.nodeset v(xcf2n.n4)={0.1994-0.0118*vdd}
.nodeset v(xcf2n.n4b)={-0.0282+0.0605*vdd}
.nodeset v(xcf2n.s0)={-0.2541+1.0524*vdd}
.nodeset v(xcf2n.s1)={-0.2541+1.0526*vdd}
.nodeset v(xcf2n.s2)={-0.2539+1.0523*vdd}
.nodeset v(xcf2n.s3)={-0.2539+1.0523*vdd}
.nodeset v(xcf2n.s4)={-0.2540+1.0523*vdd}
.nodeset v(xcf2n.t)={-0.9951+1.0584*vdd}
.nodeset v(xcf2n.tb)={1.0521-0.6298*vdd}
.nodeset v(xcf2p.d1)={-0.8563+1.1793*vdd}
.nodeset v(xcf2p.g)={-1.1576+1.5084*vdd}
.nodeset v(xcf2p.n0)={0.1990-0.0112*vdd}
.nodeset v(xcf2p.n0b)={-0.0282+0.0605*vdd}
.nodeset v(xcf2p.n1)={0.1978-0.0096*vdd}
.nodeset v(xcf2p.n1b)={-0.0283+0.0607*vdd}
.nodeset v(xcf2p.n2)={0.2003-0.0123*vdd}
.nodeset v(xcf2p.n2b)={-0.0281+0.0604*vdd}
.nodeset v(xcf2p.n3)={0.1998-0.0118*vdd}
.nodeset v(xcf2p.n3b)={-0.0282+0.0605*vdd}
.nodeset v(xcf2p.n4)={0.1994-0.0118*vdd}
.nodeset v(xcf2p.n4b)={-0.0282+0.0605*vdd}
.nodeset v(xcf2p.s0)={-0.2541+1.0524*vdd}
.nodeset v(xcf2p.s1)={-0.2541+1.0526*vdd}
.nodeset v(xcf2p.s2)={-0.2539+1.0523*vdd}
.nodeset v(xcf2p.s3)={-0.2539+1.0523*vdd}
.nodeset v(xcf2p.s4)={-0.2540+1.0523*vdd}
.nodeset v(xcf2p.t)={-0.9951+1.0584*vdd}
.nodeset v(xcf2p.tb)={1.0521-0.6298*vdd}
.nodeset v(xcf3n.d1)={-0.8598+1.1781*vdd}
.nodeset v(xcf3n.n0)={0.1991-0.0111*vdd}
.nodeset v(xcf3n.n0b)={-0.0282+0.0605*vdd}
.nodeset v(xcf3n.n1)={0.2002-0.0123*vdd}
.nodeset v(xcf3n.n1b)={-0.0281+0.0604*vdd}
.nodeset v(xcf3n.n2)={0.1998-0.0118*vdd}
.nodeset v(xcf3n.n2b)={-0.0282+0.0605*vdd}
.nodeset v(xcf3n.n3)={0.2013-0.0118*vdd}
.nodeset v(xcf3n.n3b)={-0.0281+0.0605*vdd}
.nodeset v(xcf3n.n4)={0.1609+0.0218*vdd}
.nodeset v(xcf3n.n4b)={-0.0299+0.0620*vdd}
.nodeset v(xcf3n.t)={-0.9933+1.0590*vdd}
.nodeset v(xcf3n.tb)={1.0521-0.6298*vdd}
.nodeset v(xcf3p.d1)={-0.8598+1.1781*vdd}
.nodeset v(xcf3p.n0)={0.1991-0.0111*vdd}
.nodeset v(xcf3p.n0b)={-0.0282+0.0605*vdd}
.nodeset v(xcf3p.n1)={0.2002-0.0123*vdd}
.nodeset v(xcf3p.n1b)={-0.0281+0.0604*vdd}
.nodeset v(xcf3p.n2)={0.1998-0.0118*vdd}
.nodeset v(xcf3p.n2b)={-0.0282+0.0605*vdd}
.nodeset v(xcf3p.n3)={0.2013-0.0118*vdd}
.nodeset v(xcf3p.n3b)={-0.0281+0.0605*vdd}
.nodeset v(xcf3p.n4)={0.1609+0.0218*vdd}
.nodeset v(xcf3p.n4b)={-0.0299+0.0620*vdd}
.nodeset v(xcf3p.t)={-0.9933+1.0590*vdd}
.nodeset v(xcf3p.tb)={1.0521-0.6298*vdd}
.nodeset v(xcmfb1.bt)={-1.0580+1.1761*vdd}
.nodeset v(xcmfb1.da)={-1.2023+1.5948*vdd}
.nodeset v(xcmfb1.db)={-1.2084+1.5992*vdd}
.nodeset v(xcmfb1.do)={-0.0203+0.0380*vdd}
.nodeset v(xcmfb1.nb)={0.8678-0.4736*vdd}
.nodeset v(xcmfb1.nbs)={0.2511-0.0409*vdd}
.nodeset v(xcmfb1.pb)={-0.2174+0.9875*vdd}
.nodeset v(xcmfb1.po)={-0.2181+0.9879*vdd}
.nodeset v(xcmfb1.sb)={-0.9892+1.1425*vdd}
.nodeset v(xcmfb1.xrc.dt)={0.0000+0.0000*vdd}
.nodeset v(xcmfb1.xrd.dt)={0.0000+0.0000*vdd}
.nodeset v(xcmfb1.xrsn1.dt)={0.0000+0.0000*vdd}
.nodeset v(xcmfb1.xrsn2.dt)={0.0000+0.0000*vdd}
.nodeset v(xcmfb1.xrsn3.dt)={0.0000+0.0000*vdd}
.nodeset v(xcmfb1.xrsn4.dt)={0.0000+0.0000*vdd}
.nodeset v(xcmfb1.xrsp1.dt)={0.0000+0.0000*vdd}
.nodeset v(xcmfb1.xrsp2.dt)={0.0000+0.0000*vdd}
.nodeset v(xcmfb1.xrsp3.dt)={0.0000+0.0000*vdd}
.nodeset v(xcmfb1.xrsp4.dt)={0.0000+0.0000*vdd}
.nodeset v(xcmfb2.bb)={-1.1627+1.5701*vdd}
.nodeset v(xcmfb2.bt)={-1.0556+1.1752*vdd}
.nodeset v(xcmfb2.da)={-1.2030+1.5950*vdd}
.nodeset v(xcmfb2.db)={-1.2079+1.5990*vdd}
.nodeset v(xcmfb2.do)={-0.0226+0.0373*vdd}
.nodeset v(xcmfb2.mid)={-0.0188+0.5144*vdd}
.nodeset v(xcmfb2.nb)={0.8676-0.4735*vdd}
.nodeset v(xcmfb2.nbs)={0.2512-0.0409*vdd}
.nodeset v(xcmfb2.pb)={-0.2176+0.9875*vdd}
.nodeset v(xcmfb2.po)={-0.2174+0.9875*vdd}
.nodeset v(xcmfb2.sa)={-1.0037+1.1535*vdd}
.nodeset v(xcmfb2.sb)={-0.9890+1.1424*vdd}
.nodeset v(xcmfb2.sn3)={-0.0160+0.5144*vdd}
.nodeset v(xcmfb2.sp3)={-0.0160+0.5144*vdd}
.nodeset v(xcmfb2.xrc.dt)={0.0000+0.0000*vdd}
.nodeset v(xcmfb2.xrd.dt)={0.0000+0.0000*vdd}
.nodeset v(xcmfb2.xrsn1.dt)={0.0000+0.0000*vdd}
.nodeset v(xcmfb2.xrsn2.dt)={0.0000+0.0000*vdd}
.nodeset v(xcmfb2.xrsn3.dt)={0.0000+0.0000*vdd}
.nodeset v(xcmfb2.xrsn4.dt)={0.0000+0.0000*vdd}
.nodeset v(xcmfb2.xrsp1.dt)={0.0000+0.0000*vdd}
.nodeset v(xcmfb2.xrsp2.dt)={0.0000+0.0000*vdd}
.nodeset v(xcmfb2.xrsp3.dt)={0.0000+0.0000*vdd}
.nodeset v(xcmfb2.xrsp4.dt)={0.0000+0.0000*vdd}
.nodeset v(xcvh.1)={0.0000+1.0000*vdd}
.nodeset v(xcvl.1)={0.0003+0.4999*vdd}
.nodeset v(xcx2n.1)={-0.0374+0.5329*vdd}
.nodeset v(xcx2p.1)={-0.0374+0.5329*vdd}
.nodeset v(xcx3n.1)={-0.0340+0.5340*vdd}
.nodeset v(xcx3p.1)={-0.0340+0.5340*vdd}
.nodeset v(xr1n1.dt)={0.0000+0.0000*vdd}
.nodeset v(xr1n2.dt)={0.0000+0.0000*vdd}
.nodeset v(xr1p1.dt)={0.0000+0.0000*vdd}
.nodeset v(xr1p2.dt)={0.0000+0.0000*vdd}
.nodeset v(xr2n1.dt)={0.0000+0.0000*vdd}
.nodeset v(xr2n2.dt)={0.0000+0.0000*vdd}
.nodeset v(xr2n3.dt)={0.0000+0.0000*vdd}
.nodeset v(xr2n4.dt)={0.0000+0.0000*vdd}
.nodeset v(xr2p1.dt)={0.0000+0.0000*vdd}
.nodeset v(xr2p2.dt)={0.0000+0.0000*vdd}
.nodeset v(xr2p3.dt)={0.0000+0.0000*vdd}
.nodeset v(xr2p4.dt)={0.0000+0.0000*vdd}
.nodeset v(xrz1.dt)={0.0000+0.0000*vdd}
.nodeset v(xrz2.dt)={0.0000+0.0000*vdd}
.nodeset v(z1n)={0.0001+0.0000*vdd}
.nodeset v(z1p)={0.0001+0.0000*vdd}
.nodeset v(z2n)={0.0002+0.0000*vdd}
.nodeset v(z2p)={0.0002+0.0000*vdd}
