"""Magic Tcl of one clocked (current-starved) inverter on IHP SG13G2 thick-oxide devices.

`inverter_tcl(cell, inv)` returns the text of a Magic script. Run from the project's root,
`magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc CELL.tcl`
draws the cell as paint, saves MAGDIR/CELL.mag and writes GDSDIR/CELL.gds.

What is drawn (x across, y up; figures in um):
1. Pull-down: one vertical hvndiff strip of width n.w_um. From the bottom: the VSS contact row,
   the footer gate (EVAL, length footer.l_um), n.stack gates (VIN, length l_um), the OUT
   contact row. No contact lies between two gates.
2. Pull-up: one vertical hvpdiff strip of width p.w_um in an n-well. From the bottom: the OUT
   contact row, p.stack gates (VIN), the header gate (EVALB, length header.l_um), the VDD
   contact row.
3. Gates are horizontal. The VIN gates of both strips join a vertical poly spine on the right
   of the strips. The footer gate ends on the left in a poly contact (EVAL pad); the header gate
   runs over the spine's end to a poly contact on the far right (EVALB pad).
4. Substrate taps (hvptap) in a column left of the nMOS strip, n-well taps (hvntap) in a column
   left of the pMOS strip, each as tall as its strip, with contacts all along (LU.a, LU.b, LU.d).
5. The n-well spans the full cell width from 620 nm below the pMOS strip to the top edge.
   Magic's GDS also carries nBuLay (32/0) equal to that well (the well holds an n-tap).
6. Metal1 only: VSS rail at the bottom and VDD rail at the top, both the full cell width; the
   OUT bar between the strips. Pads of 0.36 x 0.36 um carry the labels VIN, EVAL, EVALB, OUT;
   each pad's centre lies on its own x, at least 0.51 um from the others, so that a level above
   can drop metal2 onto each pin (via1) without two nets meeting. The VIN and OUT pads are
   centred on the n-well's lower edge; comparator.py reads that edge from the OUT label.
7. Ports (port make, in this order): VIN EVAL EVALB OUT VDD VSS, labelled on metal1.

Rules used (kit's KLayout deck, sg13g2_maximal.drc; magic -drc.tech), in nm:
Act.b 210, Act.c 230, Cnt.a 160, Cnt.b 180, Cnt.c 70, Cnt.d 70, Cnt.e 140, Cnt.f 110,
Gat.b 180, Gat.b1 250, Gat.c 180, Gat.d 70, M1.a 160, M1.b 180, M1.c1 50, M1.d 0.09 um2,
NW.c1 620, NW.d1 620, NW.e1 620, NW.f1 620, pSD.i1/pSD.j1 400 (+30 of pSD around a tap).
"""

import math
from decimal import ROUND_HALF_UP, Decimal

GENERATOR = "torsiz.layout.inverter"

# Model range of the thick-oxide devices ("Kit and tool notes", section "ngspice with IHP SG13G2"), in nm.
W_MIN, W_MAX = 300, 10000
L_MIN_N, L_MIN_P, L_MAX = 450, 400, 10000
STACK_MAX = 20
GRID = 5  # nm: Magic's internal unit with "magscale 1 2" (the kit notes, section "Magic with IHP SG13G2")

# Layout constants, in nm.
CONT = 160           # Cnt.a: contact side
ACT_ENC = 70         # Cnt.c: activ around a contact
POLY_ENC = 70        # Cnt.d: poly around a contact
CONT_GATE = 110      # Cnt.f: contact on activ to gate
GATE_GATE = 250      # Gat.b1: 3.3 V gate to gate over activ
ENDCAP = 180         # Gat.c: poly past activ
POLY_SPACE = 180     # Gat.b
M1_SPACE = 180       # M1.b
M1_END = 50          # M1.c1: metal1 end past a contact
PAD = 360            # metal1 pad side under a label (0.13 um2 > M1.d; holds a via1 with 85 nm around it)
SPINE = 300          # VIN poly spine width: contact + 2 x Cnt.d
WELL = 620           # NW.c1, NW.d1, NW.e1, NW.f1
TAP = 300            # tap column width
TAP_X = 620          # tap column left edge: NW.e1 from the cell's left edge
EVAL_PC = 340        # EVAL poly contact's right edge, left of the strip (Cnt.e 140 and M1.b to the strip's metal)
STRIP_X = 1700       # strip left edge: tap column + 780 (M1.b between tap metal and the EVAL pad)
RAIL = 400           # VSS rail height
STRIP_Y = 120        # nMOS strip bottom
EVALB_DX = 600       # EVALB pad centre right of the VIN spine centre (metal2 pitch 510 above)
VDD_PIN_X = 400      # centre of the VDD and VSS labels on the rails
MARGIN_R = 120       # cell right edge past the EVALB pad


def _nm(value, what):
    """um (number) -> nm on the 5 nm grid, rounding half up."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"inverter sizes: {what} must be a number of um, not {value!r}")
    nm = Decimal(str(value)) * 1000
    return int((nm / GRID).quantize(Decimal(1), rounding=ROUND_HALF_UP)) * GRID


def _um(nm):
    """nm -> 'X.XXXum' (exact, deterministic)."""
    sign = "-" if nm < 0 else ""
    nm = abs(nm)
    return f"{sign}{nm // 1000}.{nm % 1000:03d}um"


def _get(d, key, where):
    if not isinstance(d, dict) or key not in d:
        raise ValueError(f"inverter sizes: {where}{key} is missing")
    return d[key]


def _length(value, low, what):
    nm = _nm(value, what)
    if not low <= nm <= L_MAX:
        raise ValueError(f"inverter sizes: {what} {value} um is outside {low / 1000:.2f} to {L_MAX / 1000:.0f} um")
    return nm


def _width(value, what):
    nm = _nm(value, what)
    if not W_MIN <= nm <= W_MAX:
        raise ValueError(f"inverter sizes: {what} {value} um is outside {W_MIN / 1000:.2f} to {W_MAX / 1000:.0f} um")
    return nm


def _stack(value, what):
    if isinstance(value, bool) or not isinstance(value, int) or not 1 <= value <= STACK_MAX:
        raise ValueError(f"inverter sizes: {what} {value!r} is not a whole number from 1 to {STACK_MAX}")
    return value


def sizes_nm(inv):
    """Checked sizes, lengths and widths in nm: keys ln lp wn wp lf lh, stacks ns ps.

    Raises ValueError, one line, for a missing key, a size out of the model's range, a stack
    outside 1..20, or a switch whose width differs from its stack's (they share one strip).
    """
    n, p = _get(inv, "n", ""), _get(inv, "p", "")
    footer, header = _get(inv, "footer", ""), _get(inv, "header", "")
    for key, part in (("n", n), ("p", p), ("footer", footer), ("header", header)):
        if not isinstance(part, dict):
            raise ValueError(f"inverter sizes: {key} must be a mapping, not {part!r}")
    # One unit length for both stacks (l_um), unless a stack gives its own.
    l_n = _length(n["l_um"] if "l_um" in n else _get(inv, "l_um", ""), L_MIN_N, "n length")
    l_p = _length(p["l_um"] if "l_um" in p else _get(inv, "l_um", ""), L_MIN_P, "p length")
    s = {
        "ln": l_n,
        "lp": l_p,
        "wn": _width(_get(n, "w_um", "n."), "n.w_um"),
        "wp": _width(_get(p, "w_um", "p."), "p.w_um"),
        "ns": _stack(_get(n, "stack", "n."), "n.stack"),
        "ps": _stack(_get(p, "stack", "p."), "p.stack"),
        "lf": _length(_get(footer, "l_um", "footer."), L_MIN_N, "footer.l_um"),
        "lh": _length(_get(header, "l_um", "header."), L_MIN_P, "header.l_um"),
    }
    wf = _width(_get(footer, "w_um", "footer."), "footer.w_um")
    wh = _width(_get(header, "w_um", "header."), "header.w_um")
    if wf != s["wn"]:
        raise ValueError(
            f"inverter sizes: footer.w_um {footer['w_um']} differs from n.w_um {n['w_um']}; "
            "the footer shares the nMOS strip, so its width must equal the stack's")
    if wh != s["wp"]:
        raise ValueError(
            f"inverter sizes: header.w_um {header['w_um']} differs from p.w_um {p['w_um']}; "
            "the header shares the pMOS strip, so its width must equal the stack's")
    return s


class _Drawing:
    """An ordered list of Magic paint commands and labels, in nm."""

    def __init__(self):
        self.lines = []

    def comment(self, text):
        self.lines.append(f"# {text}")

    def paint(self, layer, x1, y1, x2, y2):
        assert x1 < x2 and y1 < y2, (layer, x1, y1, x2, y2)
        for v in (x1, y1, x2, y2):
            assert v % GRID == 0, (layer, v)
        self.lines.append(f"box {_um(x1)} {_um(y1)} {_um(x2)} {_um(y2)}")
        self.lines.append(f"paint {layer}")

    def label(self, name, layer, x1, y1, x2, y2):
        self.lines.append(f"box {_um(x1)} {_um(y1)} {_um(x2)} {_um(y2)}")
        self.lines.append(f"label {name} FreeSans 0.1 0 0 0 c {layer}")

    def port(self, name, layer, x1, y1, x2, y2):
        self.label(name, layer, x1, y1, x2, y2)
        self.lines.append("port make")


def _half_pad(cx, cy):
    h = PAD // 2
    return cx - h, cy - h, cx + h, cy + h


def _switch_gap(length):
    """Contact-row edge to switch gate, so that the switch's pad keeps M1.b from the rail.

    The rail's edge lies M1_END past the contact row; the pad is centred on the gate.
    """
    need = M1_END + M1_SPACE + PAD // 2 - length // 2
    need = max(CONT_GATE, need)
    return -(-need // GRID) * GRID


def _stack_gates(d, prefix, fet, gates, xs, w, xsp):
    """The VIN gates of one strip: the device across the strip, an end cap on the left, poly to the spine."""
    for i, (g0, g1) in enumerate(gates, 1):
        d.comment(f"gate {prefix}{i} (VIN)")
        d.paint(fet, xs, g0, xs + w, g1)
        d.paint("poly", xs - ENDCAP, g0, xs, g1)
        d.paint("poly", xs + w, g0, xsp, g1)


def geometry(inv):
    """Draw the inverter; return (drawing, facts) with facts in nm: width, height, pin centres."""
    s = sizes_nm(inv)
    wn, wp, ns, ps = s["wn"], s["wp"], s["ns"], s["ps"]
    wm, wmin = max(wn, wp), min(wn, wp)
    xs = STRIP_X
    xsp = xs + wm + ENDCAP + POLY_SPACE  # spine left edge: footer's end cap + Gat.b
    x_vin = xsp + SPINE // 2
    x_eb = x_vin + EVALB_DX
    x_ev = xs - EVAL_PC - CONT // 2
    x_out = xs + wmin // (2 * GRID) * GRID
    width = x_eb + PAD // 2 + MARGIN_R
    width += (-width) % GRID

    d = _Drawing()

    # --- y plan, bottom up ---
    yb = STRIP_Y
    vss_c = (yb + ACT_ENC, yb + ACT_ENC + CONT)
    y = vss_c[1] + _switch_gap(s["lf"])
    footer = (y, y + s["lf"])
    y = footer[1]
    ngates = []
    for _ in range(ns):
        ngates.append((y + GATE_GATE, y + GATE_GATE + s["ln"]))
        y = ngates[-1][1]
    nout_c = (y + CONT_GATE, y + CONT_GATE + CONT)
    n_top = nout_c[1] + ACT_ENC
    y_nw = n_top + WELL
    yp = y_nw + WELL
    pout_c = (yp + ACT_ENC, yp + ACT_ENC + CONT)
    y = pout_c[1] + CONT_GATE - GATE_GATE
    pgates = []
    for _ in range(ps):
        pgates.append((y + GATE_GATE, y + GATE_GATE + s["lp"]))
        y = pgates[-1][1]
    header = (y + GATE_GATE, y + GATE_GATE + s["lh"])
    y = header[1] + _switch_gap(s["lh"])
    vdd_c = (y, y + CONT)
    p_top = vdd_c[1] + ACT_ENC
    height = p_top + WELL

    # --- wells and taps ---
    # The n-well spans the full width, so that the wells of cells side by side merge. Magic's GDS
    # carries nBuLay (32/0) equal to every n-well that holds an n-tap, and two such wells of one
    # net closer than 1.5 um fail NBL.b (seen in a scratch run); the comparator therefore aligns
    # its inverters' well bottoms.
    d.comment("n-well over the pMOS half, the full cell width (NW.c1, NW.e1 620 nm)")
    d.paint("nwell", 0, y_nw, width, height)
    d.comment("substrate tap column (VSS), contacts all along")
    d.paint("hvptap", TAP_X, yb, TAP_X + TAP, n_top)
    d.paint("hvptapc", TAP_X + ACT_ENC, yb + ACT_ENC, TAP_X + TAP - ACT_ENC, n_top - ACT_ENC)
    d.paint("metal1", TAP_X, 0, TAP_X + TAP, n_top)
    d.comment("n-well tap column (VDD), contacts all along")
    d.paint("hvntap", TAP_X, yp, TAP_X + TAP, p_top)
    d.paint("hvntapc", TAP_X + ACT_ENC, yp + ACT_ENC, TAP_X + TAP - ACT_ENC, p_top - ACT_ENC)
    d.paint("metal1", TAP_X, yp, TAP_X + TAP, height)

    # --- nMOS strip ---
    d.comment(f"nMOS strip: footer + {ns} x sg13_hv_nmos w={wn / 1000:g} l={s['ln'] / 1000:g}, one active strip")
    d.paint("hvndiff", xs, yb, xs + wn, n_top)
    d.paint("hvndc", xs + ACT_ENC, vss_c[0], xs + wn - ACT_ENC, vss_c[1])
    d.paint("hvndc", xs + ACT_ENC, nout_c[0], xs + wn - ACT_ENC, nout_c[1])
    d.paint("metal1", xs + ACT_ENC, nout_c[0] - M1_END, xs + wn - ACT_ENC, nout_c[1] + M1_END)  # M1.c1
    d.comment(f"gate MF (EVAL) l={s['lf'] / 1000:g}")
    d.paint("hvnfet", xs, footer[0], xs + wn, footer[1])
    d.paint("poly", xs - EVAL_PC - CONT - POLY_ENC, footer[0], xs, footer[1])
    d.paint("poly", xs + wn, footer[0], xs + wn + ENDCAP, footer[1])
    y_ev = -(-(footer[0] + footer[1]) // (2 * GRID)) * GRID   # rounded up: away from the VSS rail
    d.paint("pc", x_ev - CONT // 2, y_ev - CONT // 2, x_ev + CONT // 2, y_ev + CONT // 2)
    d.paint("metal1", *_half_pad(x_ev, y_ev))
    _stack_gates(d, "MN", "hvnfet", ngates, xs, wn, xsp)

    # --- pMOS strip ---
    d.comment(f"pMOS strip: {ps} x sg13_hv_pmos w={wp / 1000:g} l={s['lp'] / 1000:g} + header, one active strip")
    d.paint("hvpdiff", xs, yp, xs + wp, p_top)
    d.paint("hvpdc", xs + ACT_ENC, pout_c[0], xs + wp - ACT_ENC, pout_c[1])
    d.paint("hvpdc", xs + ACT_ENC, vdd_c[0], xs + wp - ACT_ENC, vdd_c[1])
    d.paint("metal1", xs + ACT_ENC, pout_c[0] - M1_END, xs + wp - ACT_ENC, pout_c[1] + M1_END)  # M1.c1
    _stack_gates(d, "MP", "hvpfet", pgates, xs, wp, xsp)
    d.comment(f"gate MH (EVALB) l={s['lh'] / 1000:g}")
    d.paint("hvpfet", xs, header[0], xs + wp, header[1])
    d.paint("poly", xs - ENDCAP, header[0], xs, header[1])
    d.paint("poly", xs + wp, header[0], x_eb + CONT // 2 + POLY_ENC, header[1])
    y_eb = (header[0] + header[1]) // (2 * GRID) * GRID      # rounded down: away from the VDD rail
    d.paint("pc", x_eb - CONT // 2, y_eb - CONT // 2, x_eb + CONT // 2, y_eb + CONT // 2)
    d.paint("metal1", *_half_pad(x_eb, y_eb))

    # --- VIN spine, from the first nMOS gate to the last pMOS gate ---
    d.comment("VIN poly spine and its contact between the strips")
    d.paint("poly", xsp, ngates[0][0], xsp + SPINE, pgates[-1][1])
    y_mid = y_nw   # the VIN and OUT labels are centred on the n-well's lower edge (comparator.py reads it)
    d.paint("pc", x_vin - CONT // 2, y_mid - CONT // 2, x_vin + CONT // 2, y_mid + CONT // 2)
    d.paint("metal1", *_half_pad(x_vin, y_mid))

    # --- metal1: rails and OUT ---
    d.comment("VSS rail (covers the VSS contact row) and VDD rail (covers the VDD contact row)")
    d.paint("metal1", 0, 0, width, RAIL)
    assert vss_c[1] + M1_END <= RAIL
    d.paint("metal1", 0, vdd_c[0] - M1_END, width, height)
    d.comment("OUT: bar from the nMOS top contacts to the pMOS bottom contacts")
    d.paint("metal1", xs + ACT_ENC, nout_c[0] - M1_END, xs + wmin - ACT_ENC, pout_c[1] + M1_END)
    d.paint("metal1", *_half_pad(x_out, y_mid))

    # --- ports ---
    d.comment("ports, labelled on metal1")
    d.port("VIN", "metal1", *_half_pad(x_vin, y_mid))
    d.port("EVAL", "metal1", *_half_pad(x_ev, y_ev))
    d.port("EVALB", "metal1", *_half_pad(x_eb, y_eb))
    d.port("OUT", "metal1", *_half_pad(x_out, y_mid))
    h = PAD // 2
    d.port("VDD", "metal1", VDD_PIN_X - h, height - 2 * h, VDD_PIN_X + h, height)
    d.port("VSS", "metal1", VDD_PIN_X - h, 0, VDD_PIN_X + h, RAIL)

    facts = {"width": width, "height": height, "sizes": s,
             "pins": {"VIN": (x_vin, y_mid), "EVAL": (x_ev, y_ev), "EVALB": (x_eb, y_eb),
                      "OUT": (x_out, y_mid)}}
    return d, facts


def header_lines(module, cell, what):
    return [
        f"# generated by torsiz layout ({module}); do not edit",
        f"# cell {cell}: {what}",
        "# run: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc THIS.tcl",
    ]


def _tcl_word(path):
    """A path as one Tcl word (braces; no substitution)."""
    text = str(path)
    if any(c in text for c in "{}\\\n"):
        raise ValueError(f"layout path {text!r} holds a brace, backslash or newline")
    return "{" + text + "}"


def open_cell_lines(cell):
    """Start a fresh, empty cell named CELL (never reads an old CELL.mag)."""
    return ["drc off", "units microns", f"cellname create {cell}", f"load {cell}"]


def save_lines(cell, magdir, gdsdir):
    return [
        f"file mkdir {_tcl_word(magdir)} {_tcl_word(gdsdir)}",
        f"cellname filepath {cell} {_tcl_word(magdir)}",
        "save",
        "gds datestamp 0",
        f"gds write {_tcl_word(str(gdsdir) + '/' + cell)}",
        "quit -noprompt",
    ]


def check_cell_name(cell):
    if not isinstance(cell, str) or not cell or not all(c.isalnum() or c == "_" for c in cell) \
            or not cell[0].isalpha():
        raise ValueError(f"cell name {cell!r} must be letters, digits and _, starting with a letter")
    return cell


def inverter_tcl(cell: str, inv: dict, magdir: str = "build/mag", gdsdir: str = "build/gds") -> str:
    """Magic Tcl that draws the clocked inverter CELL of sizes INV and writes its .mag and .gds."""
    check_cell_name(cell)
    drawing, facts = geometry(inv)
    s = facts["sizes"]
    what = (f"clocked inverter, nMOS {s['ns']} x w={s['wn'] / 1000:g} l={s['ln'] / 1000:g} + footer "
            f"l={s['lf'] / 1000:g}, pMOS {s['ps']} x w={s['wp'] / 1000:g} l={s['lp'] / 1000:g} + header "
            f"l={s['lh'] / 1000:g}; {facts['width'] / 1000:.3f} x {facts['height'] / 1000:.3f} um")
    lines = header_lines(GENERATOR, cell, what)
    lines += open_cell_lines(cell)
    lines += drawing.lines
    lines += save_lines(cell, magdir, gdsdir)
    return "\n".join(lines) + "\n"
