# Wiring of the drawn DACA in the filter

The DACA is extracted with capacitance only (`make pex`, signoff's pex item on build/layout/daca.gds). Its wiring adds 1015 fF in total. The nets that the filter feels are these, each summed over its coupling and ground capacitors in the extracted netlist.

| net | wiring capacitance | where it acts |
|---|---|---|
| outp, outn | 51.0 fF, 47.9 fF | on the 5 pF state capacitor of N1 (DACA1) or N2 (DACA2) |
| gp, gn | 23.2 fF, 21.3 fF | gate lines of the PMOS arrays, inside the DACA loop |
| inp, inn | 4.3 fF, 4.5 fF | the regulated inputs, beside the 20 fF placed on each in the core |
| vcmc | 76.1 fF | removal-sink gate line, on the cmfb output |
| b0, b1, b2 | 40.2, 32.8, 30.1 fF | code lines, driven by the standard-cell buffers |

About 1% more capacitance on each state node lowers f0 by about 0.5% at every code, and the gate-line wiring adds a little lag inside the DACA loop. The whole-filter ac bench was run with the extracted DACA in both positions and with both DACAs as schematics, at commit b6b2aff with the other cells as schematics (`signoff sim signoff/denbi.toml ac --corner X --samples 0`, with and without `--schematic`).

| figure at code 7 | tt schematic | tt extracted | slow_cold schematic | slow_cold extracted | fast_hot schematic | fast_hot extracted |
|---|---|---|---|---|---|---|
| f0 | 870.0 kHz | 863.6 kHz | 568.9 kHz | 565.3 kHz | 1347.5 kHz | 1335.1 kHz |
| f0 ratio, worst code | 0.9895 | 0.9895 | 0.9866 | 0.9870 | 0.9866 | 0.9858 |
| Q | 0.7351 | 0.7379 | 0.7240 | 0.7256 | 0.7735 | 0.7788 |
| passband | 0.51 dB | 0.50 dB | 0.48 dB | 0.47 dB | 0.79 dB | 0.83 dB |
| LP at 10 f0 | -36.1 dB | -36.1 dB | -38.6 dB | -38.6 dB | -31.4 dB | -31.6 dB |

f0 of code 7 falls by 0.6% to 0.9%, as the state-node wiring predicts, but f0 of code 0 falls by the same fraction, so the ratio moves by less than 0.001. Q at code 7 rises by 0.002 to 0.005, most at fast_hot, where the extra gate-line lag adds to the lag that the leads cancel. The highest Q of the filter, 0.779 at fast_hot code 7 against the specification's 0.80, leaves the least margin of any row (0.021), and the drawn DACA uses 0.005 of it.
