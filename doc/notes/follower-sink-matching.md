# Follower sinks and the low-pass offset

Figures here come from the offset bench at tt over the 30 fixed seeds (`signoff sim signoff/denbi.toml offset --corner tt --samples 30`), which runs the followers as schematics and the DACA extracted (capacitance only), and from the other benches named beside them.

## Cause

At gain 1 every class-A branch on the low-pass path reaches the output undivided. A linear study at tt put a current source across each device of the six followers and both DACAs and read the low-pass differential current at 10 Hz, then weighted each gain with the device's current spread from the kit's mismatch coefficients (threshold, mobility, width and length) at its operating point (diagnostic deck, not kept). It predicts 3 sigma of 0.286 uA at code 0 and 0.222 uA at code 7, against 0.284 and 0.244 uA from the 30 samples of the same circuit (build/so_off_base).

| group at code 0 (both halves) | sigma |
|---|---|
| DACA input devices, fixed unit, input sinks and fixed removal sink | 58.6 nA |
| follower PMOS input devices and copies (1.4% each, 13.5 nA) | 57.9 nA |
| follower NMOS input and output sinks (1.15% each, 11.0 nA) | 47.5 nA |
| cascodes, amplifiers and the rest | 5.9 nA |

The sinks (w=2u l=8u, 16 um²) were not the large devices that the offset budget assumed, and each of the 22 on the low-pass path carried almost as much as a PMOS copy.

## Fix

Every sink of mocf and mocf_inner is now four vbn units (w=2u l=8u), two in parallel above two in parallel, with four times the area at the unit's current. A single device of the same ratio and area (w=4u l=16u) carried 1.21 uA instead of 0.96 uA at tt and 1.36 uA instead of 0.94 uA at slow_cold, which would raise the class-A current and push the PMOS copies into triode. The stacked units carry the unit current within 0.2% at tt, slow_cold and fast_hot (sink shape deck, not kept). Each half of a stack carries about half of its sensitivity, so the stack has the spread of one device of four times the area. The linear study of the new circuit gives 25.1 nA for the sinks and 3 sigma of 0.259 uA at code 0 and 0.200 uA at code 7.

The PMOS copies were left as they are. Twice the area on every gate-line device (w=1.4u l=2.8u, with the sinks above) would give 0.227 uA at code 0, but the slower gate lines broke the passband and stopband rows at fast_hot.

## Results

| figure | before | sinks stacked | PMOS also doubled (rejected) | limit |
|---|---|---|---|---|
| offset_gain1, tt, 30 seeds | 0.284 uA | 0.349 uA | not run | 0.3 uA |
| offset_gain8, tt, 30 seeds | 0.244 uA | 0.192 uA | not run | 0.3 uA |
| f0_ratio, fast_hot | 0.9859 | 0.9846 | 0.9843 | 0.95 to 1.05 |
| q_max, fast_hot | 0.7787 | 0.7812 | 0.7881 | 0.80 |
| passband, fast_hot | 0.827 dB | 0.841 dB | 1.125 dB | 1 dB |
| lp_stopband, fast_hot | -31.55 dB | -31.70 dB | -29.52 dB | -30 dB |
| rgc_pm, fast_hot | 57.3° | 57.4° | not run | 45° |
| segment1 and segment2 phase, fast_hot | -0.177 and -0.081 rad | -0.179 and -0.081 rad | -0.184 and -0.083 rad | |

The runs are build/so_off_base, build/so_base_ac_fh and build/so_base_stb_fh (before), build/so_off_N (sinks stacked), and, for the fast_hot rows after the change, a copy of the tree with the starting guesses described below. The stages bench ran in the same copies, since it does not start with the committed guesses.

The offset row at gain 1 is still missed on the fixed seeds. The kit draws each device's mismatch in the order in which the devices appear, so the added devices give every seed a new realization (see the note on the offset sample spread). For this one the 30 samples give a sigma of 0.110 uA with a mean of +0.021 uA, 27% above the 0.086 uA that the linear study expects, while gain 8 (0.062 uA against 0.067 uA) agrees. A 3 sigma from 30 samples scatters about 13%, so the expected 0.259 uA is no margin. The remaining levers are the PMOS copies, whose area costs gate-line speed that the fast_hot rows do not have, and the DACA unit terms.

## Starting guesses

The mid nodes of the stacks (n0b to n4b) have no starting guess yet. Without one the ac bench at fast_hot lost the operating point of code 6 (the transient fallback failed too, build/so_ac_fh_N). A guess of 0.015 + 0.025 vdd on each mid node (0.045 V at tt, 0.037 V at slow_cold and 0.052 V at fast_hot) solved every code. The committed guess files also name nodes that the followers and the extracted DACA no longer have (the third and fourth outputs of CF1, the internal nodes of the schematic DACA, which the extracted cell does not have, and the xy2 instances), and ngspice stops on them in the stages and mismatch benches. Both need the guesses to be regenerated.
