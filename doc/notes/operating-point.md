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

## Starting guesses at every code and corner

Under the quarter threshold of the boost, the clean-clone CI run of d3de663 still lost the operating point in 23 of 30 samples of the ac bench at slow_cold, in the thd bench at slow_cold and fast_hot, and in the stb bench at fast_hot. Hand runs of the failing decks, with the operating point alone and the netlists of that run, showed the following (seed 12 and others, code 0 and 7, slow_cold):
- Even the nominal circuit needed dynamic gmin stepping every time. Direct Newton iterations never converged from the guesses of that time. Those guesses came from a line through three corners, for the nodes that moved by less than 30 mV with the code, and none for the DACA's inner nodes.
- Whether gmin stepping then succeeded was close to chance. The same sample passed or failed with the guesses left out. With the boost's tail switched off, every sample passed. When a step failed, NaN spread through the node voltages, and the transient fallback took three to four minutes and stopped with 'timestep too small'.
- Samples 1, 2, 3, 11, 13 and 15 at code 7 each converged in about 3 s, with no continuation at all, from a nodeset on every node taken from the nominal operating point at the same corner and code. Without the DACA's inner nodes, 3 of those 6 needed gmin stepping and one more failed. A nodeset from the other code, or from another corner, again needed gmin stepping.

scripts/guesses.py now ramps the supply at every code at tt, slow_cold, fast_hot and fast_hot at 1.08 V, with the DACA extracted as signoff simulates it (signoff extract). It solves an operating point from each ramp's end and writes one .nodeset per node. Each expression picks the value by the process, the code and, with the fast_hot slope, by vdd. The process is read from the kit's NMOS oxide factor (sg13g2_lv_nmos_toxo), which the corner libraries set to 1.04, 1.00 and 0.96 at ss, tt and ff, since ngspice's .nodeset cannot read the temperature. All 32 points solved directly from their ramps. Solving a code from its neighbour's point needed stepping and at times fell back to a transient, because the code lines differ, so every code is ramped. A deck that simulates the DACA from its schematic warns of the extracted inner nodes' guesses and ignores them. The guesses only start the solver, and each sample still solves its own circuit.

With these guesses a signoff sim of the ac bench at slow_cold with 30 samples solved every sample and code with no gmin stepping and no transient (f0 ratio 0.979 to 1.005, Q 0.673 to 0.737). thd at slow_cold and fast_hot and stb at slow_cold and fast_hot also solved directly (signoff sim, samples 0), and so did offset at tt with 30 samples, reading 0.265 and 0.229 uA. These runs used the cell of d3de663. The guesses are regenerated for every change of a cell, and the README's results come from the CI run of the present cells.

### The code lines, and a planted wiring slip

The first clean-clone CI run with these guesses (of 73c1040) failed its planted fault, DACA1's code bits 1 and 2 swapped. At slow_cold code 4 the slipped circuit found no operating point, because the guesses started DACA1's switch gates at the healthy circuit's states, so f0_ratio had no figure there instead of failing. Hand runs of the operating point from that run's decks showed:
- With no guesses on the 30 nodes that the code drives (the switch gates, which move by more than 0.3 V between codes), both circuits solved, but only through gmin stepping.
- The same happened with those nodes guessed at vdd/2.
- With those nodes left out and the code lines themselves set (.nodeset on c0 to c2 and b0 to b2 in benches/codes.sp), the healthy and the slipped circuit both solved directly, in about 3 s, at codes 0, 3, 4 and 5.

The solver had been starting the code lines at 0 V. scripts/guesses.py now leaves out the nodes that the code drives. In the clean-clone CI run of d2ff1d6 every analysis solved without a transient fallback, the Monte Carlo rows read all 30 samples, and the planted fault fails f0_ratio. That run took 7.4 minutes on 8 cores, 46.6 core-minutes.

`make mc CORNER=tt` (30 seeds, the extracted DACA, run by hand on d2ff1d6 with JOBS=4) solved every seed at every code with no gmin stepping and no transient fallback. It read f0 ratio 0.9753 to 0.9895, q_min 0.6867 at the lowest and q_max 0.7409 at the highest.
