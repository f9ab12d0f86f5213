"""Datasheet of q4's sequencer (doc/sequencer.md) and its conversion plot (doc/sequencer-conversion.svg), from a
finished `signoff run signoff/sequencer.toml`; RUN names that run in the text, FOLDER is its report folder.

    build/venv/bin/python doc/sequencer_datasheet.py "RUN" [FOLDER]
"""

import csv
import json
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np
import yaml

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from torsiz import measure, sequencer, sizes as sz  # noqa: E402
from torsiz.errors import InputError, MeasureError  # noqa: E402
from torsiz.layout import sequencer as plan_of  # noqa: E402
from torsiz.seqbench import edges  # noqa: E402

FOLDER = ROOT / "build" / "signoff" / "sequencer"
SIZES = ROOT / "designs" / "q4" / "sizes.yaml"
KIT = ROOT / "src" / "torsiz" / "kits" / "ihp-sg13g2.yaml"
CONFIG = ROOT / "signoff" / "sequencer.toml"
PAGE = ROOT / "doc" / "sequencer.md"
PLOT = ROOT / "doc" / "sequencer-conversion.svg"
CELLS = (sz.INVERTER_CELL, sz.NAND_CELL, *sz.DELAY_CELLS, sz.SEQUENCER_CELL)
TAPS = sequencer.DECIDE_TAPS
TIMING = ("startup_glitches", "window_errors", "t_eval_ns", "startup_width_error_pct", "lat_to_eval_ns",
          "lat_close_ns", "latch_margin_ns", "lat_to_pg_ns", "pg_to_pb_ns", "clk_to_pg_ns", "clk_to_pb_ns",
          "charge_pc", "iavg_ua", "te_drops")
PREDICTION = ("t_eval_predicted_ns", "t_eval_error_pct")
MARGINS = tuple(f"margin_{tap:02d}_{way}_ns" for tap in TAPS for way in ("up", "down"))
DECIDE = (*MARGINS, "margin_ns", "decision_errors")
HAND_CELL = "delay_lat"
# The hand figure takes the current at half the trip where the sizing integrates dV / I; a factor of 2 or a
# swapped term must not pass.
HAND_TOLERANCE = 0.02
TRACES = ("clk", "eval", "lat", "pg", "pb")
COUNTS = {1: "one", 2: "two", 3: "three", 4: "four", 5: "five", 6: "six"}


def fail(text):
    raise SystemExit(f"doc/sequencer_datasheet.py: {text}")


def number(mapping, keys, where):
    """mapping[k1][k2]... as a finite float; a missing or garbled value fails."""
    value = mapping
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            fail(f"{where}: no {'.'.join(keys)}")
        value = value[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        fail(f"{where}: {'.'.join(keys)} is {value!r}, not a number")
    return float(value)


def text_of(path):
    if not path.is_file():
        fail(f"no {path}")
    return path.read_text(errors="replace")


# --- configuration and report ---

def corners(config=CONFIG):
    """[(name, process, vdd, temp)] of the configuration, in its order."""
    try:
        data = tomllib.loads(text_of(config))
    except tomllib.TOMLDecodeError as error:
        fail(f"{config}: {error}")
    out = []
    for item in data.get("corner", []):
        name, process = item.get("name"), item.get("process")
        if not isinstance(name, str) or not isinstance(process, str):
            fail(f"{config}: a corner without a name or a process")
        out.append((name, process, number(item, ["vdd"], f"{config}, corner {name}"),
                    number(item, ["temp"], f"{config}, corner {name}")))
    if not out:
        fail(f"{config}: no corner")
    return out, data.get("spec", [])


def limit(specs, figure):
    """The limit of the row on a figure at every corner, as table text."""
    rows = [s for s in specs if s.get("figure") == figure and "corners" not in s]
    if len(rows) != 1:
        fail(f"{CONFIG}: {len(rows)} rows on {figure} at every corner, not 1")
    row = rows[0]
    parts = [f"at least {row['min']:g}"] if "min" in row else []
    parts += [f"at most {row['max']:g}"] if "max" in row else []
    return ", ".join(parts + (["stretch"] if row.get("stretch") else []))


def heading(text, figure, specs, unit=None):
    """A column heading with its unit and the limit of its row, e.g. "LAT to EVAL (ns, at least 20)"."""
    return f"{text} ({', '.join(([unit] if unit else []) + [limit(specs, figure)])})"


def report_of(run):
    path = run / "report.json"
    try:
        report = json.loads(text_of(path))
    except json.JSONDecodeError as error:
        fail(f"{path}: {error}")
    if report.get("name") != "sequencer" or "verdict" not in report or not isinstance(report.get("figures"), dict):
        fail(f"{path} is not the report of a sequencer run with a verdict and figures")
    return report


def cells(report, run):
    """[(cell, devices, area, wiring)] from the report's LVS items and figures."""
    items = report.get("checks", {}).get("lvs", {}).get("items", [])
    lvs = {item.get("name"): item.get("text", "") for item in items}
    out = []
    for cell in CELLS:
        area = number(report["figures"], [f"{cell}.area_um2"], run / "report.json")
        wiring = number(report["figures"], [f"{cell}.wiring_fF"], run / "report.json")
        devices = re.match(r"(\d+) devices and \d+ ports match", lvs.get(cell, ""))
        if devices is None:
            fail(f"{run / 'report.json'}: no LVS device count of {cell}")
        out.append((cell, int(devices[1]), area, wiring))
    return out


# --- posts and decks ---

def post(run, bench, corner, names):
    """{name: value} of a bench's post at a corner; every figure must be there."""
    folder = run / "spec" / bench / corner
    if not folder.is_dir():
        fail(f"no {bench} run at {corner} ({folder})")
    try:
        return measure.read_values(folder / "post.log", names)
    except MeasureError as error:
        fail(str(error))


def figures(run, names):
    """{corner: (timing figures, decide figures)}; the prediction figures are read at tt only."""
    out = {}
    for corner, *_ in names:
        timing = post(run, "timing", corner, TIMING + (PREDICTION if corner == "tt" else ()))
        decide = post(run, "decide", corner, DECIDE)
        least = min(decide[name] for name in MARGINS)
        if abs(least - decide["margin_ns"]) > 1e-6 * max(1.0, abs(least)):
            fail(f"decide post at {corner}: margin_ns {decide['margin_ns']:g} is not the least of its margins")
        out[corner] = (timing, decide)
    if "tt" not in out:
        fail(f"{CONFIG}: no tt corner")
    return out


def values_agree(run, specs, found):
    """Every figure of the run's table must be the one its post printed."""
    path = run / "spec" / "values.csv"
    rows = list(csv.DictReader(text_of(path).splitlines()))
    if not rows or not {"row", "where", "value", "netlist"} <= set(rows[0]):
        fail(f"{path}: no row,where,value,...,netlist header")
    table = {(row["row"], row["where"]): row for row in rows}
    for spec in specs:
        bench, _, name = spec.get("figure", "").partition(".")
        for corner in spec.get("corners", list(found)):
            row = table.get((spec.get("name"), corner))
            if row is None:
                fail(f"{path}: no row {spec.get('name')} at {corner}")
            mine = found[corner][0 if bench == "timing" else 1][name]
            try:
                theirs = float(row["value"])
            except ValueError:
                fail(f"{path}: {spec.get('name')} at {corner} is {row['value']!r}")
            if abs(theirs - mine) > 1e-5 * max(1.0, abs(mine)):
                fail(f"{path}: {spec.get('name')} at {corner} is {theirs:g}, its post.log {mine:g}")
            if row["netlist"] != "layout":
                fail(f"{path}: {spec.get('name')} at {corner} ran on the {row['netlist']} netlist, not the layout's")


def deck(run, bench, corner, point):
    """The run.sp of a bench at a corner, checked: its title names the corner, the capacitors are typical, the
    loads are sequencer.LOADS and the netlist is the one Magic extracted."""
    folder = run / "spec" / bench / corner
    text = text_of(folder / "run.sp")
    _, process, vdd, temp = point
    title = re.match(r"\* run at (\w+), (\S+) V, (\S+) C\n", text)
    try:
        named = title is not None and (title[1], float(title[2]), float(title[3])) == (process, vdd, temp)
    except ValueError:
        named = False
    if not named:
        fail(f"{folder / 'run.sp'}: its title does not name {process}, {vdd:g} V, {temp:g} C")
    caps = re.findall(r"(?m)^\.lib \S*cornerCAP\.lib (\S+)$", text)
    if caps != ["cap_typ"]:
        fail(f"{folder / 'run.sp'}: capacitor section {caps}, not cap_typ once")
    loads = dict(re.findall(r"(?m)^Cload_(\w+) \1 0 (\S+)$", text))
    if loads != sequencer.LOADS:
        fail(f"{folder / 'run.sp'}: loads {loads}, not sequencer.LOADS {sequencer.LOADS}")
    if "* sequencer, extracted by Magic" not in text_of(folder / "cells.spice"):
        fail(f"{folder / 'cells.spice'} does not hold the sequencer that Magic extracted")
    return text


def bench_lines(text):
    """The lines of a deck from its sources to .endc, which must not change from corner to corner."""
    lines = text.splitlines()
    start = next((i for i, line in enumerate(lines) if line.startswith("Vdd ")), None)
    stop = next((i for i, line in enumerate(lines) if line == ".endc"), None)
    if start is None or stop is None:
        fail("a deck without a Vdd source or a .endc")
    return lines[start:stop]


def timing_deck(text, path):
    """(VDD ramp, first CLK, CLK edge, CLK high, period, TE rising, stop, step ceiling, options, count of
    capacitors other than the loads) of the timing deck, in us except the CLK edge and the ceiling in ns."""
    ramp = re.search(r"(?m)^Vdd vdd 0 PWL\(0 0 (\S+)u \{vdd\}\)$", text)
    clock = re.search(r"(?m)^Vclk clk 0 PULSE\(0 \{vdd\} (\S+)u (\S+)n \S+n (\S+)u (\S+)u\)$", text)
    te = re.search(r"(?m)^Vte te 0 PWL\(0 0 (\S+)u 0 \S+ \{vdd\}\)$", text)
    tran = re.search(r"(?m)^tran \S+ (\S+)u 0 (\S+)n uic$", text)
    options = re.findall(r"(?m)^\.option (?!seed)(.*)$", text)
    if None in (ramp, clock, te, tran) or len(options) != 1:
        fail(f"{path}: no VDD ramp, CLK pulse, TE step, tran line or single .option")
    try:
        return (float(ramp[1]), float(clock[1]), float(clock[2]), float(clock[3]), float(clock[4]), float(te[1]),
                float(tran[1]), float(tran[2]), options[0].strip(), len(re.findall(r"(?m)^C(?!load_)", text)))
    except ValueError:
        fail(f"{path}: a source or the tran line holds no number")


def decide_deck(text, path, lsb_v):
    """(TE falling in us, VIN levels in LSB, {tap: count of bench capacitors}, their value, options)."""
    te = re.search(r"(?m)^Vte te 0 PWL\(0 \{vdd\} (\S+)u \{vdd\} \S+ 0\)$", text)
    levels = {}
    for tap in TAPS:
        pwl = re.search(rf"(?m)^Vo{tap} vin{tap} b{tap} PWL\(([^)]*)\)$", text)
        if pwl is None:
            fail(f"{path}: no offset source of slice {tap}")
        words = pwl[1].split()
        levels[tap] = [float(v) for v in words[1::2]]
    if te is None or len(set(map(tuple, levels.values()))) != 1:
        fail(f"{path}: no TE step, or the slices' offsets differ")
    steps = []
    for v in levels[TAPS[0]]:
        if v != 0 and (not steps or steps[-1] != v):
            steps.append(v)
    stack = re.findall(r"(?m)^Cs\d+ (\S+) 0 (\S+)$", text)
    if not stack:
        fail(f"{path}: no bench capacitors on the slices' inner nodes")
    counts = {tap: sum(node.startswith(f"x{tap}.") for node, _ in stack) for tap in TAPS}
    if sum(counts.values()) != len(stack) or len({farads for _, farads in stack}) != 1:
        fail(f"{path}: a bench capacitor outside the slices, or two values")
    options = re.findall(r"(?m)^\.option (?!seed)(.*)$", text)
    if len(options) != 1:
        fail(f"{path}: not one .option line")
    return float(te[1]), [v / lsb_v for v in steps], counts, stack[0][1], options[0].strip()


# --- waveforms ---

def waves(path, names):
    try:
        return measure.read_wrdata(path, ["time", *names])
    except MeasureError as error:
        fail(str(error))


def first_after(times, start, stop=math.inf):
    later = [t for t in times if start <= t < stop]
    return later[0] if later else None


def conversion(data, path):
    """The windows of the timing bench before TE rises: [(CLK rises, LAT falls, EVAL rises, EVAL falls, PB rises)]."""
    vdd = float(data["v(vdd)"][-1])
    level = 0.5 * vdd
    clk = edges(data["time"], data["v(clk)"], level, True)
    te = edges(data["time"], data["v(te)"], level, True)
    if len(te) != 1:
        fail(f"{path}: TE rises {len(te)} times, not once")
    falls = {name: edges(data["time"], data[f"v({name})"], level, False) for name in ("lat", "eval")}
    rises = edges(data["time"], data["v(eval)"], level, True)
    pb = edges(data["time"], data["v(pb)"], level, True)
    out = []
    # as the post takes them: a window runs from its CLK edge to the next one or to TE rising
    for start, stop in zip(clk, clk[1:] + [math.inf]):
        if start >= te[0]:
            break
        stop = min(stop, te[0])
        row = (start, first_after(falls["lat"], start, stop), first_after(rises, start, stop),
               first_after(falls["eval"], start, stop), first_after(pb, start, stop))
        if None in row:
            fail(f"{path}: no LAT, EVAL or PB edge after CLK at {start * 1e6:.3f} us")
        out.append(row)
    if len(out) < 2:
        fail(f"{path}: {len(out)} CLK edges before TE rises, and the plot needs the second")
    return out, vdd


def hand(kit, section, cell=HAND_CELL):
    """One delay as C dV / I from the kit's MIM and oxide coefficients (KIT's mapping) and the trip and current
    of the sizes file's sequencer SECTION."""
    w = number(section, ["delays", cell, "cap", "w_um"], "sequencer sizes")
    length = number(section, ["delays", cell, "cap", "l_um"], "sequencer sizes")
    area = number(kit, ["mim", "carea_ff_um2"], "kit")
    edge = number(kit, ["mim", "cperi_ff_um"], "kit")
    gates = {}
    for kind in ("n", "p"):
        cox = number(kit, ["cox_ff_um2", kind], "kit")
        gw = number(section, ["delay", "detector", kind, "w_um"], "sequencer sizes")
        gl = number(section, ["delay", "detector", kind, "l_um"], "sequencer sizes")
        gates[kind] = (cox, gw, gl, cox * gw * gl)
    out = {"w_um": w, "l_um": length, "carea": area, "cperi": edge,
           "area_ff": area * w * length, "edge_ff": edge * 2 * (w + length), "gates": gates,
           "trip_v": number(section, ["delays", cell, "trip_v"], "sequencer sizes"),
           "current_ua": number(section, ["delays", cell, "ramp_ua"], "sequencer sizes")}
    out["mim_ff"] = out["area_ff"] + out["edge_ff"]
    out["c_ff"] = out["mim_ff"] + sum(g[3] for g in gates.values())
    if not out["current_ua"] > 0:
        fail(f"sequencer sizes: ramp current of {cell} {out['current_ua']:g} uA")
    # fF x V / uA is ns
    out["t_ns"] = out["c_ff"] * out["trip_v"] / out["current_ua"]
    return out


def check_hand(worked, ramp_ns):
    if not ramp_ns > 0:
        fail(f"sizes file ramp_ns {ramp_ns:g}")
    off = worked["t_ns"] / ramp_ns - 1
    if abs(off) > HAND_TOLERANCE:
        fail(f"the hand figure C dV / I of {HAND_CELL}, {worked['t_ns']:.2f} ns, is {100 * off:+.1f} % from the "
             f"sizes file's ramp_ns {ramp_ns:.2f} ns (limit {100 * HAND_TOLERANCE:g} %)")
    return off


def wiring_on(netlist, node):
    """The extracted wiring capacitance from a node to every other net, in fF."""
    text = text_of(netlist)
    total, found = 0.0, False
    for a, b, farads in re.findall(r"(?m)^Cw\d+ (\S+) (\S+) (\S+)$", text):
        if node in (a, b):
            total += float(farads)
            found = True
    if not found:
        fail(f"{netlist}: no wiring capacitance on {node}")
    return total * 1e15


# --- ports ---

def ports(section, inverter):
    """[(port, direction, edge, function)]; every port of the layout writer in one row, with the edge its box
    touches in the writer's own Tcl."""
    rows = [
        ("CLK", "input", "conversion clock; each rising edge starts one conversion"),
        ("TE", "input", "test enable; high holds EVAL and LAT high, tied low in q4"),
        ("EVAL", "output", "powers the slices' quantization inverters and sharpeners while high"),
        ("EVALB", "output", "complement of EVAL"),
        ("LAT", "output", "the slices' latches are transparent while high; falls before EVAL"),
        ("LATB", "output", "complement of LAT"),
        ("PG", "output", "clock of the encoder's Gray register, rising edge"),
        ("PB", "output", "clock of the encoder's binary register, rising edge"),
        ("VDD", "supply", "metal1 strap at the left end, across the channel"),
        ("VSS", "supply", "metal1 strap at the right end, over the full height"),
    ]
    if [name for name, _, _ in rows] != list(plan_of.SEQUENCER_PORTS):
        fail("the ports table does not match the layout writer's SEQUENCER_PORTS")
    try:
        plan = plan_of.sequencer_plan(section, inverter)
        tcl = plan_of.files(section, inverter)[f"layout/{sz.SEQUENCER_CELL}.tcl"]
    except ValueError as error:
        fail(f"{SIZES}: no sequencer floor plan ({error})")
    boxes = dict((name, (float(x1), float(x2), layer)) for x1, x2, name, layer in re.findall(
        r"(?m)^box (\S+)um \S+um (\S+)um \S+um\nlabel (\w+) FreeSans \S+ \S+ \S+ \S+ \S+ (\w+)\nport make$", tcl))
    width = plan["width"] / 1000
    out = []
    for name, direction, function in rows:
        if name not in boxes:
            fail(f"the layout writer makes no port {name}")
        x1, x2, layer = boxes[name]
        edge = "left" if x1 == 0 else "right" if abs(x2 - width) < 1e-6 else None
        if edge is None:
            fail(f"the layout writer's port {name} touches neither the left nor the right edge")
        out.append((name, direction, f"{edge}, {layer}", function))
    return out, plan


# --- plot ---

def svg(panels, title):
    """Stacked traces of one conversion; PANELS is [(heading, times in ns, {label: values}, vdd, marks)], marks
    being [(label, time in ns)] drawn as dashed lines."""
    width, left, right = 760, 120, 30
    lane, gap, head, axis = 34, 14, 34, 40
    low = min(p[1][0] for p in panels)
    high = max(p[1][-1] for p in panels)
    step = next(s for s in (10, 20, 25, 50, 100, 200, 250, 500, 1000) if (high - low) / s <= 10)
    height = 24 + sum(head + len(p[2]) * (lane + gap) + axis for p in panels)

    def x(t):
        return left + (t - low) / (high - low) * (width - left - right)

    out = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" font-family="sans-serif" '
           'font-size="12">',
           f"<!-- generated by doc/sequencer_datasheet.py from the run {escape(title).replace('--', '- -')}; "
           "do not edit -->",
           f"<title>One conversion at tt, from the run {escape(title)}</title>",
           f'<rect x="0" y="0" width="{width}" height="{height}" fill="white"/>']
    top = 0
    for heading, times, traces, vdd, marks in panels:
        out.append(f'<text x="{left}" y="{top + 22}" font-weight="bold">{escape(heading)}</text>')
        top += head
        bottom = top + len(traces) * (lane + gap)
        ticks = [k * step for k in range(math.ceil(low / step), math.floor(high / step) + 1)]
        for tick in ticks:
            out.append(f'<line x1="{x(tick):.1f}" y1="{top}" x2="{x(tick):.1f}" y2="{bottom}" stroke="#ddd"/>')
        # the first mark's label goes left of its line, so that two close marks keep apart
        for k, (label, when) in enumerate(marks):
            out.append(f'<line x1="{x(when):.1f}" y1="{top - 4}" x2="{x(when):.1f}" y2="{bottom}" stroke="gray" '
                       'stroke-dasharray="4,3"/>')
            at, anchor = (x(when) - 3, "end") if k == 0 else (x(when) + 3, "start")
            out.append(f'<text x="{at:.1f}" y="{top + 6}" text-anchor="{anchor}" fill="gray" font-size="10">'
                       f'{escape(label)}</text>')
        for k, (label, values) in enumerate(traces.items()):
            base = top + k * (lane + gap) + gap + lane
            out.append(f'<text x="{left - 10}" y="{base - lane / 2 + 4:.1f}" text-anchor="end">{escape(label)}</text>')
            out.append(f'<line x1="{left}" y1="{base}" x2="{width - right}" y2="{base}" stroke="#bbb"/>')
            points = [f"{x(t):.1f},{base - v / vdd * lane:.1f}" for t, v in zip(times, values)]
            out.append(f'<path d="M{" L".join(points)}" fill="none" stroke="blue" stroke-width="1.3"/>')
        out.append(f'<line x1="{left}" y1="{bottom}" x2="{width - right}" y2="{bottom}" stroke="black"/>')
        for tick in ticks:
            out.append(f'<line x1="{x(tick):.1f}" y1="{bottom}" x2="{x(tick):.1f}" y2="{bottom + 4}" stroke="black"/>')
            out.append(f'<text x="{x(tick):.1f}" y="{bottom + 17}" text-anchor="middle">{tick:g}</text>')
        out.append(f'<text x="{(left + width - right) / 2}" y="{bottom + 33}" text-anchor="middle">ns after CLK '
                   'rises; each trace from 0 V to VDD</text>')
        top = bottom + axis
    out.append("</svg>")
    return "\n".join(out) + "\n"


def escape(text):
    return text.replace("&", "&amp;").replace("<", "&lt;").replace(">", "&gt;")


def window(data, names, start, low_ns, high_ns):
    """(times in ns from START, {name: values}) between LOW_NS and HIGH_NS, ends interpolated."""
    time = (data["time"] - start) * 1e9
    inside = (time > low_ns) & (time < high_ns)
    times = np.concatenate(([low_ns], time[inside], [high_ns]))
    return list(times), {name: list(np.interp(times, time, data[name])) for name in names}


# --- page ---

def paragraph(*parts):
    return textwrap.fill(" ".join(parts), width=115, break_long_words=False, break_on_hyphens=False)


def label(point):
    _, process, vdd, temp = point
    return f"{process}, {vdd:.1f} V, {temp:g} C"


def table(head, rows):
    return ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)] + ["| " + " | ".join(map(str, row)) + " |"
                                                                         for row in rows]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        sys.exit("usage: doc/sequencer_datasheet.py RUN [FOLDER]")
    name, run = argv[0], Path(argv[1]) if len(argv) > 1 else FOLDER
    try:
        page, plot = build(name, run)
    except (InputError, MeasureError, OSError, KeyError, TypeError, ValueError) as error:
        fail(f"{type(error).__name__}: {error}")
    PAGE.write_text(page)
    PLOT.write_text(plot)


def build(name, run):
    points, specs = corners()
    report = report_of(run)
    rows = cells(report, run)
    found = figures(run, points)
    values_agree(run, specs, found)
    try:
        sizes = sz.load(SIZES)
    except InputError as error:
        fail(str(error))
    if "sequencer" not in sizes:
        fail(f"{SIZES}: no sequencer section")
    section = sizes["sequencer"]
    try:
        kit = yaml.safe_load(text_of(KIT))
    except yaml.YAMLError as error:
        fail(f"{KIT}: not valid YAML ({error})")
    lsb_v = measure.full_scale(sizes, SIZES).lsb_v

    # Decks
    decks = {}
    for bench in ("timing", "decide"):
        texts = {point[0]: deck(run, bench, point[0], point) for point in points}
        base = bench_lines(texts["tt"])
        for corner, text in texts.items():
            if bench_lines(text) != base:
                fail(f"the {bench} deck at {corner} differs from the one at tt past its corner lines")
        decks[bench] = texts["tt"]
    (ramp_us, first_us, edge_ns, high_us, period_us, te_us, stop_us, ceiling_ns,
     timing_options, timing_caps) = timing_deck(decks["timing"], run / "spec" / "timing" / "tt" / "run.sp")
    te_low_us, steps_lsb, stack_caps, stack_farads, decide_options = decide_deck(
        decks["decide"], run / "spec" / "decide" / "tt" / "run.sp", lsb_v)

    # Sizing against the run
    tt_timing = found["tt"][0]
    predicted = number(section, ["predicted", "t_eval_ns"], SIZES)
    if abs(predicted - tt_timing["t_eval_predicted_ns"]) > 1e-5 * predicted:
        fail(f"{SIZES} predicts t_eval {predicted:g} ns, the run's post {tt_timing['t_eval_predicted_ns']:g} ns; "
             "the run was sized from another file")
    error_pct = 100 * (tt_timing["t_eval_ns"] - predicted) / predicted
    clk_to_pb = number(section, ["predicted", "clk_to_pb_ns"], SIZES)
    if abs(abs(error_pct) - tt_timing["t_eval_error_pct"]) > 1e-3:
        fail(f"t_eval at tt is {error_pct:+.3f} % from the prediction here, {tt_timing['t_eval_error_pct']:g} % in "
             "the post")
    target = section["target"]
    targets = {"delay_lat": target["t_eval_ns"] - target["gap_ns"], "delay_eval": target["gap_ns"],
               "delay_pg": target["pg_ns"], "delay_pb": target["pb_ns"]}

    # Hand calculation
    worked = hand(kit, section)
    ramp_ns = number(section, ["delays", HAND_CELL, "ramp_ns"], SIZES)
    off = check_hand(worked, ramp_ns)
    on_x = wiring_on(run / "netlists" / f"{HAND_CELL}.spice", "x")

    # Waveforms at tt
    timing_path = run / "spec" / "timing" / "tt" / "timing.dat"
    timing = waves(timing_path, [f"v({n})" for n in (*TRACES, "te", "vdd")])
    windows, vdd = conversion(timing, timing_path)
    clk_last, lat_last, rise_last, fall_last, _ = windows[-1]
    if abs((fall_last - rise_last) * 1e9 - tt_timing["t_eval_ns"]) > 0.01:
        fail(f"{timing_path}: EVAL lasts {(fall_last - rise_last) * 1e9:.3f} ns in the last window, its post.log "
             f"{tt_timing['t_eval_ns']:.3f} ns")
    lat_ns = (lat_last - clk_last) * 1e9
    clk_two, pb_two = windows[1][0], windows[1][-1]
    span = (pb_two - clk_two) * 1e9
    low_ns, high_ns = -0.03 * span, 1.12 * span
    times, traces = window(timing, [f"v({n})" for n in TRACES], clk_two, low_ns, high_ns)

    decide_path = run / "spec" / "decide" / "tt" / "decide.dat"
    outputs = [f"v(x{tap}.out)" for tap in TAPS]
    decide = waves(decide_path, ["v(clk)", "v(eval)", "v(lat)", "v(vdd)", *outputs])
    level = 0.5 * float(decide["v(vdd)"][-1])
    clk = edges(decide["time"], decide["v(clk)"], level, True)
    if len(steps_lsb) != 3 or not steps_lsb[0] < 0 < steps_lsb[1] or not steps_lsb[2] < 0:
        fail(f"{decide_path}: offsets {steps_lsb} LSB, not a set-up below the trip, then above and below")
    if len(clk) != len(steps_lsb):
        fail(f"{decide_path}: CLK rises {len(clk)} times, and the deck holds {len(steps_lsb)} offsets")
    up = clk[next(k for k, step in enumerate(steps_lsb) if step > 0)]
    marks = []
    for net, what in (("lat", "LAT falls"), ("eval", "EVAL falls")):
        when = first_after(edges(decide["time"], decide[f"v({net})"], level, False), up)
        if when is None:
            fail(f"{decide_path}: no {net.upper()} fall after CLK at {up * 1e6:.3f} us")
        marks.append((what, (when - up) * 1e9))
    decide_times, decide_traces = window(decide, outputs, up, low_ns, high_ns)
    tt_label = label(next(p for p in points if p[0] == "tt"))
    picture = svg([
        (f"Timing bench at {tt_label}: the second conversion", times,
         {n.upper(): traces[f"v({n})"] for n in TRACES}, vdd, []),
        (f"Decide bench at tt: sharpener outputs, VIN {steps_lsb[1]:+.2f} LSB from the trip", decide_times,
         {f"slice {tap} OUT": decide_traces[f"v(x{tap}.out)"] for tap in TAPS}, 2 * level, marks),
    ], name)

    # Page
    ports_rows, plan = ports(section, sizes["encoder"][sz.INVERTER_CELL])
    devices = {cell: count for cell, count, _, _ in rows}
    chain = [cell for _, cell, _, _ in plan_of.CHAIN]
    gates = [kind for _, kind, _, _ in plan_of.GATES]
    expected = sum(devices[cell] for cell in chain + gates)
    if expected != devices[sz.SEQUENCER_CELL]:
        fail(f"LVS counts {devices[sz.SEQUENCER_CELL]} devices in the sequencer, its cells {expected}")
    for cell in chain:
        if devices[cell] != 9 + section["delays"][cell]["stack"]:
            fail(f"LVS counts {devices[cell]} devices in {cell}, not 9 and its ramp stack")
    delays = section["delays"]
    detector = section["delay"]["detector"]
    stacks = sorted({d["stack"] for d in delays.values()})
    currents = [d["ramp_ua"] for d in delays.values()]
    verdict = f"Verdict of that run: {report['verdict']}."
    if report.get("not_run"):
        verdict += f" Not run: {', '.join(report['not_run'])}."
    pex = report.get("checks", {}).get("pex", {}).get("items", [])
    capacitance_only = bool(pex) and all(" and 0 resistors " in item.get("text", "") for item in pex)
    rate_ks = 1e3 / period_us
    latest_pb = max(found[point[0]][0]["clk_to_pb_ns"] for point in points)

    out = [
        "# q4 sequencer: datasheet",
        "",
        f"Generated by doc/sequencer_datasheet.py from the run {name}; do not edit.",
        verdict + " The timing and decide figures hold on the netlists that Magic extracted from the layouts.",
        "",
        paragraph(
            "The sequencer makes the clocks of one conversion from each rising edge of CLK. EVAL powers the",
            "quantization inverters and sharpeners of the comparator slices while it is high, and LAT keeps the",
            "slices' latches transparent while it is high. EVALB and LATB are their complements. PG and PB clock the",
            "encoder's Gray and binary registers on their rising edges. Between conversions EVAL is low, so the",
            "slices' clocked inverters are off."),
        "",
        paragraph(
            "CLK rising raises LAT and EVAL at once. A chain of four delay cells follows CLK: A1 is CLK through",
            "delay_lat, A2 is A1 through delay_eval, PG is A2 through delay_pg and PB is PG through delay_pb. The",
            "gates form LAT = TE + CLK & !A1 and EVAL = TE + CLK & !A2, so LAT falls when A1 rises and EVAL falls",
            "one delay_eval later. LAT must fall first because the latches have to close on outputs that the",
            "sharpeners are still driving. If EVAL fell first, the clocked inverters would let go of their outputs",
            "while the latches were still open. PG rises once the latches hold the thermometer word and the Gray",
            "tree has settled, and PB once the binary chain has settled. The cells are sized at",
            f"{target['corner']}, {target['vdd_v']:g} V, {target['temp_c']:g} C for a window t_eval of",
            f"{target['t_eval_ns']:g} ns, with LAT falling {target['gap_ns']:g} ns before EVAL, PG rising",
            f"{target['pg_ns']:g} ns after EVAL falls and PB {target['pb_ns']:g} ns after PG.",
            "When CLK falls, LAT and EVAL stay low and the delay cells reset within a few ns.",
            "Note that the window is cut short if CLK falls early: LAT and EVAL then fall together, and PG or PB",
            f"may never rise. CLK must therefore stay high longer than CLK to PB, at most {latest_pb:.0f} ns over",
            f"the corners of this run, which the {high_us:g} us high time of CLK at {rate_ks:g} kS/s holds easily."),
        "",
        paragraph(
            "A delay cell is an input inverter, a ramp and a detector. While IN is low, INB is high and a reset",
            "nMOS holds X, the top plate of a MIM cap_cmim, at VSS. When IN rises, INB falls, the reset turns off",
            f"and a header pMOS and a stack of {' or '.join(COUNTS[k] for k in stacks)} long pMOS (W",
            f"{delays[HAND_CELL]['w_um']:g} um, L {delays[HAND_CELL]['l_um']:g} um each) charge X with about",
            f"{min(currents):.1f} to {max(currents):.1f} uA. The detector is a long inverter (nMOS L",
            f"{detector['n']['l_um']:g} um, pMOS L {detector['p']['l_um']:g} um) on X, so that it draws little",
            "while X crosses its trip slowly. When X reaches the trip, Y falls and the output inverter raises OUT.",
            "The delay is therefore close to C x trip / I, and the MIM's side sets it. When IN falls, the reset",
            "empties X at once and OUT follows within a few ns."),
        "",
        paragraph(
            "The sequencer draws no static bias current, because between edges every node is at a rail. With IN",
            "low, X is held at VSS and the ramp is off. With IN high, X has charged to VDD and the detector's nMOS",
            "holds Y at VSS. Current flows only on the edges and while X ramps through the detector's trip."),
        "",
        paragraph(
            "TE high holds LAT and EVAL high whatever CLK does, so that the slices evaluate and the latches stay",
            "transparent for quasi-static tests, such as the DC sweeps with which the decide bench finds each",
            "slice's trip. In q4 TE is tied low."),
        "",
        paragraph(
            f"The {COUNTS[len(chain)]} delay cells are placed in the top row and the {len(gates)} gates",
            f"({gates.count('inverter')} inverters and {gates.count('nand2')} nand2) upside down in the bottom row,",
            f"with a channel of {len(plan['tracks'])} metal3 tracks between them, one a net. The MIMs hang over the",
            "channel. The floor plan that the layout writer derives from the sizes file measures",
            f"{plan['width'] / 1000:.3f} x {plan['height'] / 1000:.3f} um."),
        "",
        *table(("port", "direction", "edge, layer", "function"), ports_rows),
        "",
        "## Cells",
        "",
        paragraph(
            "Devices are counted by LVS, where each MIM counts as one device. Area and extracted wiring",
            "capacitance are those of the run."
            + (" The extraction holds capacitance only, no wire resistance." if capacitance_only else "")),
        "",
        *table(("cell", "devices", "area (um2)", "wiring (fF)"),
               [(cell, count, f"{area:.1f}", f"{wiring:.1f}") for cell, count, area, wiring in rows]),
        "",
        paragraph(
            f"The sequencer's {devices[sz.SEQUENCER_CELL]} devices are those of its four delay cells,",
            f"{gates.count('inverter')} inverters and {gates.count('nand2')} nand2. A delay cell holds nine devices",
            "and its ramp stack. The run also extracts the slices of taps",
            f"{' and '.join(map(str, TAPS))}, which the decide bench clocks."),
        "",
        "## Sizing",
        "",
        paragraph(
            f"The delay cells are sized on the tables of {target['corner']} at {target['temp_c']:g} C and",
            f"{target['vdd_v']:g} V. The ramp current is taken at X = trip / 2, the detector gate is the",
            "detector's whole gate area at the kit's oxide capacitance, and the predicted delay adds the",
            "detector's switching to the ramp."),
        "",
        *table(("cell", "ramp stack", "MIM (um)", "MIM (fF)", "detector gate (fF)", "trip (V)",
                "ramp current (uA)", "ramp (ns)", "predicted delay (ns)", "target (ns)"),
               [(cell, f"{d['stack']} x {d['w_um']:g}/{d['l_um']:g} um", f"{d['cap']['w_um']:g} x {d['cap']['l_um']:g}",
                 f"{d['cap_ff']:.1f}", f"{d['parasitic_ff']:.2f}", f"{d['trip_v']:.3f}", f"{d['ramp_ua']:.3f}",
                 f"{d['ramp_ns']:.1f}", f"{d['delay_ns']:.1f}", f"{targets[cell]:g}")
                for cell, d in delays.items()]),
        "",
        paragraph(
            f"The sizing predicts t_eval = {predicted:.1f} ns at {tt_label}, delay_lat and delay_eval together.",
            f"The run gives {tt_timing['t_eval_ns']:.1f} ns there, {error_pct:+.1f} % from the prediction",
            f"(t_eval_prediction, {limit_at(specs, 'timing.t_eval_error_pct')} %), and t_eval_tt asks for",
            f"{limit_at(specs, 'timing.t_eval_ns', 'tt')} ns. The sizing predicts CLK to PB, the four delays",
            f"together, as {clk_to_pb:.1f} ns, and the run gives {tt_timing['clk_to_pb_ns']:.1f} ns."),
        "",
        "## delay_lat as C x dV / I",
        "",
        paragraph(
            f"The ramp of {HAND_CELL} charges C, the MIM and the detector's gate, from 0 V to the detector's trip",
            "dV with the current I of its pMOS stack, so the ramp lasts C x dV / I. The MIM's capacitance comes",
            "from the area and edge coefficients of the kit and the gate from its oxide capacitance."),
        "",
        *table(("term", "worked", "value"), [
            ("MIM, area", f"{worked['carea']:g} fF/um2 x {worked['w_um']:g} um x {worked['l_um']:g} um",
             f"{worked['area_ff']:.2f} fF"),
            ("MIM, edge", f"{worked['cperi']:g} fF/um x 2 x ({worked['w_um']:g} + {worked['l_um']:g}) um",
             f"{worked['edge_ff']:.2f} fF"),
            *[(f"detector {kind}MOS gate", f"{g[0]:g} fF/um2 x {g[1]:g} um x {g[2]:g} um", f"{g[3]:.2f} fF")
              for kind, g in worked["gates"].items()],
            ("C", "sum of the above", f"{worked['c_ff']:.2f} fF"),
            ("dV", "detector trip, sizes file", f"{worked['trip_v']:.4f} V"),
            ("I", "ramp current at dV / 2, sizes file", f"{worked['current_ua']:.4f} uA"),
            ("C x dV / I", f"{worked['c_ff']:.2f} fF x {worked['trip_v']:.4f} V / {worked['current_ua']:.4f} uA",
             f"{worked['t_ns']:.1f} ns"),
        ]),
        "",
        paragraph(
            f"The sizes file gives a ramp of {ramp_ns:.1f} ns ({HAND_CELL}.ramp_ns), and the hand figure is",
            f"{100 * off:+.2f} % from it. The sizing integrates dV / I from 0 V to the trip, while the hand figure",
            "takes the current at half the trip, so the two differ only by the curvature of I along the ramp.",
            "The generator stops if they differ by more than",
            f"{100 * HAND_TOLERANCE:g} %. With the detector's switching the sizes file predicts",
            f"{delays[HAND_CELL]['delay_ns']:.1f} ns for the cell. At {tt_label} the timing bench gives LAT a width",
            f"of {lat_ns:.1f} ns, CLK rising to LAT falling in the last window before TE rises, which is",
            f"{100 * (lat_ns / worked['t_ns'] - 1):.1f} % over the hand figure and",
            f"{100 * (lat_ns / delays[HAND_CELL]['delay_ns'] - 1):.1f} % over the predicted delay. The sizing",
            "leaves out the input inverter's delay, the three gates from A1 to LAT, and the wiring and junctions on",
            f"X. The extracted {HAND_CELL} alone holds {on_x:.1f} fF of wiring on X,",
            f"{100 * on_x / worked['c_ff']:.1f} % of C."),
        "",
        "## Timing over the corners",
        "",
        paragraph(
            "All figures are from the timing bench except the decision margin, which is from the decide bench.",
            "t_eval is the width of EVAL, from EVAL rising to EVAL falling, in the last window before TE rises.",
            "The other timing figures are the worst over those windows, and the row on t_eval at every corner is",
            "a stretch row, which gates nothing. The",
            f"supply current is the average over the last of those periods, {period_us:g} us long, so it is the",
            f"current at {rate_ks:g} kS/s with the bench loads. The decision margin is LAT falling less the last",
            "crossing of VDD/2 by a slice's sharpener output before it, where the output then holds the state",
            "that the slice's input asks for. The column \"set by\" names the slice and the direction of that",
            "decision."),
        "",
    ]
    head = ("corner", heading("t_eval", "timing.t_eval_ns", specs, "ns"), "against tt",
            heading("LAT to EVAL", "timing.lat_to_eval_ns", specs, "ns"),
            heading("latch margin", "timing.latch_margin_ns", specs, "ns"),
            heading("LAT to PG", "timing.lat_to_pg_ns", specs, "ns"),
            heading("PG to PB", "timing.pg_to_pb_ns", specs, "ns"),
            heading("CLK to PB", "timing.clk_to_pb_ns", specs, "ns"),
            heading("supply", "timing.iavg_ua", specs, "uA"),
            heading("decision margin", "decide.margin_ns", specs, "ns"), "set by")
    tt_eval = tt_timing["t_eval_ns"]
    body = []
    for point in points:
        t, d = found[point[0]]
        body.append((label(point), f"{t['t_eval_ns']:.1f}", f"{t['t_eval_ns'] / tt_eval:.2f}",
                     f"{t['lat_to_eval_ns']:.1f}", f"{t['latch_margin_ns']:.1f}", f"{t['lat_to_pg_ns']:.1f}",
                     f"{t['pg_to_pb_ns']:.1f}", f"{t['clk_to_pb_ns']:.1f}", f"{t['iavg_ua']:.3f}",
                     f"{d['margin_ns']:.1f}", setter(d)))
    out += table(head, body)
    evals = {point[0]: found[point[0]][0]["t_eval_ns"] for point in points}
    longest = max(evals, key=evals.get)
    shortest = min(evals, key=evals.get)
    by_name = {point[0]: point for point in points}
    shares = [100 * found[c][0]["lat_to_eval_ns"] / evals[c] for c in evals]
    closes = {point[0]: found[point[0]][0]["lat_close_ns"] for point in points}
    slowest = max(closes, key=closes.get)
    floors = [row["min"] for row in specs if row.get("figure") == "timing.lat_to_eval_ns" and "min" in row]
    if len(floors) != 1:
        fail(f"{CONFIG}: {len(floors)} rows with a least value on timing.lat_to_eval_ns, not 1")
    gap_floor = floors[0]
    out += [
        "",
        paragraph(
            f"t_eval runs from {evals[shortest]:.1f} ns at {label(by_name[shortest])} to {evals[longest]:.1f} ns",
            f"at {label(by_name[longest])}, a spread of {evals[longest] / evals[shortest]:.2f} (greatest over",
            f"least), or {evals[shortest] / tt_eval:.2f} to {evals[longest] / tt_eval:.2f} of its value at tt.",
            "Every delay is a ramp into a MIM up to a threshold, and the delays move together. LAT to EVAL stays",
            f"between {min(shares):.1f} and {max(shares):.1f} % of t_eval at every corner.",
            f"The latch margin runs {about(specs, 'timing.latch_margin_ns')}. The latch closes within",
            f"{closes[slowest]:.1f} ns of LAT starting to fall (at {label(by_name[slowest])}, the slowest), the",
            "time from LAT at 90 % of VDD to LAT under 10 % and LATB over 90 %. Row lat_to_eval keeps at least",
            f"{gap_floor:g} ns from LAT falling to EVAL falling, {gap_floor / closes[slowest]:.1f} times that, so",
            "that the latch has shut before the sharpeners let go. LAT to PG and PG to PB must cover",
            "the settling of the encoder's Gray tree and binary chain, which \"q4 encoder: datasheet\" gives in its",
            "section \"Sparkle testbench\"."),
        "",
        "## Decision margin, least first",
        "",
        paragraph(
            f"The decide bench clocks the extracted slices of taps {' and '.join(map(str, TAPS))}, the slowest",
            f"comparators, with the extracted sequencer. With TE high it first finds each slice's DC trip by a",
            f"sweep. TE then falls at {te_low_us:g} us and CLK runs {COUNTS[len(steps_lsb)]} conversions with VIN",
            f"{-steps_lsb[0] * lsb_v:g} V below the trip for the first, {steps_lsb[1]:.2f} LSB above it for the",
            f"second and {-steps_lsb[2]:.2f} LSB below it for the third, so that each slice decides",
            f"{steps_lsb[1]:.2f} LSB from the opposite state (up, then down). The corners are ranked by their",
            "least margin."),
        "",
    ]
    ranked = sorted(points, key=lambda point: found[point[0]][1]["margin_ns"])
    head = ("rank", "corner", *[f"slice {tap} {way} (ns)" for tap in TAPS for way in ("up", "down")],
            heading("least", "decide.margin_ns", specs, "ns"), "set by",
            heading("decision errors", "decide.decision_errors", specs))
    out += table(head, [(k, label(point), *[f"{found[point[0]][1][n]:.1f}" for n in MARGINS],
                         f"{found[point[0]][1]['margin_ns']:.1f}", setter(found[point[0]][1]),
                         f"{found[point[0]][1]['decision_errors']:.0f}") for k, point in enumerate(ranked, start=1)])
    least = found[ranked[0][0]][1]
    out += [
        "",
        paragraph(
            f"The least margin, {least['margin_ns']:.1f} ns, is at {label(ranked[0])} and is set by",
            f"{setter(least)}. Decision errors count {about(specs, 'decide.decision_errors')}."),
        "",
        "## Start-up",
        "",
        paragraph(
            f"The timing bench ramps VDD from 0 V to the corner's supply in {ramp_us:g} us with CLK low, so the",
            "delay cells and the gates power up in no defined state. CLK first rises at",
            f"{first_us:g} us and then every {period_us:g} us, high for {high_us:g} us with {edge_ns:g} ns edges.",
            f"TE rises at {te_us:g} us, after {COUNTS[len(windows)]} CLK edges, and the bench runs on to {stop_us:g} us",
            "with TE high. A start-up edge is a rising edge of EVAL, LAT, PG or PB before the first CLK edge.",
            "The first window is held against the last one before TE rises, and a window error is a period in",
            "which EVAL, LAT, PG or PB does not pulse exactly once. While TE is high, EVAL and LAT must not fall",
            "below VDD/2 at any time point."),
        "",
    ]
    head = ("corner", heading("start-up edges", "timing.startup_glitches", specs),
            heading("first window against the last", "timing.startup_width_error_pct", specs, "%"),
            heading("window errors", "timing.window_errors", specs),
            heading("time points with EVAL or LAT low while TE is high", "timing.te_drops", specs))
    out += table(head, [(label(point), *[f"{found[point[0]][0][n]:{form}}" for n, form in (
        ("startup_glitches", ".0f"), ("startup_width_error_pct", ".3f"), ("window_errors", ".0f"),
        ("te_drops", ".0f"))]) for point in points])
    out += [
        "",
        "## One conversion at tt",
        "",
        paragraph(
            f"The upper panel is the second conversion of the timing bench at {tt_label}, from CLK rising at",
            f"{clk_two * 1e6:.3f} us to a little after PB. The lower panel is the conversion of the decide bench in",
            f"which VIN is {steps_lsb[1]:.2f} LSB above each slice's trip after a conversion below it, with LAT and",
            "EVAL falling marked. Both panels are from the run named at the top."),
        "",
        "![One conversion at tt](sequencer-conversion.svg)",
        "",
        "## What the benches leave out",
        "",
        paragraph(
            "The loads in both benches are bench capacitors:",
            ", ".join(f"{net.upper()} {femto(farads)}" for net, farads in sequencer.LOADS.items()) + ".",
            "They stand, with margin, for the switch and latch gates of the array and its wire on EVAL, EVALB, LAT",
            "and LATB, and for the register clocks on PG and PB. The array and the encoder themselves are on",
            "neither bench's nets, and the decide bench adds only its two slices."),
        "",
        paragraph(
            f"The decide bench puts {sum(stack_caps.values())} bench capacitors of {femto(stack_farads)} on the",
            "slices'",
            "inner stack nodes (" + " and ".join(f"{count} in slice {tap}" for tap, count in stack_caps.items())
            + ") and none on the sequencer's nets, because without them ngspice stops on \"timestep too small\"",
            f"at the first EVAL edge. It runs with `.option {decide_options}`. reltol is tightened because at the",
            "default a closed latch jumped to its other state within one step as EVAL fell, and pivrel is raised",
            "because the MIM model's series resistor made the pivots fail at smaller values (\"timestep too small\"",
            "at CLK edges). The capacitors are not part of q4. They slow the slices' decisions, so the margins",
            "here are low rather than high: at 20 fF the least margin fell further, at tt and at ff, 3.6 V, -40 C",
            "(\"Budget\", section \"The sequencer\"). The timing bench has",
            f"{timing_caps or 'no'} capacitors besides the loads",
            f"and runs with `.option {timing_options}`, with a step ceiling of {ceiling_ns:g} ns."),
        "",
        paragraph(
            "Every run uses the typical MIM (cap_typ), because the configuration has no capacitor corner. The",
            "ramp of each delay is proportional to its MIM's capacitance and the detector's gate, so the MIM's",
            "process spread moves every delay nearly in proportion. This run does not cover it. A run outside",
            "CI at the crossings of the ranges, with the MIM at its low and high corners, is recorded in",
            "\"Budget\", section \"The sequencer\"."),
    ]
    return "\n".join(out) + "\n", picture


def limit_at(specs, figure, corner=None):
    """The limit of the row on a figure at one corner only (corner None: the row with its corners list)."""
    rows = [s for s in specs if s.get("figure") == figure and "corners" in s
            and (corner is None or corner in s["corners"])]
    if len(rows) != 1:
        fail(f"{CONFIG}: {len(rows)} rows on {figure} at a listed corner, not 1")
    row = rows[0]
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    return f"at least {row['min']:g}" if "min" in row else f"at most {row['max']:g}"


def about(specs, figure):
    rows = [s for s in specs if s.get("figure") == figure and isinstance(s.get("about"), str)]
    if len(rows) != 1:
        fail(f"{CONFIG}: {len(rows)} rows on {figure} with an about text, not 1")
    return rows[0]["about"]


def femto(value):
    """A SPICE capacitance in femtofarads (e.g. 80f) as text (80 fF)."""
    match = re.fullmatch(r"([\d.]+)f", value)
    if match is None:
        fail(f"capacitance {value!r} is not in fF")
    return f"{float(match[1]):g} fF"


def setter(figures):
    """The slice and direction whose margin is the least, e.g. "slice 15, down"."""
    name = min(MARGINS, key=lambda n: figures[n])
    tap, way = re.match(r"margin_(\d+)_(up|down)_ns", name).groups()
    return f"slice {int(tap)}, {way}"


if __name__ == "__main__":
    main()
