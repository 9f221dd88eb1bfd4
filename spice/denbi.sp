* denbi: two-daca signal-flow-graph biquad, both halves

.subckt denbi inp inn lpp lpn bpp bpn hpp hpn b0 b1 b2 iref vdd vss
xcore inp inn lpp lpn bpp bpn hpp hpn b0 b1 b2 iref vdd vss cmc1 cmc1 cmc2 cmc2
+ inp x2p x2p x3p x3p a1p a1p a2p a2p denbi_core
.ends

* the common-mode loops (cmfb output, daca control) and the regulating amplifiers' sense pins of
* half p pass through ports here, so that a stability bench can open each loop; denbi ties each pair
.subckt denbi_core inp inn lpp lpn bpp bpn hpp hpn b0 b1 b2 iref vdd vss cmc1 cmd1 cmc2 cmd2
+ x1s x2p x2s x3p x3s a1p a1s a2p a2s
.include denbi_core.sp
.ends
