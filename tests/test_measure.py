"""The bench post scripts: crossings, the worst off current, and inputs that must fail."""

import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest
import yaml

from torsiz import measure
from torsiz.errors import MeasureError
from conftest import ROOT

Q4 = ROOT / "designs" / "q4" / "sizes.yaml"
TABLES = ROOT / "build" / "tables"
FAULTS = ROOT / "tests" / "faults"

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
    (-1e-12, 3e-12, -2e-12, 3e-3),
    (3e-12, -1e-12, -2e-12, 3e-3),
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


def q4_with_prediction(tmp_path, predicted_v):
    """A copy of q4's sizes file whose slice08 predicts predicted_v at tt, 3.3 V, 27 C."""
    data = yaml.safe_load(Q4.read_text())
    for item in data["cells"]["slice08"]["predictions"]:
        if (item["vdd_v"], item["temp_c"]) == (3.3, 27):
            item["vm_v"] = item["trip_v"] = predicted_v
    path = tmp_path / "sizes.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


@pytest.mark.parametrize("predicted_v, error_lsb", [(1.6 + 0.0625 * 0.25, 0.25), (1.6 - 0.0625 * 0.3, 0.3)])
def test_predicted_error_in_lsb_both_senses(tmp_path, predicted_v, error_lsb):
    vin = np.linspace(0, 3.3, 3301)
    data = trip_file(tmp_path, vin, ideal(vin, 1.6), ideal(ideal(vin, 1.6), 1.6))
    sizes = q4_with_prediction(tmp_path, predicted_v)
    figures = measure.predicted(data, sizes, "slice08", "tt", 3.3, 27.0)
    assert figures["trip_error_lsb"] == pytest.approx(error_lsb, rel=1e-4)
    assert figures["predicted_v"] == pytest.approx(predicted_v)


@pytest.mark.parametrize("process, vdd, temp, says", [
    ("tt", 3.45, 27.0, "no prediction for tt, 3.45 V, 27 C"),
    ("ss", 3.3, 27.0, "no prediction for ss, 3.3 V, 27 C"),
])
def test_predicted_missing_point_fails(tmp_path, process, vdd, temp, says):
    vin = np.linspace(0, 3.3, 3301)
    data = trip_file(tmp_path, vin, ideal(vin, 1.6), ideal(ideal(vin, 1.6), 1.6))
    with pytest.raises(MeasureError, match=says):
        measure.predicted(data, Q4, "slice08", process, vdd, temp)


def test_predicted_post_exits_1_without_the_point(tmp_path, monkeypatch, capsys):
    vin = np.linspace(0, 3.3, 3301)
    trip_file(tmp_path, vin, ideal(vin, 1.6), ideal(ideal(vin, 1.6), 1.6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "3.45")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert measure.main(["predicted", str(Q4), "slice08"]) == 1
    assert "no prediction for tt, 3.45 V, 27 C" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    assert measure.main(["predicted", str(Q4), "slice08"]) == 0
    monkeypatch.delenv("SIGNOFF_TEMP")
    assert measure.main(["predicted", str(Q4), "slice08"]) == 1


def test_predicted_on_a_comparator_without_flash_fails(tmp_path, cmp_sizes_text):
    """cmp_tap08's sizes file names no full scale, so its LSB is unknown."""
    vin = np.linspace(0, 3.3, 3301)
    data = trip_file(tmp_path, vin, ideal(vin, 1.6), ideal(ideal(vin, 1.6), 1.6))
    sizes = tmp_path / "cmp_tap08.yaml"
    sizes.write_text(cmp_sizes_text + "    predictions:\n    - {vdd_v: 3.3, temp_c: 27, vm_v: 1.6, trip_v: 1.6}\n")
    with pytest.raises(MeasureError, match="no flash block"):
        measure.predicted(data, sizes, "cmp_tap08", "tt", 3.3, 27.0)


# Slices

SLICE_HEADER = " v-sweep v(vin) v(q) v(t) v(vdd) i(vdd)\n"


def slice_file(tmp_path, vin, q, t, vdd=3.3, i=None, header=SLICE_HEADER):
    i = np.full(len(vin), -1e-6) if i is None else i
    rows = [f"{k:e} {a:e} {b:e} {c:e} {vdd:e} {d:e}" for k, (a, b, c, d) in enumerate(zip(vin, q, t, i))]
    path = tmp_path / "trip.dat"
    path.write_text(header + "\n".join(rows) + "\n")
    return path


def latch_of(vin, trip, vdd=3.3):
    """T of a slice whose latch follows the sharpener: high above trip."""
    return np.where(vin > trip, vdd, 0.0)


@pytest.fixture
def slices_yaml(tmp_path):
    """A copy of q4's sizes file; slice08's tap is 1.6 V."""
    path = tmp_path / "slices.yaml"
    path.write_text(Q4.read_text())
    return path


def test_slice_reads_both_trips_and_the_tap_error(tmp_path, slices_yaml):
    vin = np.linspace(0, 3.3, 6601)
    i = -1e-6 * (1 + vin)
    data = slice_file(tmp_path, vin, ideal(vin, 1.61), latch_of(vin, 1.61262), i=i)
    figures = measure.slice_trip(data, slices_yaml, "slice08")
    assert figures["q_trip_v"] == pytest.approx(1.61, abs=1e-6)
    assert figures["tap_error_lsb"] == pytest.approx(0.01 / 0.0625, rel=1e-4)
    # T steps between the points at 1.6125 V and 1.613 V: the crossing is their middle
    assert figures["t_trip_v"] == pytest.approx(1.61275, abs=1e-6)
    assert figures["trip_gap_mv"] == pytest.approx(2.75, abs=1e-3)
    assert figures["i_cell_trip_ua"] == pytest.approx(2.61, rel=1e-4)


@pytest.mark.parametrize("q_trip, error_lsb", [(1.6 - 0.0625 * 0.26, 0.26), (1.6 + 0.0625 * 0.24, 0.24)])
def test_slice_tap_error_both_senses_about_a_quarter_lsb(tmp_path, slices_yaml, q_trip, error_lsb):
    vin = np.linspace(0, 3.3, 6601)
    data = slice_file(tmp_path, vin, ideal(vin, q_trip), latch_of(vin, q_trip))
    assert measure.slice_trip(data, slices_yaml, "slice08")["tap_error_lsb"] == pytest.approx(error_lsb, rel=1e-3)


@pytest.mark.parametrize("t_trip, gap_mv", [(1.55012, 49.75), (1.65012, 50.25)])
def test_slice_gap_both_orders(tmp_path, slices_yaml, t_trip, gap_mv):
    """T steps between sweep points 0.5 mV apart and crosses at their middle, below and above the Q trip."""
    vin = np.linspace(0, 3.3, 6601)
    data = slice_file(tmp_path, vin, ideal(vin, 1.6), latch_of(vin, t_trip))
    assert measure.slice_trip(data, slices_yaml, "slice08")["trip_gap_mv"] == pytest.approx(gap_mv, abs=1e-6)


def test_slice_lsb_comes_from_the_sizes_file(tmp_path, slices_yaml):
    """A full scale of 0.6 V to 2.6 V: the LSB is 125 mV, and tap 8 is still at 1.6 V."""
    text = slices_yaml.read_text().replace("fs_v: [1.1, 2.1]", "fs_v: [0.6, 2.6]")
    slices_yaml.write_text(text.replace("lsb_v: 0.0625", "lsb_v: 0.125"))
    vin = np.linspace(0, 3.3, 6601)
    data = slice_file(tmp_path, vin, ideal(vin, 1.625), latch_of(vin, 1.625))
    assert measure.slice_trip(data, slices_yaml, "slice08")["tap_error_lsb"] == pytest.approx(0.2, rel=1e-3)


@pytest.mark.parametrize("edit, says", [
    (lambda text: text.replace("lsb_v: 0.0625", "lsb_v: 0"), "lsb_v"),
    (lambda text: text.replace("lsb_v: 0.0625", "lsb_v: wide"), "lsb_v"),
    (lambda text: text.replace("bits: 4", "bits: 3"), "flash"),
    (lambda text: text.replace("kind: slice", "kind: buffer"), "is not a cell kind"),
])
def test_slice_bad_sizes_fail(tmp_path, slices_yaml, edit, says):
    slices_yaml.write_text(edit(slices_yaml.read_text()))
    vin = np.linspace(0, 3.3, 331)
    data = slice_file(tmp_path, vin, ideal(vin, 1.6), latch_of(vin, 1.6))
    with pytest.raises(MeasureError, match=says):
        measure.slice_trip(data, slices_yaml, "slice08")


def test_slice_without_flash_fails(tmp_path):
    vin = np.linspace(0, 3.3, 331)
    with pytest.raises(MeasureError, match="no flash block"):
        measure.slice_trip(slice_file(tmp_path, vin, ideal(vin, 1.6), latch_of(vin, 1.6)), without_flash(tmp_path), "slice08")


def test_slice_unknown_cell_fails(tmp_path, slices_yaml):
    vin = np.linspace(0, 3.3, 331)
    with pytest.raises(MeasureError, match="no cell slice16"):
        measure.slice_trip(slice_file(tmp_path, vin, ideal(vin, 1.6), latch_of(vin, 1.6)), slices_yaml, "slice16")


@pytest.mark.parametrize("q, t, says", [
    (lambda vin: np.full(len(vin), 3.4), lambda vin: latch_of(vin, 1.6), "never crosses"),
    (lambda vin: ideal(vin, 1.6), lambda vin: np.zeros(len(vin)), "never crosses 1.65"),
])
def test_slice_level_never_crossed_fails(tmp_path, slices_yaml, q, t, says):
    vin = np.linspace(0, 3.3, 331)
    with pytest.raises(MeasureError, match=says):
        measure.slice_trip(slice_file(tmp_path, vin, q(vin), t(vin)), slices_yaml, "slice08")


@pytest.mark.parametrize("text, says", [
    (SLICE_HEADER + "0 0 3.3 0 3.3 0\n1 1 0 t 3.3 0\n", "not a number"),
    (SLICE_HEADER.replace("v(t)", "v(out)") + "0 0 3.3 0 3.3 0\n1 1 0 3.3 3.3 0\n", "no column v(t)"),
    (SLICE_HEADER + "0 0 3.3 0 3.3 0\n", "1 sweep points"),
])
def test_garbled_slice_file_fails(tmp_path, slices_yaml, text, says):
    path = tmp_path / "trip.dat"
    path.write_text(text)
    with pytest.raises(MeasureError, match=re.escape(says)):
        measure.slice_trip(path, slices_yaml, "slice08")


def test_slice_post_exit_codes(tmp_path, slices_yaml, monkeypatch, capsys):
    vin = np.linspace(0, 3.3, 331)
    slice_file(tmp_path, vin, ideal(vin, 1.6), latch_of(vin, 1.6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["slice", str(slices_yaml), "slice08"]) == 0
    out = capsys.readouterr().out
    assert [line.split(" = ")[0] for line in out.splitlines()] == [
        "q_trip_v", "t_trip_v", "tap_error_lsb", "trip_gap_mv", "i_cell_trip_ua"]
    assert measure.main(["slice", str(slices_yaml), "slice08", str(tmp_path / "absent.dat")]) == 1
    err = capsys.readouterr().err
    assert "no such file" in err and len(err.strip().splitlines()) == 1
    assert measure.main(["slice", str(slices_yaml)]) == 2
    monkeypatch.delenv("SIGNOFF_DIR")
    assert measure.main(["slice", str(slices_yaml), "slice08"]) == 2


def test_predicted_reads_a_slice_trip_file(tmp_path, slices_yaml):
    vin = np.linspace(0, 3.3, 6601)
    data = slice_file(tmp_path, vin, ideal(vin, 1.6), latch_of(vin, 1.6))
    figures = measure.predicted(data, slices_yaml, "slice08", "tt", 3.3, 27.0)
    assert figures["predicted_v"] == pytest.approx(1.601223)
    assert figures["trip_error_lsb"] == pytest.approx(0.001223 / 0.0625, rel=1e-3)


# Hold

def hold_file(tmp_path, th=(3.3, 3.3), tl=(0.0, 0.0), vdd=3.3, extra=""):
    path = tmp_path / "hold.dat"
    path.write_text(f"th_min = {th[0]:e}\nth_max = {th[1]:e}\ntl_min = {tl[0]:e}\ntl_max = {tl[1]:e}\nvdd_v = {vdd:e}\n" + extra)
    return path


@pytest.mark.parametrize("th, tl, high, low", [
    ((3.0, 3.3), (0.0, 0.1), 0.3 / 3.3, 0.1 / 3.3),      # the high copy is worse
    ((3.2, 3.3), (0.0, 0.3), 0.1 / 3.3, 0.3 / 3.3),      # the low copy is worse
    ((3.3, 3.5), (-0.4, 0.0), 0.2 / 3.3, 0.4 / 3.3),     # beyond the rails counts too
])
def test_hold_takes_the_worst_copy(tmp_path, th, tl, high, low):
    figures = measure.hold(hold_file(tmp_path, th, tl))
    assert figures["hold_error_high_frac"] == pytest.approx(high)
    assert figures["hold_error_low_frac"] == pytest.approx(low)
    assert figures["hold_error_frac"] == pytest.approx(max(high, low))


@pytest.mark.parametrize("th_min, over", [(3.3 * 0.9 - 1e-3, True), (3.3 * 0.9 + 1e-3, False)])
def test_hold_about_the_limit(tmp_path, th_min, over):
    assert (measure.hold(hold_file(tmp_path, (th_min, 3.3)))["hold_error_frac"] > 0.1) is over


@pytest.mark.parametrize("text, says", [
    ("th_min = 3.3\nth_max = 3.3\ntl_min = 0\ntl_max = 0\n", "no value of vdd_v"),
    ("th_min = 3.3\nth_max = 3.3\ntl_min = 0\ntl_max = low\nvdd_v = 3.3\n", "tl_max is not a number"),
    ("th_min = 3.3\nth_max = 3.3\ntl_min = 0\ntl_max = 0\nvdd_v = 0\n", "not a supply"),
    ("th_min = 3.3\nth_max = 3.3\ntl_min = 0\ntl_max = 0\nvdd_v = 3.3\nError: measure failed\n", "unparsed line"),
])
def test_garbled_hold_file_fails(tmp_path, text, says):
    path = tmp_path / "hold.dat"
    path.write_text(text)
    with pytest.raises(MeasureError, match=says):
        measure.hold(path)


def test_hold_post_exit_codes(tmp_path, capsys):
    assert measure.main(["hold", str(hold_file(tmp_path))]) == 0
    assert "hold_error_frac = 0.000000e+00" in capsys.readouterr().out
    assert measure.main(["hold", str(tmp_path / "absent.dat")]) == 1
    assert len(capsys.readouterr().err.strip().splitlines()) == 1


# Latch

@pytest.mark.parametrize("one, zero, worst", [(-2e-11, -5e-11, 0.05), (-5e-11, -2e-11, 0.05), (-1.01e-9, -1e-12, 1.01)])
def test_latch_takes_the_larger_state(tmp_path, one, zero, worst):
    path = tmp_path / "latch.dat"
    path.write_text(f"i_hold1 = {one:e}\ni_hold0 = {zero:e}\n")
    assert measure.latch(path)["i_hold_na"] == pytest.approx(worst)


@pytest.mark.parametrize("text, says", [
    ("i_hold1 = -1e-12\n", "no value of i_hold0"),
    ("i_hold1 = -1e-12\ni_hold0 = nan\n", "not finite"),
    ("i_hold1 = -1e-12\ni_hold0 = -1e-12\ni_off = 0\n", "unparsed line"),
])
def test_garbled_latch_file_fails(tmp_path, text, says):
    path = tmp_path / "latch.dat"
    path.write_text(text)
    with pytest.raises(MeasureError, match=says):
        measure.latch(path)


def test_latch_post_missing_file_exit_1(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["latch"]) == 1
    assert "latch.dat: no such file" in capsys.readouterr().err


def test_off_reads_a_slice_off_file(tmp_path):
    """The slice's off bench prints the comparator's three names: the worst of three unequal copies."""
    path = tmp_path / "off.dat"
    path.write_text("i_vin0 = -5.38e-11\ni_vtap = -7.59e-11\ni_vvdd = -2.79e-11\n")
    assert measure.main(["off", str(path)]) == 0
    assert measure.off(path)["i_off_na"] == pytest.approx(0.0759)


# Transfer of the array

LSB = 0.0625
IDEAL = [1.1 + k * LSB for k in range(1, 16)]
RAMP = np.linspace(0, 3.3, 6601)          # 0.5 mV a row


def output_of(vin, trip, vdd=3.3, gain=200.0):
    """T of a comparator that rises through VDD/2 at trip, linear over 16.5 mV about it."""
    return np.clip(vdd / 2 + gain * (vin - trip), 0, vdd)


def transfer_file(tmp_path, trips, vin=RAMP, vdd=3.3, outputs=None, time=None):
    outputs = outputs or [output_of(vin, trip, vdd) for trip in trips]
    time = 1e-6 * np.arange(len(vin)) if time is None else time
    header = "time v(vin) " + " ".join(f"v(t{k})" for k in range(1, len(outputs) + 1)) + " v(vdd)"
    rows = [" ".join(f"{x:.9e}" for x in (time[i], v, *(t[i] for t in outputs), vdd)) for i, v in enumerate(vin)]
    path = tmp_path / "transfer.dat"
    path.write_text(header + "\n" + "\n".join(rows) + "\n")
    return path


def transfer_q4(path):
    return measure.transfer(path, Q4)


def moved(shifts):
    """The ideal trips with trip k moved by shifts[k] LSB."""
    return [t + shifts.get(k, 0) * LSB for k, t in enumerate(IDEAL, start=1)]


def test_transfer_of_ideal_trips(tmp_path):
    figures = transfer_q4(transfer_file(tmp_path, IDEAL))
    assert figures["missing_codes"] == 0 and figures["reversals"] == 0 and figures["code_ok"] == 1
    for name in ("dnl_peak_lsb", "offset_lsb", "gain_error_lsb"):
        assert figures[name] == pytest.approx(0, abs=1e-6), name
    assert [figures[f"t{k}_v"] for k in range(1, 16)] == pytest.approx(IDEAL, abs=1e-7)


def test_two_trips_in_the_wrong_order(tmp_path):
    """T5 trips a step before T4: the word T1..T3, T5 decodes to 2, so the codes run 3, 2, 5. Code 4 is missing and
    the step from 3 to 2 is a reversal. T4 - T3 = 2 LSB and T5 - T4 = -1 LSB, so DNL[3] = 1, DNL[4] = -2, DNL[5] = 1."""
    trips = moved({4: 1, 5: -1})
    figures = transfer_q4(transfer_file(tmp_path, trips))
    assert figures["missing_codes"] == 1 and figures["reversals"] == 1 and figures["code_ok"] == 0
    assert figures["dnl_peak_lsb"] == pytest.approx(2, abs=1e-5)
    assert figures["t4_v"] == pytest.approx(trips[3], abs=1e-7) and figures["t5_v"] == pytest.approx(trips[4], abs=1e-7)


def test_every_figure_printed_when_trips_cross(tmp_path, capsys):
    assert measure.main(["transfer", str(Q4), str(transfer_file(tmp_path, moved({8: 1.2, 9: -0.2})))]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == ["missing_codes", "reversals", "dnl_peak_lsb", "offset_lsb", "gain_error_lsb", "code_ok",
                     *(f"t{k}_v" for k in range(1, 16))]


@pytest.mark.parametrize("codes, missing, reversals", [
    (list(range(16)), 0, 0),
    ([0, 1, 2, 3, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15], 1, 0),         # a skip up, no step down
    ([0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14], 1, 0),           # the end code never comes
    ([0, 1, 2, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15], 0, 1),  # a step back, every code seen
    ([0, 2, 1, 3, 4, 6, 5, 7, 8, 9, 10, 11, 12, 13, 14, 15], 0, 2),
])
def test_missing_codes_and_reversals_counted(codes, missing, reversals):
    figures = measure.transfer_figures(IDEAL, codes, 1.1, LSB)
    assert figures["missing_codes"] == missing and figures["reversals"] == reversals
    assert figures["code_ok"] == (1 if missing == 0 and reversals == 0 else 0)


def test_a_comparator_that_falls_back_gives_a_reversal(tmp_path):
    """T3 rises at its trip, falls back 10 mV later and rises again 20 mV after that: the codes run 3, 2, 3."""
    trips = list(IDEAL)
    outputs = [output_of(RAMP, trip) for trip in trips]
    outputs[2] = np.where((RAMP > trips[2] + 0.010) & (RAMP < trips[2] + 0.030), 0.0, outputs[2])
    figures = transfer_q4(transfer_file(tmp_path, trips, outputs=outputs))
    assert figures["reversals"] == 1 and figures["missing_codes"] == 0 and figures["code_ok"] == 0
    assert figures["t3_v"] == pytest.approx(trips[2], abs=1e-7)


@pytest.mark.parametrize("shift, peak", [(0.51, 0.51), (0.49, 0.49), (-0.51, 0.51), (-0.49, 0.49)])
def test_dnl_about_half_an_lsb(tmp_path, shift, peak):
    """T8 moved by shift LSB, T1 and T15 kept: LSBavg stays 62.5 mV, DNL[7] = shift and DNL[8] = -shift."""
    dnl = transfer_q4(transfer_file(tmp_path, moved({8: shift})))["dnl_peak_lsb"]
    assert dnl == pytest.approx(peak, abs=1e-5)
    assert (dnl > 0.5) is (peak > 0.5)


@pytest.mark.parametrize("shifts", [{3: 0.3, 12: -0.45}, {3: -0.45, 12: 0.3}])
def test_dnl_peak_whichever_step_comes_first(tmp_path, shifts):
    assert transfer_q4(transfer_file(tmp_path, moved(shifts)))["dnl_peak_lsb"] == pytest.approx(0.45, abs=1e-5)


def test_offset_and_gain_error(tmp_path):
    """T1 a quarter LSB high and T15 three quarters high: offset 0.25 LSB, T15 - T1 = 14.5 LSB, gain error 0.5 LSB."""
    figures = transfer_q4(transfer_file(tmp_path, moved({1: 0.25, 15: 0.75})))
    assert figures["offset_lsb"] == pytest.approx(0.25, abs=1e-5)
    assert figures["gain_error_lsb"] == pytest.approx(0.5, abs=1e-5)


def test_dnl_by_hand_from_printed_trips():
    """Trips that the transfer post printed for the schematic array at tt, 3.3 V, 27 C in the first run of the study
    "Lag of the array's ramp" (0.125 mV/us ramp, 2026-12-23). Hand calculation: LSBavg = (2.037860 - 1.163837) / 14 = 0.874023 / 14 = 0.0624302 V. The narrowest step
    is T6 - T5 = 1.474333 - 1.416784 = 0.057549 V, so DNL[5] = 0.057549 / 0.0624302 - 1 = -0.07819; the widest is
    T5 - T4 = 1.416784 - 1.350038 = 0.066746 V, DNL[4] = +0.06913. The peak is 0.07819 LSB. Offset =
    (1.163837 - 1.1625) / 0.0625 = 0.02139 LSB; gain error = (0.874023 - 0.875) / 0.0625 = -0.01563 LSB."""
    printed = [1.163837, 1.226226, 1.284124, 1.350038, 1.416784, 1.474333, 1.538775, 1.602602, 1.662606,
               1.726149, 1.790494, 1.853800, 1.914555, 1.975811, 2.037860]
    figures = measure.transfer_figures(printed, list(range(16)), 1.1, LSB)
    assert figures["dnl_peak_lsb"] == pytest.approx(0.07819, abs=1e-5)
    assert figures["offset_lsb"] == pytest.approx(0.02139, abs=1e-5)
    assert figures["gain_error_lsb"] == pytest.approx(-0.01563, abs=1e-5)


def test_no_average_step_fails():
    with pytest.raises(MeasureError, match="T15 equals T1"):
        measure.transfer_figures([1.5] * 15, list(range(16)), 1.1, LSB)


def test_a_comparator_that_never_crosses_fails(tmp_path):
    outputs = [output_of(RAMP, trip) for trip in IDEAL]
    outputs[6] = np.full(len(RAMP), 1.6)
    with pytest.raises(MeasureError, match=r"T7 never rises through VDD/2 \(1.65 V\)"):
        transfer_q4(transfer_file(tmp_path, IDEAL, outputs=outputs))


def test_a_comparator_high_from_the_start_fails(tmp_path):
    outputs = [output_of(RAMP, trip) for trip in IDEAL]
    outputs[0] = np.full(len(RAMP), 3.3)
    with pytest.raises(MeasureError, match="T1 never rises"):
        transfer_q4(transfer_file(tmp_path, IDEAL, outputs=outputs))


@pytest.mark.parametrize("vin, says", [
    (np.linspace(0, 3.0, 6001), "never reaches VDD (3.3 V)"),
    (np.linspace(0.1, 3.3, 6401), "starts at VIN = 0.1 V, not 0 V"),
    (np.concatenate([np.linspace(0, 2.5, 5001), np.linspace(2.4, 3.3, 1801)]), "VIN falls after 2.5 V"),
])
def test_a_ramp_not_from_0_to_vdd_fails(tmp_path, vin, says):
    with pytest.raises(MeasureError, match=re.escape(says)):
        transfer_q4(transfer_file(tmp_path, IDEAL, vin=vin))


def test_a_file_cut_after_the_last_trip_fails(tmp_path):
    """Every comparator has crossed by 2.1 V, but the run stopped there: no figure is given."""
    path = transfer_file(tmp_path, IDEAL)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:4400]) + "\n")
    with pytest.raises(MeasureError, match="never reaches VDD"):
        transfer_q4(path)


@pytest.mark.parametrize("edit, says", [
    (lambda lines: lines[:-1] + [lines[-1][:40]], "values where the header names 18"),
    (lambda lines: lines[:3000] + [lines[3000].replace("e+00", "e+0x", 1)] + lines[3001:], "not a number"),
    (lambda lines: lines[:3000] + [lines[3000].replace(lines[3000].split()[5], "nan")] + lines[3001:], "not finite"),
    (lambda lines: [lines[0].replace("v(t9)", "v(t 9)")] + lines[1:], "no column v(t9)"),
    (lambda lines: lines[:1], "0 sweep points"),
    (lambda lines: [], "empty"),
])
def test_garbled_transfer_file_fails(tmp_path, edit, says):
    path = transfer_file(tmp_path, IDEAL)
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(MeasureError, match=re.escape(says)):
        transfer_q4(path)


def test_transfer_post_exit_codes(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["transfer"]) == 2
    assert measure.main(["transfer", str(Q4)]) == 2
    capsys.readouterr()
    assert measure.main(["transfer", str(Q4), str(tmp_path / "absent.dat")]) == 1
    err = capsys.readouterr().err
    assert "no such file" in err and len(err.strip().splitlines()) == 1
    transfer_file(tmp_path, IDEAL)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["transfer", str(Q4)]) == 0
    assert "code_ok = 1.000000e+00" in capsys.readouterr().out
    assert measure.main(["transfer", str(tmp_path / "absent.yaml")]) == 1
    assert "absent.yaml: no such file" in capsys.readouterr().err


# Trips of the array

@pytest.fixture
def array_yaml(tmp_path):
    """q4's fifteen slices slice01..slice15, slice k predicting IDEAL[k - 1] + 1 mV at 3.3 V 27 C and
    IDEAL[k - 1] - 40 mV at 3.0 V -40 C."""
    data = yaml.safe_load(Q4.read_text())
    for cell in data["cells"].values():
        tap_v = IDEAL[cell["tap"] - 1]
        for item in cell["predictions"]:
            if (item["vdd_v"], item["temp_c"]) == (3.3, 27):
                item["vm_v"] = item["trip_v"] = tap_v + 0.001
            if (item["vdd_v"], item["temp_c"]) == (3.0, -40):
                item["vm_v"] = item["trip_v"] = tap_v - 0.04
    path = tmp_path / "array.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def trips_file(tmp_path, trips, vin=RAMP, vdd=3.3, outputs=None, time=None):
    outputs = outputs or [ideal(vin, trip, vdd, gain=100.0) for trip in trips]
    time = 1e-6 * np.arange(len(vin)) if time is None else time
    header = "time v(vin) " + " ".join(f"v(q{k})" for k in range(1, len(outputs) + 1))
    rows = [" ".join(f"{x:.9e}" for x in (time[i], v, *(q[i] for q in outputs))) for i, v in enumerate(vin)]
    path = tmp_path / "trips.dat"
    path.write_text(header + "\n" + "\n".join(rows) + "\n")
    return path


def predicted_at_tt(k):
    return IDEAL[k - 1] + 0.001


def test_trips_read_each_q_against_its_prediction(tmp_path, array_yaml):
    trips = [predicted_at_tt(k) for k in range(1, 16)]
    figures = measure.trips(trips_file(tmp_path, trips), array_yaml, "tt", 3.3, 27.0)
    assert figures["trip_error_peak_lsb"] == pytest.approx(0, abs=1e-5)
    assert [figures[f"q{k}_v"] for k in range(1, 16)] == pytest.approx(trips, abs=1e-7)


@pytest.mark.parametrize("error_lsb", [0.26, -0.26, 0.24, -0.24])
def test_trip_error_about_a_quarter_lsb(tmp_path, array_yaml, error_lsb):
    trips = [predicted_at_tt(k) for k in range(1, 16)]
    trips[10] += error_lsb * LSB
    peak = measure.trips(trips_file(tmp_path, trips), array_yaml, "tt", 3.3, 27.0)["trip_error_peak_lsb"]
    assert peak == pytest.approx(abs(error_lsb), abs=1e-5)
    assert (peak > 0.25) is (abs(error_lsb) > 0.25)


@pytest.mark.parametrize("errors", [{2: 0.1, 14: -0.2}, {2: -0.2, 14: 0.1}])
def test_trip_error_peak_whichever_comes_first(tmp_path, array_yaml, errors):
    trips = [predicted_at_tt(k) + errors.get(k, 0) * LSB for k in range(1, 16)]
    assert measure.trips(trips_file(tmp_path, trips), array_yaml, "tt", 3.3, 27.0)["trip_error_peak_lsb"] == pytest.approx(0.2, abs=1e-5)


def test_trips_take_the_prediction_of_the_point(tmp_path, array_yaml):
    trips = [IDEAL[k - 1] - 0.04 for k in range(1, 16)]
    data = trips_file(tmp_path, trips, vin=np.linspace(0, 3.0, 6001), vdd=3.0)
    assert measure.trips(data, array_yaml, "tt", 3.0, -40.0)["trip_error_peak_lsb"] == pytest.approx(0, abs=1e-5)


@pytest.mark.parametrize("process, vdd, temp, says", [
    ("tt", 3.45, 27.0, "slice01 has no prediction for tt, 3.45 V, 27 C"),
    ("ss", 3.3, 27.0, "slice01 has no prediction for ss, 3.3 V, 27 C"),
])
def test_trips_without_the_prediction_fail(tmp_path, array_yaml, process, vdd, temp, says):
    data = trips_file(tmp_path, [predicted_at_tt(k) for k in range(1, 16)])
    with pytest.raises(MeasureError, match=says):
        measure.trips(data, array_yaml, process, vdd, temp)


@pytest.mark.parametrize("tap", [16, 6])
def test_trips_need_one_slice_a_tap(tmp_path, array_yaml, tap):
    data = yaml.safe_load(array_yaml.read_text())
    data["cells"]["slice07"]["tap"] = tap
    array_yaml.write_text(yaml.safe_dump(data, sort_keys=False))
    data = trips_file(tmp_path, [predicted_at_tt(k) for k in range(1, 16)])
    with pytest.raises(MeasureError, match="tap"):
        measure.trips(data, array_yaml, "tt", 3.3, 27.0)


@pytest.mark.parametrize("tap, says", [(16, "0 slices of tap 7"), (6, "2 slices of tap 6")])
def test_array_needs_one_slice_a_tap(array_yaml, tap, says):
    """The loader refuses these files first; the post holds the mapping to one slice a tap on its own as well."""
    data = yaml.safe_load(array_yaml.read_text())
    data["cells"]["slice07"]["tap"] = tap
    with pytest.raises(MeasureError, match=f"a.yaml: {says}; the array needs exactly one"):
        measure._array_slices(data, "a.yaml", 15)


def test_trips_q_never_falling_fails(tmp_path, array_yaml):
    outputs = [ideal(RAMP, predicted_at_tt(k), gain=100.0) for k in range(1, 16)]
    outputs[4] = np.full(len(RAMP), 3.3) + RAMP
    with pytest.raises(MeasureError, match="Q5 never falls through VIN"):
        measure.trips(trips_file(tmp_path, [], outputs=outputs), array_yaml, "tt", 3.3, 27.0)


def test_trips_ramp_short_of_vdd_fails(tmp_path, array_yaml):
    vin = np.linspace(0, 3.2, 6401)
    with pytest.raises(MeasureError, match=re.escape("never reaches VDD (3.3 V)")):
        measure.trips(trips_file(tmp_path, [predicted_at_tt(k) for k in range(1, 16)], vin=vin), array_yaml, "tt", 3.3, 27.0)


def test_garbled_trips_file_fails(tmp_path, array_yaml):
    path = trips_file(tmp_path, [predicted_at_tt(k) for k in range(1, 16)])
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [lines[-1][:30]]) + "\n")
    with pytest.raises(MeasureError, match="values where the header names 17"):
        measure.trips(path, array_yaml, "tt", 3.3, 27.0)


def test_trips_post_exit_codes(tmp_path, array_yaml, monkeypatch, capsys):
    trips_file(tmp_path, [predicted_at_tt(k) for k in range(1, 16)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert measure.main(["trips", str(array_yaml)]) == 0
    out = capsys.readouterr().out
    assert [line.split(" = ")[0] for line in out.splitlines()] == ["trip_error_peak_lsb", *(f"q{k}_v" for k in range(1, 16))]
    monkeypatch.setenv("SIGNOFF_VDD", "3.45")
    assert measure.main(["trips", str(array_yaml)]) == 1
    assert "no prediction for tt, 3.45 V, 27 C" in capsys.readouterr().err
    monkeypatch.delenv("SIGNOFF_TEMP")
    assert measure.main(["trips", str(array_yaml)]) == 1
    assert measure.main(["trips"]) == 2


# Crossings on the slow part of the ramp

SLOW = 20.0           # V/s, 0.02 mV/us
FAST = 5e4            # V/s, the lead and the tail


def ramp(segments, step=0.0005):
    """(time, VIN) from 0 V through segments [(end in V, rate in V/s)], a row every step."""
    time, vin = [0.0], [0.0]
    for end, rate in segments:
        points = np.linspace(vin[-1], end, round((end - vin[-1]) / step) + 1)[1:]
        time.extend(time[-1] + (points - vin[-1]) / rate)
        vin.extend(points)
    return np.array(time), np.array(vin)


BENCH_RAMP = ramp([(1.0, FAST), (2.2, SLOW), (3.3, FAST)])


def ramp_file(tmp_path, post, trips, time_vin=BENCH_RAMP):
    """The post's data file on the ramp, with T or Q of comparator k crossing at trips[k - 1]."""
    time, vin = time_vin
    if post == "transfer":
        return transfer_file(tmp_path, trips, vin=vin, time=time)
    return trips_file(tmp_path, trips, vin=vin, time=time)


def run_post(post, sizes, data, capsys):
    """(exit code, stderr) of the post through main, at tt 3.3 V 27 C."""
    capsys.readouterr()
    code = measure.main([post, str(sizes), str(data)])
    return code, capsys.readouterr().err


@pytest.fixture
def at_tt(monkeypatch):
    for name, value in (("SIGNOFF_PROCESS", "tt"), ("SIGNOFF_VDD", "3.3"), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, value)


def test_trips_on_the_slow_part_read_as_on_a_steady_ramp(tmp_path, array_yaml):
    trips = [predicted_at_tt(k) for k in range(1, 16)]
    steady = measure.transfer(transfer_file(tmp_path, IDEAL), Q4)
    assert measure.transfer(ramp_file(tmp_path, "transfer", IDEAL), Q4) == pytest.approx(steady, abs=1e-7)
    figures = measure.trips(ramp_file(tmp_path, "trips", trips), array_yaml, "tt", 3.3, 27.0)
    assert [figures[f"q{k}_v"] for k in range(1, 16)] == pytest.approx(trips, abs=1e-7)


@pytest.mark.parametrize("post, name", [("transfer", "T"), ("trips", "Q")])
@pytest.mark.parametrize("k, trip_v", [(1, 0.9), (15, 2.25)])
def test_a_trip_on_a_fast_part_fails(tmp_path, at_tt, capsys, post, name, k, trip_v):
    """Comparator k trips on the lead (0.9 V) or on the tail (2.25 V), where VIN rises 2500 times faster."""
    trips = list(IDEAL)
    trips[k - 1] = trip_v
    code, err = run_post(post, Q4, ramp_file(tmp_path, post, trips), capsys)
    assert code == 1 and len(err.strip().splitlines()) == 1
    assert f"{name}{k} crosses at VIN = {trip_v:.4f} V, where VIN rises at 50 mV/us, more than 1.5 times the " \
           "ramp's least rate (0.02 mV/us)" in err


@pytest.mark.parametrize("post, name", [("transfer", "T"), ("trips", "Q")])
@pytest.mark.parametrize("ratio, fails", [(1.45, False), (1.55, True)])
@pytest.mark.parametrize("faster_first", [False, True])
def test_rate_limit_in_both_orders(tmp_path, at_tt, capsys, post, name, ratio, fails, faster_first):
    """The part of 1.0 V to 2.2 V below or above 1.5 V rises ratio times faster than the other. The least rate is
    found in either order, and the comparator named is the first whose trip lies on the faster part (T1 at 1.1625 V
    or T7 at 1.5375 V)."""
    rates = (SLOW * ratio, SLOW) if faster_first else (SLOW, SLOW * ratio)
    time_vin = ramp([(1.0, FAST), (1.5, rates[0]), (2.2, rates[1]), (3.3, FAST)])
    code, err = run_post(post, Q4, ramp_file(tmp_path, post, IDEAL, time_vin), capsys)
    if not fails:
        assert code == 0, err
        return
    k = 1 if faster_first else 7
    assert code == 1 and len(err.strip().splitlines()) == 1
    assert f"{name}{k} crosses at VIN = {IDEAL[k - 1]:.4f} V, where VIN rises at 0.031 mV/us" in err


@pytest.mark.parametrize("post", ["transfer", "trips"])
def test_a_file_without_time_fails(tmp_path, at_tt, capsys, post):
    data = ramp_file(tmp_path, post, IDEAL)
    lines = data.read_text().splitlines()
    data.write_text("\n".join([lines[0].replace("time ", "", 1)] + [line.split(" ", 1)[1] for line in lines[1:]]) + "\n")
    code, err = run_post(post, Q4, data, capsys)
    assert code == 1 and len(err.strip().splitlines()) == 1 and "no column time" in err


@pytest.mark.parametrize("post", ["transfer", "trips"])
@pytest.mark.parametrize("row", [1, 3000])
def test_time_that_falls_fails(tmp_path, at_tt, capsys, post, row):
    time, vin = BENCH_RAMP
    time = time.copy()
    time[row] = time[row - 1] - 1e-9
    code, err = run_post(post, Q4, ramp_file(tmp_path, post, IDEAL, (time, vin)), capsys)
    assert code == 1 and len(err.strip().splitlines()) == 1 and f"time falls after {time[row - 1]:.9g} s" in err


@pytest.mark.parametrize("post", ["transfer", "trips"])
def test_last_time_printed_twice_passes(tmp_path, at_tt, capsys, post):
    # ngspice ends on a breakpoint a few fs after its last step, and wrdata prints both rows at the same time.
    time, vin = BENCH_RAMP
    time = np.append(time, time[-1])
    vin = np.append(vin, vin[-1])
    code, err = run_post(post, Q4, ramp_file(tmp_path, post, IDEAL, (time, vin)), capsys)
    assert code == 0, err


# Full scale from the sizes file

def flash_sizes(tmp_path, bits=4, low=1.1, high=2.1, retarget=True, name="flash.yaml"):
    """A copy of q4's sizes file turned into a flash of bits over low to high: slices 1 to 2^bits - 1, each with its
    target at its tap (q4's targets kept when retarget is False) and its prediction at 3.3 V 27 C 1 mV above it."""
    data = yaml.safe_load(Q4.read_text())
    lsb = (high - low) / 2 ** bits
    data["flash"].update(bits=bits, fs_v=[low, high], lsb_v=lsb)
    if bits != 4:
        del data["encoder"]
        del data["sequencer"]
    cells = {}
    for cell_name, cell in data["cells"].items():
        k = cell["tap"]
        if k >= 2 ** bits:
            continue
        if retarget:
            cell["target"]["vm_v"] = low + k * lsb
        for item in cell["predictions"]:
            if (item["vdd_v"], item["temp_c"]) == (3.3, 27):
                item["vm_v"] = item["trip_v"] = low + k * lsb + 0.001
        cells[cell_name] = cell
    data["cells"] = cells
    path = tmp_path / name
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def without_flash(tmp_path):
    data = yaml.safe_load(Q4.read_text())
    # the sequencer's decide bench needs the flash block, so it goes too
    del data["flash"], data["sequencer"]
    path = tmp_path / "noflash.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def printed(capsys):
    """{name: value} of the lines a post printed."""
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def scale_of(**flash):
    return measure.full_scale({"flash": flash}, "s.yaml")


WIDE_LSB = 0.075
WIDE = [1.0 + k * WIDE_LSB for k in range(1, 16)]


def test_full_scale_of_q4_and_of_other_requests(tmp_path):
    assert measure.read_full_scale(Q4) == (1.1, 2.1, 4, 0.0625, 15)
    wide = measure.read_full_scale(flash_sizes(tmp_path, low=1.0, high=2.2))
    assert wide.lsb_v == pytest.approx(WIDE_LSB, abs=1e-12) and (wide.low_v, wide.comparators) == (1.0, 15)
    three = measure.read_full_scale(flash_sizes(tmp_path, bits=3, name="three.yaml"))
    assert three.lsb_v == pytest.approx(0.125, abs=1e-12) and three.comparators == 7


@pytest.mark.parametrize("sizes", [{}, {"flash": None}, {"flash": [4, 1.1, 2.1]}])
def test_no_flash_block_fails(sizes):
    with pytest.raises(MeasureError, match=re.escape("s.yaml: no flash block")):
        measure.full_scale(sizes, "s.yaml")


@pytest.mark.parametrize("bits", [2, 6])
def test_bits_at_the_ends_of_the_range(bits):
    scale = scale_of(bits=bits, fs_v=[1.0, 2.0])
    assert scale.comparators == 2 ** bits - 1 and scale.lsb_v == pytest.approx(2.0 ** -bits)


def test_full_scale_just_wide_enough():
    scale = scale_of(bits=4, fs_v=[1.1, 1.1016])
    assert scale.lsb_v == pytest.approx(0.0001, rel=1e-9) and scale.comparators == 15


@pytest.mark.parametrize("tap", [1, 15])
def test_tap_on_the_full_scale(tap):
    scale = scale_of(bits=4, fs_v=[1.0, 2.2])
    assert measure.tap_v(scale, {"tap": tap}) == pytest.approx(1.0 + tap * WIDE_LSB)


def test_transfer_at_another_full_scale(tmp_path, capsys):
    """1.0 V to 2.2 V: LSB 75 mV. T1 a quarter LSB high and T15 three quarters high give offset 0.25 LSB and gain
    error 0.5 LSB on that scale (against q4's scale they would read -1.1 and 3.4 LSB)."""
    sizes = flash_sizes(tmp_path, low=1.0, high=2.2)
    ideal_figures = measure.transfer(transfer_file(tmp_path, WIDE), sizes)
    assert ideal_figures["offset_lsb"] == pytest.approx(0, abs=1e-5)
    assert ideal_figures["gain_error_lsb"] == pytest.approx(0, abs=1e-5)
    trips = list(WIDE)
    trips[0] += 0.25 * WIDE_LSB
    trips[-1] += 0.75 * WIDE_LSB
    assert measure.main(["transfer", str(sizes), str(transfer_file(tmp_path, trips))]) == 0
    figures = printed(capsys)
    assert figures["offset_lsb"] == pytest.approx(0.25, abs=1e-5)
    assert figures["gain_error_lsb"] == pytest.approx(0.5, abs=1e-5)


def test_transfer_of_another_resolution_fails(tmp_path, capsys):
    sizes = flash_sizes(tmp_path, bits=3)
    with pytest.raises(MeasureError, match=re.escape("flash.bits is 3, but the decoder reads 4-bit words (15 comparators) only")):
        measure.transfer(transfer_file(tmp_path, IDEAL), sizes)
    assert measure.main(["transfer", str(sizes), str(tmp_path / "transfer.dat")]) == 1
    assert len(capsys.readouterr().err.strip().splitlines()) == 1


def test_transfer_with_a_comparator_beyond_the_sizes_fails(tmp_path):
    path = transfer_file(tmp_path, IDEAL + [2.1625])
    with pytest.raises(MeasureError, match=re.escape("column v(t16), but the sizes file gives 15 comparators")):
        transfer_q4(path)


def test_transfer_figures_need_two_trips():
    with pytest.raises(MeasureError, match="need two trips or more, not 1"):
        measure.transfer_figures([1.5], [0, 1], 1.1, LSB)


def test_trips_at_another_full_scale(tmp_path, capsys, monkeypatch):
    """Q11 0.3 LSB of 75 mV from its prediction: 0.3, where q4's LSB would give 0.36."""
    sizes = flash_sizes(tmp_path, low=1.0, high=2.2)
    trips = [tap + 0.001 for tap in WIDE]
    trips[10] += 0.3 * WIDE_LSB
    data = trips_file(tmp_path, trips)
    assert measure.trips(data, sizes, "tt", 3.3, 27.0)["trip_error_peak_lsb"] == pytest.approx(0.3, abs=1e-5)
    for name, value in (("SIGNOFF_PROCESS", "tt"), ("SIGNOFF_VDD", "3.3"), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, value)
    assert measure.main(["trips", str(sizes), str(data)]) == 0
    assert printed(capsys)["trip_error_peak_lsb"] == pytest.approx(0.3, abs=1e-5)


def test_trips_of_another_resolution(tmp_path):
    """Three bits over 1.1 V to 2.1 V: seven slices and an LSB of 125 mV."""
    sizes = flash_sizes(tmp_path, bits=3)
    trips = [1.1 + k * 0.125 + 0.001 for k in range(1, 8)]
    trips[2] -= 0.2 * 0.125
    figures = measure.trips(trips_file(tmp_path, trips), sizes, "tt", 3.3, 27.0)
    assert figures["trip_error_peak_lsb"] == pytest.approx(0.2, abs=1e-5)
    assert sorted(figures) == sorted(["trip_error_peak_lsb", *(f"q{k}_v" for k in range(1, 8))])


def test_trips_with_a_comparator_beyond_the_sizes_fail(tmp_path):
    sizes = flash_sizes(tmp_path, bits=3)
    data = trips_file(tmp_path, [1.1 + k * 0.0625 for k in range(1, 16)])
    with pytest.raises(MeasureError, match=re.escape("column v(q8), but the sizes file gives 7 comparators")):
        measure.trips(data, sizes, "tt", 3.3, 27.0)


def test_slice_at_another_full_scale(tmp_path, capsys):
    """Tap 3 of 1.0 V to 2.2 V lies at 1.225 V. Q 0.3 LSB of 75 mV above it reads 0.3 (q4's 62.5 mV would give 0.36)."""
    sizes = flash_sizes(tmp_path, low=1.0, high=2.2)
    vin = np.linspace(0, 3.3, 6601)
    data = slice_file(tmp_path, vin, ideal(vin, 1.225 + 0.3 * WIDE_LSB), latch_of(vin, 1.25))
    assert measure.slice_trip(data, sizes, "slice03")["tap_error_lsb"] == pytest.approx(0.3, rel=1e-4)
    assert measure.main(["slice", str(sizes), "slice03", str(data)]) == 0
    assert printed(capsys)["tap_error_lsb"] == pytest.approx(0.3, rel=1e-4)


def test_slice_tap_comes_from_the_flash_block_not_the_target(tmp_path):
    """The flash block says 1.0 V to 2.2 V while the targets stay at q4's taps: slice03's target, 1.2875 V, lies
    0.0625 / 0.075 = 0.833 LSB above its tap, and a Q trip right on the target reads so."""
    sizes = flash_sizes(tmp_path, low=1.0, high=2.2, retarget=False)
    vin = np.linspace(0, 3.3, 6601)
    data = slice_file(tmp_path, vin, ideal(vin, 1.2875), latch_of(vin, 1.29))
    assert measure.slice_trip(data, sizes, "slice03")["tap_error_lsb"] == pytest.approx(0.0625 / 0.075, rel=1e-4)


def test_predicted_at_another_full_scale(tmp_path):
    """slice08 of 1.0 V to 2.2 V predicts 1.601 V. A Q trip 0.3 LSB of 75 mV above it reads 0.3."""
    sizes = flash_sizes(tmp_path, low=1.0, high=2.2)
    vin = np.linspace(0, 3.3, 6601)
    data = trip_file(tmp_path, vin, ideal(vin, 1.601 + 0.3 * WIDE_LSB), ideal(vin, 1.601))
    assert measure.predicted(data, sizes, "slice08", "tt", 3.3, 27.0)["trip_error_lsb"] == pytest.approx(0.3, rel=1e-4)


def post_inputs(tmp_path, sizes):
    """The arguments of each sized post on sizes, with a data file that would measure."""
    vin = np.linspace(0, 3.3, 6601)
    folders = {name: tmp_path / name for name in ("transfer", "trips", "slice", "predicted")}
    for folder in folders.values():
        folder.mkdir(exist_ok=True)
    slice_data = slice_file(folders["slice"], vin, ideal(vin, 1.6), latch_of(vin, 1.6))
    return {
        "transfer": ["transfer", str(sizes), str(transfer_file(folders["transfer"], IDEAL))],
        "trips": ["trips", str(sizes), str(trips_file(folders["trips"], [t + 0.001 for t in IDEAL]))],
        "slice": ["slice", str(sizes), "slice08", str(slice_data)],
        "predicted": ["predicted", str(sizes), "slice08", str(slice_data)],
    }


@pytest.fixture
def signoff_point(monkeypatch):
    for name, value in (("SIGNOFF_PROCESS", "tt"), ("SIGNOFF_VDD", "3.3"), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, value)


@pytest.mark.parametrize("post", ["transfer", "trips", "slice", "predicted"])
def test_posts_measure_on_q4(tmp_path, signoff_point, capsys, post):
    """The inputs of the failing cases below, with q4's own sizes file: every post measures."""
    assert measure.main(post_inputs(tmp_path, Q4)[post]) == 0, capsys.readouterr().err


@pytest.mark.parametrize("post", ["transfer", "trips", "slice", "predicted"])
def test_posts_without_a_flash_block_fail(tmp_path, signoff_point, capsys, post):
    assert measure.main(post_inputs(tmp_path, without_flash(tmp_path))[post]) == 1
    err = capsys.readouterr().err
    assert len(err.strip().splitlines()) == 1 and "flash" in err and "noflash.yaml" in err


@pytest.mark.parametrize("post", ["transfer", "trips", "slice", "predicted"])
@pytest.mark.parametrize("edit", [
    lambda flash: flash.update(bits="four"),
    lambda flash: flash.update(fs_v=[2.1, 1.1]),
    lambda flash: flash.update(fs_v=[1.1]),
])
def test_posts_with_a_garbled_flash_block_fail(tmp_path, signoff_point, capsys, post, edit):
    data = yaml.safe_load(Q4.read_text())
    edit(data["flash"])
    sizes = tmp_path / "garbled.yaml"
    sizes.write_text(yaml.safe_dump(data, sort_keys=False))
    assert measure.main(post_inputs(tmp_path, sizes)[post]) == 1
    err = capsys.readouterr().err
    assert len(err.strip().splitlines()) == 1 and "flash" in err and "garbled.yaml" in err


# A planted error in flash's tap arithmetic, caught by the slice post

def run_flash(source, out):
    """torsiz flash of q4 from the package under source, as a process."""
    command = [sys.executable, "-m", "torsiz", "flash", "--bits", "4", "--fs", "1.1:2.1", "--ids", "2u", "--l", "1u",
               "--tables", str(TABLES), "-o", str(out)]
    return subprocess.Popen(command, cwd=ROOT, env={**os.environ, "PYTHONPATH": str(source)},
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def tap_error_of_a_trip_on_target(tmp_path, sizes, cell_name, capsys):
    """(target vm_v, tap_error_lsb the slice post prints) for a trip.dat whose Q crosses VIN exactly at the cell's target."""
    target = yaml.safe_load(sizes.read_text())["cells"][cell_name]["target"]["vm_v"]
    vin = np.linspace(0, 3.3, 6601)
    data = slice_file(tmp_path, vin, ideal(vin, target), latch_of(vin, target))
    assert measure.main(["slice", str(sizes), cell_name, str(data)]) == 0
    return target, printed(capsys)["tap_error_lsb"]


def test_slice_post_catches_taps_spaced_by_the_wrong_lsb(tmp_path, capsys):
    """tests/faults/flash_lsb_over_2n_minus_1.patch puts tap 15 of q4 at 2.1 V, one LSB above 2.0375 V. A Q trip
    right on the target that flash wrote then fails q_trip (0.25 LSB), and the same check passes on the unchanged flash."""
    assert TABLES.is_dir(), f"{TABLES} is missing: build the tables first (make tables)"
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "src" / "torsiz", copy / "src" / "torsiz", ignore=shutil.ignore_patterns("__pycache__"))
    patched = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", str(FAULTS / "flash_lsb_over_2n_minus_1.patch")],
                             cwd=copy, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr

    runs = {"planted": run_flash(copy / "src", tmp_path / "planted.yaml"),
            "plain": run_flash(ROOT / "src", tmp_path / "plain.yaml")}
    for name, run in runs.items():
        _, err = run.communicate(timeout=300)
        assert run.returncode == 0, f"{name} flash: {err}"

    target, error = tap_error_of_a_trip_on_target(tmp_path, tmp_path / "planted.yaml", "slice15", capsys)
    assert target == pytest.approx(2.1, abs=1e-6)
    assert error > 0.25 and error == pytest.approx(1.0, abs=1e-4)
    target, error = tap_error_of_a_trip_on_target(tmp_path, tmp_path / "plain.yaml", "slice15", capsys)
    assert target == pytest.approx(2.0375, abs=1e-6)
    assert error < 0.25
