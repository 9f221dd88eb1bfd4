# DENBI

DENBI is a fully differential, current-mode, second-order universal filter for the IHP SG13G2 process (ihp-sg13g2 PDK). It sits between the current-output sensor interface of a low-power microcontroller and its ADC. It takes a differential input current of up to 1 uA peak and returns low-pass, band-pass and high-pass output currents. A 3-bit code sets both digitally adjustable current amplifiers (DACAs) to the gain A = 1 + code, so f0 steps from 125 kHz to 1 MHz while Q stays at 0.707. The supply is 1.08 V to 1.32 V, the temperature range is -40 C to 85 C, and no figure is trimmed.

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
| DACA (two, both halves each) | daca (xschem, drawn in layout/daca.tcl) | active input, fixed unit and 1, 2, 4 units of 1.5 uA steered by the code, removal sinks on vcmc |
| common-mode feedback (two) | cmfb (xschem) | 20 Mohm rhigh sense resistors, integrator, output on vcmc |
| bias | bias (xschem) | unit lines, wide-swing cascode gates, vcm, and the vrz servo of the phase-lead devices |
| filter | denbi (spice/denbi.sp) | the six followers, two DACAs, 5 pF cap_cmim state capacitors over phase-lead networks, R1 = 2 x 90 kohm and R2 = 4 x 90 kohm rhigh per half |
| code register | denbi_ctrl (rtl/denbi_ctrl.sv) | 3-bit register with a load strobe, reset to code 0 |

## Results

The figures below come from `signoff run signoff/denbi.toml` on the schematics (every block as transistors, leaf netlists from xschem, estimated wire loads, no layout). Corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, res and cap wcs) and fast_hot (ff, 1.32 V, 85 C, res and cap bcs). A row is pending when it is unmet or not built; signoff/pending gives each reason.

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| f0_ratio | 0.95 to 1.05 | 1.005 | 1.015 | 0.989 | met |
| q_min | 0.62 or more | 0.688 | 0.680 | 0.701 | met |
| q_max | 0.80 or less | 0.719 | 0.686 | 0.795 | met |
| f0_ratio_mc (30 samples) | 0.95 to 1.05 | | 1.008 to 1.026 in 19 samples | | pending |
| q_min_mc, q_max_mc (30 samples) | 0.62 to 0.80 | | 0.662 to 0.705 in 19 samples | | pending |
| thd | -40 dB or less | -67.4 dB | -60.8 dB | -68.0 dB | met |
| offset_gain1 (3 sigma, 30 samples) | 0.3 uA or less | 0.237 uA | | | met |
| offset_gain8 (3 sigma, 30 samples) | 0.3 uA or less | 0.157 uA | | | met |
| power | 1.5 mW or less | 0.784 mW | | | met |
| function_tt | 1.0 dB or less | 0.40 dB | | | met |
| passband | 1.0 dB or less | 0.65 dB | 0.49 dB | 2.78 dB | pending |
| cmfb_pm | 45 deg or more | 59.3 deg | 48.5 deg | 64.6 deg | met |
| rgc_pm | 45 deg or more | 36.4 deg | 38.0 deg | 25.2 deg | pending |
| startup | 50 us or less | 74.5 us | 94.0 us | 48.0 us | pending |
| model_f0 | 3% or less | | | | pending, not built |
| logic_bench | 0 failures | | | | pending, not built |
| logic_reset | 0 unknowns | 0 | | | met |
| flow_slack, flow_violations | 0 ns or more, 0 | | | | pending, not built |
| f0_abs (stretch) | 112.5 to 137.5 kHz | 114.3 kHz | | | met |
| snr (stretch, estimate from .noise) | 55 dB or more | 46.3 dB | 47.0 dB | 45.9 dB | missed |
| thd_headroom (own row) | -40 dB or less | | -51.9 dB | | met |

![LP, BP and HP at code 7](doc/response_tt_code7.png)

The picture shows the three responses at code 7 at tt, from `make sim CODE=7` on the schematic. The flat floors far from f0 (BP at -35 dB below 10 kHz, LP near -27 dB and the HP rise above 5 MHz) are the losses of the integrators at DC and the loop gain that the phase-lead networks leave at high frequency.

## Sign-off

The project needs the `signoff` command of this machine (`signoff help` describes it). It judges every row above from the project's own benches and is never edited or wrapped here. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows stand in signoff/pending the verdict is SIGNOFF OPEN at best, and DENBI is not signed off.

## Getting started

On a fresh machine with the PDK under PDK_ROOT, from the project's root:

    make setup sim      # installs what the project uses, then the ac bench at tt, 1.2 V, 27 C, code 0
    make setup test     # installs, then the project's tests and signoff run on every configuration

`make sim CORNER=ss VDD=1.08 TEMP=-40 CODE=5` prints f0, Q and the LP, BP and HP gains of that code and writes a picture of the three responses under build/sim/. `make mc CORNER=ss VDD=1.08 TEMP=-40` runs the ac bench over 30 fixed seeds and prints each sample and the worst. A corner name outside tt, ss, ff, sf and fs, or a code outside 0 to 7, stops with a message and simulates nothing. `make layout` draws the DACA with Magic under build/layout, and `make drc`, `make lvs` and `make pex` run signoff's layout checks on it and print their result. `make model` and `make datasheet` say that the part is not built yet and fail.

## Ports

| pin | direction | function |
|---|---|---|
| inp, inn | in | differential input current, held near vcm |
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
| xschem | leaf cells mocf, mocf_inner, daca, cmfb and bias; `make netlist` writes their SPICE netlists to build/netlist |
| layout | the DACA's Magic script, drawn with the kit's device generators |
| spice | the filter's top level and its core of instances |
| rtl | denbi_ctrl; `make rtl` synthesises it to the kit's standard cells for the analog benches |
| benches | plain ngspice testbenches of the filter, and block benches under benches/blocks |
| measure | the project's measurements (f0 and Q, THD, settling, loop gain, gain error), with tests under tests |
| signoff | the signoff configurations of the filter and of the drawn DACA, the locked limits and the pending list |
| doc | the design review table, a note on every design failure met (doc/notes), the layout picture |
