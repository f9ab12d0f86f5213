"""Sizes of the slices' static latch, one design for every slice; torsiz flash writes them."""

# Input gate D -> X while LAT is high, feedback gate T -> X while LAT is low, first inverter X -> XB,
# second XB -> T. X sits at mid-rail while the latch is transparent and the comparator is at its trip, so
# the first inverter is long: at L 4 um its crowbar current is 2.2 uA at tt, 3.3 V, 27 C and 4.1 uA at
# ff, 3.6 V, -40 C, against 26 uA and 46 uA at the least length. L 10 um would cut it to 0.8 uA and 1.4 uA,
# but it loads OUT more, and T then settles about 23 ns later in a 0.6 us window at ss, 3.0 V, 85 C.
LATCH = {
    "input": {"n": {"w_um": 0.3, "l_um": 0.45}, "p": {"w_um": 0.3, "l_um": 0.4}},
    "feedback": {"n": {"w_um": 0.3, "l_um": 0.45}, "p": {"w_um": 0.3, "l_um": 0.4}},
    "first": {"n": {"w_um": 0.3, "l_um": 4.0}, "p": {"w_um": 0.3, "l_um": 4.0}},
    "second": {"n": {"w_um": 0.3, "l_um": 0.45}, "p": {"w_um": 0.3, "l_um": 0.4}},
}
