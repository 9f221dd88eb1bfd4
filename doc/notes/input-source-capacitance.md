# Input source capacitance

CF1's regulating loop has X1 as its dominant pole, and the capacitance on X1 is mostly the source's. The amplifier was sized for the 1 pF of the characterised Norton source (note on CF1 bandwidth bought with tail current), so the loop loses its margin as the capacitance on the input pin falls. Every bench of the project carries that 1 pF, so no bench showed it, and neither the README nor the datasheet said that the capacitance is a condition of use.

The figures come from transient and loop-gain runs of the whole filter at tt with the source capacitance lowered, made when the documents were reviewed. Their decks were not kept in the repository and were not run again for this note. For the step, the filter was at code 0 with the outputs loaded by 20 kohm of rppd to vdd/2, the 10 uA reference and the code lines through sg13g2_buf_1, and a 20 nA differential step was applied to the Norton source of 1 Mohm.

| capacitance on each input pin | response to the step |
|---|---|
| 1 pF | 32 uV differential peak to peak 0.45 to 0.6 us after the step |
| 0.1 pF | decays |
| 50 fF | grows from 12 mV peak to peak (0.1 to 0.2 us) to 59 mV (0.45 to 0.6 us) |
| 1 fF | oscillates near 58 MHz without decay, about 98 mV peak to peak 0.45 to 0.6 us after the step |

With 0.2 pF on each pin, CF1's loop keeps 26 to 31 degrees of phase margin at tt (codes 0 and 7), against 58 to 64 degrees with 1 pF.

The fix is in the documents. The Ports tables of the README and the datasheet give 1 pF to vss on each input pin as a condition of use, the source's own or a capacitor added beside it, and the datasheet's conditions say that the loop oscillates with a source of far less capacitance. The circuit is unchanged.
