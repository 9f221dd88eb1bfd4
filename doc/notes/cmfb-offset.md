# Offset of the CMFB linear path

Figures here are from simulations of the schematic cell, in the runs named beside them.

## Cause

Under mismatch the filter lost its operating point in 5 of 30 slow_cold samples and in 2 of the first 19 tt samples, as the note on the operating point lost at slow_cold describes. The linear pair of the cmfb cell had 1.8 Mohm of degeneration at tt, about 2.6 Mohm at slow_cold, so every percent of mismatch in its tails, its PMOS diodes and half copies or its NMOS mirror read as many millivolts at the input. That error sat past the boost threshold of 7 to 10 mV in many samples.

## Measurement

The offset was read from hand runs of a copy of the loop deck of the cmfb block, with its four plants and the real bias cell, at .op over mismatch seeds 1 to 30 (scripts/run, four cmfb instances a seed, 120 samples a corner). The cell netlist was the one xschem writes, except that the outputs of the two boost rectifiers were tied to a fixed 0.5 V instead of vi, so that the boost could not clip the reading. The figure is mid less vcm with the loop settled, which is the input-referred offset of the linear path.

| corner | first cell, sigma | first cell, largest | this cell, sigma | this cell, largest |
|---|---|---|---|---|
| slow_cold | 21.8 mV | 71.1 mV | 3.5 mV | 9.1 mV |
| tt | 14.4 mV | 48.2 mV | 2.5 mV | 6.6 mV |
| fast_hot | 8.3 mV | 30.7 mV | 1.9 mV | 4.9 mV |

A trial with four units a layer in the PMOS diodes and copies instead of two gave 3.3 mV at slow_cold over 48 samples, so the PMOS side is no longer the main term. What is left is the Vth mismatch of M1 and M2 (about 1.4 mV for the pair), the NMOS tails and the NMOS mirror, the last two long devices in weak inversion, where the current mismatch per mV of Vth is largest.

## Design

| part | first cell | this cell | why |
|---|---|---|---|
| Rd | 616 um of rhigh, 1.8 Mohm | 123 um, 0.36 Mohm | the offset of the tails scales with Rd, that of the copies with Rd + 2/gm |
| tails Mta, Mtb | 2u/16u | two 2u/16u in parallel above two in parallel | same current as the unit at four times the area |
| diodes Mpa, Mpb and copies Mpo, Mpbc | 2u/4u and 1u/4u | stacked in the same way | the same ratio at four times the area |
| NMOS mirror Mnb, Mno | 2u/16u | stacked in the same way | four times the area |
| boost outputs Muo, Mdo, Mdos, Muc | m=1 | m=4 | the boost keeps its slew into the larger capacitors |
| xci1, xrz1 | 35.4 um square, 960 um | 74.3 um square, 218 um | Ci times 4.4 and Rz over 4.4 keep the zero and the gain above it |
| xci2, xrz2 | 54 um square, 820 um | 113 um square, 186 um | as xci1 |

The lower Rd raises the gm of the pair by about 4.4 at slow_cold, 4.0 at tt and 3.4 at fast_hot, so the capacitors were scaled by the slow_cold ratio. Every branch still carries the currents of the note on the bias branch currents, since no device's width over length changed.

## Loop margin

The block loop deck at slow_cold (hand run, schematic) showed the integrator from mid to vi unchanged within 0.5 dB at 1 kHz and 10 kHz, but the N2 loop at code 0 lost about 30 degrees and its crossing rose from 8.0 to 12.8 kHz. With Ci returned to vss instead of vbn the same deck gave 100 degrees for both N2 loops, for the first cell and for this one alike. The current of the larger capacitors into vbn moves the bias line that the output stage compares vi with, and that path now adds gain near the crossing.

The stability bench at tt (signoff run, samples 0, extracted DACA) read cmfb1 at 95.0 degrees (9.0 kHz) at code 0 and 52.8 degrees (21.8 kHz) at code 7, cmfb2 at 79.1 degrees (14.7 kHz) and 43.5 degrees (25.0 kHz), against the specification's 45 degrees. cmfb2 at code 7 fails, where the first cell read 60.1 degrees at 27.4 kHz. rgc_pm read 56.2 degrees. The same bench with both Ci returned to vss lost the operating point in 14 analyses at tt, with the starting guesses of the present cell, so that run gave no figure.

## Start-up

The startup bench at slow_cold (signoff run, samples 0, extracted DACA) read 106.4 us with this cell and both capacitors on vbn, against 36.1 us with the first cell and the specification's 50 us. A trial with Rd at 246 um, Ci times 2.4, Rz over 2.4 and the boost outputs at m=2 read 72.6 us in the same bench and 7.3 mV of offset sigma at slow_cold in the offset runs above, so the start-up worsened about in step with the capacitors. During start-up the boost charges the integrators by several microamps, and capacitors on vbn carry that current into the bias line of every sink in the filter. Both capacitors now return to vss, and one signoff run of the startup bench (samples 0, extracted DACA) read 40.7 us at slow_cold, 18.6 us at tt and 12.6 us at fast_hot.

## Open

The stability bench has not been run with the capacitors on vss. Its tt run with them on vss and the old starting guesses lost the operating point, and the runs with them on vbn miss cmfb2 at code 7 at tt, while at slow_cold and fast_hot they were stopped after 25 minutes without a figure (the slow_cold run was still in gmin stepping), so those corners count as failed. The starting guesses are regenerated for this cell, but the stability bench and the Monte Carlo operating point have not been run with them. The offset at slow_cold is 3.5 mV, about half the boost threshold and not yet the quarter aimed at. The DACA bench holds its own copy of the N1 integrator, still at the first cell's sizes and on vbn.
