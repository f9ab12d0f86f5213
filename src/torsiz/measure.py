"""Measurements on bench output, and the post scripts of the benches (python3 -m torsiz.measure POST).
A post reads what its bench wrote, prints "name = value" lines and exits 1 with one line on stderr
when a file is missing or garbled or a level is never crossed."""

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


def _q_trip(d):
    """(VIN where Q crosses VIN, fractional index there)."""
    return crossing(d["v(vin)"], d["v(q)"] - d["v(vin)"])


def trip(path):
    d = read_wrdata(path, ["v(vin)", "v(q)", "v(out)", "v(vdd)", "i(vdd)"])
    q_trip, q_index = _q_trip(d)
    out_trip, _ = crossing(d["v(vin)"], d["v(out)"], float(np.median(d["v(vdd)"])) / 2)
    return {
        "q_trip_v": q_trip,
        "out_trip_v": out_trip,
        "trip_gap_mv": abs(out_trip - q_trip) * 1e3,
        "i_cell_trip_ua": -at_index(d["i(vdd)"], q_index) * 1e6,
    }


def _cell(sizes_path, cell_name):
    """(sizes, cell) from a sizes file; a bad file or a missing cell raises MeasureError."""
    from . import sizes as sz
    from .errors import InputError
    try:
        sizes = sz.load(sizes_path)
    except InputError as error:
        raise MeasureError(str(error)) from None
    if cell_name not in sizes["cells"]:
        raise MeasureError(f"{sizes_path}: no cell {cell_name}")
    return sizes, sizes["cells"][cell_name]


def slice_trip(path, sizes_path, cell_name):
    """The slice's trips against its tap, in the LSB of the sizes file's flash request."""
    sizes, cell = _cell(sizes_path, cell_name)
    lsb = sizes.get("flash", {}).get("lsb_v")
    if isinstance(lsb, bool) or not isinstance(lsb, (int, float)) or not lsb > 0:
        raise MeasureError(f"{sizes_path}: no flash.lsb_v, a positive number, to give the tap error in LSB")
    d = read_wrdata(path, ["v(vin)", "v(q)", "v(t)", "v(vdd)", "i(vdd)"])
    q_trip, q_index = _q_trip(d)
    t_trip, _ = crossing(d["v(vin)"], d["v(t)"], float(np.median(d["v(vdd)"])) / 2)
    return {
        "q_trip_v": q_trip,
        "t_trip_v": t_trip,
        "tap_error_lsb": abs(q_trip - cell["target"]["vm_v"]) / lsb,
        "trip_gap_mv": abs(t_trip - q_trip) * 1e3,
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
    """The largest supply current of the copies, in either direction. A copy can push a little current back
    into its supply source (seen at ss, 3.6 V, -40 C), and that counts as much as a drawn one."""
    values = read_values(path, OFF_LEVELS)
    return {"i_off_na": max(abs(values[name]) for name in OFF_LEVELS) * 1e9}


LSB_V = (2.1 - 1.1) / 16


def predicted(path, sizes_path, cell_name, process, vdd_v, temp_c):
    """The Q trip of a comparator's or a slice's trip.dat against the solver's prediction for (process, vdd_v, temp_c)."""
    from . import sizes as sz
    _, cell = _cell(sizes_path, cell_name)
    item = sz.prediction(cell, vdd_v, temp_c) if process == "tt" else None
    if item is None:
        raise MeasureError(f"{sizes_path}: {cell_name} has no prediction for {process}, {vdd_v:g} V, {temp_c:g} C")
    q_trip = _q_trip(read_wrdata(path, ["v(vin)", "v(q)"]))[0]
    return {"q_trip_v": q_trip, "predicted_v": item["vm_v"], "trip_error_lsb": abs(q_trip - item["vm_v"]) / LSB_V}


HOLD_VALUES = ("th_min", "th_max", "tl_min", "tl_max", "vdd_v")


def hold(path):
    """The worst distance of T from its rail over the hold, as a share of VDD: copy H holds VDD, copy L 0 V."""
    values = read_values(path, HOLD_VALUES)
    vdd = values["vdd_v"]
    if not vdd > 0:
        raise MeasureError(f"{path}: vdd_v is {vdd:g}, not a supply")
    high = max(abs(values["th_min"] - vdd), abs(values["th_max"] - vdd)) / vdd
    low = max(abs(values["tl_min"]), abs(values["tl_max"])) / vdd
    return {"hold_error_frac": max(high, low), "hold_error_high_frac": high, "hold_error_low_frac": low}


LATCH_STATES = ("i_hold1", "i_hold0")


def latch(path):
    """The larger supply current of the latch holding a 1 or a 0, in nA."""
    values = read_values(path, LATCH_STATES)
    return {"i_hold_na": max(-values[name] for name in LATCH_STATES) * 1e9}


class _Usage(Exception):
    """A post called without what it needs: exit 2."""


def _signoff_file(argv, default):
    """The FILE argument, else the default file in $SIGNOFF_DIR."""
    if argv:
        return Path(argv[0])
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / default
    raise _Usage("give FILE, or run as a signoff post with SIGNOFF_DIR set")


def _predicted_post(argv):
    try:
        process, vdd, temp = os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise MeasureError("predicted reads SIGNOFF_PROCESS, SIGNOFF_VDD and SIGNOFF_TEMP; one is missing or not a number") from None
    data = Path(argv[2]) if len(argv) == 3 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "trip.dat"
    return predicted(data, argv[0], argv[1], process, vdd, temp)


def _slice_post(argv):
    return slice_trip(_signoff_file(argv[2:], "trip.dat"), argv[0], argv[1])


POSTS = {"trip": (trip, "trip.dat"), "itrip": (itrip, "itrip.dat"), "off": (off, "off.dat"),
         "hold": (hold, "hold.dat"), "latch": (latch, "latch.dat")}
SIZED_POSTS = {"predicted": _predicted_post, "slice": _slice_post}
USAGE = (f"usage: python3 -m torsiz.measure {{{','.join(POSTS)}}} [FILE] | {{{','.join(SIZED_POSTS)}}} SIZES CELL [FILE]")


def _figures(argv):
    """The figures of the post named by argv[0]. Usage errors raise SystemExit(2), measures MeasureError."""
    try:
        if argv[:1] and argv[0] in SIZED_POSTS and len(argv) in (3, 4):
            return SIZED_POSTS[argv[0]](argv[1:])
        if argv[:1] and argv[0] in POSTS and len(argv) <= 2:
            function, default = POSTS[argv[0]]
            return function(_signoff_file(argv[1:], default))
    except _Usage as usage:
        print(f"torsiz.measure {argv[0]}: {usage}", file=sys.stderr)
        raise SystemExit(2) from None
    print(USAGE, file=sys.stderr)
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
