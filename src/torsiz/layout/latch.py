"""Magic Tcl of the slices' static latch, drawn as paint."""

from .inverter import (GRID, L_MAX, L_MIN_N, L_MIN_P, W_MAX, W_MIN, _Drawing, _nm, check_cell_name,
                       header_lines, open_cell_lines, save_lines)

GENERATOR = "torsiz.layout.latch"
PARTS = ("input", "feedback", "first", "second")
PORTS = ("D", "LAT", "LATB", "T", "VDD", "VSS")
ORDER = ("input", "feedback", "second", "first")   # gate columns from the left

# Rules, in nm
CONT = 160            # Cnt.a
ACT_ENC = 70          # Cnt.c
POLY_ENC = 70         # Cnt.d
CONT_POLY_ACT = 140   # Cnt.e
CONT_GATE = 110       # Cnt.f
ENDCAP = 180          # Gat.c
POLY_SPACE = 180      # Gat.b
POLY_ACT = 70         # Gat.d
M1_SPACE = 180        # M1.b
M1_END = 50           # M1.c1
M2_SPACE = 210        # Mn.b
WELL = 620            # NW.c1, NW.d1, NW.e1, NW.f1
TAP_GATE = 430        # pSD.i1 / pSD.j1 400, and 30 of pSD around a tap

# Layout constants, in nm
TAP = 300             # tap row height
RAIL = 400            # rail height over a tap row
PAD = 320             # metal1 pad on a poly contact or under a label (M1.d 0.09 um2)
VIA_PAD = 220         # metal1 width where a via1 lands on a contact column
WIRE = 300            # metal2 width, and height of the XB bar
M2_PITCH = WIRE + M2_SPACE
GAP = 1300            # p row top to n row bottom: pads, the LAT poly bar and the n-side pads
PIN = 480             # metal2 label box at the bottom edge (M2.d 0.144 um2)
LABEL = 360           # width of the VDD and VSS label boxes on the rails


def _ceil(value):
    return -(-value // GRID) * GRID


def _floor(value):
    return value // GRID * GRID


def pair_nm(pair, where, owner):
    """{"n": (w, l), "p": (w, l)} in nm of a device pair, checked against the model's range; ValueError, one line."""
    if not isinstance(pair, dict):
        raise ValueError(f"{owner} sizes: {where} is missing")
    out = {}
    for kind, l_min in (("n", L_MIN_N), ("p", L_MIN_P)):
        dev = pair.get(kind)
        if not isinstance(dev, dict) or "w_um" not in dev or "l_um" not in dev:
            raise ValueError(f"{owner} sizes: {where}.{kind} needs w_um and l_um")
        w = _nm(dev["w_um"], f"{where}.{kind}.w_um")
        length = _nm(dev["l_um"], f"{where}.{kind}.l_um")
        if not W_MIN <= w <= W_MAX:
            raise ValueError(f"{owner} sizes: {where}.{kind}.w_um {dev['w_um']} um is outside "
                             f"{W_MIN / 1000:.2f} to {W_MAX / 1000:.0f} um")
        if not l_min <= length <= L_MAX:
            raise ValueError(f"{owner} sizes: {where}.{kind}.l_um {dev['l_um']} um is outside "
                             f"{l_min / 1000:.2f} to {L_MAX / 1000:.0f} um")
        out[kind] = (w, length)
    return out


def row_plan(wp, wn):
    """The y plan in nm, bottom up: n-tap, p row of width WP, gap, n row of width WN, p-tap."""
    ntap = (WELL, WELL + TAP)
    pt = ntap[1] + TAP_GATE + wp
    nb = pt + GAP
    nt = nb + wn
    ptap = (nt + TAP_GATE, nt + TAP_GATE + TAP)
    height = ptap[1] + (RAIL - TAP) // 2
    y_a = pt + CONT_POLY_ACT + CONT // 2
    lat_bar = (y_a + CONT // 2 + POLY_ENC + POLY_SPACE, y_a + CONT // 2 + POLY_ENC + POLY_SPACE + 200)
    y_c = nb - CONT_POLY_ACT - CONT // 2
    return {"ntap": ntap, "pt": pt, "nb": nb, "nt": nt, "ptap": ptap, "height": height, "well_top": pt + WELL,
            "vdd_rail": (ntap[0] - (RAIL - TAP) // 2, ntap[1] + (RAIL - TAP) // 2),
            "vss_rail": (ptap[0] - (RAIL - TAP) // 2, height),
            "y_a": y_a, "lat_bar": lat_bar, "y_c": y_c, "y_x": y_c + WIRE + M2_SPACE}


def column_plan(start, gates):
    """Contact columns and gate centres of one row of diffusion from x = START.

    GATES is [(length, need)]: a gate's centre keeps NEED from the centres of the columns beside it."""
    columns, centres = [start], []
    for length, need in gates:
        gap = max(CONT_GATE, _ceil(need - CONT // 2 - _floor(length // 2)))
        left = columns[-1] + CONT + gap
        centres.append(left + _floor(length // 2))
        columns.append(left + length + gap)
    return columns, centres


def sizes_nm(latch):
    """{part: {"n": (w, l), "p": (w, l)}} in nm, checked against the model's range; ValueError, one line."""
    if not isinstance(latch, dict):
        raise ValueError(f"latch sizes: not a mapping of parts ({', '.join(PARTS)})")
    return {part: pair_nm(latch.get(part), part, "latch") for part in PARTS}


def _row(d, fet, diff, contact, columns, gates, widths, edge, up):
    """One row of devices that share diffusion, aligned on EDGE (the side facing the other row).

    A contact column between two devices of unequal width carries its contacts over the narrower
    one; the wider one's diffusion stops POLY_ACT short of the narrower gate.
    """
    def band(h):
        return (edge, edge + h) if up else (edge - h, edge)

    spans = []
    for j, cx in enumerate(columns):
        left = gates[j - 1][1] if j > 0 else cx - ACT_ENC
        right = gates[j][0] if j < len(gates) else cx + CONT + ACT_ENC
        h_left = widths[j - 1] if j > 0 else widths[0]
        h_right = widths[j] if j < len(gates) else widths[-1]
        low = min(h_left, h_right)
        y0, y1 = band(low)
        d.paint(diff, left, y0, right, y1)
        if h_left > h_right:
            d.paint(diff, left, min(band(h_left)), right - POLY_ACT, max(band(h_left)))
        elif h_right > h_left:
            d.paint(diff, left + POLY_ACT, min(band(h_right)), right, max(band(h_right)))
        d.paint(contact, cx, y0 + ACT_ENC, cx + CONT, y1 - ACT_ENC)
        d.paint("metal1", cx, y0 + ACT_ENC - M1_END, cx + CONT, y1 - ACT_ENC + M1_END)
        spans.append((y0 + ACT_ENC - M1_END, y1 - ACT_ENC + M1_END))
    for (g0, g1), w in zip(gates, widths):
        y0, y1 = band(w)
        d.paint(fet, g0, y0, g1, y1)
        d.paint("poly", g0, y0 - ENDCAP, g1, y0)
        d.paint("poly", g0, y1, g1, y1 + ENDCAP)
    return spans


def _gate(centre, length):
    left = centre - _floor(length // 2)
    return left, left + length


def _contact(d, cx, cy, pad=PAD):
    """Poly contact with its metal1 pad, centred on (cx, cy)."""
    h = CONT // 2
    d.paint("poly", cx - h - POLY_ENC, cy - h - POLY_ENC, cx + h + POLY_ENC, cy + h + POLY_ENC)
    d.paint("pc", cx - h, cy - h, cx + h, cy + h)
    d.paint("metal1", cx - pad // 2, cy - pad // 2, cx + pad // 2, cy + pad // 2)


def _via1(d, cx, cy):
    d.paint("via1", cx - 100, cy - 100, cx + 100, cy + 100)


def _wire(d, x1, y1, x2, y2):
    """Metal2, WIRE wide, from (x1, y1) to (x2, y2) along one axis, ending WIRE / 2 past each end."""
    h = WIRE // 2
    d.paint("metal2", min(x1, x2) - h, min(y1, y2) - h, max(x1, x2) + h, max(y1, y2) + h)


def geometry(latch):
    """Draw the latch; return (drawing, facts) with facts in nm: width, height, pin x centres, well top."""
    s = sizes_nm(latch)
    lc = {part: max(s[part]["n"][1], s[part]["p"][1]) for part in ORDER}

    # --- x plan: contact columns c0..c4 between the four gate columns ---
    # A gate's centre keeps this far from the next contact columns' centres: the transmission
    # gates hold the LAT and LATB metal2 lines beside those of D and T, the inverter gates a
    # contact pad beside a via pad.
    need = {"input": M2_PITCH, "feedback": M2_PITCH, "second": (PAD + VIA_PAD) // 2 + M1_SPACE,
            "first": (PAD + VIA_PAD) // 2 + M1_SPACE}
    columns, centres = column_plan(WELL + ACT_ENC, [(lc[part], need[part]) for part in ORDER])
    centre = dict(zip(ORDER, centres))
    cc = [x + CONT // 2 for x in columns]
    row_right = columns[-1] + CONT + ACT_ENC
    # The VSS line runs down the right edge, clear of the X jumper on the X gate.
    width = _ceil(max(row_right + WELL, centre["first"] + M2_PITCH + WIRE // 2 + M2_SPACE // 2))
    x_vss = width - WIRE // 2 - M2_SPACE // 2
    for j, part in enumerate(ORDER):
        assert min(centre[part] - cc[j], cc[j + 1] - centre[part]) >= need[part]

    # --- y plan, bottom up: n-tap, p row, gap, n row, p-tap ---
    # The rows are aligned on the sides that face the gap.
    wp = [s[part]["p"][0] for part in ORDER]
    wn = [s[part]["n"][0] for part in ORDER]
    y = row_plan(max(wp), max(wn))
    ntap, pt, nb, ptap, height, well_top = (y[k] for k in ("ntap", "pt", "nb", "ptap", "height", "well_top"))
    assert nb >= pt + 2 * WELL
    y_a, lat_bar, y_c, y_x = y["y_a"], y["lat_bar"], y["y_c"], y["y_x"]
    assert y_c - CONT // 2 - POLY_ENC - POLY_SPACE >= lat_bar[1]

    d = _Drawing()

    # --- well, taps, rails ---
    d.comment("n-well over the p row, n-tap row and VDD rail")
    d.paint("nwell", 0, 0, width, well_top)
    d.paint("hvntap", WELL, ntap[0], row_right, ntap[1])
    d.paint("hvntapc", WELL + ACT_ENC, ntap[0] + ACT_ENC, row_right - ACT_ENC, ntap[1] - ACT_ENC)
    vdd_rail = (ntap[0] - (RAIL - TAP) // 2, ntap[1] + (RAIL - TAP) // 2)
    d.paint("metal1", 0, vdd_rail[0], width, vdd_rail[1])
    d.comment("p-tap row and VSS rail")
    d.paint("hvptap", WELL, ptap[0], row_right, ptap[1])
    d.paint("hvptapc", WELL + ACT_ENC, ptap[0] + ACT_ENC, row_right - ACT_ENC, ptap[1] - ACT_ENC)
    vss_rail = (ptap[0] - (RAIL - TAP) // 2, height)
    d.paint("metal1", 0, vss_rail[0], width, vss_rail[1])

    # --- rows ---
    gates_p = [_gate(centre[part], s[part]["p"][1]) for part in ORDER]
    gates_n = [_gate(centre[part], s[part]["n"][1]) for part in ORDER]
    d.comment("p row: D -[LATB]- X -[LAT]- T -[XB]- VDD -[X]- XB")
    p_spans = _row(d, "hvpfet", "hvpdiff", "hvpdc", columns, gates_p, wp, pt, up=False)
    d.comment("n row: D -[LAT]- X -[LATB]- T -[XB]- VSS -[X]- XB")
    n_spans = _row(d, "hvnfet", "hvndiff", "hvndc", columns, gates_n, wn, nb, up=True)
    assert p_spans[0][0] - vdd_rail[1] >= M1_SPACE and vss_rail[0] - n_spans[0][1] >= M1_SPACE

    d.comment("VDD and VSS columns to their rails")
    d.paint("metal1", columns[3], vdd_rail[1] - M1_END, columns[3] + CONT, p_spans[3][1])
    d.paint("metal1", columns[3], n_spans[3][0], columns[3] + CONT, vss_rail[0] + M1_END)

    d.comment("D, X, T, XB: p row to n row")
    for j in (0, 1, 2, 4):
        d.paint("metal1", columns[j], p_spans[j][0], columns[j] + CONT, n_spans[j][1])

    # --- gates through the gap ---
    d.comment("XB and X gates: one poly from the p row to the n row")
    for part in ("second", "first"):
        gp, gn = _gate(centre[part], s[part]["p"][1]), _gate(centre[part], s[part]["n"][1])
        d.paint("poly", max(gp[0], gn[0]), pt, min(gp[1], gn[1]), nb)

    g1, g2 = centre["input"], centre["feedback"]
    gp1, gn1 = gates_p[0], gates_n[0]
    gp2, gn2 = gates_p[1], gates_n[1]
    d.comment("LAT: input nMOS gate down to a bar, over X, to the feedback pMOS gate")
    d.paint("poly", gn1[0], lat_bar[0], gn1[1], nb)
    d.paint("poly", gp2[0], pt, gp2[1], lat_bar[1])
    d.paint("poly", gn1[0], lat_bar[0], gp2[1], lat_bar[1])
    _contact(d, g2, y_a)
    d.comment("LATB: input pMOS gate and feedback nMOS gate, joined on metal2")
    d.paint("poly", gp1[0], pt, gp1[1], y_a + CONT // 2 + POLY_ENC)
    assert y_a + CONT // 2 + POLY_ENC + POLY_SPACE <= lat_bar[0]
    _contact(d, g1, y_a)
    d.paint("poly", gn2[0], y_c - CONT // 2 - POLY_ENC, gn2[1], nb)
    _contact(d, g2, y_c)
    _via1(d, g1, y_a)
    _via1(d, g2, y_c)
    _wire(d, g1, WIRE // 2, g1, y_c)
    _wire(d, g1, y_c, g2, y_c)

    # The bar crosses over the VDD and VSS columns' ends, so it keeps M1.b from both.
    d.comment("XB: its column to a bar over the X gate, to a contact on the XB gate")
    y_bar = _ceil(p_spans[3][1] + M1_SPACE + WIRE // 2)
    assert y_bar - CONT // 2 >= pt + CONT_POLY_ACT
    g3, g4 = centre["second"], centre["first"]
    d.paint("pc", g3 - CONT // 2, y_bar - CONT // 2, g3 + CONT // 2, y_bar + CONT // 2)
    d.paint("metal1", g3 - PAD // 2, y_bar - WIRE // 2, columns[4] + CONT, y_bar + WIRE // 2)
    assert y_bar + WIRE // 2 + M1_SPACE <= y_c - PAD // 2

    d.comment("X: via on the X column over the n row, metal2 to a contact on the X gate")
    d.paint("pc", g4 - CONT // 2, y_c - CONT // 2, g4 + CONT // 2, y_c + CONT // 2)
    d.paint("metal1", g4 - PAD // 2, y_c - PAD // 2, g4 + PAD // 2, y_c + PAD // 2)
    d.paint("metal1", cc[1] - VIA_PAD // 2, y_x - PAD // 2, cc[1] + VIA_PAD // 2, y_x + PAD // 2)
    assert vss_rail[0] - (y_x + PAD // 2) >= M1_SPACE
    _via1(d, cc[1], y_x)
    _via1(d, g4, y_c)
    _wire(d, cc[1], y_x, g4, y_x)
    _wire(d, g4, y_x, g4, y_c)

    d.comment("D, LAT, T: metal2 to the bottom edge, beside LATB's")
    for x in (cc[0], cc[2]):
        d.paint("metal1", x - VIA_PAD // 2, y_a - PAD // 2, x + VIA_PAD // 2, y_a + PAD // 2)
    for x in (cc[0], g2, cc[2]):
        _via1(d, x, y_a)
        _wire(d, x, WIRE // 2, x, y_a)

    d.comment("VSS: metal2 from the VSS rail to the bottom edge")
    y_vss = (vss_rail[0] + vss_rail[1]) // 2
    _via1(d, x_vss, y_vss)
    _wire(d, x_vss, WIRE // 2, x_vss, y_vss)

    pins = {"D": cc[0], "LAT": g2, "LATB": g1, "T": cc[2], "VSS": x_vss}
    boxes = {name: ("metal2", pins[name] - WIRE // 2, 0, pins[name] + WIRE // 2, PIN)
             for name in ("D", "LAT", "LATB", "T")}
    boxes["VDD"] = ("metal1", 0, vdd_rail[0], LABEL, vdd_rail[1])
    boxes["VSS"] = ("metal1", 0, vss_rail[0], LABEL, vss_rail[1])
    d.comment("ports, in this order: " + " ".join(PORTS))
    for name in PORTS:
        d.port(name, *boxes[name])

    facts = {"width": width, "height": height, "pins": pins, "well_top": well_top,
             "vdd_rail": vdd_rail, "vss_rail": vss_rail, "sizes": s}
    return d, facts


def latch_tcl(cell: str, latch: dict, magdir: str = "build/mag", gdsdir: str = "build/gds") -> str:
    """Magic Tcl that draws the latch CELL of sizes LATCH and writes its .mag and .gds."""
    check_cell_name(cell)
    drawing, facts = geometry(latch)
    s = facts["sizes"]
    parts = ", ".join(f"{part} n {s[part]['n'][0] / 1000:g}/{s[part]['n'][1] / 1000:g} "
                      f"p {s[part]['p'][0] / 1000:g}/{s[part]['p'][1] / 1000:g}" for part in PARTS)
    what = f"static latch, w/l in um: {parts}; {facts['width'] / 1000:.3f} x {facts['height'] / 1000:.3f} um"
    lines = header_lines(GENERATOR, cell, what)
    lines += open_cell_lines(cell)
    lines += drawing.lines
    lines += save_lines(cell, magdir, gdsdir)
    return "\n".join(lines) + "\n"
