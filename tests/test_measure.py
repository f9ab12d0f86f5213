"""The bench post scripts: crossings, the worst off current, and inputs that must fail."""

import re

import numpy as np
import pytest

from torsiz import measure
from torsiz.errors import MeasureError

HEADER = " v-sweep v(vin) v(q) v(out) v(vdd) i(vdd)\n"


def trip_file(tmp_path, vin, q, out, vdd=3.3, i=None):
    i = np.full(len(vin), -1e-6) if i is None else i
    rows = [f"{k:e} {a:e} {b:e} {c:e} {vdd:e} {d:e}" for k, (a, b, c, d) in enumerate(zip(vin, q, out, i))]
    path = tmp_path / "trip.dat"
    path.write_text(HEADER + "\n".join(rows) + "\n")
    return path


def ideal(vin, trip, vdd=3.3, gain=10.0):
    """An inverter of finite gain about trip: out = trip - gain (vin - trip), clipped to the rails."""
    return np.clip(trip - gain * (vin - trip), 0, vdd)


def test_trip_reads_both_crossings(tmp_path):
    vin = np.linspace(0, 3.3, 3301)
    q = ideal(vin, 1.6)
    out = ideal(q, 1.62)                 # the sharpener's threshold is 1.62 V
    i = -1e-6 * (1 + vin)                 # supply current 1 uA + 1 uA/V
    figures = measure.trip(trip_file(tmp_path, vin, q, out, i=i))
    assert figures["q_trip_v"] == pytest.approx(1.6, abs=1e-6)
    # OUT = 1.65 V where q = 1.62 - 0.03/10 = 1.617 V, that is where vin = 1.6 - 0.017/10 V
    assert figures["out_trip_v"] == pytest.approx(1.5983, abs=1e-6)
    assert figures["trip_gap_mv"] == pytest.approx(abs(figures["out_trip_v"] - 1.6) * 1e3, rel=1e-9)
    assert figures["i_cell_trip_ua"] == pytest.approx(2.6, rel=1e-4)


def test_gap_is_absolute_in_both_orders(tmp_path):
    vin = np.linspace(0, 3.3, 3301)
    q = ideal(vin, 1.6)
    low = measure.trip(trip_file(tmp_path, vin, q, ideal(q, 2.1)))    # OUT trips first, at vin = 1.5455 V
    high = measure.trip(trip_file(tmp_path, vin, q, ideal(q, 1.1)))   # OUT trips after, at vin = 1.6555 V
    assert low["trip_gap_mv"] > 0 and high["trip_gap_mv"] > 0
    assert low["out_trip_v"] < 1.6 < high["out_trip_v"]
    assert low["trip_gap_mv"] == pytest.approx(54.5, abs=1e-6) and high["trip_gap_mv"] == pytest.approx(55.5, abs=1e-6)


def test_crossing_interpolates_and_takes_the_first():
    x = np.array([0.0, 1.0, 2.0, 3.0])
    assert measure.crossing(x, np.array([1.0, 1.0, -1.0, -1.0]))[0] == pytest.approx(1.5)
    assert measure.crossing(x, np.array([-1.0, 3.0, -1.0, 1.0]))[0] == pytest.approx(0.25)
    assert measure.crossing(x, np.array([1.0, 0.0, -1.0, -1.0]))[0] == 1.0
    # just past the end: the level is crossed only between the last two points
    assert measure.crossing(x, np.array([1.0, 1.0, 1.0, -1e-9]))[0] == pytest.approx(3.0, abs=1e-8)


@pytest.mark.parametrize("y", [[1.0, 1.0, 1.0, 1e-9], [-1.0, -2.0, -3.0, -4.0]])
def test_no_crossing_fails(y):
    with pytest.raises(MeasureError, match="never crosses"):
        measure.crossing(np.array([0.0, 1.0, 2.0, 3.0]), np.array(y))


def test_falling_sweep_fails():
    with pytest.raises(MeasureError, match="does not rise"):
        measure.crossing(np.array([0.0, 1.0, 1.0]), np.array([1.0, 0.0, -1.0]))


@pytest.mark.parametrize("text, says", [
    ("", "empty"),
    (HEADER, "0 sweep points"),
    (HEADER + "0 0 3.3 0 3.3 0\n", "1 sweep points"),
    (HEADER + "0 0 3.3 0 3.3\n1 1 0 3.3 3.3 0\n", "5 values where the header names 6"),
    (HEADER + "0 0 3.3 0 3.3 0\n1 1 zero 3.3 3.3 0\n", "not a number"),
    (HEADER + "0 0 3.3 0 3.3 0\n1 1 nan 3.3 3.3 0\n", "not finite"),
    (HEADER.replace("v(out)", "v(o)") + "0 0 3.3 0 3.3 0\n1 1 0 3.3 3.3 0\n", "no column v(out)"),
])
def test_garbled_trip_file_fails(tmp_path, text, says):
    path = tmp_path / "trip.dat"
    path.write_text(text)
    with pytest.raises(MeasureError, match=re.escape(says)):
        measure.trip(path)


def test_missing_file_fails_exit_1(tmp_path, capsys):
    assert measure.main(["trip", str(tmp_path / "absent.dat")]) == 1
    assert "no such file" in capsys.readouterr().err


def test_itrip(tmp_path):
    vin = np.linspace(0, 3.3, 331)
    path = tmp_path / "itrip.dat"
    rows = [f"{v:e} {v:e} {o:e} 3.3 {-2e-6:e}" for v, o in zip(vin, ideal(vin, 1.55))]
    path.write_text(" v-sweep v(vin) v(out) v(vdd) i(vdd)\n" + "\n".join(rows) + "\n")
    figures = measure.itrip(path)
    assert figures["inv_trip_v"] == pytest.approx(1.55, abs=1e-9) and figures["i_trip_ua"] == pytest.approx(2.0)


@pytest.mark.parametrize("a, b, c, worst", [
    (-1e-12, -3e-12, -2e-12, 3e-3),
    (-3e-12, -1e-12, -2e-12, 3e-3),
    (-1e-12, -2e-12, -3e-12, 3e-3),
    (-2e-9, -1e-12, -1e-12, 2.0),
])
def test_off_takes_the_largest_supply_current(tmp_path, a, b, c, worst):
    path = tmp_path / "off.dat"
    path.write_text(f"i_vin0 = {a:e}\ni_vtap = {b:e}\ni_vvdd = {c:e}\n")
    assert measure.off(path)["i_off_na"] == pytest.approx(worst)


@pytest.mark.parametrize("text, says", [
    ("i_vin0 = 1e-12\ni_vtap = 1e-12\n", "no value of i_vvdd"),
    ("i_vin0 = 1e-12\ni_vtap = x\ni_vvdd = 1e-12\n", "i_vtap is not a number"),
    ("i_vin0 = 1e-12\ni_vtap = 1e-12\ni_vvdd = 1e-12\nError: measure failed\n", "unparsed line"),
    ("i_vin0 = 1e-12\ni_vin0 = 1e-12\ni_vtap = 1e-12\ni_vvdd = 1e-12\n", "given twice"),
])
def test_garbled_off_file_fails(tmp_path, text, says):
    path = tmp_path / "off.dat"
    path.write_text(text)
    with pytest.raises(MeasureError, match=says):
        measure.off(path)


def test_usage_and_no_folder_exit_2(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main([]) == 2 and measure.main(["nope"]) == 2 and measure.main(["trip"]) == 2


def sizes_with_predictions(tmp_path, cmp_sizes_text, points):
    lines = ["    predictions:"] + [f"    - {{vdd_v: {v}, temp_c: {t}, vm_v: {vm}, trip_v: {vm}}}" for v, t, vm in points]
    path = tmp_path / "sizes.yaml"
    path.write_text(cmp_sizes_text + "\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("predicted_v, error_lsb", [(1.6 + 0.0625 * 0.25, 0.25), (1.6 - 0.0625 * 0.3, 0.3)])
def test_predicted_error_in_lsb_both_senses(tmp_path, cmp_sizes_text, predicted_v, error_lsb):
    vin = np.linspace(0, 3.3, 3301)
    data = trip_file(tmp_path, vin, ideal(vin, 1.6), ideal(ideal(vin, 1.6), 1.6))
    sizes = sizes_with_predictions(tmp_path, cmp_sizes_text, [(3.3, 27, predicted_v), (3.0, 27, 1.0)])
    figures = measure.predicted(data, sizes, "cmp_tap08", "tt", 3.3, 27.0)
    assert figures["trip_error_lsb"] == pytest.approx(error_lsb, rel=1e-4)
    assert figures["predicted_v"] == pytest.approx(predicted_v)


@pytest.mark.parametrize("process, vdd, temp, says", [
    ("tt", 3.6, 27.0, "no prediction for tt, 3.6 V, 27 C"),
    ("ss", 3.3, 27.0, "no prediction for ss, 3.3 V, 27 C"),
])
def test_predicted_missing_point_fails(tmp_path, cmp_sizes_text, process, vdd, temp, says):
    vin = np.linspace(0, 3.3, 3301)
    data = trip_file(tmp_path, vin, ideal(vin, 1.6), ideal(ideal(vin, 1.6), 1.6))
    sizes = sizes_with_predictions(tmp_path, cmp_sizes_text, [(3.3, 27, 1.6)])
    with pytest.raises(MeasureError, match=says):
        measure.predicted(data, sizes, "cmp_tap08", process, vdd, temp)


def test_predicted_post_exits_1_without_the_point(tmp_path, cmp_sizes_text, monkeypatch, capsys):
    vin = np.linspace(0, 3.3, 3301)
    trip_file(tmp_path, vin, ideal(vin, 1.6), ideal(ideal(vin, 1.6), 1.6))
    sizes = sizes_with_predictions(tmp_path, cmp_sizes_text, [(3.3, 27, 1.6)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "3.0")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert measure.main(["predicted", str(sizes), "cmp_tap08"]) == 1
    assert "no prediction for tt, 3 V, 27 C" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    assert measure.main(["predicted", str(sizes), "cmp_tap08"]) == 0
    monkeypatch.delenv("SIGNOFF_TEMP")
    assert measure.main(["predicted", str(sizes), "cmp_tap08"]) == 1
