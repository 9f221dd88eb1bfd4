# Stage phase in the filter

The stages bench opens no loop. It drives the filter at f0 of code 7 at its corner and reads the phase of each stage's output current against its input current in place, with every other block loading it as in the filter. The leads are the phase of each state-node impedance against a pure capacitor, and the segments add the stages of each integrator loop (r1 is CF1, DACA1 and CF2 with the R1 return, r2 is DACA2 and CF3 with the R2 return). All phases are in radians at code 7.

## Before the follower changes

First circuit (schematic, commit fccb789: CF2 and CF3 as CF1 with 1 pF on X, DACA diodes 1u/1u), stages bench at each corner.

| stage | tt, 919.5 kHz | slow_cold, 599 kHz | fast_hot, 1454 kHz |
|---|---|---|---|
| CF1 | -0.081 | -0.045 | -0.151 |
| DACA1 | -0.024 | -0.009 | -0.051 |
| CF2 | -0.081 | -0.049 | -0.137 |
| DACA2 | -0.023 | -0.009 | -0.048 |
| R2 return | -0.011 | not read | not read |
| CF3 | -0.076 | -0.046 | -0.128 |
| lead 1 | 0.167 | 0.096 | 0.279 |
| lead 2 | 0.131 | 0.107 | 0.169 |
| lead product | 0.0218 | 0.010 | 0.047 |

CF2 and CF3 lagged as much as CF1 because they carried the same 1 pF on X, and the leads that cancelled them left LP at 10 f0 at -26.8 dB at typical and -24.2 dB at fast_hot.

## After

Present circuit (commit b6b2aff, extracted DACA in both positions, other cells schematic), `signoff sim signoff/denbi.toml stages --corner X` with no starting guesses.

| stage | tt, 863.6 kHz | slow_cold, 565.3 kHz | fast_hot, 1335.1 kHz |
|---|---|---|---|
| CF1 | -0.051 | -0.027 | -0.096 |
| DACA1 | -0.019 | -0.009 | -0.038 |
| CF2 | -0.025 | -0.015 | -0.045 |
| DACA2 | -0.019 | -0.008 | -0.039 |
| CF3 | -0.020 | -0.011 | -0.035 |
| R1 return | -0.002 | -0.002 | -0.002 |
| R2 return | -0.012 | -0.011 | -0.012 |
| integrator 1 | 0.005 | 0.006 | 0.004 |
| integrator 2 | 0.006 | 0.006 | 0.005 |
| segment 1 | -0.092 | -0.047 | -0.177 |
| segment 2 | -0.045 | -0.024 | -0.081 |
| lead 1 | 0.079 | 0.044 | 0.133 |
| lead 2 | 0.056 | 0.031 | 0.095 |
| lead product | 0.0044 | 0.0014 | 0.0126 |

CF2 and CF3 now see only their own X node and lag a third of what they did. CF1, which keeps the source's 1 pF, is the largest single lag at every corner and sets lead 1. The lead product is under the plan's 0.02 at every corner. Note that f0 of code 7 at fast_hot moved from 1454 kHz to 1335 kHz because the inner followers' input resistance (about 25 kohm at X2 and X3) loads the state nodes. The absolute f0 rows are the specification's stretch rows and are reported with the ac bench.

## The fall-back was not built

The plan allowed the DACAs' regulated inputs to become the summing nodes if the measured lags could not reach the targets within the power row. The first circuit's table above showed that the followers, not the DACAs, carried the lag (CF1, CF2 and CF3 gave 0.42 of the 0.52 rad at fast_hot), and that two of the three followers lagged only because of a capacitor that their own node does not need. Resizing them was the cheaper lever, and with it the passband, rgc_pm and lp_stopband rows were met at the three corners on the schematic at 1.10 mW (ac and stb benches at tt, slow_cold and fast_hot on the schematic of commit 9dea908). The fall-back was therefore not reviewed or built.
