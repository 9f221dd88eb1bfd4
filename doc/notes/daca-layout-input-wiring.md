# DACA layout: wiring on the inputs and gate lines

Figures here are from the stb bench at tt (seed 1, no mismatch) with the extracted DACA in both positions of the filter and the other blocks as schematics, each run in its own folder under build/check. The comparison is the same bench with the DACA schematic carrying its former estimated wire loads (20 fF on each gate line, 10 fF on each input, 20 fF on each output), run build/check/stb_tt_wired.

The first layout that passed DRC and LVS lowered the regulating loops' margins in the filter. DACA1 at code 0 fell from 37.5 to 29.2 deg, DACA2 at code 0 from 59.4 to 47.6 deg, and CF1 from 47.8 to 35.6 deg at code 0 and from 36.4 to 29.5 deg at code 7 (run build/check/stb_tt). Spacing the gate lines and the output tracks gave back 2 deg on DACA1 and DACA2 (run build/check/stb_tt3). On that layout the extracted netlist without its wiring capacitors restored the margins (run build/check/stb_tt_nocap). Removing only the capacitors of inp, inn, sp and sn brought back nearly all of it, while the gate lines (3.7 deg on DACA1), the amplifier tails, the outputs and the cascode gate lines each accounted for less (runs build/check/stb_tt_noin, stb_tt_nogate, stb_tt_notail, stb_tt_noout and stb_tt_nocasc).

The input and sense-pin tracks ran to port labels at the left edge of the cell, 35 um from the devices that they serve, which put 21 fF on each input node together with its sense pin. In the first layout the gate lines also ran in adjacent slots across the array, with 11.7 fF between them, which the differential signal sees twice. A vdd line between them cut that coupling to 1.6 fF but added more to vdd than it removed.

The inputs and sense pins are now labelled at their devices, so each carries 3 to 4.5 fF of wiring, and the gate lines are three slots apart with no line between them, at 28 fF each (3.4 fF to each other). With these changes the margins are DACA1 36.8 deg, DACA2 57.5 deg and CF1 47.2 and 36.7 deg (run build/check/stb_tt4), within 2 deg of the comparison. The rgc_pm row itself is still unmet, as it was on the schematic.
