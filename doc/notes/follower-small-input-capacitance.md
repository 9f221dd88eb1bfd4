# Followers on X2 and X3

Figures here are from simulations of the schematic, in the runs named beside them.

CF2 and CF3 see only their own X node, about 0.1 pF, where CF1 sees the source's 1 pF. With the loop sized for CF1, a follower on X2 peaked by 1.9 dB at 64 MHz at typical, in a prototype of the block bench with a 48 uA tail (not kept), because x is the dominant pole of the regulating loop and the crossing moved up to the gate-line pole. The first fix put 1 pF of cap_cmim on X2 and X3 so that all six followers could share one loop design. It made CF2 and CF3 as slow as CF1, 0.081 and 0.076 rad of lag at f0 of code 7 at typical (stages, build/runs/base_stages_tt), and they carried most of the phase that the leads then had to cancel.

CF2 and CF3 now use a cell of their own, mocf_inner. Its amplifier has a low gain (three short diodes of 10 uA on the gate line against a 30u/0.5u pair at 40 uA a side), so the loop crosses near 40 MHz with only 50 fF added on X2 and X3, and the gate line has no long diode loads, so its pole stays well above that. The margins in the filter are 54.9 to 74.8 degrees over the three corners and both codes, and the lags at f0 of code 7 are 0.025 and 0.020 rad at typical and 0.046 and 0.035 rad at fast_hot (stb and stages, build/runs/f1_stb_* and build/runs/f1_stages_*).

The price of the low gain is the input resistance. It is 1/gm of the loop, near 25 kohm at typical against about 11 kohm before, and it adds to R1 and R2. f0 at gain 1 falls from 114.3 kHz to 109.5 kHz at typical (ac, build/runs/f1_ac_tt), below the 112.5 kHz of the absolute-f0 stretch row. The lag of the stage is close to omega times the node capacitance times the input resistance, so a lower input resistance at the same lag needs a proportionally larger gm and current: a version with 18 kohm drew 104 uA per follower and needed 0.1 pF more on the node (block exploration at tt, not kept).
