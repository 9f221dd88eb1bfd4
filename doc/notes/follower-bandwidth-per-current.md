# CF1 bandwidth bought with tail current

Figures here are from simulations of the schematic, in the runs named beside them.

CF1 carries the source's 1 pF, so its crossing is its transconductance from x to the gate line over 1.3 pF. Doubling the tail of the first amplifier (72 to 144 uA, with the same kind of mirror and three long diodes) raised the crossing only from 11.5 MHz to about 14 MHz at typical (block exploration with CF1's place, not kept). The gate line's conductance was not the three diodes alone. MA2, whose drain is the gate line, sits at 0.35 to 0.4 V across drain and source, and its output conductance was as large as the diodes' and grew with the current. The wide 4u/2u mirror into the gate line also added some 50 fF there.

The mirror is now made of 2u/1u units and the gate line carries a single mirror unit as its diode (1 uA), with the mirror ratio 19/20 so that the pair stays balanced. At the same 144 uA tail the block bench gives an 18.5 MHz crossing with 64.0 degrees at typical (mocf_ac, build/runs/f1_mocfac_tt), and in the filter CF1 crosses at 14.1 to 21.5 MHz with 56.4 to 66.9 degrees over the corners and both codes (stb, build/runs/f1_stb_*). Its lag at f0 of code 7 is 0.051 rad at typical and 0.097 rad at fast_hot (stages, build/runs/f1_stages_tt and f1_stages_fh), against 0.081 and 0.151 rad before.

More tail buys little beyond this: 192 uA gave 1.05 times the crossing of 144 uA (block exploration, not kept), because the output conductance of MA2 grows with it.
