# CMFB integrator windup and the start-up boost

Figures here are from simulations of the schematic, in the runs named beside them. The hand runs used the startup deck through scripts/run with the cell netlist that xschem writes for the committed cmfb.

## Cause

In the first cell the integrator node vi was charged by a one-sixteenth copy of a 0.28 uA pair, about 9 nA. During the supply ramp the state nodes sit below vcm (the vcm divider rises first), so the integrator winds down to ground. After the ramp vi has to climb back to vbn (about 0.35 V at tt) at 9 nA into 2 pF, and N1 stays 30 to 35 mV high for most of that time. The startup deck gave 80.0 us at tt with the first cell (vi at 11 mV at the end of the ramp and 237 mV at 80 us).

## Design

The cell now has a linear transconductor and a boost, both feeding vi, and the integrator's Rz and Ci sit beside each instance in the core.

| part | devices | current | role |
|---|---|---|---|
| linear pair | M1, M2 on split 0.5 uA tails, 1.8 Mohm rhigh between the sources | 1.15 uA | integrator gm near 0.5 uS, half copies into vi, every copy cascoded |
| boost pair | Mb1, Mb2 on a 1 uA tail | 1 uA | drives two rectifiers |
| rectifiers | one per direction, each compares one side of the boost pair with the other plus a threshold of an eighth of the tail | 0.5 uA each | conducts only above the threshold, off at balance |
| output stage | degenerated PMOS copy pair into the 2u/8u diode on vcmc | 2 uA | unchanged |

The threshold is the input at which one side of the boost pair exceeds the other by the threshold current, 2 n UT atanh(Ith/Itail). With Ith at an eighth of the tail it is about 7 mV at slow_cold, 8 mV at tt and 10 mV at fast_hot, so the boost stays off for the static common-mode errors of the nominal corners, 1.1 to 1.4 mV at tt and slow_cold and 5.0 to 5.4 mV at fast_hot at the end of the startup runs below. The first cut of the cell had a quarter of the tail and 15 to 22 mV. The rectifier diodes are long and narrow and the NMOS output device is a stack of two, because a long sg13_lv NMOS at fast_hot conducts several nA with 50 mV on its gate. With a 2u/8u diode and a single 2u/16u output the down rectifier leaked 8 nA into vi at fast_hot and moved the common mode by 12 mV.

Ci is 1.9 pF for the N1 loop and 4.4 pF for the N2 loop, with Rz of 2.8 Mohm and 1.2 Mohm, so both zeros stay near 30 kHz.

## Threshold and ceiling

Two changes followed the first cut of this cell, once the N2 integrator had its 2.4 Mohm Rz (see the note on the margin of the N2 loop). Hand runs of the startup deck with the schematic DACA gave 33.8 us at tt but 60.7 us at slow_cold with them still missing.

The boost pair left each state node near its 15 to 22 mV threshold, where only the linear path acts. At code 0 the loops cross at 4.5 to 10 kHz, so that last part decayed with a time constant of 20 to 35 us, and a node that stopped at 25 mV took tens of microseconds to enter the 20 mV band. The threshold currents (Muth, Mdth) are now an eighth of the boost tail, which puts the threshold near 8 mV at tt. That gave 23.9 us at tt and 14.0 us at fast_hot, but 69.1 us at slow_cold.

At slow_cold the sense strings lag the state nodes by about 10 us, so the up boost keeps charging vi after n2 has already crossed vcm. vi2 wound up to 0.99 V, well past the 0.6 V or so at which the output stage is fully steered, and n2 rang about 20 mV below vcm for another 40 us on the way back. An NMOS device (Muc) in series with the up boost's output now has its gate on vdd, so the boost stops as vi nears vdd less an NMOS threshold, about 0.7 V at slow_cold. vi2 then peaks at 0.71 V. The down boost has no such floor, because a PMOS floor at slow_cold would sit close to vi's settled 0.45 to 0.47 V.

## Results

| corner | startup, first cell | first cut of this cell | this cell | row |
|---|---|---|---|---|
| tt | 80.0 us | 32.5 us | 26.3 us | 50 us |
| slow_cold | 94.0 us | 118.2 us | 36.1 us | 50 us |
| fast_hot | 48.0 us | 16.5 us | 14.1 us | 50 us |

The figures for this cell are from one signoff run of the startup bench at the three corners, samples 0, extracted DACA. The first two columns are hand runs with the schematic DACA.

The loop margins are in the note on the N2 loop. With the first cut, cmfb2 at code 7 read 43.8, 42.7 and 42.4 degrees at tt, slow_cold and fast_hot, which the larger N2 Rz cures.

## Open

At 1.08 V vi still settles at 0.45 to 0.47 V, where the output stage's tail device has about 0.14 V across it, and the slowest part of the slow_cold start-up is the N1 node entering its band. The sense strings' 10 us lag at slow_cold is unchanged.

## Threshold and the operating point

With the stacked linear path (see the note on the CMFB offset) the threshold of an eighth of the tail still left the DC solver on the rectifiers' conduction edge. The ac bench at tt lost the operating point of code 6 and fell back to a transient (signoff sim of the ac bench at tt, samples 0), and the stb bench at slow_cold spent over 20 minutes in failed gmin and source stepping before it was stopped. Three thresholds were compared with the same starting guesses, each by signoff sim with samples 0 and the extracted DACA.

| threshold current | startup at slow_cold | ac at tt | stb at tt and slow_cold |
|---|---|---|---|
| an eighth of the tail (Muth 1u/8u, Mdth 1u/16u) | 40.7 us | code 6 falls back to a transient | slow_cold stopped after 20 min in stepping |
| three sixteenths (1.5u) | 42.1 us | three transient fallbacks | not run |
| a quarter (2u) | 52.1 us | every code solves directly | every analysis solves directly |

The quarter is kept, because every row depends on a clean operating point and the Monte Carlo rows on one for every sample. It puts the rectifiers well off at balance. Start-up then reads 37.9 us at tt and 21.7 us at fast_hot, and 52.1 us at slow_cold against the specification's 50 us, so the startup row stays open at slow_cold. Solver options (gminsteps and srcsteps of 100, itl1 of 1000) with the eighth made the ac bench at tt worse, not better.

## Boost into the integrator capacitor, and a faster sense string

With exact starting guesses (note on the operating point) the threshold no longer needed to trade start-up against the solver, so the cause of the slow_cold start-up was looked for in the waveforms. Every run below is a hand run of the startup deck at slow_cold (ss, 1.08 V, -40 C, code 0, extracted DACA, no mismatch), made from the netlists of the clean-clone CI run of d3de663 with one change applied to a copy. Each printed settle_us through measure.settle. The runs also saved vi (int1, int2), the integrator capacitor nodes (iz1, iz2), the bias lines and the sense midpoints.

What the waveforms showed:
- **The sense midpoints lag by about 10 us at slow_cold.** At the end of the supply ramp mid1 and mid2 sat near 0.07 V while the state nodes were near 0.6 V, and mid2 reached 0.5 V only 8 us later.
- **The Ci nodes charge slowly.** The boost's current reached the integrator through Rz (0.6 to 0.7 Mohm at slow_cold). About 1 uA of boost current therefore lifted vi by up to 0.6 V at once, and vi fell back by the same step whenever the boost stopped. The boost chattered about its threshold, and iz1 and iz2 climbed to their settled 0.36 V and 0.45 V over about 50 us.
- **The bias lines settle by 30 us.** vbn overshoots by 26 mV and decays through the 104 kohm filter resistor Rf, with a time constant near 6 us.

| change (slow_cold) | settle_us |
|---|---|
| none (the cell of d3de663) | 52.1 |
| boost disabled (its tail gate on vss) | 82.1 |
| Rf a half / a quarter of 200 um | 53.1 / 53.3 |
| boost outputs on the Ci node, 20 Mohm strings | 83.2 |
| the same with a quarter of the boost output (m=1) | 52.0 |
| sense strings 10 Mohm / 5 Mohm | 50.0 / 50.5 |
| 5 Mohm strings, boost outputs on the Ci node (m=4) | 30.9 |
| the same, boost output m=2 / m=1 | 39.8 / 47.5 |
| the same as 30.9, no ceiling device | 30.7 |

A faster bias alone changes nothing, because the slow sense still holds the loop back. With the 20 Mohm strings, the boost on the Ci node winds up for the 10 us of sense lag and overshoots: N2 went 60 mV below vcm. With 5 Mohm strings, a quarter of the resistance and of its capacitance, the sense follows the state nodes at start-up. The boost then moves only the integrator's state, and leaves no step through Rz when it stops. Both changes together gave 30.9 us at slow_cold, and 26.0 us at tt and 11.2 us at fast_hot (same kind of hand run). The ceiling device changes nothing here and stays, against windup.

### The 5 Mohm strings loaded the state nodes

The 5 Mohm cell was committed (42aa78f), and then a signoff sim of the ac bench (samples 0) read an f0 ratio of 0.951 to 0.957 against 0.986 to 0.990 before. The passband read 1.05 dB at fast_hot and 1.21 dB at fast_hot with 1.08 V, both past the 1 dB row. The cause: at code 0 a state node is not a pure integrator. At 113 kHz its capacitor admits about 3.6 uS, R1 takes 5.6 uS, and a 5 Mohm string adds 0.2 uS, which moves f0 at code 0 by about 4% while code 7 barely moves. The strings must stay long beside R1.

Hand runs of the ac bench (netlists of that signoff sim, strings changed in a copy) with 10 Mohm strings, half the length of the 20 Mohm ones:

| corner | f0 ratio | Q | passband | lp_stopband |
|---|---|---|---|---|
| tt | 0.981 | 0.700 to 0.729 | 0.57 dB | -35.6 dB |
| fast_hot | 0.977 | 0.711 to 0.765 | 0.72 dB | -30.6 dB |

Start-up with the 10 Mohm strings and the boost on the Ci node (hand runs of the startup deck as above):

| boost output | tt | slow_cold | fast_hot |
|---|---|---|---|
| m=4 | 25.5 us | 19.5 us | 13.4 us |
| m=2 | | 38.3 us | |

## The cell as built

The cell now has sense strings of four rhigh segments of 771.25 um per side, about 10 Mohm. It also has a port vic for the integrator capacitor node, which both boost outputs (m=4) drive. The linear path still drives vi, above Rz. The threshold stays at a quarter of the boost tail, 14 to 22 mV over the corners. That is about three sigma of the boost pair's offset against the linear path's, estimated from the kit's Vth mismatch of the 4u/1u pair (2.8 mV) and the block Monte Carlo of the linear path (3.5 mV at slow_cold). In the clean-clone CI run of d2ff1d6 the startup row reads 25.5, 19.5 and 13.4 us at tt, slow_cold and fast_hot, against 50 us, and cmfb_pm reads 87.5, 91.5 and 80.2 degrees.
