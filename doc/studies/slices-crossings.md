# The slices at the corner crossings

The slices' rows run at few corners in CI: q_trip at tt 3.3 V 27 C, trip_prediction at the 9 tt
points, off_current at ff 3.6 V 85 C and hold at ff 3.6 V 85 C and ss 3.0 V -40 C. Before those corners
count as closed, the benches ran once, outside CI, at the crossings that the ranges allow: slow and cold,
fast and hot at low supply, slow at high supply and cold, and the skewed processes at their extremes.
Every run is `signoff sim` on the extracted layouts of the tree of the commit "The slices of q4 with
their latch, drawn and signed off; cmp_tap08 retired" (2026-12-23), from a scratch copy of
signoff/slices.toml with six more corners, for example

    signoff sim CONFIG trip_08 --corner sf_cold_low --at vdd=3.0 --at temp=-40 -j 1

## DC trip, all 15 slices

All 90 runs converged. T follows Q everywhere: the largest gap between the VIN where T crosses VDD/2
and the VIN where Q crosses VIN is 0.91 mV (slice13, fs 3.6 V 85 C). The Q trip moves with the process
as the taps are set at tt only: 0.41 to 4.42 LSB from its tap, worst for slice15 at ss 3.0 V -40 C. That
is what q4's rows 1 and 2 judge on the whole block, at its own corners.

| slice | ss 3.0 V -40 C | ff 3.0 V 85 C | sf 3.0 V -40 C | fs 3.6 V 85 C | ff 3.6 V -40 C | ss 3.6 V 85 C |
|---|---|---|---|---|---|---|
| 01 | 1.1077 | 1.0564 | 1.1262 | 1.1880 | 1.2189 | 1.2407 |
| 08 | 1.4352 | 1.4763 | 1.4806 | 1.7082 | 1.7212 | 1.7451 |
| 15 | 1.7613 | 1.8910 | 1.8307 | 2.2309 | 2.2290 | 2.2454 |

Q trip (V) of three of the slices; the other twelve lie between them in order.

## Hold and off current, slices 01, 08 and 15

The first pass, with the benches of that commit, failed in 3 of 24 runs. hold_08 and off_01 found no
operating point at ss 3.6 V -40 C (gmin and source stepping failed), and off_01 stopped on "timestep too
small" at sf 3.0 V -40 C while VIN moved to 0 V. The benches were mended: itl1 = 500 in both decks (the
trip deck's option), and a step ceiling of 10 ns in place of 20 ns. Then all 24 runs converged:

| bench | slice | ff 3.0 V 85 C | ss 3.6 V -40 C | fs 3.6 V 85 C | sf 3.0 V -40 C |
|---|---|---|---|---|---|
| hold_error_frac | 01 | 4.0e-6 | 5.8e-6 | 5.0e-6 | 5.0e-6 |
| hold_error_frac | 08 | 9.0e-6 | 1.2e-5 | 1.2e-5 | 8.0e-6 |
| hold_error_frac | 15 | 1.5e-5 | 1.7e-5 | 1.8e-5 | 1.1e-5 |
| i_off_na | 01 | 0.0417 | 0.00057 | 0.0089 | 0.00026 |
| i_off_na | 08 | 0.0549 | 0.00048 | 0.0107 | 0.00023 |
| i_off_na | 15 | 0.0583 | 0.00023 | 0.0114 | 0.00023 |

Every hold lies far within 0.1 of VDD and every off current far below 1 nA. The crossings stay out of
CI's rows: they would add 24 transients a run for figures with margins of four orders of magnitude.
At ss 3.6 V -40 C one copy of off_15 pushed 1.3 pA back into its supply, which the off post now counts
by its magnitude.

## Current of the quantization inverter at its trip

Slices 01, 08 and 15 at ss 3.0 V -40 C drew 1.48 to 1.53 uA, and at ff 3.6 V 85 C 2.55 to 2.56 uA. The
2 uA +/- 20 % of row i_trip is set at tt, 3.3 V, 27 C only.
