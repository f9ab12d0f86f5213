"""Datasheet of q4's encoder, from a finished `signoff run signoff/encoder.toml`; RUN names that run in the text,
FOLDER is its report folder.

    build/venv/bin/python doc/encoder_datasheet.py "RUN" [FOLDER] > doc/encoder.md
"""

import json
import re
import sys
import textwrap
from pathlib import Path


ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from torsiz import decode, encoder, measure, sizes as sz  # noqa: E402
from torsiz.errors import InputError, MeasureError  # noqa: E402
from torsiz.layout import encoder as plan_of  # noqa: E402

RUN = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "build" / "signoff" / "encoder"
SIZES = ROOT / "designs" / "q4" / "sizes.yaml"
DECK = ROOT / "designs" / "q4" / "benches" / "encoder_sparkle.sp"
CORNERS = ("tt", "ss_hot_low")
CELLS = ("latch", "inverter", "xor2", "register", "encoder")
POST = ("code_errors", "gray_error_lsb", "direct_error_lsb", "words", "t_pg_to_q_ns", "t_pg_to_chain_ns", "t_pb_to_b_ns")
CHECKED = ("code_errors", "gray_error_lsb", "direct_error_lsb", "words")
HAND = "111000000001000"


def fail(text):
    raise SystemExit(f"doc/encoder_datasheet.py: {text}")


def folder(corner):
    path = RUN / "spec" / "sparkle" / corner
    if not path.is_dir():
        fail(f"no sparkle run at {corner} ({path})")
    return path


def post(corner):
    """{name: value} of the sparkle post at a corner; every figure must be there."""
    try:
        return measure.read_values(folder(corner) / "post.log", POST)
    except MeasureError as error:
        fail(str(error))


def deck(corner):
    """(title, cshunt in F, shunted nodes, .option text, PG and PB pulses) of the deck that ran at a corner."""
    path, log, netlist = (folder(corner) / name for name in ("run.sp", "run.log", "cells.spice"))
    for name in (path, log, netlist):
        if not name.is_file():
            fail(f"no {name}")
    text = path.read_text()
    title = re.match(r"\* run at (.+)\n", text)
    options = re.findall(r"(?m)^\.option (.*\bcshunt=(\S+).*)$", text)
    pulses = {name: re.search(rf"(?m)^V{name} {name} 0 PULSE\(0 \{{vdd\}} (\S+)n \S+ \S+ \S+ (\S+)n\)$", text)
              for name in ("pg", "pb")}
    if title is None or len(options) != 1 or None in pulses.values():
        fail(f"{path}: no title line, no single .option with cshunt, or no PG or PB pulse")
    added = re.search(r"Option cshunt: (\d+) capacitors added with (\S+) F each", log.read_text())
    if added is None:
        fail(f"{log}: no line of the capacitors that cshunt added")
    if float(added[2]) != float(options[0][1]):
        fail(f"{log}: cshunt added {added[2]} F, but {path} asks for {options[0][1]}")
    if "* encoder, extracted by Magic" not in netlist.read_text():
        fail(f"{netlist} does not hold the encoder that Magic extracted")
    timing = {name: (float(m[1]), float(m[2])) for name, m in pulses.items()}
    return title[1], float(options[0][1]), int(added[1]), options[0][0], timing


def codes(corner, figures):
    """(B at each word, sparkle.dat rows) of a corner, sampled as the post does, when the next PG rises; the codes
    must give the post's own figures."""
    path = folder(corner) / "sparkle.dat"
    try:
        run = measure.sparkle_run(path)
    except MeasureError as error:
        fail(str(error))
    out, time, words = run.codes, run.time, decode.sparkle_words()

    again = measure.sparkle_figures(out, words)
    for name in CHECKED:
        if again[name] != figures[name]:
            fail(f"{path}: the codes read here give {name} = {again[name]:g}, its post.log {figures[name]:g}")
    rows = re.search(r"No\. of Data Rows : (\d+)", (folder(corner) / "run.log").read_text())
    if rows is not None and int(rows[1]) != len(time):
        fail(f"{path}: {len(time)} rows, but run.log gives {rows[1]}")
    return out, len(time)


def hand():
    """The Gray and direct paths of the word HAND worked from the equations, independently of torsiz.decode."""
    t = {k: int(bit) for k, bit in enumerate(HAND, start=1)}

    def xor(taps):
        return sum(t[k] for k in taps) % 2

    g = (t[8], xor((4, 12)), xor((2, 6, 10, 14)), xor(range(1, 16, 2)))
    b = [g[0]]
    for bit in g[1:]:
        b.append(b[-1] ^ bit)
    code = 8 * b[0] + 4 * b[1] + 2 * b[2] + b[3]
    distance = {c: sum(t[k] != (k <= c) for k in t) for c in range(16)}
    nearest = [c for c in range(16) if distance[c] == min(distance.values())]
    lines = [k for k in t if t[k] and not t.get(k + 1, 0)]
    direct = max(lines, default=0)
    out = {"t": t, "g": g, "b": b, "code": code, "nearest": nearest, "distance": distance[nearest[0]],
           "gray_error": min(abs(code - c) for c in nearest), "lines": lines, "direct": direct,
           "direct_error": min(abs(direct - c) for c in nearest)}

    word = list(t.values())
    theirs = {"g": decode.gray(word), "code": decode.binary(word), "nearest": decode.nearest_codes(word),
              "gray_error": decode.error_lsb(word, "gray"), "direct": decode.direct(word),
              "direct_error": decode.error_lsb(word, "direct")}
    for name, value in theirs.items():
        mine = out[name]
        if isinstance(value, (list, tuple)):
            mine, value = list(mine), list(value)
        if mine != value:
            fail(f"the hand calculation of {HAND} gives {name} {mine}, torsiz.decode {value}")
    return out


def cells(report):
    """[(cell, devices, area, wiring)] from the report's LVS items and figures."""
    items = report.get("checks", {}).get("lvs", {}).get("items", [])
    lvs = {item.get("name"): item.get("text", "") for item in items}
    out = []
    for cell in CELLS:
        area, wiring = (report["figures"].get(f"{cell}.{name}") for name in ("area_um2", "wiring_fF"))
        devices = re.match(r"(\d+) devices and \d+ ports match", lvs.get(cell, ""))
        if not all(isinstance(value, (int, float)) for value in (area, wiring)) or devices is None:
            fail(f"{RUN / 'report.json'}: no {cell}.area_um2, {cell}.wiring_fF or LVS device count of {cell}")
        out.append((cell, int(devices[1]), area, wiring))
    return out


def ports():
    """[(ports, direction, edge, function)] of the encoder; every port of the layout writer must be in one row."""
    rows = [
        ("T1 to T15", [f"T{k}" for k in range(1, 16)], "input", "left", "thermometer word from the comparator array"),
        ("PG", ["PG"], "input", "left", "clock of the Gray register, rising edge"),
        ("PB", ["PB"], "input", "left", "clock of the binary register, rising edge"),
        ("B3 to B0", ["B3", "B2", "B1", "B0"], "output", "right", "binary code, B3 the MSB"),
        ("VDD", ["VDD"], "supply", "left", "metal1 strap at the left end, across the channel"),
        ("VSS", ["VSS"], "supply", "right", "metal1 strap at the right end, over the full height"),
    ]
    named = [name for _, names, _, _, _ in rows for name in names]
    if sorted(named) != sorted(plan_of.ENCODER_PORTS):
        fail("the ports table does not match the layout writer's ENCODER_PORTS")
    edges = {"left": plan_of.LEFT_PORTS, "right": plan_of.RIGHT_PORTS}
    for label, names, direction, edge, _ in rows:
        if direction != "supply" and not set(names) <= set(edges[edge]):
            fail(f"the layout writer does not place {label} on the {edge} edge")
    return [(label, direction, edge, what) for label, _, direction, edge, what in rows]


def paragraph(*parts):
    return textwrap.fill(" ".join(parts), width=115, break_long_words=False, break_on_hyphens=False)


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: doc/encoder_datasheet.py RUN [FOLDER]")
    path = RUN / "report.json"
    if not path.is_file():
        fail(f"no {path}")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        fail(f"{path}: {error}")
    if report.get("name") != "encoder" or "verdict" not in report or "figures" not in report:
        fail(f"{path} is not the report of an encoder run with a verdict and figures")
    table = cells(report)
    figures = {corner: post(corner) for corner in CORNERS}
    decks = {corner: deck(corner) for corner in CORNERS}
    runs = {corner: codes(corner, figures[corner]) for corner in CORNERS}
    worked = hand()

    # Plan and gate counts
    gates = encoder.gates()
    try:
        sizes = sz.load(SIZES)
        plan = plan_of.encoder_plan(sizes["latch"], sizes["encoder"][sz.INVERTER_CELL],
                                    sizes["encoder"][sz.XOR_CELL], gates)
    except (InputError, ValueError, KeyError) as error:
        fail(f"{SIZES}: no encoder floor plan ({error})")
    chain = sum(kind == "xor2" and out.startswith("d") for kind, _, _, out in gates)
    tree = sum(kind == "xor2" for kind, _, _, _ in gates) - chain
    registers = sum(kind == "register" for kind, _, _, _ in gates)
    devices = {cell: count for cell, count, _, _ in table}

    # Testbench
    words = decode.sparkle_words()
    bubbles = decode.bubble_words()
    first = len(words) - len(bubbles)
    _, cshunt, shunted, option, timing = decks[CORNERS[0]]
    for corner in CORNERS[1:]:
        if decks[corner][1:] != decks[CORNERS[0]][1:]:
            fail(f"the sparkle deck at {corner} differs from the one at {CORNERS[0]} in its options or clocks")
    (pg_ns, period_ns), (pb_ns, _) = timing["pg"], timing["pb"]
    committed = re.search(r"(?m)^\.option .*\bcshunt=(\S+)", DECK.read_text())
    if committed is None:
        fail(f"{DECK}: no .option line with cshunt")
    labels = [decks[corner][0] for corner in CORNERS]
    base = runs[CORNERS[0]][0]
    differ = sum(a != b for corner in CORNERS[1:] for a, b in zip(base, runs[corner][0]))

    verdict = f"Verdict of that run: {report['verdict']}."
    if report.get("not_run"):
        verdict += f" Not run: {', '.join(report['not_run'])}."
    out = [
        "# q4 encoder: datasheet",
        "",
        f"Generated by doc/encoder_datasheet.py from the run {sys.argv[1]}; do not edit.",
        verdict + " The sparkle figures hold on the netlist that Magic extracted from the layout.",
        "",
        paragraph(
            "The encoder turns the thermometer word T1 to T15 of the comparator array into the binary code B3 to B0",
            f"in two clocked stages. A tree of {tree} exclusive ORs forms the Gray code (G3 = T8, G2 = T4 ^ T12,",
            "G1 = T2 ^ T6 ^ T10 ^ T14, and G0 is the XOR of the eight odd taps), and the Gray register samples it",
            f"when PG rises. A chain of {chain} exclusive ORs converts the registered code to binary (b3 = G3,",
            "b2 = b3 ^ G2, b1 = b2 ^ G1, b0 = b1 ^ G0), and the binary register samples the chain when PB rises and",
            "drives B3 to B0. PB must therefore rise after the chain has settled. Every register bit is one register",
            "cell, a master and a slave latch (both the slices' latch) with an inverter that makes the inverted",
            f"clock, {devices['register']} devices in all. The xor2 cell holds two transmission gates steered by B",
            f"and its complement, with inverters on A, B and the output, {devices['xor2']} devices."),
        "",
        paragraph(
            f"The {tree + chain} xor2 and {registers} register cells are placed in two rows, {len(plan_of.TOP_ROW)}",
            f"upright in the top row and {len(plan_of.BOTTOM_ROW)} upside down in the bottom row, so that both rows",
            "turn their pins and their VDD rails to a shared channel. The channel holds",
            f"{len(plan['tracks'])} metal3 tracks, one a net. The inputs leave on their tracks at the left edge and",
            "B3 to B0 at the right edge. The floor plan that the layout writer derives from the sizes file measures",
            f"{plan['width'] / 1000:.2f} x {plan['height'] / 1000:.2f} um. The area below is that of the GDS",
            "bounding box, which also holds the thick gate oxide that Magic draws 0.22 um past the rows."),
        "",
        "| port | direction | edge | function |",
        "|---|---|---|---|",
    ]
    out += [f"| {name} | {direction} | {edge} | {what} |" for name, direction, edge, what in ports()]
    out += [
        "",
        "## Cells",
        "",
        "Devices are counted by LVS. Area and extracted wiring capacitance are those of the run.",
        "",
        "| cell | devices | area (um2) | wiring (fF) |",
        "|---|---|---|---|",
    ]
    out += [f"| {cell} | {count} | {area:.1f} | {wiring:.1f} |" for cell, count, area, wiring in table]
    out += [
        "",
        "## Sparkle testbench",
        "",
        paragraph(
            f"The testbench drives the extracted encoder with one word a cycle of {period_ns:g} ns, first the {first}",
            f"valid words and then the {len(bubbles)} words with one bubble (a single 0 inside the ones or a single 1",
            f"above them). PG rises {pg_ns:g} ns and PB {pb_ns:g} ns into each cycle, and B is read when the next PG",
            "rises. A code error is a word whose B differs from the behavioural Gray decode of that word. The error of",
            "a path is the distance in LSB between its code and the code of the nearest valid word."),
        "",
        "| figure | " + " | ".join(labels) + " |",
        "|---|" + "---|" * len(CORNERS),
    ]
    rows = [("code_errors", "code errors", "{:.0f}"),
            ("gray_error_lsb", "largest Gray path error over the bubble words (LSB)", "{:.0f}"),
            ("direct_error_lsb", "largest direct path error, behavioural (LSB)", "{:.0f}"),
            ("t_pg_to_q_ns", "PG rising to the Gray register's outputs settled (ns)", "{:.1f}"),
            ("t_pg_to_chain_ns", "PG rising to the chain settled (ns)", "{:.1f}"),
            ("t_pb_to_b_ns", "PB rising to B settled (ns)", "{:.1f}"),
            ("words", "words", "{:.0f}")]
    for name, about, form in rows:
        out.append(f"| {about} | " + " | ".join(form.format(figures[corner][name]) for corner in CORNERS) + " |")
    out.append("| latest clock-to-output of the two registers (ns) | " + " | ".join(
        f"{max(figures[corner]['t_pg_to_q_ns'], figures[corner]['t_pb_to_b_ns']):.1f}" for corner in CORNERS) + " |")
    out.append("| least PG rising to B settled, PB at the chain's settling (ns) | " + " | ".join(
        f"{figures[corner]['t_pg_to_chain_ns'] + figures[corner]['t_pb_to_b_ns']:.1f}" for corner in CORNERS) + " |")
    out.append("| ngspice timepoints written | " + " | ".join(str(runs[corner][1]) for corner in CORNERS) + " |")

    # Paths by size of error
    gray = [decode.code_error(code, word) for code, word in zip(base[first:], words[first:])]
    direct = [decode.error_lsb(word, "direct") for word in words[first:]]
    others = " and ".join(CORNERS[1:])
    same = (f"The {others} run gave the same code as {CORNERS[0]} for all {len(words)} words." if differ == 0 else
            f"The {others} run gave a code other than {CORNERS[0]}'s for {differ} of the {len(words)} words.")
    out += [
        "",
        "## Both paths over the bubble words",
        "",
        paragraph(
            f"Gray words are counted from the codes that the transistors gave in the {CORNERS[0]} run, and direct words",
            f"from the behavioural 1-of-n path. {same} The Gray path is within 1 LSB for",
            f"{sum(e <= 1 for e in gray)} of the {len(bubbles)} bubble words and the direct path for",
            f"{sum(e <= 1 for e in direct)}."),
        "",
        "| error (LSB) | Gray words | direct words |",
        "|---|---|---|",
    ]
    out += [f"| {error} | {gray.count(error)} | {direct.count(error)} |" for error in sorted(set(gray) | set(direct))]

    # One word from the equations
    index = words.index([int(bit) for bit in HAND])
    t, g, b = worked["t"], worked["g"], worked["b"]
    high = [f"T{k}" for k in t if t[k]]
    out += [
        "",
        "## One bubble word from the equations",
        "",
        paragraph(
            f"The word {HAND} has {', '.join(high[:-1])} and {high[-1]} high. G3 = T8 = {g[0]}, G2 = T4 ^ T12 =",
            f"{g[1]}, G1 = T2 ^ T6 ^ T10 ^ T14 = {g[2]} and G0 = T1 ^ T3 ^ ... ^ T15 = {g[3]}, so G =",
            f"{''.join(map(str, g))} and b = {''.join(map(str, b))} = {worked['code']}. The nearest valid word is",
            f"that of code {' or '.join(map(str, worked['nearest']))}, {worked['distance']} bit away, so the Gray path",
            f"is {worked['gray_error']} LSB off. The 1-of-n word has {' and '.join(f'H{k}' for k in worked['lines'])}",
            f"high, and the direct path takes the highest line and gives {worked['direct']}, {worked['direct_error']}",
            f"LSB off. It is word {index} of the testbench, counted from 0, and is held from {index * period_ns:g} ns."),
        "",
        "| | code | error (LSB) |",
        "|---|---|---|",
        f"| equations, Gray path | {worked['code']} | {worked['gray_error']} |",
        f"| equations, direct path | {worked['direct']} | {worked['direct_error']} |",
    ]
    for corner, label in zip(CORNERS, labels):
        code = runs[corner][0][index]
        out.append(f"| transistors, {label} | {code} | {min(abs(code - c) for c in worked['nearest'])} |")

    # Testbench capacitance
    wiring = report["figures"]["encoder.wiring_fF"]
    note = ("" if float(committed[1]) == cshunt else
            f"Note that the committed testbench sets cshunt={committed[1]}, so this run is not on its options.")
    out += [
        "",
        "## Testbench capacitance",
        "",
        paragraph(
            f"The testbench runs with `.option {option}`. ngspice puts cshunt from every node to ground, here",
            f"{shunted} capacitors of {cshunt * 1e15:g} fF, {cshunt * shunted * 1e15:.0f} fF in all, against",
            f"{wiring:.0f} fF of wiring extracted from the encoder. With none, 5 fF or 10 fF, some runs of this",
            "testbench on the extracted encoder stopped on \"timestep too small\" at an input edge, and 20 fF let",
            "every run through (\"Budget\", section \"The encoder\", which also gives the delays at other values).",
            "PG and PB come from ideal sources, but the capacitors load every register's inner clock net, where PG",
            "or PB is inverted, and every other node, so every edge is slower than on the extracted netlist alone",
            "and the delays above are an upper bound.", note),
    ]
    print("\n".join(out))


if __name__ == "__main__":
    main()
