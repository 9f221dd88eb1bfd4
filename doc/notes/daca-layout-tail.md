# DACA layout: tail of the regulating amplifier

Each half of the regulating amplifier has a tail of 27 units of 3u/8u. The layout draws it as nine nmos devices of three fingers per half, each finger 3u/8u, turned on their side at the pitch of the unit array. A half's tail is 41 um wide and 25 um tall and stays within the width of the unit array, above the loads and the pair. LVS merges the 27 fingers with the schematic's single device of m = 27. The p half of the amplifier is drawn as the mirror image of the n half, loads and pair included.

## Failures met

Drawn as before, one device per unit at the pitch of the array, the tail of each half ran 124 um from the centre of the cell, which made the cell 250 um wide. The last four units of the n half then lay beyond the right end of the rails. LVS counted 81 nmos devices where the schematic has 77, parallel devices merged, and left their sources and drains unmatched (`signoff run signoff/daca.toml --only drc,lvs` on the unchanged script). The multi-finger devices fix this.

With the tail 25 um tall, the pair sat more than 20 um from the substrate tap of the rail above the tail. DRC reported 4 LU.b markers on the pair devices at y = 60.75 um (same command, first run with the multi-finger tail). A vss rail with its own psc tap row now runs under the tail. The layout then passes DRC, LVS and PEX, and the planted steering fault fails LVS as it must (`signoff run -j 2 signoff/daca.toml`).

## Extracted wiring

The figures below are the sum of every capacitor on each net in the netlist of `signoff extract signoff/daca.toml daca`, so they are extracted. The former column is the layout with the amplifier before its resize, extracted against its own schematic (layout script and schematic of commit d271fb4).

| Net | Former amplifier (fF) | Resized amplifier (fF) |
|---|---|---|
| gp | 28.0 | 23.2 |
| gn | 26.4 | 21.3 |
| inp | 4.3 | 4.3 |
| inn | 4.5 | 4.5 |
| sp | 3.2 | 2.1 |
| sn | 3.0 | 1.9 |
| outp | 51.0 | 51.0 |
| outn | 47.9 | 47.9 |
| tailp | 15.4 | 34.1 |
| tailn | 14.4 | 33.3 |
| whole cell (daca.wiring_fF) | 873 | 1015 |

The tail nets carry twice their former wiring. Most of it is 19 fF to vbn, from the drain lines that cross the tail's own gates and from the tail and vbn tracks beside each other. In the stb bench at tt (seed 1, no mismatch, the other blocks as schematics), the extracted DACA gives rgc_pm 53.0 deg, against 51.1 deg with the schematic DACA, which carries no estimated wire load (runs build/check/stb_tt_ext and build/check/stb_tt_sch). DACA1 reads 54.8 and 56.5 deg at codes 0 and 7, and DACA2 53.1 and 53.0 deg, on the extracted DACA.

## Gain ratio

On the extracted DACA the daca_gain_ratio row reads 0.9670 at tt, 0.9785 at slow_cold and 0.9478 at fast_hot, below the 0.95 of the row at fast_hot (`signoff run -j 2 signoff/daca.toml`). The same deck with the schematic DACA in place of the extracted one reads 0.9665 at tt and 0.9475 at fast_hot (schematic, runs build/check/daca_tt_sch and build/check/daca_fast_hot_sch), so the miss comes from the resized amplifier and not from its wiring. With the amplifier before its resize, the row read 0.9908, 0.9957 and 0.9700 on the extracted DACA of commit d271fb4.
