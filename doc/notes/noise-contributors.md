# Noise contributors at gain 8

Figures here are from one run of the noise bench at tt (1.2 V, 27 C, typical resistors and capacitors, seed 1, no mismatch) with `signoff sim signoff/denbi.toml noise --corner tt`, on the extracted DACA (capacitance only) in both positions and the other blocks as schematics, at commit b6b2aff5a4ac86d5cb03d462a2df1088cf36d1d7. The output is in build/cross/noise_tt. Like every noise figure of the project, it is an estimate from .noise.

The LP output noise current from 1 kHz to 1 MHz is 3.107 nA rms, and the SNR for 1 uA peak is 46.97 dB against the specification's stretch row of 55 dB. The stretch row is missed. Meeting it needs 1.26 nA rms, which is 6.1 times less noise power.

## Largest contributors

scripts/noise_report.py gives each device's share of the output noise power. The five largest contributors are the same device in both halves, so they are listed in pairs. In the extracted DACA, the input devices XMIP and XMIN are X41 and X39.

| contributor | device | noise per device | share per device | share of the pair |
|---|---|---|---|---|
| DACA2 input devices | XMIP, XMIN (1.5u/2u) | 0.746 nA | 5.76% | 11.5% |
| DACA1 input devices | XMIP, XMIN (1.5u/2u) | 0.709 nA | 5.21% | 10.4% |
| CF3 copy to the LP output | XMP1 (1u/2u) | 0.610 nA | 3.86% | 7.7% |
| CF2 copy to DACA2 | XMP1 (1u/2u) | 0.604 nA | 3.77% | 7.5% |
| CF2 damping copy to X1 | XMP3 (1u/2u) | 0.566 nA | 3.32% | 6.6% |

CF1's copy to DACA1 (XMP1, 3.32% per device), CF3's loop copy to X1 (XMP2, 3.31%) and CF1's input device (XMIN, 3.27%) follow closely. In each of these PMOS mirror devices about half of the noise power is flicker noise, 42% to 45% drain thermal noise and 8% to 9% induced gate noise.

By block, the followers give 64.6% (CF3 25.5%, CF2 20.9%, CF1 18.2%) and the DACAs 34.2% (DACA2 18.1%, DACA1 16.1%). The R1 and R2 strings give 0.8%, the source's 1 Mohm resistors 0.2%, and the cmfb, the bias cell, the Rz devices and the loads less than 0.1% together.

The noise is set by the PMOS mirror devices at their class-A currents, not by the resistors. Removing their flicker noise alone would gain about 3 dB, so reaching 55 dB needs both parts lowered in every copy that reaches the LP output. A larger gate area lowers the flicker part, and a larger overdrive at the same current lowers the drain thermal part.

## Reading the noise summary

ngspice-45 prints, for each OSDI device, a total whose power does not equal the sum of its sources' powers (1.61 times that sum for a DACA input device). The sources of all devices add up exactly to onoise_total. The report therefore sums each device's sources in quadrature and fails when the sources do not add up to the total within 1%. It also reads source names with spaces, as the rhigh and rppd models name theirs, so the resistors are counted. Before this change the report ranked the printed totals, which gave 9.3% for a DACA2 input device and left out every resistor.
