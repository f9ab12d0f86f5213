"""Lag of the array's ramp against a fine DC sweep of each slice alone, both as signoff extracted them.
Needs `signoff run signoff/slices.toml --only pex` first.

    PYTHONPATH=src build/venv/bin/python doc/studies/array_lag.py > doc/studies/array-lag.md
"""

import concurrent.futures
import datetime
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from torsiz import __version__, kit as kits, measure, ngspice, render, sizes as sz  # noqa: E402

SIZES = ROOT / "designs" / "q4" / "sizes.yaml"
BENCHES = ROOT / "designs" / "q4" / "benches"
ARRAY = ROOT / "build" / "signoff" / "slices" / "netlists" / "array15.spice"
SLICES = ROOT / "build" / "signoff" / "slices" / "netlists"
RUNS = ROOT / "build" / "studies" / "array_lag"
JOBS = int(os.environ.get("LAG_JOBS", "3"))
LIMIT_LSB = 0.02
MAX_TIMEPOINTS = 1500
WINDOW = 0.04                 # V either side of the ramp's trip
DC_STEP = 4e-5                # V
# (process, VDD in V, temperature in C): typical, the slowest corner of the short form, and fs 3.6 V 85 C, where
# slice 15 lagged most in the runs that chose the rate
POINTS = [("tt", 3.3, 27), ("ss", 3.0, -40), ("fs", 3.6, 85)]
# The slower ramp that the lag check was first tried with. It meets the check but stops in some mismatch
# samples ("Budget", section "The array of slices"), so it is run here only for its lag.
REFERENCE = {"rate_mv_us": 0.02, "ceiling_us": 50}
COST = {"iterations": r"Total iterations\s*=\s*(\d+)", "timepoints": r"Transient timepoints\s*=\s*(\d+)",
        "accepted": r"Accepted timepoints\s*=\s*(\d+)", "analysis_s": r"Total analysis time \(seconds\)\s*=\s*([\d.]+)"}

DC = """* DC sweep of the extracted {cell} alone about its ramp trip, {label}
.lib cornerMOShv.lib {section}
.temp {temp}
.include {spice}
Vdd vdd 0 {vdd}
Ve eval 0 {vdd}
Veb evalb 0 0
Vl lat 0 {vdd}
Vlb latb 0 0
Vin vin 0 {start:.6f}
Xdut vin eval evalb lat latb q t vdd 0 {cell}
.nodeset v(q)={vdd} v(t)=0
.option itl1=500
.control
dc Vin {start:.6f} {stop:.6f} {step:g}
set wr_singlescale
set wr_vecnames
wrdata window.dat v(vin) v(q) v(t)
.endc
.end
"""


def name(point):
    process, vdd, temp = point
    return f"{process}_{vdd:.1f}V_{temp}C"


def label(point):
    process, vdd, temp = point
    return f"{process}, {vdd:.1f} V, {temp} C"


def reference_decks():
    """{bench: deck} of the array's ramp benches rendered at the reference rate and ceiling."""
    committed = render.ARRAY_RAMP
    render.ARRAY_RAMP = dict(committed, **REFERENCE)
    try:
        texts = render.files(sz.load(SIZES), SIZES)
    finally:
        render.ARRAY_RAMP = committed
    return {bench: texts[f"benches/array15_{bench}.sp"] for bench in ("transfer", "trips")}


def at_point(point, decks):
    """The trips bench at a point as signoff runs it (models, temperature, supply, extracted netlist), with the
    transfer bench's data line: the two benches run the same simulation, so one run gives T and Q."""
    process, vdd, temp = point
    deck = decks["trips"]
    deck = deck.replace(".lib cornerMOShv.lib mos_tt", f".lib cornerMOShv.lib {KIT.section(process)}\n.temp {temp}")
    deck = deck.replace(".param vdd=3.3", f".param vdd={vdd}").replace(".include ../spice/array15.spice", f".include {ARRAY}")
    # the extracted array is flat: xdut.x01.xq.nf1 of the schematic is xdut.x01_xq_nf1 there, as signoff maps it
    deck = re.sub(r"(?m)^(Cin\d+ xdut\.)(\S+)", lambda m: m[1] + m[2].replace(".", "_"), deck)
    transfer = re.search(r"(?m)^wrdata transfer\.dat .*$", decks["transfer"])[0]
    return re.sub(r"(?m)^(wrdata trips\.dat .*)$", lambda m: f"rusage all\n{m[1]}\n{transfer}", deck, count=1)


def ramp(point, decks, tag):
    folder = RUNS / name(point) / tag
    start = time.monotonic()
    _, text = ngspice.run(at_point(point, decks), folder, KIT)
    cost = {key: float(re.search(pattern, text)[1]) for key, pattern in COST.items()}
    cost["wall_s"] = time.monotonic() - start
    figures = measure.transfer(folder / "transfer.dat", SIZES)
    t_trips = [figures[f"t{k}_v"] for k in TAPS]
    return t_trips, measure.q_trips(folder / "trips.dat", point[1], len(TAPS)), figures, cost


def dc_window(point, k, center):
    process, vdd, temp = point
    folder = RUNS / name(point) / f"dc_slice{k:02d}"
    deck = DC.format(cell=f"slice{k:02d}", label=label(point), section=KIT.section(process), temp=temp,
                     spice=SLICES / f"slice{k:02d}.spice", vdd=vdd, start=center - WINDOW, stop=center + WINDOW, step=DC_STEP)
    ngspice.run(deck, folder, KIT)
    d = measure.read_wrdata(folder / "window.dat", ["v(vin)", "v(q)", "v(t)"])
    t_trip = measure.crossing(d["v(vin)"], d["v(t)"], vdd / 2)[0]
    q_trip = measure.crossing(d["v(vin)"], d["v(q)"] - d["v(vin)"])[0]
    return t_trip, q_trip


def main():
    global KIT, TAPS
    for netlist in (ARRAY, SLICES / "slice01.spice"):
        if not netlist.is_file():
            sys.exit(f"array_lag.py: {netlist} is missing; run the extraction of signoff/slices.toml first")
    KIT = kits.load("ihp-sg13g2")
    flash = sz.load(SIZES)["flash"]
    lsb = (flash["fs_v"][1] - flash["fs_v"][0]) / 2 ** flash["bits"]
    TAPS = range(1, 2 ** flash["bits"])
    if RUNS.exists():
        shutil.rmtree(RUNS)
    started = time.monotonic()
    commit = subprocess.run(["git", "log", "-1", "--format=%s"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    version = next((w for w in version.split() if w.startswith("ngspice-")), "ngspice")

    committed = {bench: (BENCHES / f"array15_{bench}.sp").read_text() for bench in ("transfer", "trips")}
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        ramps = {p: pool.submit(ramp, p, committed, "ramp") for p in POINTS}
        others = {p: pool.submit(ramp, p, reference_decks(), "reference") for p in POINTS}
        ramps = {key: future.result() for key, future in ramps.items()}
        windows = {(p, k): pool.submit(dc_window, p, k, ramps[p][0][k - 1]) for p in POINTS for k in TAPS}
        others = {key: future.result() for key, future in others.items()}
        windows = {key: future.result() for key, future in windows.items()}
    wall = time.monotonic() - started

    def lags(runs):
        return {(p, k): ((runs[p][0][k - 1] - windows[(p, k)][0]) * 1e3,
                         (runs[p][1][k - 1] - windows[(p, k)][1]) * 1e3) for p in POINTS for k in TAPS}

    lag, other_lag = lags(ramps), lags(others)
    worst = max(abs(v) for pair in lag.values() for v in pair)
    limit_mv = LIMIT_LSB * lsb * 1e3
    most_points = max(cost["timepoints"] for *_, cost in ramps.values())
    ramp_of = render.ARRAY_RAMP
    caps = ramp_of["inner_cap"]
    options = re.search(r"(?m)^[.]option (.*)$", (BENCHES / "array15_trips.sp").read_text())[1]
    tree = f"the tree of the commit \"{commit}\"" + (" with uncommitted changes" if dirty else "")
    p = print

    p("# Lag of the array's ramp\n")
    p(f"Generated by doc/studies/array_lag.py (torsiz {__version__}, {version}, run of {datetime.date.today().isoformat()} "
      f"on {tree}, {len(ramps) + len(others) + len(windows)} ngspice runs, {JOBS} at a time, {wall:.0f} s); do not edit.\n")
    p("    PYTHONPATH=src build/venv/bin/python doc/studies/array_lag.py > doc/studies/array-lag.md\n")
    p("The transfer and trips benches of array15 read each slice's trips from a rising ramp of VIN rather than a DC")
    p("sweep, because a DC sweep of the whole array stalls at every transition. The ramp's crossings come a little")
    p("late, mostly because of the bench capacitors on the slices' inner nodes (study \"Where the array's ramp")
    p("stops\"). This page holds that lag against a DC sweep of every slice alone. The ramp is slow enough when")
    p(f"the two agree within {LIMIT_LSB} LSB ({limit_mv:.2f} mV) for every slice, for T (T_k crosses VDD/2, what the")
    p("transfer bench reads) and for Q (Q_k crosses VIN, what the trips bench reads), and a run stays within")
    p(f"{MAX_TIMEPOINTS:,} timepoints.\n")
    p("## What was run\n")
    p("The ramp is the committed designs/q4/benches/array15_trips.sp with the point's models, temperature and supply")
    p("in place of its own, array15 as signoff extracted it (build/signoff/slices/netlists/array15.spice), ngspice's")
    p("`rusage all`, and the data line of array15_transfer.sp after its own. The two benches run the same simulation,")
    p(f"so one run gives T and Q. VIN = VDD * x rises to x = {ramp_of['x_low']} in {ramp_of['lead_us']} us, then at "
      f"{ramp_of['rate_mv_us']} mV/us (at 3.3 V, scaled with VDD) to x = {ramp_of['x_high']},")
    p(f"then to VDD in {ramp_of['lead_us']} us, with a step ceiling of {ramp_of['ceiling_us']} us and the options "
      f"`{options}`.")
    p(f"Its bench capacitors are {caps['xq'][:-1]} pF on each inner stack node of the quantization inverters and of the "
      f"sharpeners, and {caps['latch'][:-1]} pF on each sharpener output and latch node.")
    p(f"The reference is a DC sweep of the extracted slice alone (build/signoff/slices/netlists) from {WINDOW * 1e3:g} mV "
      f"below to {WINDOW * 1e3:g} mV above the ramp's T[k], in steps of {DC_STEP * 1e6:g} uV,")
    p("with EVAL and LAT high and no bench capacitor, read the same way (crossings interpolated between points).\n")
    p("## Committed ramp minus DC (mV)\n")
    p("| slice | " + " | ".join(f"T, {label(pt)} | Q, {label(pt)}" for pt in POINTS) + " |")
    p("|---|" + "---|" * (2 * len(POINTS)))
    for k in TAPS:
        p(f"| {k:02d} | " + " | ".join(f"{lag[(pt, k)][0]:+.3f} | {lag[(pt, k)][1]:+.3f}" for pt in POINTS) + " |")
    p("")
    for pt in POINTS:
        t_worst = max(TAPS, key=lambda k: abs(lag[(pt, k)][0]))
        q_worst = max(TAPS, key=lambda k: abs(lag[(pt, k)][1]))
        p(f"At {label(pt)} the largest difference of T is {lag[(pt, t_worst)][0]:+.3f} mV "
          f"({abs(lag[(pt, t_worst)][0]) / (lsb * 1e3):.4f} LSB, slice{t_worst:02d}) and of Q "
          f"{lag[(pt, q_worst)][1]:+.3f} mV ({abs(lag[(pt, q_worst)][1]) / (lsb * 1e3):.4f} LSB, slice{q_worst:02d}).")
    verdict = "meets" if worst <= limit_mv and most_points <= MAX_TIMEPOINTS else "misses"
    p(f"\nThe largest difference is {worst:.3f} mV ({worst / (lsb * 1e3):.4f} LSB) against {limit_mv:.2f} mV, and the "
      f"longest run took {most_points:,.0f} timepoints against {MAX_TIMEPOINTS:,}: the ramp {verdict} the lag check.\n")

    p(f"## The slower ramp ({REFERENCE['rate_mv_us']:g} mV/us, {REFERENCE['ceiling_us']:g} us ceiling)\n")
    other_worst = max(abs(v) for pair in other_lag.values() for v in pair)
    p("The same benches rendered at the rate and ceiling that the lag check was first tried with, against the same")
    p(f"DC sweeps. Its largest difference at these points is {other_worst:.3f} mV against {limit_mv:.2f} mV, but it stops on")
    p("\"timestep too small\" in some of the array configuration's mismatch samples (\"Budget\", section \"The array of")
    p("slices\"), so the benches do not use it.\n")
    p("| point | largest T - DC (mV) | largest Q - DC (mV) | timepoints |")
    p("|---|---|---|---|")
    for pt in POINTS:
        t_worst = max(abs(other_lag[(pt, k)][0]) for k in TAPS)
        q_worst = max(abs(other_lag[(pt, k)][1]) for k in TAPS)
        p(f"| {label(pt)} | {t_worst:.3f} | {q_worst:.3f} | {others[pt][3]['timepoints']:.0f} |")
    p("")
    p("## Cost of one ramp\n")
    p("ngspice alone, one thread, extracted array15 (572 devices). Timepoints are every step tried; accepted ones")
    p(f"are the rows of the data file. The runs shared the machine, {JOBS} at a time, so the seconds are an upper bound.\n")
    p("| point | Newton iterations | timepoints | accepted | analysis (s) | wall (s) |")
    p("|---|---|---|---|---|---|")
    for pt, (*_, cost) in ramps.items():
        p(f"| {label(pt)}, committed | {cost['iterations']:.0f} | {cost['timepoints']:.0f} | {cost['accepted']:.0f} | "
          f"{cost['analysis_s']:.1f} | {cost['wall_s']:.1f} |")
    for pt, (*_, cost) in others.items():
        p(f"| {label(pt)}, slower ramp | {cost['iterations']:.0f} | {cost['timepoints']:.0f} | {cost['accepted']:.0f} | "
          f"{cost['analysis_s']:.1f} | {cost['wall_s']:.1f} |")
    p("")
    for pt in POINTS:
        f = ramps[pt][2]
        p(f"The transfer post on the committed ramp at {label(pt)} gives missing_codes {f['missing_codes']:.0f}, reversals {f['reversals']:.0f}, "
          f"dnl_peak_lsb {f['dnl_peak_lsb']:.4f}, offset_lsb {f['offset_lsb']:+.4f} and gain_error_lsb {f['gain_error_lsb']:+.4f}.")
    p("\n## What this does not show\n")
    p("Three points of the 45 were run, without mismatch. The lag is read on a rising ramp only, the one the benches")
    p("use. The DC reference is the extracted slice alone, so it leaves out any coupling between neighbouring slices")
    p("in the array.")


if __name__ == "__main__":
    main()
