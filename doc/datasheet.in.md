# DENBI datasheet

DENBI is a fully differential, current-mode, second-order universal filter for IHP SG13G2. It takes a differential current of up to 1 uA peak from a sensor interface and returns low-pass, band-pass and high-pass currents to an ADC. A 3-bit code sets both digitally adjustable current amplifiers (DACAs) to the gain A = 1 + code, so the pole frequency scales with A while Q stays near 0.707. The supply is 1.08 V to 1.32 V over -40 C to 85 C. No figure is trimmed.

The filter is the two-DACA signal-flow-graph biquad of L. Langhammer and J. Jerabek ("Fully Differential Universal Current-Mode Frequency Filters Based on Signal-Flow Graphs Method", section III.B), with both DACAs at the inputs of the integrators. Every active device is sg13_lv, the resistors are rhigh and the capacitors cap_cmim. The DACA is drawn and is simulated from its extracted layout; the other cells are xschem schematics with estimated wire loads.

## Block diagram

```
 inp ─► X1 ─CF1─► DACA1 ─► N1 ─R1─► X2 ─CF2─► DACA2 ─► N2 ─R2─► X3 ─CF3─► lpp
        ▲     └─► hpp       │5p+Rz1     ▲    ├─► bpp      │5p+Rz2     ▲   ├─► X1 (loop)
        │                   ◄── CF2 of half n              ◄── CF3 of half n
        └──────────────────────────────────── CF2 (damping) ◄─┘          └── CF3 (loop)
```

Half n is the mirror image. Two common-mode loops (cmfb) hold N1 and N2 at vcm through the DACAs' removal sinks, and the bias cell makes every bias line from the 10 uA reference. The ideal response of one half, with A = 1 + code, C1 = C2 = 5 pF, R1 = 180 kohm and R2 = 360 kohm, is

    D(s) = s² C1 C2 + s A C2 / R1 + A² / (R1 R2)
    LP = A² / (R1 R2 D)    BP = s A C2 / (R1 D)    HP = s² C1 C2 / D
    f0 = A / (2π √(R1 R2 C1 C2)) = A × 125 kHz      Q = √(R1 C1 / (R2 C2)) = 0.707

Output currents are counted into the pins, so LP is +1 at DC. f0 is read where the LP phase lies 90 degrees behind its value at f0/100, and Q is |LP(f0)| / |LP(f0/100)|. This rule reads an ideal section of Q = 0.707 at 1.0% above its pole frequency and at Q = 0.700.

## Ports

| pin | direction | function |
|---|---|---|
| inp, inn | in | differential input current, held near vcm, and needs 1 pF to vss on each pin, the source's own or a capacitor added beside it (the characterised value) |
| lpp, lpn | out | low-pass output current |
| bpp, bpn | out | band-pass output current |
| hpp, hpn | out | high-pass output current |
| b0, b1, b2 | in | code from denbi_ctrl |
| iref | in | 10 uA reference current |
| vdd, vss | supply | 1.08 V to 1.32 V |

The code register denbi_ctrl (SystemVerilog) stores code[2:0] on a rising edge of clk while load is high and drives b[2:0]. An asynchronous reset (rst_n low) gives code 0. The clock (50 MHz) is needed only around a load.

## Electrical characteristics

{{run}}

The corners are tt (typical, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, resistors and capacitors at their worst-case-slow values) and fast_hot (ff, 1.32 V, 85 C, best case). The input is a Norton source of 1 Mohm and 1 pF on each pin. The input followers' regulating loop relies on that capacitance, and with a source of far less capacitance, such as an interface wired close by on the same die, it oscillates. Each output is loaded with 20 kohm of rppd to vdd/2, and the code lines are driven through sg13g2_buf_1. "Transistors" means the extracted DACA (capacitance only) in both positions with the other cells as schematics. The rows of the other configurations come from each cell's block bench, where the cell is fed by the bias cell and loaded by its next stage as in the filter; those cells are not drawn yet, so the rows stand on the schematics (the DACA extracted where a bench holds it). A row marked pending or missed is not met, and its best figure is given.

{{characteristics}}

The offset rows are judged at tt. At slow_cold the gain-1 offset misses the specification's 0.3 uA (0.310 uA three-sigma of 30 samples), an open row, and gain 8 reads 0.273 uA there. These two figures come from the offset bench's Monte Carlo at slow_cold with the DACA extracted and the other cells as schematics, in the DENBI design review (section Review of the built filter), not from the signoff run above.

## Response

{{response}}

![LP, BP and HP at every code](datasheet_response.png)

## Pole frequency and Q against code

{{f0_q_table}}

![f0 and Q against code](datasheet_f0_q.png)

## Absolute f0 range

The absolute pole frequency is untrimmed. It follows rhigh and cap_cmim over the corners, while the ratio of f0 to code holds within the f0 ratio row. A start-up calibration against the microcontroller's clock is planned as later work, and it will need a code range beyond 1 to 8 to reach 125 kHz to 1 MHz at every corner.

{{f0_range}}

## Linearity

{{thd}}

## Noise

{{noise}}

## Mismatch

{{mismatch}}

![Monte Carlo spread at slow_cold](datasheet_mc.png)

## Power

{{power}}

## Layout

The DACA is drawn in Magic with the kit's device generators (layout/daca.tcl). Its PMOS mirror array and NMOS sinks are common-centroid, with the two halves interleaved, every binary group centred on the array and a dummy at each end of each row. The switches, cascodes and amplifier sit in rows beside the arrays. DRC, LVS and extraction are judged by the DACA's own signoff configuration. {{layout}}

![DACA layout](daca_layout.png)

## Design choices

### Resistor ratio and damping

R1 is two 90 kohm rhigh units and R2 four, so R1:R2 = 1:2 with unity damping sets Q = 0.707. The specification's alternative is equal resistors of about 255 kohm (the geometric mean of R1 and R2) with a damping copy of √2. Both give the same f0. The 1:2 split keeps every copy in the loop at unity, so a damping copy of √2 (a non-integer mirror ratio, drawn as a separate device group) is not needed. The cost of the split is the state-node swing: N1 swings half as much as N2 instead of both at the geometric mean (about 128 mV per side at typical).

{{swing}}

The window that the mirrors and cascodes leave on a state node is 0.25 V to vdd - 0.25 V (two Vdsat near 0.1 V and a margin, from the budgets of the DENBI architecture, section Budgets). The thd_headroom row checks the narrowest case in simulation: slow_cold with a three-sigma offset through R2 and vcm 30 mV low.

{{offset_choice}}

### Devices

| block | device | choice | reason |
|---|---|---|---|
| followers (mocf, mocf_inner) | input regulation | amplifier drives the PMOS gate line, X held at vcm with no diode in series | a regulated NMOS cascode under a PMOS diode needs 1.16 V at slow_cold |
| followers | mirror units | PMOS, w = 1 um, l = 2 um, vov 0.2 V | 2% copy sigma at 1 uA |
| followers | class-A bias | 1 uA per branch, twice the 0.5 uA peak per half | 50% modulation, even orders cancel between the halves |
| followers | NMOS sinks | four vbn units of w = 2 um, l = 8 um, two in series under two | 0.6% sigma at the unit current, off the signal path |
| CF1 (mocf) | regulating amplifier | 144 uA tail, 72 uA per side | the source's 1 pF on X1 needs a 17 MHz loop crossing at typical |
| CF2, CF3 (mocf_inner) | regulating amplifier | 80 uA tail, short pair, three short diodes | X2 and X3 carry about 0.3 pF, so a faster, lower-gain loop suffices with 50 fF added |
| DACA | units | fixed unit and binary array 1, 2, 4 of 1.5 uA, PMOS w = 1.5 um, l = 2 um | 1.5% copy sigma (22 nA) at 1.5 uA |
| DACA | steering | units always conduct and are steered to the output or dumped | the gate-line load and its pole do not change with code |
| DACA | input and removal sinks | NMOS w = 3 um, l = 8 um, 0.9% sigma | the input sink's error is multiplied by A with the signal |
| DACA | switches | l = 0.5 um | low leakage at fast_hot |
| cmfb | sense strings | 4 x rhigh 771 um per side, about 10 Mohm | loads a state node little beside R1, and spreads the string's capacitance so the midpoint follows at start-up (5 Mohm moved the f0 ratio by 3.5%) |
| cmfb | linear pair | degenerated by 0.36 Mohm between split tails | four times the gm of a 1.8 Mohm degeneration at a sixth of its offset |
| cmfb | start-up boost | 1 uA pair with rectifiers above a threshold of a quarter of its tail, into the integrator capacitor | brings a 0.4 V common-mode error into the linear range in about 10 us and leaves no step through Rz |
| cmfb | integrators | rhigh zero resistor and cap_cmim per loop, each sized for its own loop | the N1 loop crosses about 2.3 times lower than the N2 loop at the same code |
| bias | reference | ten sink units carry the 10 uA reference as a plain diode | a cascode in this path let iref float while the solver searched |
| bias | vcm | rhigh divider, 1.4 Mohm | vcm at vdd/2, the centre of the compliance window |
| bias | vrz servo | triode replica of Rz at 2 uA | the phase lead of Rz tracks the amplifiers' transconductance over corners |
| passives | state capacitors | 5 pF cap_cmim, 57.7 um square, over a triode Rz device on vrz | a fixed rppd or rhigh lead would not track the mirror lags (their ratio moves from 0.66 to 1.45 over corners) |
| passives | R1, R2 | 2 and 4 units of 90 kohm rhigh, 1 um x 60.7 um | one unit for both resistors, so their ratio tracks |
| passives | vcm decoupling | 2.4 pF cap_cmim to each rail | keeps one regulating loop's disturbance of vcm out of the others |
| top level | spare outputs | one PMOS diode load near vdd - 0.55 V | keeps unused follower outputs in saturation |

The sizes and the reason for each are beside the devices in the xschem cells and in spice/denbi_core.sp.

## Behavioural model

{{model}}

## Open rows

{{open}}

## About this datasheet

This file is written by `make datasheet` (scripts/datasheet.py) from doc/datasheet.in.md, the report and run folders of the last signoff run under build/signoff, and the model's records under build/model. Do not edit it by hand. The pictures datasheet_*.png are written by the same command.
