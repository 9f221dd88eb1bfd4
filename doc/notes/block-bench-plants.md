# Kit-device plants of the cmfb and bias block benches

Figures here are from simulations of the schematic cells, in the runs named beside them. The diagnostic decks were run by hand with scripts/run and were not kept.

The block benches cmfb_loop and bias_startup carry the locked rows of the cmfb and bias configurations, so they now hold only kit devices and the project's cells. Before, cmfb_loop held its follower inputs at vdd/2 with an ideal voltage-controlled source and made each lead resistance an ideal resistor, and both benches loaded the bias lines with ideal capacitors.

## Common-mode loop plant

Each of the four loops (N1 and N2 at codes 0 and 7) has its own bias cell, Norton reference and vcm decoupling as in the core, so that the loops share only the supply and can be probed in the same two AC runs. The state-node pair has 5 pF of cap_cmim over the triode lead device on vrz, the DACA's on units (1.5u/2u on vbp with the 8u/0.5u cascode) and all eight removal sinks on vcmc, with those that the code steers away draining to vdd. The common-mode resistance of the architecture's section Signal flow is one rhigh resistor per node.

| loop | resistance at tt | rhigh, w = 1 um |
|---|---|---|
| N1, code 0 | 51.4 kohm | l = 34.68 um |
| N1, code 7 | 4.29 kohm | l = 2.79 um |
| N2, code 0 | 154 kohm | l = 104.26 um |
| N2, code 7 | 42.9 kohm | l = 28.88 um |

The resistors must return to a node held at vcm. The input of a follower cell holds vcm but has about 25 kohm of input resistance (note on the follower's small input capacitance), which is six times the N1 resistance at code 7 and would have raised that plant sevenfold. The node x is therefore driven by a buffer of kit devices in the bench: an NMOS pair compares x with vcm and drives a PMOS output stage, with a Miller capacitor from the stage's gate to x.

## Buffer output resistance

The first buffer (8u/1u pair, 2u/2u mirror, ten mirror devices at 10 uA in the output, 1 pF) had an output resistance of 359, 270 and 421 ohm at 3 kHz at tt, slow_cold and fast_hot, 8% of the N1 resistance at code 7. A second one with an 8u/4u pair and 20 uA in the output still read 257 ohm at tt. Its pair had 0.73 uS of output conductance at 1 uA, which held the first stage's gain near 30. The pair is now 16u/8u, the mirror 4u/2u, and the output stage twenty mirror devices at 20 uA on a 2u/8u sink array, with 2 pF. The output resistance then reads 79, 63 and 92 ohm at 3 kHz and 126, 104 and 143 ohm at 30 kHz at the three corners, and x sits within 0.1 mV of vcm. The buffer's own loop has 61 to 68 degrees at 1.1 to 1.2 MHz with the N1 code-7 pair on it, and 78 to 82 degrees unloaded or with the N2 code-0 pair.

## Gate load of the bias lines

The load on each line is the gate area that the line drives in the filter, counted from build/netlist (mocf, mocf_inner and cmfb), the extracted DACA and the core. The bias cell's own gates are in the cell. The DACA's unit and removal cascodes reach vbpc and vbnc through the code switches, with one gate per unit at any code, and they are counted. The extracted DACA's wiring capacitance on the lines is not loaded.

| line | NMOS | PMOS |
|---|---|---|
| vbn | 5024 um² (2u/8u x 110, 3u/8u x 112, 2u/16u x 18) | 8 um² (4u/1u x 2) |
| vbnc | 132 um² (4u/0.5u x 66) | |
| vbp | | 88 um² (1u/2u x 28, 2u/8u x 2) |
| vbpc | | 204 um² (4u/0.5u x 30, 8u/0.5u x 36) |
| vcm | 164 um² (pairs of every follower, DACA and cmfb) | |
| vrz | 170 um² (the four lead devices) | |

Each load is a kit device of the counted size with its source and drain on the rail, so every gate is in inversion. vcm also carries the core's 2 x 40u x 40u cap_cmim. With source and drain on ground the vcm loads draw more gate current than the filter's pairs, whose gates sit about 0.35 V above their sources (1.7 nA against 0.05 nA for one 30u/0.5u device at fast_hot). The divider's vcm therefore reads 1.4 mV below half the supply at tt and 8 mV below at fast_hot. The settling is judged against the operating point of the same circuit, so the offset does not enter the figure.

## Results

Signoff runs of 15872be (`signoff run signoff/cmfb.toml` and `signoff run signoff/bias.toml`), schematic cells, no mismatch.

| figure | tt | slow_cold | fast_hot | row |
|---|---|---|---|---|
| cmfb_loop pm_deg, lowest of four | 96.5 deg | 96.6 deg | 103.9 deg | 45 deg or more |
| N1 code 0, margin and crossing | 96.8 deg, 4.45 kHz | 98.0 deg, 3.39 kHz | 105.8 deg, 5.59 kHz | |
| N1 code 7 | 96.5 deg, 3.05 kHz | 96.6 deg, 2.26 kHz | 112.7 deg, 3.85 kHz | |
| N2 code 0 | 107.7 deg, 6.28 kHz | 112.5 deg, 5.00 kHz | 103.9 deg, 7.71 kHz | |
| N2 code 7 | 127.8 deg, 26.3 kHz | 122.1 deg, 36.7 kHz | 115.4 deg, 20.8 kHz | |
| loop gain at 10 Hz, lowest | 27.2 dB | 32.4 dB | 9.1 dB | |
| bias_startup settle_us | 15.7 us | 19.1 us | 14.9 us | 30 us or less |
| slowest line | vbnc | vbpc | vbnc | |

With this plant the N1 crossing falls from code 0 to code 7, because A times the common-mode resistance falls from 51.4 to 34.3 kohm. In the filter both crossings rise with code (note on the margin of the N2 loop), which a fixed common-mode resistance does not reproduce for N1. The block figures are therefore the cell's margin around the plant that the locked row describes, and the stb bench of the filter remains the check of the loops in place. In every bias run the last sample of each line is within 0.0001% of its operating point.
