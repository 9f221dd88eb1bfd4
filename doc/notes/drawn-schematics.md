# Drawn leaf schematics

The five leaf cells in xschem/ are drawn as schematics with wires. Until commit b4d6c0a every device stood alone with a net label on each pin, so none of them read as a circuit (Review of the first circuit, in the design review). The redrawn cells are the same circuits, device for device and net for net, as shown below.

| cell | drawing |
|---|---|
| mocf | regulating amplifier on the left (mirror load on top, pair, tail and its bias branch below), the gate line g running right to the input branch and the two output columns |
| mocf_inner | the drawing of mocf with four output columns |
| bias | reference and start-up on the left, then one column per bias line (vbpc, vbnc, vbp), the vrz servo and the vcm divider, each line ending at its port |
| cmfb | sense strings on the left, linear path with its split tails and mirrors, boost pair, up and down rectifiers into vic, and the output stage into vcmc |
| daca | half p above half n, each with the regulating amplifier, the input branch, the fixed unit and seven instances of daca_unit on the gate line and the output bus; three instances of daca_steer, one per code bit, on the right |
| daca_unit | one switched unit: mirror device, output and dump cascodes, removal cascode and dump, removal sink |
| daca_steer | one code bit: the inverter for its complement and the four gate switches with their pull devices |

## Conventions

- The vdd rail runs along the top and the vss rail along the bottom. Mirrors and cascodes are stacked in columns between them, with signal flow from left to right.
- A body is tied with a wire through the source where the source sits on the rail, and with a vdd or vss label otherwise.
- Bias lines (vbn, vbnc, vbp, vbpc, vcm, vcmc), code lines and the steering lines of the DACA reach their gates by label. Ports are iopins placed where the net is drawn, except bias ports, which are listed at the top left. Every other net is a wire, and inner nets carry a lab_wire with the name that the benches and the starting guesses use.
- The notes that give the reasons for the sizes stay beside their devices. Notes that the flat DACA repeated for every copy of a device are written once: the unit and steering notes in daca_unit and daca_steer, and one note for each group of three load diodes.
- The subcells keep every net name of the flat cell. The unit's two inner nodes (pu and nu) and the complement of each bit (bn) are ports, so they appear in the DACA as pu1p to nu7n and b0n to b2n, as before.

xschem joins a wire to every pin that lies on it, also in the middle of the wire, and it joins two crossing wires only where one ends on the other. The drawings route no wire over a pin that is not on its net, which matters for the MOS body pin, since it sits on the line between drain and source.

The repeated unit rows and the half n of the DACA were entered by copying the half p lines with shifted coordinates and changed names. The files are maintained by hand and no script generates them.

## Device names in the DACA

Inside the instances the device names are those of the flat cell without the index: MUO of instance XU3P was MUO3P, and MSAN of XS1 was MSAN1. ngspice names them xdaca1.xu3p.xmuo and xdaca1.xs1.xmsan. The fixed unit, the amplifiers and the input branches are drawn flat and keep their names. benches/blocks/daca_match.sp now reads the switched units through their instances. It gives the same unit errors as before (0.078 nA for the fixed unit and 1.998 nA for the switched units at tt, 1.2 V, 27 C), and the differential output error at code 0 and 7 moved from 4e-9 nA and 6e-10 nA to 2e-8 nA and 2e-7 nA, which is rounding in the solver.

The subcells are not listed in the cells of either signoff configuration. They have no layout of their own, and build/netlist/daca.spice holds their definitions after that of daca, so every bench that includes the DACA schematic, and signoff's LVS, find them there.

## Same circuits

`python3 scripts/compare_schematics.py b4d6c0a --keep build/compare` exports xschem/ of commit b4d6c0a and netlists every cell of both versions twice. netgen compares the netlists written in the kit's LVS format (MOS devices as M elements with their sizes) with the kit's setup file, and the sorted device lines of the simulation netlists are compared as text after the DACA's subcells are flattened with the names above. The same netgen comparison run directly on the simulation netlists treats the kit's MOS subcircuits as black boxes and compares no sizes, so it cannot show a size error. The LVS format closes that gap, and the text comparison covers the wire loads, which are black boxes in both.

| cell | netgen | devices in netgen | device lines | unconnected ports |
|---|---|---|---|---|
| mocf | match uniquely, no property errors | 23 | 29, equal | o3, o4 |
| mocf_inner | match uniquely, no property errors | 33 | 41, equal | none |
| bias | match uniquely, no property errors | 25 | 26, equal | none |
| cmfb | match uniquely, no property errors | 50 | 59, equal | none |
| daca | match uniquely, no property errors | 152 | 160, equal | vbp |

The unconnected ports are the same in both versions and are unconnected by design. netgen reports no other disconnected node. The script was checked against two planted slips in bias, a width changed from 16u to 15u (property error and a differing line) and a wire ending 10 units short of a drain (no match and a differing line). It exits non-zero in both cases.

`make netlist` from an empty build folder writes all five netlists with their .subckt lines, and daca.spice holds daca_unit and daca_steer.

## DACA layout against its new schematic

`signoff run signoff/daca.toml --only lvs` passes with the hierarchical schematic (169 devices and 74 nets on both sides, as before). signoff reads the subcells from the cell's netlist and flattens them. `signoff extract signoff/daca.toml daca` writes an extracted netlist that is byte for byte the one extracted from the flat schematic, because the nets keep their names.

## Figures before and after

Every run below is at tt with `-j 1`. The runs before used the netlists of commit b4d6c0a and the runs after those of the drawn cells, with the same extracted DACA in both. The run folders are under build/runs (given with `--out`).

| run | run folders | figure | before | after |
|---|---|---|---|---|
| `signoff sim signoff/denbi.toml ac --corner tt --samples 0` | before_ac_tt, after_ac_tt | f0_ratio_worst | 0.98136 | 0.98136 |
| | | q_min, q_max | 0.69985, 0.7288 | 0.69985, 0.7288 |
| `signoff sim signoff/denbi.toml daca --corner tt` | before_denbi_daca_tt, after_denbi_daca_tt | gain_ratio_worst | 0.99067 | 0.99067 |
| `signoff sim signoff/daca.toml daca --corner tt` | before_daca_daca_tt, after_daca_daca_tt | gain_ratio_worst | 0.99067 | 0.99067 |

Every figure that these benches print is equal to the last digit. Because the followers, the bias and the CMFB are schematics in these benches, the ac figures cover the redrawn cells, while the DACA figures cover only the extracted netlist, which did not change.

The whole DACA configuration was run once with the drawn cells (`signoff run signoff/daca.toml -j 2`). It ended SIGNOFF OPEN with lock, drc, lvs, pex and faults passed and only daca:spec:daca_gain_ratio open, which stands in signoff/pending. Its planted layout fault (daca_unit7_on_bit1) still fails LVS, with pon1, poff1, non1 and noff1 among the unmatched nets of the schematic.
