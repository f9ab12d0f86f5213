"""Magic Tcl of the encoder's cells: the static inverter and the xor2 drawn as paint, and the register
made of two latch cells and the inverter cell.

The inverter and the xor2 use the latch's rows: a p row over an n-tap and the VDD rail at the bottom, an
n row under a p-tap and the VSS rail at the top, gates crossing the gap between them. At equal device
widths the three cells share height, rails and well, so the register abuts them in one row and joins
their pins on metal3 tracks in a channel below.
"""

from .. import sizes as sz
from . import latch as lat
from .inverter import _Drawing, _tcl_word, check_cell_name, header_lines, open_cell_lines, save_lines
from .latch import (ACT_ENC, CONT, LABEL, M1_END, M1_SPACE, M2_PITCH, M2_SPACE, PAD, PIN, POLY_ENC, POLY_SPACE,
                    VIA_PAD, WELL, WIRE)
from .slice import _CHECK, _place

GENERATOR = "torsiz.layout.encoder"
INVERTER_PORTS = ("A", "Y", "VDD", "VSS")
XOR_PORTS = ("A", "B", "Y", "VDD", "VSS")
REGISTER_PORTS = ("D", "CK", "Q", "VDD", "VSS")

# In nm
ACT_SPACE = 300       # between the xor2's two diffusions in a row (Act.b 210)
GATE_PAD = (PAD + VIA_PAD) // 2 + M1_SPACE    # gate centre to a contact column beside its pad
LANES = (700, 1300)   # metal3 lanes of B and BB in the xor2, over the VDD rail and the p row
TRACK_PITCH = 600     # Mn.b 210
LOCAL_TRACK = 1000    # least length of a track (M3.d 0.144 um2)


def _pair_nm(pair, where):
    """(n, p) of a pair of devices, each (w, l) in nm, checked against the model's range; ValueError, one line."""
    sizes = lat.pair_nm(pair, where, "encoder")
    return sizes["n"], sizes["p"]


def _frame(d, y, width, row_right):
    d.comment("n-well over the p row, n-tap row and VDD rail")
    d.paint("nwell", 0, 0, width, y["well_top"])
    d.paint("hvntap", WELL, y["ntap"][0], row_right, y["ntap"][1])
    d.paint("hvntapc", WELL + ACT_ENC, y["ntap"][0] + ACT_ENC, row_right - ACT_ENC, y["ntap"][1] - ACT_ENC)
    d.paint("metal1", 0, y["vdd_rail"][0], width, y["vdd_rail"][1])
    d.comment("p-tap row and VSS rail")
    d.paint("hvptap", WELL, y["ptap"][0], row_right, y["ptap"][1])
    d.paint("hvptapc", WELL + ACT_ENC, y["ptap"][0] + ACT_ENC, row_right - ACT_ENC, y["ptap"][1] - ACT_ENC)
    d.paint("metal1", 0, y["vss_rail"][0], width, y["vss_rail"][1])


def _rows_of(d, y, columns, centres, devices):
    """The p and n rows of one diffusion; DEVICES is [(n, p)] of (w, l). Returns the rows' metal1 spans."""
    gates_p = [lat._gate(c, p[1]) for c, (_, p) in zip(centres, devices)]
    gates_n = [lat._gate(c, n[1]) for c, (n, _) in zip(centres, devices)]
    p_spans = lat._row(d, "hvpfet", "hvpdiff", "hvpdc", columns, gates_p, [p[0] for _, p in devices], y["pt"], up=False)
    n_spans = lat._row(d, "hvnfet", "hvndiff", "hvndc", columns, gates_n, [n[0] for n, _ in devices], y["nb"], up=True)
    return p_spans, n_spans, gates_p, gates_n


def _supply_column(d, y, x, p_span, n_span):
    d.paint("metal1", x, y["vdd_rail"][1] - M1_END, x + CONT, p_span[1])
    d.paint("metal1", x, n_span[0], x + CONT, y["vss_rail"][0] + M1_END)


def _through(d, y, p_gate, n_gate):
    """One poly from the p row's gate to the n row's."""
    d.paint("poly", max(p_gate[0], n_gate[0]), y["pt"], min(p_gate[1], n_gate[1]), y["nb"])


def _drop(d, x, y_top):
    """Metal2 from (x, y_top) down to a pin at the bottom edge."""
    lat._wire(d, x, WIRE // 2, x, y_top)


def _via2(d, cx, cy):
    d.paint("via2", cx - 100, cy - 100, cx + 100, cy + 100)


def _lane(d, x1, x2, cy):
    """Metal3, WIRE wide, from x1 to x2 at cy, ending WIRE / 2 past each end, with a via2 at each end."""
    d.paint("metal3", min(x1, x2) - WIRE // 2, cy - WIRE // 2, max(x1, x2) + WIRE // 2, cy + WIRE // 2)
    _via2(d, x1, cy)
    _via2(d, x2, cy)


def _ports(d, order, boxes):
    d.comment("ports, in this order: " + " ".join(order))
    for name in order:
        d.port(name, *boxes[name])


def _pin(x):
    return ("metal2", x - WIRE // 2, 0, x + WIRE // 2, PIN)


def _rail_boxes(y):
    return {"VDD": ("metal1", 0, y["vdd_rail"][0], LABEL, y["vdd_rail"][1]),
            "VSS": ("metal1", 0, y["vss_rail"][0], LABEL, y["vss_rail"][1])}


def inverter_geometry(inv):
    """Draw the static inverter; return (drawing, facts) with facts in nm: width, height, rails, pin x centres."""
    n, p = _pair_nm(inv, "inverter")
    y = lat.row_plan(p[0], n[0])
    columns, (g,) = lat.column_plan(WELL + ACT_ENC, [(max(n[1], p[1]), M2_PITCH)])
    cc = [x + CONT // 2 for x in columns]
    row_right = columns[-1] + CONT + ACT_ENC
    width = lat._ceil(row_right + WELL)

    d = _Drawing()
    _frame(d, y, width, row_right)
    d.comment("p row: VDD -[A]- Y, n row: VSS -[A]- Y")
    p_spans, n_spans, gates_p, gates_n = _rows_of(d, y, columns, [g], [(n, p)])
    _supply_column(d, y, columns[0], p_spans[0], n_spans[0])
    d.comment("Y: p row to n row, metal2 to the bottom edge")
    d.paint("metal1", columns[1], p_spans[1][0], columns[1] + CONT, n_spans[1][1])
    d.paint("metal1", cc[1] - VIA_PAD // 2, y["y_a"] - PAD // 2, cc[1] + VIA_PAD // 2, y["y_a"] + PAD // 2)
    lat._via1(d, cc[1], y["y_a"])
    _drop(d, cc[1], y["y_a"])
    d.comment("A: one gate through the gap, contact and metal2 to the bottom edge")
    _through(d, y, gates_p[0], gates_n[0])
    lat._contact(d, g, y["y_a"])
    lat._via1(d, g, y["y_a"])
    _drop(d, g, y["y_a"])

    pins = {"A": g, "Y": cc[1]}
    boxes = {name: _pin(x) for name, x in pins.items()} | _rail_boxes(y)
    _ports(d, INVERTER_PORTS, boxes)
    facts = {"width": width, "height": y["height"], "pins": pins, "well_top": y["well_top"],
             "vdd_rail": y["vdd_rail"], "vss_rail": y["vss_rail"], "sizes": {"n": n, "p": p}}
    return d, facts


def xor2_geometry(xor2):
    """Draw the xor2; return (drawing, facts) with facts in nm: width, height, rails, pin x centres.

    The first diffusion holds the latch's order of devices: A -[TG1]- N -[TG2]- AB -[A]- supply -[N]- Y, where
    TG1 passes A while B is high and TG2 passes AB while B is low. The second holds the B inverter,
    supply -[B]- BB. A reaches its inverter's gate, and B and BB their second diffusion, on metal3 lanes.
    """
    if not isinstance(xor2, dict):
        raise ValueError(f"encoder sizes: xor2 is not a mapping of parts ({', '.join(sz.XOR_PARTS)})")
    s = {part: _pair_nm(xor2.get(part), f"xor2.{part}") for part in sz.XOR_PARTS}
    mux, first, out = s["mux"], s["input"], s["output"]
    devices = [mux, mux, first, out]
    widths_p = [p[0] for _, p in (*devices, first)]
    widths_n = [n[0] for n, _ in (*devices, first)]
    y = lat.row_plan(max(widths_p), max(widths_n))
    y_a, y_c, y_x = y["y_a"], y["y_c"], y["y_x"]
    lane_a = y_a + M2_PITCH

    def length(pair):
        return max(pair[0][1], pair[1][1])

    columns, (g0, g1, g2, g3) = lat.column_plan(WELL + ACT_ENC, [(length(mux), M2_PITCH), (length(mux), M2_PITCH),
                                                          (length(first), GATE_PAD), (length(out), GATE_PAD)])
    right = columns[-1] + CONT + ACT_ENC
    second, (g4,) = lat.column_plan(right + ACT_SPACE + ACT_ENC, [(length(first), M2_PITCH)])
    row_right = second[-1] + CONT + ACT_ENC
    cc = [x + CONT // 2 for x in columns]
    cd = [x + CONT // 2 for x in second]
    width = lat._ceil(row_right + WELL)

    d = _Drawing()
    _frame(d, y, width, row_right)
    d.comment("first diffusion, p row: A -[BB]- N -[B]- AB -[A]- VDD -[N]- Y; n row: A -[B]- N -[BB]- AB -[A]- VSS -[N]- Y")
    p_spans, n_spans, gates_p, gates_n = _rows_of(d, y, columns, [g0, g1, g2, g3], devices)
    d.comment("second diffusion, p row: VDD -[B]- BB; n row: VSS -[B]- BB")
    p2, n2, gates_p2, gates_n2 = _rows_of(d, y, second, [g4], [first])
    assert p_spans[0][0] - y["vdd_rail"][1] >= M1_SPACE and y["vss_rail"][0] - n_spans[0][1] >= M1_SPACE

    d.comment("VDD and VSS columns to their rails")
    _supply_column(d, y, columns[3], p_spans[3], n_spans[3])
    _supply_column(d, y, second[0], p2[0], n2[0])
    d.comment("A, N, AB, Y, BB: p row to n row")
    for x, p_span, n_span in [(columns[j], p_spans[j], n_spans[j]) for j in (0, 1, 2, 4)] + [(second[1], p2[1], n2[1])]:
        d.paint("metal1", x, p_span[0], x + CONT, n_span[1])

    d.comment("A, N and B gates: one poly from the p row to the n row")
    for p_gate, n_gate in ((gates_p[2], gates_n[2]), (gates_p[3], gates_n[3]), (gates_p2[0], gates_n2[0])):
        _through(d, y, p_gate, n_gate)

    gp0, gn0, gp1, gn1 = gates_p[0], gates_n[0], gates_p[1], gates_n[1]
    d.comment("B: TG1's nMOS gate down to a bar, over N, to TG2's pMOS gate")
    d.paint("poly", gn0[0], y["lat_bar"][0], gn0[1], y["nb"])
    d.paint("poly", gp1[0], y["pt"], gp1[1], y["lat_bar"][1])
    d.paint("poly", gn0[0], y["lat_bar"][0], gp1[1], y["lat_bar"][1])
    lat._contact(d, g1, y_a)
    d.comment("BB: TG1's pMOS gate and TG2's nMOS gate, joined on metal2")
    d.paint("poly", gp0[0], y["pt"], gp0[1], y_a + CONT // 2 + POLY_ENC)
    assert y_a + CONT // 2 + POLY_ENC + POLY_SPACE <= y["lat_bar"][0]
    lat._contact(d, g0, y_a)
    d.paint("poly", gn1[0], y_c - CONT // 2 - POLY_ENC, gn1[1], y["nb"])
    lat._contact(d, g1, y_c)
    lat._via1(d, g0, y_a)
    lat._via1(d, g1, y_c)
    lat._wire(d, g0, LANES[1], g0, y_c)
    lat._wire(d, g0, y_c, g1, y_c)

    d.comment("N: via on the N column over the n row, metal2 to a contact on the N gate")
    lat._contact(d, g3, y_c)
    d.paint("metal1", cc[1] - VIA_PAD // 2, y_x - PAD // 2, cc[1] + VIA_PAD // 2, y_x + PAD // 2)
    assert y["vss_rail"][0] - (y_x + PAD // 2) >= M1_SPACE
    lat._via1(d, cc[1], y_x)
    lat._via1(d, g3, y_c)
    lat._wire(d, cc[1], y_x, g3, y_x)
    lat._wire(d, g3, y_x, g3, y_c)

    # The A riser on the A gate stays M2_SPACE clear of the N bar above it.
    d.comment("A: column to the bottom edge, and on a metal3 lane to a contact on the A gate")
    d.paint("metal1", cc[0] - VIA_PAD // 2, y_a - PAD // 2, cc[0] + VIA_PAD // 2, y_a + PAD // 2)
    lat._via1(d, cc[0], y_a)
    _drop(d, cc[0], lane_a)
    lat._contact(d, g2, y_c)
    lat._via1(d, g2, y_c)
    lat._wire(d, g2, lane_a, g2, y_c)
    assert y_x - y_c - WIRE >= M2_SPACE and lane_a < y_c
    _lane(d, cc[0], g2, lane_a)

    d.comment("B: pin under TG2's pMOS gate, and on a metal3 lane to a contact on the B gate")
    lat._via1(d, g1, y_a)
    _drop(d, g1, y_a)
    lat._contact(d, g4, y_a)
    lat._via1(d, g4, y_a)
    lat._wire(d, g4, LANES[0], g4, y_a)
    _lane(d, g1, g4, LANES[0])

    d.comment("BB: on a metal3 lane from TG1's pMOS gate to the BB column")
    d.paint("metal1", cd[1] - VIA_PAD // 2, y_a - PAD // 2, cd[1] + VIA_PAD // 2, y_a + PAD // 2)
    lat._via1(d, cd[1], y_a)
    lat._wire(d, cd[1], LANES[1], cd[1], y_a)
    _lane(d, g0, cd[1], LANES[1])
    assert LANES[1] + M2_PITCH <= y_a and LANES[0] - WIRE // 2 >= PIN

    d.comment("Y: column to the bottom edge")
    d.paint("metal1", cc[4] - VIA_PAD // 2, y_a - PAD // 2, cc[4] + VIA_PAD // 2, y_a + PAD // 2)
    lat._via1(d, cc[4], y_a)
    _drop(d, cc[4], y_a)

    pins = {"A": cc[0], "B": g1, "Y": cc[4]}
    boxes = {name: _pin(x) for name, x in pins.items()} | _rail_boxes(y)
    _ports(d, XOR_PORTS, boxes)
    facts = {"width": width, "height": y["height"], "pins": pins, "well_top": y["well_top"],
             "vdd_rail": y["vdd_rail"], "vss_rail": y["vss_rail"], "sizes": s}
    return d, facts


def inverter_tcl(cell: str, inv: dict, magdir: str = "build/mag", gdsdir: str = "build/gds") -> str:
    """Magic Tcl that draws the static inverter CELL of sizes INV and writes its .mag and .gds."""
    check_cell_name(cell)
    drawing, facts = inverter_geometry(inv)
    (wn, ln), (wp, lp) = facts["sizes"]["n"], facts["sizes"]["p"]
    what = (f"static inverter, w/l in um: n {wn / 1000:g}/{ln / 1000:g} p {wp / 1000:g}/{lp / 1000:g}; "
            f"{facts['width'] / 1000:.3f} x {facts['height'] / 1000:.3f} um")
    lines = header_lines(GENERATOR, cell, what) + open_cell_lines(cell) + drawing.lines + save_lines(cell, magdir, gdsdir)
    return "\n".join(lines) + "\n"


def xor2_tcl(cell: str, xor2: dict, magdir: str = "build/mag", gdsdir: str = "build/gds") -> str:
    """Magic Tcl that draws the xor2 CELL of sizes XOR2 and writes its .mag and .gds."""
    check_cell_name(cell)
    drawing, facts = xor2_geometry(xor2)
    s = facts["sizes"]
    parts = ", ".join(f"{part} n {s[part][0][0] / 1000:g}/{s[part][0][1] / 1000:g} "
                      f"p {s[part][1][0] / 1000:g}/{s[part][1][1] / 1000:g}" for part in sz.XOR_PARTS)
    what = f"exclusive OR, w/l in um: {parts}; {facts['width'] / 1000:.3f} x {facts['height'] / 1000:.3f} um"
    lines = header_lines(GENERATOR, cell, what) + open_cell_lines(cell) + drawing.lines + save_lines(cell, magdir, gdsdir)
    return "\n".join(lines) + "\n"


def register_plan(latch_sizes, inverter_sizes):
    """The register's floor plan in nm: master latch, slave latch and clock inverter side by side over a
    channel of metal3 tracks. Raises ValueError, one line, when the inverter's rows differ from the latch's."""
    _, latch = lat.geometry(latch_sizes)
    _, inv = inverter_geometry(inverter_sizes)
    for key in ("height", "vdd_rail", "vss_rail", "well_top"):
        if inv[key] != latch[key]:
            raise ValueError(f"register: the inverter's {key.replace('_', ' ')} differs from the latch's; "
                             "its widths must match the latch's widest devices to abut it")
    nets = ("CK", "CKB", "M", "D", "Q")
    tracks = {net: TRACK_PITCH // 2 + TRACK_PITCH * i for i, net in enumerate(nets)}
    base = TRACK_PITCH * len(nets)
    x = {"XM": 0, "XS": latch["width"], "XC": 2 * latch["width"]}
    drops = {"CK": [("XM", "LATB"), ("XS", "LAT"), ("XC", "A")], "CKB": [("XM", "LAT"), ("XS", "LATB"), ("XC", "Y")],
             "M": [("XM", "T"), ("XS", "D")], "D": [("XM", "D")], "Q": [("XS", "T")]}
    pins = {"XM": latch["pins"], "XS": latch["pins"], "XC": inv["pins"]}
    at = {net: [x[inst] + pins[inst][pin] for inst, pin in items] for net, items in drops.items()}
    ports = {"D": x["XM"] + latch["pins"]["D"], "CK": x["XC"] + inv["pins"]["A"], "Q": x["XS"] + latch["pins"]["T"]}
    return {"width": x["XC"] + inv["width"], "height": base + latch["height"], "base": base, "x": x,
            "tracks": tracks, "drops": at, "pins": ports, "latch": latch, "inverter": inv}


def register_tcl(cell: str, latch_cell: str, inverter_cell: str, p: dict, magdir: str = "build/mag",
                 gdsdir: str = "build/gds") -> str:
    """Magic Tcl of the register CELL of plan P: two LATCH_CELL and one INVERTER_CELL; reads their .mag."""
    for name in (cell, latch_cell, inverter_cell):
        check_cell_name(name)
    if len({cell, latch_cell, inverter_cell}) != 3:
        raise ValueError(f"register {cell} needs a latch and an inverter other than itself")
    latch, inv, base = p["latch"], p["inverter"], p["base"]
    what = (f"master-slave register: XM, XS = {latch_cell}, XC = {inverter_cell} (CK -> CKB); "
            f"{p['width'] / 1000:.3f} x {p['height'] / 1000:.3f} um")
    lines = header_lines(GENERATOR, cell, what)
    lines += ["drc off", "units microns", f"addpath {_tcl_word(magdir)}", *_CHECK.splitlines()]
    lines.append(f"torsiz_check {latch_cell} {latch['width']} {latch['height']}")
    lines.append(f"torsiz_check {inverter_cell} {inv['width']} {inv['height']}")
    lines += open_cell_lines(cell)[2:]
    for inst, name in (("XM", latch_cell), ("XS", latch_cell), ("XC", inverter_cell)):
        lines += _place(name, inst, p["x"][inst], base)

    d = _Drawing()
    h = WIRE // 2
    d.comment("drops from the cells down to their tracks")
    for net, xs in p["drops"].items():
        for x in xs:
            d.paint("metal2", x - h, p["tracks"][net] - h, x + h, base + h)
            _via2(d, x, p["tracks"][net])
    d.comment("tracks: " + " ".join(p["tracks"]))
    for net, xs in p["drops"].items():
        x1 = min(xs) - h
        x2 = max(max(xs) + h, x1 + LOCAL_TRACK)
        yt = p["tracks"][net]
        d.paint("metal3", x1, yt - h, x2, yt + h)
    d.comment("D, CK and Q: their drops on to the bottom edge")
    boxes = {}
    for net, x in p["pins"].items():
        d.paint("metal2", x - h, 0, x + h, p["tracks"][net] + h)
        boxes[net] = _pin(x)
    for net, rail in (("VDD", "vdd_rail"), ("VSS", "vss_rail")):
        boxes[net] = ("metal1", 0, base + latch[rail][0], LABEL, base + latch[rail][1])
    _ports(d, REGISTER_PORTS, boxes)
    lines += d.lines
    lines += save_lines(cell, magdir, gdsdir)
    return "\n".join(lines) + "\n"


# The encoder: two rows of cells over and under one channel, a metal3 track a net
LEFT_PORTS = tuple(f"T{k}" for k in range(1, 16)) + ("PG", "PB")
RIGHT_PORTS = ("B3", "B2", "B1", "B0")
ENCODER_PORTS = LEFT_PORTS + RIGHT_PORTS + ("VDD", "VSS")
TOP_ROW = ("xx5", "xx6", "xx9", "xx7", "xx8", "xx10", "xx11", "xg0", "xx2", "xx3", "xx4", "xg1", "xg2")
BOTTOM_ROW = ("xx1", "xg3", "xx12", "xb3", "xx13", "xb2", "xx14", "xb1", "xb0")
GATE_PINS = {"xor2": ("A", "B", "Y"), "register": ("D", "CK", "Q")}
STRAP = 1000          # width of the VDD and VSS straps at the row ends
SHIFT_STEP = 100      # the bottom row moves right in these steps until every column's drops can pass


def _gate_nets(gates):
    """{instance: (kind, {pin: net})} of the encoder's gate list."""
    out = {}
    for kind, inst, inputs, output in gates:
        out[inst] = (kind, dict(zip(GATE_PINS[kind], [*inputs, output])))
    return out


def _row_pins(row, nets, cells, x0):
    """[(x, net, instance)] of the pins of a row of cells abutted from x0, and {instance: x}."""
    pins, at, x = [], {}, x0
    for inst in row:
        kind, by_pin = nets[inst]
        at[inst] = x
        for pin, net in by_pin.items():
            pins.append((x + cells[kind]["pins"][pin], net, inst))
        x += cells[kind]["width"]
    return pins, at, x


def _spaced(pins, row):
    xs = sorted(x for x, _, _ in pins)
    if any(b - a < M2_PITCH for a, b in zip(xs, xs[1:])):
        raise ValueError(f"encoder: two pins of the {row} row lie closer than a metal2 pitch")


def _order(top, bottom, nets):
    """Track order, lowest first, so that a top pin's drop ends above any bottom drop in its column; None on a cycle."""
    above = {net: set() for net in nets}
    for xt, net_t, _ in top:
        for xb, net_b, _ in bottom:
            if net_t != net_b and abs(xt - xb) < M2_PITCH:
                above[net_t].add(net_b)
    order, done, busy = [], set(), set()

    def visit(net):
        if net in done:
            return True
        if net in busy:
            return False
        busy.add(net)
        if not all(visit(low) for low in sorted(above[net], key=nets.index)):
            return False
        busy.discard(net)
        done.add(net)
        order.append(net)
        return True

    return order if all(visit(net) for net in nets) else None


def encoder_plan(latch_sizes, inverter_sizes, xor2_sizes, gates):
    """The encoder's floor plan in nm. GATES is torsiz.encoder.gates(). Raises ValueError, one line."""
    register = register_plan(latch_sizes, inverter_sizes)
    _, xor2 = xor2_geometry(xor2_sizes)
    latch = register["latch"]
    if xor2["height"] != latch["height"] or xor2["vdd_rail"] != latch["vdd_rail"]:
        raise ValueError("encoder: the xor2's rows differ from the latch's; its widths must match the latch's widest devices")
    nets = _gate_nets(gates)
    if sorted(nets) != sorted(TOP_ROW + BOTTOM_ROW):
        raise ValueError("encoder: the rows do not hold every gate of the encoder once")
    cells = {"xor2": {"width": xor2["width"], "pins": xor2["pins"]},
             "register": {"width": register["width"], "pins": register["pins"]}}

    names = list(dict.fromkeys([net for inst in TOP_ROW + BOTTOM_ROW for net in nets[inst][1].values()]))
    names = [n for n in LEFT_PORTS if n in names] + [n for n in names if n not in LEFT_PORTS + RIGHT_PORTS] \
        + [n for n in RIGHT_PORTS if n in names]
    x0 = STRAP + M2_PITCH
    top, top_x, top_end = _row_pins(TOP_ROW, nets, cells, x0)
    _spaced(top, "top")
    for shift in range(0, xor2["width"], SHIFT_STEP):
        bottom, bottom_x, bottom_end = _row_pins(BOTTOM_ROW, nets, cells, x0 + shift)
        _spaced(bottom, "bottom")
        order = _order(top, bottom, names)
        if order is not None:
            break
    else:
        raise ValueError("encoder: no shift of the bottom row lets every column's drops pass")

    row_h = register["height"]
    tracks = {net: row_h + TRACK_PITCH // 2 + TRACK_PITCH * i for i, net in enumerate(order)}
    channel = TRACK_PITCH * len(order)
    top_y = row_h + channel
    strap_vss = max(top_end, bottom_end) + M2_PITCH
    width = strap_vss + STRAP
    lift = register["base"]
    return {"width": width, "height": top_y + row_h, "row_h": row_h, "top_y": top_y, "lift": lift,
            "top": top, "bottom": bottom, "top_x": top_x, "bottom_x": bottom_x, "nets": nets,
            "tracks": tracks, "ends": (top_end, bottom_end), "x0": x0, "strap_vss": strap_vss,
            "register": register, "xor2": xor2, "shift": bottom_x[BOTTOM_ROW[0]] - x0}


def encoder_tcl(cell: str, xor2_cell: str, register_cell: str, p: dict, magdir: str = "build/mag",
                gdsdir: str = "build/gds") -> str:
    """Magic Tcl of the encoder CELL of plan P from XOR2_CELL and REGISTER_CELL; reads their .mag."""
    for name in (cell, xor2_cell, register_cell):
        check_cell_name(name)
    if len({cell, xor2_cell, register_cell}) != 3:
        raise ValueError(f"encoder {cell} needs an xor2 and a register other than itself")
    register, xor2 = p["register"], p["xor2"]
    kinds = {"xor2": xor2_cell, "register": register_cell}
    heights = {"xor2": xor2["height"], "register": register["height"]}
    what = (f"thermometer to Gray to binary encoder: {len(TOP_ROW)} cells over and {len(BOTTOM_ROW)} under a channel "
            f"of {len(p['tracks'])} tracks; {p['width'] / 1000:.3f} x {p['height'] / 1000:.3f} um")
    lines = header_lines(GENERATOR, cell, what)
    lines += ["drc off", "units microns", f"addpath {_tcl_word(magdir)}", *_CHECK.splitlines()]
    lines.append(f"torsiz_check {xor2_cell} {xor2['width']} {xor2['height']}")
    lines.append(f"torsiz_check {register_cell} {register['width']} {register['height']}")
    lines += open_cell_lines(cell)[2:]

    d = _Drawing()
    h = WIRE // 2
    top_y, lift = p["top_y"], p["lift"]
    # The xor2 sits level with the register's latch row, above the register's own channel.
    top_base = {"register": top_y, "xor2": top_y + lift}
    lines.append("# top row, upright: pins at its bottom edge, on the channel")
    for inst in TOP_ROW:
        kind = p["nets"][inst][0]
        lines += _place(kinds[kind], inst, p["top_x"][inst], top_base[kind])
    lines.append("# bottom row, upside down: pins at its top edge, on the channel")
    for inst in BOTTOM_ROW:
        kind = p["nets"][inst][0]
        lines += _place(kinds[kind], inst, p["bottom_x"][inst], heights[kind], upside_down=True)

    d.comment("drops from the pins to their tracks")
    for x, net, inst in p["top"]:
        d.paint("metal2", x - h, p["tracks"][net] - h, x + h, top_base[p["nets"][inst][0]] + PIN)
        _via2(d, x, p["tracks"][net])
    for x, net, inst in p["bottom"]:
        d.paint("metal2", x - h, heights[p["nets"][inst][0]] - PIN, x + h, p["tracks"][net] + h)
        _via2(d, x, p["tracks"][net])

    d.comment("tracks, lowest first: " + " ".join(p["tracks"]))
    boxes = {}
    for net, yt in p["tracks"].items():
        xs = [x for x, n, _ in p["top"] + p["bottom"] if n == net]
        x1, x2 = min(xs) - h, max(xs) + h
        if net in LEFT_PORTS:
            x1 = 0
            boxes[net] = ("metal3", 0, yt - h, WIRE, yt + h)
        elif net in RIGHT_PORTS:
            x2 = p["width"]
            boxes[net] = ("metal3", x2 - WIRE, yt - h, x2, yt + h)
        x2 = max(x2, x1 + LOCAL_TRACK)
        d.paint("metal3", x1, yt - h, x2, yt + h)
        if net not in boxes:
            d.label(net, "metal3", x1, yt - h, x1 + WIRE, yt + h)

    # Rails of the two rows: VDD faces the channel in both, VSS lies on the outer edges.
    latch = register["latch"]
    vdd_top = (top_y + lift + latch["vdd_rail"][0], top_y + lift + latch["vdd_rail"][1])
    vss_top = (top_y + lift + latch["vss_rail"][0], top_y + lift + latch["vss_rail"][1])
    rows = latch["height"]
    vdd_bottom = (rows - latch["vdd_rail"][1], rows - latch["vdd_rail"][0])
    vss_bottom = (rows - latch["vss_rail"][1], rows - latch["vss_rail"][0])
    x0, strap_vss = p["x0"], p["strap_vss"]
    top_start, bottom_start = x0, x0 + p["shift"]
    top_end, bottom_end = p["ends"]
    d.comment("VDD: strap at the left end, across the channel, and the rails out to it")
    d.paint("metal1", 0, vdd_bottom[0], STRAP, vdd_top[1])
    d.paint("metal1", STRAP, vdd_top[0], top_start, vdd_top[1])
    d.paint("metal1", STRAP, vdd_bottom[0], bottom_start, vdd_bottom[1])
    d.comment("VSS: strap at the right end, from edge to edge, and the rails out to it")
    d.paint("metal1", strap_vss, vss_bottom[0], strap_vss + STRAP, vss_top[1])
    d.paint("metal1", top_end, vss_top[0], strap_vss, vss_top[1])
    d.paint("metal1", bottom_end, vss_bottom[0], strap_vss, vss_bottom[1])
    boxes["VDD"] = ("metal1", 0, vdd_bottom[0], STRAP, vdd_bottom[0] + LABEL)
    boxes["VSS"] = ("metal1", strap_vss, vss_bottom[0], strap_vss + STRAP, vss_bottom[0] + LABEL)
    _ports(d, ENCODER_PORTS, boxes)
    lines += d.lines
    lines += save_lines(cell, magdir, gdsdir)
    return "\n".join(lines) + "\n"
