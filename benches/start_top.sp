* starting guesses for the core as the top level, written by scripts/guesses.py from supply-ramp transients at tt, slow_cold and fast_hot;
* regenerate after a change to a cell or to the core
.nodeset v(iz2)={1.2975-0.7726*vdd}
.nodeset v(r2n3)={-0.0265+0.5289*vdd}
.nodeset v(r2p3)={-0.0265+0.5289*vdd}
.nodeset v(spare)={-1.1504+1.5003*vdd}
.nodeset v(vbn)={0.8666-0.4319*vdd}
.nodeset v(vbnc)={1.4947-0.8778*vdd}
.nodeset v(vbp)={-1.1605+1.5159*vdd}
.nodeset v(vbpc)={-1.5266+1.7694*vdd}
.nodeset v(vcm)={0.0002+0.4999*vdd}
.nodeset v(vrz)={0.7852-0.1929*vdd}
.nodeset v(x2n)={-0.0385+0.5327*vdd}
.nodeset v(x3n)={-0.0359+0.5337*vdd}
.nodeset v(xbias.pd)={-0.2605+1.0546*vdd}
.nodeset v(xbias.pnd)={0.1614+0.0231*vdd}
.nodeset v(xbias.sn)={0.2792-0.0851*vdd}
.nodeset v(xbias.sp1)={-0.2768+1.0710*vdd}
.nodeset v(xbias.sp2)={-0.2633+1.0593*vdd}
.nodeset v(xbias.xcz.1)={0.7852-0.1929*vdd}
.nodeset v(xbias.xrc1.dt)={0.0000+0.0000*vdd}
.nodeset v(xbias.xrc2.dt)={0.0000+0.0000*vdd}
.nodeset v(xbias.xrf.dt)={0.0000+0.0000*vdd}
.nodeset v(xbias.xrn.dt)={0.0000+0.0000*vdd}
.nodeset v(xbias.xrp1.dt)={0.0000+0.0000*vdd}
.nodeset v(xbias.xrp2.dt)={0.0000+0.0000*vdd}
.nodeset v(xbias.zd)={-0.2489+1.0445*vdd}
.nodeset v(xbias.zg)={1.0904-0.6917*vdd}
.nodeset v(xbias.zq)={-0.2526+1.0464*vdd}
.nodeset v(xbias.zs)={-0.0426+0.0926*vdd}
.nodeset v(xcf1n.d1)={-0.9806+1.3629*vdd}
.nodeset v(xcf1n.n0)={0.2003-0.0108*vdd}
.nodeset v(xcf1n.n1)={0.1989-0.0095*vdd}
.nodeset v(xcf1n.n2)={0.2009-0.0115*vdd}
.nodeset v(xcf1n.s0)={-0.2472+1.0406*vdd}
.nodeset v(xcf1n.s1)={-0.2473+1.0407*vdd}
.nodeset v(xcf1n.s2)={-0.2471+1.0405*vdd}
.nodeset v(xcf1n.t)={-0.9368+1.0065*vdd}
.nodeset v(xcf1n.tb)={1.0520-0.6292*vdd}
.nodeset v(xcf1p.d1)={-0.9806+1.3629*vdd}
.nodeset v(xcf1p.n0)={0.2003-0.0108*vdd}
.nodeset v(xcf1p.n1)={0.1989-0.0095*vdd}
.nodeset v(xcf1p.n2)={0.2009-0.0115*vdd}
.nodeset v(xcf1p.s0)={-0.2472+1.0406*vdd}
.nodeset v(xcf1p.s1)={-0.2473+1.0407*vdd}
.nodeset v(xcf1p.s2)={-0.2471+1.0405*vdd}
.nodeset v(xcf1p.t)={-0.9368+1.0065*vdd}
.nodeset v(xcf1p.tb)={1.0520-0.6292*vdd}
.nodeset v(xcf2n.d1)={-0.8547+1.1781*vdd}
.nodeset v(xcf2n.n0)={0.1994-0.0102*vdd}
.nodeset v(xcf2n.n1)={0.1984-0.0086*vdd}
.nodeset v(xcf2n.n2)={0.2008-0.0113*vdd}
.nodeset v(xcf2n.n3)={0.2003-0.0108*vdd}
.nodeset v(xcf2n.n4)={0.1994-0.0107*vdd}
.nodeset v(xcf2n.s0)={-0.2534+1.0512*vdd}
.nodeset v(xcf2n.s1)={-0.2534+1.0514*vdd}
.nodeset v(xcf2n.s2)={-0.2532+1.0511*vdd}
.nodeset v(xcf2n.s3)={-0.2533+1.0511*vdd}
.nodeset v(xcf2n.s4)={-0.2534+1.0511*vdd}
.nodeset v(xcf2n.t)={-0.9955+1.0578*vdd}
.nodeset v(xcf2n.tb)={1.0520-0.6292*vdd}
.nodeset v(xcf2p.d1)={-0.8547+1.1781*vdd}
.nodeset v(xcf2p.n0)={0.1994-0.0102*vdd}
.nodeset v(xcf2p.n1)={0.1984-0.0086*vdd}
.nodeset v(xcf2p.n2)={0.2008-0.0113*vdd}
.nodeset v(xcf2p.n3)={0.2003-0.0108*vdd}
.nodeset v(xcf2p.n4)={0.1994-0.0107*vdd}
.nodeset v(xcf2p.s0)={-0.2534+1.0512*vdd}
.nodeset v(xcf2p.s1)={-0.2534+1.0514*vdd}
.nodeset v(xcf2p.s2)={-0.2532+1.0511*vdd}
.nodeset v(xcf2p.s3)={-0.2533+1.0511*vdd}
.nodeset v(xcf2p.s4)={-0.2534+1.0511*vdd}
.nodeset v(xcf2p.t)={-0.9955+1.0578*vdd}
.nodeset v(xcf2p.tb)={1.0520-0.6292*vdd}
.nodeset v(xcf3n.d1)={-0.8578+1.1769*vdd}
.nodeset v(xcf3n.n0)={0.1995-0.0101*vdd}
.nodeset v(xcf3n.n1)={0.2008-0.0113*vdd}
.nodeset v(xcf3n.n2)={0.2003-0.0108*vdd}
.nodeset v(xcf3n.n3)={0.2009-0.0108*vdd}
.nodeset v(xcf3n.n4)={0.1614+0.0229*vdd}
.nodeset v(xcf3n.s0)={-0.2567+1.0496*vdd}
.nodeset v(xcf3n.s1)={-0.2565+1.0495*vdd}
.nodeset v(xcf3n.s2)={-0.2566+1.0495*vdd}
.nodeset v(xcf3n.s3)={-0.2565+1.0495*vdd}
.nodeset v(xcf3n.s4)={-0.2639+1.0558*vdd}
.nodeset v(xcf3n.t)={-0.9943+1.0583*vdd}
.nodeset v(xcf3n.tb)={1.0520-0.6292*vdd}
.nodeset v(xcf3p.d1)={-0.8578+1.1769*vdd}
.nodeset v(xcf3p.n0)={0.1995-0.0101*vdd}
.nodeset v(xcf3p.n1)={0.2008-0.0113*vdd}
.nodeset v(xcf3p.n2)={0.2003-0.0108*vdd}
.nodeset v(xcf3p.n3)={0.2009-0.0108*vdd}
.nodeset v(xcf3p.n4)={0.1614+0.0229*vdd}
.nodeset v(xcf3p.s0)={-0.2567+1.0496*vdd}
.nodeset v(xcf3p.s1)={-0.2565+1.0495*vdd}
.nodeset v(xcf3p.s2)={-0.2566+1.0495*vdd}
.nodeset v(xcf3p.s3)={-0.2565+1.0495*vdd}
.nodeset v(xcf3p.s4)={-0.2639+1.0558*vdd}
.nodeset v(xcf3p.t)={-0.9943+1.0583*vdd}
.nodeset v(xcf3p.tb)={1.0520-0.6292*vdd}
.nodeset v(xci2.1)={1.2975-0.7726*vdd}
.nodeset v(xcmfb1.ba)={-1.1227+1.5380*vdd}
.nodeset v(xcmfb1.bb)={-1.1644+1.5716*vdd}
.nodeset v(xcmfb1.bt)={-1.0565+1.1758*vdd}
.nodeset v(xcmfb1.da)={-1.2026+1.5939*vdd}
.nodeset v(xcmfb1.db)={-1.2079+1.5983*vdd}
.nodeset v(xcmfb1.do)={-0.0224+0.0380*vdd}
.nodeset v(xcmfb1.mid)={-0.0205+0.5166*vdd}
.nodeset v(xcmfb1.na)={0.7528-0.3457*vdd}
.nodeset v(xcmfb1.nb)={0.8674-0.4729*vdd}
.nodeset v(xcmfb1.nbs)={0.2514-0.0397*vdd}
.nodeset v(xcmfb1.no)={0.2328-0.0181*vdd}
.nodeset v(xcmfb1.pb)={-0.2177+0.9858*vdd}
.nodeset v(xcmfb1.po)={-0.2180+0.9862*vdd}
.nodeset v(xcmfb1.sa)={-1.0051+1.1550*vdd}
.nodeset v(xcmfb1.sb)={-0.9891+1.1421*vdd}
.nodeset v(xcmfb1.sn3)={-0.0223+0.5166*vdd}
.nodeset v(xcmfb1.sp3)={-0.0223+0.5166*vdd}
.nodeset v(xcmfb1.sr)={1.7622-0.7895*vdd}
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
.nodeset v(xcmfb2.bt)={-1.0575+1.1748*vdd}
.nodeset v(xcmfb2.da)={-1.2021+1.5941*vdd}
.nodeset v(xcmfb2.db)={-1.2083+1.5981*vdd}
.nodeset v(xcmfb2.do)={-0.0218+0.0373*vdd}
.nodeset v(xcmfb2.nb)={0.8677-0.4727*vdd}
.nodeset v(xcmfb2.nbs)={0.2513-0.0397*vdd}
.nodeset v(xcmfb2.pb)={-0.2176+0.9859*vdd}
.nodeset v(xcmfb2.po)={-0.2179+0.9858*vdd}
.nodeset v(xcmfb2.sb)={-0.9892+1.1421*vdd}
.nodeset v(xcmfb2.sn1)={-0.0129+0.5143*vdd}
.nodeset v(xcmfb2.sp1)={-0.0129+0.5143*vdd}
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
.nodeset v(xcvl.1)={0.0002+0.4999*vdd}
.nodeset v(xcx2n.1)={-0.0385+0.5327*vdd}
.nodeset v(xcx2p.1)={-0.0385+0.5327*vdd}
.nodeset v(xcx3n.1)={-0.0359+0.5337*vdd}
.nodeset v(xcx3p.1)={-0.0359+0.5337*vdd}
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
.nodeset v(z1n)={-0.0000+0.0000*vdd}
.nodeset v(z1p)={-0.0000+0.0000*vdd}
.nodeset v(z2n)={0.0001+0.0000*vdd}
.nodeset v(z2p)={0.0001+0.0000*vdd}
