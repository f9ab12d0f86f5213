# Review table

One row for each finding of "Design review of the architecture" (R1 to R10) and each case of
"Cases from a second review of the plan" (S1, S2): the test or run that covers it, or "not built yet"
with the piece of "torsiz: architecture", section 8, that will build it.

## Design review of the architecture

| finding | subject | covered by |
|---|---|---|
| R1 | evaluate window t_eval = 0.6 us, not the whole period | not built yet: piece 7 (sequencer and its delay benches at ss 3.0 V 85 C and ff 3.6 V -40 C) and piece 9 (conversion bench, rows 3 and 4). cmp_tap08 has the clock switches the window needs: its off bench (signoff/cmp.toml, row off_current) holds the supply current with EVAL low at 1 nA or less at ff, 3.6 V, 85 C. |
| R2 | clocked decision against the static code | not built yet: piece 9 (conversion.decision_errors) and piece 3 (the solver's settling check within t_eval). |
| R3 | predictions at the 9 tt points, 15 x 9 in sizes.yaml | `torsiz inverter` predicts the trip at the 9 tt points and writes them into the sizes file (designs/cmp_tap08/sizes.yaml); signoff/cmp.toml's row trip_prediction holds the extracted cell's Q trip within 0.25 LSB of the prediction for each point's supply and temperature, and its post fails where the prediction is missing (tests/test_measure.py). The 15 x 9 of q4: piece 4 (torsiz flash). |
| R4 | Q and T nets probed under a layout fault | cmp_tap08 labels Q and OUT on metal in its top cell; signoff/cmp.toml's lvs checks them as ports and its trip bench reads them on the extracted netlist. q4's top cell with Q1..Q15 and T1..T15: not built yet, piece 8. |
| R5 | sweep from 0 V to VDD; every figure always printed | cmp_tap08's benches sweep VIN from 0 V to VDD at each supply (tests/test_render.py, test_benches_sweep_0_to_vdd_and_keep_no_temperature); crossings are interpolated and a missing crossing fails the run (tests/test_measure.py). q4's transfer and trips benches: not built yet, piece 5. |
| R6 | table provenance, refusal of another table | `torsiz char` writes the header (kit, model library and section, SHA-256 of cornerMOShv.lib, every file it includes and the OSDI files, corner, temperature, grid, tool version); tests/test_tables.py refuses a 27 C file for an 85 C request, another kit, corner, section, grid, model hash or tool version, a truncated file, and points past the grid; tests/test_char.py holds the three measured points at 5 % (cases just inside and just past) and compares four off-grid points with direct ngspice operating points. sizes.yaml's record of its tables: piece 4. |
| R7 | fault patches reach the simulated netlist | The solver swap patches solve.py, the file where the bug would live; its build `make -B cmp` re-sizes, renders, lays out and rebuilds the GDS with the tree's own code (PYTHONPATH=src), and signoff/cmp.toml reads schematics and sizes from that build. The other three faults: piece 10. |
| R8 | row 5 not following the Wn/Wp swap | The predictions are computed inside the solver at the final sizes, before the output stage (torsiz.solve.quantizer_sizes), and nothing downstream recomputes them. signoff/cmp.toml's [[fault]] tests/faults/solver_swap.patch swaps Wn and Wp (width and stack count) in that output stage and rebuilds with make -B; spec:trip_prediction fails (signoff faults check). tests/test_solve.py applies the same patch to a copy and finds the trip of the swapped sizes at least 1 LSB from the written predictions. |
| R9 | benches within CI's 120 minutes on 2 cores | docs/budget.md records the seconds of `signoff run signoff/cmp.toml`; q4's benches: not built yet, pieces 5, 9 and 12. |
| R10 | pieces of about three hours | the order of architecture section 8; piece 1 is the issue "The clocked comparator slice for one tap". |

## Cases from a second review of the plan

Both cases were read against the plan. The conversion bench is not built, so neither was run on q4.
The shortest simulation that bears on them was run on one block, cmp_tap08 (schematic, no latch), at
5 PVT points: the study "Hold and clocked trip of cmp_tap08". Both cases hold for the plan as written.
The rule of each now stands in the description of the conversion bench below, and the case stands on
signoff/pending under q4:spec:*.

What the study found on cmp_tap08 (schematic; its section 6 lists what it leaves out):
1. S1's premise holds: with EVAL low for 19.4 us, Q keeps its last decision. Leakage moves it by
   5.7 mV at most (tt 3.3 V 27 C and ff 3.6 V 85 C); a move of VIN couples into the floating Q by up to
   0.30 V at the start of the next conversion, towards the same rail. Each conversion therefore starts
   from the previous level's decision.
2. The clocked trip lies +0.027 to +0.098 LSB from the DC trip for a falling Q and -0.012 to
   -0.059 LSB for a rising Q (tt 3.3 V 27 C, ss 3.0 V -40 C, ss 3.0 V 85 C, ff 3.6 V -40 C;
   t_eval 0.6 us). All 16 decisions at +/-0.25 LSB are right. So for this cell the untested direction
   of S1 matters only within 0.1 LSB of a trip, and rule 2 below passes with 0.15 LSB to spare; S2's
   point about the plan stands (code centres would pass a comparator whose trip is 0.3 LSB off).

| case | subject | status |
|---|---|---|
| S1 | The far-near order (0, 15, 1, 14, ...) tests T1..T7 only falling and T9..T15 only rising at small overdrive: Q_k holds its last state between conversions, so at the code-1 centre T1 is already high from the code-15 level, and at the code-14 centre T15 is already low. Only T8 is tested both ways. | holds; not built yet: piece 9. |
| S2 | No clocked decision is made at the 0.25 LSB distance that row clocked_decisions sets: the levels are code centres (about 0.5 LSB from a trip) and static transitions (0 LSB, excluded). A comparator whose clocked trip lies 0.3 LSB from its static trip passes. | holds; not built yet: piece 9. |

### Rules for the conversion bench (piece 9)

1. The 16 code centres run in rising order, then in falling order, so that comparator k swings from
   the opposite rail at its own nearest level in both directions.
2. Decisions are also taken at T[k] - 0.25 LSB and T[k] + 0.25 LSB for k = 1..15, with T[k] the static
   trips of that PVT point, each approached from the opposite state of comparator k.
3. The 15 static transition levels follow, for the supply current (row 3) and the proof row.
4. docs/budget.md gets the conversion count that these levels make (16 x 2 + 30 + 15 = 77 a PVT point)
   against the 31 of the plan, before the bench is run in CI.
5. The transient uses Gear integration with reltol 1e-4: in the study above, the trapezoidal rule, and
   Gear at the default reltol, stopped with "timestep too small" at the footer node when EVAL rises.
