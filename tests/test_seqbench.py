"""Posts of the sequencer's timing and decide benches, on small synthetic waveforms."""

import copy

import numpy as np
import pytest
import yaml

from torsiz import seqbench, sequencer
from torsiz.errors import MeasureError
from conftest import ROOT

Q4 = ROOT / "designs" / "q4" / "sizes.yaml"
VDD = 3.3
EDGE = 2e-9
NS = 1e-9
US = 1e-6


def pwl(time, edges, start=0.0):
    """A wave of EDGE-long linear edges, each (mid time, new level in V), sampled at time."""
    points = [(0.0, start)]
    level = start
    for mid, new in sorted(edges):
        points += [(mid - EDGE / 2, level), (mid + EDGE / 2, new)]
        level = new
    times, values = zip(*points)
    return np.interp(time, times, values)


def corners(*groups):
    """Every corner time of the edges in groups, so that sampling there keeps each wave exact."""
    times = {0.0}
    for edges in groups:
        for mid, _ in edges:
            times |= {mid - EDGE / 2, mid + EDGE / 2}
    return times


def pulse(rise, fall, low=0.0, high=VDD):
    return [(rise, high), (fall, low)]


# Timing bench

BENCH = sequencer.TIMING
FIRST, PERIOD, HIGH = BENCH["first_us"] * US, BENCH["period_us"] * US, BENCH["high_us"] * US
TE_AT, STOP = BENCH["te_us"] * US, BENCH["stop_us"] * US
CURRENT = -0.1e-6


def timing_waves(periods=3, widths=None, gaps=None, to_pg=None, to_pb=None, latb_lags=None, te=(TE_AT,),
                 extra=None, lat_peak=None, current=CURRENT):
    """The timing bench's waves for a sequencer that works: CLK from FIRST every PERIOD, TE high from te, and
    per period EVAL width, LAT-to-EVAL gap, EVAL-to-PG, PG-to-PB and LATB lag behind LAT in s."""
    widths = widths or [600 * NS] * periods
    gaps = gaps or [50 * NS] * periods
    to_pg = to_pg or [50 * NS] * periods
    to_pb = to_pb or [50 * NS] * periods
    latb_lags = latb_lags or [1 * NS] * periods
    lat_peak = lat_peak or [VDD] * periods
    clk_rises = [FIRST + k * PERIOD for k in range(int((STOP - FIRST) / PERIOD) + 1)]
    edges = {name: [] for name in ("clk", "te", "eval", "lat", "pg", "pb")}
    # EVALB and LATB come up with VDD
    edges["evalb"] = [(0.5 * US, VDD)]
    edges["latb"] = [(0.5 * US, VDD)]

    for rise in clk_rises:
        edges["clk"] += pulse(rise, rise + HIGH)
    for k, rise in enumerate(clk_rises):
        on = rise + 3 * NS
        if k < periods:
            eval_fall = on + widths[k]
            lat_fall = eval_fall - gaps[k]
            edges["eval"] += pulse(on, eval_fall)
            edges["evalb"] += pulse(on + NS, eval_fall + NS, low=VDD, high=0.0)
            edges["lat"] += pulse(on, lat_fall, high=lat_peak[k])
            edges["latb"] += pulse(on + NS, lat_fall + latb_lags[k], low=VDD, high=0.0)
        else:
            eval_fall = on + 600 * NS
        if rise + PERIOD > STOP:
            break
        pg = eval_fall + to_pg[k] if k < periods else eval_fall + 50 * NS
        pb = pg + (to_pb[k] if k < periods else 50 * NS)
        edges["pg"] += pulse(pg, rise + HIGH + 5 * NS)
        edges["pb"] += pulse(pb, rise + HIGH + 10 * NS)

    # TE high holds EVAL and LAT high
    for k, at in enumerate(te):
        edges["te"].append((at, VDD))
        if k + 1 < len(te):
            edges["te"].append((at + US, 0.0))
    if te:
        held = min(te)
        edges["eval"].append((held + 3 * NS, VDD))
        edges["lat"].append((held + 3 * NS, VDD))
        edges["evalb"].append((held + 4 * NS, 0.0))
        edges["latb"].append((held + 4 * NS, 0.0))
    for name, more in (extra or {}).items():
        edges[name] += more

    time = np.array(sorted(corners(*edges.values()) | {1 * US, STOP}))
    time = time[time <= STOP]
    d = {"time": time}
    for name, wave in edges.items():
        d[f"v({name})"] = pwl(time, wave)
    d["v(vdd)"] = np.interp(time, [0, 1 * US], [0, VDD])
    d["i(vdd)"] = np.full_like(time, current)
    return d


def write(path, d):
    np.savetxt(path, np.column_stack(list(d.values())), fmt="%.12e", header=" ".join(d), comments="")
    return path


def test_a_working_sequencer():
    f = seqbench.timing_figures(timing_waves())
    assert f["startup_glitches"] == 0 and f["window_errors"] == 0 and f["te_drops"] == 0
    assert f["t_eval_ns"] == pytest.approx(600, abs=1e-3)
    assert f["startup_width_error_pct"] == pytest.approx(0, abs=1e-6)
    assert f["lat_to_eval_ns"] == pytest.approx(50, abs=1e-3)
    # LAT under 10 % 0.8 ns after its mid edge, LATB over 90 % 1.8 ns after it, EVAL over 90 % until 0.8 ns before
    assert f["lat_close_ns"] == pytest.approx(2.6, abs=1e-3)
    assert f["latch_margin_ns"] == pytest.approx(50 - 2.6, abs=1e-3)
    assert f["lat_to_pg_ns"] == pytest.approx(100, abs=1e-3)
    assert f["pg_to_pb_ns"] == pytest.approx(50, abs=1e-3)
    assert f["clk_to_pg_ns"] == pytest.approx(3 + 600 + 50, abs=1e-3)
    assert f["clk_to_pb_ns"] == pytest.approx(3 + 600 + 100, abs=1e-3)
    # the charge takes the rows inside the period only, here from 1 ns after CLK to 1 ns before the next
    assert f["charge_pc"] == pytest.approx(-CURRENT * PERIOD * 1e12, rel=2e-4)
    assert f["iavg_ua"] == pytest.approx(-CURRENT * 1e6, rel=2e-4)


def test_te_on_a_clk_edge_ends_the_last_period():
    widths = [600 * NS, 600 * NS, 640 * NS]
    f = seqbench.timing_figures(timing_waves(widths=widths, te=(FIRST + 3 * PERIOD,)))
    assert f["window_errors"] == 0 and f["t_eval_ns"] == pytest.approx(640, abs=1e-3)


@pytest.mark.parametrize("te, last", [(FIRST + 3 * PERIOD, 2), (FIRST + 2.5 * PERIOD, 1), (FIRST + 2 * PERIOD, 1)])
def test_charge_over_the_last_whole_period(te, last):
    d = timing_waves(periods=3 if te > FIRST + 2 * PERIOD else 2, te=(te,))
    time = d["time"]
    start = FIRST + last * PERIOD
    d["i(vdd)"] = np.where((time > start) & (time < start + PERIOD), 3 * CURRENT, CURRENT)
    f = seqbench.timing_figures(d)
    assert f["charge_pc"] == pytest.approx(-3 * CURRENT * PERIOD * 1e12, rel=2e-4)


# Worst, least and greatest in both orders

def both_orders(normal, worst):
    return [[worst, normal, normal], [normal, normal, worst]]


@pytest.mark.parametrize("gaps", both_orders(50 * NS, 30 * NS))
def test_least_lat_to_eval(gaps):
    f = seqbench.timing_figures(timing_waves(gaps=gaps))
    assert f["lat_to_eval_ns"] == pytest.approx(30, abs=1e-3)
    assert f["latch_margin_ns"] == pytest.approx(30 - 2.6, abs=1e-3)


@pytest.mark.parametrize("lags", both_orders(1 * NS, 5 * NS))
def test_slowest_latch_close(lags):
    f = seqbench.timing_figures(timing_waves(latb_lags=lags))
    assert f["lat_close_ns"] == pytest.approx(6.6, abs=1e-3)
    assert f["latch_margin_ns"] == pytest.approx(50 - 6.6, abs=1e-3)


@pytest.mark.parametrize("to_pg", both_orders(50 * NS, 35 * NS))
def test_least_lat_to_pg_and_latest_pg(to_pg):
    f = seqbench.timing_figures(timing_waves(to_pg=to_pg))
    assert f["lat_to_pg_ns"] == pytest.approx(85, abs=1e-3)
    assert f["clk_to_pg_ns"] == pytest.approx(653, abs=1e-3)


@pytest.mark.parametrize("to_pg", both_orders(50 * NS, 90 * NS))
def test_latest_clk_to_pg_and_pb(to_pg):
    f = seqbench.timing_figures(timing_waves(to_pg=to_pg))
    assert f["clk_to_pg_ns"] == pytest.approx(693, abs=1e-3)
    assert f["clk_to_pb_ns"] == pytest.approx(743, abs=1e-3)
    assert f["lat_to_pg_ns"] == pytest.approx(100, abs=1e-3)


@pytest.mark.parametrize("to_pb", both_orders(50 * NS, 31 * NS))
def test_least_pg_to_pb(to_pb):
    assert seqbench.timing_figures(timing_waves(to_pb=to_pb))["pg_to_pb_ns"] == pytest.approx(31, abs=1e-3)


def test_window_is_the_last_and_startup_error_is_against_it():
    f = seqbench.timing_figures(timing_waves(widths=[630 * NS, 600 * NS, 600 * NS]))
    assert f["t_eval_ns"] == pytest.approx(600, abs=1e-3)
    assert f["startup_width_error_pct"] == pytest.approx(5.0, abs=1e-4)
    f = seqbench.timing_figures(timing_waves(widths=[600 * NS, 600 * NS, 630 * NS]))
    assert f["t_eval_ns"] == pytest.approx(630, abs=1e-3)
    assert f["startup_width_error_pct"] == pytest.approx(100 * 30 / 630, abs=1e-4)


# Start-up, windows and TE

@pytest.mark.parametrize("name", ["eval", "lat", "pg", "pb"])
def test_a_pulse_before_the_first_clk_edge_is_a_glitch(name):
    late = FIRST - 10 * NS
    f = seqbench.timing_figures(timing_waves(extra={name: pulse(late - 5 * NS, late)}))
    assert f["startup_glitches"] == 1


@pytest.mark.parametrize("name", ["eval", "lat", "pg", "pb"])
def test_a_second_pulse_in_a_period_is_a_window_error(name):
    # after CLK, PG and PB have fallen
    at = FIRST + PERIOD + 12 * US
    f = seqbench.timing_figures(timing_waves(extra={name: pulse(at, at + 10 * NS)}))
    assert f == {"startup_glitches": 0.0, "window_errors": 1.0}


def test_a_missing_pulse_in_each_of_two_periods_is_two_errors():
    # PG one period and PB another never rise, so each period lacks one pulse
    d = timing_waves()
    time = d["time"]
    for name, k in (("pg", 0), ("pb", 2)):
        start, stop = FIRST + k * PERIOD, FIRST + (k + 1) * PERIOD
        inside = (time > start) & (time < stop)
        d[f"v({name})"][inside] = 0.0
    assert seqbench.timing_figures(d)["window_errors"] == 2


@pytest.mark.parametrize("after, drops", [(0.09 * US, False), (0.11 * US, True)])
def test_eval_dropping_while_te_is_high(after, drops):
    at = TE_AT + EDGE / 2 + after
    d = timing_waves(extra={"eval": [(at, 0.0), (at + 5 * NS, VDD)]})
    assert (seqbench.timing_figures(d)["te_drops"] > 0) == drops


def test_lat_dropping_while_te_is_high():
    at = 90 * US
    assert seqbench.timing_figures(timing_waves(extra={"lat": [(at, 0.0), (at + 10 * NS, VDD)]}))["te_drops"] > 0


@pytest.mark.parametrize("te", [FIRST + 2 * PERIOD, FIRST + 1.75 * PERIOD])
def test_two_edges_and_a_whole_period_are_enough(te):
    f = seqbench.timing_figures(timing_waves(periods=2, te=(te,), widths=[620 * NS, 600 * NS]))
    assert f["window_errors"] == 0 and f["t_eval_ns"] == pytest.approx(600, abs=1e-3)
    assert f["startup_width_error_pct"] == pytest.approx(100 * 20 / 600, abs=1e-4)


# Inputs that must fail

@pytest.mark.parametrize("waves, says", [
    (lambda: timing_waves(periods=1, te=(FIRST + PERIOD,)),
     "1 CLK edges and 1 whole periods before TE rises; the figures need two edges and a whole period"),
    (lambda: timing_waves(periods=1, te=(FIRST + 0.5 * PERIOD,)), "1 CLK edges and 0 whole periods before TE rises"),
    (lambda: timing_waves(te=(TE_AT - 2 * PERIOD - US, TE_AT)), "TE rises 2 times"),
    (lambda: timing_waves(te=()), "TE rises 0 times"),
    (lambda: dict(timing_waves(), **{"v(clk)": np.zeros(len(timing_waves()["time"]))}), "CLK never rises"),
    (lambda: dict(timing_waves(current=-CURRENT)), "the supply takes in"),
])
def test_bad_timing_waves_fail(waves, says):
    with pytest.raises(MeasureError, match=says):
        seqbench.timing_figures(waves())


def test_supply_ending_at_zero_fails():
    d = timing_waves()
    d["v(vdd)"] = np.zeros_like(d["time"])
    with pytest.raises(MeasureError, match="VDD ends at 0 V"):
        seqbench.timing_figures(d)


@pytest.mark.parametrize("weak", [0, 2])
def test_lat_pulse_under_90_percent_fails(weak):
    peaks = [VDD] * 3
    peaks[weak] = 0.8 * VDD
    with pytest.raises(MeasureError):
        seqbench.timing_figures(timing_waves(lat_peak=peaks))


@pytest.mark.parametrize("damage, says", [
    ("column", r"no column v\(latb\)"),
    ("garble", "not a number"),
    ("short", "values where the header names"),
    ("missing", "no such file"),
])
def test_bad_timing_file_fails(tmp_path, damage, says):
    path = tmp_path / "timing.dat"
    if damage != "missing":
        write(path, timing_waves())
    text = path.read_text() if path.exists() else ""
    if damage == "column":
        path.write_text(text.replace("v(latb)", "v(latx)", 1))
    if damage in ("garble", "short"):
        lines = text.splitlines()
        lines[20] = lines[20].replace("e", "x", 1) if damage == "garble" else lines[20].rsplit(" ", 1)[0]
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=says):
        seqbench.timing(path, Q4, ("tt", 3.3, 27.0))


# Against the prediction

def test_prediction_error_at_the_sizing_point_only():
    predicted = yaml.safe_load(Q4.read_text())["sequencer"]["predicted"]["t_eval_ns"]
    figures = {"t_eval_ns": 630.0}
    out = seqbench.prediction_error(figures, Q4, ("tt", 3.3, 27.0))
    assert out["t_eval_predicted_ns"] == pytest.approx(predicted)
    assert out["t_eval_error_pct"] == pytest.approx(100 * (630 - predicted) / predicted)
    assert seqbench.prediction_error({"t_eval_ns": 2 * predicted - 630}, Q4, ("tt", 3.3, 27.0))["t_eval_error_pct"] \
        == pytest.approx(out["t_eval_error_pct"])
    assert seqbench.prediction_error(figures, Q4, ("tt", 3.3 + 4e-7, 27.0))
    for point in [("ss", 3.3, 27.0), ("tt", 3.3 + 2e-6, 27.0), ("tt", 3.0, 27.0), ("tt", 3.3, 85.0)]:
        assert seqbench.prediction_error(figures, Q4, point) == {}
    assert seqbench.prediction_error({}, Q4, ("tt", 3.3, 27.0)) == {}


def q4_edited(tmp_path, *keys, value=None):
    """designs/q4/sizes.yaml with the key at keys set to value, or dropped when value is None."""
    data = copy.deepcopy(yaml.safe_load(Q4.read_text()))
    node = data
    for key in keys[:-1]:
        node = node[key]
    if value is None:
        del node[keys[-1]]
    else:
        node[keys[-1]] = value
    path = tmp_path / "sizes.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


@pytest.mark.parametrize("keys", [("sequencer", "predicted"), ("sequencer",)])
def test_sizes_without_a_prediction_fail(tmp_path, keys):
    with pytest.raises(MeasureError, match=r"no predicted t_eval \(sequencer.predicted.t_eval_ns\)"):
        seqbench.prediction_error({"t_eval_ns": 600.0}, q4_edited(tmp_path, *keys), ("tt", 3.3, 27.0))


def test_missing_or_bad_sizes_fail(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        seqbench.prediction_error({"t_eval_ns": 600.0}, tmp_path / "none.yaml", ("tt", 3.3, 27.0))
    bad = q4_edited(tmp_path, "sequencer", "predicted", "t_eval_ns", value="fast")
    with pytest.raises(MeasureError, match="predicted.t_eval_ns: 'fast' is not a number"):
        seqbench.prediction_error({"t_eval_ns": 600.0}, bad, ("tt", 3.3, 27.0))


# Decide bench

D_FIRST, D_STOP = 5 * US, 60 * US
ON, LAT_AFTER = 3 * NS, 553 * NS     # EVAL and LAT rise ON after CLK; LAT falls LAT_AFTER after CLK
TAPS = (1, 15)
WANT = (False, True, False)


def clk_at(k):
    return D_FIRST + k * PERIOD


def eval_rise(k):
    return clk_at(k) + ON


def lat_fall(k):
    return clk_at(k) + LAT_AFTER


def decide_waves(moves=None, clocks=3, windows=3):
    """The decide bench's waves. moves: {tap: {conversion: [(time after EVAL rises, high)]}} of the sharpener
    output; by default it decides 100 ns after EVAL rises. The latch's bit takes the output's state as LAT falls."""
    moves = moves or {}
    # TE holds EVAL and LAT high until 2 us
    edges = {"clk": [], "eval": [(EDGE, VDD), (2 * US, 0.0)], "lat": [(EDGE, VDD), (2 * US, 0.0)]}
    for k in range(clocks):
        edges["clk"] += pulse(clk_at(k), clk_at(k) + HIGH)
        if k < windows:
            edges["eval"] += pulse(eval_rise(k), clk_at(k) + 603 * NS)
            edges["lat"] += pulse(eval_rise(k), lat_fall(k))
    for tap in TAPS:
        out = []
        for k, want in enumerate(WANT):
            steps = moves.get(tap, {}).get(k, [(100 * NS, want)])
            out += [(eval_rise(k) + after, VDD if high else 0.0) for after, high in steps]
        edges[f"out{tap}"] = out
    time = np.array(sorted(corners(*edges.values()) | {D_STOP}))
    d = {"time": time, "v(clk)": pwl(time, edges["clk"]), "v(eval)": pwl(time, edges["eval"]),
         "v(lat)": pwl(time, edges["lat"]), "v(vdd)": np.full_like(time, VDD)}
    for tap in TAPS:
        out = pwl(time, edges[f"out{tap}"])
        bits = [(lat_fall(k) + 2 * NS, VDD if np.interp(lat_fall(k), time, out) >= VDD / 2 else 0.0) for k in range(3)]
        d[f"v(vin{tap})"] = np.full_like(time, 1.0)
        d[f"v(x{tap}.out)"] = out
        d[f"v(t{tap})"] = pwl(time, bits)
    return d


def margin(k, after):
    """The margin in ns of a decision `after` s past EVAL rising in conversion k."""
    return (lat_fall(k) - eval_rise(k) - after) / NS


def test_decisions_in_time():
    f = seqbench.decide_figures(decide_waves(), TAPS)
    names = ["margin_01_up_ns", "margin_01_down_ns", "margin_15_up_ns", "margin_15_down_ns"]
    assert sorted(f) == sorted(names + ["margin_ns", "decision_errors"])
    for name in names:
        assert f[name] == pytest.approx(margin(1, 100 * NS), abs=1e-3)
    assert f["margin_ns"] == pytest.approx(450, abs=1e-3) and f["decision_errors"] == 0


@pytest.mark.parametrize("slow", [(1, 1), (15, 1), (1, 2), (15, 2)])
def test_least_margin_over_both_slices_and_both_tests(slow):
    tap, k = slow
    quick = {t: {c: [(50 * NS, w)] for c, w in enumerate(WANT)} for t in TAPS}
    quick[tap][k] = [(400 * NS, WANT[k])]
    f = seqbench.decide_figures(decide_waves(quick), TAPS)
    assert f["margin_ns"] == pytest.approx(margin(k, 400 * NS), abs=1e-3)
    assert f[f"margin_{tap:02d}_{'up' if WANT[k] else 'down'}_ns"] == pytest.approx(150, abs=1e-3)
    assert f["decision_errors"] == 0


@pytest.mark.parametrize("k", [1, 2])
@pytest.mark.parametrize("after, sign", [(-1 * NS, 1), (1 * NS, -1)])
def test_decision_just_before_and_just_after_lat_falls(k, after, sign):
    when = LAT_AFTER - ON + after
    d = decide_waves({15: {k: [(when, WANT[k])]}})
    f = seqbench.decide_figures(d, TAPS)
    assert f["margin_ns"] == pytest.approx(sign * 1.0, abs=1e-3)
    assert f["decision_errors"] == (1 if sign < 0 else 0)


def test_no_decision_is_minus_the_period():
    f = seqbench.decide_figures(decide_waves({1: {1: []}}), TAPS)
    # the output stays low through the up test, so it also stays low for the down test that follows
    assert f["margin_01_up_ns"] == pytest.approx(-(clk_at(2) - eval_rise(1)) / NS, abs=1e-3)
    assert f["margin_01_up_ns"] < -0.99 * PERIOD / NS
    assert f["margin_ns"] == f["margin_01_up_ns"] and f["decision_errors"] == 1


def test_no_decision_in_the_last_conversion_runs_to_the_end():
    f = seqbench.decide_figures(decide_waves({15: {2: []}}), TAPS)
    assert f["margin_15_down_ns"] == pytest.approx(-(D_STOP - eval_rise(2)) / NS, abs=1e-3)
    assert f["decision_errors"] == 1


def test_a_decision_that_turns_back_before_lat_falls_is_an_error():
    d = decide_waves({1: {1: [(100 * NS, True), (300 * NS, False)]}})
    f = seqbench.decide_figures(d, TAPS)
    assert f["margin_01_up_ns"] < 0 and f["margin_ns"] == f["margin_01_up_ns"]
    assert f["decision_errors"] == 1


def test_a_decision_that_turns_back_and_late_again():
    d = decide_waves({1: {1: [(100 * NS, True), (300 * NS, False), (LAT_AFTER - ON + 20 * NS, True)]}})
    f = seqbench.decide_figures(d, TAPS)
    assert f["margin_01_up_ns"] == pytest.approx(-20, abs=1e-3)
    assert f["decision_errors"] == 1


def test_a_decision_that_turns_back_and_right_again_in_time():
    d = decide_waves({15: {2: [(100 * NS, False), (150 * NS, True), (300 * NS, False)]}})
    f = seqbench.decide_figures(d, TAPS)
    assert f["margin_15_down_ns"] == pytest.approx(margin(2, 300 * NS), abs=1e-3)
    assert f["decision_errors"] == 0


def test_decision_margin_directly():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    up_at_1_5 = np.array([0.0, 0.0, 2.0, 2.0, 2.0, 2.0])
    assert seqbench.decision_margin(time, up_at_1_5, 1.0, True, 0.5, 3.0, 5.0) == pytest.approx(1.5)
    assert seqbench.decision_margin(time, up_at_1_5, 1.0, True, 0.5, 1.0, 5.0) == pytest.approx(-0.5)
    assert seqbench.decision_margin(time, np.zeros(6), 1.0, True, 0.5, 3.0, 5.0) == pytest.approx(-4.5)
    back = np.array([0.0, 2.0, 0.0, 0.0, 0.0, 0.0])
    assert seqbench.decision_margin(time, back, 1.0, True, 0.5, 3.0, 5.0) == pytest.approx(-4.5)


@pytest.mark.parametrize("clocks, windows, says", [
    (2, 2, "CLK rises 2 times"),
    (4, 3, "CLK rises 4 times"),
    (3, 2, "no EVAL window or no LAT edge after CLK at 45.000 us"),
])
def test_bad_decide_waves_fail(clocks, windows, says):
    with pytest.raises(MeasureError, match=says):
        seqbench.decide_figures(decide_waves(clocks=clocks, windows=windows), TAPS)


def test_decide_reads_its_slices_from_the_file(tmp_path):
    path = write(tmp_path / "decide.dat", decide_waves())
    assert seqbench.decide_columns(path) == [1, 15]
    assert seqbench.decide(path) == pytest.approx(seqbench.decide_figures(decide_waves(), TAPS), abs=1e-9)


@pytest.mark.parametrize("damage, says", [
    ("no vin", r"no v\(vinK\) column"),
    ("no out", r"no column v\(x15.out\)"),
    ("no bit", r"no column v\(t1\)"),
    ("garble", "not a number"),
    ("missing", "no such file"),
])
def test_bad_decide_file_fails(tmp_path, damage, says):
    path = tmp_path / "decide.dat"
    if damage != "missing":
        text = write(path, decide_waves()).read_text()
        change = {"no vin": ("v(vin", "v(vx"), "no out": ("v(x15.out)", "v(x15.outx)"), "no bit": ("v(t1)", "v(tx)")}
        if damage in change:
            path.write_text(text.replace(*change[damage]))
        if damage == "garble":
            lines = text.splitlines()
            lines[7] = lines[7].replace("e", "x", 1)
            path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=says):
        seqbench.decide(path)


# Command line

@pytest.fixture
def point(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    return monkeypatch


def printed(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def test_timing_post_prints_every_figure(tmp_path, point, capsys):
    write(tmp_path / "timing.dat", timing_waves())
    assert seqbench.main(["timing", str(Q4)]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["t_eval_ns"] == pytest.approx(600, abs=1e-3)
    assert "t_eval_error_pct" in figures and "t_eval_predicted_ns" in figures
    point.setenv("SIGNOFF_PROCESS", "ss")
    assert seqbench.main(["timing", str(Q4), str(tmp_path / "timing.dat")]) == 0
    assert "t_eval_error_pct" not in printed(capsys.readouterr().out)


def test_decide_post_prints_every_figure(tmp_path, point, capsys):
    write(tmp_path / "decide.dat", decide_waves())
    assert seqbench.main(["decide"]) == 0
    assert printed(capsys.readouterr().out)["margin_ns"] == pytest.approx(450, abs=1e-3)


@pytest.mark.parametrize("unset", ["SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP"])
def test_timing_post_needs_the_point(tmp_path, point, capsys, unset):
    write(tmp_path / "timing.dat", timing_waves())
    point.delenv(unset)
    assert seqbench.main(["timing", str(Q4)]) == 1
    assert "SIGNOFF_PROCESS, SIGNOFF_VDD and SIGNOFF_TEMP" in capsys.readouterr().err
    if unset != "SIGNOFF_PROCESS":
        point.setenv(unset, "x")
        assert seqbench.main(["timing", str(Q4)]) == 1


def test_timing_post_without_a_prediction_exits_1(tmp_path, point, capsys):
    write(tmp_path / "timing.dat", timing_waves())
    assert seqbench.main(["timing", str(q4_edited(tmp_path, "sequencer", "predicted"))]) == 1
    err = capsys.readouterr().err
    assert err.startswith("torsiz.seqbench timing: ") and "no predicted t_eval" in err and err.count("\n") == 1


def test_missing_files_exit_1(tmp_path, point, capsys):
    assert seqbench.main(["decide"]) == 1
    assert seqbench.main(["timing", str(Q4)]) == 1
    err = capsys.readouterr().err.splitlines()
    assert len(err) == 2 and all("no such file" in line for line in err)


@pytest.mark.parametrize("argv", [[], ["timing"], ["timing", "a", "b", "c"], ["decide", "a", "b"], ["trip"]])
def test_usage_exits_2(argv, capsys):
    assert seqbench.main(argv) == 2
    assert capsys.readouterr().err.startswith("usage: ")


@pytest.mark.parametrize("argv", [["decide"], ["timing", str(Q4)]])
def test_no_file_and_no_signoff_dir_exits_2(argv, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    for name, value in (("SIGNOFF_PROCESS", "tt"), ("SIGNOFF_VDD", "3.3"), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, value)
    assert seqbench.main(argv) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err
