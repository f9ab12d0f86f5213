# Budget

Counts and seconds of the benches and sign-off runs, each with the run that made it. CI must end
within 60 minutes, and a later machine may have only 2 cores, so the serial chain (set-up, tables,
builds, DRC, LVS and extraction before the first bench) plus half of the benches' core-seconds must
stay under 50 minutes on 2 cores ("torsiz: architecture", section 7).

## signoff run signoff/slices.toml

The 15 slices, their quantization inverters, the latch and the strip of two: 32 cells. Runs of
2026-12-23, `taskset -c 0,1 signoff run signoff/slices.toml -j 2` on the 8-core machine, on the tree
of the commit "The slices of q4 with their latch, drawn and signed off; cmp_tap08 retired" (runs 1 to
3 on earlier states of that tree, which failed as the table says).

| # | bench decks | wall | group seconds printed by signoff | verdict |
|---|---|---|---|---|
| 1 | off and hold start from 0 V (uic) | 163 s | drc 14, lvs 10, pex 10, spec 138, faults 24 | FAIL: off_current_10, "timestep too small" at the start |
| 2 | as 1, supplies ramped up from 0 V | 163 s | as 1 | FAIL: hold_01 to 03, off_current_04 and 10 |
| 3 | operating point at VIN = VDD/2, then VIN to its level; 20 ns step ceiling | 178 s | drc 15, spec 154, faults 22 | FAIL: off_current_03 and 05, "timestep too small" as VIN settled on the tap |
| 4 | as 3, the off bench's copy at the tap held there from the start | 180 s | drc 15, lvs 11, pex 11, spec 156, faults 23 | PASS |
| 5 | as 4, with itl1 = 500 and a 10 ns step ceiling in off and hold (tree of the commit "Slices: off and hold benches converge at the corner crossings") | 217 s | drc 13, lvs 10, pex 10, spec 193, faults 23 | PASS |
| 6 | as 5, with the cell array15 (33 cells; tree of the commit "The array of the 15 slices: cell, ramp benches, decoder and transfer measure; DRC, LVS and extraction in CI") | 237 s | drc 16, lvs 16, pex 15, spec 199, faults 37 | PASS |

Run 5 takes at most 434 core-seconds and run 6 at most 474, within the 900 that the slices may use in CI. The study "The
slices at the corner crossings" gives the reason for run 5's changes. Runs per sign-off:
trip 15 (tt 3.3 V 27 C), predict 135 (15 slices at the 9 tt points), itrip 15, off 15 (ff 3.6 V 85 C),
hold 30 (ff 3.6 V 85 C and ss 3.0 V -40 C), latch_hold 1, and the fault's rebuild (`make rebuild-q4`)
with the 9 predict runs of slice08.

Seconds a run, measured on the schematic netlists of taps 1, 8 and 15 with ngspice alone, two runs at a
time: trip 0.85 s (2,001 DC points at 5e-4 of VDD; at 1e-4 of VDD a run took 2.6 to 4.3 s and the Q trip
moved by at most 31 uV), hold 1.04 s, off 0.94 s, itrip 0.32 s, latch_hold 0.1 s.

## The array of slices

array15, the 15 slices side by side at their pitch, measures 5,933.6 um2 in signoff's area figure (run 6
above): 0.0059 mm2, 15 % of q4's 0.04 mm2. signoff/array.toml runs its DRC, LVS and extraction and its
rows in CI.

The transfer and trips benches ramp VIN at 0.16 mV/us across the taps (at 3.3 V, scaled with VDD) with a
5 us step ceiling, Gear, trtol 1e3, itl4 200 and rshunt 1e12, and carry 437 bench capacitors: 10 pF on each
inner stack node of the quantization inverters and sharpeners, 3 pF on each sharpener output and latch node.
On the extracted array15, ngspice alone, one thread, six at a time (study "Where the array's ramp stops"):
1,509 to 1,519 timepoints, 3,965 to 6,466 Newton iterations and 18.9 to 31.5 s of analysis a ramp at the 9
corners. The plan allows 1,500 timepoints, so the count misses by up to 19 and stands on signoff/pending with
the lag check.

| # | run | cores | wall | groups as printed | verdict |
|---|---|---|---|---|---|
| 1 | `signoff run signoff/array.toml` held to cores 0 and 1, the 1 mV/us ramp with a 1 us ceiling (tree of the commit "Array: bench capacitors on the slices' inner nodes let every ramp through; array's rows in CI") | 2 | 571 s | drc 32 s, lvs 2 s, pex 2 s, spec 551 s | PASS |
| 2 | the same configuration inside run 7 of "CI after the venv set-up" | 2 | | drc 13 s, lvs 9 s, pex 9 s, spec 570 s | PASS |
| 3 | `signoff run signoff/array.toml -j 5`, 0.16 mV/us with a 5 us ceiling, on the 8-core machine beside one study (tree of the commit "Ramp posts: the last time printed twice by ngspice is no fault; time that falls is") | 5 | 335 s | drc 6 s, lvs 1 s, pex 1 s, spec 334 s, 1,592 s of CPU | PASS |
| 4 | as 3 with `--only spec --seed 2`, alone on the machine (tree of the commit "Array datasheet from the run at 0.16 mV/us: stretch rows' misses and their cause, the lag from its study") | 8 | 209 s | spec 208 s, 1,566 s of CPU | PASS (PARTIAL with --only), no run stopped |
| 5 | `signoff run signoff/array.toml -j 8` alone on the machine, the run of the datasheet "q4 comparator array: datasheet" (tree of the commit "Studies of the array's ramp rerun at 0.16 mV/us; budget counts from them") | 8 | 209 s | drc 9 s, lvs 1 s, pex 1 s, spec 208 s, 1,542 s of CPU | PASS |

Run 1 used at most 2 x 571 = 1,142 core-seconds. Run 3 used 1,592 s of CPU for its 58 ramps (9 transfer, 9
trips, 40 mismatch samples), about 27 s a ramp, against the 1,740 that "torsiz: architecture", section 7,
planned for 58 ramps of 30 s.

### Choosing the rate of the ramp

The lag check asks that T[k] and Q_k of every slice lie within 0.02 LSB (1.25 mV) of a DC sweep of the slice
alone, with at most 1,500 timepoints a run, and no run of the configuration may stop. Each row below is a
`signoff run signoff/array.toml --only spec` (58 ramps), run on 2026-12-24 on a copy of the working tree
between the commits "Lock: the short form's conversion rows at six corners, copied from the shared lock" and
"Array ramp: 0.16 mV/us across the taps with a 5 us step ceiling", with only the ramp changed as named, two to
four runs at a time on the 8-core machine; seed 1 unless named, and a run cut short after N ramps is given as
"of N". The lag is the largest of T and Q at tt 3.3 V 27 C, ss 3.0 V -40 C and fs 3.6 V 85 C, from scratch
runs of the generator of the study "Lag of the array's ramp" with the same decks. Its DC windows centre on
each ramp's own trips, so the committed page, whose windows centre on the committed ramp, reads the
0.02 mV/us ramp 0.02 mV apart (1.24 mV there).

| rate (mV/us) | ceiling (us) | options changed | runs stopped | largest lag, T / Q (mV) | timepoints |
|---|---|---|---|---|---|
| 1 | 1 | none (the bench before) | 0 of 58, and 0 of 58 with seed 2 | 22.5 / 4.2 (schematic) | 1,244 |
| 0.02 | 50 | none | 2 of 58 | 1.26 / 0.37 | 1,222 |
| 0.02 | 50 | trtol 100 | 4 of 58 | 0.98 / 0.37 | 1,228 |
| 0.02 | 50 | trtol 7 | 2 of 21 | 0.82 / 0.37 | 2,458 |
| 0.02 | 50 | rshunt 1e9 | 3 of 25 | | |
| 0.02 | 50 | rshunt 1e10 | 3 of 24 | | |
| 0.02 | 50 | reltol 1e-4 | 3 of 15 | | |
| 0.02 | 50 | itl4 20 | 3 of 15 | | |
| 0.02 | 50 | KLU | 2 of 21 | | |
| 0.02 | 50 | trapezoidal | 2 of 11 | | |
| 0.02 | 50 | Gear of order 1 | 6 of 17 | | |
| 0.02 | 50 | capacitors doubled | 2 of 56 | | |
| 0.018 | 50 | rshunt 1e9 | 1 of 25 | | |
| 0.01 | 100 | none | 5 of 58 | 0.66 / 0.20 | 1,237 |
| 0.05 | 20 | none | 1 of 57 | | |
| 0.1 | 10 | none | 2 of 56 | | |
| 0.4 | 2 | none | 2 of 56 | | |
| 0.17 | 5 | none | 1 of 51, and 1 of 51 with seed 2 | | 1,410 (planned) |
| 0.16 | 5 | none (the committed bench) | 0 of 58, and 0 of 58 with seed 2 | 4.06 / 1.53 | 1,509 to 1,519 |

Ramps run at the three lag points only: 0.0125 mV/us with a 70 us ceiling reached the end at all three (lag
0.78 / 0.24 mV, 1,405 timepoints); with an 80 us ceiling it stopped at tt, and 0.01 mV/us at 90 us, 0.015
at 60 us, 0.0165 at 50 us and 0.02 at 100 us with trtol 7 each stopped at fs.

Every stop named an inner node of a slice (a stack node or a latch node). In the one stop read in detail
(0.02 mV/us, sample 2) slice 3 was flipping and the node named was in slice 4. A flipping slice moves its inner nodes by volts, and the bench capacitors hold them only while
the step is short against the time they take to slew: 10 pF at a few uA moves 3 V in about 15 us. With a
ceiling near that time or longer, ngspice meets the flip in one step; when Newton fails there, the retry from
the failed iterate (study "Where the array's ramp stops") can end on "timestep too small", in 1 to 10 % of
the runs above whatever the options. The capacitors' lag grows with the rate times the capacitance, so at a
ceiling short enough to be safe the lag falls only with the VIN step per timepoint: about 22 mV at 1 mV a
step and 4 mV at 0.8 mV a step with a 5 us ceiling. The lag check would need roughly 0.25 mV a step, about
5,000 timepoints a run. The bench keeps 0.16 mV/us with a 5 us ceiling, the slowest ramp that no run of
either draw stopped. Note that 0.17 mV/us with the same ceiling stopped once in each draw, so the stops are
rare here rather than ruled out, and a change to the slices can bring one back.

What was tried before this piece, each a `signoff run signoff/array.toml -j 6` (58 ramps) unless named, at
1 mV/us unless named; the capacitors are given as quantization inverter / sharpener / sharpener output and
latch:
1. VIN at 0.125 mV/us, 8 us ceiling, Gear, reltol 1e-4, cshunt 1e-13 F and no capacitors: 1,194 s held to
   2 cores; 5 of 18 corner runs stopped on "timestep too small"; 2,661 timepoints at tt.
2. VIN at 1 mV/us, 1 or 2 us ceiling, in ngspice alone at tt: Gear, trapezoidal or backward Euler;
   trtol 50; abstol 1e-10; vntol 1e-4; gmin 1e-10; rshunt 1e9; cshunt 1e-15 to 1e-13 F: each stopped at or
   just before the first or second trip.
3. The bench before the capacitors: trtol 1e3, cshunt 1e-13 F: 3 of 9 corners and 15 of 40 mismatch samples
   stopped. The study "Where the array's ramp stops" shows that with the PSP switch swimpact set to 0 in a
   copy of the kit's model cards no single-slice ramp stops.
4. Capacitors on the inner nodes, no cshunt, trtol 1e3. 3 pF / 3 pF / none: 1 of 40 samples stopped;
   3 pF / 3 pF / none with cshunt 1e-14 F: 2 of 40; 10 pF / 1 pF / none: tt 3.6 V 85 C stopped; 3 pF / 3 pF /
   none with itl4 30: 3 runs stopped on latch nodes; 3 pF / 3 pF / 1 pF: 1 of 40; 10 pF / 3 pF / 3 pF: 1 of
   40, and 0 of 58 with another draw of mismatch samples (`--seed 2 --only spec`).
5. 10 pF / 10 pF / 3 pF (the capacitors of the bench today): 0 of 58 stopped, and 0 of 58 with `--seed 2 --only spec`.


## The encoder

Areas in signoff's figures (the run of the datasheet "q4 encoder: datasheet"): inverter 10.9 um2, xor2
29.8 um2, latch 37.7 um2, register 147.0 um2 and the encoder 5,073 um2, 13 % of q4's 40,000 um2. The encoder
is 133.9 um wide, a little narrower than array15 (136.2 um), so that it can sit under the array. The register
is large because it reuses the slices' latch, whose first inverter is 4 um long.

`signoff run signoff/encoder.toml` (the same run) took 457 s in its spec group: two sparkle runs of about 450 s
each, side by side, and about 10 s of DRC, LVS and extraction. In CI run 10, held to 2 cores, its spec group took
353 s and the whole run 1,842 s, 31 minutes against the plan's 50 (section "CI after the venv set-up").

### Bench capacitance of the sparkle bench

Runs of `signoff sim` of the sparkle bench on the extracted encoder, on the working tree then committed as
"Encoder laid out: two rows of cells around a channel of metal3 tracks; register pins at its bottom edge; its
own sign-off with the sparkle bench on the extracted encoder", 2026-12-24. Each deck is the committed one with
only the change named. Delays are PG rising to the chain settled and PB rising to B settled.

| cshunt | other change | corner | result | PG to chain (ns) | PB to B (ns) | wall |
|---|---|---|---|---|---|---|
| none | | tt | stopped at 17.0 us | | | 28 s |
| none | itl4 100 | tt | stopped at 17.0 us | | | 31 s |
| none | input and clock edges 20 ns | tt | stopped at 4.3 us | | | 12 s |
| none | every input and clock through the encoder's inverter | tt | stopped at 28.0 us | | | 60 s |
| 1 fF | | tt | ran | 5.6 | 3.0 | 321 s |
| 1 fF | itl4 100 | tt | ran | 5.6 | 3.0 | 391 s |
| 1 fF | every input and clock through the encoder's inverter | tt | stopped at 3.0 us | | | 11 s |
| 5 fF | | tt | stopped at 7.0 us | | | 15 s |
| 10 fF | | tt | stopped at 170.0 us | | | 319 s |
| 10 fF | rshunt 1e12 | tt | stopped at 170.0 us | | | 360 s |
| 10 fF | input and clock edges 20 ns | tt | ran | 10.5 | 5.1 | 425 s |
| 10 fF | | ss_hot_low | ran | 16.5 | 8.4 | 405 s |
| 20 fF | | tt | ran | 16.9 | 8.4 | 373 s |
| 20 fF | | ss_hot_low | ran | 25.0 | 12.5 | 435 s |
| 50 fF | | tt | ran | 34.7 | 16.4 | 488 s |

Every stop was "timestep too small" at an input or clock edge. The stops do not follow the value: 1 fF ran at
tt where 5 fF and 10 fF stopped. The bench keeps 20 fF, the least value with which no run stopped. At tt the
delay of PG to the chain settled grows about linearly with cshunt, from 5.6 ns at 1 fF to 34.7 ns at 50 fF
(0.59 ns a femtofarad), so without added capacitance it would be about 5 ns, against the 16.9 ns that the
datasheet gives at 20 fF.

### Crossings of the ranges

The sparkle bench at 20 fF once outside CI, at points beyond the configuration's corners (same tree and
date; `signoff sim` of a copy of signoff/encoder.toml with the corner added). The post of that tree failed on
each, because the working tree's post then wanted the Gray register's outputs that the deck did not write, so the
figures come from the post of the commit named above, run on each run's data. Every run ended, with no code
error, both paths at 15 LSB, and these delays:

| corner | PG to chain (ns) | PB to B (ns) | timepoints written | wall |
|---|---|---|---|---|
| ss 3.0 V -40 C | 18.1 | 8.6 | 49,813 | 472 s |
| ff 3.0 V 85 C | 19.4 | 10.1 | 48,676 | 455 s |
| sf 3.0 V -40 C | 15.5 | 7.7 | 48,973 | 446 s |
| fs 3.0 V 85 C | 22.3 | 11.2 | 48,319 | 441 s |
| ff 3.6 V -40 C | 11.5 | 5.6 | 49,985 | 468 s |

The slowest point is ss 3.0 V 85 C (25.0 ns and 12.5 ns, the configuration's own corner), so that corner
stays the one that the rows judge.

## The sequencer

Areas in signoff's figures (the run of the datasheet "q4 sequencer: datasheet", on the tree of the commit "The
sequencer of q4: delay cells on cap_cmim sized from the tables, its nand2 and layout, timing and decide benches at
the 9 corners in CI"): nand2 15.2 um2, delay_lat 571.4 um2, delay_eval, delay_pg and delay_pb 149.7 um2 each, and
the sequencer 1,751 um2, 4.4 % of q4's 40,000 um2. The floor plan is 90.9 x 19.0 um, so the sequencer fits under
the array beside or below the encoder.

That run, `taskset -c 0,1 signoff run signoff/sequencer.toml`, took 152 s of wall time and 284 core-seconds
(279 s user, 4.7 s system), within the 600 core-seconds that the sequencer may use in CI. signoff printed drc 12 s,
lvs 4 s, pex 4 s and spec 152 s, the groups overlapping. The spec group runs 18 decks: the timing bench at 9
corners, a few seconds each, and the decide bench at 9 corners, which takes 14 to 19 s at 85 C and 27 C and 38 to
42 s at -40 C (the extracted decks rerun in ngspice alone, one thread each, four at a time).

### Convergence of the decide bench

The decide bench clocks the extracted slices 1 and 15 with the extracted sequencer. Runs of 2026-12-24, first on the
schematic netlists at the 9 corners, then on the decks that signoff wrote for the extracted layout:

| options and bench capacitors | result |
|---|---|
| Gear, itl1 500, no bench capacitors | "timestep too small" as EVAL first falls, at tt |
| as above, 10 fF on every inner stack node of both slices | runs at tt until 25.55 us, then "timestep too small" |
| as above, itl4 200 or KLU | runs, but at reltol 1e-3 the closed latch of slice 15 jumped to its other state within one 4.7 ns step as EVAL fell, one decision error |
| reltol 1e-4 | no decision error at tt; the transient's operating point or a CLK edge stopped at 3 of 9 corners, and the DC sweep of slice 1 at tt 3.0 V -40 C needed a .nodeset (adopted) |
| reltol 1e-4, abstol 1e-13 or 1e-14, or gmin 1e-15 | a different corner stops each time |
| the same decks with each cap_cmim replaced by an ideal capacitor | every corner runs: the MIM model's 55 mOhm series resistor is the trouble |
| reltol 1e-4, pivrel 1e-2 | the 9 schematic corners run; on the extracted decks sf 3.0 V -40 C stopped at 25.18 us |
| reltol 1e-4, pivrel 1e-1 (adopted) | the 9 extracted corners run with no decision error, and so do the 8 crossings below |

The 10 fF bench capacitors slow the slices' decisions. The decks that signoff wrote at tt and ff 3.6 V -40 C,
equal to those of the datasheet's run, were rerun in ngspice alone with 20 fF on the same nodes, and the least
margin fell from
187.0 to 144.0 ns at tt, 3.3 V, 27 C and from 141.7 to 114.1 ns at ff, 3.6 V, -40 C, so the extrapolation to no
added capacitance (2 m(c) - m(2c)) gives about 230 and 169 ns. The margins that the rows judge are the lower ones.

### Crossings of the ranges

Both benches once outside CI, on the same tree, at points beyond the configuration's corners, with the MIM at
its low (cap_bcs, 0.9 of typical) and high (cap_wcs, 1.1) corners as well as typical: `signoff run` of a copy of
signoff/sequencer.toml with these corners. Every row passed (SIGNOFF PASS).

| corner | MIM | t_eval (ns) | LAT to EVAL (ns) | CLK to PB (ns) | supply (uA) | decision margin (ns) |
|---|---|---|---|---|---|---|
| tt 3.3 V 27 C | low | 577.6 | 55.1 | 688.4 | 0.274 | 135.5 |
| tt 3.3 V 27 C | high | 681.6 | 56.7 | 807.3 | 0.300 | 238.5 |
| ss 3.0 V -40 C | high | 685.6 | 61.3 | 811.0 | 0.252 | 259.6 |
| ss 3.0 V 85 C | high | 1000.1 | 86.5 | 1182.6 | 0.259 | 340.6 |
| ff 3.0 V 85 C | low | 713.4 | 66.1 | 851.8 | 0.264 | 191.9 |
| ff 3.6 V -40 C | low | 385.2 | 36.0 | 459.6 | 0.326 | 107.2 |
| fs 3.0 V 85 C | low | 785.5 | 71.9 | 937.7 | 0.245 | 207.3 |
| sf 3.6 V -40 C | high | 486.6 | 43.0 | 576.7 | 0.325 | 171.4 |

The least window margin, 107.2 ns, and the shortest LAT to EVAL, 36.0 ns, are at ff 3.6 V -40 C with the low MIM,
and the latest PB, 1,182.6 ns, is at ss 3.0 V 85 C with the high MIM, within the 1,350 ns of row clk_to_pb. The
configuration's own corners stay those with the least margin at typical MIM, so no corner was added.

## Seconds per run and per point

Measured by running the deck that signoff wrote (tt, 3.3 V, 27 C, extracted netlist) in ngspice
alone, one thread, on the same machine:

| # | bench | points | seconds | seconds per point |
|---|---|---|---|---|
| 1 | trip (cmp_tap08, 28 devices and their wiring capacitance) | 10,001 DC points | 2.98 | 0.30 ms |

## Other runs

| # | run | wall |
|---|---|---|
| 1 | `python3 doc/studies/cmp_tap08_sizing.py` (48 DC sweeps of 6,601 points, schematic) | 45 s |
| 2 | `make cmp` (render, layout, Magic for two cells), a target of the retired cmp_tap08 that the Makefile no longer has | 1.1 s |

## torsiz char

Runs of 2026-12-23 on the 8-core machine of this project (torsiz 0.1.0; /usr/bin/time -v), with the grid
of the commit "torsiz inverter: thresholds from the tables": L 5 defaults (and the lengths asked for),
W 5, VSB 10 (0 to 2.7 V), VGS and VDS 73 each; ID, gm, gds and vdss.

| # | run | ngspice runs | wall | CPU | largest memory | per table |
|---|---|---|---|---|---|---|
| 1 | `torsiz char --corners tt,ss,ff,sf,fs --l 1u -o build/tables_all` | 30 (15 per device) | 109 s | 641 s | 0.81 GB | 34.8 to 36.3 MB |
| 2 | `make tables` (tt at -40, 27, 85 C) | 6 | 34 s | 132 s | | 35.3 to 36.1 MB |

One run sweeps 25 devices (5 lengths x 5 widths) over 73 x 73 DC points at 10 VSB: 1.33 million
device points in about 21 s of one core. On CI's 2 cores `make tables` takes 6 runs, about 65 s.

## Transients of one comparator

The study "Hold and clocked trip of cmp_tap08", its run on the tree of the commit "measure: one path
for printing the figures of every post" (2026-12-23, 129 ngspice runs, 3 at a time on the 8-core
machine, 91 s in all). The page now holds a rerun on slice08's netlist with 3 runs held to 2 cores
(127 s), which gave the same figures and slower seconds.

| # | run | seconds |
|---|---|---|
| 1 | one transient of 20.8 us (two conversions), 5 ns step ceiling, Gear, reltol 1e-4, schematic of cmp_tap08 | 1.2 (1.09 to 1.86) |
| 2 | the same at a 1 ns step ceiling | 5.3 |
| 3 | one DC sweep, VIN 0 V to VDD in 0.1 mV steps | 8.6 |

## torsiz flash and torsiz inverter

Seconds on one core (`taskset -c 3`) of the 8-core machine, 2026-12-23, with other work on other
cores, before and after the solver's speed-up (the tree of the commit "torsiz flash: the 15 slices
of q4 sized in one command, on a solver 30 times faster"). "Before" is flash.py on the solver of the commit "Mend after reading the diff". About 1.2 s
of each "after" figure is the loading of the three tables. The figures of all 15 taps agree with the
old solver's: equal sizes, trips within 24 nV, window edges within 0.24 uV, predictions within 39 nV,
A0 within 5e-6 (tests/test_solve.py holds taps 1, 4, 8, 12 and 15 to tests/cases/flash_reference.json).

| # | run | before | after |
|---|---|---|---|
| 1 | `torsiz flash --bits 4 --fs 1.1:2.1 --ids 2u -o /tmp/s.yaml` (15 taps) | 134.8 s | 3.8 to 4.3 s |
| 2 | `torsiz inverter --vm 1.6 --ids 2u --l 1u` | 8.4 s | 1.5 to 1.7 s |
| 3 | `torsiz flash --bits 6 --fs 1.1:2.1 --ids 2u` (63 taps) | | 12.5 s |

Most of the old time was the window of equation 5.5 of the thesis "High-Speed Low-Voltage CMOS Flash
Analog-to-Digital Converter for Wideband Communication System-on-a-Chip" (section 5.2). Under cProfile it
took 12.1 s of 15.7 s for tap 8, in 2.7 million table reads of one device's VDS by bisection.

## CI after the venv set-up

Runs of `bash .ci/run` on clean clones (runs 1 to 8 on 2026-12-23, runs 9 to 12 on 2026-12-24, 8-core machine), each with an empty HOME and a
read-only copy of shared/ beside the clone. Runs 1 and 2 are on the commit "The two locked forms of
q4, set-up in a venv, supply and temperature ranges, doc/ with the review table", the others on the
commit each names. Runs held to cores 0 and 1 shared the machine with other work on cores 2 to 7.

| # | shell | cores | wall | make tables and pytest | sign-off of the cells (cmp.toml, later slices.toml) |
|---|---|---|---|---|---|
| 1 | `env -i` with PATH=/usr/local/sbin:/usr/local/bin:/usr/sbin:/usr/bin:/sbin:/bin, PDK_ROOT=/opt/pdk (Python 3.13, Debian's) | 8 | 169 s | pytest 48.9 s | drc 7 s, spec 44 s, faults 27 s: SIGNOFF PASS |
| 2 | the usual PATH (Python 3.11 of pyenv), `taskset -c 0,1` | 2 | 309 s | pytest 52.2 s | drc 11 s, spec 142 s, faults 34 s: SIGNOFF PASS |
| 3 | as 2, on the tree of the commit "The slices of q4 with their latch, drawn and signed off; cmp_tap08 retired" | 2 | 327 s | pytest 63.3 s | signoff run signoff/slices.toml: SIGNOFF PASS |
| 4 | as 1 but held to cores 0 and 1, on the tree of the commit "Budget: run 5's groups as printed" | 2 | 346 s | pytest 62.8 s | signoff run signoff/slices.toml: SIGNOFF PASS |
| 5 | as 4, on the tree of the commit "The array of the 15 slices: cell, ramp benches, decoder and transfer measure; DRC, LVS and extraction in CI" | 2 | 391 s | pytest 76.7 s (448 tests) | signoff run signoff/slices.toml with array15: SIGNOFF PASS |
| 6 | as 4, on the tree of the commit "Array: where its ramp stops, its lag, its datasheet; budget of the array and its ramp" | 2 | 386 s | pytest 70.2 s (448 tests) | signoff run signoff/slices.toml with array15: SIGNOFF PASS |
| 7 | as 4, on the tree of the commit "Array: bench capacitors on the slices' inner nodes let every ramp through; array's rows in CI" | 2 | 985 s | pytest 78.2 s (449 tests) | slices.toml (spec 223 s, faults 29 s): SIGNOFF PASS; array.toml (spec 570 s): SIGNOFF PASS |
| 8 | as 4, on the tree of the commit "Sparkle bench: 20 fF on every node and a start from 0 V; the study of the bench on the encoder's schematic" | 2 | 944 s | pytest 92.5 s (511 tests) | slices.toml with the encoder's cells (spec 210 s, faults 27 s): SIGNOFF PASS; array.toml (spec 523 s): SIGNOFF PASS |
| 9 | as 4, on the tree of the commit "Array datasheet from a whole run on the committed tree" (the array's ramp at 0.16 mV/us with a 5 us ceiling) | 2 | 1,129 s | pytest 170.7 s (845 tests) | slices.toml (spec 202 s, faults 25 s): SIGNOFF PASS; array.toml (spec 645 s): SIGNOFF PASS |
| 10 | as 4, on the tree of the commit "Study of the sparkle bench on the schematic rerun; test sizes of other widths leave the encoder out" (the encoder laid out, with its own sign-off) | 2 | 1,842 s | pytest 284.4 s (835 tests) | slices.toml (spec 275 s, faults 33 s): SIGNOFF PASS; array.toml (spec 778 s): SIGNOFF PASS; encoder.toml (spec 353 s): SIGNOFF PASS |
| 11 | as 4, on the tree of the commit "Decoder: one code error of a code against its word, used by the sparkle post and the datasheet; flash adds the encoder only at 4 bits" | 2 | 1,235 s | 842 tests passed (pytest seconds not kept) | slices.toml (spec 149 s), array.toml (spec 564 s), encoder.toml (spec 253 s): each SIGNOFF PASS |
| 12 | as 4, on the tree of the commit "Sequencer datasheet from a whole run on the committed tree; budget of the sequencer, its decide bench's convergence and its crossings; review table" (the sequencer with its own sign-off) | 2 | 1,305 s | pytest 193.0 s (1,086 tests) | slices.toml (spec 168 s, faults 27 s), array.toml (spec 474 s), encoder.toml (spec 229 s), sequencer.toml (spec 137 s): each SIGNOFF PASS |

All built the venv in build/venv (about 14 s) and ended `signoff run signoff/q4.toml` in SIGNOFF OPEN
with lock PASS (3 of 3 locked files).

## The long form of q4

`signoff run signoff/q4full.toml`, run once outside CI on the same tree, printed
"SIGNOFF OPEN q4full (not signed off): 1 passed; open: drc, lvs, pex, spec, goals; not applicable:
lef, rebuilt, faults". The one check that passed is lock; every open item stands on signoff/pending
under q4full, because nothing of q4 is built yet.

## Record of the retired configuration signoff/cmp.toml

cmp_tap08 was signed off by its own configuration, signoff/cmp.toml, until slice08 replaced it.
Neither that configuration nor its make targets exist any more, and its runs are kept here as a
record.

Runs of 2026-12-23 on the 8-core machine of this project: runs 1 to 3 at commit d896de4, the others on the tree each names.

| # | run | cores (-j) | wall | group seconds printed by signoff |
|---|---|---|---|---|
| 1 | `signoff run signoff/cmp.toml` | 8 (default) | 31 s | drc 7, spec 30 |
| 2 | `signoff run signoff/cmp.toml -j 2` | 2 | 100 s | drc 16, spec 99, lvs 1, pex 1 |
| 3 | `bash .ci/run` on a clean clone, empty HOME | 8 | 41 s | pytest 2.6 s, drc 6, spec 28 |
| 4 | `signoff run signoff/cmp.toml -j 2`, with the predict bench and the solver_swap fault (tree of the commit "torsiz inverter: thresholds from the tables") | 2 | 181 s | drc 15, spec 134, faults 47 |
| 5 | `bash .ci/run` on a clean clone, empty HOME, held to 2 cores with `taskset -c 0,1` (tree of the commit "Sizing study: name the run's date") | 2 | 252 s in all | pytest 50 s (after make tables), drc 14, spec 92, faults 34 |
| 6 | `signoff run signoff/cmp.toml -j 2`, with the stretch row trip_sigma (40 mismatch samples; tree of the commit "cmp: stretch row trip_sigma") | 2 | 172 s | drc 8, spec 138, faults 33 |

Runs per sign-off:
1. runs 1 to 3: trip 45 (5 processes x 3 supplies x 3 temperatures), itrip 1, off 1;
2. runs 4 and 5: as 1, and predict 9 and the fault's rebuild (make -B cmp) with its 9 predict runs;
3. run 6 on: as 2, and 40 mismatch samples of trip.
