import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "sequencer_datasheet.py"


@pytest.fixture(scope="module")
def sheet():
    spec = importlib.util.spec_from_file_location("sequencer_datasheet", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


KIT = {"mim": {"carea_ff_um2": 1.5, "cperi_ff_um": 0.04}, "cox_ff_um2": {"n": 4.65, "p": 4.97}}


def section(**delay):
    cell = {"cap": {"w_um": 10.0, "l_um": 10.0}, "trip_v": 1.5, "ramp_ua": 1.0} | delay
    return {"delay": {"detector": {"n": {"w_um": 0.3, "l_um": 10.0}, "p": {"w_um": 0.3, "l_um": 4.0}}},
            "delays": {"delay_lat": cell}}


def one_line(error):
    text = str(error.value.code)
    assert text.startswith("doc/sequencer_datasheet.py: ") and "\n" not in text
    return text


# Hand calculation

def test_hand_against_a_worked_case(sheet):
    # MIM 1.5 x 10 x 10 + 0.04 x 2 x 20 = 151.6 fF; gate 4.65 x 0.3 x 10 + 4.97 x 0.3 x 4 = 19.914 fF
    # t = 171.514 fF x 1.5 V / 1 uA = 257.271 ns
    worked = sheet.hand(KIT, section())
    assert worked["mim_ff"] == pytest.approx(151.6)
    assert worked["c_ff"] == pytest.approx(171.514)
    assert worked["t_ns"] == pytest.approx(257.271)


def test_hand_scales_as_c_dv_over_i(sheet):
    base = sheet.hand(KIT, section())["t_ns"]
    assert sheet.hand(KIT, section(trip_v=3.0))["t_ns"] == pytest.approx(2 * base)
    assert sheet.hand(KIT, section(ramp_ua=2.0))["t_ns"] == pytest.approx(base / 2)


def test_ramp_within_two_percent_passes(sheet):
    worked = sheet.hand(KIT, section())
    assert sheet.check_hand(worked, 257.271 * 1.015) == pytest.approx(1 / 1.015 - 1)
    assert sheet.check_hand(worked, 257.271 / 1.019) == pytest.approx(0.019)


@pytest.mark.parametrize("ramp_ns", [257.271 * 1.021, 257.271 / 1.021, 257.271 * 2, 257.271 / 2])
def test_ramp_more_than_two_percent_away_fails(sheet, ramp_ns):
    with pytest.raises(SystemExit) as error:
        sheet.check_hand(sheet.hand(KIT, section()), ramp_ns)
    assert "ramp_ns" in one_line(error)


def test_hand_without_a_trip_fails(sheet):
    broken = section()
    del broken["delays"]["delay_lat"]["trip_v"]
    with pytest.raises(SystemExit) as error:
        sheet.hand(KIT, broken)
    assert "trip_v" in one_line(error)


def test_hand_with_a_garbled_current_fails(sheet):
    with pytest.raises(SystemExit) as error:
        sheet.hand(KIT, section(ramp_ua="1.5u"))
    assert "ramp_ua" in one_line(error)


# Posts of a run

POINTS = [("tt", "tt", 3.3, 27.0), ("ss_hot_low", "ss", 3.0, 85.0)]


def write_run(root, sheet, drop=None):
    """A run folder holding the posts of POINTS, every figure 1 except the margins; DROP names a figure to leave out."""
    for corner, *_ in POINTS:
        timing = sheet.TIMING + (sheet.PREDICTION if corner == "tt" else ())
        decide = {name: 100.0 + k for k, name in enumerate(sheet.MARGINS)} | {"margin_ns": 100.0,
                                                                                "decision_errors": 0.0}
        for bench, values in (("timing", {name: 1.0 for name in timing}), ("decide", decide)):
            folder = root / "spec" / bench / corner
            folder.mkdir(parents=True)
            lines = [f"{name} = {value:.6e}" for name, value in values.items() if name != drop]
            (folder / "post.log").write_text("\n".join(lines) + "\n")
    return root


def test_complete_posts_are_read(sheet, tmp_path):
    found = sheet.figures(write_run(tmp_path, sheet), POINTS)
    assert set(found) == {"tt", "ss_hot_low"}
    assert found["ss_hot_low"][0]["iavg_ua"] == 1.0
    assert sheet.setter(found["tt"][1]) == "slice 1, up"


@pytest.mark.parametrize("figure", ["iavg_ua", "t_eval_predicted_ns", "margin_15_down_ns"])
def test_a_missing_figure_fails(sheet, tmp_path, figure):
    run = write_run(tmp_path, sheet, drop=figure)
    with pytest.raises(SystemExit) as error:
        sheet.figures(run, POINTS)
    assert figure in one_line(error)


def test_a_garbled_figure_fails(sheet, tmp_path):
    run = write_run(tmp_path, sheet)
    log = run / "spec" / "timing" / "ss_hot_low" / "post.log"
    log.write_text(log.read_text().replace("t_eval_ns = 1.000000e+00", "t_eval_ns = nan"))
    with pytest.raises(SystemExit) as error:
        sheet.figures(run, POINTS)
    assert "t_eval_ns" in one_line(error)


@pytest.mark.parametrize("bench", ["timing", "decide"])
def test_a_missing_corner_fails(sheet, tmp_path, bench):
    run = write_run(tmp_path, sheet)
    for path in sorted((run / "spec" / bench / "ss_hot_low").iterdir()):
        path.unlink()
    (run / "spec" / bench / "ss_hot_low").rmdir()
    with pytest.raises(SystemExit) as error:
        sheet.figures(run, POINTS)
    assert "ss_hot_low" in one_line(error)


def test_a_margin_that_is_not_the_least_fails(sheet, tmp_path):
    run = write_run(tmp_path, sheet)
    log = run / "spec" / "decide" / "tt" / "post.log"
    log.write_text(log.read_text().replace("margin_ns = 1.000000e+02", "margin_ns = 5.000000e+01"))
    with pytest.raises(SystemExit) as error:
        sheet.figures(run, POINTS)
    assert "margin_ns" in one_line(error)


def test_a_run_without_a_report_fails_before_writing(sheet, tmp_path, monkeypatch):
    monkeypatch.setattr(sheet, "PAGE", tmp_path / "sequencer.md")
    monkeypatch.setattr(sheet, "PLOT", tmp_path / "sequencer-conversion.svg")
    with pytest.raises(SystemExit) as error:
        sheet.main(["a run", str(write_run(tmp_path / "run", sheet))])
    assert "report.json" in one_line(error)
    assert not (tmp_path / "sequencer.md").exists() and not (tmp_path / "sequencer-conversion.svg").exists()
