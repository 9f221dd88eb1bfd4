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
| rectifiers | one per direction, each compares one side of the boost pair with the other plus a quarter-tail threshold | 0.5 uA each | conducts only above the threshold, off at balance |
| output stage | degenerated PMOS copy pair into the 2u/8u diode on vcmc | 2 uA | unchanged |

The threshold is the input at which one side of the boost pair exceeds the other by the threshold current, 2 n UT atanh(Ith/Itail). With Ith near a quarter of the tail it is about 15 mV at slow_cold, 18 mV at tt and 22 mV at fast_hot, so the boost is off for the static common-mode errors of the nominal corners (1.3, 1.3 and 5.7 mV at tt, slow_cold and fast_hot). The rectifier diodes are long and narrow and the NMOS output device is a stack of two, because a long sg13_lv NMOS at fast_hot conducts several nA with 50 mV on its gate. With a 2u/8u diode and a single 2u/16u output the down rectifier leaked 8 nA into vi at fast_hot and moved the common mode by 12 mV.

Ci is 1.9 pF for the N1 loop and 4.4 pF for the N2 loop, with Rz of 2.8 Mohm and 1.2 Mohm, so both zeros stay near 30 kHz.

## Results

| corner | startup, first cell | startup, this cell | row |
|---|---|---|---|
| tt | 80.0 us | 32.5 us | 50 us |
| slow_cold | 94.0 us | 118.2 us | 50 us |
| fast_hot | 48.0 us | 16.5 us | 50 us |

Loop margins in the stability deck (hand runs, schematic): cmfb1 61.1 degrees at code 7 and 90.0 at code 0 at tt, 64.0 and 93.2 at slow_cold, 57.6 and 89.5 at fast_hot. cmfb2 reaches only 43.8 degrees at code 7 at tt (20.3 kHz) 42.7 at slow_cold (14.6 kHz) and 42.4 at fast_hot (26.7 kHz), against 57.6 degrees with the first cell at a similar crossing, so the cmfb_pm row is not met by this cell. rgc_pm read 56.1, 54.9 and 56.9 degrees at tt, slow_cold and fast_hot.

## Open

slow_cold misses the row. The 20 Mohm strings lag the state nodes by 10 to 20 us there (at the end of the ramp N1 is 63 mV above vcm while the sensed midpoint is still 450 mV below it), so the boost acts late and N2 overshoots to 50 mV below vcm. At 1.08 V the integrator settles at 0.45 to 0.47 V, where the output stage's tail device leaves saturation, and the last 20 mV decay at a reduced loop gain. A wider output pair (16u/1u) and a stronger boost were tried and gave 83 us at slow_cold with the static error at fast_hot back at 13 mV, so neither is kept. The starting guesses (scripts/guesses.py) have not been regenerated for the new cell, so benches/start_core.sp and benches/start_top.sp still name the first cell's integrator nodes, which ngspice ignores. The levers left are the output stage's headroom at 1.08 V and a sense path with less delay.
