# Bias branch currents of the cmfb and bias cells

Figures here are from .op runs of the whole filter on the schematic at code 0 (hand runs through scripts/run, no mismatch).

The first cmfb ran its pair on a 1u/16u tail (0.28 uA as drawn, split into two 0.14 uA sides) and charged its integrator with a one-sixteenth copy of about 9 nA. The bias cell's vcm divider carried 0.3 uA at tt and about 0.2 uA at slow_cold, where rhigh is near 1.45 times its typical value. The first cell's currents are its drawn values and were not simulated again here.

Every bias branch of the new cmfb carries 0.2 uA or more at slow_cold and fast_hot:

| branch | slow_cold | fast_hot |
|---|---|---|
| linear pair, each side (Mta, Mtb, Mpa, Mpb) | 0.59 uA | 0.56 uA |
| linear copies into vi (Mpo, Mpbc, Mnb, Mno) | 0.31 uA | 0.30 uA |
| boost tail (Mbt) | 0.95 uA | 1.05 uA |
| boost sides and their NMOS line (Mpba, Mpbb, Mna) | 0.47 to 0.49 uA | 0.50 to 0.56 uA |
| rectifier branches (Mua, Mdb) | 0.47 to 0.54 uA | 0.50 to 0.62 uA |
| threshold currents (Muth, Mdth) | 0.25 uA | 0.25 to 0.29 uA |
| output stage tails (Mtc, Mtr) | 0.89 and 0.93 uA | 1.04 uA |
| vcmc diode (Md) | 0.99 uA | 1.06 uA |

The rectifier diodes and their output devices (Mud, Muo, Mdd, Mdo) are off at balance by design and carry 3 nA or less at fast_hot. In the bias cell the start-up device Msu and the clamp Mclamp are off once the supply is up. The vcm divider is now 1.4 Mohm per side, about 0.29 uA at slow_cold, and every other branch of the bias cell carries 1 to 10 uA. The bias lines at tt moved by less than 0.01% with these changes (vcm 0.59997 V, vbn 0.34831 V, vbnc 0.44492 V, vbp 0.65335 V, vbpc 0.59102 V, vrz 0.55374 V).

The supply current at code 0 is 968.5 uA at tt with the new cells. The two cmfb instances draw about 6.5 uA each, 8 uA more in all than the first cells.

The threshold currents Muth and Mdth are now a quarter of the boost tail, about 0.25 uA at the nominal corners (drawn value, not simulated again here; see the note on the start-up boost for the change from an eighth), and the up boost's output passes through a ceiling device Muc that carries no current at balance. The power bench at tt read 1.11 mW with these cells (signoff run, schematic cells and extracted DACA), against the specification's 1.5 mW. The Monte Carlo operating point is in the note on the operating point lost at slow_cold.
