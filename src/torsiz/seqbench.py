"""Posts of the sequencer's benches (python3 -m torsiz.seqbench timing SIZES | decide [FILE])."""

import math
import sys
from pathlib import Path

import numpy as np

from . import sizes as sz
from .errors import InputError, MeasureError
from .measure import _Usage, _crossings, _signoff_file, _signoff_point, at_index, read_wrdata

TIMING_VECTORS = ["v(clk)", "v(te)", "v(eval)", "v(evalb)", "v(lat)", "v(latb)", "v(pg)", "v(pb)", "v(vdd)", "i(vdd)"]
PULSED = ("eval", "lat", "pg", "pb")
# Where the prediction holds: the point the delay cells were sized at
PREDICTION_POINT = ("tt", 3.3, 27.0)


def edges(time, y, level, rising):
    """Times at which y crosses level in one direction."""
    return [at_index(time, row) for row, up in _crossings(y, level) if up == rising]


def _supply(d, path):
    vdd = float(d["v(vdd)"][-1])
    if not vdd > 0:
        raise MeasureError(f"{path}: VDD ends at {vdd:g} V, not a supply")
    return vdd


def _first_after(times, start, stop=math.inf):
    later = [t for t in times if start <= t < stop]
    return later[0] if later else None


def _closed(time, lat, latb, vdd, fall):
    """When the latch's input gate is off after LAT starts falling at `fall`: LAT under 10 % and LATB over 90 %."""
    low = _first_after(edges(time, lat, 0.1 * vdd, False), fall)
    high = _first_after(edges(time, latb, 0.9 * vdd, True), fall)
    if low is None or high is None:
        raise MeasureError(f"LAT or LATB does not finish its edge after {fall * 1e6:.3f} us")
    return max(low, high)


def timing_figures(d, path="timing"):
    """Start-up, window and clock figures of the timing bench's waveforms."""
    time = d["time"]
    vdd = _supply(d, path)
    level = 0.5 * vdd
    clk = edges(time, d["v(clk)"], level, True)
    te = edges(time, d["v(te)"], level, True)
    if not clk:
        raise MeasureError(f"{path}: CLK never rises")
    if len(te) != 1:
        raise MeasureError(f"{path}: TE rises {len(te)} times, and the bench raises it once")
    # a conversion runs from its CLK edge to the next one or to TE rising
    periods = [(start, min(stop, te[0])) for start, stop in zip(clk, clk[1:] + [math.inf]) if start < te[0]]
    whole = [(start, stop) for start, stop in zip(clk, clk[1:]) if stop <= te[0]]
    if len(periods) < 2 or not whole:
        raise MeasureError(f"{path}: {len(periods)} CLK edges and {len(whole)} whole periods before TE rises; the "
                           "figures need two edges and a whole period")

    rises = {name: edges(time, d[f"v({name})"], level, True) for name in PULSED}
    falls = {name: edges(time, d[f"v({name})"], level, False) for name in PULSED}
    figures = {"startup_glitches": float(sum(1 for name in PULSED for t in rises[name] if t < clk[0]))}

    errors, widths, gaps, closes, to_pg, pg_to_pb, clk_to_pg, clk_to_pb = 0, [], [], [], [], [], [], []
    for start, stop in periods:
        counts = {name: sum(1 for t in rises[name] if start <= t < stop) for name in PULSED}
        errors += sum(1 for count in counts.values() if count != 1)
        if any(count != 1 for count in counts.values()):
            continue
        eval_rise, eval_fall = _first_after(rises["eval"], start), _first_after(falls["eval"], start)
        lat_fall = _first_after(falls["lat"], start)
        pg, pb = _first_after(rises["pg"], start), _first_after(rises["pb"], start)
        if eval_fall is None or lat_fall is None or eval_fall > stop or lat_fall > stop:
            errors += 1
            continue
        widths.append(eval_fall - eval_rise)
        gaps.append(eval_fall - lat_fall)
        lat_start = _first_after(edges(time, d["v(lat)"], 0.9 * vdd, False), start, stop)
        eval_start = _first_after(edges(time, d["v(eval)"], 0.9 * vdd, False), start, stop)
        if lat_start is None or eval_start is None:
            raise MeasureError(f"{path}: LAT or EVAL does not fall from 90 % of VDD in the period from "
                               f"{start * 1e6:.3f} us")
        closes.append((_closed(time, d["v(lat)"], d["v(latb)"], vdd, lat_start) - lat_start, lat_start, eval_start))
        to_pg.append(pg - lat_fall)
        pg_to_pb.append(pb - pg)
        clk_to_pg.append(pg - start)
        clk_to_pb.append(pb - start)
    figures["window_errors"] = float(errors)
    if errors:
        return figures

    ns = 1e9
    figures["t_eval_ns"] = widths[-1] * ns
    figures["startup_width_error_pct"] = 100 * abs(widths[0] - widths[-1]) / widths[-1]
    figures["lat_to_eval_ns"] = min(gaps) * ns
    figures["lat_close_ns"] = max(close for close, _, _ in closes) * ns
    figures["latch_margin_ns"] = min(eval_start - (lat_start + close) for close, lat_start, eval_start in closes) * ns
    figures["lat_to_pg_ns"] = min(to_pg) * ns
    figures["pg_to_pb_ns"] = min(pg_to_pb) * ns
    figures["clk_to_pg_ns"] = max(clk_to_pg) * ns
    figures["clk_to_pb_ns"] = max(clk_to_pb) * ns

    # supply charge over the last whole period before TE
    start, stop = whole[-1]
    inside = (time > start) & (time < stop)
    when = np.concatenate(([start], time[inside], [stop]))
    current = np.interp(when, time, d["i(vdd)"])
    charge = -float(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(when)))
    if not charge > 0:
        raise MeasureError(f"{path}: the supply takes in {-charge:g} C over a period")
    figures["charge_pc"] = charge * 1e12
    figures["iavg_ua"] = charge / (stop - start) * 1e6

    held = time >= te[0] + 0.1e-6
    figures["te_drops"] = float(np.count_nonzero((d["v(eval)"][held] < level) | (d["v(lat)"][held] < level)))
    return figures


def prediction_error(figures, sizes_path, point):
    """|simulated - predicted| t_eval in % of the prediction, at the point the delay cells were sized at only."""
    process, vdd, temp = point
    if (process, round(vdd, 6), round(temp, 6)) != PREDICTION_POINT or "t_eval_ns" not in figures:
        return {}
    try:
        sizes = sz.load(sizes_path)
    except InputError as error:
        raise MeasureError(str(error)) from None
    if "sequencer" not in sizes or "predicted" not in sizes["sequencer"]:
        raise MeasureError(f"{sizes_path}: no predicted t_eval (sequencer.predicted.t_eval_ns)")
    predicted = sizes["sequencer"]["predicted"]["t_eval_ns"]
    return {"t_eval_predicted_ns": predicted,
            "t_eval_error_pct": 100 * abs(figures["t_eval_ns"] - predicted) / predicted}


def timing(path, sizes_path, point):
    figures = timing_figures(read_wrdata(path, ["time", *TIMING_VECTORS]), str(path))
    return figures | prediction_error(figures, sizes_path, point)


# Decisions of the end slices

def decide_columns(path):
    """The slices of a decide file, from its v(vinK) columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    header = path.read_text(errors="replace").split("\n", 1)[0].split()
    taps = [int(name[5:-1]) for name in header if name.startswith("v(vin") and name[5:-1].isdigit()]
    if not taps:
        raise MeasureError(f"{path}: no v(vinK) column")
    return taps


def decision_margin(time, out, level, want, eval_rise, lat_fall, stop):
    """LAT falling less the sharpener output's last crossing of VDD/2 before it, where the output then holds the
    wanted state; else minus the time from LAT falling to the wanted crossing, or minus the whole period when
    there is none before `stop`."""
    moves = [(at_index(time, row), up) for row, up in _crossings(out, level)]
    moves = [(t, up) for t, up in moves if eval_rise <= t < stop]
    held = float(np.interp(lat_fall, time, out)) >= level
    if held == want:
        before = [t for t, _ in moves if t <= lat_fall]
        return lat_fall - (before[-1] if before else eval_rise)
    late = [t for t, up in moves if up == want and t > lat_fall]
    return lat_fall - late[0] if late else -(stop - eval_rise)


def decide_figures(d, taps, path="decide"):
    """Per slice and test: the margin from the sharpener output's decision to LAT falling, and the latched bits."""
    time = d["time"]
    vdd = _supply(d, path)
    level = 0.5 * vdd
    clk = edges(time, d["v(clk)"], level, True)
    if len(clk) != 3:
        raise MeasureError(f"{path}: CLK rises {len(clk)} times; the bench runs 3 conversions")
    stops = clk[1:] + [float(time[-1])]
    eval_rises, lat_falls = [], []
    for start, stop in zip(clk, stops):
        eval_rise = _first_after(edges(time, d["v(eval)"], level, True), start, stop)
        lat_fall = _first_after(edges(time, d["v(lat)"], level, False), start, stop)
        if eval_rise is None or lat_fall is None:
            raise MeasureError(f"{path}: no EVAL window or no LAT edge after CLK at {start * 1e6:.3f} us")
        eval_rises.append(eval_rise)
        lat_falls.append(lat_fall)

    # the set-up conversion below the trip, then one above and one below
    expected = (False, True, False)
    figures, margins, errors = {}, [], 0
    for tap in taps:
        out, bit = d[f"v(x{tap}.out)"], d[f"v(t{tap})"]
        for k, want in enumerate(expected):
            held = float(np.interp(stops[k] - 1e-9, time, bit)) >= level
            errors += held != want
            if k == 0:
                continue
            margin = decision_margin(time, out, level, want, eval_rises[k], lat_falls[k], stops[k])
            figures[f"margin_{tap:02d}_{'up' if want else 'down'}_ns"] = margin * 1e9
            margins.append(margin)
    figures["margin_ns"] = min(margins) * 1e9
    figures["decision_errors"] = float(errors)
    return figures


def decide(path):
    taps = decide_columns(path)
    names = ["time", "v(clk)", "v(eval)", "v(lat)", "v(vdd)"]
    names += [name for tap in taps for name in (f"v(vin{tap})", f"v(x{tap}.out)", f"v(t{tap})")]
    return decide_figures(read_wrdata(path, names), taps, str(path))


USAGE = "usage: python3 -m torsiz.seqbench timing SIZES [FILE] | decide [FILE]"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv[:1] == ["timing"] and len(argv) in (2, 3):
            figures = timing(_signoff_file(argv[2:], "timing.dat"), argv[1], _signoff_point("the timing post"))
        elif argv[:1] == ["decide"] and len(argv) in (1, 2):
            figures = decide(_signoff_file(argv[1:], "decide.dat"))
        else:
            print(USAGE, file=sys.stderr)
            return 2
    except _Usage as usage:
        print(f"torsiz.seqbench {argv[0]}: {usage}", file=sys.stderr)
        return 2
    except MeasureError as error:
        print(f"torsiz.seqbench {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
