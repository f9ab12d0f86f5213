# Tap 8 over 45 PVT points

These figures come from the last sign-off of cmp_tap08, the comparator of tap 8 before the slices
existed: `signoff run signoff/cmp.toml -j 2` of 2026-12-23 on the tree of the commit "cmp: stretch row
trip_sigma" (verdict PASS, extracted layout). The page keeps the parts of that cell's datasheet that
still hold for slice08. Its quantization inverter and sharpener had exactly slice08's sizes (9 nMOS of
W 0.315 um and 3 pMOS of W 0.320 um, L 1 um, footer and header of the stacks' widths), and its Q node
carried the same devices as slice08's. The latch hangs on OUT, so it moves none of the DC figures of Q
below. The rows of the slice itself (off current, hold, area) are in "q4 comparator slices: datasheet".

## Q trip over PVT

VIN where Q crosses VIN (V), and the comparator's supply current there (uA). Both inverters conduct at
that input, the sharpener sitting at its own trip. Trip bench, EVAL high.

| process | 3.0 V, -40 C | 3.0 V, 27 C | 3.0 V, 85 C | 3.3 V, -40 C | 3.3 V, 27 C | 3.3 V, 85 C | 3.6 V, -40 C | 3.6 V, 27 C | 3.6 V, 85 C |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.4417 | 1.4619 | 1.4727 | 1.5785 | 1.6020 | 1.6142 | 1.7147 | 1.7416 | 1.7553 |
| ss | 1.4351 | 1.4552 | 1.4662 | 1.5697 | 1.5934 | 1.6060 | 1.7029 | 1.7306 | 1.7451 |
| ff | 1.4457 | 1.4659 | 1.4763 | 1.5837 | 1.6067 | 1.6184 | 1.7212 | 1.7473 | 1.7602 |
| sf | 1.4806 | 1.5010 | 1.5121 | 1.6206 | 1.6441 | 1.6564 | 1.7603 | 1.7869 | 1.8007 |
| fs | 1.4016 | 1.4217 | 1.4322 | 1.5350 | 1.5585 | 1.5705 | 1.6674 | 1.6945 | 1.7082 |

| process | 3.0 V, -40 C | 3.0 V, 27 C | 3.0 V, 85 C | 3.3 V, -40 C | 3.3 V, 27 C | 3.3 V, 85 C | 3.6 V, -40 C | 3.6 V, 27 C | 3.6 V, 85 C |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3.51 | 2.95 | 2.58 | 4.88 | 3.89 | 3.36 | 6.56 | 5.12 | 4.42 |
| ss | 2.92 | 2.40 | 2.12 | 4.09 | 3.29 | 2.90 | 5.47 | 4.36 | 3.73 |
| ff | 4.36 | 3.44 | 3.03 | 5.91 | 4.66 | 3.96 | 7.62 | 5.89 | 4.99 |
| sf | 3.56 | 2.89 | 2.54 | 5.10 | 4.04 | 3.39 | 6.57 | 5.16 | 4.44 |
| fs | 3.54 | 2.91 | 2.56 | 4.82 | 3.89 | 3.36 | 6.33 | 5.13 | 4.35 |

## Q trip against the solver's prediction (tt)

| VDD (V) | T (C) | Q trip (V) | predicted (V) | error (LSB) |
|---|---|---|---|---|
| 3.0 | -40 | 1.44166 | 1.44179 | 0.002 |
| 3.0 | 27 | 1.46189 | 1.46157 | 0.005 |
| 3.0 | 85 | 1.47271 | 1.47191 | 0.013 |
| 3.3 | -40 | 1.57852 | 1.57888 | 0.006 |
| 3.3 | 27 | 1.60199 | 1.60122 | 0.012 |
| 3.3 | 85 | 1.61419 | 1.61284 | 0.022 |
| 3.6 | -40 | 1.71470 | 1.71465 | 0.001 |
| 3.6 | 27 | 1.74160 | 1.74061 | 0.016 |
| 3.6 | 85 | 1.75534 | 1.75383 | 0.024 |

Worst: 0.024 LSB.

## Mismatch

Sigma of the Q trip over 40 mismatch samples at tt, 3.3 V, 27 C: 3.597 mV (0.058 LSB), against a
stretch bar of 6.25 mV (0.1 LSB). That gives a DNL of about 0.08 LSB sigma between two neighbouring
taps of like devices.
