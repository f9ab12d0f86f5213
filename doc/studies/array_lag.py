"""Lag of the array's quasi-static ramp against a fine DC sweep of each slice alone, schematic netlists.

    PYTHONPATH=src build/venv/bin/python doc/studies/array_lag.py > doc/studies/array-lag.md
"""

import concurrent.futures
import datetime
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
RUNS = ROOT / "build" / "studies" / "array_lag"
JOBS = 3                      # ngspice runs at a time
LSB = measure.LSB_V
LIMIT_LSB = 0.02              # ramp and DC agree within this for every slice
WINDOW = 0.04                 # V, the DC sweep runs this far either side of the ramp's T[k]
DC_STEP = 4e-5                # V
# (process, VDD in V, temperature in C): the typical point and the slowest corner of q4's short form
POINTS = [("tt", 3.3, 27), ("ss", 3.0, -40)]
SLICES = range(1, measure.ARRAY + 1)
COST = {"iterations": r"Total iterations\s*=\s*(\d+)", "timepoints": r"Transient timepoints\s*=\s*(\d+)",
        "accepted": r"Accepted timepoints\s*=\s*(\d+)", "analysis_s": r"Total analysis time \(seconds\)\s*=\s*([\d.]+)"}

DC = """* DC sweep of {cell} alone about its ramp trip, {label}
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


def at_point(decks, point, spice):
    """The rendered trips bench at a point, as signoff would run it (its models, temperature and supply), writing the
    transfer bench's data too: both benches run the same simulation, so one run serves both."""
    process, vdd, temp = point
    deck = decks["trips"].replace(".lib cornerMOShv.lib mos_tt", f".lib cornerMOShv.lib {KIT.section(process)}\n.temp {temp}")
    deck = deck.replace(".param vdd=3.3", f".param vdd={vdd}")
    deck = deck.replace(".include ../spice/array15.spice", f".include {spice}")
    transfer = re.search(r"(?m)^wrdata transfer\.dat .*$", decks["transfer"])[0]
    return re.sub(r"(?m)^(wrdata trips\.dat .*)$", lambda m: f"rusage all\n{m[1]}\n{transfer}", deck, count=1)


def ramp(point, decks, spice):
    folder = RUNS / name(point) / "ramp"
    start = time.monotonic()
    _, text = ngspice.run(at_point(decks, point, spice), folder, KIT)
    cost = {key: float(re.search(pattern, text)[1]) for key, pattern in COST.items()}
    cost["wall_s"] = time.monotonic() - start
    figures = measure.transfer(folder / "transfer.dat")
    t_trips = [figures[f"t{k}_v"] for k in SLICES]
    return t_trips, measure.q_trips(folder / "trips.dat", point[1]), figures, cost


def dc_window(point, k, center, spice):
    process, vdd, temp = point
    folder = RUNS / name(point) / f"dc_slice{k:02d}"
    deck = DC.format(cell=f"slice{k:02d}", label=label(point), section=KIT.section(process), temp=temp, spice=spice,
                     vdd=vdd, start=center - WINDOW, stop=center + WINDOW, step=DC_STEP)
    ngspice.run(deck, folder, KIT)
    d = measure.read_wrdata(folder / "window.dat", ["v(vin)", "v(q)", "v(t)"])
    t_trip = measure.crossing(d["v(vin)"], d["v(t)"], vdd / 2)[0]
    q_trip = measure.crossing(d["v(vin)"], d["v(q)"] - d["v(vin)"])[0]
    return t_trip, q_trip


def main():
    global KIT
    KIT = kits.load("ihp-sg13g2")
    if RUNS.exists():
        shutil.rmtree(RUNS)
    started = time.monotonic()
    commit = subprocess.run(["git", "log", "-1", "--format=%h %s"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    version = next((w for w in version.split() if w.startswith("ngspice-")), "ngspice")

    texts = render.files(sz.load(SIZES), SIZES)
    spice = RUNS / "spice" / "array15.spice"
    sz.write_atomic(spice, texts["spice/array15.spice"])
    decks = {bench: texts[f"benches/array15_{bench}.sp"] for bench in ("transfer", "trips")}

    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        ramps = {p: pool.submit(ramp, p, decks, spice) for p in POINTS}
        ramps = {key: future.result() for key, future in ramps.items()}
        windows = {(p, k): pool.submit(dc_window, p, k, ramps[p][0][k - 1], spice)
                   for p in POINTS for k in SLICES}
        windows = {key: future.result() for key, future in windows.items()}
    wall = time.monotonic() - started

    lag = {(p, k): ((ramps[p][0][k - 1] - windows[(p, k)][0]) * 1e3,
                    (ramps[p][1][k - 1] - windows[(p, k)][1]) * 1e3) for p in POINTS for k in SLICES}
    worst = max(abs(v) for pair in lag.values() for v in pair)
    limit_mv = LIMIT_LSB * LSB * 1e3
    ramp_of = render.ARRAY_RAMP
    today = datetime.date.today().isoformat()
    p = print

    p("# Lag of the array's ramp\n")
    p(f"Generated by doc/studies/array_lag.py (torsiz {__version__}, {version}, run of {today} on the tree of the commit "
      f"\"{commit.split(' ', 1)[1]}\", {len(ramps) + len(windows)} ngspice "
      f"runs, {JOBS} at a time, {wall:.0f} s); do not edit.\n")
    p("    PYTHONPATH=src build/venv/bin/python doc/studies/array_lag.py > doc/studies/array-lag.md\n")
    p("The transfer and trips benches of array15 read each slice's trips from a rising ramp of VIN rather than a DC")
    p("sweep, so each crossing comes a little late. This page holds that lag against a DC sweep of every slice alone,")
    p(f"on the schematic netlists that `torsiz render` writes from designs/q4/sizes.yaml. The ramp is slow enough when")
    p(f"the two agree within {LIMIT_LSB} LSB ({limit_mv:.2f} mV) for every slice, for T (T_k crosses VDD/2) and for Q")
    p("(Q_k crosses VIN).\n")
    p("## What was run\n")
    p("The ramp is the rendered benches/array15_trips.sp with the point's models, temperature and supply in place of")
    p("its own, the schematic array15.spice included, ngspice's `rusage all`, and the data line of")
    p("benches/array15_transfer.sp after its own: the two benches run the same simulation, so one run gives T and Q.")
    p(f"VIN = VDD * x rises to x = {ramp_of['x_low']} in "
      f"{ramp_of['lead_us']} us, then at {ramp_of['rate_mv_us']} mV/us")
    p(f"(at 3.3 V; the rate scales with VDD) to x = {ramp_of['x_high']}, then to VDD in {ramp_of['lead_us']} us, with a step "
      f"ceiling of {ramp_of['ceiling_us']} us and the options `{re.search(r'(?m)^[.]option (.*)$', decks['trips'])[1]}`;")
    caps = ramp_of["inner_cap"]
    p(f"its bench capacitors are {caps['xq'][:-1]} pF on each inner stack node of the quantization inverters, "
      f"{caps['xs'][:-1]} pF on each of the sharpeners and {caps['latch'][:-1]} pF on each sharpener output and latch node.")
    p(f"The reference is a DC sweep of the slice alone from {WINDOW * 1e3:g} mV below to {WINDOW * 1e3:g} mV above the "
      f"ramp's T[k], in steps of {DC_STEP * 1e6:g} uV,")
    p("with EVAL and LAT high and nothing else on VIN, read the same way (crossings interpolated between points).\n")
    p("## Ramp minus DC\n")
    p("| slice | " + " | ".join(f"T, {label(pt)} (mV) | Q, {label(pt)} (mV)" for pt in POINTS) + " |")
    p("|---|" + "---|" * (2 * len(POINTS)))
    for k in SLICES:
        p(f"| {k:02d} | " + " | ".join(f"{lag[(pt, k)][0]:+.3f} | {lag[(pt, k)][1]:+.3f}" for pt in POINTS) + " |")
    for pt in POINTS:
        t_worst = max(SLICES, key=lambda k: abs(lag[(pt, k)][0]))
        q_worst = max(SLICES, key=lambda k: abs(lag[(pt, k)][1]))
        p(f"\nAt {label(pt)} the largest difference of T is {lag[(pt, t_worst)][0]:+.3f} mV "
          f"({abs(lag[(pt, t_worst)][0]) / (LSB * 1e3):.4f} LSB, slice{t_worst:02d}) and of Q "
          f"{lag[(pt, q_worst)][1]:+.3f} mV ({abs(lag[(pt, q_worst)][1]) / (LSB * 1e3):.4f} LSB, slice{q_worst:02d}).", end="")
    if worst <= limit_mv:
        p(f"\nEvery difference lies within {limit_mv:.2f} mV: the largest is {worst:.3f} mV ({worst / (LSB * 1e3):.4f} LSB).\n")
    else:
        p(f"\nThe largest difference, {worst:.3f} mV ({worst / (LSB * 1e3):.4f} LSB), lies outside {limit_mv:.2f} mV: the ramp "
          "is too fast for the lag check.\n")

    p("## Cost of one ramp\n")
    p("ngspice alone, one thread, schematic array15 (15 slices, 572 devices). Timepoints are every step tried;")
    p("accepted ones are the rows of the data file. A run that stops on \"timestep too small\" has no lag figure.\n")
    p("| point | Newton iterations | timepoints | accepted | analysis (s) | wall (s) |")
    p("|---|---|---|---|---|---|")
    for pt, (_, _, _, cost) in ramps.items():
        p(f"| {label(pt)} | {cost['iterations']:.0f} | {cost['timepoints']:.0f} | {cost['accepted']:.0f} | "
          f"{cost['analysis_s']:.1f} | {cost['wall_s']:.1f} |")
    p("")
    for pt in POINTS:
        f = ramps[pt][2]
        p(f"The transfer post at {label(pt)} gives missing_codes {f['missing_codes']:.0f}, reversals {f['reversals']:.0f}, "
          f"dnl_peak_lsb {f['dnl_peak_lsb']:.4f}, offset_lsb {f['offset_lsb']:+.4f} and gain_error_lsb {f['gain_error_lsb']:+.4f}.")
    p("\n## What this does not show\n")
    p("The netlists are the schematic ones, without wiring capacitance, which adds lag. Two points of the 45 were run,")
    p("the typical one and the slowest of q4's short form; no mismatch. The lag is read on a rising ramp only.")


if __name__ == "__main__":
    main()
