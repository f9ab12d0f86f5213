"""Magic Tcl of the comparator slices, one pitch and height for all, and of a pair of them side by side."""

from . import inverter as inv
from . import latch as lat
from .inverter import GRID, _Drawing, _tcl_word, _um, check_cell_name, header_lines, open_cell_lines, save_lines

GENERATOR = "torsiz.layout.slice"
PORTS = ("VIN", "EVAL", "EVALB", "LAT", "LATB", "Q", "T", "VDD", "VSS")
PAIR_PORTS = ("VIN", "EVAL", "EVALB", "LAT", "LATB", "QA", "TA", "QB", "TB", "VDD", "VSS")
SHARED = ("VIN", "EVAL", "EVALB", "LAT", "LATB")
# Tracks from the bottom. Drops come up from the inverters to the first five and down from the
# latch to the last four (OUT from both sides), so that a drop from below never runs past one
# from above at the same x.
TRACKS = ("VIN", "EVAL", "EVALB", "Q", "OUT", "LATB", "LAT", "T")

# In nm
RAIL = 400            # VSS rail at the bottom, as the inverters'
WIRE = 300            # metal2 drops and metal3 tracks (M2.a, Mn.a 200)
TRACK_PITCH = 600     # Mn.b 210
M2_PITCH = 510        # centre to centre of two drops (Mn.b 210)
MARGIN = 110          # every shape but the full-width ones stays this far from the left and right edges
TAP_MARGIN = 780      # band tap to the edges and to the cells' thick oxide: NW.e1 620, TGO.e 860
TAP = 300
FILL = 300            # a rail gap under this is filled whole (M1.b 180, M1.e 220)
BAR = (220, 580)      # x of the VDD and VSS labels in the inverter: bars run there
LABEL = 360           # side of the VDD and VSS label boxes
LOCAL_TRACK = 1000    # least length of the Q, OUT and T tracks (M3.d 0.144 um2)

_CHECK = r"""proc torsiz_check {cell w h} {
    load $cell
    select top cell
    set bb [lmap v [box values] {expr {int(round($v * 1000.0))}}]
    if {$bb ne [list 0 0 $w $h]} {
        puts stderr "torsiz layout: $cell is [join $bb { }] nm, not 0 0 $w $h; run its script first"
        exit 1
    }
}"""


def _ceil(value):
    return -(-value // GRID) * GRID


def plan(slices, latch_sizes, latch_cell="latch"):
    """The common floor plan of every slice, in nm.

    SLICES maps a slice's name to ((first cell, sizes), (second cell, sizes)): the quantization
    inverter and the sharpener. Raises ValueError, one line, for sizes out of range.
    """
    if not slices:
        raise ValueError("no slices to plan")
    check_cell_name(latch_cell)
    cells = {}
    for name, parts in slices.items():
        for cell, sizes in parts:
            check_cell_name(cell)
            cells[cell] = inv.geometry(sizes)[1]
    _, latch = lat.geometry(latch_sizes)

    # Every inverter's n-well starts at one y, so that the wells of all slices line up.
    y_nw = max(facts["pins"]["VIN"][1] for facts in cells.values())
    lift = {cell: y_nw - facts["pins"]["VIN"][1] for cell, facts in cells.items()}
    top = max(lift[cell] + facts["height"] for cell, facts in cells.items())
    tracks = {net: top + TRACK_PITCH // 2 + TRACK_PITCH * i for i, net in enumerate(TRACKS)}
    base = top + TRACK_PITCH * len(TRACKS)     # latch bottom
    height = base + latch["height"]

    per = {}
    for name, ((first, _), (second, _)) in slices.items():
        a, b = cells[first], cells[second]
        xq, xs = MARGIN, MARGIN + a["width"]
        pins = {}
        for key, cell, x0 in (("XQ", first, xq), ("XS", second, xs)):
            for pin, (x, y) in cells[cell]["pins"].items():
                pins[key, pin] = (x0 + x, lift[cell] + y)
        per[name] = {"first": first, "second": second, "xq": xq, "xs": xs, "pins": pins,
                     "right": xs + b["width"]}

    # The VSS line from the latch runs down the full height right of every drop from below; D
    # keeps a drop's pitch from the sharpener's OUT drop, which meets it on one track.
    below = [x for item in per.values() for (_, pin), (x, _) in item["pins"].items()]
    x_latch = max(MARGIN, max(below) + M2_PITCH - latch["pins"]["VSS"])
    d_pin = latch["pins"]["D"]
    outs = [item["pins"]["XS", "OUT"][0] for item in per.values()]
    blocked = sorted((x - d_pin - M2_PITCH, x - d_pin + M2_PITCH) for x in outs)
    for low, high in blocked:
        if low < x_latch < high:
            x_latch = high
    x_latch = _ceil(x_latch)
    pitch = _ceil(max(max(item["right"] for item in per.values()), x_latch + latch["width"]) + MARGIN)

    return {"pitch": pitch, "height": height, "y_nw": y_nw, "top": top, "base": base, "tracks": tracks,
            "x_latch": x_latch, "latch": latch, "latch_cell": latch_cell, "cells": cells, "lift": lift, "slices": per}


class _Shapes(_Drawing):
    """Paint commands that also keep each shape's net, for the checks."""

    def __init__(self):
        super().__init__()
        self.shapes = []

    def net(self, net, layer, x1, y1, x2, y2):
        self.shapes.append((net, layer, (x1, y1, x2, y2)))
        self.paint(layer, x1, y1, x2, y2)


def _square(d, net, layer, x, y, side=200):
    d.net(net, layer, x - side // 2, y - side // 2, x + side // 2, y + side // 2)


def _local_track(xs):
    x1, x2 = min(xs) - WIRE // 2, max(xs) + WIRE // 2
    return x1, max(x2, x1 + LOCAL_TRACK)


def geometry(name, p):
    """The slice NAME of plan P: (drawing, facts). The drawing holds the slice's own paint and ports."""
    item = p["slices"][name]
    pitch, height, top, base, yt = p["pitch"], p["height"], p["top"], p["base"], p["tracks"]
    latch, x_latch = p["latch"], p["x_latch"]
    pins = item["pins"]
    d = _Shapes()
    h = WIRE // 2

    d.comment("n-well over the pMOS halves, the band and the latch's pMOS row, the full pitch")
    d.net("VDD", "nwell", 0, p["y_nw"], pitch, base + latch["well_top"])
    d.comment("n-tap in the band, so that the well's nBuLay spans the pitch")
    tap_y = top + (base - top - TAP) // 2 // GRID * GRID
    d.net("VDD", "hvntap", TAP_MARGIN, tap_y, pitch - TAP_MARGIN, tap_y + TAP)
    enc = lat.ACT_ENC
    d.net("VDD", "hvntapc", TAP_MARGIN + enc, tap_y + enc, pitch - TAP_MARGIN - enc, tap_y + TAP - enc)

    d.comment("VSS rail, VDD plate under the band, VSS rail over the latch: the full pitch")
    d.net("VSS", "metal1", 0, 0, pitch, RAIL)
    d.net("VDD", "metal1", 0, top, pitch, base + latch["vdd_rail"][1])
    d.net("VSS", "metal1", 0, base + latch["vss_rail"][0], pitch, height)

    d.comment("inverters' rails to the slice's")
    for key, x0 in (("first", item["xq"]), ("second", item["xs"])):
        cell = item[key]
        w, ih = p["cells"][cell]["width"], p["cells"][cell]["height"]
        oy = p["lift"][cell]
        gap = oy - RAIL
        if 0 < gap < FILL:
            d.net("VSS", "metal1", x0, RAIL, x0 + w, oy)
        elif gap >= FILL:
            d.net("VSS", "metal1", x0 + BAR[0], RAIL // 2, x0 + BAR[1], oy + RAIL // 2)
        gap = top - (oy + ih)
        if 0 < gap < FILL:
            d.net("VDD", "metal1", x0, oy + ih, x0 + w, top)
        elif gap >= FILL:
            d.net("VDD", "metal1", x0 + BAR[0], oy + ih - RAIL // 2, x0 + BAR[1], top + RAIL // 2)

    d.comment("drops from the inverters up to their tracks")
    below = [("XQ", "EVAL", "EVAL"), ("XQ", "EVALB", "EVALB"), ("XQ", "VIN", "VIN"), ("XQ", "OUT", "Q"),
             ("XS", "EVAL", "EVAL"), ("XS", "EVALB", "EVALB"), ("XS", "VIN", "Q"), ("XS", "OUT", "OUT")]
    for key, pin, net in below:
        x, y = pins[key, pin]
        _square(d, net, "via1", x, y)
        d.net(net, "metal2", x - h, y - h, x + h, yt[net] + h)
        _square(d, net, "via2", x, yt[net])

    d.comment("drops from the latch down to their tracks")
    for pin, net in (("D", "OUT"), ("LATB", "LATB"), ("LAT", "LAT"), ("T", "T")):
        x = x_latch + latch["pins"][pin]
        d.net(net, "metal2", x - h, yt[net] - h, x + h, base + h)
        _square(d, net, "via2", x, yt[net])
    d.comment("VSS: the latch's VSS line on down to the bottom rail")
    x = x_latch + latch["pins"]["VSS"]
    d.net("VSS", "metal2", x - h, RAIL // 2 - h, x + h, base + h)
    _square(d, "VSS", "via1", x, RAIL // 2)

    d.comment("tracks: " + " ".join(TRACKS))
    local = {"Q": _local_track([pins["XQ", "OUT"][0], pins["XS", "VIN"][0]]),
             "OUT": _local_track([pins["XS", "OUT"][0], x_latch + latch["pins"]["D"]]),
             "T": _local_track([x_latch + latch["pins"]["T"]])}
    for net in TRACKS:
        x1, x2 = local.get(net, (0, pitch))
        d.net(net, "metal3", x1, yt[net] - h, x2, yt[net] + h)

    labels = {net: (0, yt[net] - h, 200, yt[net] + h) for net in SHARED}
    for net in ("Q", "T"):
        labels[net] = (local[net][0], yt[net] - h, local[net][0] + WIRE, yt[net] + h)
    labels["VDD"] = (0, base + latch["vdd_rail"][0], LABEL, base + latch["vdd_rail"][1])
    labels["VSS"] = (0, 0, LABEL, RAIL)
    layers = {net: "metal3" for net in (*SHARED, "Q", "T")} | {"VDD": "metal1", "VSS": "metal1"}
    facts = {"pitch": pitch, "height": height, "labels": labels, "layers": layers, "shapes": d.shapes}
    return d, facts


def _place(cell, instance, x, y, upside_down=False):
    """Place CELL with its origin at (x, y); upside down, it hangs below y."""
    flip = "v " if upside_down else ""
    return [f"box {_um(x)} {_um(y)} {_um(x)} {_um(y)}",
            f"getcell {cell} {flip}child 0 0 parent {_um(x)} {_um(y)}",
            f"identify {instance}"]


def _ports(d, order, labels, layers):
    for name in order:
        d.port(name, layers[name], *labels[name])


def _header(p):
    return f"{p['pitch'] / 1000:.3f} x {p['height'] / 1000:.3f} um"


def slice_tcl(name: str, p: dict, magdir: str = "build/mag", gdsdir: str = "build/gds") -> str:
    """Magic Tcl of the slice NAME of plan P: its two inverters and the latch, routed; reads their .mag."""
    check_cell_name(name)
    item = p["slices"][name]
    drawing, facts = geometry(name, p)
    first, second = item["first"], item["second"]
    latch = p["latch_cell"]
    what = f"comparator slice: XQ = {first} (VIN -> Q), XS = {second} (Q -> OUT), XL = {latch} (OUT -> T); {_header(p)}"
    lines = header_lines(GENERATOR, name, what)
    lines += ["drc off", "units microns", f"addpath {_tcl_word(magdir)}", *_CHECK.splitlines()]
    for cell in dict.fromkeys((first, second)):
        lines.append(f"torsiz_check {cell} {p['cells'][cell]['width']} {p['cells'][cell]['height']}")
    lines.append(f"torsiz_check {latch} {p['latch']['width']} {p['latch']['height']}")
    lines += open_cell_lines(name)[2:]
    lines += _place(first, "XQ", item["xq"], p["lift"][first])
    lines += _place(second, "XS", item["xs"], p["lift"][second])
    lines += _place(latch, "XL", p["x_latch"], p["base"])
    lines += drawing.lines
    ports = _Drawing()
    ports.comment("ports, in this order: " + " ".join(PORTS))
    _ports(ports, PORTS, facts["labels"], facts["layers"])
    lines += ports.lines
    lines += save_lines(name, magdir, gdsdir)
    return "\n".join(lines) + "\n"


def pair_tcl(cell: str, narrow: str, wide: str, p: dict, magdir: str = "build/mag",
             gdsdir: str = "build/gds") -> str:
    """Magic Tcl of CELL: the slices NARROW at x = 0 and WIDE at x = pitch; reads their .mag."""
    for name in (cell, narrow, wide):
        check_cell_name(name)
    if narrow == wide or cell in (narrow, wide):
        raise ValueError(f"pair {cell} needs two other slices, not {narrow} and {wide}")
    pitch = p["pitch"]
    _, a = geometry(narrow, p)
    _, b = geometry(wide, p)
    what = f"slice pair: XA = {narrow} at x = 0, XB = {wide} at x = {pitch / 1000:.3f} um"
    lines = header_lines(GENERATOR, cell, what)
    lines += ["drc off", "units microns", f"addpath {_tcl_word(magdir)}", *_CHECK.splitlines()]
    for name in (narrow, wide):
        lines.append(f"torsiz_check {name} {pitch} {p['height']}")
    lines += open_cell_lines(cell)[2:]
    lines += _place(narrow, "XA", 0, 0)
    lines += _place(wide, "XB", pitch, 0)

    labels = {net: a["labels"][net] for net in (*SHARED, "VDD", "VSS")}
    layers = {net: a["layers"][net] for net in (*SHARED, "VDD", "VSS")}
    for suffix, facts, dx in (("A", a, 0), ("B", b, pitch)):
        for net in ("Q", "T"):
            x1, y1, x2, y2 = facts["labels"][net]
            labels[net + suffix] = (x1 + dx, y1, x2 + dx, y2)
            layers[net + suffix] = facts["layers"][net]
    d = _Drawing()
    d.comment("label pads over the slices' tracks and rails")
    for name in PAIR_PORTS:
        d.paint(layers[name], *labels[name])
    d.comment("ports, in this order: " + " ".join(PAIR_PORTS))
    _ports(d, PAIR_PORTS, labels, layers)
    lines += d.lines
    lines += save_lines(cell, magdir, gdsdir)
    return "\n".join(lines) + "\n"
