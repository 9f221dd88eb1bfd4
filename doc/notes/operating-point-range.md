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
