Design review record
====================

1 Findings on the plan
----------------------

The plan was reviewed for faults before any circuit was designed, and fixed
as listed below. The last column names the test or run of this project that
covers each finding, or says plainly that none covers it yet. Runs named here
are signoff benches of signoff/wigeon_pa.toml on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An RST_N pulse or a VDD cycle after trim returned the search register
       to its reset code, so a trimmed part ran up to 24 % off.
     - High
     - CODE_IN[4:0] carries the fused code to the DAC whenever TRIM_EN is low.
     - system bench (iq_ma before and iq_after_reset_ma after an RST_N pulse
       with the code on CODE_IN), trim bench sequence.
   * - R2
     - Fast devices with high resistors need a gain of 1.27, past code 31.
     - High
     - Nominal part at code 14, DAC 0.65 to 1.35, resistor corners alternate.
     - iq_trim at five corners with ten samples; the trim bench prints the
       found code (trim_code).
   * - R3
     - A plain search ends up to one step below the target.
     - Medium
     - ICOPY offset by half a step during the search, so the result rounds.
       The sign of the offset was corrected after the second review (case 2).
     - logic testbench cases at ideal codes 14.4 and 14.6; trim bench at
       every corner.
   * - R4
     - Mismatch budgeted at the median worst of ten samples.
     - Medium
     - 2.6 sigma with sigma at most 3 %, gm/ID at most 8 at quiescent.
     - iq_trim on ten fixed-seed samples at every corner, and ``make
       mismatch`` on 200 fixed-seed samples at tt (trimmed sigma 3.9 %,
       worst sample 11.0 % below 18 mA, note on the long mismatch run).
   * - R5
     - An unshared replica finger has a larger source junction, so the replica
       body sits lower and the cell runs hot.
     - High
     - Replica copies the cell's repeating unit with shared sources (1:100,
       see D10).
     - trim bench prints body_offset_mv (replica body minus cell body) and
       the found code, on the extracted cell since it was drawn, and the
       row iq_core holds the drawn replica against the drawn cell.
   * - R6
     - The vertical npn under each body was not modelled.
     - Medium
     - Area-scaled npn_05v5 in every well, replica deep n-well on X, deep
       n-well current counted in Iq and PAE.
     - trim bench prints idnw_ua at quiescent (12 to 14 uA at tt), sweep
       bench prints idnw_q_ma and idnw_sat_ma.
   * - R7
     - The floor on X left the replica's common-gate device in triode.
     - Medium
     - Floor is the replica CS drain plus the CG saturation voltage plus 0.2 V.
     - loop bench prints x_headroom_v and x_top_v at the trimmed code,
       held by the project's rows x_floor and x_top at five corners (see
       D6).
   * - R8
     - Peaks read up to a drive step past saturation.
     - Medium
     - Top four levels at most 1.5 dB apart, figures interpolated to the
       saturation drive.
     - measurement tests on a synthetic compression curve; sweep bench.
   * - R9
     - No corner combined fast, hot and 3.6 V.
     - Medium
     - Corner ff_hot added.
     - vpk_cs, vpk_cg_gd and vpk_cg_gs at ff_hot.
   * - R10
     - An open ITRIM lets ICOPY pull 1.8 V devices toward VPA.
     - High
     - g5v0d10v5 devices on every VPA-domain node, cascode on ICOPY into
       trim_cmp.
     - trim_open bench (rows trim_open_sat and trim_open_stress at five
       corners) and the planted fault that removes the cascode.

2 Second review
---------------

A second reading of the plan raised two cases, entered below with what was
found when each was simulated.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With VPA up first, the DAC charges X toward VPA while VB is held low
       and the replica is off. On release, the follower takes VB up to about
       2.3 V and the cell surges.
     - High
     - The clamp in rep_buf holds X low together with VB, so X ramps from
       zero with the loop closed.
     - startup bench prints the peak of VB, X, the cell current and the VPA
       current in both rail orders, and the project's row startup_surge holds
       the peak cell current to 21.24 mA at five corners. On the extracted
       cell the worst peak is 20.68 mA at ff_cold, after the fourth attempt
       of the note on the power-up surge (22 pF on X).
       With VPA first, X and VB rise no higher than their final
       values at tt. With VDD first, VB overshoots its final value by about
       0.25 V at tt while VPA ramps, because the replica's cascode is starved
       until VPA passes about 2.6 V.
   * - 2
     - Adding half a step to ICOPY makes the search end 0.5 to 1.5 steps low.
     - Medium
     - ICOPY carries half a step less than its share of the replica copy
       during the search (one unit sink switched by EN in bias_dac).
     - logic testbench cases at ideal codes 14.4 and 14.6; iq_trim at five
       corners on the transistors.

3 Review of the first circuit
-----------------------------

The first circuit at five corners was read again, net by net and bench by
bench, and the cases below were found and run. Each row names the run or
test that now covers it. Runs are signoff benches of
signoff/wigeon_pa.toml, on the schematic unless the row says extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The constant-gm reference spread by 2.0 over process and resistor
       corners, so samples at ss_cold trimmed to code 0 and at ff_hot to
       code 31 with SAT raised.
     - High
     - The reference core runs in weak inversion, where IREF goes as 1/R.
       Its spread over the nine process and resistor pairings fell to 1.35,
       and a nominal part still trims near code 14.
     - Row trim_in_range (trim.trim_sat, five corners, ten samples). The
       trim bench prints the codes left at each end (codes 6 to 23 found,
       no SAT). iq_drift is reported at every corner.
   * - D2
     - Only one sweep level lay between the 0 dBm output drive and the 1 dB
       compression drive, so both were interpolated across 6 to 14 dB.
     - High
     - The eight levels are placed from a coarse sweep so that the 0 dBm
       output drive, the 1 dB compression drive and saturation each have a
       level within 1 dB. The interpolating functions refuse a bracket wider
       than 2 dB.
     - Rapp curve test in tests/test_measure.py (17 dB gain, 15 dBm
       saturation, smoothness 2), and the sweep bench at five corners.
   * - D3
     - At default tolerances the output phase jumped by up to 0.3 deg
       between levels.
     - High
     - reltol 1e-4 and a step of 1/200 of a period from just before the
       drive. The system bench runs at reltol 1e-4.
     - ``make sweep-tight`` at tt: AM-PM moved by 0.002 deg, Psat by
       0.000 dB and PAE by 0.007 points against a run with a tenth of the
       step and reltol 1e-6 (sweep convergence note).
   * - D4
     - No schematic carried wire loads.
     - Medium
     - Estimated route capacitance on every schematic block from a floorplan
       (wire loads note). Once every block was drawn, each takes its
       extracted capacitance, and the routes between blocks stay estimated
       at the level above.
     - Every bench, since the loads are in the blocks' extractions and in
       spice/wigeon_analog.spice.
   * - D5
     - With the start-up kick disabled the reference rested at 45 pA and the
       start-up row still passed.
     - Medium
     - The startup bench prints the final reference and cell currents of
       both rail orders, held by the rows startup_iref (5 uA or more) and
       startup_cell (9 mA or more).
     - Planted fault tests/faults/startup_kick_gate_on_vdd.patch, caught by
       startup_iref.
   * - D6
     - The loop bench ran at code 14, while the floor headroom of X moves
       with the code.
     - Medium
     - The loop bench runs at the code trimmed at 25 C for its corner, and
       prints the low-frequency loop phase and the count of unity-gain
       crossings, failing on a phase far from zero. The follower was
       narrowed to raise X.
     - Rows loop, x_floor and x_top at five corners. Least headroom 0.28 V
       at ff_hot, least room below VPA less 0.5 V 0.40 V at ss_cold
       (extracted).
   * - D7
     - The S-parameter bench held every rail at ideal AC ground and judged
       K alone.
     - Medium
     - Rails through a package of 1 nH and 0.2 Ohm on each supply pin and
       0.3 nH on each ground pin, with the input balun on a ground pin of
       its own. mu is printed beside K for every two-port.
     - Row rollett at five corners with the package, on the extracted cell.
       The drawn cell's drain-to-source coupling took K below zero at
       10 GHz, which out_damp (neutralisation and common-mode damping)
       mends, see the note on the core Rollett factor.
   * - D8
     - The bias current bench ran at code 14 and counted the damping
       resistors' current as bias.
     - Low
     - The bench runs at the trimmed code, and the cell's VPA feed (with its
       damping resistors) is kept apart from the bias blocks' feed.
     - Row ibias at tt, 0.40 mA.
   * - D9
     - The system bench did not print SAT, so a saturated trim could pass
       the function rows.
     - Low
     - The system bench prints trim_sat and the cell current.
     - Row function_trim at five corners.
   * - D10
     - The replica was 1:50 on the strength of a scratch deck run without
       signoff's start-up file.
     - Medium
     - The replica is one repeating unit again (1:100) with a 200 kOhm body
       resistor, and the note on the model bin is corrected.
     - Trim bench at five corners (row iq_trim), and the row iq_core on the
       extracted cell.

4 Review of the model, the tester trim and the datasheet
--------------------------------------------------------

The model bench, the tester target and the datasheet were read against the
circuit and its runs, and the cases below were found. Runs are on the
extracted pa_core unless the row says schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The model's fit in powers of r in sqrt(W) gave the same IMD3 for
       orders 9, 11 and 13, because r^6 and above lay below the solver's
       resolution.
     - Medium
     - The powers are taken of r over the top level's r.
     - tests/test_model.py recovers the third-order coefficient of a cubic
       amplifier from eight sparse levels, and the model bench at five
       corners (fit error 0.023 dB or less).
   * - M2
     - Psat at ss_hot had 0.09 dB of margin and the crossing
       ss_hot_fast_passives missed at 13.98 dBm, because the output balun
       passed 76.5 % of the drain power.
     - Medium
     - Balun retuned for 240 Ohm across the drains, 78.9 % passed (note on
       the saturated power short at ss_hot, section 2).
     - Row psat at five corners (14.31 dBm at ss_hot), and the sweep bench
       at ss_hot_fast_passives (14.21 dBm).
   * - M3
     - The power-up peak at ff_cold was 21.243 mA against 21.24 mA after
       three attempts on the follower.
     - Medium
     - The capacitor on X lowered from 30 pF to 22 pF, so the loop pulls VB
       down sooner.
     - Rows startup_surge (20.66 mA at ff_cold) and loop (71.2 deg at
       ff_hot) at five corners.
   * - M4
     - The tester target judged the part at its corner's temperature,
       where the trimmed current is not specified, so a hot part failed on
       drift.
     - Medium
     - The part is judged at 25 C with its corner's supplies, and -40 and
       105 C give the drift.
     - ``make trim-part`` at tt and ss_hot, tests/test_tester.py.
   * - M5
     - The documents said that the body bias moves the gm3 null toward the
       output level, which no run showed.
     - Low
     - The README and the datasheet say what the body bias buys, from the
       comparison with the bodies on VSS.
     - ``make body-compare`` at tt and ss_hot (schematic), note on what the
       self-body-bias buys.
   * - M6
     - The crossing's power-up surge was judged at code 14, where the
       untrimmed part's final current already lies above the bound.
     - Low
     - The crossing was run again at the part's trimmed code.
     - Startup bench at ss_hot_fast_passives, code 7 (19.87 mA), note on
       the crossings.

5 Review of the drawn cell and of the second segment's plan
------------------------------------------------------------

The netlists, the layout script and the benches of the drawn one-segment
cell were read and run on a copy (H1 to H5), and the plan of the second
segment was reviewed before it was designed (S1 to S5). Runs are on the
extracted two-segment pa_core, and "the sign-off run" is the whole run of
signoff/wigeon_pa.toml whose figures the datasheet gives.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The drawn cell was simulated with capacitance only, while its
       straps carry tens of mA, with Psat at ss_hot 0.31 dB above its limit.
     - High
     - tools/straps.py estimates every high-current path from the drawn
       GDS; the sums (2.16 and 1.95 Ohm in standard mode) stand in series
       with OUTP and OUTN in wigeon_analog. Every strap meets the kit's
       electromigration rule at 105 C, 87 % at worst, so none was widened.
     - Note on the power cell's layout, sections 5.1 to 5.3 (the straps'
       cost at ss_hot from the sweep bench with and without them); every
       row of the amplifier runs with them in.
   * - H2
     - Only K gated, while the core's mu was 1.007 to 1.013 at its least,
       at 10 GHz.
     - Medium
     - Rows edge_stability and edge_stability_hp on mu with the package,
       for every two-port that K is judged on, at five corners. The strap
       resistance at the outputs lowered the core's least mu from 1.007
       (sign-off run of a2053a0) to 1.005 (ss_hot, sign-off run of c48cf7d).
       mu stays near 1 across the whole band because the core's ports
       reflect almost fully against 50 Ohm (Sdd11 and Sdd22 near 0 dB in
       the datasheet's S-parameter curves at tt).
     - Rows edge_stability (least 1.005) and edge_stability_hp at five
       corners in the sign-off run.
   * - H3
     - loop.sp, startup.sp and ibias.sp repeated the wiring of
       wigeon_analog.
     - Medium
     - The three decks instantiate wigeon_analog, which holds the wiring,
       the probes and the mode switches.
     - Rows loop, startup and ibias and their high-power rows, which run
       through the same level as every other bench.
   * - H4
     - ``make crossings`` was not rerun after the output balun retune and
       the 22 pF loop capacitor.
     - Medium
     - Run once, whole, at the end of the second segment's design. Its
       first attempt found the high-power mode's Rollett factor at 0.90 at
       ss_cold_high_supply, which the cascode gates' decoupling of 30 and
       15 pF fixed (1.28), and the whole run on commit c48cf7d leaves Psat
       at ss_hot_fast_passives 0.03 dB under 14 dBm, listed in
       signoff/pending.
     - Note on the crossings, its last section.
   * - H5
     - The trim bench printed codes_below, which always equalled
       trim_code.
     - Low
     - It prints codes_left, the codes between the found one and the
       nearer end of the range.
     - Trim bench output in every sign-off run.
   * - S1
     - The standard mode had no room for the off segment: its 0.2 to
       0.3 pF across the drains, the load switch's off state and the strap
       resistance against 0.31 dB of margin at ss_hot.
     - High
     - Budgeted line by line at ss_hot, with VCAS raised from 0.6 to
       0.65 VPA as the recovery (note on the standard mode's Psat budget).
       14.24 dBm at ss_hot meets the 14 dBm limit but misses the 14.3 dBm
       target, which stands as the stretch row psat_target with three
       recorded attempts.
     - Row psat at five corners on the extracted cell with the off
       segment, the load switch and the strap resistance in, and the
       stretch row psat_target.
   * - S2
     - The off segment was held from one side only: behind coupling
       capacitors its gates still carried the input swing.
     - High
     - The off gates are cut from the inputs by series switches and held
       at VSS by shunt switches (thick oxide), and the off common-gate
       gates sit on VOFF, 0.45 VPA, decoupled.
     - Rows vpk_off_cs, vpk_off_cg_gd and vpk_off_cg_gs at standard-mode
       saturation at five corners.
   * - S3
     - Neutralisation covered one segment.
     - Medium
     - out_damp carries a pair for each segment, present in both modes;
       the gates' common mode is damped by in_damp (note on the second
       segment, section 6).
     - Rows rollett, rollett_hp, edge_stability and edge_stability_hp at
       five corners.
   * - S4
     - The run cost did not close on a two-segment extracted cell.
     - Medium
     - Each device's parallel fingers are merged in the extracted netlist
       (tools/merge_fingers.py), the trim bench runs at 0.4 CPU-minutes a
       sample, and the coarse sweep at 24 periods a level (note on CI's
       run cost).
     - The CPU time that .ci/run prints, recorded in the note on CI's run
       cost.
   * - S5
     - Switching the segment on moved VB and the cell current overshot.
     - Medium
     - The series switches' gate rises over about 1.8 us through a weak,
       long pull-up, and the follower sinks 120 uA.
     - Row mode_peak at 25 C and mode_settle at five corners (mode bench,
       2 ns step limit), and the planted fault segment_pullup_fast.

6 Review of the second segment and of the trim-accuracy plan
-------------------------------------------------------------

The two-segment amplifier of commit 806a8f5 was read and run (G1 to G6),
and the plan for the trim's accuracy and the standard mode's margin was
reviewed before the work (A1 to A5). Runs are on the extracted pa_core with
the other blocks as schematics, and "the sign-off run" is the whole run of
signoff/wigeon_pa.toml whose figures the datasheet gives.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The trim left the nominal part 4.8 % low at tt, 8.7 % at ss_hot
       and 2.1 % at ff_hot at the tester's conditions, and two of thirty
       samples at ss_cold trimmed below 14.76 mA. ICOPY's mirror output sat
       1.4 V further from VPA than X's, the tester mirror's output sat
       below its diode, the comparator tripped about 1.5 % below balance,
       and the cell carried 2.8 to 5.6 % more than 100 times the replica.
     - High
     - Every VPA mirror output cascoded, the tester mirror a low-voltage
       cascode, the reference's output cascoded, ICOPY's cascode gate on X
       and its ratio at 1.975, so that the chain is aimed at the cell
       current (note on the trim chain). The macro's pin receivers switch
       at VDD/2, which ended a double clock edge in the search (note on the
       search that kept its first bit).
     - Rows iq_centre and iq_line at five corners on the nominal part,
       iq_trim_30 and iq_trim_30_hp on thirty samples at five corners, and
       the error budget in the note on the trim chain, section 9.
   * - G2
     - Psat 14.24 dBm at ss_hot and 13.97 dBm at the crossing
       ss_hot_fast_passives, and the sweep bench's coarse plan could not
       reach 3 dB of compression at ss_cold with VCAS at 0.7 VPA.
     - High
     - VCAS at 0.7 VPA in the standard mode and 0.647 VPA in the
       high-power mode through a shunt across the divider's lowest units,
       on resistors in every state. The coarse plan is raised once where
       the compression is soft. The soft compression at ss_cold came from
       the load switch held closed (G6).
     - Row psat_target (14.5 dBm, binding) and rollett_hp_margin (1.15)
       at five corners, the mode bench with the VCAS step, and the
       crossings in the note on the crossings.
   * - G3
     - The power-up surge had 1 % of margin at ff_hot, and the trim's
       change moves the settled current at ff. After the rework a nominal
       part trims to code 18, not 14, and at its trimmed code the surge
       reached 20.77 mA at ff_hot and 25 C with VDD first.
     - Medium
     - The follower's sink at 5.5 kOhm, the divider's units at 1.34 kOhm,
       and the loop capacitor on X at 15 pF in place of 22 pF. The
       start-up bench also runs at the trimmed code (startup_trimmed). The
       surge over mismatch samples is not judged yet, and one sample at
       ff_hot peaked 0.06 mA under the 21.24 mA bound, so it stands in
       signoff/pending (note on the power-up surge at the trimmed code).
     - Rows surge_margin and surge_margin_hp at the trimmed code at 25 C,
       and mode_peak_margin, at five corners on the nominal part.
   * - G4
     - tools/datasheet.py stamped the tables with the checkout's HEAD,
       which names a later commit after a document-only change.
     - Low
     - The stamp is the newest commit that touched the design or its
       benches, written only when every file that the run read, outside
       build, is the same in the checkout and nothing in the design is
       uncommitted.
     - tests/test_datasheet.py (matching, changed and missing inputs, a
       run without inputs, the stamp in a repository with a later
       document commit, an uncommitted change).
   * - G5
     - The review said that the strap resistance raised the core's least
       mu, which fell from 1.007 to 1.005. merge_fingers' docstring said
       that w becomes the sum of the widths. The README had lost the block
       diagram.
     - Low
     - The record was corrected and mu's closeness to 1 explained beside
       its row and in the datasheet, section 5. The docstring says what
       the code writes. The diagram is back in the README.
     - Reading only. No test covers documents.
   * - G6
     - The small-signal gain was 14.60 dB at ss_cold against 17.3 dB or
       more elsewhere.
     - Medium
     - The load switch stayed closed in standard mode at ss_cold, because
       RET's bias resistor loaded the level shifter's input; it now has an
       inverter of its own (note on the load switch held closed). The
       input balun was set for ss_cold with the high-power transfer held,
       and in_damp's capacitors lowered to 0.35 pF (note on the gain at
       ss_cold).
     - Row gain_margin (16 dB) at five corners; the sparam bench prints
       RET's level (ret_v).
   * - A1
     - A chain aimed at the replica would leave the cell 2.8 to 5.6 % high.
     - High
     - The chain is aimed at the cell current; the part of the ratio that
       grows as X falls is followed by ICOPY's cascode gate on X.
     - Row iq_centre, and the core bench at 180 uA at the tester's
       conditions in the note on the trim chain.
   * - A2
     - A series switch on the cascode tap would make VCAS lag VPA and bring
       the power-up surge back.
     - High
     - The high-power tap is a shunt across the divider's lowest units, on
       resistors in every state.
     - Rows startup_surge, startup_surge_hp, surge_margin and
       surge_margin_hp, both rail orders and both modes.
   * - A3
     - A centring row on the trimmed current would hold the rounding too.
     - Medium
     - The trim bench reads the flip current with the code held and
       prints the rounding apart, beside half a step at that code.
     - Row iq_centre (iq_centre_pct), with iq_rounding_pct and
       iq_half_step_pct printed beside it.
   * - A4
     - The budget understated its mismatch and rounding lines.
     - Medium
     - The mismatch line is the trimmed sigma of the thirty-sample run at
       its worst corner, times 2.7.
     - The budget in the note on the trim chain, section 9, and in the
       datasheet, section 9.3, from the sign-off run.
   * - A5
     - No row saw split rails, and tt's supply change read zero.
     - Medium
     - The trim bench steps the frozen code's rails through the four
       extremes in one transient.
     - Row iq_line at five corners on the nominal part.

7 Review of the drawn blocks
----------------------------

The nine blocks beside the power cell were drawn, and the drawings and the
amplifier with all of them extracted were read and run (B1 to B5). "The
sign-off run" is the clean-clone run of .ci/run at commit 0745adf.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Four planted faults patched the schematics of blocks that are now
       drawn, which the amplifier's benches no longer simulate.
     - High
     - Each slip is drawn in the block's layout script and entered in its
       schematic alike, built with make extract, caught by the same row.
     - The faults check of signoff/wigeon_pa.toml in the sign-off run
       (comparator_cascode_missing, startup_kick_gate_on_vdd,
       neutralisation_uncrossed, segment_pullup_fast).
   * - B2
     - trim_cmp's first drawing ran CMP beside EN, whose rise kicked CMP
       to 1.987 V with ITRIM open at ss_hot.
     - High
     - CMP's and senseb's tracks kept beside the rails and spread apart
       (note on the drawn bias chain, section 9).
     - Row trim_open_stress, 1.910 V at worst in the sign-off run.
   * - B3
     - The drawn load switch's fingers added their own RET capacitance to
       the 0.65 pF capacitor, which moved the standard-mode load.
     - Medium
     - The RET capacitor was removed (note on the drawn mode circuits).
     - Row ret_cap of signoff/out_sw.toml and the sweep and sparam rows of
       the sign-off run.
   * - B4
     - The kit's contact strip left a strip under 0.49 um without a licon
       and put the last mcon of a 5 um strip outside its local
       interconnect.
     - Medium
     - contact_strip draws one licon in a short strip and keeps its mcon
       column inside.
     - DRC and LVS of every block's configuration in the sign-off run.
   * - B5
     - Magic adds about 0.09 fF/um2 of wiring capacitance over every MIM
       capacitor, which is probably counted twice.
     - Low
     - Kept, as more decoupling than drawn (note on the amplifier with every
       block drawn, section 3).
     - No test separates it yet.
   * - B6
     - Power-up peaks were given without their 2 us rail ramps, and the
       rated drive without its mode.
     - Medium
     - Sections 4, 5 and 11.3 state both.
     - Start-up bench at tt, 1 us ramps (section 4). No row judges it.
