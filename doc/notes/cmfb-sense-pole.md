# Sense pole of the 20 Mohm resistors

Figures here are from simulations of the schematic, in the runs named beside them.

DENBI architecture (Blocks, cmfb) put the pole of the distributed sense resistance near 120 kHz. The rhigh model gives 20 to 46 kHz over the corners (block bench cmfb_loop), so a loop crossing at 20 kHz would have lost about 45 degrees. The integrator's zero is made with an rhigh resistor too, so it tracks the sense pole over corners, and the loops cross at 1.5 to 26 kHz with at least 61 degrees of margin. The block bench cmfb_loop was later rebuilt of kit devices (note on the kit-device plants of the cmfb and bias block benches) and no longer prints the sense pole.

## 10 Mohm strings

The strings are now 4 x 771.25 um of rhigh per side, about 10 Mohm, half the resistance and half the rhigh area of the 20 Mohm strings, so that at start-up the mid node follows the state nodes (note on the start-up boost, where the 20 Mohm strings lagged by about 10 us at slow_cold). 5 Mohm strings were tried first and loaded the state nodes at code 0 enough to move the f0 ratio to 0.951 (same note). The loop margins with the 10 Mohm strings are the stb rows in the README's results.

The 10 Mohm strings also load the state nodes at low frequency: BP at f0/100, which is printed beside the passband rows, read -24.4 to -22.9 dB in the clean-clone CI run of d2ff1d6 against -27.3 to -25.3 dB with the 20 Mohm strings (the run of d3de663). The ideal section gives -37 dB. No row bounds it.
