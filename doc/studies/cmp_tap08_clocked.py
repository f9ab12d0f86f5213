"""Hold and clocked trip of cmp_tap08 (slice08 without its latch), schematic: cases S1 and S2 of the issue
"Cases from a second review of the plan".

    PYTHONPATH=src build/venv/bin/python doc/studies/cmp_tap08_clocked.py > doc/studies/cmp-tap08-clocked.md
"""

import concurrent.futures
import datetime
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from torsiz import __version__, kit as kits, measure, ngspice  # noqa: E402

SPICE = ROOT / "designs" / "q4" / "spice"
RUNS = ROOT / "build" / "studies" / "cmp_tap08_clocked"
JOBS = 3                      # ngspice runs at a time
LSB = 0.0625                  # V, "torsiz: architecture", section 2
STEPS = 8                     # bisection steps of d
PERIOD = 20e-6                # s, sampling period (50 kS/s)
T_EVAL = 0.6e-6               # s, EVAL high from the start of each period
EDGE = 10e-9                  # s, rise and fall of EVAL and EVALB
T_VIN = (1.0e-6, 1.1e-6)      # s, VIN moves from level 1 to level 2 here, with EVAL low
T_STOP = 20.8e-6              # s: conversion 1 (from 0 s) and conversion 2 (from 20 us)
CEILING = 5e-9                # s, step ceiling of every transient
CEILING_CHECK = 1e-9          # s, step ceiling of the rerun of each final bracket
# Read times: end of conversion 1's window, 0.1 us after VIN's move, start of conversion 2 (EVAL starts
# to rise), end of conversion 2's window (EVAL starts to fall).
T_END1, T_MOVED, T_START2, T_END2 = T_EVAL, T_VIN[1] + 0.1e-6, PERIOD, PERIOD + T_EVAL

# (process, VDD in V, temperature in C)
POINTS_S2 = [("tt", 3.3, 27), ("ss", 3.0, -40), ("ss", 3.0, 85), ("ff", 3.6, -40)]
POINTS_S1 = [("tt", 3.3, 27), ("ff", 3.6, 85)]
POINTS = POINTS_S2 + [p for p in POINTS_S1 if p not in POINTS_S2]
# Q trip of the extracted cell, from "Tap 8 over 45 PVT points", section "Q trip over PVT" (V).
DATASHEET = {("tt", 3.3, 27): 1.6020, ("ss", 3.0, -40): 1.4351, ("ss", 3.0, 85): 1.4662,
             ("ff", 3.6, -40): 1.7212, ("ff", 3.6, 85): 1.7602}
# Directions, named by Q in conversion 2: Q falls from VDD (conversion 1 at VIN = 0 V), or rises from
# 0 V (conversion 1 at VIN = VDD).
DIRECTIONS = ("fall", "rise")

# cmp_tap08 was slice08's quantizer and sharpener without the latch: the same inverter cell, twice.
CELLS = (SPICE / "slice08_inv.spice").read_text() + """.subckt cmp_tap08 VIN EVAL EVALB Q OUT VDD VSS
XQ VIN EVAL EVALB Q VDD VSS slice08_inv
XS Q EVAL EVALB OUT VDD VSS slice08_inv
.ends cmp_tap08
"""

HEAD = """* {title}
.lib cornerMOShv.lib {section}
.temp {temp}
{cells}
Vdd vdd 0 {vdd}
Xdut vin eval evalb q out vdd 0 cmp_tap08
"""

DC = """Ve eval 0 {vdd}
Veb evalb 0 0
Vin vin 0 0
.control
dc Vin 0 {vdd} 0.1m
set wr_singlescale
set wr_vecnames
wrdata trip.dat v(vin) v(q) v(out) v(vdd) i(vdd)
.endc
.end
"""

TRAN = """Ve eval 0 PWL({eval})
Veb evalb 0 PWL({evalb})
Vin vin 0 PWL(0 {v1} {tv0} {v1} {tv1} {v2})
* The state that conversion 1 settles to, as the operating point's first guess.
.nodeset v(q)={q0} v(out)={out0}
* Gear integration and reltol 1e-4: with the trapezoidal rule, or with the default reltol of 1e-3,
* some runs stop on "timestep too small" at the footer node when EVAL rises.
.option method=gear reltol=1e-4
.tran 1n {tstop} 0 {ceiling}
.meas tran q_end1 find v(q) at={t_end1}
.meas tran out_end1 find v(out) at={t_end1}
.meas tran q_moved find v(q) at={t_moved}
.meas tran q_start2 find v(q) at={t_start2}
.meas tran out_start2 find v(out) at={t_start2}
.meas tran q_end2 find v(q) at={t_end2}
.meas tran out_end2 find v(out) at={t_end2}
.end
"""
FIGURES = ["q_end1", "out_end1", "q_moved", "q_start2", "out_start2", "q_end2", "out_end2"]


def clock(high, low):
    """PWL points of EVAL (high, low) or EVALB (low, high): at `high` from 0 s (the operating point
    is taken with the comparator on), off after T_EVAL, on again at PERIOD for T_EVAL."""
    points = [(0, high), (T_EVAL, high), (T_EVAL + EDGE, low), (PERIOD, low), (PERIOD + EDGE, high),
              (PERIOD + T_EVAL, high), (PERIOD + T_EVAL + EDGE, low)]
    return " ".join(f"{t:.6g} {v:g}" for t, v in points)


def name(point):
    process, vdd, temp = point
    return f"{process}_{vdd:.1f}V_{temp}C"


def label(point):
    process, vdd, temp = point
    return f"{process}, {vdd:.1f} V, {temp} C"


def head(point, title):
    process, vdd, temp = point
    return HEAD.format(title=title, section=KIT.section(process), temp=temp, cells=CELLS, vdd=vdd)


def dc_trip(point):
    folder = RUNS / name(point) / "dc"
    deck = head(point, f"DC trip of cmp_tap08, {label(point)}") + DC.format(vdd=point[1])
    start = time.monotonic()
    ngspice.run(deck, folder, KIT)
    seconds = time.monotonic() - start
    return {**measure.trip(folder / "trip.dat"), "seconds": seconds}


def tran(point, v1, v2, folder, ceiling=CEILING):
    """Conversion 1 at VIN = v1, conversion 2 at VIN = v2: the figures, the run's seconds."""
    vdd = point[1]
    deck = head(point, f"two conversions of cmp_tap08, {label(point)}, VIN {v1:.6f} V then {v2:.6f} V") + TRAN.format(
        eval=clock(vdd, 0), evalb=clock(0, vdd), v1=f"{v1:.6f}", v2=f"{v2:.6f}", tv0=T_VIN[0], tv1=T_VIN[1],
        q0=vdd if v1 < vdd / 2 else 0, out0=0 if v1 < vdd / 2 else vdd, tstop=T_STOP, ceiling=ceiling, t_end1=T_END1, t_moved=T_MOVED, t_start2=T_START2, t_end2=T_END2)
    start = time.monotonic()
    values, text = ngspice.run(deck, folder, KIT, figures=FIGURES)
    seconds = time.monotonic() - start
    analysis = [line.split("=")[1] for line in text.splitlines() if line.startswith("Total analysis time")]
    result = {k: values[k] for k in FIGURES}
    result.update(seconds=seconds, analysis_s=float(analysis[0]) if analysis else float("nan"), v1=v1, v2=v2)
    return result


def start_level(point, direction):
    return 0.0 if direction == "fall" else point[1]


def decision(result, point):
    return result["out_end2"] > point[1] / 2


def hold(point, direction, where, trip):
    """Case S1: VIN during the hold stays at the rail of conversion 1, moves to the DC trip, or moves
    to the other rail."""
    vdd = point[1]
    v1 = start_level(point, direction)
    v2 = {"same": v1, "trip": trip, "other": vdd - v1}[where]
    return tran(point, v1, v2, RUNS / name(point) / f"hold_{direction}_{where}")


def bisect(point, direction, trip):
    """Case S2: clocked trip minus DC trip, in LSB, in one direction."""
    v1 = start_level(point, direction)
    runs = []

    def decide(d, tag, ceiling=CEILING):
        result = tran(point, v1, trip + d * LSB, RUNS / name(point) / f"clocked_{direction}_{tag}", ceiling)
        result.update(d=d, high=decision(result, point), ceiling=ceiling)
        runs.append(result)
        return result["high"]

    low_end, high_end = decide(-1.0, "end_m1"), decide(1.0, "end_p1")
    out = {"runs": runs, "bracketed": (not low_end) and high_end}
    if not out["bracketed"]:
        return out
    lo, hi = -1.0, 1.0
    for step in range(1, STEPS + 1):
        mid = (lo + hi) / 2
        if decide(mid, f"step{step}"):
            hi = mid
        else:
            lo = mid
    # The final bracket again with a finer step ceiling: the same two decisions keep the trip inside it.
    check = (not decide(lo, "check_lo", CEILING_CHECK)) and decide(hi, "check_hi", CEILING_CHECK)
    out.update(lo=lo, hi=hi, shift=(lo + hi) / 2, check=check)
    return out


def quarter(point, direction, sign, trip):
    v1 = start_level(point, direction)
    d = 0.25 * sign
    result = tran(point, v1, trip + d * LSB, RUNS / name(point) / f"quarter_{direction}_{'p' if sign > 0 else 'm'}")
    result.update(d=d, high=decision(result, point))
    return result


def fmt(x, digits=3):
    return f"{x:+.{digits}f}"


def main():
    global KIT
    KIT = kits.load("ihp-sg13g2")
    if RUNS.exists():
        shutil.rmtree(RUNS)
    started = time.monotonic()
    commit = subprocess.run(["git", "log", "-1", "--format=%h %s"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    version = next((w for w in version.split() if w.startswith("ngspice-")), "ngspice")

    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        dc = dict(zip(POINTS, pool.map(dc_trip, POINTS)))
        trips = {p: dc[p]["q_trip_v"] for p in POINTS}
        holds = {(p, dr, w): pool.submit(hold, p, dr, w, trips[p])
                 for p in POINTS_S1 for dr in DIRECTIONS for w in ("same", "trip", "other")}
        chains = {(p, dr): pool.submit(bisect, p, dr, trips[p]) for p in POINTS_S2 for dr in DIRECTIONS}
        quarters = {(p, dr, s): pool.submit(quarter, p, dr, s, trips[p])
                    for p in POINTS_S2 for dr in DIRECTIONS for s in (-1, 1)}
        holds = {k: f.result() for k, f in holds.items()}
        chains = {k: f.result() for k, f in chains.items()}
        quarters = {k: f.result() for k, f in quarters.items()}
    wall = time.monotonic() - started

    trans = list(holds.values()) + list(quarters.values()) + [r for c in chains.values() for r in c["runs"]]
    fine = [r for r in trans if r.get("ceiling") == CEILING_CHECK]
    coarse = [r for r in trans if r.get("ceiling", CEILING) == CEILING]
    today = datetime.date.today().isoformat()
    p = print

    p("# Hold and clocked trip of cmp_tap08\n")
    p(f"Generated by doc/studies/cmp_tap08_clocked.py (torsiz {__version__}, {version}, run of {today} on the tree of "
      f"the commit \"{commit.split(' ', 1)[1]}\", {len(dc) + len(trans)} ngspice runs, {JOBS} at a time, "
      f"{wall:.0f} s); do not edit.\n")
    p("    PYTHONPATH=src build/venv/bin/python doc/studies/cmp_tap08_clocked.py > doc/studies/cmp-tap08-clocked.md\n")
    p("runs every deck of this page in ngspice, one run folder per deck under build/studies/cmp_tap08_clocked/,")
    p("and prints the page. Each deck holds the text of the committed schematic netlist")
    p("designs/q4/spice/slice08_inv.spice twice, as cmp_tap08 (quantizer and sharpener), and nothing else:")
    p("Q loads only the sharpener's gates, OUT loads nothing, no wiring capacitance, no latch.\n")
    p("## What was run\n")
    p(f"1. DC trip: VIN swept from 0 V to VDD in 0.1 mV steps with EVAL at VDD, EVALB at 0 V. The DC trip is")
    p("   the VIN where Q crosses VIN, interpolated between sweep points (as the trip bench of \"Tap 8 over")
    p("   45 PVT points\" reads it, there on the extracted cell).")
    p(f"2. Two conversions in one transient of {T_STOP * 1e6:g} us, step ceiling {CEILING * 1e9:g} ns. EVAL is at VDD from")
    p(f"   0 s (the operating point is taken with the comparator on) to {T_EVAL * 1e6:g} us, falls in {EDGE * 1e9:g} ns, rises")
    p(f"   again at {PERIOD * 1e6:g} us in {EDGE * 1e9:g} ns and falls at {(PERIOD + T_EVAL) * 1e6:g} us; EVALB is its complement. Conversion 1 runs")
    p(f"   at VIN = level 1; VIN moves to level 2 from {T_VIN[0] * 1e6:g} us to {T_VIN[1] * 1e6:g} us, with EVAL low;")
    p("   conversion 2 runs at level 2. Read: Q and OUT at the end of conversion 1's window")
    p(f"   ({T_END1 * 1e6:g} us), at the start of conversion 2 ({T_START2 * 1e6:g} us, EVAL low for {(T_START2 - T_END1 - EDGE) * 1e6:.2f} us")
    p(f"   before it) and at the end of conversion 2's window ({T_END2 * 1e6:g} us).")
    p("3. The decision of conversion 2 is OUT > VDD/2 at the end of its window: high means VIN above the")
    p("   trip. Direction \"Q falls\": level 1 is 0 V, so Q starts conversion 2 high. Direction \"Q rises\":")
    p("   level 1 is VDD, so Q starts conversion 2 low.")
    p(f"4. Clocked trip: level 2 = DC trip + d. Both ends, d = -1 LSB and +1 LSB (LSB {LSB * 1e3:g} mV), are run")
    p(f"   first and must decide low and high; then {STEPS} bisection steps of d. The result is the middle of the")
    p(f"   final bracket, {2 / 2 ** STEPS:.4f} LSB wide. Both ends of that bracket are run again with a step ceiling of")
    p(f"   {CEILING_CHECK * 1e9:g} ns.")
    p("5. Decisions at d = -0.25 LSB and +0.25 LSB in both directions, one run each.")
    p("6. Every transient: Gear integration, reltol 1e-4, and a nodeset of Q and OUT at the state that")
    p("   conversion 1 settles to (section 6, row 8). The DC sweeps use ngspice's defaults.\n")

    p("## 1. DC trip\n")
    p("| # | point | DC trip, Q crosses VIN (V) | OUT crosses VDD/2 (V) | extracted cell, datasheet (V) | schematic - extracted (mV) |")
    p("|---|---|---|---|---|---|")
    for i, point in enumerate(POINTS, 1):
        r = dc[point]
        p(f"| {i} | {label(point)} | {r['q_trip_v']:.4f} | {r['out_trip_v']:.4f} | {DATASHEET[point]:.4f} | "
          f"{round((r['q_trip_v'] - DATASHEET[point]) * 1e3, 1) + 0.0:.1f} |")

    p("\n## 2. Hold between conversions (case S1)\n")
    p(f"Q and OUT at the end of conversion 1's window ({T_END1 * 1e6:g} us) and at the start of conversion 2")
    p(f"({T_START2 * 1e6:g} us). Drift = value at {T_START2 * 1e6:g} us - value at {T_END1 * 1e6:g} us. Level 2 is the level VIN holds")
    p("during the hold: level 1 (no change), the DC trip of the point, or the other rail. Q at {:g} us is read".format(T_MOVED * 1e6))
    p("0.1 us after VIN's move.\n")
    p("| # | point | level 1 (V) | level 2 (V) | Q end 1 (V) | Q at {:g} us (V) | Q start 2 (V) | Q drift (V) | OUT end 1 (V) | OUT start 2 (V) | OUT drift (V) |".format(T_MOVED * 1e6))
    p("|---|---|---|---|---|---|---|---|---|---|---|")
    for i, ((point, dr, where), r) in enumerate(holds.items(), 1):
        p(f"| {i} | {label(point)} | {r['v1']:.3f} | {r['v2']:.4f} | {r['q_end1']:.4f} | {r['q_moved']:.4f} | {r['q_start2']:.4f} | "
          f"{r['q_start2'] - r['q_end1']:+.4f} | {r['out_end1']:.4f} | {r['out_start2']:.4f} | {r['out_start2'] - r['out_end1']:+.4f} |")
    worst_leak = max(abs(r["q_start2"] - r["q_end1"]) for (pt, dr, w), r in holds.items() if w == "same")
    kept = all((r["q_start2"] > pt[1] / 2) == (r["q_end1"] > pt[1] / 2) and
               (r["out_start2"] > pt[1] / 2) == (r["out_end1"] > pt[1] / 2) for (pt, dr, w), r in holds.items())
    p(f"\nLargest |Q drift| with VIN unchanged (leakage only): {worst_leak * 1e3:.1f} mV.")
    p("Q and OUT at the start of conversion 2 " + ("lie on the same side of VDD/2 as at the end of conversion 1 in every row."
      if kept else "cross VDD/2 during the hold in at least one row."))

    p("\n## 3. Clocked trip (case S2)\n")
    p(f"Clocked trip - DC trip, in LSB ({LSB * 1e3:g} mV), the middle of the final bracket "
      f"(+/- {1 / 2 ** STEPS:.4f} LSB). Least |d|: the least |d| of the bracket ends")
    p("for which both signs of d decide right in both directions, read from the brackets on the assumption that")
    p(f"the decision is monotonic in d. Rerun at {CEILING_CHECK * 1e9:g} ns: the final bracket's ends, rerun at the finer ceiling,")
    p("decide as before (yes) or not (no).\n")
    p("| # | point | DC trip (V) | Q falls: shift (LSB) | Q rises: shift (LSB) | falls - rises (LSB) | least \\|d\\| (LSB) | rerun at 1 ns |")
    p("|---|---|---|---|---|---|---|---|")
    least = {}
    for i, point in enumerate(POINTS_S2, 1):
        cells, ends, checks = [], [], []
        for dr in DIRECTIONS:
            c = chains[(point, dr)]
            if c["bracketed"]:
                cells.append(fmt(c["shift"]))
                ends.append(max(c["hi"], -c["lo"]))
                checks.append(c["check"])
            else:
                cells.append("outside -1 to +1")
                ends.append(float("inf"))
                checks.append(False)
        least[point] = max(ends)
        both = [chains[(point, dr)] for dr in DIRECTIONS]
        gap = f"{both[0]['shift'] - both[1]['shift']:.3f}" if all(c["bracketed"] for c in both) else "-"
        p(f"| {i} | {label(point)} | {trips[point]:.4f} | {cells[0]} | {cells[1]} | {gap} | "
          f"{least[point]:.4f} | {'yes' if all(checks) else 'no'} |")

    p("\nDecisions at d = +/- 0.25 LSB: Q and OUT at the end of conversion 2's window, and whether the")
    p("decision is right (OUT high for d > 0, low for d < 0).\n")
    p("| # | point | direction | d (LSB) | VIN (V) | Q end 2 (V) | OUT end 2 (V) | decision | right |")
    p("|---|---|---|---|---|---|---|---|---|")
    for i, ((point, dr, s), r) in enumerate(quarters.items(), 1):
        right = r["high"] == (s > 0)
        p(f"| {i} | {label(point)} | Q {'falls' if dr == 'fall' else 'rises'} | {r['d']:+.2f} | {r['v2']:.4f} | "
          f"{r['q_end2']:.4f} | {r['out_end2']:.4f} | {'high' if r['high'] else 'low'} | {'yes' if right else 'no'} |")
    wrong = sum(r["high"] != (s > 0) for (pt, dr, s), r in quarters.items())

    p("\n## 4. Time per conversion\n")
    secs = [r["seconds"] for r in coarse]
    ana = [r["analysis_s"] for r in coarse]
    per = PERIOD / T_STOP
    p(f"{len(coarse)} transients at the {CEILING * 1e9:g} ns ceiling, {JOBS} at a time, one ngspice thread each. One transient")
    p(f"simulates {T_STOP * 1e6:g} us, {T_STOP / PERIOD:.2f} sampling periods of one cell.\n")
    p("| # | figure | least | mean | greatest | unit |")
    p("|---|---|---|---|---|---|")
    p(f"| 1 | wall time of one run (start to exit of ngspice) | {min(secs):.2f} | {sum(secs) / len(secs):.2f} | {max(secs):.2f} | s |")
    p(f"| 2 | ngspice's analysis time of one run | {min(ana):.2f} | {sum(ana) / len(ana):.2f} | {max(ana):.2f} | s |")
    p(f"| 3 | wall time per conversion of 20 us, one cell | {min(secs) * per:.2f} | {sum(secs) / len(secs) * per:.2f} | "
      f"{max(secs) * per:.2f} | s |")
    if fine:
        fs = [r["seconds"] for r in fine]
        p(f"| 4 | wall time of one run at the {CEILING_CHECK * 1e9:g} ns ceiling ({len(fine)} runs) | {min(fs):.2f} | "
          f"{sum(fs) / len(fs):.2f} | {max(fs):.2f} | s |")
    dcs = [r["seconds"] for r in dc.values()]
    p(f"| 5 | wall time of one DC sweep | {min(dcs):.2f} | {sum(dcs) / len(dcs):.2f} | {max(dcs):.2f} | s |")

    summary(holds, chains, quarters, least, worst_leak, kept, wrong)


def summary(holds, chains, quarters, least, worst_leak, kept, wrong):
    p = print
    tt = ("tt", 3.3, 27)
    shifts = {k: c["shift"] for k, c in chains.items() if c["bracketed"]}
    worst_key = max(shifts, key=lambda k: abs(shifts[k]))
    moved = max(abs(r["q_start2"] - r["q_end1"]) for (pt, dr, w), r in holds.items() if w != "same")
    peak = max(abs(r["q_moved"] - r["q_end1"]) for (pt, dr, w), r in holds.items() if w != "same")
    moved_key = max(((pt, dr, w) for (pt, dr, w) in holds if w != "same"),
                    key=lambda k: abs(holds[k]["q_start2"] - holds[k]["q_end1"]))
    same_q = {}
    for (pt, dr, s), r in quarters.items():
        same_q.setdefault((pt, s), []).append(r["q_end2"])
    spread = max(max(v) - min(v) for v in same_q.values())
    worst_least = max(least.values())
    p("\n## 5. What the figures say for review cases S1 and S2\n")
    p("Cases S1 and S2 are those of the issue \"Cases from a second review of the plan\" (rows S1 and S2 of \"Design review table\").\n")
    p(f"1. S1's premise {'holds' if kept else 'does not hold'} for this cell at tt, 3.3 V, 27 C and at ff, 3.6 V, 85 C: after "
      f"{(T_START2 - T_END1 - EDGE) * 1e6:.2f} us with EVAL low,")
    p("   Q and OUT " + ("lie on the same side of VDD/2 as at the end of conversion 1 in all 12 rows of section 2."
                          if kept else "cross VDD/2 in a row of section 2."))
    p(f"   Leakage alone moves Q by {worst_leak * 1e3:.1f} mV at most. A move of VIN during the hold moves the floating Q")
    p(f"   past its rail, in the direction of VIN's move: by up to {peak:.3f} V 0.1 us after the move, and by up to")
    p(f"   {moved:.3f} V at the start of conversion 2 ({label(moved_key[0])}, VIN from "
      f"{holds[moved_key]['v1']:.1f} V to {holds[moved_key]['v2']:.1f} V).")
    p("   Conversion 2 " + ("therefore starts from conversion 1's decision; when VIN has moved, from beyond the rail." if kept
                           else "does not always start from conversion 1's decision."))
    lows = min(c["shift"] for c in chains.values() if c["bracketed"])
    highs = max(c["shift"] for c in chains.values() if c["bracketed"])
    towards = all(chains[(pt, "fall")]["shift"] > 0 > chains[(pt, "rise")]["shift"] for pt in least)
    p(f"2. {'Both shifts' if towards else 'Not every shift'} of section 3 point towards conversion 1's state: the clocked cell has a hysteresis of up to")
    p(f"   {max(chains[(pt, 'fall')]['shift'] - chains[(pt, 'rise')]['shift'] for pt in least):.3f} LSB. "
      f"A decision depends on the direction only for d between the two shifts of its point")
    p(f"   ({fmt(lows)} to {fmt(highs)} LSB over the 4 points). At d = +/- 0.25 LSB, Q at the end of conversion 2's window")
    p(f"   differs between the two directions by {spread * 1e3:.1f} mV at most. The direction that case S1 finds")
    p("   untested for T1..T7 and T9..T15 therefore changes a decision only within these shifts of a trip, on")
    p("   this netlist and at these points.")
    p(f"3. Case S2, for this cell: the clocked trip lies {abs(shifts[worst_key]):.3f} LSB at most from the DC trip over the "
      f"{len(least)} points of section 3")
    p(f"   ({label(worst_key[0])}, Q {'falling' if worst_key[1] == 'fall' else 'rising'}); at tt, 3.3 V, 27 C it lies "
      f"{fmt(chains[(tt, 'fall')]['shift'])} LSB with Q falling and {fmt(chains[(tt, 'rise')]['shift'])} LSB with Q rising.")
    p(f"   {len(quarters) - wrong} of the {len(quarters)} decisions at d = +/- 0.25 LSB are right. The least |d| that decides right"
      f" in both directions is {worst_least:.4f} LSB")
    p(f"   at the worst point. Rule 2 of the conversion bench (decisions at T[k] +/- 0.25 LSB) "
      + ("therefore passes this schematic cell at these points, with a margin of "
         f"{0.25 - worst_least:.3f} LSB." if worst_least < 0.25 and not wrong else "therefore fails this schematic cell."))
    p("   Case S2 is a statement on the plan's levels, not on the cell, and it stands: a code centre lies about")
    p("   0.5 LSB from a trip, where a comparator with a shift of 0.3 LSB decides right too.")

    p("\n## 6. What this study does not show\n")
    p("1. Schematic netlist only: no wiring capacitance (the extracted cmp_tap08 carried 24.1 fF of wiring in")
    p("   its last sign-off), no junction areas from layout. Settling in the window and")
    p("   the coupling of VIN's move into the floating Q depend on these capacitances; the figures of sections 2")
    p("   and 3 hold for the schematic. The DC trips of section 1 do not depend on capacitance.")
    p("2. No latch: q4's slice has a static latch on OUT that closes before the slice powers down (\"torsiz:")
    p("   architecture\", section 3). Here OUT drives nothing, Q drives only the sharpener, and the decision is")
    p("   read from OUT at the instant EVAL starts to fall. The latch's load, its own trip and an earlier closing")
    p("   instant each move the clocked trip; none is simulated.")
    p("3. EVAL and EVALB are ideal sources with 10 ns edges; the sequencer (piece 7) and its window at each")
    p("   point are not simulated. The window is 0.6 us at every point.")
    p("4. Conversion 1 starts from an operating point with EVAL high, not from a conversion before it.")
    p("5. VIN is an ideal source that moves once, in 0.1 us, at 1 us. A source impedance, and so the comparator's")
    p("   kickback into VIN, is not simulated.")
    p("6. Five PVT points of the 45 of \"torsiz: architecture\", section 2; sf and fs were not run; no mismatch")
    p("   (Monte Carlo) was run. The hold (section 2) was run at two points, the clocked trip at four.")
    p("7. The least |d| of section 3 assumes that the decision is monotonic in d. Only the bisection runs and the")
    p("   runs at +/- 0.25 LSB test it.")
    p("8. The transients use Gear integration and reltol 1e-4: with the trapezoidal rule or the default reltol")
    p("   of 1e-3, runs stopped on \"timestep too small\" at the footer node when EVAL rises. A nodeset of Q and")
    p("   OUT at conversion 1's state starts each operating point: without it, gmin stepping failed at ff,")
    p(f"   3.6 V, 85 C. The rerun of the final brackets at {CEILING_CHECK * 1e9:g} ns tests the step ceiling; neither the")
    p("   integration method nor the tolerance was changed in any other run. The DC sweeps use ngspice's defaults.")
    p("9. Time per conversion is of one cell; q4 has 15 slices, an encoder and a sequencer, and its bench was")
    p("   not run.")


KIT = None

if __name__ == "__main__":
    main()
