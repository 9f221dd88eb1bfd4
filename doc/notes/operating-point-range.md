# Operating point over the whole range of process, supply and temperature

Figures here are from the ac bench with the extracted DACA and the other cells as schematics, run by `make grid` (scripts/grid.py, codes 0 and 7) and by hand with scripts/run, unless a line names a signoff run.

## Failure

The starting guesses of 9a4022a were fitted to the signoff corners only: one set per process, told apart by the NMOS oxide factor, with a supply slope taken between fast_hot at 1.08 V and 1.32 V, and no temperature term, because a .nodeset cannot read the temperature. At the 45 combinations of the five process corners, 1.08, 1.2 and 1.32 V and -40, 27 and 85 C (make grid on those guesses), tt at 1.2 V and -40 C found no operating point at either code: gmin stepping, true gmin stepping and source stepping failed, and the transient fallback stopped on a time step too small. Ten more combinations (tt, ff and sf at -40 C at every supply, and ss at 1.08 V and 85 C) solved only through gmin stepping. The guesses also named 24 nets per DACA that exist only in the extracted cell (net_12_205_11_34 and the like), and a .nodeset on a missing net whose value is an expression stops ngspice with a syntax error, so no filter bench ran on the schematics.

## What did not serve

- No guesses at all. With ngspice's default dynamic gmin stepping, the operating point of code 7 at tt, 1.2 V, 27 C fell back to a transient. With gminfactor=2 or 1.5 every one of nine single operating points solved, and gave the same node voltages as the guessed solution within 1 uV, but the full ac bench at slow_cold still lost one of its nine operating points, and sample 19 at slow_cold failed at gminfactor=2. Each operating point also took 5 to 20 s instead of about 2 s.
- Guesses at vdd/2 on every node that sits at vcm. Every case still needed gmin stepping.
- The cmfb boost. With its tail switched off (a copy of the cell, not the product) six single operating points solved, but the full ac bench without guesses still lost at least one code in 7 of 9 runs (slow_cold with and without mismatch, fast_hot at 1.08 V, tt at -40 C). The stacked output pair of the down rectifier (Mdo and Mdos, both off at balance) leaves the node between them at a level that only leakage sets; a single 1u/32u device in its place made the six single points solve but not the full ac bench (7 of 10 runs lost a code). The cell is unchanged.
- Guesses fitted over the whole range but without the DACA's unlabelled nets. All 45 combinations solved, but 4 of the 30 mismatch samples at slow_cold (10, 12, 16, 23) fell back to a transient (signoff sim of the ac bench at slow_cold), and three more needed gmin stepping.

## Fix

- scripts/guesses.py (`make guesses`) solves an operating point for every process corner, supply of the range and code at 27 C from the committed guesses, and carries each by two dc sweeps of the temperature to -40 C and 85 C, where every point solved by continuation. Each node's guess is a least-squares fit over those 120 sweeps: per process corner (told by the NMOS and PMOS oxide factors) a level for each code, plus terms in vdd, temperature, temperature squared and their product. Every fit lies within 10 mV of every point.
- temp_c, the temperature in the guesses, defaults to 27 C. Every filter deck sets it from ngspice's own temp variable before its first analysis (alterparam temp_c=$temp, then reset), and the model bench writes it from the corner's header.
- The DACA's layout script labels the drains of every unit (pu0p to pu7p) and every removal sink (nu0p to nu7p, and their n twins) with the schematic's names. Units of one bit are interchangeable, so the extraction had named their nets by position. Every guessed net now exists in both views, and the drawn DACA still passes DRC and LVS (signoff run of signoff/daca.toml, only drc and lvs).
- Nodes that the code drives (the DACA switches' gates) still get no guess, so a code-wiring slip is not started at the healthy circuit's states.

With the new guesses, `make grid` solves all 45 combinations directly, and the signoff sim of the ac bench at slow_cold solves all 30 samples directly (f0 ratio 0.971 to 0.989, Q 0.679 to 0.736, 9 CPU-minutes). The ac bench runs on the schematics (`signoff sim signoff/denbi.toml ac --schematic`, tt: f0 ratio 0.981, Q 0.700 to 0.726). These runs were made on the working tree of aff2858.

## The 45 combinations

`make grid` on commit b9637a4 (JOBS=4), the ac bench at codes 0 and 7 with the extracted DACA and the other cells as schematics; the passives are at wcs for ss, bcs for ff and typical otherwise. "direct" means the operating point solved from the guesses without gmin or source stepping. No combination is a miss. The f0 ratio is code 7's f0 over eight times code 0's.

| process | vdd (V) | temp (C) | operating point | f0 code 0 (kHz) | f0 code 7 (kHz) | f0 ratio | Q code 0 | Q code 7 | solver |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.08 | -40 | solved | 98.1 | 769.7 | 0.981 | 0.696 | 0.724 | direct |
| tt | 1.08 | 27 | solved | 110.1 | 861.2 | 0.978 | 0.699 | 0.734 | direct |
| tt | 1.08 | 85 | solved | 120.3 | 934.2 | 0.971 | 0.701 | 0.749 | direct |
| tt | 1.2 | -40 | solved | 98.4 | 773.8 | 0.983 | 0.696 | 0.720 | direct |
| tt | 1.2 | 27 | solved | 110.6 | 868.5 | 0.981 | 0.700 | 0.729 | direct |
| tt | 1.2 | 85 | solved | 121.3 | 947.4 | 0.976 | 0.702 | 0.741 | direct |
| tt | 1.32 | -40 | solved | 98.8 | 777.4 | 0.984 | 0.695 | 0.717 | direct |
| tt | 1.32 | 27 | solved | 111.1 | 874.4 | 0.984 | 0.700 | 0.725 | direct |
| tt | 1.32 | 85 | solved | 122.1 | 957.1 | 0.980 | 0.703 | 0.736 | direct |
| ss | 1.08 | -40 | solved | 72.5 | 568.3 | 0.979 | 0.693 | 0.720 | direct |
| ss | 1.08 | 27 | solved | 82.0 | 640.8 | 0.977 | 0.696 | 0.727 | direct |
| ss | 1.08 | 85 | solved | 90.5 | 703.0 | 0.971 | 0.696 | 0.736 | direct |
| ss | 1.2 | -40 | solved | 72.8 | 572.2 | 0.983 | 0.693 | 0.713 | direct |
| ss | 1.2 | 27 | solved | 82.3 | 647.0 | 0.982 | 0.696 | 0.718 | direct |
| ss | 1.2 | 85 | solved | 91.2 | 713.5 | 0.978 | 0.697 | 0.725 | direct |
| ss | 1.32 | -40 | solved | 73.0 | 574.4 | 0.984 | 0.692 | 0.710 | direct |
| ss | 1.32 | 27 | solved | 82.6 | 650.5 | 0.984 | 0.697 | 0.715 | direct |
| ss | 1.32 | 85 | solved | 91.6 | 719.5 | 0.982 | 0.699 | 0.721 | direct |
| ff | 1.08 | -40 | solved | 141.5 | 1109.7 | 0.980 | 0.701 | 0.738 | direct |
| ff | 1.08 | 27 | solved | 156.7 | 1222.9 | 0.975 | 0.706 | 0.757 | direct |
| ff | 1.08 | 85 | solved | 168.3 | 1301.8 | 0.967 | 0.710 | 0.783 | direct |
| ff | 1.2 | -40 | solved | 142.2 | 1117.5 | 0.982 | 0.700 | 0.733 | direct |
| ff | 1.2 | 27 | solved | 157.8 | 1236.6 | 0.979 | 0.706 | 0.750 | direct |
| ff | 1.2 | 85 | solved | 170.3 | 1324.2 | 0.972 | 0.710 | 0.773 | direct |
| ff | 1.32 | -40 | solved | 142.8 | 1124.3 | 0.984 | 0.700 | 0.728 | direct |
| ff | 1.32 | 27 | solved | 158.8 | 1248.3 | 0.982 | 0.706 | 0.744 | direct |
| ff | 1.32 | 85 | solved | 171.8 | 1341.8 | 0.977 | 0.711 | 0.765 | direct |
| sf | 1.08 | -40 | solved | 98.1 | 769.7 | 0.981 | 0.696 | 0.724 | direct |
| sf | 1.08 | 27 | solved | 110.2 | 861.4 | 0.977 | 0.699 | 0.734 | direct |
| sf | 1.08 | 85 | solved | 120.6 | 935.9 | 0.970 | 0.700 | 0.748 | direct |
| sf | 1.2 | -40 | solved | 98.5 | 774.3 | 0.983 | 0.695 | 0.719 | direct |
| sf | 1.2 | 27 | solved | 110.7 | 869.5 | 0.982 | 0.699 | 0.727 | direct |
| sf | 1.2 | 85 | solved | 121.5 | 949.2 | 0.976 | 0.701 | 0.738 | direct |
| sf | 1.32 | -40 | solved | 98.8 | 777.9 | 0.984 | 0.695 | 0.716 | direct |
| sf | 1.32 | 27 | solved | 111.2 | 875.4 | 0.984 | 0.700 | 0.723 | direct |
| sf | 1.32 | 85 | solved | 122.2 | 958.8 | 0.980 | 0.702 | 0.733 | direct |
| fs | 1.08 | -40 | solved | 98.1 | 769.7 | 0.981 | 0.696 | 0.724 | direct |
| fs | 1.08 | 27 | solved | 110.0 | 860.3 | 0.978 | 0.700 | 0.736 | direct |
| fs | 1.08 | 85 | solved | 119.4 | 925.3 | 0.969 | 0.702 | 0.756 | direct |
| fs | 1.2 | -40 | solved | 98.4 | 773.7 | 0.983 | 0.696 | 0.721 | direct |
| fs | 1.2 | 27 | solved | 110.5 | 867.8 | 0.981 | 0.700 | 0.731 | direct |
| fs | 1.2 | 85 | solved | 121.1 | 945.0 | 0.975 | 0.703 | 0.744 | direct |
| fs | 1.32 | -40 | solved | 98.7 | 777.3 | 0.984 | 0.695 | 0.717 | direct |
| fs | 1.32 | 27 | solved | 111.0 | 873.8 | 0.984 | 0.701 | 0.726 | direct |
| fs | 1.32 | 85 | solved | 121.9 | 955.7 | 0.980 | 0.703 | 0.738 | direct |

45 of 45 combinations solved, 0 missed
