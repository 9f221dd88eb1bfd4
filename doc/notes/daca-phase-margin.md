# DACA regulating loop with 47 degrees of margin

Figures here are from simulations of the schematic, in the runs named beside them.

With four diode units on the gate line the DACA's regulating loop had 47 degrees of phase margin (block bench daca_ac, typical). The gate-line pole sat too close to the crossing, because the input node is small and the crossing high. Five diode units moved the gate-line pole up, to 51 to 52 degrees at the three corners, at 39 uA per half.

In the filter that cell had 46 degrees once the coupling through vcm was removed (see the note on the regulating loops and vcm), since the input node there is smaller than the bench's 30 fF. The gate line carries nine unit gates, and five long diode units added as much again. The amplifier now has three short diodes (1.8u/0.5u) on each side at 20 uA, a 40 uA tail, and an 8u/0.5u pair, whose smaller gate keeps the input node small and its crossing high. The block bench gives 64.4 to 64.7 degrees at every code at typical (daca_ac, build/runs/f1_dacaac_tt), and the filter 52.8 to 59.4 degrees over the corners and both codes, DACA1 and DACA2 alike (stb, build/runs/f1_stb_*). The gain error is -0.27% at every code (daca_dc, typical, build/runs/f1_dacadc_tt).

Cascoded diode loads, tried earlier to lower the input offset, made it worse (8.5 mV at fast_hot) and cut the margin to 45 degrees, so they were taken out again. The present amplifier leaves the input node 15 mV above vcm at typical (daca_dc, build/runs/f1_dacadc_tt), because the short diodes carry a little less than half the tail at the gate-line voltage. The node is driven by the followers' cascoded outputs, so the offset does not reach the currents.
