"""Magic Tcl of q4's sequencer: its nand2, its four delay cells with their MIM capacitors, and the sequencer."""

import math

from .. import sizes as sz
from . import latch as lat
from .encoder import (ACT_SPACE, GATE_PAD, LOCAL_TRACK, SHIFT_STEP, STRAP, TRACK_PITCH, _drop, _frame, _order, _pin,
                      _ports, _rail_boxes, _rows_of, _supply_column, _through, _via2, inverter_geometry)
from .inverter import (GATE_GATE, L_MAX, L_MIN_N, L_MIN_P, STACK_MAX, W_MAX, W_MIN, _Drawing, _nm, _tcl_word,
                       check_cell_name, header_lines, open_cell_lines, save_lines)
from .latch import (ACT_ENC, CONT, CONT_GATE, LABEL, M1_END, M1_SPACE, M2_PITCH, M2_SPACE, PAD, PIN, VIA_PAD, WELL,
                    WIRE, _ceil, _floor)
from .slice import _CHECK, _place

GENERATOR = "torsiz.layout.sequencer"
NAND_CELL = sz.NAND_CELL
SEQUENCER_CELL = sz.SEQUENCER_CELL
DELAY_CELLS = sz.DELAY_CELLS
NAND_PORTS = ("A", "B", "Y", "VDD", "VSS")
DELAY_PORTS = ("IN", "OUT", "VDD", "VSS")
SEQUENCER_PORTS = ("CLK", "TE", "EVAL", "EVALB", "LAT", "LATB", "PG", "PB", "VDD", "VSS")

# The sequencer's cells: the delay chain on the top row, the gates on the bottom row
CHAIN = (("XD1", "delay_lat", "CLK", "A1"), ("XD2", "delay_eval", "A1", "A2"),
         ("XD3", "delay_pg", "A2", "PG"), ("XD4", "delay_pb", "PG", "PB"))
GATES = (("XIT", "inverter", ("TE",), "TEB"),
         ("XNL", "nand2", ("CLK", "A1B"), "NL"),
         ("XNLO", "nand2", ("NL", "TEB"), "LAT"),
         ("XIL", "inverter", ("LAT",), "LATB"),
         ("XIA1", "inverter", ("A1",), "A1B"),
         ("XIA2", "inverter", ("A2",), "A2B"),
         ("XNE", "nand2", ("CLK", "A2B"), "NE"),
         ("XNEO", "nand2", ("NE", "TEB"), "EVAL"),
         ("XIE", "inverter", ("EVAL",), "EVALB"))
GATE_PINS = {"inverter": ("A", "Y"), "nand2": ("A", "B", "Y")}

# Range of a cap_cmim side, from the kit's Magic generator (sg13g2::cap_cmim_defaults), in nm
CAP_MIN, CAP_MAX = 2000, 30000

# In nm
STACK_BAR = 200       # height of the poly bar that joins the stack's gates above the p row
STACK_BAR_GAP = 70    # that bar to the p row (Gat.d)
STACK_PAD = 400       # metal pad of each via in a via stack (M2.d 0.144 um2)
ISLAND = 300          # width of the via pad on a column that has no other metal1 (M1.d 0.09 um2)
TAP_EXTRA = 20        # the delay cells' p-tap row grows this much into the VSS rail

# MIM, in nm (MIM.c 600, MIM.d 360, TV1.a to TV1.d, TM1.a 1640, TM1.b 1640; Magic's MIM.i 810 for via4)
MIM_PLATE = 600       # metal5 past the MIM on every side
MIM_CC = 200          # mimcc inside the MIM; Magic's GDS puts the vias 360 further in
TOP_WIDTH = 1640      # least TopMetal1 width
VIA5 = 620            # Magic's via5 square, TopVia1 with its metal5 enclosure
VIA5_GAP = 400        # metal5 plate to the via5 island (Magic wants mimcc 1117 from via5)
VIA4_OFF = 1000       # MIM edge to the centre of the bottom plate's via4 (Magic's MIM.i 810)
M5_MARGIN = 300       # metal5 to a cell's left and right edges (M5.f 600 between two cells)
M6_MARGIN = 820       # metal6 to a cell's left and right edges (TM1.b 1640)


# --- sizes ---

def _get(mapping, key, where):
    if not isinstance(mapping, dict) or key not in mapping:
        raise ValueError(f"sequencer sizes: {where}{key} is missing")
    return mapping[key]


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"sequencer sizes: {what} must be a number of um, not {value!r}")
    return _nm(value, what)


def _ranged(value, low, high, what):
    nm = _number(value, what)
    if not low <= nm <= high:
        raise ValueError(f"sequencer sizes: {what} {value} um is outside {low / 1000:.2f} to {high / 1000:.2f} um")
    return nm


def _device(dev, where, kind):
    """(w, l) in nm of one device, checked against the model's range."""
    if not isinstance(dev, dict):
        raise ValueError(f"sequencer sizes: {where} is missing")
    w = _ranged(_get(dev, "w_um", f"{where}."), W_MIN, W_MAX, f"{where}.w_um")
    length = _ranged(_get(dev, "l_um", f"{where}."), L_MIN_N if kind == "n" else L_MIN_P, L_MAX, f"{where}.l_um")
    return w, length


def _pair(pair, where):
    if not isinstance(pair, dict):
        raise ValueError(f"sequencer sizes: {where} is missing")
    return {kind: _device(pair.get(kind), f"{where}.{kind}", kind) for kind in ("n", "p")}


def sizes_nm(sequencer):
    """The sequencer's sizes in nm, checked against the model's and the kit's ranges; ValueError, one line.

    Returns {"nand2": pair, "input", "detector", "output": pairs, "header", "reset": (w, l),
    "delays": {cell: {"stack", "unit": (w, l), "cap": (w, l)}}}; a pair is {"n": (w, l), "p": (w, l)}.
    """
    if not isinstance(sequencer, dict):
        raise ValueError("sequencer sizes: not a mapping (nand2, delay, delays)")
    delay = _get(sequencer, "delay", "")
    out = {"nand2": _pair(_get(sequencer, "nand2", ""), "nand2")}
    for part in ("input", "detector", "output"):
        out[part] = _pair(_get(delay, part, "delay."), f"delay.{part}")
    out["header"] = _device(_get(delay, "header", "delay."), "delay.header", "p")
    out["reset"] = _device(_get(delay, "reset", "delay."), "delay.reset", "n")
    delays = _get(sequencer, "delays", "")
    out["delays"] = {}
    for cell in DELAY_CELLS:
        where = f"delays.{cell}"
        item = _get(delays, cell, "delays.")
        stack = _get(item, "stack", f"{where}.")
        if isinstance(stack, bool) or not isinstance(stack, int) or not 1 <= stack <= STACK_MAX:
            raise ValueError(f"sequencer sizes: {where}.stack {stack!r} is not a whole number from 1 to {STACK_MAX}")
        unit = _device(item, where, "p")
        cap = _get(item, "cap", f"{where}.")
        if not isinstance(cap, dict):
            raise ValueError(f"sequencer sizes: {where}.cap must be a mapping of w_um and l_um")
        sides = tuple(_ranged(_get(cap, key, f"{where}.cap."), CAP_MIN, CAP_MAX, f"{where}.cap.{key}")
                      for key in ("w_um", "l_um"))
        if unit[0] != out["header"][0]:
            raise ValueError(f"sequencer sizes: delay.header.w_um differs from {where}.w_um; the header shares "
                             "the stack's diffusion, so their widths must be equal")
        out["delays"][cell] = {"stack": stack, "unit": unit, "cap": sides}
    return out


# --- nand2 ---

def nand2_geometry(nand2):
    """Draw the nand2; return (drawing, facts) with facts in nm: width, height, rails, pin x centres.

    p row: VDD -[A]- Y -[B]- VDD; n row: Y -[A]- nn -[B]- VSS. Y joins its p and n columns on a metal1 bar
    in the gap, over the A gate.
    """
    n, p = nand2["n"], nand2["p"]
    y = lat.row_plan(p[0], n[0])
    columns, (ga, gb) = lat.column_plan(WELL + ACT_ENC, [(max(n[1], p[1]), M2_PITCH)] * 2)
    cc = [x + CONT // 2 for x in columns]
    row_right = columns[-1] + CONT + ACT_ENC
    width = _ceil(row_right + WELL)

    d = _Drawing()
    _frame(d, y, width, row_right)
    d.comment("p row: VDD -[A]- Y -[B]- VDD, n row: Y -[A]- nn -[B]- VSS")
    p_spans, n_spans, gates_p, gates_n = _rows_of(d, y, columns, [ga, gb], [(n, p), (n, p)])
    d.comment("VDD and VSS columns to their rails")
    d.paint("metal1", columns[0], y["vdd_rail"][1] - M1_END, columns[0] + CONT, p_spans[0][1])
    d.paint("metal1", columns[2], y["vdd_rail"][1] - M1_END, columns[2] + CONT, p_spans[2][1])
    d.paint("metal1", columns[2], n_spans[2][0], columns[2] + CONT, y["vss_rail"][0] + M1_END)

    # The bar keeps M1.b from the pads below it and from the nn column above it.
    low = y["y_a"] + PAD // 2 + M1_SPACE
    high = n_spans[1][0] - M1_SPACE
    assert high - low >= WIRE
    y_bar = _floor((low + high) // 2)
    d.comment("Y: p column up to a bar, over the A gate, to the n column")
    d.paint("metal1", columns[1], p_spans[1][0], columns[1] + CONT, y_bar + WIRE // 2)
    d.paint("metal1", columns[0], y_bar - WIRE // 2, columns[1] + CONT, y_bar + WIRE // 2)
    d.paint("metal1", columns[0], y_bar - WIRE // 2, columns[0] + CONT, n_spans[0][1])
    d.paint("metal1", cc[1] - VIA_PAD // 2, y["y_a"] - PAD // 2, cc[1] + VIA_PAD // 2, y["y_a"] + PAD // 2)
    lat._via1(d, cc[1], y["y_a"])
    _drop(d, cc[1], y["y_a"])

    d.comment("nn: its column's metal1 runs up towards the VSS rail, for area (M1.d)")
    d.paint("metal1", cc[1] - VIA_PAD // 2, y_bar + WIRE // 2 + M1_SPACE, cc[1] + VIA_PAD // 2,
            y["vss_rail"][0] - M1_SPACE)

    d.comment("A and B: gates through the gap, contacts and metal2 to the bottom edge")
    for g, p_gate, n_gate in ((ga, gates_p[0], gates_n[0]), (gb, gates_p[1], gates_n[1])):
        _through(d, y, p_gate, n_gate)
        lat._contact(d, g, y["y_a"])
        lat._via1(d, g, y["y_a"])
        _drop(d, g, y["y_a"])

    pins = {"A": ga, "B": gb, "Y": cc[1]}
    boxes = {name: _pin(x) for name, x in pins.items()} | _rail_boxes(y)
    _ports(d, NAND_PORTS, boxes)
    facts = {"width": width, "height": y["height"], "pins": pins, "well_top": y["well_top"],
             "vdd_rail": y["vdd_rail"], "vss_rail": y["vss_rail"], "sizes": nand2}
    return d, facts


# --- delay cells ---

def delay_rows(s):
    """Row plan shared by the four delay cells: the widest p and n devices of any of them."""
    wp = max([s[part]["p"][0] for part in ("input", "detector", "output")] + [s["header"][0]]
             + [item["unit"][0] for item in s["delays"].values()])
    wn = max([s[part]["n"][0] for part in ("input", "detector", "output")] + [s["reset"][0]])
    return lat.row_plan(wp, wn)


def _strip(d, fet, diff, contact, items, edge, up):
    """One diffusion aligned on EDGE: ITEMS in x order are ("column", x) or ("gate", (x1, x2), w).

    Gates side by side (no column between) must share a width. Returns the columns' metal1 spans.
    """
    def band(h):
        return (edge, edge + h) if up else (edge - h, edge)

    spans = []
    for i, item in enumerate(items):
        before = items[i - 1] if i > 0 else None
        after = items[i + 1] if i + 1 < len(items) else None
        if item[0] == "gate":
            (g0, g1), w = item[1], item[2]
            y0, y1 = band(w)
            d.paint(fet, g0, y0, g1, y1)
            d.paint("poly", g0, y0 - lat.ENDCAP, g1, y0)
            d.paint("poly", g0, y1, g1, y1 + lat.ENDCAP)
            if after and after[0] == "gate":
                assert after[2] == w
                d.paint(diff, g1, y0, after[1][0], y1)
            continue
        cx = item[1]
        left = before[1][1] if before else cx - ACT_ENC
        right = after[1][0] if after else cx + CONT + ACT_ENC
        h_left = before[2] if before else after[2]
        h_right = after[2] if after else before[2]
        y0, y1 = band(min(h_left, h_right))
        d.paint(diff, left, y0, right, y1)
        if h_left > h_right:
            d.paint(diff, left, min(band(h_left)), right - lat.POLY_ACT, max(band(h_left)))
        elif h_right > h_left:
            d.paint(diff, left + lat.POLY_ACT, min(band(h_right)), right, max(band(h_right)))
        d.paint(contact, cx, y0 + ACT_ENC, cx + CONT, y1 - ACT_ENC)
        d.paint("metal1", cx, y0 + ACT_ENC - M1_END, cx + CONT, y1 - ACT_ENC + M1_END)
        spans.append((y0 + ACT_ENC - M1_END, y1 - ACT_ENC + M1_END))
    return spans


def _via_stack(d, x, y):
    """Via1 to via4 at (x, y), with a STACK_PAD square on metal2 to metal4; metal1 and metal5 are the caller's."""
    h = STACK_PAD // 2
    for level in (2, 3, 4):
        d.paint(f"metal{level}", x - h, y - h, x + h, y + h)
    for level in (1, 2, 3, 4):
        d.paint(f"via{level}", x - 100, y - 100, x + 100, y + 100)


class _Lifted(_Drawing):
    """A drawing whose every shape is moved up by DY, so that the rows clear the MIM hanging below them."""

    def __init__(self, dy):
        super().__init__()
        self.dy = dy

    def paint(self, layer, x1, y1, x2, y2):
        super().paint(layer, x1, y1 + self.dy, x2, y2 + self.dy)

    def label(self, name, layer, x1, y1, x2, y2):
        super().label(name, layer, x1, y1 + self.dy, x2, y2 + self.dy)


def delay_geometry(s, cell):
    """Draw the delay CELL of checked sizes S; return (drawing, facts) with facts in nm.

    p row: INB -[IN]- VDD -[INB]- r0 -[INB]- ... X, then Y -[X]- VDD -[Y]- OUT.
    n row: INB -[IN]- VSS -[INB]- X, then Y -[X]- VSS -[Y]- OUT, the detector over the p row's stack.
    The MIM hangs below the rows, its metal5 plate flush with the VSS rail's top edge.
    """
    item = s["delays"][cell]
    inp, det, out, hdr, rst = s["input"], s["detector"], s["output"], s["header"], s["reset"]
    unit, (cap_w, cap_l) = item["unit"], item["cap"]
    y = delay_rows(s)
    pt, nb = y["pt"], y["nb"]
    y_a, y_c, y_x = y["y_a"], y["y_c"], y["y_x"]
    y_land = _floor((pt + nb) // 2)

    # --- x plan ---
    columns, (g_in, g_hr) = lat.column_plan(WELL + ACT_ENC, [(max(inp["n"][1], inp["p"][1]), GATE_PAD),
                                                             (max(hdr[1], rst[1]), GATE_PAD)])
    c_inb, c_sup, c_xn = columns
    header, reset = lat._gate(g_hr, hdr[1]), lat._gate(g_hr, rst[1])
    units, x = [], header[1] + GATE_GATE
    for _ in range(item["stack"]):
        units.append((x, x + unit[1]))
        x = units[-1][1] + GATE_GATE
    c_xp = units[-1][1] + CONT_GATE
    # Both detector gates end CONT_GATE left of one supply column, so that they overlap for a through poly.
    step = CONT + ACT_ENC + ACT_SPACE + ACT_ENC
    c_sup2 = max(c_xp + step + CONT + 2 * CONT_GATE + det["p"][1], c_xn + step + CONT + 2 * CONT_GATE + det["n"][1])
    det_p = (c_sup2 - CONT_GATE - det["p"][1], c_sup2 - CONT_GATE)
    det_n = (c_sup2 - CONT_GATE - det["n"][1], c_sup2 - CONT_GATE)
    c_yp, c_yn = det_p[0] - CONT_GATE - CONT, det_n[0] - CONT_GATE - CONT
    (_, c_out), (g_out,) = lat.column_plan(c_sup2, [(max(out["n"][1], out["p"][1]), GATE_PAD)])
    row_right = c_out + CONT + ACT_ENC
    half = CONT // 2
    x_dc = _floor((max(det_p[0], det_n[0]) + min(det_p[1], det_n[1])) // 2)

    # --- MIM plan: top plate's via stack on the X bar, the MIM to its right, the bottom plate's via4 past it ---
    x_v = max(M6_MARGIN + TOP_WIDTH // 2, g_hr + STACK_PAD // 2 + M2_SPACE + WIRE // 2)
    mx = x_v + VIA5 // 2 + VIA5_GAP + MIM_PLATE
    mim_top = y["height"] - MIM_PLATE
    mim = (mx, mim_top - cap_l, mx + cap_w, mim_top)
    x_b = mim[2] + VIA4_OFF
    y_b = (y["vss_rail"][0] + y["vss_rail"][1]) // 2
    tab = x_b + STACK_PAD // 2 + 50
    width = _ceil(max(row_right + WELL, tab + M5_MARGIN))
    lift = max(0, 2 * MIM_PLATE + cap_l - y["height"])
    assert c_xn + half <= x_v <= c_xp + half and c_yp + half - x_v >= STACK_PAD // 2 + M2_SPACE + WIRE // 2

    d = _Lifted(lift)
    _frame(d, y, width, row_right)
    # Where the n row above the stack is empty, ThickGateOx over the p-tap row stands alone: the tap's
    # 300 nm and 270 nm on each side are 840 nm, under TGO.f (860). The taller tap closes the gap.
    d.paint("hvptap", WELL, y["ptap"][1], row_right, y["ptap"][1] + TAP_EXTRA)

    # --- rows ---
    gin_p, gin_n = lat._gate(g_in, inp["p"][1]), lat._gate(g_in, inp["n"][1])
    gout_p, gout_n = lat._gate(g_out, out["p"][1]), lat._gate(g_out, out["n"][1])
    d.comment(f"p row: INB -[IN]- VDD -[INB]- {item['stack']} x stack -[INB]- X, then Y -[X]- VDD -[Y]- OUT")
    p1 = _strip(d, "hvpfet", "hvpdiff", "hvpdc",
                [("column", c_inb), ("gate", gin_p, inp["p"][0]), ("column", c_sup), ("gate", header, hdr[0]),
                 *[("gate", u, unit[0]) for u in units], ("column", c_xp)], pt, up=False)
    p2 = _strip(d, "hvpfet", "hvpdiff", "hvpdc",
                [("column", c_yp), ("gate", det_p, det["p"][0]), ("column", c_sup2), ("gate", gout_p, out["p"][0]),
                 ("column", c_out)], pt, up=False)
    d.comment("n row: INB -[IN]- VSS -[INB]- X, then Y -[X]- VSS -[Y]- OUT")
    n1 = _strip(d, "hvnfet", "hvndiff", "hvndc",
                [("column", c_inb), ("gate", gin_n, inp["n"][0]), ("column", c_sup), ("gate", reset, rst[0]),
                 ("column", c_xn)], nb, up=True)
    n2 = _strip(d, "hvnfet", "hvndiff", "hvndc",
                [("column", c_yn), ("gate", det_n, det["n"][0]), ("column", c_sup2), ("gate", gout_n, out["n"][0]),
                 ("column", c_out)], nb, up=True)

    d.comment("VDD and VSS columns to their rails")
    _supply_column(d, y, c_sup, p1[1], n1[1])
    _supply_column(d, y, c_sup2, p2[1], n2[1])
    d.comment("gates through the gap: IN, header and reset (INB), detectors (X), output (Y)")
    _through(d, y, gin_p, gin_n)
    _through(d, y, header, reset)
    d.paint("poly", max(det_p[0], det_n[0]), pt, min(det_p[1], det_n[1]), nb)
    _through(d, y, gout_p, gout_n)
    d.comment("INB: poly bar joining the header and the stack above the p row")
    d.paint("poly", header[0], pt + STACK_BAR_GAP, units[-1][1], pt + STACK_BAR_GAP + STACK_BAR)

    d.comment("IN: contact on its gate, metal2 to the bottom edge")
    lat._contact(d, g_in, y_a)
    lat._via1(d, g_in, y_a)
    _drop(d, g_in, y_a)

    d.comment("INB: p row to n row, metal2 over the n row to a contact on the header and reset gate")
    d.paint("metal1", c_inb, p1[0][0], c_inb + CONT, n1[0][1])
    d.paint("metal1", c_inb + half - VIA_PAD // 2, y_x - PAD // 2, c_inb + half + VIA_PAD // 2, y_x + PAD // 2)
    assert y["vss_rail"][0] - (y_x + PAD // 2) >= M1_SPACE
    lat._via1(d, c_inb + half, y_x)
    lat._contact(d, g_hr, y_c)
    lat._via1(d, g_hr, y_c)
    lat._wire(d, c_inb + half, y_x, g_hr, y_x)
    lat._wire(d, g_hr, y_c, g_hr, y_x)

    # The bar lies mid-gap, where only the INB and Y contacts at y_c come near its ends.
    assert c_xn - (g_hr + PAD // 2) >= M1_SPACE and g_out - PAD // 2 - (x_dc + PAD // 2) >= M1_SPACE
    d.comment("X: both X columns and the detector gate on a metal1 bar across the gap")
    d.paint("metal1", c_xn, y_land - WIRE // 2, c_xn + CONT, n1[2][1])
    d.paint("metal1", c_xp, p1[2][0], c_xp + CONT, y_land + WIRE // 2)
    d.paint("metal1", c_xn, y_land - WIRE // 2, x_dc, y_land + WIRE // 2)
    lat._contact(d, x_dc, y_land)

    d.comment("Y: vias on both Y columns, metal2 over the n row to a contact on the output gate")
    y_pm = _floor((p2[0][0] + p2[0][1]) // 2)
    for cx, cy in ((c_yn + half, y_x), (c_yp + half, y_pm)):
        d.paint("metal1", cx - ISLAND // 2, cy - PAD // 2, cx + ISLAND // 2, cy + PAD // 2)
        lat._via1(d, cx, cy)
    assert y_pm - PAD // 2 - y["vdd_rail"][1] >= M1_SPACE
    lat._contact(d, g_out, y_c)
    lat._via1(d, g_out, y_c)
    lat._wire(d, c_yp + half, y_pm, c_yp + half, y_x)
    lat._wire(d, g_out, y_c, g_out, y_x)
    lat._wire(d, min(c_yn, c_yp) + half, y_x, g_out, y_x)
    assert min(c_yn, c_yp) + half - WIRE // 2 - (g_hr + WIRE // 2) >= M2_SPACE

    d.comment("OUT: p row to n row, metal2 to the bottom edge")
    d.paint("metal1", c_out, p2[2][0], c_out + CONT, n2[2][1])
    d.paint("metal1", c_out + half - VIA_PAD // 2, y_a - PAD // 2, c_out + half + VIA_PAD // 2, y_a + PAD // 2)
    lat._via1(d, c_out + half, y_a)
    _drop(d, c_out + half, y_a)

    # --- MIM ---
    h6 = TOP_WIDTH // 2
    cc = (mim[0] + MIM_CC, mim[1] + MIM_CC, mim[2] - MIM_CC, mim[3] - MIM_CC)
    grow_x, grow_y = max(0, TOP_WIDTH - (cc[2] - cc[0])) // 2, max(0, TOP_WIDTH - (cc[3] - cc[1])) // 2
    d.comment(f"MIM {cap_w / 1000:g} x {cap_l / 1000:g} um: bottom plate on metal5 (VSS), top plate on metal6 (X)")
    d.paint("metal5", mim[0] - MIM_PLATE, mim[1] - MIM_PLATE, mim[2] + MIM_PLATE, mim[3] + MIM_PLATE)
    d.paint("metal5", mim[2] + MIM_PLATE, y_b - STACK_PAD // 2 - 50, tab, y["height"])
    d.paint("mimcap", *mim)
    d.paint("metal6", cc[0] - grow_x, cc[1] - grow_y, cc[2] + grow_x, cc[3] + grow_y)
    # The strip crosses the whole plate: one ending inside it left a 1.33 um neck at a 2 um MIM (TM1.a).
    d.paint("metal6", x_v - h6, y_land - h6, cc[2] + grow_x, y_land + h6)
    d.paint("mimcc", *cc)
    d.comment("top plate: via5 beside the MIM, vias down to the X bar")
    d.paint("metal1", x_v - STACK_PAD // 2, y_land - STACK_PAD // 2, x_v + STACK_PAD // 2, y_land + STACK_PAD // 2)
    _via_stack(d, x_v, y_land)
    d.paint("via5", x_v - VIA5 // 2, y_land - VIA5 // 2, x_v + VIA5 // 2, y_land + VIA5 // 2)
    d.comment("bottom plate: via4 on a metal5 tab, vias down to the VSS rail")
    _via_stack(d, x_b, y_b)

    pins = {"IN": g_in, "OUT": c_out + half}
    boxes = {name: _pin(x) for name, x in pins.items()} | _rail_boxes(y)
    _ports(d, DELAY_PORTS, boxes)
    facts = {"width": width, "height": lift + y["height"], "lift": lift, "row_height": y["height"], "pins": pins,
             "well_top": y["well_top"], "vdd_rail": y["vdd_rail"], "vss_rail": y["vss_rail"],
             "stack": item["stack"], "unit": unit, "cap": item["cap"]}
    return d, facts


def _cell_tcl(cell, drawing, what, magdir, gdsdir):
    lines = header_lines(GENERATOR, cell, what) + open_cell_lines(cell) + drawing.lines + save_lines(cell, magdir, gdsdir)
    return "\n".join(lines) + "\n"


def nand2_tcl(cell: str, sequencer: dict, magdir: str = "build/mag", gdsdir: str = "build/gds") -> str:
    """Magic Tcl that draws the nand2 CELL of the sequencer's sizes and writes its .mag and .gds."""
    check_cell_name(cell)
    s = sizes_nm(sequencer)
    drawing, facts = nand2_geometry(s["nand2"])
    (wn, ln), (wp, lp) = s["nand2"]["n"], s["nand2"]["p"]
    what = (f"two-input NAND, w/l in um: n {wn / 1000:g}/{ln / 1000:g} p {wp / 1000:g}/{lp / 1000:g}; "
            f"{facts['width'] / 1000:.3f} x {facts['height'] / 1000:.3f} um")
    return _cell_tcl(cell, drawing, what, magdir, gdsdir)


def delay_tcl(cell: str, sequencer: dict, magdir: str = "build/mag", gdsdir: str = "build/gds") -> str:
    """Magic Tcl that draws the delay CELL (one of DELAY_CELLS) of the sequencer's sizes and writes its .mag and .gds."""
    check_cell_name(cell)
    if cell not in DELAY_CELLS:
        raise ValueError(f"sequencer: {cell!r} is not a delay cell ({', '.join(DELAY_CELLS)})")
    s = sizes_nm(sequencer)
    drawing, facts = delay_geometry(s, cell)
    (uw, ul), (cw, cl) = facts["unit"], facts["cap"]
    what = (f"delay cell, stack {facts['stack']} x p {uw / 1000:g}/{ul / 1000:g}, cap_cmim "
            f"{cw / 1000:g} x {cl / 1000:g} um; {facts['width'] / 1000:.3f} x {facts['height'] / 1000:.3f} um")
    return _cell_tcl(cell, drawing, what, magdir, gdsdir)


# --- the sequencer ---

def _row_spaced(pins, row):
    xs = sorted(x for x, _, _ in pins)
    if any(b - a < M2_PITCH for a, b in zip(xs, xs[1:])):
        raise ValueError(f"sequencer: two pins of the {row} row lie closer than a metal2 pitch")


def sequencer_plan(sequencer, inverter_sizes):
    """The sequencer's floor plan in nm: the delay chain on top, the gates upside down below, one metal3 track a net
    in the channel between. INVERTER_SIZES are the encoder's inverter's. Raises ValueError, one line."""
    s = sizes_nm(sequencer)
    _, inv = inverter_geometry(inverter_sizes)
    _, nand = nand2_geometry(s["nand2"])
    for key in ("height", "vdd_rail", "vss_rail", "well_top"):
        if nand[key] != inv[key]:
            raise ValueError("sequencer: the nand2's rows differ from the inverter's; its widths must match the "
                             "encoder inverter's to abut it")
    delays = {cell: delay_geometry(s, cell)[1] for cell in DELAY_CELLS}
    gates = {"inverter": inv, "nand2": nand}

    x0 = STRAP + M2_PITCH
    top, top_x, x = [], {}, x0
    for inst, cell, net_in, net_out in CHAIN:
        top_x[inst] = x
        top += [(x + delays[cell]["pins"]["IN"], net_in, inst), (x + delays[cell]["pins"]["OUT"], net_out, inst)]
        x += delays[cell]["width"]
    top_end = x
    _row_spaced(top, "top")

    seen = [net for _, _, net_in, net_out in CHAIN for net in (net_in, net_out)]
    seen += [net for _, _, inputs, output in GATES for net in (*inputs, output)]
    names = [n for n in SEQUENCER_PORTS if n in seen] + [n for n in dict.fromkeys(seen) if n not in SEQUENCER_PORTS]
    for shift in range(0, top_end, SHIFT_STEP):
        bottom, bottom_x, x = [], {}, x0 + shift
        for inst, kind, inputs, output in GATES:
            bottom_x[inst] = x
            for pin, net in zip(GATE_PINS[kind], (*inputs, output)):
                bottom.append((x + gates[kind]["pins"][pin], net, inst))
            x += gates[kind]["width"]
        _row_spaced(bottom, "bottom")
        order = _order(top, bottom, names)
        if order is not None:
            break
    else:
        raise ValueError("sequencer: no shift of the bottom row lets every column's drops pass")
    bottom_end = x

    row_h = inv["height"]
    channel = TRACK_PITCH * len(order)
    lift = max(item["lift"] for item in delays.values())
    base = max(0, lift - row_h - channel)
    tracks = {net: base + row_h + TRACK_PITCH // 2 + TRACK_PITCH * i for i, net in enumerate(order)}
    top_base = base + row_h + channel
    strap_vss = max(top_end, bottom_end) + M2_PITCH
    return {"width": strap_vss + STRAP, "height": top_base + delays[DELAY_CELLS[0]]["row_height"],
            "base": base, "row_h": row_h, "top_base": top_base, "top": top, "bottom": bottom, "top_x": top_x,
            "bottom_x": bottom_x, "ends": (top_end, bottom_end), "x0": x0, "strap_vss": strap_vss,
            "tracks": tracks, "delays": delays, "gates": gates}


def sequencer_tcl(cell: str, cells: dict, p: dict, magdir: str = "build/mag", gdsdir: str = "build/gds") -> str:
    """Magic Tcl of the sequencer CELL of plan P; CELLS maps inverter, nand2 and each delay cell to its cell name.
    Reads their .mag."""
    names = [cells.get(kind) for kind in ("inverter", "nand2", *DELAY_CELLS)]
    for name in (cell, *names):
        check_cell_name(name)
    if len({cell, *names}) != len(names) + 1:
        raise ValueError(f"sequencer {cell} needs an inverter, a nand2 and four delay cells other than itself")
    delays, gates, base, row_h, top_base = p["delays"], p["gates"], p["base"], p["row_h"], p["top_base"]
    what = (f"sequencer: delay chain over {len(GATES)} gates upside down, a channel of {len(p['tracks'])} tracks "
            f"between; {p['width'] / 1000:.3f} x {p['height'] / 1000:.3f} um")
    lines = header_lines(GENERATOR, cell, what)
    lines += ["drc off", "units microns", f"addpath {_tcl_word(magdir)}", *_CHECK.splitlines()]
    for kind in ("inverter", "nand2"):
        lines.append(f"torsiz_check {cells[kind]} {gates[kind]['width']} {gates[kind]['height']}")
    for kind in DELAY_CELLS:
        lines.append(f"torsiz_check {cells[kind]} {delays[kind]['width']} {delays[kind]['height']}")
    lines += open_cell_lines(cell)[2:]
    lines.append("# top row, upright: pins at its rows' bottom edge, on the channel; the MIMs hang over the channel")
    for inst, kind, _, _ in CHAIN:
        lines += _place(cells[kind], inst, p["top_x"][inst], top_base - delays[kind]["lift"])
    lines.append("# bottom row, upside down: pins at its top edge, on the channel")
    for inst, kind, _, _ in GATES:
        lines += _place(cells[kind], inst, p["bottom_x"][inst], base + row_h, upside_down=True)

    d = _Drawing()
    h = WIRE // 2
    d.comment("drops from the pins to their tracks")
    for x, net, _ in p["top"]:
        d.paint("metal2", x - h, p["tracks"][net] - h, x + h, top_base + PIN)
        _via2(d, x, p["tracks"][net])
    for x, net, _ in p["bottom"]:
        d.paint("metal2", x - h, base + row_h - PIN, x + h, p["tracks"][net] + h)
        _via2(d, x, p["tracks"][net])

    d.comment("tracks, lowest first: " + " ".join(p["tracks"]))
    boxes = {}
    for net, yt in p["tracks"].items():
        xs = [x for x, n, _ in p["top"] + p["bottom"] if n == net]
        x1, x2 = min(xs) - h, max(xs) + h
        if net in SEQUENCER_PORTS:
            x1 = 0
            boxes[net] = ("metal3", 0, yt - h, WIRE, yt + h)
        x2 = max(x2, x1 + LOCAL_TRACK)
        d.paint("metal3", x1, yt - h, x2, yt + h)
        if net not in boxes:
            d.label(net, "metal3", x1, yt - h, x1 + WIRE, yt + h)

    # VDD faces the channel in both rows, VSS lies on the outer edges.
    inv, row = gates["inverter"], delays[DELAY_CELLS[0]]
    vdd_top = (top_base + row["vdd_rail"][0], top_base + row["vdd_rail"][1])
    vss_top = (top_base + row["vss_rail"][0], top_base + row["vss_rail"][1])
    vdd_bottom = (base + row_h - inv["vdd_rail"][1], base + row_h - inv["vdd_rail"][0])
    vss_bottom = (base + row_h - inv["vss_rail"][1], base + row_h - inv["vss_rail"][0])
    x0, strap_vss = p["x0"], p["strap_vss"]
    top_end, bottom_end = p["ends"]
    bottom_start = p["bottom_x"][GATES[0][0]]
    d.comment("VDD: strap at the left end, across the channel, and the rails out to it")
    d.paint("metal1", 0, vdd_bottom[0], STRAP, vdd_top[1])
    d.paint("metal1", STRAP, vdd_top[0], x0, vdd_top[1])
    d.paint("metal1", STRAP, vdd_bottom[0], bottom_start, vdd_bottom[1])
    d.comment("VSS: strap at the right end, from edge to edge, and the rails out to it")
    d.paint("metal1", strap_vss, vss_bottom[0], strap_vss + STRAP, vss_top[1])
    d.paint("metal1", top_end, vss_top[0], strap_vss, vss_top[1])
    d.paint("metal1", bottom_end, vss_bottom[0], strap_vss, vss_bottom[1])
    boxes["VDD"] = ("metal1", 0, vdd_bottom[0], STRAP, vdd_bottom[0] + LABEL)
    boxes["VSS"] = ("metal1", strap_vss, vss_bottom[0], strap_vss + STRAP, vss_bottom[0] + LABEL)
    _ports(d, SEQUENCER_PORTS, boxes)
    lines += d.lines
    lines += save_lines(cell, magdir, gdsdir)
    return "\n".join(lines) + "\n"


def files(sequencer, inverter_sizes, inverter_cell="inverter"):
    """{relative path: text} of the sequencer's scripts, in the order Magic runs them (after INVERTER_CELL's)."""
    cells = {"inverter": inverter_cell, "nand2": NAND_CELL} | {cell: cell for cell in DELAY_CELLS}
    out = {f"layout/{NAND_CELL}.tcl": nand2_tcl(NAND_CELL, sequencer)}
    for cell in DELAY_CELLS:
        out[f"layout/{cell}.tcl"] = delay_tcl(cell, sequencer)
    out[f"layout/{SEQUENCER_CELL}.tcl"] = sequencer_tcl(SEQUENCER_CELL, cells, sequencer_plan(sequencer, inverter_sizes))
    return out
