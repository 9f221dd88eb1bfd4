# Mismatch budget of the f0 ratio and Q

Figures here come from the mismatch bench at 1.08 V, slow, -40 °C on the schematic (DACA included), seeds 1 to 30, run with scripts/run and read with the project's mismatch measurement (run folders mm/s1 to mm/s30, outside the tree, on a copy of it with the stacked follower sinks and the starting guesses described in the note on the follower sinks). Seeds 6, 10, 19 and 23 fell back to a transient operating point and count as failed runs. The 26 seeds that solved are used below.

## Model

The bench measures in place, at f0 of each code, the gain of every element of the loop. With a1 the gain from the X1 current to N1 (CF1's copy times DACA1) and a2 the gain from the X2 current to N2 (CF2's forward copy times DACA2), the losses l1 = 1 - return1 and l2 = 1 - return2 of the two state nodes, and the damping and loop copies into X1, the netlist gives

    omega0² = (loop a1 a2 + damping a1 l2 + l1 l2) / (R1 R2 C1 C2)
    omega0 / Q = (damping a1 + l1) / (R1 C1) + l2 / (R2 C2)

Common terms cancel in the f0 ratio, which follows the two DACA ratios (half each) and the loss terms, whose weight changes with the code. Over the 26 samples the model follows the simulated response with a correlation of 0.994 for the f0 ratio, 0.999 for Q at code 0 and 0.986 for Q at code 7. Its mean sits 0.8% above the simulated f0 ratio and 4.6% above the simulated Q at code 0, because it leaves out the stage phases.

## Terms

| element | sigma, code 0 | sigma, code 7 | f0 ratio | Q, code 0 | Q, code 7 |
|---|---|---|---|---|---|
| CF1 copy into DACA1 | 0.96% | 0.94% | 0.01% | 0.47% | 0.47% |
| DACA1 gain | 0.62% | 0.48% | 0.20% | 0.31% | 0.24% |
| DACA2 gain | 0.64% | 0.43% | 0.17% | 0.32% | 0.21% |
| CF2 forward copy | 0.88% | 0.88% | 0.01% | 0.44% | 0.44% |
| CF2 damping copy | 0.87% | 0.87% | 0.00% | 0.86% | 0.87% |
| CF2 return of R1 | 0.76% | 0.76% | 0.00% | 0.77% | 0.10% |
| CF3 loop copy | 0.76% | 0.76% | 0.02% | 0.38% | 0.38% |
| CF3 return of R2 | 0.97% | 0.97% | 0.42% | 0.02% | 0.00% |
| R1 | 0.33% | 0.33% | 0.00% | 0.17% | 0.17% |
| R2 | 0.19% | 0.19% | 0.00% | 0.10% | 0.10% |
| C1, C2 | 0.04% | 0.03% | 0.01% | 0.02% | 0.02% |
| root-sum-square | | | 0.50% | 1.46% | 1.21% |
| whole model, per sample | | | 0.46% | 1.13% | 0.98% |
| simulated response | | | 0.47% | 1.08% | 0.95% |

The middle columns are each element's own spread, and the right-hand columns are its one-sigma contribution through the model. The DACA ratios (code 7 over eight times code 0) have sigmas of 0.40% and 0.35%. The root-sum-square is above the spread of the whole model because copies of one follower share its input device, so the damping copy and the return of R1 (both from CF2) move together and partly cancel in Q.

## Against the Monte Carlo rows

| row | mean | 3 sigma | worst of 26 | limit | margin from the mean |
|---|---|---|---|---|---|
| f0_ratio_mc (code 7) | 0.9887 | 1.4% | 0.9792 | 0.95 to 1.05 | 3.9% |
| q_min_mc (code 0) | 0.690 | 3.2% | 0.674 | 0.62 or more | 10% |
| q_max_mc (code 7) | 0.725 | 2.9% | 0.736 | 0.80 or less | 10% |

Mismatch takes about a third of each margin. The plan's allowance of 2.5% for the f0 ratio is larger than the 1.4% found, because the DACA gain ratio spreads less than its unit sigma suggests. The Q terms are led by the damping copy, the return of R1 at code 0 and CF1's copy, the loss-return and damping copies being the levers if Q needs more room. The bench reads codes 0 and 7 only, while the rows take the worst of all eight codes from the ac bench, which was not run over the samples here.
