# Behavioural model

The behavioural model (model/denbi_model.sv) is the signal-flow biquad of two states, bp and lp, with bp' = w1 (in - bp - lp) and lp' = w2 bp, w1 = w0/Q and w2 = w0 Q. It takes one update per clock edge by the trapezoidal rule, which is the bilinear transform of the continuous biquad, so the only error of the time step is the frequency warping (below 0.003% at f0 of code 7 at fast_hot with the 2 ns step). f0, Q, gain, offset and the input-referred noise density of each code come from `include "denbi_params.svh"`. The model bench writes it for its corner with the noise density at zero, since its f0 check does not use noise, and make model writes it with the composed densities. model/params_ideal.svh holds the signal-flow equations alone.

The noise is white at the input with the code's density, from a 64-bit xorshift generator and the Box-Muller transform, so Icarus and Verilator give the same samples for the same SEED. The static odd terms of a follower copy and of a DACA (module parameters, zero by default) act on every follower output and on every integrator input, taken from the last state because they are small. The model runs unchanged under `iverilog -g2012` and `verilator --binary`.

## Parameters from block simulations

The model bench (`python3 -m model.bench`, bench model of signoff/denbi.toml) reads the instances of spice/denbi_core.sp, the ties of its ports in spice/denbi.sp and the source and loads of benches/fixture.sp. Every instance that touches a signal node is copied alone into a block deck through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the DACA is the extracted one and every passive keeps the size that the core netlist gives it. The bias cell makes the bias lines and vcm in each deck. Each signal node of a copy is held at its DC level by a voltage source (vcm, vdd/2 at the output pins, 0 V below the Rz devices), and the k-th AC run excites the k-th node of every copy at once. The source currents give each instance's admittance matrix from 1 Hz to 20 MHz, at the ac bench's 40 points a decade. The DACAs are simulated at every code. A follower's matrix holds its input impedance, its current gain to each output and each output's admittance, a DACA's the same for both halves, and a resistor string's is its two-port.

The nodes that the model takes as small-signal ground are the supplies, the bias and code lines, the common-mode loops (vcmc and the CMFB integrators) and the spare outputs' dummy load, on which the two halves cancel. The CMFB is therefore represented by its sense network's load on N1 and N2.

The admittances are stamped onto the nodes of both halves, with the cross-couplings of the core, and the network is solved for LP, BP and HP at every frequency with the ac bench's drive. f0, Q and the low-pass gain at f0/100 are read from the composed response by the rule of measure/ac.py. The model's pole frequency and Q are those of the biquad that reads the same f0 and Q by that rule, which is found by iteration (an ideal section of Q = 0.7071 reads 1.010 f0 and Q = 0.700). The filter's own simulated response is never used for the parameters. The bench then runs the model under Icarus and Verilator, reads f0 and Q of every code from the model's unit-sample response by the same rule, runs the ac bench at the same corner and prints the comparison.

The offset is composed from each instance's DC current and DC shift at its held levels through the network at 1 Hz. Without mismatch the two halves are equal and the differential offset comes out below 1 fA at every code, so the model carries no offset that the Monte Carlo offset rows would recognise.

## Results at the corners

Each corner was run with `signoff sim signoff/denbi.toml model --corner X --samples 0` on commit d7b73e1 (run folders build/signoff/denbi.sim.model/spec/model/X). Transistor figures are from the ac bench in the same run, with the extracted DACA in both positions and the other cells as schematics. Model figures are from the model's own response under Icarus. Icarus and Verilator agreed to 2e-13 in f0 and Q at every corner.

| figure | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| model_f0 (f0_error_pct, worst code) | 3% or less | 0.089% | 0.009% | 0.530% |
| composition remainder (worst code) | | +0.090% | +0.009% | +0.533% |
| model_f0_ratio (own row) | 0.95 to 1.05 | 0.982 | 0.979 | 0.979 |
| model_q_min (own row) | 0.62 or more | 0.700 | 0.693 | 0.714 |
| model_q_max (own row) | 0.80 or less | 0.729 | 0.720 | 0.767 |
| CPU time of the signoff sim | | 1.5 min | 2.8 min | 1.6 min |

| code | tt transistor, model (kHz) | slow_cold transistor, model (kHz) | fast_hot transistor, model (kHz) |
|---|---|---|---|
| 0 | 110.62, 110.69 | 72.53, 72.54 | 171.77, 172.30 |
| 1 | 218.81, 218.98 | 143.52, 143.53 | 338.75, 340.21 |
| 2 | 327.19, 327.47 | 214.57, 214.59 | 505.91, 508.31 |
| 3 | 435.62, 436.00 | 285.59, 285.61 | 673.13, 676.47 |
| 4 | 544.00, 544.48 | 356.51, 356.53 | 840.29, 844.57 |
| 5 | 652.26, 652.84 | 427.28, 427.31 | 1007.41, 1012.64 |
| 6 | 760.41, 761.09 | 497.89, 497.92 | 1174.56, 1180.73 |
| 7 | 868.46, 869.23 | 568.33, 568.36 | 1341.84, 1348.96 |

The remainder that no block accounts for is under the 1% that the architecture sets at all three corners. At fast_hot it grows with the code, from +0.31% at code 0 to +0.53% at code 7, and its cause has not been traced. The transistor Q at fast_hot is 0.765 at code 7, against 0.767 in the model. The slow_cold DACA decks still pass through dynamic gmin stepping at half of their operating points, which makes that corner the slowest.

## Planted fault

The fault c2_half_area (tests/faults/c2_half_area.patch) draws the state capacitor of N2 at 40.8 um square in both halves, 2.5 pF instead of 5 pF. On patched copies, `signoff sim signoff/denbi.toml model` read model_q_max 1.068 at tt (commit d7b73e1) and 1.184 at fast_hot (commit 0218c2d) against 0.80, so the row fails, while model_f0 stayed at 0.091% and 0.569% because the block decks and the transistor ac see the same slip. Without the patch the row reads 0.729 at tt and 0.767 at fast_hot. slow_cold was not run with the patch.

## What the block data account for

R1, R2 and 5 pF alone put f0 at code 0 well above the transistors (design review, finding 23). Composing the same network with ideal followers and DACAs in place of their block data (unity current copies and an input conductance of 1 S) gives 126.1 kHz at code 0 at tt and 214.4 kHz at fast_hot, against 110.6 and 171.8 kHz on transistors. Ideal followers alone give 123.4 and 208.1 kHz. The followers' input impedance at X2 and X3 therefore accounts for most of the shortfall and the DACAs for the rest. These compositions were run by hand on the block data of commit d7b73e1 (make model at tt and a hand run of the bench at fast_hot) and are not part of the bench.

## Long records

`make model` (default CORNER=tt, VDD=1.2, TEMP=27) first checks the known answer: with model/params_ideal.svh both simulators read f0 = A x 125 kHz x 1.010 and Q = 0.700. It then runs the model bench at the corner by hand (header from scripts/header, cells from build/netlist and build/extracted), derives the records below and writes records.json, thd.png and noise_spectrum.png under build/model/CORNER_VDD_TEMP (tt_1.2_27 by default). At tt on commit d7b73e1 it took 5.2 minutes and 8.7 CPU-minutes. A clean clone of commit fddbc2c ran it from make netlist onwards and gave the same figures as the worktree.

The odd terms are fit to DC sweeps of one mocf_inner copy (its first output against the current into its X node) and of one DACA at code 3 (its differential output against a differential input current), each alone with its nodes held as in the block decks, over plus and minus 1 uA per half. At tt they are 0.0069 per uA squared for the follower and -0.00041 per uA squared for the DACA (the cubic term, for the differential current). The THD record is at gain 4, 5 settling and 5 measured periods, under both simulators.

| input, uA peak | f0/20 | f0/10 | f0/5 | f0/2 |
|---|---|---|---|---|
| 0.5 | -81.6 dB | -75.4 dB | -69.3 dB | -67.1 dB |
| 1.0 | -72.5 dB | -66.3 dB | -60.3 dB | -58.0 dB |
| 2.0 | -60.2 dB | -54.0 dB | -48.8 dB | -48.4 dB |

At 1 uA and f0/10 the model gives -66.3 dB, against -65.3 dB on transistors in the thd row of the README's CI run. Only the static current terms of the followers and the DACA are in the model. The state nodes' voltage-dependent loads and any difference between the copies of one follower are left out.

The input-referred noise comes from .noise of every copy in a deck with all instances at the code. Each run takes the noise of the sum of the port currents weighted by their complex transfer to the LP output, the real and imaginary weights in two runs, at 13 frequencies from 1 kHz to 1 MHz. This keeps the correlation between the outputs of one follower, and assumes it is in phase. The model takes the white density that gives the same LP noise from 1 kHz to 1 MHz, so the flicker rise below about 30 kHz is spread over the band.

| figure at gain 8, tt | value |
|---|---|
| input-referred density, band equivalent | 3.79 pA/rtHz |
| LP noise, 1 kHz to 1 MHz, blocks composed | 3.33 nA rms |
| SNR for 1 uA peak, blocks composed | 46.4 dB |
| SNR from the model's noise record (2^20 steps of 20 ns, seed 1, tone at f0/10) | 46.2 dB |

These are estimates from .noise, like the noise bench's 47.0 dB on transistors at tt in the README's CI run.

## Failures met

The first block decks held every copy's nodes against the bias cell's own vcm, and every copy's test current flowed into vcm. The source's 1 Mohm read 31.5 uS instead of 1 uS. Each bias line, code line and vcm that several copies share is now taken from a buffer, so that the copies see no other copy's test current.

With every signal node held at vcm, each follower's regulating loop was held away from its own offset, and 0.25 uA (mocf_inner) to 0.43 uA (mocf) flowed into each held X node at fast_hot. The same current then ran in every output copy, whose class-A current is 1 uA, and the composed f0 read 1.97% below the transistors at fast_hot (0.22% at tt). The nodes that a cell regulates through its sense pin (X of every follower, the DACA inputs) now find their own level through a DC servo far below the sweep, and the remainder at fast_hot fell to +0.53%.

A servo on each DACA's removal-sink gate, which nulled the DC current of its held outputs, was tried as well. Through a 1 Gohm filter the cell's leakage at fast_hot took 0.64 V of its output and left 32 nA in each output. Through 1 Mohm it set the gate within 0.5 mV of vbn, but unbounded it reached a false operating point at slow_cold code 4 (the gate at -9.8 V and 5.3 uA in the outputs), which the bench's check of the servoed nodes caught, and bounded as first committed it sent every DACA operating point at fast_hot through gmin stepping. The gate now takes vbn. The f0 figures moved by less than 0.01% between these versions.
