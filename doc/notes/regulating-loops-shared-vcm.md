# Regulating loops coupled through vcm

Figures here are from simulations of the schematic, in the runs named beside them.

Every follower and DACA amplifier compares its input node with vcm, and vcm comes from a divider of two 2 Mohm rhigh resistors in the bias cell with no capacitor on it. Its impedance at 15 MHz is set only by the gates of the reference-side devices. The tail of each pair follows its input node, and the reference device's gate-source capacitance carries that swing onto vcm. When one loop is opened and driven, every other amplifier in the filter sees the disturbance as an input and moves its own node. DACA1 receives the most of it, because the currents that CF1, CF2 and CF3 force into their input capacitances all end up on DACA1's input (through X1 and CF1), while DACA2 receives only CF2's. In the first circuit DACA1 had 37.5 degrees at code 0 and DACA2, the same cell, 59.4 degrees (stb, tt, build/runs/d0_tt).

A 100 pF capacitor from vcm to ground in a diagnostic copy of the stb bench (not kept) gave both DACAs the same margin, 46.2 and 46.6 degrees at code 0, and lifted CF1 from 47.8 to 60.7 degrees at code 0 and from 36.4 to 50.3 degrees at code 7 (tt, build/runs/diag2_decouple and build/runs/d1_tt). The 46 degrees left is the DACA cell's own margin with its gate-line pole, and that is mended in the cell (see the note on the DACA phase margin).

The fix is decoupling on the line. The first fix put 0.3 pF of cap_cmim from vcm to each rail inside every mocf, mocf_inner and daca, 4.8 pF in all. The same capacitance now sits once in the core beside the bias cell (2.4 pF to vdd and 2.4 pF to vss), so that the drawn DACA carries no capacitor of its own, and it keeps vcm at half the supply at high frequency. The time constant with the divider is near 5 us, which the start-up row has to absorb. A low-impedance vcm from the bias cell would allow smaller capacitors.
