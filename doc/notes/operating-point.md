# Operating point lost at slow_cold

Figures here are from simulations of the schematic, in the runs named beside them.

At slow_cold the whole filter's operating point for some codes failed in ngspice: gmin and source stepping both failed, and the transient fallback stopped with 'timestep too small'. The ac bench then wrote the previous code's response again, and the f0 ratio read 0.5. The log carried the error, so signoff voids such a run, but it cost the row its figure.

Three changes brought the nominal corners through:
- the simulator option rshunt=1e12 in the signoff configuration and in the hand runs, a 1 Tohm resistor from every node to ground (0.6 pA at 0.6 V);
- starting guesses for the bias lines and the CMFB integrator nodes (benches/start.sp);
- a plain diode for the reference in the bias cell. Its wide-swing cascode could cut the path from iref while the solver searched, and iref then ran away.

Under mismatch the solver still fails at one code in 11 of 30 samples at slow_cold (signoff run), and in one of four samples tried at typical (make mc). The same samples converge when the CMFB sense strings or the bias cell's resistors are ideal, and 7 of 11 converge when each 20 Mohm sense resistor is one rhigh device instead of four in series, so the kit's r3_cmc resistor model in those high-impedance nets is where the solver loses its way. The KLU solver, gmin of 1e-10 and a longer transient operating point (optran) did not help. The Monte Carlo rows stay open until the operating point is found for every sample.

## With the boosted CMFB

The starting guesses are now written for every core node except those inside the drawn DACA, whose extracted netlist names its nodes differently. A guess on a missing node stopped ngspice with a nodeset syntax error, so the stability deck could not run on the extracted DACA until they were left out.

The ac bench at slow_cold with 30 samples (signoff run, extracted DACA) lost the operating point in 5 samples, 2, 7, 19, 25 and 30, against 11 of 30 with the first CMFB. At tt, sample 2 now converges, and samples 5 and 14 fail among the first 19 samples of a signoff run that was stopped there for time, so the tt row has no figure yet.

A supply-ramp transient of slow_cold sample 2, from the netlist and seed of that signoff run, settles to a steady state in which n1 sits 19.8 mV above vcm and n2 18 mV below it, with the up boost of the N1 CMFB and the down boost of the N2 CMFB partly on. The linear pair's offset is the cause. Its degeneration puts 0.5 uA through 2.6 Mohm at slow_cold, so a 1% mismatch of the tails or of the half copies into vi reads as about 13 mV at the input, well past the boost threshold of about 7 mV. The boost then holds the error near 20 mV, and the operating point sits where a rectifier is at the edge of conduction, a steep and nearly flat-bottomed place for the solver, far from any guess. Whether the other failing samples go the same way has not been checked. The fix is a linear path with a smaller input-referred offset, less current through the degeneration or better-matched copies, which this note leaves open.
