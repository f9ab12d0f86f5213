"""Measurements on bench output, and the post scripts of the benches.

    python3 -m torsiz.measure trip [FILE]    reads trip.dat (default: $SIGNOFF_DIR/trip.dat) and prints
        q_trip_v        VIN where Q crosses VIN, interpolated between sweep points
        out_trip_v      VIN where OUT crosses VDD/2, interpolated
        trip_gap_mv     |out_trip_v - q_trip_v|, in mV
        i_cell_trip_ua  supply current of the comparator at the Q trip, in uA
    python3 -m torsiz.measure itrip [FILE]   reads itrip.dat and prints
        inv_trip_v      VIN where OUT crosses VIN
        i_trip_ua       supply current there, in uA: the current through the inverter at its trip
    python3 -m torsiz.measure predicted SIZES CELL [FILE]
                                             reads trip.dat and the sizes file, and prints
        q_trip_v        VIN where Q crosses VIN
        predicted_v     the solver's prediction of that trip for this supply and temperature (tt only;
                        from SIGNOFF_PROCESS, SIGNOFF_VDD, SIGNOFF_TEMP); a missing one fails
        trip_error_lsb  |q_trip_v - predicted_v| in LSB of 62.5 mV
    python3 -m torsiz.measure off [FILE]     reads off.dat ("name = value" lines of i_vin0, i_vtap,
                                             i_vvdd: the current into each copy's supply source) and prints
        i_off_na        the largest supply current of the three, in nA

The files are ngspice `wrdata` output with `wr_singlescale` and `wr_vecnames`: a header line of
vector names, then one row of numbers per sweep point. A missing file, a missing column, an unparsed
line, fewer than two points, a sweep that does not rise, or a level that is never crossed raises
MeasureError; the command then prints one line on stderr and exits 1, so the run fails.
"""

import os
import sys
from pathlib import Path

import numpy as np

from .errors import MeasureError


def read_wrdata(path, columns):
    """{name: array} for the named columns of a wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {missing[0]} (columns: {' '.join(header)})")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} values where the header names {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} sweep points; a crossing needs at least 2")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: data[:, header.index(name)] for name in columns}


def crossing(x, y, level=0.0):
    """(x, fractional index) where y first crosses level along x, interpolated linearly.

    x must rise strictly. A point exactly at level counts as the crossing. No crossing raises."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) != len(y) or len(x) < 2:
        raise MeasureError("a crossing needs two or more points of x and y")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("the sweep does not rise at every point")
    d = y - level
    for i in range(len(d) - 1):
        if d[i] == 0:
            return float(x[i]), float(i)
        if d[i] * d[i + 1] < 0:
            frac = d[i] / (d[i] - d[i + 1])
            return float(x[i] + frac * (x[i + 1] - x[i])), i + frac
    if d[-1] == 0:
        return float(x[-1]), float(len(x) - 1)
    raise MeasureError(f"the curve never crosses {level:g} between {x[0]:g} and {x[-1]:g}")


def at_index(values, index):
    """values linearly interpolated at a fractional index."""
    i = min(int(index), len(values) - 2)
    frac = index - i
    return float(values[i] + frac * (values[i + 1] - values[i]))


def trip(path):
    d = read_wrdata(path, ["v(vin)", "v(q)", "v(out)", "v(vdd)", "i(vdd)"])
    vin = d["v(vin)"]
    q_trip, q_index = crossing(vin, d["v(q)"] - vin)
    out_trip, _ = crossing(vin, d["v(out)"], float(np.median(d["v(vdd)"])) / 2)
    return {
        "q_trip_v": q_trip,
        "out_trip_v": out_trip,
        "trip_gap_mv": abs(out_trip - q_trip) * 1e3,
        "i_cell_trip_ua": -at_index(d["i(vdd)"], q_index) * 1e6,
    }


def itrip(path):
    d = read_wrdata(path, ["v(vin)", "v(out)", "i(vdd)"])
    vin = d["v(vin)"]
    inv_trip, index = crossing(vin, d["v(out)"] - vin)
    return {"inv_trip_v": inv_trip, "i_trip_ua": -at_index(d["i(vdd)"], index) * 1e6}


OFF_LEVELS = ("i_vin0", "i_vtap", "i_vvdd")


def read_values(path, names):
    """{name: value} of the "name = value" lines of path; every name must be there, once, as a number."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        name, sep, value = line.partition("=")
        name = name.strip().lower()
        if not sep or name not in names:
            raise MeasureError(f"{path}:{number}: unparsed line {line.strip()!r}")
        if name in found:
            raise MeasureError(f"{path}:{number}: {name} given twice")
        try:
            found[name] = float(value.split()[0])
        except (ValueError, IndexError):
            raise MeasureError(f"{path}:{number}: {name} is not a number") from None
        if not np.isfinite(found[name]):
            raise MeasureError(f"{path}:{number}: {name} is not finite")
    if missing := [name for name in names if name not in found]:
        raise MeasureError(f"{path}: no value of {missing[0]}")
    return found


def off(path):
    """The largest supply current of the copies: ngspice gives the current into the source, so negated."""
    values = read_values(path, OFF_LEVELS)
    return {"i_off_na": max(-values[name] for name in OFF_LEVELS) * 1e9}


LSB_V = (2.1 - 1.1) / 16


def predicted(path, sizes_path, cell_name, process, vdd_v, temp_c):
    """The Q trip of trip.dat against the solver's prediction for (process, vdd_v, temp_c)."""
    from . import sizes as sz
    from .errors import InputError
    try:
        cell = sz.load(sizes_path)["cells"].get(cell_name)
    except InputError as error:
        raise MeasureError(str(error)) from None
    if cell is None:
        raise MeasureError(f"{sizes_path}: no cell {cell_name}")
    item = sz.prediction(cell, vdd_v, temp_c) if process == "tt" else None
    if item is None:
        raise MeasureError(f"{sizes_path}: {cell_name} has no prediction for {process}, {vdd_v:g} V, {temp_c:g} C")
    q_trip = trip(path)["q_trip_v"]
    return {"q_trip_v": q_trip, "predicted_v": item["vm_v"], "trip_error_lsb": abs(q_trip - item["vm_v"]) / LSB_V}


def _predicted_post(argv):
    if len(argv) not in (2, 3):
        raise MeasureError("predicted needs SIZES CELL [FILE]")
    try:
        process, vdd, temp = os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise MeasureError("predicted reads SIGNOFF_PROCESS, SIGNOFF_VDD and SIGNOFF_TEMP; one is missing or not a number") from None
    data = Path(argv[2]) if len(argv) == 3 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "trip.dat"
    return predicted(data, argv[0], argv[1], process, vdd, temp)


POSTS = {"trip": (trip, "trip.dat"), "itrip": (itrip, "itrip.dat"), "off": (off, "off.dat")}


def _figures(argv):
    """The figures of the post named by argv[0]. Usage errors raise SystemExit(2), measures MeasureError."""
    if argv[:1] == ["predicted"]:
        return _predicted_post(argv[1:])
    if not argv or argv[0] not in POSTS or len(argv) > 2:
        print(f"usage: python3 -m torsiz.measure {{{','.join(POSTS)}}} [FILE] | predicted SIZES CELL [FILE]", file=sys.stderr)
        raise SystemExit(2)
    function, default = POSTS[argv[0]]
    if len(argv) == 2:
        return function(Path(argv[1]))
    if os.environ.get("SIGNOFF_DIR"):
        return function(Path(os.environ["SIGNOFF_DIR"]) / default)
    print(f"torsiz.measure {argv[0]}: give FILE, or run as a signoff post with SIGNOFF_DIR set", file=sys.stderr)
    raise SystemExit(2)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        figures = _figures(argv)
    except SystemExit as stop:
        return stop.code
    except MeasureError as error:
        print(f"torsiz.measure {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
