"""Measurements on bench output, and the post scripts of the benches (python3 -m torsiz.measure POST).
A post reads what its bench wrote, prints "name = value" lines and exits 1 with one line on stderr
when a file is missing or garbled or a level is never crossed."""

import os
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from . import decode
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


# Full scale of a flash sizes file

FullScale = namedtuple("FullScale", "low_v high_v bits lsb_v comparators")


def _load(sizes_path):
    from . import sizes as sz
    from .errors import InputError
    try:
        return sz.load(sizes_path)
    except InputError as error:
        raise MeasureError(str(error)) from None


def full_scale(sizes, source):
    """The full scale of a validated sizes mapping, from its flash block: tap k lies at low_v + k lsb_v, with
    lsb_v = (high - low) / 2^bits and 2^bits - 1 comparators. sizes.validate has checked the block itself."""
    flash = sizes.get("flash")
    if not isinstance(flash, dict):
        raise MeasureError(f"{source}: no flash block, so no full scale (flash.bits and flash.fs_v)")
    low, high = flash["fs_v"]
    bits = flash["bits"]
    return FullScale(low, high, bits, (high - low) / 2 ** bits, 2 ** bits - 1)


def read_full_scale(sizes_path):
    """The full scale of a flash sizes file."""
    return full_scale(_load(sizes_path), sizes_path)


def _cell(sizes_path, cell_name):
    """(sizes, cell) from a sizes file; a bad file or a missing cell raises MeasureError."""
    sizes = _load(sizes_path)
    if cell_name not in sizes["cells"]:
        raise MeasureError(f"{sizes_path}: no cell {cell_name}")
    return sizes, sizes["cells"][cell_name]


def tap_v(scale, cell):
    """The voltage of a cell's tap on the full scale."""
    return scale.low_v + cell["tap"] * scale.lsb_v


def slice_trip(path, sizes_path, cell_name):
    """The slice's trips, and its Q trip against its tap placed from the sizes file's flash block.

    The tap is not read from the cell's target, so that an error in flash's own tap arithmetic shows here."""
    sizes, cell = _cell(sizes_path, cell_name)
    scale = full_scale(sizes, sizes_path)
    tap = tap_v(scale, cell)
    d = read_wrdata(path, ["v(vin)", "v(q)", "v(t)", "v(vdd)", "i(vdd)"])
    q_trip, q_index = _q_trip(d)
    t_trip, _ = crossing(d["v(vin)"], d["v(t)"], float(np.median(d["v(vdd)"])) / 2)
    return {
        "q_trip_v": q_trip,
        "t_trip_v": t_trip,
        "tap_error_lsb": abs(q_trip - tap) / scale.lsb_v,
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


def predicted(path, sizes_path, cell_name, process, vdd_v, temp_c):
    """The Q trip of a comparator's or a slice's trip.dat against the solver's prediction for (process, vdd_v, temp_c)."""
    from . import sizes as sz
    sizes, cell = _cell(sizes_path, cell_name)
    lsb = full_scale(sizes, sizes_path).lsb_v
    item = sz.prediction(cell, vdd_v, temp_c) if process == "tt" else None
    if item is None:
        raise MeasureError(f"{sizes_path}: {cell_name} has no prediction for {process}, {vdd_v:g} V, {temp_c:g} C")
    q_trip = _q_trip(read_wrdata(path, ["v(vin)", "v(q)"]))[0]
    return {"q_trip_v": q_trip, "predicted_v": item["vm_v"], "trip_error_lsb": abs(q_trip - item["vm_v"]) / lsb}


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


# Transfer and trips of the comparator array, from the quasi-static ramp

# The ramp must start within this of 0 V and reach within this of VDD.
RAMP_END_V = 1e-3
# A trip is read only where VIN rises at most this many times the ramp's least rate. Elsewhere the array's lag,
# which grows with the rate, would move the trip unnoticed.
FAST_RATIO = 1.5
# Rates are taken over spans in which VIN rises by at least this much. wrdata prints 9 digits, so a step of a
# few ns on the slow part moves VIN by only a few printed units.
RATE_SPAN_V = 1e-5


def _crossings(y, level):
    """[(fractional row, rising)] where y crosses level, interpolated between rows. A row at the level is high."""
    high = y >= level
    rows = np.flatnonzero(high[1:] != high[:-1])
    return [(i + (level - y[i]) / (y[i + 1] - y[i]), bool(high[i + 1])) for i in rows]


def _header(path):
    with open(path, errors="replace") as data:
        for line in data:
            if line.strip():
                return line.split()
    return []


def _check_columns(path, node, count):
    """Fail where the data file holds a comparator beyond the count of the sizes file, which no figure would read."""
    if f"v({node}{count + 1})" in _header(path):
        raise MeasureError(f"{path}: column v({node}{count + 1}), but the sizes file gives {count} comparators")


def _check_ramp(path, vin, vdd):
    if not vdd > 0:
        raise MeasureError(f"{path}: VDD is {vdd:g} V, not a supply")
    if abs(vin[0]) > RAMP_END_V:
        raise MeasureError(f"{path}: the ramp starts at VIN = {vin[0]:g} V, not 0 V")
    falls = np.flatnonzero(np.diff(vin) < -RAMP_END_V)
    if falls.size:
        raise MeasureError(f"{path}: VIN falls after {vin[falls[0]]:.6g} V; the ramp must rise")
    if vin.max() < vdd - RAMP_END_V:
        raise MeasureError(f"{path}: the ramp ends at VIN = {vin.max():.6g} V and never reaches VDD ({vdd:g} V)")


def _ramp_rates(path, time, vin):
    """(rows that bound the spans, dVIN/dt of each span in V/s) along the ramp."""
    # ngspice ends on a breakpoint a few fs after the last step, so the last two printed times can be equal.
    steps = np.diff(time)
    if np.any(steps < 0):
        row = int(np.flatnonzero(steps < 0)[0])
        raise MeasureError(f"{path}: time falls after {time[row]:.9g} s")

    bounds = [0]
    for row in range(1, len(vin)):
        if vin[row] - vin[bounds[-1]] >= RATE_SPAN_V:
            bounds.append(row)
    if len(bounds) < 2:
        raise MeasureError(f"{path}: VIN rises by less than {RATE_SPAN_V * 1e6:g} uV, so the ramp has no rate")
    # The last span also takes the rows after its end.
    bounds[-1] = len(vin) - 1
    bounds = np.array(bounds)
    with np.errstate(divide="ignore"):
        return bounds, np.diff(vin[bounds]) / np.diff(time[bounds])


def _check_slow(path, name, row, vin, rates):
    """Fail where the crossing at a fractional row lies on a fast part of the ramp."""
    bounds, rate = rates
    span = min(max(int(np.searchsorted(bounds, row, side="right")) - 1, 0), len(rate) - 1)
    least = float(rate.min())
    if rate[span] > FAST_RATIO * least:
        raise MeasureError(f"{path}: {name} crosses at VIN = {at_index(vin, row):.4f} V, where VIN rises at "
                           f"{rate[span] * 1e-3:.3g} mV/us, more than {FAST_RATIO:g} times the ramp's least rate "
                           f"({least * 1e-3:.3g} mV/us)")


def codes(thermometer, level):
    """The codes along the ramp, in order: the decoded thermometer word at the first row and after every crossing
    of level by any T_k, the crossings taken in interpolated order (ties in comparator order)."""
    word = [int(y[0] >= level) for y in thermometer]
    events = sorted((row, k) for k, y in enumerate(thermometer) for row, _ in _crossings(y, level))
    out = [decode.binary(word)]
    for _, k in events:
        word[k] ^= 1
        out.append(decode.binary(word))
    return out


def transfer_figures(trips, codes_along, low_v, lsb_v):
    """The transfer figures of the static trips T[1..n] (V, comparator order) and the codes along the ramp, with
    offset and gain error against the full scale whose transition k lies at low_v + k lsb_v.

    Every figure has a value whatever the order of the trips, except when Tn equals T1 and no average step exists."""
    trips = np.asarray(trips, float)
    count = len(trips)
    if count < 2:
        raise MeasureError(f"DNL and gain error need two trips or more, not {count}")
    lsb_avg = (trips[-1] - trips[0]) / (count - 1)
    if lsb_avg == 0:
        raise MeasureError(f"T{count} equals T1 ({trips[0]:.6g} V): the average step is zero and DNL has no value")
    dnl = np.diff(trips) / lsb_avg - 1
    produced = set(codes_along)
    missing = sum(code not in produced for code in range(count + 1))
    reversals = sum(b < a for a, b in zip(codes_along, codes_along[1:]))
    figures = {
        "missing_codes": float(missing),
        "reversals": float(reversals),
        "dnl_peak_lsb": float(np.max(np.abs(dnl))),
        "offset_lsb": float((trips[0] - (low_v + lsb_v)) / lsb_v),
        "gain_error_lsb": float(((trips[-1] - trips[0]) - (count - 1) * lsb_v) / lsb_v),
        "code_ok": 1.0 if missing == 0 and reversals == 0 else 0.0,
    }
    figures.update({f"t{k}_v": float(v) for k, v in enumerate(trips, start=1)})
    return figures


def transfer(path, sizes_path):
    """Transfer of the array from its ramp: T[k] where T_k first rises through VDD/2, and the codes along the ramp,
    against the full scale of the sizes file. Every T[k] must lie on the slow part of the ramp."""
    scale = read_full_scale(sizes_path)
    if scale.comparators != decode.WORD:
        raise MeasureError(f"{sizes_path}: flash.bits is {scale.bits}, but the decoder reads {decode.BITS}-bit words "
                           f"({decode.WORD} comparators) only")
    names = [f"v(t{k})" for k in range(1, scale.comparators + 1)]
    d = read_wrdata(path, ["time", "v(vin)", *names, "v(vdd)"])
    _check_columns(path, "t", scale.comparators)
    vin, vdd = d["v(vin)"], float(np.median(d["v(vdd)"]))
    _check_ramp(path, vin, vdd)
    rates = _ramp_rates(path, d["time"], vin)
    level = vdd / 2
    trips = []
    for k, name in enumerate(names, start=1):
        rises = [row for row, rising in _crossings(d[name], level) if rising]
        if not rises:
            raise MeasureError(f"{path}: T{k} never rises through VDD/2 ({level:g} V)")
        _check_slow(path, f"T{k}", rises[0], vin, rates)
        trips.append(at_index(vin, rises[0]))
    return transfer_figures(trips, codes([d[name] for name in names], level), scale.low_v, scale.lsb_v)


def _array_slices(sizes, sizes_path, count):
    """[(tap, name, cell)] of the array's slices 1 to count in a sizes mapping."""
    by_tap = {}
    for name, cell in sizes["cells"].items():
        if cell["kind"] == "slice":
            by_tap.setdefault(cell["tap"], []).append((name, cell))
    out = []
    for k in range(1, count + 1):
        found = by_tap.get(k, [])
        if len(found) != 1:
            raise MeasureError(f"{sizes_path}: {len(found)} slices of tap {k}; the array needs exactly one")
        out.append((k, *found[0]))
    return out


def q_trips(path, vdd_v, comparators):
    """VIN where each Q_k of a trips ramp first falls through VIN, k = 1..comparators. Every one must lie on the
    slow part of the ramp."""
    names = [f"v(q{k})" for k in range(1, comparators + 1)]
    d = read_wrdata(path, ["time", "v(vin)", *names])
    _check_columns(path, "q", comparators)
    vin = d["v(vin)"]
    _check_ramp(path, vin, vdd_v)
    rates = _ramp_rates(path, d["time"], vin)
    out = []
    for k, name in enumerate(names, start=1):
        falls = [row for row, rising in _crossings(d[name] - vin, 0.0) if not rising]
        if not falls:
            raise MeasureError(f"{path}: Q{k} never falls through VIN")
        _check_slow(path, f"Q{k}", falls[0], vin, rates)
        out.append(at_index(vin, falls[0]))
    return out


def trips(path, sizes_path, process, vdd_v, temp_c):
    """Each slice's Q trip from the ramp against the solver's prediction for (process, vdd_v, temp_c); the largest
    difference in LSB."""
    from . import sizes as sz
    sizes = _load(sizes_path)
    scale = full_scale(sizes, sizes_path)
    predictions = []
    for k, name, cell in _array_slices(sizes, sizes_path, scale.comparators):
        item = sz.prediction(cell, vdd_v, temp_c) if process == "tt" else None
        if item is None:
            raise MeasureError(f"{sizes_path}: {name} has no prediction for {process}, {vdd_v:g} V, {temp_c:g} C")
        predictions.append(item["vm_v"])
    found = q_trips(path, vdd_v, scale.comparators)
    figures = {"trip_error_peak_lsb": max(abs(p - q) / scale.lsb_v for p, q in zip(predictions, found))}
    figures.update({f"q{k}_v": v for k, v in enumerate(found, start=1)})
    return figures


class _Usage(Exception):
    """A post called without what it needs: exit 2."""


def _signoff_file(argv, default):
    """The FILE argument, else the default file in $SIGNOFF_DIR."""
    if argv:
        return Path(argv[0])
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / default
    raise _Usage("give FILE, or run as a signoff post with SIGNOFF_DIR set")


def _signoff_point(post):
    """(process, VDD, temperature) of the signoff run."""
    try:
        return os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise MeasureError(f"{post} reads SIGNOFF_PROCESS, SIGNOFF_VDD and SIGNOFF_TEMP; one is missing or not a number") from None


def _predicted_post(argv):
    process, vdd, temp = _signoff_point("predicted")
    data = Path(argv[2]) if len(argv) == 3 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "trip.dat"
    return predicted(data, argv[0], argv[1], process, vdd, temp)


def _trips_post(argv):
    process, vdd, temp = _signoff_point("trips")
    return trips(_signoff_file(argv[1:], "trips.dat"), argv[0], process, vdd, temp)


def _transfer_post(argv):
    return transfer(_signoff_file(argv[1:], "transfer.dat"), argv[0])


def _slice_post(argv):
    return slice_trip(_signoff_file(argv[2:], "trip.dat"), argv[0], argv[1])


# Sparkle bench of the encoder

SPARKLE_OUT = ["v(b3)", "v(b2)", "v(b1)", "v(b0)"]
SPARKLE_CHAIN = ["v(xdut.q3)", "v(xdut.d2)", "v(xdut.d1)", "v(xdut.d0)"]
SPARKLE_GRAY = ["v(xdut.q3)", "v(xdut.q2)", "v(xdut.q1)", "v(xdut.q0)"]
SPARKLE_VECTORS = list(dict.fromkeys(["v(pg)", "v(pb)", *SPARKLE_OUT, *SPARKLE_CHAIN, *SPARKLE_GRAY, "v(vdd)"]))


def _rises(time, y, level):
    return [at_index(time, row) for row, rising in _crossings(y, level) if rising]


def _latest_changes(time, ys, level, windows):
    """For each window [start, stop), the time from start to the last crossing of level by any of ys in it, 0 when
    none crosses."""
    times = np.sort([at_index(time, row) for y in ys for row, _ in _crossings(y, level)])
    out = []
    for start, stop in windows:
        i = int(np.searchsorted(times, stop, side="left"))
        out.append(float(times[i - 1]) - start if i and times[i - 1] >= start else 0.0)
    return out


def sparkle_figures(outputs, words):
    """Code errors and the Gray and direct errors of the bubble words, from the codes the encoder gave."""
    if len(outputs) != len(words):
        raise MeasureError(f"{len(outputs)} codes for {len(words)} words")
    valid = [decode.valid(code) for code in range(decode.WORD + 1)]
    bubbles = [(code, word) for code, word in zip(outputs, words) if word not in valid]
    if not bubbles:
        raise MeasureError("no word with a bubble among the words")
    return {
        "code_errors": float(sum(code != decode.binary(word) for code, word in zip(outputs, words))),
        "gray_error_lsb": float(max(decode.code_error(code, word) for code, word in bubbles)),
        "direct_error_lsb": float(max(decode.error_lsb(word, "direct") for _, word in bubbles)),
        "words": float(len(words)),
    }


SparkleRun = namedtuple("SparkleRun", "data time level pg pb samples codes")


def sparkle_run(path):
    """The sparkle data, its PG and PB rising edges, and B sampled when the next PG rises, one code a word."""
    d = read_wrdata(path, ["time", *SPARKLE_VECTORS])
    time, vdd = d["time"], float(np.median(d["v(vdd)"]))
    if not vdd > 0:
        raise MeasureError(f"{path}: VDD is {vdd:g} V, not a supply")
    level = vdd / 2
    pg, pb = _rises(time, d["v(pg)"], level), _rises(time, d["v(pb)"], level)
    words = decode.sparkle_words()
    if len(pb) != len(words) or len(pg) != len(words):
        raise MeasureError(f"{path}: {len(pg)} PG and {len(pb)} PB edges for {len(words)} words")
    if any(not a < b for a, b in zip(pg, pb)) or any(not b < a for b, a in zip(pb, pg[1:])):
        raise MeasureError(f"{path}: PG and PB do not take turns, PG first")
    samples = pg[1:] + [float(time[-1])]
    codes_out = []
    for when in samples:
        bits = [float(np.interp(when, time, d[name])) >= level for name in SPARKLE_OUT]
        codes_out.append(8 * bits[0] + 4 * bits[1] + 2 * bits[2] + bits[3])
    return SparkleRun(d, time, level, pg, pb, samples, codes_out)


def sparkle(path):
    """The codes against the behavioural decoder; PG to the Gray register's outputs settled, PG to the binary chain
    settled and PB to B settled, the latest over the cycles."""
    run = sparkle_run(path)
    d, time, level, pg, pb, samples = run.data, run.time, run.level, run.pg, run.pb, run.samples
    figures = sparkle_figures(run.codes, decode.sparkle_words())
    pg_windows, pb_windows = list(zip(pg, samples)), list(zip(pb, samples))
    figures["t_pg_to_q_ns"] = 1e9 * max(_latest_changes(time, [d[n] for n in SPARKLE_GRAY], level, pg_windows))
    figures["t_pg_to_chain_ns"] = 1e9 * max(_latest_changes(time, [d[n] for n in SPARKLE_CHAIN], level, pg_windows))
    figures["t_pb_to_b_ns"] = 1e9 * max(_latest_changes(time, [d[n] for n in SPARKLE_OUT], level, pb_windows))
    return figures


POSTS = {"trip": (trip, "trip.dat"), "itrip": (itrip, "itrip.dat"), "off": (off, "off.dat"),
         "hold": (hold, "hold.dat"), "latch": (latch, "latch.dat"), "sparkle": (sparkle, "sparkle.dat")}
SIZED_POSTS = {"predicted": _predicted_post, "slice": _slice_post}
ARRAY_POSTS = {"transfer": _transfer_post, "trips": _trips_post}
USAGE = (f"usage: python3 -m torsiz.measure {{{','.join(POSTS)}}} [FILE] | {{{','.join(SIZED_POSTS)}}} SIZES CELL [FILE]"
         f" | {{{','.join(ARRAY_POSTS)}}} SIZES [FILE]")


def _figures(argv):
    """The figures of the post named by argv[0]. Usage errors raise SystemExit(2), measures MeasureError."""
    try:
        if argv[:1] and argv[0] in SIZED_POSTS and len(argv) in (3, 4):
            return SIZED_POSTS[argv[0]](argv[1:])
        if argv[:1] and argv[0] in ARRAY_POSTS and len(argv) in (2, 3):
            return ARRAY_POSTS[argv[0]](argv[1:])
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
