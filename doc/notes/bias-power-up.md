# Bias lines overshooting at power-up

Figures here are from simulations of the schematic, in the runs named beside them.

In the first bias cell the reference gate was not tied to iref, and the operating point put iref at 1.98 V. After that was fixed, iref rose to 1.36 V and vbn to 0.80 V at slow_cold during the supply ramp, before vbnc existed, and through the CMFB's integrator this delayed the common mode by 55 us. A start-up device now lifts vbnc from iref, vbn overshoots by 35 mV at most, and every line is within 1% of its final value 18 us after the ramp ends (block bench bias_startup).

With the boosted CMFB the state nodes are within 20 mV of vcm 26.3 us after the ramp at tt, 36.1 us at slow_cold and 14.1 us at fast_hot (signoff run of the startup bench, samples 0, extracted DACA), so the bias lines' 18 us settling is no longer hidden behind the CMFB's integrator windup.
