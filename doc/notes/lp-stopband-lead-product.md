# Low-pass stop band set by the phase leads

Figures here are from simulations of the schematic, in the runs named beside them.

Above the zero of a phase-lead network the state node looks like Rz, so each integrator leaves a frequency-independent path of A Rz/R, and LP flattens near the product of the two leads instead of falling at 40 dB per decade. With leads of 0.167 and 0.131 rad at f0 of code 7, LP at 10 f0 read -26.8 dB at typical (ac, build/runs/base_ac_tt) against the -30 dB of the project's lp_stopband row. The leads were that large because the stages lagged that much, mostly CF2 and CF3 with 1 pF on their inputs.

With the faster followers and DACAs the leads at f0 of code 7 are 0.080 and 0.057 rad at typical and 0.134 and 0.096 rad at fast_hot (stages, build/runs/f1_stages_tt and f1_stages_fh). fast_hot decides the sizes. Less lead lowers the floor there, but the uncancelled lag raises Q at code 7 and lowers the f0 ratio, and less Rz1 also lifts the passband error. A sweep with ideal resistors in place of both Rz devices at fast_hot (diagnostic copy of the ac bench, not kept, build/runs/rzs13_fh) shows the trade:

| Rz1 | Rz2 | f0 ratio | Q | passband | LP at 10 f0 |
|---|---|---|---|---|---|
| 3.0 kohm | 2.2 kohm | 0.983 | 0.706 to 0.783 | 0.83 dB | -32.8 dB |
| 3.5 kohm | 2.2 kohm | 0.984 | 0.705 to 0.772 | 0.64 dB | -32.0 dB |
| 3.5 kohm | 2.6 kohm | 0.993 | 0.703 to 0.757 | 0.65 dB | -31.4 dB |
| 4.0 kohm | 2.6 kohm | 0.994 | 0.702 to 0.746 | 0.67 dB | -30.5 dB |

The triode devices (9.5u/4u and 13u/4u on vrz) sit near the third row at fast_hot. The ac bench gives LP at 10 f0 of -36.1, -31.0 and -38.6 dB at typical, fast_hot and slow_cold, with f0 ratios of 0.993, 0.992 and 0.989 and Q of 0.693 to 0.727, 0.703 to 0.759 and 0.687 to 0.719 (ac, build/runs/f2_ac_tt, f2_ac_fh and f2_ac_sc). Meeting -32 dB and Q of 0.75 or less together at fast_hot needs less lag there, and CF1 (0.097 rad) is the largest part of it.
