# DENBI

DENBI is a fully differential, current-mode, second-order universal filter for the IHP SG13G2 process (ihp-sg13g2 PDK). It sits between the current-output sensor interface of a low-power microcontroller and its ADC. It takes a differential input current of up to 1 uA peak and returns low-pass, band-pass and high-pass output currents. A 3-bit code sets both digitally adjustable current amplifiers (DACAs) to the gain A = 1 + code, so f0 steps in proportion to A (110.6 kHz to 868.5 kHz at tt, untrimmed, and with the corners as the datasheet's Absolute f0 range gives) while Q stays near 0.707. The supply is 1.08 V to 1.32 V, the temperature range is -40 C to 85 C, and no figure is trimmed.

The filter is the two-DACA signal-flow-graph biquad of L. Langhammer and J. Jerabek ("Fully Differential Universal Current-Mode Frequency Filters Based on Signal-Flow Graphs Method", section III.B), with both DACAs at the inputs of the integrators, so the voltage on a state node at f0 does not depend on the code.

```
 inp ─► X1 ─CF1─► DACA1 ─► N1 ─R1─► X2 ─CF2─► DACA2 ─► N2 ─R2─► X3 ─CF3─► lpp
        ▲     └─► hpp       │5p+Rz1     ▲    ├─► bpp      │5p+Rz2     ▲   ├─► X1 (loop)
        │                   ◄── CF2 of half n              ◄── CF3 of half n
        └──────────────────────────────────── CF2 (damping) ◄─┘          └── CF3 (loop)
 half n is the mirror image; cmfb1 and cmfb2 hold the common mode of N1 and N2 through the
 DACAs' removal sinks, and bias makes the lines from the 10 uA reference
```

| block | cell | contents |
|---|---|---|
| input follower (CF1, both halves) | mocf (xschem) | regulating amplifier driving a PMOS gate line, cascoded class-A outputs at 1 uA, input branch with a matched bleed for the source's 1 pF |
| inner followers (CF2 and CF3, four) | mocf_inner (xschem) | the same structure sized for the small capacitance of X2 and X3 |
| DACA (two, both halves each) | daca with its subcells daca_unit and daca_steer (xschem, drawn in layout/daca.tcl) | active input, fixed unit and 1, 2, 4 units of 1.5 uA steered by the code, removal sinks on vcmc |
| common-mode feedback (two) | cmfb (xschem) | 10 Mohm rhigh sense strings, degenerated linear path into the integrator, a normally-off start-up boost into its capacitor, output on vcmc |
| bias | bias (xschem) | unit lines, wide-swing cascode gates, vcm, and the vrz servo of the phase-lead devices |
| filter | denbi (spice/denbi.sp) | the six followers, two DACAs, 5 pF cap_cmim state capacitors over phase-lead networks, R1 = 2 x 90 kohm and R2 = 4 x 90 kohm rhigh per half |
| code register | denbi_ctrl (rtl/denbi_ctrl.sv) | 3-bit register with a load strobe, reset to code 0 |

## Results

The figures below come from the clean-clone run of `.ci/run` on commit b9637a4 (signoff run on the six configurations under signoff, then make model and make datasheet), read from its report and run folders. Every transistor row is simulated with the DACA extracted from its layout (capacitance only) in both positions and the other cells as schematics, so "extracted" below means the extracted DACA in a schematic filter. Model rows come from the behavioural model, whose parameters the model bench derives from block simulations at the same corner. Corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, res and cap wcs) and fast_hot (ff, 1.32 V, 85 C, res and cap bcs). The filter's configuration ended SIGNOFF PASS in that run; the configurations of the DACA, the input follower, the inner follower, the common-mode loop and the bias ended SIGNOFF OPEN, each on its one row that stands in signoff/pending until the cells of its bench are drawn. doc/datasheet.md holds every row with the responses, the model's records and the design choices.

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| f0_ratio | 0.95 to 1.05 | 0.981 | 0.979 | 0.977 | met, extracted |
| q_min | 0.62 or more | 0.700 | 0.693 | 0.711 | met, extracted |
| q_max | 0.80 or less | 0.729 | 0.720 | 0.765 | met, extracted |
| passband | 1.0 dB or less | 0.57 dB | 0.52 dB | 0.72 dB | met, extracted |
| lp_stopband (own row) | -30 dB or less | -35.6 dB | -38.3 dB | -30.6 dB | met, extracted |
| HP peak above f0, BP at f0/100 (printed) | none | 0.65 dB, -24.4 dB | 0.83 dB, -24.8 dB | 1.06 dB, -22.9 dB | printed |
| q_max_fast_low_supply (own row, fast_hot at 1.08 V) | 0.80 or less | | | 0.783 | met, extracted |
| passband_fast_low_supply (own row, fast_hot at 1.08 V) | 1.0 dB or less | | | 0.87 dB | met, extracted |
| f0_ratio_mc (30 samples) | 0.95 to 1.05 | | 0.971 to 0.989, all 30 samples | | met, extracted |
| q_min_mc, q_max_mc (30 samples) | 0.62 to 0.80 | | 0.679 to 0.736, all 30 samples | | met, extracted |
| thd | -40 dB or less | -65.3 dB | -59.9 dB | -63.2 dB | met, extracted |
| thd_headroom (own row) | -40 dB or less | | -50.3 dB | | met, extracted |
| offset_gain1 (3 sigma, 30 samples) | 0.3 uA or less | 0.261 uA | | | met at tt; missed at slow_cold (0.310 uA), open |
| offset_gain8 (3 sigma, 30 samples) | 0.3 uA or less | 0.229 uA | | | met, extracted |
| power | 1.5 mW or less | 1.109 mW | | | met, extracted |
| function_tt (250 kHz tone, code 0 to 7 through denbi_ctrl) | 1.0 dB or less | 0.05 dB | | | met, extracted |
| cmfb_pm | 45 deg or more | 87.5 deg | 91.5 deg | 80.2 deg | met, extracted |
| rgc_pm | 45 deg or more | 56.2 deg | 54.5 deg | 55.8 deg | met, extracted |
| startup | 50 us or less | 25.5 us | 19.5 us | 13.4 us | met, extracted |
| daca_gain_ratio_drawn (own row) | 0.95 to 1.05 | 0.991 | 0.996 | 0.967 | met, extracted |
| daca_gain_ratio (DACA configuration) | 0.95 to 1.05 | 0.991 | 0.996 | 0.967 | pending, cells of its bench not drawn |
| mocf_pm (input-follower configuration) | 45 deg or more | 65.2 deg | 61.3 deg | 68.1 deg | pending, schematic |
| mocf_inner_pm (inner-follower configuration) | 45 deg or more | 56.5 deg | 54.5 deg | 60.9 deg | pending, schematic |
| cmfb_loop_pm (common-mode-loop configuration) | 45 deg or more | 96.5 deg | 96.6 deg | 103.9 deg | pending, schematic |
| bias_settle (bias configuration) | 30 us or less | 15.7 us | 19.1 us | 14.9 us | pending, schematic |
| model_f0 | 3% or less | 0.09% | 0.01% | 0.53% | met, model against extracted |
| model_f0_ratio (own row) | 0.95 to 1.05 | 0.982 | 0.979 | 0.979 | met, model |
| model_q_min, model_q_max (own rows) | 0.62 to 0.80 | 0.700 to 0.729 | 0.693 to 0.720 | 0.714 to 0.767 | met, model |
| logic_bench | 0 failures | 0 | | | met, RTL |
| logic_reset | 0 unknowns | 0 | | | met, RTL |
| flow_slack (slow and fast, 5% derate) | 0 ns or more | 0.237 ns | | | met, routed logic |
| flow_violations | 0 | 0 | | | met, routed logic |
| f0_abs (stretch) | 112.5 to 137.5 kHz | 110.6 kHz | | | missed |
| snr (stretch, estimate from .noise) | 55 dB or more | 47.0 dB | 47.6 dB | 46.9 dB | missed |

The slow_cold offset of offset_gain1 (0.310 uA) comes from the offset bench's Monte Carlo at slow_cold with the DACA extracted and the other cells as schematics, in the DENBI design review (section Review of the built filter), not from the run above. The rows of the four block configurations come from block benches (benches/blocks) in which the cell is fed by the bias cell, the bias by the Norton reference, and loaded by its next stage as in the filter; those cells are still schematics. The five planted faults each fail their item in the same run: the swapped code bits of DACA1 fail f0_ratio, code lines of both DACAs held at 0 fail function_tt, the half-size N2 capacitor fails model_q_max (the model takes C2 from the core), the dropped load strobe fails logic_bench, and a DACA unit wired to the wrong bit fails the DACA's LVS. `make grid` (outside CI) runs the ac bench at codes 0 and 7 over all 45 combinations of the five process corners, 1.08, 1.2 and 1.32 V and -40, 27 and 85 C; on b9637a4 (the extracted DACA, the other cells as schematics) every combination solved directly, with f0 ratios of 0.967 to 0.984 and Q of 0.692 to 0.783 (table in the note on the operating point over the whole range).

The drawn DACA passes DRC, LVS and extraction (`make drc`, `make lvs`, `make pex`).

![DACA layout](doc/daca_layout.png)

![LP, BP and HP at code 7](doc/response_tt_code7.png)

The picture shows the three responses at code 7 at tt, from `make sim CODE=7` on commit d2ff1d6 (schematic cells with the extracted DACA; f0 868.5 kHz, Q 0.729). Its flat floors far from f0 (BP below 10 kHz and the HP rise above 5 MHz) are the losses of the integrators at DC and the loop gain that the phase-lead networks leave at high frequency.

## Sign-off

The project needs the `signoff` command of this machine (`signoff help` describes it). It judges every row above from the project's own benches and is never edited or wrapped here. Its last line is the verdict, and only SIGNOFF PASS is signed off. The filter's configuration (signoff/denbi.toml) is signed off in the run above. The configurations of the DACA (signoff/daca.toml), the input follower (mocf.toml), the inner follower (mocf_inner.toml), the common-mode loop (cmfb.toml) and the bias (bias.toml) stay SIGNOFF OPEN while their rows stand in signoff/pending: signoff judges a row on the layout only when every cell of its bench is drawn, and only the DACA is drawn. DENBI as a whole is therefore not signed off.

## Getting started

On a fresh machine with the PDK under PDK_ROOT, from the project's root:

    make setup sim      # installs what the project uses, then the ac bench at tt, 1.2 V, 27 C, code 0
    make setup test     # installs, then the unit tests, signoff run on every configuration, make model and make datasheet

make setup installs the system packages it needs with apt and the Python packages (requirements.txt) into a virtual environment under build/venv, so it works where the system Python refuses pip installs and with an empty HOME. TEMP on the command line is the temperature of a bench and is kept away from the tools' own environment.

`make sim CORNER=ss VDD=1.08 TEMP=-40 CODE=5` prints f0, Q and the LP, BP and HP gains of that code and writes a picture of the three responses under build/sim/. `make mc CORNER=ss VDD=1.08 TEMP=-40` runs the ac bench over 30 fixed seeds and prints each sample and the worst. A corner name outside tt, ss, ff, sf and fs, or a code outside 0 to 7, stops with a message and simulates nothing. `make layout` draws the DACA with Magic under build/layout, and `make drc`, `make lvs` and `make pex` run signoff's layout checks on it and print their result. `make grid` runs the ac bench at codes 0 and 7 over all 45 combinations of process, supply and temperature (JOBS parallel runs, default 2), writes build/grid/table.md and exits 1 on a miss. `make guesses` refits the operating-point guesses (scripts/guesses.py) after a change to a cell. `make model CORNER=tt VDD=1.2 TEMP=27` checks the behavioural model against its known answer under Icarus and Verilator, derives its parameters from block simulations at that corner and writes its THD and noise records with plots under build/model. `make flow` places and routes denbi_ctrl with the stock OpenROAD flow under build/flow and prints its worst slack at the slow and fast corners and its count of routing violations. `make datasheet` writes doc/datasheet.md and its pictures from the last signoff run and the model's records, and runs either first when it is missing.

## Ports

| pin | direction | function |
|---|---|---|
| inp, inn | in | differential input current, held near vcm, and needs 1 pF to vss on each pin, the source's own or a capacitor added beside it (the characterised value) |
| lpp, lpn | out | low-pass output current, counted into the pins |
| bpp, bpn | out | band-pass output current |
| hpp, hpn | out | high-pass output current |
| b0, b1, b2 | in | code, from denbi_ctrl |
| iref | in | 10 uA reference current |
| vdd, vss | supply | 1.08 V to 1.32 V |

| denbi_ctrl pin | direction | function |
|---|---|---|
| clk | in | clock, 50 MHz, needed only around a load |
| rst_n | in | asynchronous reset, active low, gives code 0 |
| load | in | stores code on the rising clock edge while high |
| code[2:0] | in | new code |
| b[2:0] | out | code to both DACAs |

## Layout of the sources

| folder | contents |
|---|---|
| xschem | leaf cells mocf, mocf_inner, daca (with its switched unit daca_unit and bit steering daca_steer), cmfb and bias; `make netlist` writes their SPICE netlists to build/netlist |
| layout | the DACA's Magic script, drawn with the kit's device generators |
| spice | the filter's top level and its core of instances |
| rtl | denbi_ctrl; `make rtl` synthesises it to the kit's standard cells for the analog benches |
| flow | the design configuration, constraints and timing script of denbi_ctrl for the stock OpenROAD flow |
| benches | plain ngspice testbenches of the filter, and block benches under benches/blocks |
| measure | the project's measurements (f0 and Q, THD, settling, loop gain, gain error), with tests under tests |
| signoff | the signoff configurations of the filter, the DACA, the followers, the common-mode loop and the bias, the locked limits and the pending list |
| scripts | the helpers of the Makefile: netlisting, the operating-point guesses, the 45-combination grid, the model's and Monte Carlo reports, the datasheet |
| tests | unit tests of the measurements and scripts; tests/faults holds the planted faults that signoff applies to a copy |
| doc | the design review table, a note on every design failure met (doc/notes), the layout picture |
