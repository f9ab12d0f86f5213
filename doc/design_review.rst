Design review table
===================

Every finding of "Design review of the architecture" (R1 to R31) and both cases of the issue
"Cases from a second review of the plan" (S1, S2) has one row here, with the test or run that covers
it today. Where nothing covers it yet, the row names the piece of "torsiz: architecture", section 8,
that will build the cover.

A finding is high when a binding row of the specification could give a wrong verdict or none (or the
block as planned would fail it) or when a sign-off run could not finish, CI's 60 minutes included,
medium when a figure or check could be wrong or voided while another check would still catch the
failure, and low when only the planning is at stake, while a finding that did not hold has none.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 31 30

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - R1
     - The evaluate window was the whole 20 us period. At tt with VIN at a code centre the array draws
       about 20 uA all period (row 3 allows 3 uA), and B changes more than 20 us after CLK (row 4
       asks 2 us).
     - high
     - t_eval = 0.6 us at tt. At every PVT point the window is longer than the slowest comparator's
       settling, and at ss, 3.0 V, 85 C the whole chain settles within 1.4 us.
     - signoff/sequencer.toml, on the extracted sequencer at the 9 corners of q4's short form (ss
       3.0 V 85 C and ff 3.6 V -40 C among them): row t_eval_tt holds the window at 540 to 660 ns at
       tt, row window_margin holds slices 1 and 15 deciding 0.25 LSB from the opposite state before
       LAT falls at every corner, and row clk_to_pb holds CLK to PB within 1,350 ns. Rows off_current_01
       to off_current_15 of signoff/slices.toml hold each slice's supply current with EVAL and LAT low
       at 1 nA or less at ff, 3.6 V, 85 C. Rows 3 and 4 on q4 wait for the conversion bench, piece 9.
   * - R2
     - At ss, 3.0 V, -40 C tap 15 settles slower than t_eval, so VIN at the code-14 centre after a
       code-15 conversion gives 15. The static transfer passes, and so does code_errors, because B is
       the decode of the stale latched word.
     - high
     - Binding figure conversion.decision_errors = 0 (row 1 in clocked operation), the latched
       decisions against the static ones from TE-high operating points in the same run. These
       decisions judge settling too, and the solver makes no settling check (R20).
     - Not built yet, piece 9 (conversion bench).
   * - R3
     - Row 5 was judged at 3.3 V, 27 C only. At tt, 3.6 V tap 15 trips about 210 mV (3.4 LSB) above
       its 3.3 V prediction, so row 5 fails at 8 of the 9 tt points once judged there.
     - high
     - The solver predicts every inverter at the 9 (VDD, T) points of tt from the tt tables at -40,
       27 and 85 C, and sizes.yaml holds 15 x 9 predictions. trip_prediction runs at the 9 points,
       mismatch_yield too in the long form (R13), and the post exits non-zero when the point's
       prediction is missing.
     - ``torsiz flash`` writes the 15 x 9 predictions into designs/q4/sizes.yaml
       (tests/test_flash.py, test_sizes_file_holds_15_slices_of_9_predictions). Rows
       trip_prediction_01 to trip_prediction_15 of signoff/slices.toml hold each extracted slice's Q
       trip within 0.25 LSB of the prediction for each point's supply and temperature, and row
       trip_prediction of signoff/array.toml holds row 5 on the extracted array15. Both posts fail
       where the prediction is missing (tests/test_measure.py). Row 5 on q4 itself is not built yet,
       pieces 8 and 9 (q4's static rows).
   * - R4
     - The Wn-doubled fault rebuilds the layout, and signoff probes only nets labelled in the top
       cell. The probe of a slice-internal output fails and voids the run, and a crash is no catch.
     - medium
     - Q1..Q15 and T1..T15 are labelled on metal in the top cell. The DC figures are split into the
       transfer bench (T words, rows 1 and 2) and the trips bench (Q against VIN, row 5), so one bad
       probe cannot void both.
     - array15 labels Q1..Q15 and T1..T15 on each slice's own metal (tests/test_layout.py,
       test_array_labels_sit_on_each_slice_s_own_metal), and the LVS of signoff/array.toml checks
       them as ports. Its transfer bench reads the T words and its trips bench Q against VIN. q4's
       top cell with these labels is not built yet, piece 8.
   * - R5
     - At tt, 3.6 V T15 lies near 2.25 V, so a sweep from 1.1 to 2.1 V never gives code 15 and row 1
       fails on a gain error. With crossed trips a code-step measure has no value, the run is voided,
       and a mismatch sample fails instead of counting 0.
     - high
     - Sweep from 0 V to VDD and take T[k] where comparator k's own output crosses VDD/2,
       interpolated. Every figure is always printed, and code_ok = 0 for a sample with a missing code
       or a reversal.
     - The array's transfer and trips benches ramp VIN from 0 V to VDD at each supply
       (tests/test_render.py, test_array_ramp_from_0_to_vdd_slow_across_every_trip), and their posts
       fail on a ramp that stops short of VDD (tests/test_measure.py,
       test_a_ramp_not_from_0_to_vdd_fails). Crossings are interpolated, every figure is printed when
       trips cross, and code_ok is 0 with a missing code or a reversal (tests/test_measure.py). The
       benches on q4 itself are not built yet, pieces 8 and 9 (q4's static rows).
   * - R6
     - A 27 C table answers an 85 C request and ``torsiz inverter`` prints sizes with exit 0. A table
       made before a kit update passes, and sizes.yaml says nothing of its tables.
     - medium
     - The table header holds the kit, model library and section, SHA-256 of every model file,
       temperature, grid and tool version. The loader refuses any difference with exit 2 and names
       the field. sizes.yaml records the provenance, and char checks three points measured on this
       machine within 5 %.
     - ``torsiz char`` writes the header (kit, model library and section, SHA-256 of
       cornerMOShv.lib, of every file it includes and of the OSDI files, corner, temperature, grid,
       tool version). tests/test_tables.py refuses a 27 C file for an 85 C request, another kit,
       corner, section, grid, model hash or tool version, a truncated file and points past the grid.
       tests/test_char.py holds the three measured points at 5 % (cases just inside and just past)
       and compares four off-grid points with direct ngspice operating points. ``torsiz flash``
       records the tables it read in sizes.yaml (tests/test_flash.py).
   * - R7
     - A patch to sizes.yaml leaves build/gds/q4.gds as it was, so DNL does not move and the fault is
       not caught. A patch to the netlist alone is caught by LVS, the wrong check, and a blanket
       rebuild can erase a patched layout file.
     - medium
     - Each ``[[fault]]`` patches the file where the bug would live (sizes.yaml, the layout writer,
       solve.py), and its build remakes everything downstream with make -B. Its ``fails`` names the
       exact check. R17 adds make -o for the patched file and the tables.
     - The solver swap patches solve.py, the file where the bug would live. Its build
       ``make rebuild-q4`` re-sizes, renders, lays out and rebuilds the GDS with the tree's own code
       (PYTHONPATH=src), and signoff/slices.toml reads schematics and sizes from that build. The
       other three faults are piece 10.
   * - R8
     - A prediction recomputed from the written sizes follows the swapped Wn and Wp and agrees with
       ngspice, so row 5 passes. With stacks at the 0.3 um floor a width-only swap moves a trip by
       only 0.2 to 0.3 LSB.
     - high
     - The prediction is the solver's own, made at its final sizes, written before the output stage
       and never recomputed. "Wn" and "Wp" mean width and stack count. A unit test applies the patch
       to a copy and shows a predicted shift of at least 1 LSB.
     - The predictions are computed inside the solver at the final sizes, before the output stage
       (torsiz.solve.quantizer_sizes), and nothing downstream recomputes them. The ``[[fault]]``
       tests/faults/solver_swap.patch of signoff/slices.toml swaps Wn and Wp (width and stack count)
       in that output stage and rebuilds with ``make rebuild-q4``, and spec:trip_prediction_08 fails
       (signoff's faults check). tests/test_solve.py applies the same patch to a copy and finds the
       trip of the swapped sizes at least 1 LSB from the written predictions.
   * - R9
     - 45 x 31 conversions, 5 x 128 for the spectrum and 5 x 150 clocked windows make about 2,800
       conversions at 3 to 10 s each, 78 to 235 minutes before char, faults and tests. The finding
       took CI's limit as 120 minutes. The specification sets 60 minutes, and R13 corrects the sums.
     - high
     - Spectrum and clocked run at tt only (stretch rows). The clocked bench bisects within 1 LSB of
       the DC trip in 6 short windows per comparator, and the spectrum takes 64 conversions. CI
       characterises tt only, at 3 temperatures, and the step ceiling is tight only near CLK edges.
       Measured seconds go into "Budget", and patience is set from them.
     - "Budget" records the seconds of the slices' and the array's sign-off runs and of whole CI
       runs held to 2 cores. q4's benches are not built yet, pieces 8, 9 and 12.
   * - R10
     - Each step of the plan was about four pieces of three hours. "flash + render + array layout +
       transfer bench" needs 85 DC runs and a new tiled layout, more than one sitting.
     - low
     - 13 ordered pieces of about three hours, each closed by its own test or
       ``signoff run --only``.
     - The order of "torsiz: architecture", section 8. Piece 1 is the issue "The clocked comparator
       slice for one tap, drawn by torsiz and signed off in CI".
   * - R11
     - Q_k holds its last decision between conversions, so in the far-near order (0, 15, 1, 14, ...)
       T1..T7 never rise and T9..T15 never fall at small overdrive. Only T8 is tested both ways.
     - high
     - The conversion bench takes T[k] + 0.25 LSB for k = 1..15 in rising order, then
       T[k] - 0.25 LSB for k = 15..1 in falling order, so every comparator decides from the opposite
       state in both directions.
     - Not built yet, piece 9. Row S1 gives the study of its premise on cmp_tap08.
   * - R12
     - At ss, 3.0 V, -40 C a comparator whose clocked trip lies 0.3 LSB above its static trip passes
       every code centre (0.5 LSB away) and every transition (excluded), so no decision is made at
       the 0.25 LSB of row clocked_decisions.
     - high
     - The levels of R11 lie exactly at T[k] +/- 0.25 LSB of that corner's own static trips.
     - Not built yet, piece 9. On cmp_tap08 (schematic, 4 PVT points) every decision at this
       distance is right (S2).
   * - R13
     - R9's sums used 120 minutes against the specification's 60. At about 5 us per device and
       Newton iteration, 45 points x 47 conversions and 405 transfer runs of an 800-device q4 take
       about 25,000 core-seconds, 3.5 hours on 2 cores.
     - high
     - Two locked forms with equal limits. CI runs the short form (9 named corners, mismatch at tt
       3.3 V 27 C, row 5 at the 9 tt points), about 4,800 core-seconds. ``torsiz verify`` runs the
       long form (every row at 45 points, mismatch at the 9 tt points) outside CI, and a release
       needs both to pass.
     - signoff/q4.toml (short form, locked signoff/q4.limits.toml) runs whole in CI through
       ``make test`` and ends SIGNOFF OPEN with lock PASS. signoff/q4full.toml (long form, locked
       signoff/q4full.limits.toml) was run once outside CI with ``signoff run`` and ended SIGNOFF
       OPEN. ``torsiz verify`` is piece 11, and the measured seconds of q4's benches are
       pieces 8, 9 and 12, none built yet.
   * - R14
     - 15 copies of cmp_tap08 swept from 0 to 3.3 V take 37,225 Newton iterations (60 s) with 19
       "stepping failed" warnings, about 2,500 iterations a transition whatever the step, and
       torsiz.ngspice refuses such a run.
     - high
     - Transfer and trips are read from a quasi-static transient ramp, its lag checked once against a
       DC sweep of one slice, with at most 1,500 timepoints a run.
     - The transfer and trips benches of signoff/array.toml read T and Q from a quasi-static ramp of
       the extracted array15, and the study "Lag of the array's ramp" holds that ramp against a DC
       sweep of each slice alone (R21). The ramps on q4 itself are not built yet, pieces 8 and 9.
   * - R15
     - On the 15-comparator ramp from 0.9 V the operating point fails (gmin and source stepping at
       x0.xq.nf1, a footer's inner node). With itl1 = 1000 it converges, and then the transient stops
       at 890 us with "timestep too small" at x10.xq.nf1.
     - high
     - Every q4 bench converges without stepping warnings, with the help that "Kit and tool notes"
       gives (rshunt = 1e14 ran in 18 s). A leakage bench never uses rshunt, because it adds 33 fA a
       node.
     - torsiz.ngspice voids a run whose output reports failed gmin or source stepping or "timestep
       too small". The array's ramps converge with bench capacitors on the slices' inner nodes, and
       their posts fail on a run that stops before VDD (tests/test_measure.py,
       test_a_file_cut_after_the_last_trip_fails). q4's benches are not built yet, pieces 8 and 9.
   * - R16
     - At ss, 3.0 V, -40 C code 7 is only 0.4 LSB wide (DNL -0.6 and +0.6, within 0.75). T7 + 0.25
       LSB and T8 - 0.25 LSB each lie 0.15 LSB from the other trip, so the rule "0.25 LSB from every
       static trip" drops both, and a comparator 7 that trips 0.45 LSB late passes. A level written
       at 1 uV resolution also lands 0.24999 LSB from its own trip and is dropped.
     - high
     - decision_errors counts latched bits, each comparator judged at the levels 0.25 LSB or more
       from its own trip, and T[k] +/- 0.25 LSB counts for comparator k by construction. The locked
       row says so, and the narrow code stays as a test case of the measure.
     - Row clocked_decisions of signoff/q4.limits.toml and signoff/q4full.limits.toml. Its words
       changed in the lock and its limit (0) did not. The measure and its test are not built yet,
       piece 9.
   * - R17
     - The Wn-doubled patch edits the sizes file, a make target (flash, after the tables), so make -B
       runs flash again and overwrites it. On a toy Makefile under GNU Make 4.4.1 "wn: 2.0" came back
       as "wn: 1.0", so dnl_tt passes and the fault is not caught.
     - medium
     - A fault's build keeps the patched file and the tables from being remade (make -o), and a test
       shows that the faulted netlist carries the doubled width.
     - The solver_swap fault of signoff/slices.toml patches solve.py, which no rule makes, so its
       build cannot undo the patch. That build, ``make rebuild-q4``, is make -B with -o for the venv
       and the three tt tables, so ``make -n rebuild-q4`` lists the sizes file, views and GDS and
       never torsiz char or the venv. The wn_doubled fault and its test are not built yet, piece 10.
   * - R18
     - "CI runs signoff run, whole" was read as one bare run over every configuration.
     - none
     - None, because the reading was wrong. ``signoff run`` takes one configuration, "whole" means
       without --only or --early, and the specification asks CI for the short form at typical and
       extreme corners with a short Monte Carlo. ``signoff lock`` compares both locks.
     - CI runs signoff/q4.toml whole through ``make test``, ending SIGNOFF OPEN with lock PASS. The
       long form signoff/q4full.toml is as in R13.
   * - R19
     - The short form's budget left out the ramp (30 s) that starts each conversion run, because the
       levels come from that corner's static trips, and the faults' reruns of dnl_tt and
       trip_prediction at 3 and 9 points (360 s). The short form is about 5,300 core-seconds and CI
       with the cells' own configurations about 7,600, over 60 minutes on 2 cores.
     - high
     - The budget counts the serial chain plus half the core-seconds, under 50 minutes on 2 cores.
       Once q4's rows run, the slices' and the array's configurations keep only what q4 does not
       judge, and the cost per conversion is cut before any coverage is.
     - The short form as in R13. The measured seconds of q4's benches are not built yet, pieces 8, 9
       and 12, and the faults' reruns are piece 10. Since R29 the budget counts the serial chain
       whole.
   * - R20
     - CI builds only tt tables, and the tables hold no capacitances, so flash cannot compute a
       settling time within t_eval at ss, 3.0 V, -40 C. The check would fail the build or be skipped
       at 36 of the 45 points.
     - medium
     - flash makes no settling check. The conversion bench judges settling at every corner it runs,
       by decisions at 0.25 LSB from the opposite state.
     - ``torsiz flash`` makes no settling check. The decide bench of signoff/sequencer.toml judges
       the settling of slices 1 and 15 at the 9 corners of the short form, by decisions at 0.25 LSB
       from the opposite state (rows window_margin and decisions). The conversion bench on q4 is
       piece 9.
   * - R21
     - The budget priced a ramp at 30 s, while the slow ramp had been measured at 55 to 120 s on a
       machine loaded eight deep. Scaled to q4's devices, those figures put the short form at 100 to
       180 minutes on 2 cores. Pinned to one core each under the same load, the slow and the
       committed ramp then took 41.5 s and 42.0 s of analysis on the extracted array15, so the rate
       itself costs nothing. q4's own ramp, estimated at 30 s, stays a risk.
     - high
     - The static-rows piece times one q4 ramp before it moves any row, and the budget of "torsiz:
       architecture", section 7, is recomputed from it. Cost is cut in the ramp first (the least bench
       capacitance, a wider step ceiling away from the trips, each adopted only after the lag check),
       and corners, samples and limits never move.
     - The transfer and trips benches of signoff/array.toml ramp at 0.16 mV/us with a 5 us step
       ceiling (torsiz.render.ARRAY_RAMP, tests/test_render.py,
       test_array_ramp_from_0_to_vdd_slow_across_every_trip). The 0.02 mV/us ramp with a 50 us
       ceiling costs about the same, but it stopped on "timestep too small" in 2 of 58 runs of
       signoff/array.toml, and so did every slower ramp with a longer ceiling that was tried
       ("Budget", section "The array of slices"). The study "Lag of the array's ramp" holds both ramps
       against a DC sweep of each slice alone on the extracted array15 at tt 3.3 V 27 C, ss 3.0 V
       -40 C and fs 3.6 V 85 C. The lag check stays open on signoff/pending. The timing of one q4
       ramp is not built yet, pieces 8 and 9 (q4's static rows).
   * - R22
     - The clocked benches were to find the least cshunt that converges and then run at half that
       value, a run that stops by definition. At 20 fF on every node and about 50 swings a
       conversion, halving cshunt moves iavg by 7 % at 1 uA, never within 2 %.
     - high
     - rshunt comes first. Where cshunt is still needed, a second run at twice the least value gives
       the share of the added capacitance, held against a hand calculation. The rows are judged at the
       least value, which only adds charge and delay.
     - Not built yet, piece 9 (conversion bench). The sparkle bench on the encoder's schematic already
       runs at cshunt 20 fF with no run at twice that value. Its figures are codes, and the delays
       that its study records include that load (study "Sparkle bench of the encoder").
   * - R23
     - Where two trips lie 0.3 LSB apart, the level T[k] + 0.25 LSB sits 0.05 LSB below T[k+1], so
       the decision of comparator k+1 there is not judged. With a clocked shift of -0.1 LSB it latches
       1, and its own test then starts from 1. The first conversion after start begins from a
       leakage balance.
     - medium
     - A set-up conversion at T[k] - 0.5 LSB (rising) or T[k] + 0.5 LSB (falling) comes first
       wherever the level before a test lies less than 0.25 LSB on the far side of the tested trip.
       Each run opens with one conversion at 0 V that no figure reads.
     - Not built yet, piece 9 (conversion bench).
   * - R24
     - The routing writer refuses two nets on one track, and the net-short fault was written as a
       patch that puts T8's drop on T9's track. make stops, no GDS exists, and signoff counts the
       crash as no catch.
     - medium
     - The patch acts on the shapes that the writer emits after its checks, one metal2 jumper between
       the T8 and T9 drops. A test shows that the patched writer passes its checks and the build
       reaches GDS.
     - Not built yet, piece 10 (the four faults). The routing writer itself is piece 8, and the fault
       stands on signoff/pending as unbuilt:fault:net_short.
   * - R25
     - Row 3's levels were named three ways: code centres and ideal transitions in section 2 of the
       plan, decision levels and static transitions in section 6, code centres in the conversion
       piece. None put VIN on a comparator's own trip, where its inverter and sharpener both sit at
       mid-rail, so iavg could read up to 60 nA low at tt.
     - low
     - One list in section 6: the decision levels with their set-up levels, the 16 code centres and
       the 15 static trips of that corner. R31 later gives each form its own list.
     - Not built yet, piece 9 (conversion bench). Rows supply_tt and supply_corners of both locks
       read iavg_ua at the worst held input level.
   * - R26
     - On the extracted array15 alone a clocked conversion took about 35 s of one core with
       ngspice's default solver and 15 s with KLU (3 conversions in 104 s and 46 s, same figures).
       rshunt alone and cshunt 1 fF stopped at the first EVAL edge, and cshunt 10 fF ran. With its
       encoder and sequencer q4 takes about 25 s a conversion, so 9 corners of 62 to 77 conversions
       need 14,000 to 17,000 core-seconds, more than CI's 60 minutes on 2 cores hold for everything.
     - high
     - The locked short form runs the conversion rows at a few corners with shorter level lists (six
       corners after R27 and R28), and the long form keeps every level at all 45 points. A release
       needs both, and no limit moved. The conversion bench uses KLU and the least cshunt that
       converges (R22).
     - Rows clocked_decisions, supply_tt, supply_corners, code_valid and decoder_agrees of
       signoff/q4.limits.toml hold tt, tt_hot_high, ss_hot_low, ff_cold_high, sf_cold_low and
       fs_hot_high between them, and signoff/q4full.limits.toml holds every point. The bench is not
       built yet, piece 9.
   * - R27
     - t_eval comes from delay cells whose speed follows mostly one device type, while the
       comparator needs both. At fs 3.6 V 85 C a window set by the nMOS grows about 7 % while the
       inverter's current stays within 2 % of tt, so a comparator with 5 % margin at tt (ratio 1.05)
       falls to 0.98. With the pMOS setting the window, sf 3.0 V -40 C gives 0.96. R26's three
       corners all pass, and the latched bit is stale at fs.
     - high
     - The short form tests taps 1, 8 and 15 in both directions at ss 3.0 V 85 C, sf 3.0 V -40 C and
       fs 3.6 V 85 C, and every comparator at tt. The post prints decision_margin_ns (sharpener
       output crossing VDD/2 to LAT falling), so the long form ranks all 45 points and the
       sequencer's margin table ranks the 9. A point with less margin joins the short form.
     - Row clocked_decisions of signoff/q4.limits.toml holds sf_cold_low and fs_hot_high beside
       ss_hot_low, and its reason names the three taps. The sequencer's margin table ranks the 9
       corners ("q4 sequencer: datasheet", section "Decision margin, least first"), from row window_margin of
       signoff/sequencer.toml. decision_margin_ns on q4 and the conversion bench are piece 9.
   * - R28
     - An inverter at its trip draws about 1.13 times more at ff than at tt, and 1.33 to 1.39 times
       more at ff 3.6 V -40 C than at ff 3.6 V 85 C (single-inverter runs), while the switched charge
       does not change with process. A q4 at 2.7 uA at tt 3.3 V 27 C can reach 3.15 uA at tt 3.6 V
       85 C, over 3 uA, while ff 3.6 V 85 C passes its 6 uA easily. ff 3.6 V -40 C, not the corner
       that R26 named, draws the most.
     - medium
     - supply_tt at tt 3.3 V 27 C and tt 3.6 V 85 C, and supply_corners at ss 3.0 V 85 C, ff 3.6 V
       -40 C, sf 3.0 V -40 C and fs 3.6 V 85 C. The long form finds the true peak at 45 points.
     - Row supply_tt of the short form of q4's specification (signoff/q4.limits.toml) holds 3 uA at
       tt and tt_hot_high, and row supply_corners holds 6 uA at ss_hot_low, ff_cold_high,
       sf_cold_low and fs_hot_high. The conversion bench that reads iavg_ua is not built yet,
       piece 9.
   * - R29
     - Counting the set-up, tables, pytest, DRC, LVS and extraction of q4, its four faulted builds
       and the slices' configuration whole, the short form at 25 s a conversion and 30 s a ramp takes
       about 56 minutes on 2 cores, not 47. The budget had halved work that runs in series and left
       out q4's own checks.
     - high
     - The budget counts the serial chain whole. The static-rows piece times one q4 ramp and one q4
       conversion before the conversion bench is built, and cost is cut in the benches first.
     - "Budget" holds the wall time of whole ``.ci/run`` runs held to 2 cores, serial chain included
       (section "CI after the venv set-up"). The timing of one q4 ramp and one q4 conversion is not
       built yet, pieces 8 and 9.
   * - R30
     - On q4 the sequencer makes EVAL and LAT, and cshunt loads its timing nodes too. t_eval grows
       (10 % of 0.6 us is 60 ns, more than the 50 ns LAT-to-EVAL gap of the array bench), so a
       decision that needs the longer window passes.
     - medium
     - Explicit convergence capacitors go only on the nodes where runs stop (the slices' stack
       nodes), never on the sequencer's timing nodes or the clocks. Where cshunt cannot be avoided,
       margins are extrapolated to no added capacitance from runs at c and 2c.
     - The array's ramp benches carry explicit capacitors on the slices' inner nodes alone and none on
       a port such as EVAL or LAT (tests/test_render.py,
       test_array_ramp_caps_every_inner_node_and_no_port). The sequencer's decide bench carries 10 fF on
       the inner stack nodes of slices 1 and 15 and none on a net of the sequencer
       (tests/test_sequencer.py, test_decide_bench_caps_only_the_slices_inner_stack_nodes); at 20 fF
       its least margin fell, so the judged margins lie below those of the circuit alone ("Budget",
       section "The sequencer"). The clocked benches on q4 are piece 9.
   * - R31
     - The conversion bench's level lists were counted three ways: 16 code centres and 15 trips in
       sections 2 and 6 of the plan (62 to 77 conversions), 47 in section 7, about 34 in R26 and the
       conversion piece. A short form built from section 6 would take 71 minutes.
     - low
     - Section 6 names both lists with their counts, and the datasheet says which list made each
       figure.
     - Not built yet, piece 9 (conversion bench).
   * - S1
     - In the far-near order Q_k holds its state between conversions, so at the code-1 centre T1 is
       already high from the code-15 level and at the code-14 centre T15 is already low. T1..T7 are
       tested only falling and T9..T15 only rising at small overdrive.
     - high
     - The level order of R11.
     - Not built yet, piece 9, and open on signoff/pending under ``q4:spec:*``. The study "Hold and
       clocked trip of cmp_tap08" (schematic, no latch) shows the premise on one cell. With EVAL
       low for 19.4 us Q keeps its last decision, leakage moves it by 5.7 mV at most, and a move of
       VIN pushes the floating Q up to 0.30 V past its rail.
   * - S2
     - The levels are code centres (about 0.5 LSB from a trip) and static transitions (0 LSB,
       excluded), so no clocked decision is made at the 0.25 LSB of row clocked_decisions. A
       comparator whose clocked trip lies 0.3 LSB from its static trip passes.
     - high
     - The levels of R12.
     - Not built yet, piece 9, and open on signoff/pending under ``q4:spec:*``. In the same study at
       4 PVT points the clocked trip of cmp_tap08 lies +0.027 to +0.098 LSB from the DC trip for a
       falling Q and -0.012 to -0.059 LSB for a rising Q. All 16 decisions at +/- 0.25 LSB are right,
       and the least distance that decides right in both directions is 0.10 LSB at the worst point.

Rules for the conversion bench
------------------------------

The conversion bench is piece 9. At each corner it runs as follows:

1. A quasi-static ramp with TE high on the extracted netlist gives that corner's static trips T[k].
2. VIN is then held at each level for one conversion at 50 kS/s. The run opens with one conversion
   at 0 V that no figure reads, because the state before the first edge is a leakage balance (R23).
3. The decision levels follow: T[k] + 0.25 LSB for k = 1..15 in rising order, then T[k] - 0.25 LSB
   for k = 15..1 in falling order, so every comparator decides at 0.25 LSB from the opposite state
   in both directions (R11, R12). Where the level before a test lies less than 0.25 LSB on the far
   side of the tested trip, a set-up conversion at T[k] - 0.5 LSB (rising) or T[k] + 0.5 LSB
   (falling) comes first (R23).
4. The supply levels come last (R25, R31). Each form names its own lists, given below.
5. decision_errors counts the latched bits T_j that differ from their static value, for every
   comparator j at a level 0.25 LSB or more from its own static trip. T[k] +/- 0.25 LSB counts for
   comparator k by construction, never by a floating-point distance, so a narrow code cannot drop its
   neighbours' levels (R16). The post also prints decision_margin_ns, the least time over the tested
   comparators from the sharpener output crossing VDD/2 to LAT falling (R27).
6. The transient uses Gear integration with reltol 1e-4 and KLU (R26). In the study "Hold and
   clocked trip of cmp_tap08" the trapezoidal rule, and Gear at the default reltol, stopped with
   "timestep too small" at the footer node when EVAL rises.
7. Convergence capacitors go only on the slices' inner stack nodes, never on the sequencer's timing
   nodes, LAT, EVAL or the register clocks (R30). Where cshunt cannot be avoided, runs at the judged
   value c and at 2c extrapolate each tested comparator's margin to no added capacitance
   (2 m(c) - m(2c)), and a margin below zero counts as a decision error. One more run at twice the
   judged value gives the share of iavg_ua and t_valid_us that the added capacitance takes, held
   against a hand calculation (R22).

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - corners
     - levels
     - conversions
   * - every point of the long form
     - every k in both directions, the 16 code centres (codes 0 and 15 at T[1] - 0.5 LSB and
       T[15] + 0.5 LSB) and the 15 static trips
     - 62 to 77
   * - tt (short form)
     - every k in both directions and the static trips of taps 1, 8 and 15
     - 34 to 36
   * - ss_hot_low, sf_cold_low, fs_hot_high (short form)
     - taps 1, 8 and 15 in both directions and their static trips
     - 10 to 12
   * - tt_hot_high, ff_cold_high (short form)
     - the opening conversion and the static trips of taps 1, 8 and 15
     - 4
