# torsiz

torsiz sizes threshold-inverter quantizers on IHP SG13G2 thick-oxide CMOS (sg13_hv_nmos,
sg13_hv_pmos, 3.3 V). It renders the cells as SPICE, writes their layouts as Magic Tcl, and renders
the benches that sign them off. Neuron cells are planned for the next release and are not built yet.

## Set up and test

From a fresh clone, two commands do all the set-up:

    make          # sizes, renders and lays out the default design, q4's 15 comparator slices, its encoder and its sequencer, and builds their GDS
    make test     # the unit tests and the sign-off runs below

Every target that needs Python first makes a virtual environment in build/venv (`python3 -m venv`)
and installs torsiz with its test extra (numpy, scipy, jinja2, pyyaml, pytest) into it. Targets run
torsiz, pytest and the benches' post scripts from that environment and from this tree's src/. On
Debian, `python3 -m venv` needs the package python3-venv.

The project also needs, on PATH: ngspice 45 (with the kit's OSDI models), Magic 8.3, KLayout, make
and `signoff`. The IHP SG13G2 kit lies under PDK_ROOT (default /opt/pdk).

`make test` runs, in order:
1. `make tables`, then pytest: the unit tests, and the tables against a direct ngspice operating
   point at four points off the grid.
2. `make slices`: sizes the 15 slices of q4, the encoder and the sequencer with `torsiz flash`, renders and lays them out, and
   builds build/gds/*.gds in Magic (the same as `make`).
3. `signoff run signoff/slices.toml`: DRC, LVS and extraction of every slice, its quantization
   inverter, the latch and a strip of two slices; each slice's rows on the extracted layout; and the
   fault "Wn and Wp swapped in the solver's output". It must end in SIGNOFF PASS.
4. `signoff run signoff/array.toml`: DRC, LVS and extraction of array15, and q4's rows 1, 2 and 5 on
   its extracted layout at the 9 corners of q4's short form, with 40 mismatch samples. It must end in
   SIGNOFF PASS.
5. `signoff run signoff/encoder.toml`: DRC, LVS and extraction of the encoder and its cells, and
   the sparkle bench on the extracted encoder. It must end in SIGNOFF PASS.
6. `signoff run signoff/sequencer.toml`: DRC, LVS and extraction of the sequencer and its cells, and its
   timing and decide benches on the extracted layout at the 9 corners of q4's short form. It must end in
   SIGNOFF PASS.
7. `signoff run signoff/q4.toml`: the 4-bit quantizer q4 against the short form of its
   specification. q4 is not built yet, so it must end in SIGNOFF OPEN, with every open item on
   signoff/pending.

`bash .ci/run` installs what is missing with apt-get (make, python3, python3-venv) where it runs as
root, runs `make test` and prints signoff/pending. It fails with one line when a tool is missing
that it can't install.

## Sign-off

`signoff` is a tool the project needs, installed on the machine: it judges what torsiz builds and
builds nothing itself. The last line of `signoff run` is the verdict, and only a last line SIGNOFF
PASS is signed off. SIGNOFF OPEN means that all that failed stands on signoff/pending, the one list
of figures not yet met and parts not yet built.

q4's specification has two locked forms with equal limits. signoff/q4.toml (signoff/q4.limits.toml)
is the short form that CI runs: 9 named corners, 40 mismatch samples at tt 3.3 V 27 C, and row 5 at
the 9 tt points. signoff/q4full.toml (signoff/q4full.limits.toml) is the long form, every row at all
45 points and mismatch at the 9 tt points, which `torsiz verify` will run outside CI. Both include
signoff/q4.cells.toml, the cells of q4. The limits files and signoff/pending are copies of a locked
set that `signoff run` compares.

## Commands

    torsiz char --corners tt,ss,ff,sf,fs [--temps -40,27,85] [--l 1u,2u] [-o tables]

sweeps sg13_hv_nmos and sg13_hv_pmos in ngspice and writes one table per corner and temperature
(CORNER_TEMPC.npz, -40 C as m40C): ID, gm, gds and vdss over L (the lengths asked for and 0.45/0.40, 1,
2, 4, 10 um), W (0.3, 0.5, 1, 2, 5 um), VSB (0 to 2.7 V in 0.3 V steps), VGS and VDS (0 to 3.6 V in
50 mV steps). One ngspice run per device, corner and temperature, one per core at a time. A table
whose header already matches the request is kept. A new tt 27 C table that misses one of three
measured points by more than 5 % is not written, and the command exits 1. Each table is written to
a temporary file and renamed into place, so an error part-way (a full disk, for example) leaves no
partial table. The tables finished before the error are kept, because each is whole on its own.
`make tables` makes the
tt tables at -40, 27 and 85 C in build/tables. `--step`, `--w` and `--vsb` make a smaller grid.

    torsiz inverter --vm 1.60 --ids 2u --l 1u [--vdd 3.3] [--corner tt] [--temp 27] [--stack N] [--json]

sizes one clocked inverter from the tables in build/tables: the width and stack count of the nMOS and
pMOS (each a series stack of unit devices of length --l, with the footer and header clock switches in
series) whose DC trip is --vm with --ids through it. It prints A0 (equation 5.4 of the thesis
"High-Speed Low-Voltage CMOS Flash Analog-to-Digital Converter for Wideband Communication
System-on-a-Chip", section 5.2), the input window where both output devices stay saturated (5.5),
the output range there (5.3), and the trip predicted at the 9 (VDD, T) points of tt. It never calls
ngspice. With `--cell NAME --tap K -o SIZES` it also writes a sizes file of one comparator. A
request the kit cannot meet exits 2, naming the least current at that length and the least length
for that current.

    torsiz render SIZES -o DIR

writes DIR/spice/CELL.spice for every cell of the sizes file and DIR/benches/*.sp for every comparator
or slice: the DC trip, the current of the quantization inverter at its trip and the supply current
with the clocks low; for a slice also the hold of its latch, and the latch's own hold current.
DIR/spice and DIR/benches are replaced whole: render writes the new folders beside them and swaps
them in only once every file is written, so an error part-way (a full disk, for example) leaves DIR
as it was. Other files in DIR are kept.

    torsiz layout SIZES -o DIR

writes DIR/layout/CELL.tcl, the Magic Tcl of every cell. Run from the project's root, each script
writes build/mag/CELL.mag and build/gds/CELL.gds. `make` runs them in this order, each cell after
the cells whose .mag it reads: the quantization inverters and sharpeners, the latch, the slices,
slice_pair, array15, then the encoder's inverter, xor2 and register, then the encoder, then the sequencer's nand2
and delay cells, then the sequencer. DIR/layout is replaced whole
in the same way as render's folders.

Every command refuses a supply outside 3.0 to 3.6 V (the thick oxide's 3.3 V +/- 10 %) and a
temperature outside -40 to 125 C (the models' range) with exit 2: `char --temps`, `inverter --vdd`
and `--temp`, and a sizes file's target or predictions. Both ends are accepted. The kit file
(src/torsiz/kits/ihp-sg13g2.yaml) names the kit documents that give the ranges.

Tables are made and named at whole degrees, so `char --temps` and `inverter --temp` refuse a
temperature such as 27.4 C with exit 2. `char --step` must divide the 0 to 3.6 V sweep and lie
between 10 mV and 3.6 V, because a finer step makes tables of several gigabytes. `--ids` must be
above 0, and `inverter --tap` must be 1 or more when `-o` writes a sizes file. A negative value may
follow its option after a space (`--ids -2u`, `--fs -1:2`). It then reaches the command's own
check, which names it.

render and layout exit 0 on success and 2 on bad input (a missing file, garbled YAML, an unknown kit, a size outside
the kit's model range), with one line naming the input and what is wrong, and leave no output file.
An -o folder that cannot be written counts as bad input too, whether it is read-only, lies below a
file or is itself a file.
A target current must be above 0 and a target corner must be one the kit names. A cell may not take
a name that torsiz gives a cell of its own (CELL_inv, CELL_shp, latch, slice_pair, array15 and the
other array names, the encoder's inverter, xor2, register and encoder, and the sequencer's nand2, delay_lat,
delay_eval, delay_pg, delay_pb and sequencer), and two slices may not
share a tap. A sizes file with a flash block must hold the request as flash writes it: bits from 2
to 6, a full scale LO below HI within the supply, lsb_v equal to (HI - LO) / 2^bits within 1 uV, a
current above 0 and a unit length within the kit's range. It must also hold exactly one slice at
each tap from 1 to 2^bits - 1, each with its solved figures and its predictions at all 9 (VDD, T)
points of tt, so a file cut short is refused.

    torsiz flash --bits 4 --fs 1.1:2.1 --ids 2u [--l 1u] [--t-eval 600n] [--tables build/tables] -o SIZES

sizes the slices of a flash quantizer: the taps lie at 1.1 V + k x LSB, k = 1..15, with LSB =
(2.1 - 1.1) V / 16 = 62.5 mV. Each quantization inverter is sized by the solver of `torsiz inverter`,
so that its own DC trip is its tap with --ids through it at tt, 3.3 V, 27 C. SIZES holds every slice
(sizes, the solved trip, current, A0 and window, and the 9 predictions at the tt points), the latch
and the provenance of every table used. --bits runs from 2 to 6; the 6-bit quantizer is the next
release's and is not signed off. SIZES holds the sizes of the encoder's cells only at 4 bits, because
the encoder that torsiz draws takes 15 thermometer bits, and a sizes file with an encoder beside a flash
block of other than 4 bits is refused with exit 2. At 4 bits it also sizes the sequencer, whose evaluate window
lasts --t-eval at tt, 3.3 V, 27 C (see "The sequencer" below). A window that no cap_cmim within the kit's 2 to 30 um
sides can time exits 2, naming the delay cell and the span it can reach. A tap that the kit cannot reach exits 2, naming the tap, its voltage
and the least current or length that would reach it, and no sizes file is left. When a solved trip
at tt, 3.3 V, 27 C lies more than 0.1 LSB from its tap, or the trips do not rise with k, flash
prints its table, exits 1 with one line naming the worst tap and writes no sizes file. In q4 the
worst is tap 3, at 0.05 LSB. A full scale too narrow for the 5 nm width grid misses this way, for
example `--bits 4 --fs 1.6:1.601`, whose solved trip at tap 1 lies 18.6 LSB from the tap. The 15 taps take
about 4 s on one core ("Budget", section "torsiz flash and torsiz inverter").

The other commands in section 1 of "torsiz: architecture" (verify, neuron) are not built yet, and
each stands on signoff/pending.

## The slices of q4

Sizes: `torsiz flash --bits 4 --fs 1.1:2.1 --ids 2u --l 1u` (the Makefile). The sizes file and the
rendered views are committed in designs/q4 (sizes.yaml, spice, benches, layout) and the sign-off
configuration in signoff/slices.toml (written by signoff/slices.py). `make designs` makes both, and
signoff's rebuilt check holds them equal to a fresh build. The datasheet is "q4 comparator slices:
datasheet". Slice 8 replaces cmp_tap08, the first comparator of tap 8, whose figures that still hold
are kept in the study "Tap 8 over 45 PVT points". tests/cases/cmp_tap08.yaml, the sizes of the
study "Sizing of cmp_tap08", stays as the unit tests' input.

## The array of slices

array15 places the 15 slices side by side at their pitch (5,934 um2); `torsiz render` and `torsiz layout`
write it with the slices.

VIN must be driven from a source of 50 kOhm or less. It is the gates of the 15 quantization inverters, with
no sample-and-hold in front of them, and each rising edge of EVAL kicks it by several LSB. The kick must
settle before LAT falls. From a source of a few hundred kOhm it has not settled by then, and the codes are
wrong.

The transfer and trips benches ramp VIN from 0 V to VDD
(designs/q4/benches/array15_*.sp), at 0.16 mV/us across the taps with a 5 us step ceiling, with bench
capacitors on the slices' inner nodes so that ngspice does not stop on "timestep too small" (study
"Where the array's ramp stops"). Their posts read the full scale and the number of comparators from the
sizes file, and fail when a trip lies on the fast part of the ramp. torsiz.decode turns the
thermometer word into Gray and binary codes. The ramp lags a DC sweep by up to about 4 mV, more than
the 1.25 mV of the lag check, which stays open on signoff/pending (study "Lag of the array's ramp"). signoff/array.toml holds the array's rows (missing codes,
reversals, DNL, mismatch yield, trips against the predictions), with its own DRC, LVS and extraction of
array15, and `make test` runs it whole. The datasheet "q4 comparator array: datasheet" holds the
figures of one run.

## The encoder

The encoder turns T1..T15 into Gray code through a tree of xor2 cells, holds it in a register on PG,
turns it into binary through a chain of three xor2 and holds B3..B0 in a register on PB. Its cells
are torsiz's own: an inverter, xor2 (10 devices: input inverters, a transmission-gate mux and an
output inverter) and a master-slave register of two slice latches and the inverter, all at the
kit's least hv sizes. `torsiz flash` writes their sizes, `torsiz render` their netlists, the encoder's
netlist and its sparkle bench, and `torsiz layout` the cells and the encoder. The encoder is laid
out as two rows of cells, the lower one upside down, on either side of a channel with one metal3
track for each net. T1..T15, PG and PB leave the channel on its left edge and B3..B0 on its right.
signoff/encoder.toml runs DRC, LVS and extraction of the encoder and its cells, and the sparkle bench
on the extracted encoder at tt 3.3 V 27 C and ss 3.0 V 85 C. The bench drives every valid
thermometer word and every word with one bubble through the registers, and holds B against the
behavioural Gray decode in torsiz.decode, which also holds the direct 1-of-n path that the bench
prints beside it. `make test` runs it whole, and it must end in SIGNOFF PASS. The datasheet is "q4
encoder: datasheet".

## The sequencer

The sequencer makes, from each rising edge of CLK, the evaluate window EVAL (and EVALB), the latch
enable LAT (and LATB), which is sized to fall 50 ns before EVAL, and then the register clocks PG and PB. TE
high holds EVAL and LAT high for the quasi-static benches; it is tied low in use. CLK must stay high
longer than CLK to PB, or the window is cut short. CLK to PB is at most 1,097 ns over the 9 corners in the run of
"q4 sequencer: datasheet", and 1,183 ns at the crossings in "Budget", section "The sequencer". Four delay cells
set the timing. Each is a ramp, a stack of pMOS of L 10 um charging a cap_cmim from 0 V, and a long
detector inverter that fires when the ramp crosses its trip. The stack is off and the capacitor
held at 0 V while the cell's input is low, so no node carries a bias current between edges.
`torsiz flash` sizes the capacitors on the tt tables so that EVAL lasts --t-eval (600 ns by default)
at tt, 3.3 V, 27 C, and writes the prediction to the sizes file. `torsiz render` writes the nand2, the
delay cells, the sequencer and two benches, and `torsiz layout` their Magic Tcl, with each MIM drawn
as paint over its cell. signoff/sequencer.toml runs DRC, LVS and extraction and both benches on the
extracted sequencer at the 9 corners of q4's short form: the timing bench (start-up with CLK low,
three periods of CLK, then TE high) and the decide bench, in which slices 1 and 15 decide 0.25 LSB
from the opposite state inside the window that the sequencer makes. `make test` runs it whole, and
it must end in SIGNOFF PASS. The datasheet is "q4 sequencer: datasheet".
