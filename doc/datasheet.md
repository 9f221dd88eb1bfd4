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

The figures come from the signoff run (make signoff) of commit c441bbb (verdicts SIGNOFF PASS for the filter, SIGNOFF OPEN for the DACA configuration, SIGNOFF OPEN for the input-follower configuration, SIGNOFF OPEN for the inner-follower configuration, SIGNOFF OPEN for the common-mode-loop configuration, SIGNOFF OPEN for the bias configuration), read from its report and run folders, and from the model's records of make model. A configuration ends SIGNOFF OPEN while a row of it stands in the pending list below.

The corners are tt (typical, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, resistors and capacitors at their worst-case-slow values) and fast_hot (ff, 1.32 V, 85 C, best case). The input is a Norton source of 1 Mohm and 1 pF on each pin. The input followers' regulating loop relies on that capacitance, and with a source of far less capacitance, such as an interface wired close by on the same die, it oscillates. Each output is loaded with 20 kohm of rppd to vdd/2, and the code lines are driven through sg13g2_buf_1. "Transistors" means the extracted DACA (capacitance only) in both positions with the other cells as schematics. The rows of the other configurations come from each cell's block bench, where the cell is fed by the bias cell and loaded by its next stage as in the filter; those cells are not drawn yet, so the rows stand on the schematics (the DACA extracted where a bench holds it). A row marked pending or missed is not met, and its best figure is given.

| row | limit | tt | slow_cold | fast_hot | from | status |
|---|---|---|---|---|---|---|
| f0_ratio | 0.95 to 1.05 | 0.9814 | 0.9794 | 0.9765 | transistors | met |
| q_min | 0.62 or more | 0.6999 | 0.6934 | 0.7107 | transistors | met |
| q_max | 0.8 or less | 0.7288 | 0.7200 | 0.7652 | transistors | met |
| f0_ratio_mc | 0.95 to 1.05 |  | 0.9708 to 0.9888 (30 samples) |  | transistors | met |
| q_min_mc | 0.62 or more |  | 0.6789 to 0.7015 (30 samples) |  | transistors | met |
| q_max_mc | 0.8 or less |  | 0.7062 to 0.7364 (30 samples) |  | transistors | met |
| thd | -40 dB or less | -65.30 | -59.94 | -63.24 | transistors | met |
| offset_gain1 | 0.3 uA or less | 0.2607 (3sigma of 30 samples) |  |  | transistors | met |
| offset_gain8 | 0.3 uA or less | 0.2290 (3sigma of 30 samples) |  |  | transistors | met |
| power | 1.5 mW or less | 1.109 |  |  | transistors | met |
| model_f0 | 3 % or less | 0.08946 | 0.009295 | 0.5304 | model | met |
| f0_abs | 112.5 to 137.5 kHz | 110.6 |  |  | transistors | missed (stretch) |
| snr | 55 dB or more | 47.03 | 47.65 | 46.87 | transistors | missed (stretch) |
| function_tt | 1.0 dB or less | 0.05208 |  |  | transistors | met |
| passband | 1.0 dB or less | 0.5747 | 0.5223 | 0.7242 | transistors | met |
| cmfb_pm | 45 deg or more | 87.53 | 91.50 | 80.17 | transistors | met |
| rgc_pm | 45 deg or more | 56.24 | 54.54 | 55.81 | transistors | met |
| startup | 50 us or less | 25.55 | 19.48 | 13.39 | transistors | met |
| logic_bench | 0 | 0 |  |  | RTL (Icarus) | met |
| logic_reset | 0 | 0 |  |  | RTL (Icarus) | met |
| flow_slack | 0 ns or more | 0.2370 |  |  | routed logic | met |
| flow_violations | 0 | 0 |  |  | routed logic | met |
| thd_headroom | -40 dB or less |  | -50.27 |  | transistors | met |
| lp_stopband | -30 dB or less | -35.57 | -38.33 | -30.60 | transistors | met |
| daca_gain_ratio_drawn | 0.95 to 1.05 | 0.9907 | 0.9960 | 0.9670 | transistors | met |
| q_max_fast_low_supply | 0.8 or less |  |  | 0.7831 at vdd=1.08 | transistors | met |
| passband_fast_low_supply | 1.0 dB or less |  |  | 0.8696 at vdd=1.08 | transistors | met |
| model_q_min | 0.62 or more | 0.7004 | 0.6933 | 0.7139 | model | met |
| model_q_max | 0.8 or less | 0.7289 | 0.7200 | 0.7666 | model | met |
| model_f0_ratio | 0.95 to 1.05 | 0.9816 | 0.9794 | 0.9786 | model | met |
| daca_gain_ratio (DACA configuration) | 0.95 to 1.05 | 0.9907 | 0.9960 | 0.9670 | schematic (block bench) | pending |
| mocf_pm (input-follower configuration) | 45 deg or more | 65.24 | 61.27 | 68.08 | schematic (block bench) | pending |
| mocf_inner_pm (inner-follower configuration) | 45 deg or more | 56.49 | 54.46 | 60.89 | schematic (block bench) | pending |
| cmfb_loop_pm (common-mode-loop configuration) | 45 deg or more | 96.51 | 96.55 | 103.9 | schematic (block bench) | pending |
| bias_settle (bias configuration) | 30 us or less | 15.67 | 19.09 | 14.90 | schematic (block bench) | pending |

The offset rows are judged at tt. At slow_cold the gain-1 offset misses the specification's 0.3 uA (0.310 uA three-sigma of 30 samples), an open row, and gain 8 reads 0.273 uA there. These two figures come from the offset bench's Monte Carlo at slow_cold with the DACA extracted and the other cells as schematics, in the DENBI design review (section Review of the built filter), not from the signoff run above.

## Response

The responses at tt, every code, from the ac bench of that run (transistors). At code 0 f0 is 110.6 kHz and Q 0.700, at code 7 868.5 kHz and 0.729.

![LP, BP and HP at every code](datasheet_response.png)

## Pole frequency and Q against code

| code | gain | f0 tt (kHz) | f0 slow_cold (kHz) | f0 fast_hot (kHz) | Q tt | Q slow_cold | Q fast_hot |
|---|---|---|---|---|---|---|---|
| 0 | 1 | 110.6 | 72.5 | 171.8 | 0.700 | 0.693 | 0.711 |
| 1 | 2 | 218.8 | 143.5 | 338.7 | 0.709 | 0.701 | 0.725 |
| 2 | 3 | 327.2 | 214.6 | 505.9 | 0.713 | 0.705 | 0.733 |
| 3 | 4 | 435.6 | 285.6 | 673.1 | 0.716 | 0.708 | 0.739 |
| 4 | 5 | 544.0 | 356.5 | 840.3 | 0.719 | 0.711 | 0.746 |
| 5 | 6 | 652.3 | 427.3 | 1007.4 | 0.722 | 0.714 | 0.752 |
| 6 | 7 | 760.4 | 497.9 | 1174.6 | 0.726 | 0.717 | 0.759 |
| 7 | 8 | 868.5 | 568.3 | 1341.8 | 0.729 | 0.720 | 0.765 |

![f0 and Q against code](datasheet_f0_q.png)

## Absolute f0 range

The absolute pole frequency is untrimmed. It follows rhigh and cap_cmim over the corners, while the ratio of f0 to code holds within the f0 ratio row. A start-up calibration against the microcontroller's clock is planned as later work, and it will need a code range beyond 1 to 8 to reach 125 kHz to 1 MHz at every corner.

| corner | f0 at code 0 (kHz) | f0 at code 7 (kHz) | 125 kHz to 1 MHz covered |
|---|---|---|---|
| tt | 110.6 | 868.5 | no |
| slow_cold | 72.5 | 568.3 | no |
| fast_hot | 171.8 | 1341.8 | no |

Over the three corners f0 at code 0 spans 72.5 kHz to 171.8 kHz (transistors, ac bench).

## Linearity

Transistors, 1 uA peak differential at f0/10 of each corner's own f0 at gain 4 (thd row): -65.3 dB at tt, -59.9 dB at slow_cold, -63.2 dB at fast_hot.

The model carries the sweep over amplitude and tone frequency at gain 4 at tt (make model), with odd terms fitted to dc sweeps of a follower and a DACA. It holds only these static terms, so it is a guide to the trend rather than a bound.

| input (uA peak) | f0/20 (dB) | f0/10 (dB) | f0/5 (dB) | f0/2 (dB) |
|---|---|---|---|---|
| 0.1 | -108.7 | -102.6 | -96.4 | -94.2 |
| 0.2 | -96.8 | -90.6 | -84.5 | -82.3 |
| 0.5 | -81.6 | -75.4 | -69.3 | -67.1 |
| 1 | -72.5 | -66.3 | -60.3 | -58.0 |
| 1.5 | -71.3 | -65.1 | -59.9 | -58.8 |
| 2 | -60.2 | -54.0 | -48.8 | -48.4 |

![THD of the model against input amplitude](datasheet_model_thd.png)

## Noise

The SNR of LP at gain 8 for a 1 uA peak input over 1 kHz to 1 MHz is an estimate from .noise of the transistors: 47.0 dB at tt, 47.6 dB at slow_cold, 46.9 dB at fast_hot, against the stretch goal of 55 dB (missed).

The model takes an input-referred white noise density for each code from .noise of the blocks composed through the filter's network at tt: 8.96 pA/√Hz at code 0 falling to 3.79 pA/√Hz at code 7. The composition gives an SNR of 46.4 dB at gain 8, and a seeded noise record of the model gives 46.2 dB (3.38 nA rms at LP). The model's noise is white, so below about 50 kHz its spectrum lies under the composed .noise, whose flicker part it leaves out.

![LP output noise of the model at gain 8](datasheet_model_noise.png)

## Mismatch

At slow_cold, 30 fixed-seed mismatch samples (transistors) give a worst f0 ratio of 0.971 to 0.989 and a Q of 0.679 to 0.736 over every code. The untrimmed LP output offset at tt is 0.261 uA at gain 1 and 0.229 uA at gain 8 (3 sigma about the mean of 30 samples).

![Monte Carlo spread at slow_cold](datasheet_mc.png)

## Power

At tt, gain 8, averaged over a transient (power bench, transistors). The reference's 10 uA is drawn from vdd in the bench and counted in the total.

| block | power (uW) |
|---|---|
| input followers CF1 (2) | 362.6 |
| inner followers CF2, CF3 (4) | 428.8 |
| DACAs (2) | 266.1 |
| common-mode loops (2) | 15.2 |
| bias | 19.2 |
| spare-output load | 5.1 |
| reference current and code buffers | 12.1 |
| total | 1109.2 |

## Layout

The DACA is drawn in Magic with the kit's device generators (layout/daca.tcl). Its PMOS mirror array and NMOS sinks are common-centroid, with the two halves interleaved, every binary group centred on the array and a dummy at each end of each row. The switches, cascodes and amplifier sit in rows beside the arrays. DRC, LVS and extraction are judged by the DACA's own signoff configuration. In the same run its configuration gave drc pass, lvs pass, pex pass, faults pass, with the verdict SIGNOFF OPEN.

![DACA layout](daca_layout.png)

## Design choices

### Resistor ratio and damping

R1 is two 90 kohm rhigh units and R2 four, so R1:R2 = 1:2 with unity damping sets Q = 0.707. The specification's alternative is equal resistors of about 255 kohm (the geometric mean of R1 and R2) with a damping copy of √2. Both give the same f0. The 1:2 split keeps every copy in the loop at unity, so a damping copy of √2 (a non-integer mirror ratio, drawn as a separate device group) is not needed. The cost of the split is the state-node swing: N1 swings half as much as N2 instead of both at the geometric mean (about 128 mV per side at typical).

The swing is the largest amplitude of N1 and N2 on one side over frequency and code for a 1 uA peak differential input, from the ac bench (transistors). The levels are the operating point at code 0 plus and minus that swing.

| corner | vdd (V) | N1 per side (mV) | N2 per side (mV) | vcm (V) | lowest level (V) | highest level (V) | headroom below (mV) | headroom above (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.2 | 101 | 189 | 0.600 | 0.412 | 0.789 | 162 | 161 |
| slow_cold | 1.08 | 140 | 267 | 0.540 | 0.274 | 0.807 | 24 | 23 |
| fast_hot | 1.32 | 75 | 130 | 0.660 | 0.532 | 0.792 | 282 | 278 |

The window that the mirrors and cascodes leave on a state node is 0.25 V to vdd - 0.25 V (two Vdsat near 0.1 V and a margin, from the budgets of the DENBI architecture, section Budgets). The thd_headroom row checks the narrowest case in simulation: slow_cold with a three-sigma offset through R2 and vcm 30 mV low.

The offset row at gain 1 reads 0.261 uA (3 sigma, transistors) against its 0.3 uA limit. The √2 damping copy of the equal-resistor choice would add about 13% to it, an estimate from the offset budget of the DENBI architecture (section Signal flow) that was not simulated, so about 0.295 uA, which would leave almost none of the margin.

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

The model (model/denbi_model.sv) is a real-number state-space biquad that runs under Icarus and Verilator with equal results. Its f0, Q and gain for each code come from block simulations at the same corner (every instance of the core alone, composed on the core's wiring), never from the filter's own response, and the model bench reads its f0 by the ac rule against the transistors' at every corner.

| figure | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| model_f0 | 3 % or less | 0.08946 | 0.009295 | 0.5304 |
| model_f0_ratio | 0.95 to 1.05 | 0.9816 | 0.9794 | 0.9786 |
| model_q_min | 0.62 or more | 0.7004 | 0.6933 | 0.7139 |
| model_q_max | 0.80 or less | 0.7289 | 0.7200 | 0.7666 |

At tt the model reads f0 110.7 kHz at code 0 and 869.2 kHz at code 7 (make model). The same network with ideal followers and DACAs puts code 0 near 126 kHz, so the followers' input impedance and the DACAs' own response account for the 12% by which the transistors fall below the ideal equations (note on the behavioural model).

## Open rows

- daca:spec:daca_gain_ratio: no layout of the cells around it yet: signoff judges the row on the layout only when every cell of its bench is drawn, and the DACA's bench holds the bias, cmfb and inner-follower cells, which are drawn in a later step, so the row stays open while its schematic item is met. The own row daca_gain_ratio_drawn of the filter's configuration runs the same bench on the extracted DACA at every corner and stands in (0.991, 0.996 and 0.967 at tt, slow_cold and fast_hot in the clean-clone CI run of b9637a4)
- mocf:spec:mocf_pm: no layout yet: mocf is drawn in a later step, and the row is judged on the layout only once the other cells of its bench (mocf_inner, cmfb, bias) are drawn too; the row is met on the schematic at tt, slow_cold and fast_hot with 65.2, 61.3 and 68.1 deg (clean-clone CI run of b9637a4)
- mocf_inner:spec:mocf_inner_pm: no layout yet: mocf_inner is drawn in a later step, and the row is judged on the layout only once the other cells of its bench (mocf, cmfb, bias) are drawn too; the row is met on the schematic at tt, slow_cold and fast_hot with 56.5, 54.5 and 60.9 deg (clean-clone CI run of b9637a4)
- cmfb:spec:cmfb_loop_pm: no layout yet: the cell is drawn in a later step; the row is met on the schematic at tt, slow_cold, fast_hot with 96.5, 96.6 and 103.9 degrees (clean-clone CI run of b9637a4)
- bias:spec:bias_settle: no layout yet: the cell is drawn in a later step; the row is met on the schematic at tt, slow_cold, fast_hot with 15.7, 19.1 and 14.9 us (clean-clone CI run of b9637a4)
- daca_bench_input: benches/daca.sp feeds each DACA input through an ideal 10 Mohm resistor and 30 fF capacitor that stand for a follower output, not through the follower cell, so the DACA's row and daca_gain_ratio_drawn are judged with ideal elements between blocks
- daca_tail_headroom: the DACA amplifier's tail units run at Vds 107 mV against a vdss of 144 mV at slow_cold, code 7 (80 mV with vcm 30 mV low), and the cmfb output stage's source at 125 mV against 172 mV; the operating-point check of vds - vdss is not built yet (figures from DENBI design review, section Review of the built filter)
- offset_slow_cold: the offset bench's Monte Carlo at slow_cold gives 0.310 uA three-sigma at gain 1 against the specification's 0.3 uA (0.273 uA at gain 8); the offset rows are judged at typical, and own rows at slow_cold are not built yet (figures from DENBI design review, section Review of the built filter)
- calibration: the start-up calibration of absolute f0 is not built: the trim bank ctrim, the oscillation limiter callim, the comparator calcmp and the controller's search; untrimmed f0 at code 0 spans 72.5 kHz at slow_cold to 171.8 kHz at fast_hot, so 125 kHz to 1 MHz is met only near typical
- function_tt_text: the locked row function_tt and the DENBI architecture (section Verification) describe the function bench with a 20 kHz tone; the bench uses 250 kHz, where the codes differ (DENBI design review, section Review of the built filter, finding 25), and the locked limits are copied unchanged, so the row's text stays wrong until the lock and the architecture are reissued
- schematic_view: only the ac bench has been run on the schematics (signoff sim of the ac bench with --schematic at tt on the working tree of aff2858); the other filter benches on the schematics and the datasheet's table of schematic beside extracted figures are not built (DENBI design review, section Review of the built filter, finding 37)
- f0_abs (stretch): missed, best 110.6 kHz against 112.5 to 137.5 kHz
- snr (stretch): missed, best 47.65 dB against 55 dB or more

## About this datasheet

This file is written by `make datasheet` (scripts/datasheet.py) from doc/datasheet.in.md, the report and run folders of the last signoff run under build/signoff, and the model's records under build/model. Do not edit it by hand. The pictures datasheet_*.png are written by the same command.
