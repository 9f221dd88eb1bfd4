# The block benches with their cell broken

Each block bench of the four cell configurations was run once on a broken copy of its cell, to see that its row fails when the function that it names is broken. The runs were `signoff run signoff/NAME.toml --only spec` in a scratch copy of the clean clone of d09b714, with one line of the cell's netlist under build/netlist edited by hand; the copies were not kept and nothing in the project was changed. All figures are on the schematics.

| configuration | break | row at tt, slow_cold, fast_hot | design |
|---|---|---|---|
| mocf (mocf_pm, 45 deg or more) | 2 pF on the gate line g of CF1 (20 fF in the design) | 24.2, 20.5, 28.5 deg: fails | 65.2, 61.3, 68.1 deg |
| mocf_inner (mocf_inner_pm, 45 deg or more) | 2 pF on the gate line g of the inner followers | 24.7, 20.5, 32.6 deg: fails | 56.5, 54.5, 60.9 deg |
| cmfb (cmfb_loop_pm, 45 deg or more) | 20 pF on the sense midpoint mid (20 fF in the design) | 36.0, 36.2, 38.3 deg: fails | 96.5, 96.6, 103.9 deg |
| cmfb, first try | 2 pF on mid | 81.9, 80.2, 83.1 deg: passes | |
| bias (bias_settle, 30 us or less) | 100 pF on vbnc | no value at any corner: vbnc ends 1.78% from its operating point at 100 us, and the post step exits 1, so the check fails | 15.7, 19.1, 14.9 us |
| bias, first try | start-up device Msu removed | 15.7, 19.1, 14.9 us: passes | |

The midpoint sees the two 10 Mohm rhigh sense strings in parallel, about 5 Mohm. With 2 pF that makes a pole near 16 kHz, among the four loops' crossings of 2.3 to 37 kHz, which costs about 15 degrees; with 20 pF the pole is near 1.6 kHz, below every crossing, and costs about 60 degrees.

Removing Msu, the device that pulls vbnc up from iref, leaves every line's settling unchanged in this bench. The cascode lines are made from vbn by mirrors (Ms1 into the vbpc diode, Mkp2 into the vbnc diode), so with the reference on there is no zero-current state for Msu to leave, and the bench's supply ramp does not need it. Whether the cell needs Msu at all (a reference that starts after the supply, or a slower ramp) is not judged by any bench yet; the sizes of the bias cell are settled before it is drawn.
