# The solver against ngspice

`torsiz inverter` sizes from the tables and never calls ngspice, so each kind of figure it gives is
held once against a second simulation. The figures below are those of cmp_tap08 and of
`torsiz inverter --vm 1.6 --ids 2u --l 1u`, which gives its sizes (9 nMOS of W 0.315 um and 3 pMOS
of W 0.320 um, L 1 um), from runs of 2026-12-23 on the 8-core machine of this project. slice08 has
the same sizes, and its rows in signoff/slices.toml now hold figures 1 and 5. Equations 5.3 to 5.5
are those of the thesis "High-Speed Low-Voltage CMOS Flash Analog-to-Digital Converter for Wideband
Communication System-on-a-Chip", section 5.2.

| # | figure | solver | ngspice | limit | where held | run |
|---|---|---|---|---|---|---|
| 1 | trip at the 9 tt points (row trip_prediction) | 1.44179 to 1.75383 V | 1.44166 to 1.75534 V, extracted | 0.25 LSB; worst 0.024 LSB (tt, 3.6 V, 85 C) | signoff/slices.toml, row trip_prediction_08 | `signoff run signoff/cmp.toml -j 2`, a configuration since retired |
| 2 | A0 (equation 5.4) at tt, 3.3 V, 27 C | 223.4 | 214.0 (-dVOUT/dVIN at the trip, schematic) | 10 % | tests/test_solve.py, test_a0_against_ngspice | the sweep of that test's fixture, run once on its own to print the figures; pytest holds them to the limit and prints none |
| 3 | input window (equation 5.5), lower edge | 1.5937 V | 1.5943 V (output pMOS vsat = 0) | 10 mV | tests/test_solve.py, test_window_against_ngspice | same |
| 4 | input window, upper edge | 1.6087 V | 1.6093 V (output nMOS vsat = 0) | 10 mV | same | same |
| 5 | current at the trip, tt, 3.3 V, 27 C (row i_trip) | 2.005 uA | 2.002 uA, extracted | 2 uA +/- 20 % | signoff/slices.toml, row i_trip_08 | as row 1 |
| 6 | table ID, gm, gds at 4 points off the grid | | direct operating points | 2 % (ID), 5 % (gm, gds) | tests/test_char.py | `python3 -m pytest tests/test_char.py` |

How the tables are read: log-linear interpolation in log W, VSB, VGS and VDS, with ID and gm taken as
ID / VDS and gm / VDS. Read as log ID, the stack devices at VDS of tens of mV (between the grid's 0 and
50 mV) came out far too small: the first solver run predicted 1.6189 V where ngspice gave 1.5994 V for
the sizes of the study "Sizing of cmp_tap08" (31 % less current at 1.6 V). Read as ID / VDS, the same
run gives 1.5993 V.

The output range (equation 5.3) is the VOUT span between the window's edges: 0.797 to 2.564 V. It is
not compared on its own; its ends are the window's, through the transfer curve.
