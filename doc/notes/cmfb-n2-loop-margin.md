# Margin of the N2 common-mode loop at code 7

Figures here are from the stability deck, in the runs named beside them. Hand runs used scripts/run with the schematic DACA, signoff runs the extracted DACA.

## Cause

With the cell of the start-up boost note, the N2 loop at code 7 reached only 43.8 degrees at tt (20.3 kHz), 42.7 at slow_cold and 42.4 at fast_hot, against the specification's 45. The block bench cmfb_loop, whose plant is a fixed common-mode resistance at each state node, gave 74 degrees for the same loop at 18.6 kHz, so the missing phase was in the filter and not in the cell.

A hand run of the stability deck at tt and code 7 printed the phase of each part of the loop at the 20 kHz crossing.

| part | phase |
|---|---|
| DACA control to the mean of n2p and n2n | 42 degrees lag |
| sense strings, that mean to mid | 42 degrees lag |
| integrator, mid to vi, with its zero at 30 kHz | 53 degrees lag |
| output stage, vi to vcmc | 1 degree lead |

The common mode of n2 lags like a pole below 6 kHz with a zero near 20 kHz, because the current that leaves n2 through R2 comes back through the third follower and, by way of the input node and the first DACA, through the N1 state node. Near the crossing this return path still costs about 40 degrees. The integrator's zero sat above the crossing and gave back only 34 degrees.

## Fix

The N2 integrator's Rz is doubled to 2.4 Mohm at the same 4.4 pF, which puts its zero near 15 kHz, below the crossing. Hand runs at tt gave 61.1 degrees at code 7 with this, 67.2 with 2.8 Mohm and 5.5 pF (zero 10 kHz) and 68.0 with 2.4 Mohm and 6.6 pF, but with the boost of the start-up note both larger capacitors gave 44.9 and 50.4 us of start-up at tt against 33.8 us with 4.4 pF (startup deck, hand runs), so the smaller one is kept.

| loop, code | tt | slow_cold | fast_hot | row |
|---|---|---|---|---|
| cmfb1, 0 | 90.6 deg, 6.5 kHz | 93.4 deg, 4.5 kHz | 91.8 deg, 10.0 kHz | 45 deg |
| cmfb1, 7 | 68.6 deg, 14.6 kHz | 71.4 deg, 10.5 kHz | 64.2 deg, 21.7 kHz | 45 deg |
| cmfb2, 0 | 94.9 deg, 10.1 kHz | 96.0 deg, 7.7 kHz | 93.2 deg, 14.2 kHz | 45 deg |
| cmfb2, 7 | 60.1 deg, 27.4 kHz | 60.0 deg, 19.7 kHz | 56.8 deg, 37.2 kHz | 45 deg |

These are signoff runs (stb, samples 0, extracted DACA), one per corner, made with the threshold and ceiling of the start-up note. rgc_pm read 56.2, 54.8 and 57.2 degrees at tt, slow_cold and fast_hot in the same runs.
