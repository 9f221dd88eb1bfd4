# Follower amplifier with a resistive load

Figures here are from simulations of the schematic, in the runs named beside them.

The first regulating amplifier of mocf loaded its output node with an rhigh resistor and drove the gate line through an NMOS source follower. Its current bandwidth with the source's 1 pF on x was 30 MHz at slow_cold and 4.9 MHz at fast_hot, and the input resistance moved with it (a prototype of the block bench mocf_ac, run at the three corners and not kept). The cause is that the amplifier's gain was the pair's transconductance times a resistor, and the resistor moves with its own corner and temperature while the transconductance moves the other way.

The fix replaced the resistor and follower by three diode-connected mirror units on the gate line, fed by a 11:12 mirror of the pair's x side. The gain from x to the input branch is then the pair's transconductance over three units' transconductance, a ratio of like devices. The bandwidth now stays at 19 to 24 MHz over the three corners (block bench mocf_ac).

The gate line of CF1 now carries a single mirror unit as its diode behind a 19:20 mirror, and mocf_inner three short diodes behind a 4:5 mirror, so the gain is still a ratio of like devices (see the notes on CF1's bandwidth and on the followers on X2 and X3).
