# Code register: logic bench and flow

The code register denbi_ctrl is checked in two ways. The logic bench simulates its RTL in Icarus with the behavioural model on its outputs. The flow takes the same RTL through the stock OpenROAD flow on ihp-sg13g2, routes it and times the routed block at the slow and fast standard-cell corners. Both are command benches of the filter's configuration (rtl and flow) with no analog corner.

## Logic bench

tests/rtl/logic_tb.sv drives denbi_ctrl from a 50 MHz clock and feeds b[2:0] into model/denbi_model.sv, which steps every 2 ns and reads the ideal parameter set (model/params_ideal.svh, copied to denbi_params.svh on the include path). Inputs change on the falling clock edge, half a period away from the edge that samples them. After every load the bench compares b, f0_hz and q with the loaded code, f0 being A x 125 kHz and Q 0.7071 within a relative 1e-9. A monitor fails any change of b away from a rising clock edge while reset is released.

| sequence | expected |
|---|---|
| reset with every input unknown, released with load low | b = 0, held over three edges |
| loads of codes 0 to 7, then 7 to 0 | each code stored on the one edge of its strobe |
| 7, 0, 5, 2, 5, 3, 4, 3 | every bit rises and falls, all together and against its neighbour |
| load raised 3 ns after an edge and dropped 5 ns later | no load, b holds |
| load low over eight edges, code toggled every cycle | b holds |
| 250 kHz tone of 1 uA, codes 1, 6, 0 and 7 loaded under signal | b, f0 and q follow, outputs finite, LP peak within 2 % of the ideal response, every output below 2 uA |
| reset asserted 4 ns after an edge with load high | b = 0 at once, no load over three edges, loads act again after release |

A watchdog ends the simulation after 20,000 clock cycles with no figure. tests/rtl/rtl.sh runs the reset test (tests/rtl/reset_tb.sv) and the logic bench and prints reset_unknowns and failures once each. The failures of the reset test's own load and hold checks are added into failures, so that row logic_bench judges them with the rest. The script exits non-zero when a tool is missing, a compile fails or a bench stops before its last line.

In `signoff sim signoff/denbi.toml rtl --corner tt` on commit 457ffd3 (run folder build/signoff/denbi.sim.rtl/spec) the figures were reset_unknowns = 0 and failures = 0. The LP peaks of the tone segments matched the ideal response to four digits (707.1 nA at code 1, 996.7 nA at code 6, 242.5 nA at code 0, 998.1 nA at code 7), and the largest output of the four segments was 1.176 uA. These figures come from the behavioural model with the ideal parameter set.

## Planted fault

tests/faults/ctrl_loads_without_strobe.patch removes the load condition, so the register takes the code on every rising edge. Applied by hand to a copy of commit 457ffd3, the rtl command printed failures = 20 (17 from the logic bench, 3 from the reset test) and exited 0, so row logic_bench fails with it. Without the patch it prints failures = 0.

## Flow settings

scripts/flow.sh runs the stock flow from $FLOW_HOME with DESIGN_CONFIG set to flow/config.mk and WORK_HOME in its own run folder (build/flow, or $SIGNOFF_DIR under signoff). It runs make from that folder, because the final report's extraction writes a file (denbi_ctrl.totCap) into the working directory. The flow stops at the final report, which writes 6_final.odb and the OpenRCX parasitics 6_final.spef, and no GDS is streamed.

| setting | value | reason |
|---|---|---|
| CORNERS | slow fast | the stock flow repairs one corner unless given both |
| SLOW_LIB_FILES, FAST_LIB_FILES | kit's sg13g2_stdcell slow_1p08V_125C and fast_1p32V_m40C | the same Liberty files as the timing check |
| TYP_LIB_FILES | kit's typ_1p20V_25C | synthesis maps against the kit's own files |
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog, as in scripts/synth.tcl |
| DIE_AREA, CORE_AREA | 100 x 100 um, core 64 x 64 um | the stock power grid needs the width (see below) |
| PLACE_DENSITY | 0.60 | |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.2 ns | repair leaves room for the 5 % derate of the check |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 binds the clock tree |
| MAKE_TRACKS | 0.48 um in x, 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | decap cells are left out |
| NUM_CORES | 2 | |

flow/denbi_ctrl.sdc gives the constraints of a microcontroller port clocked by the same 50 MHz clock.

| constraint | value |
|---|---|
| clock clk | 20 ns, 0.2 ns uncertainty |
| input delay of rst_n, load, code[2:0] | 6.0 ns max, 1.0 ns min, driven by sg13g2_buf_4 |
| output delay of b[2:0] | 6.0 ns max, 0 ns min |
| load on b[2:0] | 20 fF, the estimate of tests/rtl/ctrl_tran.sp |

rst_n is timed by its recovery and removal checks, so its release must come from the controller's clock like the other inputs.

## Timing check and violations

The routed block is timed by flow/timing.tcl in a separate OpenROAD run for each corner, with only that corner's Liberty file loaded. It reads 6_final.odb, the SDC above and 6_final.spef, propagates the clock and derates every cell and net delay by 0.95 early and 1.05 late. worst_slack_ns is the lowest setup or hold slack over both corners. Note that the parasitics come from the one OpenRCX rule set of the platform at both corners.

violations is the sum of the detailed router's final count of DRC violations (the last "Number of violations" of 5_2_route.log, which must equal the entries of 5_route_drc.rpt), the final antenna check's net violations in the same log, and the signal and clock nets of 6_final.odb with two or more pins and no wire. A missing report or a count that cannot be read stops the script with a non-zero exit.

## Results

From `signoff sim signoff/denbi.toml flow --corner tt` on commit 457ffd3 (run folder build/signoff/denbi.sim.flow/spec/flow/tt):

| figure | slow | fast | row limit |
|---|---|---|---|
| setup slack | 12.428 ns | 13.220 ns | |
| hold slack | 0.845 ns | 0.237 ns | |
| flow.worst_slack_ns | 0.237 ns | | 0 ns or more |
| flow.violations | 0 | | 0 |

The routed block holds 3 sg13g2_dfrbpq_1, 3 sg13g2_mux2_1, 8 input and output buffers, 3 clock buffers, a dummy clock load and 3 sg13g2_dlygate4sd3_1. The repair after clock-tree synthesis found 6 hold endpoints under the 0.2 ns margin and placed the delay cells on the Q outputs, in the hold-back loops of the register. The flow's own final report, which loads both corners and applies no derate, gave 12.493 ns of setup and 0.256 ns of hold slack. The stock flow took 43.8 s wall and 50.8 s of CPU time on 2 cores, and the two timing runs about 1 s each.

## Failures met

With CORE_UTILIZATION = 20 the flow sized the core at 31.2 um for the 201 um² of cells and stopped in the power grid with PDN-0185, which found 31.2 um too narrow for TopMetal1 straps of 40 um total width at their offset of 13.6 um. DIE_AREA and CORE_AREA now give a 64 um core, and the power grid is placed as in the stock platform.

The first logic bench filled its bit pattern from an unpacked array literal. The Icarus 12 of /usr/bin does not support that assignment and stopped at elaboration, while Icarus 13 of /usr/local/bin accepted it. The pattern is now a packed constant read in slices, and the bench runs under both.
