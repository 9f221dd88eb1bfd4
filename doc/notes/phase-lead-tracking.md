# Phase-lead devices biased from a diode

Figures here are from simulations of the schematic, in the runs named beside them.

The first vrz was the gate voltage of a diode-connected NMOS at a fixed 2 uA, so the triode Rz devices followed that device's mobility. With ideal stand-ins for the DACA and the bias, the f0 ratio at code 7 came out at 0.974 at slow_cold and 1.017 at fast_hot. The cause is that the followers' lag follows the transconductance of their weakly inverted amplifier pairs, which goes with absolute temperature over the tail current, while a triode device at a fixed overdrive follows mobility and threshold.

The first fix was a servo in the bias cell that sets a replica triode device to n Ut ln 4 over 2 uA, the resistance of a beta-multiplier cell, with the Rz devices as scaled copies. With the real DACA the f0 ratio then read 0.979 at slow_cold, 0.992 at typical and 1.044 at fast_hot, while a filter with Rz shorted read 0.940, 0.935 and 0.934. So the lag that sets the ratio is nearly constant in radians at f0 over corners, which means Rz2 should follow R2. Half of Rz2 became an rhigh resistor and half a servo copy, and the ratio read 0.992 at all three corners with the stand-in bias. Rz1, which sets Q through the lag of CF1, DACA1 and CF2, stayed a servo copy, since Q at code 7 wanted more lead at fast_hot, not less.

That lag was mostly the 1 pF on X2 and X3. With the followers and DACAs made faster (see the notes on the followers), segment 2 (DACA2, the N2 integrator, R2 and CF3) lags 0.038 rad at typical and 0.070 rad at fast_hot at f0 of code 7 (stages, build/runs/f1_stages_tt and f1_stages_fh), 1.84 times as much, since it now follows the amplifiers' transconductance like segment 1. The half-rhigh Rz2 gave only 1.21 times the lead from typical to fast_hot with the new cells (diagnostic filter runs at the old Rz sizes, build/runs/d5_tt and d5_fast_hot). Rz2 is therefore a servo copy again, 13u/4u, and Rz1 is 9.5u/4u. Their leads at f0 of code 7 are 0.080 and 0.057 rad at typical, 0.134 and 0.096 rad at fast_hot and 0.045 and 0.031 rad at slow_cold (stages, build/runs/f1_stages_*).
