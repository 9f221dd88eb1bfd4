# Operating point with the new followers and DACA amplifier

Figures here are from simulations of the schematic, in the runs named beside them.

In whole-filter runs of the new cells, a single code of the ac sweep sometimes fell back to a transient operating point, at typical and at fast_hot, and which code failed changed with small edits elsewhere in the netlist (diagnostic copies of the ac bench, not kept, build/runs/d3_tt, d7_tt and o9a_fh). The solver starts far from the gate lines of the regulating amplifiers, which sit near vdd - 0.55 V, and from the regulated inputs, which sit at vcm.

Starting guesses for vcm, X2, X3, both DACA inputs, the gate lines of all six followers and the DACA gate lines are in the starting-guess file of the filter benches. With them no fallback occurred in the ac, thd, thd_headroom, power, function, startup and noise benches at the corners run, nor in 30 offset samples at typical (build/runs/f2_* and f1_off_*). At slow_cold under mismatch the ac bench converged at every code for seeds 1, 5, 6, 8 and 10, five of the eleven seeds that failed before (build/runs/f1_mc_sc_s1, f1_mc_sc_s5, f2_mc_sc_s6, f2_mc_sc_s8 and f2_mc_sc_s10). Seed 6 failed at code 4 before the guess on vcm was added (build/runs/f1_mc_sc_s6). The other 25 seeds were not run. The stages bench, which has its own guesses, now converges at slow_cold too (build/runs/f1_stages_sc).
