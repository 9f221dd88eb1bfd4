Design review
=============

The architecture (the document DENBI architecture) was reviewed before any design work, by readings that had only the specification (DENBI specification) and the architecture. The table keeps each finding with its failing case, the fix and the run that covers it. Cases A to C were found in a second reading of the architecture, and each was checked here by the shortest simulation that shows it. Figures in this first table come from the schematic, from the run named in the last column or in the fix.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - An NMOS cascode under a PMOS diode cannot hold X at 0.54 V at 1.08 V, slow, -40 C.
     - high
     - The regulating amplifier drives the common gate of the PMOS mirror, and the input branch reaches X through a wide-swing PMOS cascode, with no diode in series.
     - startup and ac at slow_cold; block bench mocf_ac at the three corners
   * - 2
     - N2 swings 262 mV per side at slow_cold, past a 0.30 V to 0.78 V window.
     - high
     - Cascodes are wide-swing on every state-node device. R1:R2 = 1:2 is kept. The window is checked in the THD run at slow_cold, where N2 spans 0.282 V to 0.801 V.
     - thd at slow_cold; thd_headroom (case 12)
   * - 3
     - Passive mirrors matched for 20 nA reach only 3 to 9 MHz.
     - high
     - Gate lines are driven by the regulating amplifiers, with diode units that set the gate-line pole. The followers reach 19 to 24 MHz and the DACAs 28 to 39 MHz of current bandwidth.
     - block benches mocf_ac and daca_ac; stb in the filter (rgc_pm)
   * - 4
     - The excess phase moves f0 and Q at first order, per loop segment.
     - high
     - Phase-lead networks under both state capacitors, sized from the simulated lags of the whole filter at code 7.
     - ac at the three corners (f0_ratio, q_min, q_max)
   * - 5
     - A fixed Rz does not track the lag over corners.
     - high
     - The triode devices take their gate from a servo that sets a replica to n Ut ln 4 over 2 uA, like the amplifier pairs' 1/gm. Half of Rz2 is rhigh, because the N2 lag in radians holds over corners.
     - ac at the three corners; Monte Carlo rows at slow_cold
   * - 6
     - CF1 with the source's 1 pF cannot have a low input resistance and 45 degrees, and HP peaks at 4 f0.
     - high
     - CF1 is sized on its own for the source's 1 pF, and CF2 and CF3 are a separate cell sized for their own small X nodes, which took most of the lag out of the followers (rows 13 and 20). The passband and rgc_pm rows are met at every corner (README results).
     - stb (rgc_pm, CF1 with 1 pF); ac passband
   * - 7
     - The offset budget left out the DACA input sink, the removal sinks, CF1's input sink and the CMFB devices.
     - medium-high
     - Every NMOS sink on a DC line is a cascoded 2u/8u or 3u/8u unit, the CMFB acts through the removal sinks' gate, and the offset row runs 30 samples of the whole filter.
     - offset (30 samples at typical)
   * - 8
     - The CMFB plant changes twelvefold with code, and 10 Mohm sense resistors left no margin at code 0.
     - medium
     - The sense strings were 20 Mohm and are now about 10 Mohm (4 x 771.25 um of rhigh per side), so that they follow the state nodes at start-up; 5 Mohm moved the f0 ratio to 0.951 by loading the state nodes at code 0 (note on the start-up boost). The integrator's zero is made of rhigh, like the sense pole. Margins are checked at codes 0 and 7: cmfb_pm reads 87.5, 91.5 and 80.2 degrees at tt, slow_cold and fast_hot (clean-clone CI run of d2ff1d6).
     - stb (cmfb_pm); block bench cmfb_loop; function
   * - 9
     - LP counted as current out of the pin starts at 180 degrees, so f0 at -90 degrees was never reached.
     - low
     - Output current is counted into the pins, and f0 is where the LP phase is 90 degrees behind its value at f0/100.
     - tests of measure.ac, including an inverted low-pass
   * - 10
     - THD at a fixed 50 kHz is not at f0/10 at the corners.
     - low
     - The thd bench measures f0 at gain 4 at its corner and sets the tone to f0/10.
     - thd
   * - 11
     - A free-running 50 MHz clock through a 20 kHz record gives about a million time points.
     - low
     - The clock runs for nine cycles around the load.
     - function
   * - A
     - A three-sigma offset of 0.1 uA per side in R2 and VCM 30 mV low push N2 out of its window at full scale, slow_cold.
     - medium
     - Held in part. With 0.1 uA of DC per side through R2 and vcm pulled 30 mV low, N2 spans 0.203 V to 0.821 V at slow_cold, past the 0.25 V edge as the case says, but THD was -51.9 dB against the -40 dB limit in the CI run of the first circuit and -49.8 dB on the schematic after the follower change (thd_headroom at slow_cold), so the row held. The case is kept as a row of the project's configuration.
     - thd_headroom at slow_cold
   * - B
     - f0 ratio, Q and THD bind on extracted transistors, and a DACA-only configuration has no filter bench to show layout lag.
     - medium
     - The drawn DACA is given its layout in the filter's configuration, so every row of the filter (f0_ratio, q_min, q_max, thd and the rest) simulates the extracted DACA in both positions, capacitance only. The DACA's own configuration judges daca_gain_ratio on the extracted cell alone (note on the drawn DACA's wiring in the filter).
     - every row of the filter's configuration; daca_gain_ratio and daca_gain_ratio_drawn
   * - C
     - The start-up figure passes if VCM never comes up, since the nodes then sit within 20 mV of it.
     - medium
     - The start-up measurement also requires vcm within 30 mV of half the supply and counts from the later of the two conditions; a record where vcm never arrives gives no figure, so the row fails.
     - startup; test of measure.settle with vcm stuck at 0 V

Review of the first circuit and of the revised plan
---------------------------------------------------

The first circuit was reviewed from its netlists, benches and CI waveforms, and the revised plan by a further reading (DENBI design review, sections Review of the first circuit and Review of the revised plan). The table gives each finding as the project met it, with the fix built here and the run that covers it. Unless a row says otherwise, figures are from the CI run named in the README's results (signoff run on the filter's configuration, the DACA extracted in both positions and every other cell as schematic).

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 12
     - Mismatch samples at slow_cold find no operating point, so the Monte Carlo rows are not judged.
     - high
     - Every bias branch of the cmfb and bias cells carries 0.2 uA or more (note on the CMFB branch currents). The linear path was stacked and less degenerated (offset sigma 21.8 mV to 3.5 mV at slow_cold, note on the CMFB offset) and the boost threshold raised to a quarter of its tail, since a supply ramp of a failing sample showed a rectifier at its conduction edge. The remaining failures were the solver's: direct Newton never converged from guesses fitted across corners, and gmin stepping then failed at random. scripts/guesses.py now solves an operating point after a supply ramp at every code at tt, slow_cold, fast_hot and fast_hot at 1.08 V, with the DACA extracted. Every core node gets a .nodeset picked by process, code and supply, except the 30 DACA switch gates, which follow the code lines that benches/codes.sp sets (note on the operating point). In the clean-clone CI run of d2ff1d6 all 30 samples at slow_cold solve with no transient fallback: f0 ratio 0.971 to 0.989, Q 0.679 to 0.736.
     - f0_ratio_mc, q_min_mc and q_max_mc on 30 samples at slow_cold; make mc at tt; measure.oplog after every bench, which fails a run whose operating point fell back to a transient
   * - 13
     - The phase-lead remainder A Rz/R lifts HP at 4 f0 by 2.78 dB at fast_hot, takes CF1's loop to 25 degrees at code 7 and leaves LP at 10 f0 near -27 dB.
     - high
     - The stage phases were measured in place before any change (note on the stage phase in the filter). CF2 and CF3 became their own cell, sized for their own X node without the 1 pF, CF1 got a short mirror, and the DACA amplifier short diodes and a small pair. The lead product at code 7 fell from 0.022 to 0.0044 at tt and from 0.047 to 0.013 at fast_hot. The fall-back was not needed and was not built.
     - passband, rgc_pm, the project's own lp_stopband row at every code and corner, and the stages bench
   * - 14
     - Start-up takes 74.5, 94.0 and 48.0 us against 50 us.
     - high
     - The cmfb integrator has a microamp linear path (a degenerated pair on 0.5 uA tails) and a normally-off boost pair whose rectifiers conduct only above a threshold of a quarter of the boost tail, with a ceiling device against windup. The boost now drives the integrator capacitor itself (port vic, below Rz), so it leaves no step through Rz when it stops, and the sense strings are about 10 Mohm, so the sense no longer lags the state nodes by 10 us at slow_cold (note on the start-up boost, with the hand runs that separated the causes). Start-up reads 25.5, 19.5 and 13.4 us at tt, slow_cold and fast_hot (clean-clone CI run of d2ff1d6).
     - startup at every corner; cmfb_pm
   * - 15
     - DACA1's own loop has 37.5 to 43 degrees while DACA2 has 55 to 61 degrees.
     - medium
     - The DACA amplifier got three short diodes (1.8u/0.5u) per side and an 8u/0.5u pair, so the input node stays small and the gate-line pole high, and each DACA input carries 20 fF of cap_cmim placed in the core. The difference came from the shared vcm line coupling the loops, which is now decoupled once in the core (note on regulating loops and the shared vcm).
     - rgc_pm, which includes DACA1 and DACA2 at codes 0 and 7
   * - 16
     - The noise bench read the voltage across the 20 kohm loads, whose own noise caps the figure at 54.8 dB.
     - medium
     - The bench reads the output noise current of the LP pins through a current-controlled source and writes each device's share. The five largest contributors (note on noise contributors) are the DACA input devices and three follower copies, and about half of each is flicker noise. The stretch row stays missed at about 47 dB.
     - snr (stretch), scripts/noise_report.py with its tests
   * - 17
     - Untrimmed absolute f0 does not cover 125 kHz to 1 MHz at every corner.
     - medium
     - No change in this circuit. The datasheet gives the untrimmed range at each corner: f0 at code 0 is 110.6, 72.5 and 171.8 kHz and at code 7 868.5, 568.3 and 1341.8 kHz at tt, slow_cold and fast_hot (clean-clone CI run of b2bffaf, extracted DACA). Calibration is left to later work as the specification allows, and needs a code range beyond 1 to 8.
     - ac at every corner (f0 of every code is printed); the datasheet's absolute f0 table (make datasheet); f0_abs (stretch)
   * - 18
     - The xschem cells have no wires and cannot be read as circuits.
     - low
     - The five xschem cells are drawn with wires, supplies at the top and bottom and stacks in columns. The DACA places a switched unit (daca_unit) seven times per half and a steering cell (daca_steer) once per code bit, so it has 237 symbols instead of about 800. Device names, sizes and net names are unchanged (note on the drawn schematics).
     - scripts/compare_schematics.py against the cells before the redraw (netgen matches uniquely for all five cells on the kit's LVS netlists, with equal sorted device lines); signoff's LVS of the drawn DACA against its new schematic, which also passes in the clean-clone CI run of b2bffaf; ac and daca at tt with the same figures before and after
   * - 19
     - The project's table gave a stale figure for the thd_headroom case.
     - low
     - Case A now names its run, and every figure in this document names the run that made it.
     - this document
   * - 20
     - The stage-bandwidth targets did not close the lead cap, and in-filter lags were twice the bandwidth estimate.
     - high
     - The budget is kept in phase measured in place at f0 of code 7 at each corner (stages bench, with the leads and the segment sums). The lead product is 0.0044, 0.0014 and 0.013 at tt, slow_cold and fast_hot against 0.02.
     - stages bench in the filter's configuration; passband, rgc_pm, lp_stopband
   * - 21
     - Scaling amplifier current with bandwidth would pass the power row, and DACA1's loop is not mended by smaller leads.
     - medium
     - Current was spent where the stage phase showed the lag (CF1 and the DACA amplifier), and taken from CF2 and CF3, which lost their 1 pF. DACA1 is mended on its own, as in row 15.
     - power; rgc_pm at codes 0 and 7
   * - 22
     - The cmfb plant is A g_u Z_cm, so one cell sized at one code misplaces the other loop, and the linear time constants leave start-up beyond its row.
     - high
     - Each cmfb instance has its own integrator resistor and capacitor beside it in the core (N1 loop 218 um of rhigh and 74.3 um square of cap_cmim, N2 loop 186 um and 113 um square), with the N2 zero lowered for the common-mode lag of N2 at code 7 (note on the N2 loop margin). With the 10 Mohm strings the lowest cmfb margin is 80.2 degrees, at fast_hot (clean-clone CI run of d2ff1d6). At code 7 the N2 loop crosses at 35 to 55 kHz with about 100 degrees, and its phase passes -180 degrees at 280 to 400 kHz, where the gain is 15.6 to 18.0 dB below unity (same run, read from its stb data).
     - cmfb_pm at codes 0 and 7 at every corner; startup at every corner
   * - 23
     - R1, R2 and 5 pF alone predict f0 7% to 18% above the transistors.
     - high
     - The model bench simulates every instance of the core alone at the corner (the followers with their input impedance, gains and output admittances, the DACAs at every code, the state-node networks with Rz on vrz, the cmfb sense strings, R1 and R2 as two-ports, the source and loads), composes them on the core's wiring and reads f0 and Q by the ac rule. The same network with ideal followers and DACAs gives 126.1 kHz at code 0 at tt against 110.6 kHz on transistors, so the followers' input impedance and the DACAs account for the shortfall (note on the behavioural model). model_f0 reads 0.09%, 0.01% and 0.53% at tt, slow_cold and fast_hot, and the remainder that no block accounts for is at most +0.53% (fast_hot, code 7, cause not traced), in the clean-clone CI run of b2bffaf.
     - model_f0 at every corner; own rows model_f0_ratio, model_q_min and model_q_max; the planted fault c2_half_area, caught by model_q_max
   * - 24
     - The worst of 30 samples reaches near 3 sigma, and the Q mismatch term left out the damping copy and the loss returns.
     - medium
     - The mismatch bench reads in place every element that sets f0 and Q at codes 0 and 7, over the samples at slow_cold that solved (note on the mismatch budget). Three sigma is 1.4% for the f0 ratio and 3.2% and 2.9% for Q at codes 0 and 7, about a third of each row's margin, so the copies were not resized for these rows. For the offset rows the follower sinks were stacked to four times their area (note on the follower sinks).
     - f0_ratio_mc, q_min_mc, q_max_mc on 30 samples at slow_cold; mismatch bench

Review of the built filter and of the calibration plan
-------------------------------------------------------

The built filter was reviewed from its netlists, benches, waveforms and runs at corners outside the signoff set, and the calibration plan by a further reading (DENBI design review, sections Review of the built filter and Review of the calibration plan). Rows 25, 27, 28, 38 and 39 are built. The others stay open, each with its row in signoff/pending, until the step that builds its fix.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 25
     - The function bench's 20 kHz tone lies in LP's pass band at every code and the code read-back was never judged, so the row passed with the code held at 0.
     - high
     - The tone is 250 kHz, about 15 dB down at code 0 and in the pass band at code 7. Each window is judged against the ac response of its own code on the same instance at the same corner, and the code is read back at the register and at both DACAs' bit inverters in each window, a wrong code giving at least 1.16 dB. A fault that holds both DACAs' code lines leaves the reference at code 0 too, since the reference comes from the same circuit, so the read-back at the DACAs is what catches it (note on the function bench). signoff sim at tt read 0.052 dB on the design and 18.06 dB with the fault, and 18.06 dB with the code input held at 0 by hand. The clean-clone CI run of b9637a4 read 0.052 dB, and its faults check failed function_tt with daca_codes_held applied.
     - function_tt; the planted fault daca_codes_held
   * - 26
     - The DACA amplifier's tail units and the cmfb output stage's source run below vdss at slow_cold, code 7.
     - high
     - Open: the sizes change before the cells are drawn. Row daca_tail_headroom of signoff/pending.
     - not yet covered
   * - 27
     - The ac bench found no operating point at some legal combinations outside the signoff set, because the starting guesses were fitted per signoff corner.
     - high
     - The guesses are fitted over every process corner, supply and temperature of the ranges, with temperature terms that each deck sets from its corner, and name only nets that the schematic and the extracted cells share (the DACA's unit drains are labelled in its layout). make grid on the working tree of aff2858 solved all 45 combinations at codes 0 and 7 without gmin stepping, against 44 with one miss and ten that needed gmin stepping before. make grid on b9637a4 gave the same, and its table is in the note on the operating point over the whole range. In the clean-clone CI run of b9637a4 the 30 samples at slow_cold gave f0 ratios of 0.971 to 0.989 and Q of 0.679 to 0.736.
     - make grid (table in that note); every filter row at every corner; f0_ratio_mc, q_min_mc and q_max_mc on 30 samples
   * - 28
     - make setup failed on a Debian machine whose system Python refuses pip installs.
     - medium
     - The Python packages go into a virtual environment under build, which is first on every recipe's PATH; setup installs python3-venv (note on set-up with a system Python).
     - .ci/run on a clean clone of b9637a4 with an empty HOME (passed); make setup in a fresh clone with only the system's PATH and an empty HOME; .ci/run
   * - 29
     - The DACA's configuration stays open until the bias, cmfb and inner-follower cells of its bench are drawn.
     - medium
     - The four cells have their configurations with their locked rows (mocf_pm, mocf_inner_pm, cmfb_loop_pm, bias_settle), each on a bench of kit devices and the project's cells, judged on the schematic until the cells are drawn in a later step. The clean-clone CI run of b9637a4 gave 65.2, 61.3 and 68.1 deg (mocf_pm), 56.5, 54.5 and 60.9 deg (mocf_inner_pm), 96.5, 96.6 and 103.9 deg (cmfb_loop_pm) and 15.7, 19.1 and 14.9 us (bias_settle) at tt, slow_cold and fast_hot.
     - signoff/mocf.toml, mocf_inner.toml, cmfb.toml and bias.toml; their layout items in signoff/pending; each bench run once with its cell broken, and failing (note on the block benches with their cell broken)
   * - 30
     - The stretch SNR row is missed at 46.9 to 47.6 dB.
     - low
     - Open: three recorded attempts on the copies' gate area come with the sizes, before drawing. The row is printed as missed in every run.
     - snr (stretch)
   * - 31 to 35
     - The calibration plan's oscillation had no amplitude limit, the ac f0 and the oscillation differ by 0.71 r2, a slow clock aliases the oscillation, a model-only search checks the model, and the bank could not reach both ends.
     - high to medium
     - Open: the calibration is not built. Row calibration of signoff/pending.
     - not yet covered
   * - 36
     - The gain-1 offset misses 0.3 uA at slow_cold (0.310 uA three-sigma), where no row judges it.
     - high
     - Open: the offset budget and own rows at slow_cold come with the sizes. Row offset_slow_cold of signoff/pending.
     - not yet covered
   * - 37
     - No filter bench ran on the schematics, because the guesses named nets of the extracted DACA only.
     - medium
     - In part: the guesses name only nets that both views have (row 27), and the ac bench runs on the schematics (signoff sim of the ac bench with --schematic at tt on the working tree of aff2858: f0 ratio 0.981, Q 0.700 to 0.726). The other benches on the schematics and the datasheet's per-view table come with the drawn cells.
     - ac with --schematic
   * - 38
     - make model with TEMP on its command line stopped, because make exported TEMP to iverilog, which takes it as its temporary folder.
     - medium
     - The Makefile keeps TEMP from the recipes' environment and checks that it is a number (note on set-up with a system Python).
     - make test, which runs make model with CORNER, VDD and TEMP given (passed in the clean-clone CI run of b9637a4)
   * - 39
     - README and datasheet omitted each input's 1 pF, called offset_gain1 met despite its slow_cold miss, and overstated untrimmed f0.
     - medium
     - Both state the three points (note on the input source capacitance).
     - README; datasheet of the CI run of c441bbb
