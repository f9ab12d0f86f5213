"""Where the array's ramp stops: the committed bench at the 9 corners of q4's short form, and ramps of one slice with
the kit's models, with the bench's capacitors and without impact ionization. Needs `make signoff-slices` first.

    PYTHONPATH=src build/venv/bin/python doc/studies/array_ramp.py > doc/studies/array-ramp.md
"""

import concurrent.futures
import datetime
import functools
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from torsiz import __version__, measure, render, sizes  # noqa: E402

RUNS = ROOT / "build" / "studies" / "array_ramp"
EXTRACTED = ROOT / "build" / "signoff" / "slices" / "netlists" / "array15.spice"
BENCH = ROOT / "designs" / "q4" / "benches" / "array15_transfer.sp"
TRIPS = ROOT / "designs" / "q4" / "benches" / "array15_trips.sp"
SPICE = ROOT / "designs" / "q4" / "spice"
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
JOBS = 6
# (process, VDD in V, temperature in C): the 9 corners of q4's short form
CORNERS = [("tt", 3.3, 27), ("tt", 3.0, -40), ("tt", 3.6, 85), ("ss", 3.0, 85), ("ss", 3.0, -40),
           ("ff", 3.6, -40), ("ff", 3.6, 85), ("sf", 3.0, -40), ("fs", 3.6, 85)]
FAMILY_POINTS = [("tt", 3.3, 27), ("ff", 3.6, 85), ("ss", 3.0, -40)]
FAMILY_RATES = (0.5, 1, 2)        # mV/us at 3.3 V
FAMILY_CEILINGS = (1, 2)          # us
PLAIN = "method=gear reltol=1e-3 itl1=500 itl4=200 rshunt=1e12"
EARLIER = PLAIN + " trtol=1e3 cshunt=1e-13"
COST = {"iterations": r"Total iterations\s*=\s*(\d+)", "timepoints": r"Transient timepoints\s*=\s*(\d+)",
        "analysis_s": r"Total analysis time \(seconds\)\s*=\s*([\d.]+)"}
SLICE = """* slice{k:02d} alone, VIN ramped across its trip
.lib {lib} mos_{process}
.temp {temp}
.include {spice}/slice{k:02d}_inv.spice
.include {spice}/latch.spice
.include {spice}/slice{k:02d}.spice
Vdd vdd 0 {vdd}
Ve eval 0 {vdd}
Veb evalb 0 0
Vl lat 0 {vdd}
Vlb latb 0 0
Vin vin 0 PWL(0 0 20u {v0:.6f} {t1:g}u {v1:.6f})
Xdut vin eval evalb lat latb q t vdd 0 slice{k:02d}
.nodeset v(q)={vdd} v(t)=0
.option {options}
{caps}
.control
tran {step:g}u {t1:g}u 0 {ceiling:g}u
rusage all
.endc
.end
"""


def ngspice(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text((KIT_MODELS / ".spiceinit").read_text() + "\nset num_threads=1\n")
    (folder / "run.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT_MODELS.parents[2]))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, env=env, timeout=1800)
    text = done.stdout + done.stderr
    (folder / "run.log").write_text(text)
    stop = re.search(r"Timestep too small; time = (\S+),", text)
    return (float(stop[1]) if stop else None), text


def array_run(point):
    process, vdd, temp = point
    deck = BENCH.read_text()
    deck = deck.replace(".lib cornerMOShv.lib mos_tt", f".lib cornerMOShv.lib mos_{process}\n.temp {temp}")
    deck = deck.replace(".param vdd=3.3", f".param vdd={vdd}").replace(".include ../spice/array15.spice", f".include {EXTRACTED}")
    # the extracted array is flat: xdut.x01.xq.nf1 of the schematic is xdut.x01_xq_nf1 there, as signoff maps it
    deck = re.sub(r"(?m)^(Cin\d+ xdut\.)(\S+)", lambda m: m[1] + m[2].replace(".", "_"), deck)
    trips = re.search(r"(?m)^wrdata trips\.dat .*$", TRIPS.read_text())[0]
    deck = re.sub(r"(?m)^(wrdata transfer\.dat .*)$", lambda m: f"rusage all\n{m[1]}\n{trips}", deck, count=1)
    folder = RUNS / "array" / f"{process}_{vdd}V_{temp}C"
    start = time.monotonic()
    stop, text = ngspice(folder, deck)
    cost = {key: float(m[1]) if (m := re.search(pattern, text)) else float("nan") for key, pattern in COST.items()}
    cost["wall_s"] = time.monotonic() - start
    figures = None
    if stop is None:
        figures = measure.transfer(folder / "transfer.dat", ROOT / "designs" / "q4" / "sizes.yaml")
    return stop, cost, figures


def ramp_x(t_s):
    """x = VIN / VDD of the committed ramp at time t_s, from its PWL."""
    words = re.search(r"(?m)^Vx x 0 PWL\((.*)\)$", BENCH.read_text())[1].split()
    times = [float(w[:-1]) * 1e-6 if w.endswith("u") else float(w) for w in words[::2]]
    return float(np.interp(t_s, times, [float(w) for w in words[1::2]]))


def family_run(args):
    lib, tag, options, with_caps, k, (process, vdd, temp), rate, ceiling = args
    v0, v1 = 1.0 * vdd / 3.3, 2.2 * vdd / 3.3
    t1 = 20 + (v1 - v0) * 1e3 / (rate * vdd / 3.3)
    caps = "\n".join(f"Cin{i} xdut.{node} 0 {value}" for i, (node, value) in enumerate(slice_caps(k), 1)) if with_caps else ""
    deck = SLICE.format(k=k, lib=lib, process=process, temp=temp, spice=SPICE, vdd=vdd, v0=v0, v1=v1, t1=t1,
                        options=options, caps=caps, step=ceiling / 4, ceiling=ceiling)
    stop, _ = ngspice(RUNS / "family" / tag / f"slice{k:02d}_{process}_{vdd}V_{temp}C_{rate}_{ceiling}", deck)
    return stop is not None


@functools.lru_cache(maxsize=None)
def slice_caps(k):
    """The array benches' capacitors below slice k, [(node, value)], as render writes them."""
    table = sizes.load(ROOT / "designs" / "q4" / "sizes.yaml")
    name, cell = next((n, c) for n, c in table["cells"].items() if c["kind"] == "slice" and c["tap"] == k)
    return tuple(render.ramp_caps(name, cell))


def no_impact_models():
    """A copy of the kit's hv MOS model files in build/ with swimpact = 0, includes made absolute."""
    models = RUNS / "models_swimpact0"
    source = KIT_MODELS / "models"
    models.mkdir(parents=True, exist_ok=True)
    for name in ("cornerMOShv.lib", "sg13g2_moshv_mod.lib", "sg13g2_moshv_parm.lib", "sg13g2_moshv_mismatch.lib",
                 "sg13g2_moshv_mod_mismatch.lib", "sg13g2_moshv_stat.lib", "sg13g2_svaricaphv_mod.lib",
                 "sg13g2_svaricaphv_mod_mismatch.lib"):
        text = (source / name).read_text()
        text = re.sub(r"(?m)^(\s*\.include\s+)(\S+\.lib)", lambda m: f"{m[1]}{models / m[2]}", text)
        if name == "sg13g2_moshv_parm.lib":
            text, count = re.subn(r"\bswimpact(\s*)=\s*1\.0", r"swimpact\1= 0.0", text)
            assert count == 4, count
        (models / name).write_text(text)
    return models / "cornerMOShv.lib"


def main():
    if not EXTRACTED.is_file():
        sys.exit(f"array_ramp.py: {EXTRACTED} is missing; run make signoff-slices first")
    if RUNS.exists():
        shutil.rmtree(RUNS)
    started = time.monotonic()
    commit = subprocess.run(["git", "log", "-1", "--format=%s"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    committed = re.search(r"(?m)^\.option (.*)$", BENCH.read_text())[1]
    kit_lib = str(KIT_MODELS / "models" / "cornerMOShv.lib")
    sets = [("kit", kit_lib, PLAIN, False), ("kit, earlier bench options", kit_lib, EARLIER, False),
            ("kit, bench options and capacitors", kit_lib, committed, True),
            ("swimpact = 0", str(no_impact_models()), PLAIN, False)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        arrays = dict(zip(CORNERS, pool.map(array_run, CORNERS)))
        family = {}
        for tag, lib, options, with_caps in sets:
            args = [(lib, re.sub(r"\W+", "_", tag), options, with_caps, k, point, rate, ceiling) for k in range(1, 16)
                    for point in FAMILY_POINTS for rate in FAMILY_RATES for ceiling in FAMILY_CEILINGS]
            family[tag] = (options, with_caps, list(pool.map(family_run, args)))
    wall = time.monotonic() - started
    p = print
    p("# Where the array's ramp stops\n")
    p(f"Generated by doc/studies/array_ramp.py (torsiz {__version__}, run of {datetime.date.today().isoformat()} on the "
      f"tree of the commit \"{commit}\", {len(arrays) + sum(len(v[2]) for v in family.values())} "
      f"ngspice runs, {JOBS} at a time, {wall:.0f} s); do not edit.\n")
    p("    PYTHONPATH=src build/venv/bin/python doc/studies/array_ramp.py > doc/studies/array-ramp.md\n")
    p("## The committed transfer bench at the 9 corners\n")
    caps = len(re.findall(r"(?m)^Cin\d+ ", BENCH.read_text()))
    p(f"designs/q4/benches/array15_transfer.sp with the trips bench's data line, on array15 as signoff extracted it")
    p(f"(build/signoff/slices/netlists/array15.spice), one ngspice thread. Options: `{committed}`, and the bench's")
    p(f"{caps} capacitors on the inner nodes of the slices (values in the next section).\n")
    p("| corner | result | Newton iterations | timepoints | analysis (s) | missing codes | DNL peak (LSB) |")
    p("|---|---|---|---|---|---|---|")
    for (process, vdd, temp), (stop, cost, figures) in arrays.items():
        result = "complete" if stop is None else f"stopped at {stop * 1e6:.1f} us (x = {ramp_x(stop):.4f})"
        tail = (f"{figures['missing_codes']:.0f} | {figures['dnl_peak_lsb']:.3f}" if figures else "- | -")
        p(f"| {process}, {vdd:.1f} V, {temp} C | {result} | {cost['iterations']:.0f} | {cost['timepoints']:.0f} | "
          f"{cost['analysis_s']:.1f} | {tail} |")
    complete = sum(stop is None for stop, _, _ in arrays.values())
    p(f"\n{complete} of {len(arrays)} runs reach the end of the ramp.\n")
    p("## One slice alone\n")
    inner = render.ARRAY_RAMP["inner_cap"]
    p(f"Each of the 15 schematic slices alone, VIN ramped from 1.0 V to 2.2 V (scaled with VDD) at "
      f"{', '.join(map(str, FAMILY_RATES))} mV/us with step ceilings of {' and '.join(map(str, FAMILY_CEILINGS))} us, "
      f"at {', '.join(f'{a}, {b:.1f} V, {c} C' for a, b, c in FAMILY_POINTS)}: "
      f"{len(next(iter(family.values()))[2])} ramps a row. The capacitors are the array benches' own: {inner['xq'][:-1]} pF on "
      f"each inner stack node of the quantization inverter, {inner['xs'][:-1]} pF on each of the sharpener, {inner['latch'][:-1]} pF "
      "on the sharpener's output and on the latch's two inner nodes. The last row reads a copy of the kit's hv MOS model "
      "files in build/ with the PSP switch swimpact set to 0 in all four model cards, and nothing else changed; it is a "
      "diagnosis, never used in a bench.\n")
    p("| models | options | capacitors | ramps stopped |")
    p("|---|---|---|---|")
    for tag, (options, with_caps, stopped) in family.items():
        p(f"| {tag} | `{options}` | {'yes' if with_caps else 'no'} | {sum(stopped)} of {len(stopped)} |")
    p("\n## Why a run stops\n")
    p("Read in ngspice's source (its transient loop and its loader of compiled Verilog-A devices): when a time step")
    p("does not converge, ngspice cuts the step by 8 and starts Newton again from the last iterate of the failed")
    p("attempt. Its built-in MOS models then predict their voltages from the accepted states; a compiled device such as")
    p("the kit's PSP model reads the node voltages as they are. PSP has no voltage limiting, so a node that the failed")
    p("attempt threw far off stays there, and every shorter step fails too, down to \"timestep too small\". A")
    p("capacitor on a node holds it near its last accepted voltage while the step is short, which is why the")
    p("capacitors on the slices' high-impedance inner nodes let the runs through. The capacitors add to each")
    p("crossing's lag (study \"Lag of the array's ramp\"); a DC point does not see them.\n")
    p("## What this does not show\n")
    p("Why impact ionization makes the first attempt fail was not traced inside the model. Mismatch samples were")
    p("not run here; signoff/array.toml runs 40 of them.")


if __name__ == "__main__":
    main()
