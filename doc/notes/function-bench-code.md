# Function bench that passed with the code held

Figures here are from `signoff sim signoff/denbi.toml function --corner tt --samples 0`, with the DACA extracted and the other cells as schematics.

## Failure

The function bench judged the low-pass gain of a 20 kHz tone before and after the register loaded code 7, each window against 0 dB. That tone lies in the pass band at every code (-0.58 dB at code 0 and -0.20 dB at code 7), and the code that the deck read back from the register was printed but never judged. A rerun with the code input held at 0 read 0.578 dB, as with the change, and the row passed.

## Fix

The tone is now 250 kHz. Code 0 is about 15 dB down there and code 7 is still in its pass band. The record holds a window of 5 periods at code 0 (20 to 40 us) and one of 5 periods at code 7 (84 to 104 us), with the clock running only around the load at 44 us. The gain per period settles within 0.002 dB about 4 us after the load, but the gain step kicks the common mode of the state nodes by about 7 mV, and the cmfb loops need about 40 us to bring it back within 1 mV, so the second window waits that long. The time step is at most 50 ns, so every period holds at least 80 points.

Each window is judged against the ac response of its own code, computed in the same deck. The register's state cannot be set in an operating point, so the references are taken after the tran. The deck is reloaded (alterparam and reset) with its code lines driven from static sources through the kit's buffers, as in the ac bench, and one ac point at the tone is run at code 0 and at code 7. The register and its sources are in one branch of an `.if` and the static lines in the other, so the tran carries a single filter. A second filter instance on static lines would have been simulated through the whole tran as well, which was estimated at about twice the cost and not run. The two references add two reloads, two operating points and two ac points, about 4 s of CPU in all.

The code is read back over both windows from the register's output lines and from the bit inverters inside each DACA (b0n, b1n and b2n). A read-back is judged as the integrator gain it would set against the gain of the window's code, so a code one step off gives at least 1.16 dB and fails the row. The read-back inside the DACAs is needed because the references run on the same filter: a fault inside the filter that keeps the DACAs at code 0 also keeps the code 7 reference at code 0, and the tone then agrees with it.

## Results

| run | gain at code 0 | reference code 0 | gain at code 7 | reference code 7 | lp_gain_error_db |
|---|---|---|---|---|---|
| design | -15.072 dB | -15.020 dB | -0.199 dB | -0.189 dB | 0.052 |
| code input held at 0 (hand edit of the deck, reverted) | -15.072 dB | -15.020 dB | -15.072 dB | -0.189 dB | 18.06 |
| planted fault daca_codes_held | -15.072 dB | -15.020 dB | -15.072 dB | -15.020 dB | 18.06 |

With the code input held at 0 the tone alone misses by 14.9 dB, and the read-back of code 0 after the load gives the 18.06 dB (a gain of 1 against 8). Under the planted fault the tone agrees with its reference within 0.05 dB, and the row fails on the DACAs' read-back alone.

The tran reads 0.05 dB below the ac at code 0, where the response falls at 40 dB per decade. That gap follows the time step (0.03 dB at 25 ns and 0.11 dB at 80 ns in hand runs of the deck's first 40 us), so it is the integration error, not the circuit. At code 7 the two agree within 0.01 dB.

One run of the deck takes about 80 s of CPU in ngspice, against about 77 s for the 20 kHz deck, when both were run twice in turn on the same shared machine (the 20 kHz deck had taken 57 s at a quieter moment). The new tran is shorter (105 us against 302 us) but needs a step half as long.
