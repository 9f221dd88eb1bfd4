* starting guesses for the core as the top level, written by scripts/guesses.py from supply-ramp transients at tt, slow_cold and fast_hot;
* regenerate after a change to a cell or to the core
.nodeset v(a2n)={-0.1201+0.6074*vdd}
.nodeset v(spare)={-1.1243+1.4798*vdd}
.nodeset v(vbn)={0.8676-0.4326*vdd}
.nodeset v(vbnc)={1.4951-0.8785*vdd}
.nodeset v(vbp)={-1.1615+1.5166*vdd}
.nodeset v(vbpc)={-1.5290+1.7709*vdd}
.nodeset v(vcm)={-0.0000+0.5000*vdd}
.nodeset v(vrz)={0.7866-0.1949*vdd}
.nodeset v(x2n)={-0.0257+0.5256*vdd}
.nodeset v(x3n)={-0.0486+0.5435*vdd}
.nodeset v(xbias.pd)={-0.2621+1.0555*vdd}
.nodeset v(xbias.pnd)={0.1614+0.0228*vdd}
.nodeset v(xbias.sn)={0.2794-0.0855*vdd}
.nodeset v(xbias.sp1)={-0.2784+1.0719*vdd}
.nodeset v(xbias.sp2)={-0.2649+1.0603*vdd}
.nodeset v(xbias.xcz.1)={0.7866-0.1949*vdd}
.nodeset v(xbias.xrc1.dt)={0.0000+0.0000*vdd}
.nodeset v(xbias.xrc2.dt)={0.0000+0.0000*vdd}
.nodeset v(xbias.xrf.dt)={0.0000+0.0000*vdd}
.nodeset v(xbias.xrn.dt)={0.0000+0.0000*vdd}
.nodeset v(xbias.xrp1.dt)={0.0000+0.0000*vdd}
.nodeset v(xbias.xrp2.dt)={0.0000+0.0000*vdd}
.nodeset v(xbias.zd)={-0.2506+1.0455*vdd}
.nodeset v(xbias.zg)={1.0910-0.6921*vdd}
.nodeset v(xbias.zq)={-0.2542+1.0474*vdd}
.nodeset v(xbias.zs)={-0.0423+0.0924*vdd}
.nodeset v(xca2n.1)={-0.1201+0.6074*vdd}
.nodeset v(xca2p.1)={-0.1201+0.6074*vdd}
.nodeset v(xcf1n.d1)={-0.9814+1.3637*vdd}
.nodeset v(xcf1n.n0)={0.1999-0.0108*vdd}
.nodeset v(xcf1n.n0b)={-0.0280+0.0605*vdd}
.nodeset v(xcf1n.n1)={0.1986-0.0092*vdd}
.nodeset v(xcf1n.n1b)={-0.0281+0.0607*vdd}
.nodeset v(xcf1n.n2)={0.2005-0.0113*vdd}
.nodeset v(xcf1n.n2b)={-0.0279+0.0605*vdd}
.nodeset v(xcf1n.s0)={-0.2466+1.0441*vdd}
.nodeset v(xcf1n.s1)={-0.2467+1.0442*vdd}
.nodeset v(xcf1n.s2)={-0.2465+1.0440*vdd}
.nodeset v(xcf1n.t)={-0.9379+1.0066*vdd}
.nodeset v(xcf1n.tb)={1.0525-0.6296*vdd}
.nodeset v(xcf1p.d1)={-0.9814+1.3637*vdd}
.nodeset v(xcf1p.n0)={0.1999-0.0108*vdd}
.nodeset v(xcf1p.n0b)={-0.0280+0.0605*vdd}
.nodeset v(xcf1p.n1)={0.1986-0.0092*vdd}
.nodeset v(xcf1p.n1b)={-0.0281+0.0607*vdd}
.nodeset v(xcf1p.n2)={0.2005-0.0113*vdd}
.nodeset v(xcf1p.n2b)={-0.0279+0.0605*vdd}
.nodeset v(xcf1p.s0)={-0.2466+1.0441*vdd}
.nodeset v(xcf1p.s1)={-0.2467+1.0442*vdd}
.nodeset v(xcf1p.s2)={-0.2465+1.0440*vdd}
.nodeset v(xcf1p.t)={-0.9379+1.0066*vdd}
.nodeset v(xcf1p.tb)={1.0525-0.6296*vdd}
.nodeset v(xcf2n.d1)={-0.8715+1.1877*vdd}
.nodeset v(xcf2n.n0)={0.1995-0.0104*vdd}
.nodeset v(xcf2n.n0b)={-0.0280+0.0605*vdd}
.nodeset v(xcf2n.n1)={0.1961-0.0074*vdd}
.nodeset v(xcf2n.n1b)={-0.0282+0.0607*vdd}
.nodeset v(xcf2n.n2)={0.1999-0.0110*vdd}
.nodeset v(xcf2n.n2b)={-0.0279+0.0605*vdd}
.nodeset v(xcf2n.n3)={0.1999-0.0108*vdd}
.nodeset v(xcf2n.n3b)={-0.0280+0.0605*vdd}
.nodeset v(xcf2n.n4)={0.2043-0.0140*vdd}
.nodeset v(xcf2n.n4b)={-0.0279+0.0605*vdd}
.nodeset v(xcf2n.s0)={-0.2757+1.0644*vdd}
.nodeset v(xcf2n.s1)={-0.2762+1.0648*vdd}
.nodeset v(xcf2n.s2)={-0.2757+1.0643*vdd}
.nodeset v(xcf2n.s3)={-0.2757+1.0643*vdd}
.nodeset v(xcf2n.s4)={-0.2747+1.0636*vdd}
.nodeset v(xcf2n.t)={-0.9899+1.0548*vdd}
.nodeset v(xcf2n.tb)={1.0525-0.6296*vdd}
.nodeset v(xcf2p.d1)={-0.8715+1.1877*vdd}
.nodeset v(xcf2p.n0)={0.1995-0.0104*vdd}
.nodeset v(xcf2p.n0b)={-0.0280+0.0605*vdd}
.nodeset v(xcf2p.n1)={0.1961-0.0074*vdd}
.nodeset v(xcf2p.n1b)={-0.0282+0.0607*vdd}
.nodeset v(xcf2p.n2)={0.1999-0.0110*vdd}
.nodeset v(xcf2p.n2b)={-0.0279+0.0605*vdd}
.nodeset v(xcf2p.n3)={0.1999-0.0108*vdd}
.nodeset v(xcf2p.n3b)={-0.0280+0.0605*vdd}
.nodeset v(xcf2p.n4)={0.2043-0.0140*vdd}
.nodeset v(xcf2p.n4b)={-0.0279+0.0605*vdd}
.nodeset v(xcf2p.s0)={-0.2757+1.0644*vdd}
.nodeset v(xcf2p.s1)={-0.2762+1.0648*vdd}
.nodeset v(xcf2p.s2)={-0.2757+1.0643*vdd}
.nodeset v(xcf2p.s3)={-0.2757+1.0643*vdd}
.nodeset v(xcf2p.s4)={-0.2747+1.0636*vdd}
.nodeset v(xcf2p.t)={-0.9899+1.0548*vdd}
.nodeset v(xcf2p.tb)={1.0525-0.6296*vdd}
.nodeset v(xcf3n.d1)={-0.8436+1.1658*vdd}
.nodeset v(xcf3n.n0)={0.1986-0.0097*vdd}
.nodeset v(xcf3n.n0b)={-0.0280+0.0606*vdd}
.nodeset v(xcf3n.n1)={0.2008-0.0116*vdd}
.nodeset v(xcf3n.n1b)={-0.0279+0.0605*vdd}
.nodeset v(xcf3n.n2)={0.1999-0.0108*vdd}
.nodeset v(xcf3n.n2b)={-0.0280+0.0605*vdd}
.nodeset v(xcf3n.n3)={0.1885-0.0015*vdd}
.nodeset v(xcf3n.n3b)={-0.0281+0.0606*vdd}
.nodeset v(xcf3n.n4)={0.1621+0.0220*vdd}
.nodeset v(xcf3n.n4b)={-0.0297+0.0621*vdd}
.nodeset v(xcf3n.s0)={-0.2403+1.0366*vdd}
.nodeset v(xcf3n.s1)={-0.2399+1.0362*vdd}
.nodeset v(xcf3n.s2)={-0.2400+1.0364*vdd}
.nodeset v(xcf3n.s3)={-0.2422+1.0382*vdd}
.nodeset v(xcf3n.s4)={-0.2472+1.0426*vdd}
.nodeset v(xcf3n.t)={-1.0008+1.0633*vdd}
.nodeset v(xcf3n.tb)={1.0525-0.6296*vdd}
.nodeset v(xcf3p.d1)={-0.8436+1.1658*vdd}
.nodeset v(xcf3p.n0)={0.1986-0.0097*vdd}
.nodeset v(xcf3p.n0b)={-0.0280+0.0606*vdd}
.nodeset v(xcf3p.n1)={0.2008-0.0116*vdd}
.nodeset v(xcf3p.n1b)={-0.0279+0.0605*vdd}
.nodeset v(xcf3p.n2)={0.1999-0.0108*vdd}
.nodeset v(xcf3p.n2b)={-0.0280+0.0605*vdd}
.nodeset v(xcf3p.n3)={0.1885-0.0015*vdd}
.nodeset v(xcf3p.n3b)={-0.0281+0.0606*vdd}
.nodeset v(xcf3p.n4)={0.1621+0.0220*vdd}
.nodeset v(xcf3p.n4b)={-0.0297+0.0621*vdd}
.nodeset v(xcf3p.s0)={-0.2403+1.0366*vdd}
.nodeset v(xcf3p.s1)={-0.2399+1.0362*vdd}
.nodeset v(xcf3p.s2)={-0.2400+1.0364*vdd}
.nodeset v(xcf3p.s3)={-0.2422+1.0382*vdd}
.nodeset v(xcf3p.s4)={-0.2472+1.0426*vdd}
.nodeset v(xcf3p.t)={-1.0008+1.0633*vdd}
.nodeset v(xcf3p.tb)={1.0525-0.6296*vdd}
.nodeset v(xcmfb1.bt)={-1.0348+1.1571*vdd}
.nodeset v(xcmfb1.da)={-1.2134+1.6049*vdd}
.nodeset v(xcmfb1.db)={-1.2173+1.6056*vdd}
.nodeset v(xcmfb1.nb)={0.8758-0.4791*vdd}
.nodeset v(xcmfb1.nbm)={-0.0238+0.0521*vdd}
.nodeset v(xcmfb1.nbs)={0.2518-0.0406*vdd}
.nodeset v(xcmfb1.nom)={-0.0266+0.0528*vdd}
.nodeset v(xcmfb1.pam)={-0.0014+0.9633*vdd}
.nodeset v(xcmfb1.pb)={-0.2169+0.9850*vdd}
.nodeset v(xcmfb1.pbcm)={0.0020+0.9602*vdd}
.nodeset v(xcmfb1.pbm)={-0.0018+0.9632*vdd}
.nodeset v(xcmfb1.po)={-0.2172+0.9845*vdd}
.nodeset v(xcmfb1.pom)={0.0024+0.9604*vdd}
.nodeset v(xcmfb1.sb)={-0.9924+1.1446*vdd}
.nodeset v(xcmfb1.tam)={-0.0359+0.0708*vdd}
.nodeset v(xcmfb1.tbm)={-0.0361+0.0710*vdd}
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
.nodeset v(xcmfb2.da)={-1.2193+1.6049*vdd}
.nodeset v(xcmfb2.db)={-1.2115+1.6055*vdd}
.nodeset v(xcmfb2.nb)={0.8700-0.4775*vdd}
.nodeset v(xcmfb2.nbm)={-0.0246+0.0523*vdd}
.nodeset v(xcmfb2.nbs)={0.2536-0.0412*vdd}
.nodeset v(xcmfb2.no)={0.2676-0.0446*vdd}
.nodeset v(xcmfb2.nom)={-0.0249+0.0526*vdd}
.nodeset v(xcmfb2.pam)={-0.0025+0.9633*vdd}
.nodeset v(xcmfb2.pb)={-0.2189+0.9851*vdd}
.nodeset v(xcmfb2.pbcm)={0.0031+0.9602*vdd}
.nodeset v(xcmfb2.pbm)={-0.0007+0.9632*vdd}
.nodeset v(xcmfb2.po)={-0.2100+0.9807*vdd}
.nodeset v(xcmfb2.pom)={0.0013+0.9603*vdd}
.nodeset v(xcmfb2.sb)={-0.9902+1.1446*vdd}
.nodeset v(xcmfb2.sr)={1.7938-0.8140*vdd}
.nodeset v(xcmfb2.tam)={-0.0357+0.0708*vdd}
.nodeset v(xcmfb2.tbm)={-0.0360+0.0710*vdd}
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
.nodeset v(xcvh.1)={-0.0000+1.0000*vdd}
.nodeset v(xcvl.1)={-0.0000+0.5000*vdd}
.nodeset v(xcx2n.1)={-0.0257+0.5256*vdd}
.nodeset v(xcx2p.1)={-0.0257+0.5256*vdd}
.nodeset v(xcx3n.1)={-0.0486+0.5435*vdd}
.nodeset v(xcx3p.1)={-0.0486+0.5435*vdd}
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
.nodeset v(z1n)={-0.0001+0.0004*vdd}
.nodeset v(z1p)={-0.0001+0.0004*vdd}
.nodeset v(z2n)={-0.0012+0.0003*vdd}
.nodeset v(z2p)={-0.0012+0.0003*vdd}
