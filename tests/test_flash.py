"""`torsiz flash` and its sizes file."""

import math
import shutil
import subprocess
import sys

import pytest
import yaml
from scipy.optimize import brentq

from torsiz import char, flash, inverter_cmd, kit as kits, sizes as sz, solve
from torsiz.errors import InputError
from torsiz.latch import LATCH
from conftest import ROOT

TABLES = ROOT / "build" / "tables"
LSB = 0.0625


@pytest.fixture(scope="module")
def tabs():
    """The tt tables at -40, 27 and 85 C (made here if missing or stale; `make tables` makes the same)."""
    paths, misses = char.characterise("ihp-sg13g2", ["tt"], [-40, 27, 85], [1.0], TABLES)
    assert not misses
    return inverter_cmd.load_tables(kits.load("ihp-sg13g2"), TABLES, "tt", 27, 1.0)[0]


def torsiz(*args):
    env = {"PYTHONPATH": str(ROOT / "src"), "PDK_ROOT": "/opt/pdk", "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, "-m", "torsiz", *args], cwd=ROOT, env=env, capture_output=True, text=True)


def refused(done, out):
    """The one line of a run that exits 2 and leaves no sizes file."""
    assert done.returncode == 2, done.stdout + done.stderr
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1, done.stderr
    assert not out.exists()
    assert not list(out.parent.glob(f".{out.name}.*"))
    return lines[0]


@pytest.fixture(scope="module")
def written(tabs, tmp_path_factory):
    out = tmp_path_factory.mktemp("flash") / "sizes.yaml"
    done = torsiz("flash", "--bits", "4", "--fs", "1.1:2.1", "--ids", "2u", "--tables", str(TABLES), "-o", str(out))
    assert done.returncode == 0, done.stderr
    return out, done.stdout


# Taps and argument limits

def test_taps_of_4_bits():
    lsb, taps = flash.taps(4, 1.1, 2.1)
    assert lsb == pytest.approx(LSB)
    assert [k for k, _ in taps] == list(range(1, 16))
    assert taps[0][1] == pytest.approx(1.1625) and taps[-1][1] == pytest.approx(2.0375)


@pytest.mark.parametrize("bits", [2, 6])
def test_bits_at_the_limits_pass_the_check(bits, tmp_path):
    flash.check(bits, 1.1, 2.1, 2e-6, 3.3)
    out = tmp_path / "s.yaml"
    line = refused(torsiz("flash", "--bits", str(bits), "--fs", "1.1:2.1", "--ids", "2u", "--tables", str(tmp_path / "none"),
                          "-o", str(out)), out)
    assert "tt_27C.npz: no such file" in line


def test_encoder_only_with_4_bits(written, tmp_path):
    assert "encoder" in yaml.safe_load(written[0].read_text())
    out = tmp_path / "sizes.yaml"
    done = torsiz("flash", "--bits", "2", "--fs", "1.1:2.1", "--ids", "2u", "--tables", str(TABLES), "-o", str(out))
    assert done.returncode == 0, done.stderr
    assert "encoder" not in yaml.safe_load(out.read_text())


@pytest.mark.parametrize("bits", [1, 7])
def test_bits_past_the_limits(bits, tmp_path):
    out = tmp_path / "s.yaml"
    line = refused(torsiz("flash", "--bits", str(bits), "--fs", "1.1:2.1", "--ids", "2u", "-o", str(out)), out)
    assert line == f"torsiz flash: --bits {bits}: outside 2 to 6"


@pytest.mark.parametrize("low, high", [(0.001, 2.1), (1.1, 3.299)])
def test_fs_just_inside_the_supply(low, high):
    flash.check(4, low, high, 2e-6, 3.3)


@pytest.mark.parametrize("fs, says", [
    ("0:2.1", "--fs 0:2.1: 0 V is outside the supply 0 to 3.3 V"),
    ("1.1:3.3", "--fs 1.1:3.3: 3.3 V is outside the supply 0 to 3.3 V"),
    ("2.1:1.1", "--fs 2.1:1.1: the low end must be below the high end"),
    ("1.1-2.1", "--fs '1.1-2.1': not two voltages LO:HI"),
    ("1.1:2.1:3", "--fs '1.1:2.1:3': not two voltages LO:HI"),
    ("1.1:x", "--fs '1.1:x': not two voltages LO:HI"),
])
def test_bad_fs(fs, says, tmp_path):
    out = tmp_path / "s.yaml"
    line = refused(torsiz("flash", "--bits", "4", "--fs", fs, "--ids", "2u", "-o", str(out)), out)
    assert says in line


@pytest.mark.parametrize("args, says", [
    (["--ids", "0"], "--ids 0: the current must be above 0"),
    (["--ids", "-2u"], "--ids -2u: the current must be above 0"),
    (["--ids", "inf"], "--ids 'inf': not a current such as 2u"),
    (["--ids", "2x"], "--ids '2x': not a current"),
    (["--ids", "2u", "--l", "1u,2u"], "--l '1u,2u': one unit length"),
    (["--ids", "2u", "--kit", "nokit"], "kit 'nokit': no such kit"),
    (["--ids", "2u", "--l", "1.5u"], "field grid.n_l_um is"),
])
def test_bad_input(args, says, tmp_path):
    out = tmp_path / "s.yaml"
    line = refused(torsiz("flash", "--bits", "4", "--fs", "1.1:2.1", *args, "-o", str(out)), out)
    assert says in line


def test_missing_table(tabs, tmp_path):
    for path in TABLES.glob("tt_*C.npz"):
        if path.name != "tt_85C.npz":
            shutil.copyfile(path, tmp_path / path.name)
    out = tmp_path / "s.yaml"
    line = refused(torsiz("flash", "--bits", "4", "--fs", "1.1:2.1", "--ids", "2u", "--tables", str(tmp_path), "-o", str(out)), out)
    assert "tt_85C.npz: no such file" in line


def test_garbled_table(tabs, tmp_path):
    for path in TABLES.glob("tt_*C.npz"):
        shutil.copyfile(path, tmp_path / path.name)
    (tmp_path / "tt_m40C.npz").write_bytes((TABLES / "tt_m40C.npz").read_bytes()[:1000])
    out = tmp_path / "s.yaml"
    line = refused(torsiz("flash", "--bits", "4", "--fs", "1.1:2.1", "--ids", "2u", "--tables", str(tmp_path), "-o", str(out)), out)
    assert "tt_m40C.npz: not a torsiz table" in line


# The kit's reach

@pytest.fixture(scope="module")
def reach(tabs):
    """The tap at which 20 nMOS of W 0.3 um and L 1 um, with their footer, carry just 2 uA: the highest
    tap the kit reaches at 2 uA."""
    def excess(v):
        branch = solve.Branch("n", 0.3, solve.STACK_MAX, 1.0, 0.45)
        return math.log(solve.BranchModel(tabs["size"], branch).current(v, 3.3, v)) - math.log(2e-6)
    return brentq(excess, 1.9, 2.5, xtol=1e-6)


def two_bit_fs(top):
    """--fs of 2 bits from 1.7 V whose top tap (k = 3) is at `top`."""
    return f"1.7:{1.7 + (top - 1.7) * 4 / 3:.9f}"


def test_top_tap_just_inside_the_reach(reach, tmp_path):
    out = tmp_path / "s.yaml"
    done = torsiz("flash", "--bits", "2", "--fs", two_bit_fs(reach - 0.002), "--ids", "2u", "-o", str(out))
    assert done.returncode == 0, done.stderr
    cell = sz.load(out)["cells"]["slice03"]
    assert cell["quantizer"]["n"]["stack"] == solve.STACK_MAX
    assert cell["solved"]["vm_v"] == pytest.approx(reach - 0.002, abs=0.1 * LSB)


def test_top_tap_just_past_the_reach(reach, tmp_path):
    out = tmp_path / "s.yaml"
    line = refused(torsiz("flash", "--bits", "2", "--fs", two_bit_fs(reach + 0.002), "--ids", "2u", "-o", str(out)), out)
    assert line.startswith(f"torsiz flash: tap 3 at {reach + 0.002:.4f} V: nMOS: 2 uA is below the least current at L 1 um, ")
    least = float(line.split("least current at L 1 um, ")[1].split(" uA")[0])
    assert 2.0 < least < 2.05
    assert "(W 0.3 um, 20 in series); the least length for that current is about" in line


def test_tiny_current_names_the_first_tap(tmp_path):
    out = tmp_path / "s.yaml"
    line = refused(torsiz("flash", "--bits", "4", "--fs", "1.1:2.1", "--ids", "1n", "-o", str(out)), out)
    assert line.startswith("torsiz flash: tap 1 at 1.1625 V: nMOS: 0.001 uA is below the least current at L 1 um, ")


# The sizes file

def test_sizes_file_holds_15_slices_of_9_predictions(written):
    out, _ = written
    data = sz.load(out)
    assert list(data["cells"]) == [f"slice{k:02d}" for k in range(1, 16)]
    for k, cell in enumerate(data["cells"].values(), start=1):
        assert cell["kind"] == "slice" and cell["tap"] == k and cell["sharpener"] == "same"
        assert cell["target"] == {"vm_v": pytest.approx(1.1 + k * LSB), "ids_ua": 2.0, "vdd_v": 3.3, "temp_c": 27.0, "corner": "tt"}
        assert [(p["vdd_v"], p["temp_c"]) for p in cell["predictions"]] == list(solve.PREDICTION_POINTS)
        assert abs(cell["solved"]["vm_v"] - cell["target"]["vm_v"]) < 0.1 * LSB
        q = cell["quantizer"]
        assert q["footer"]["w_um"] == q["n"]["w_um"] and q["header"]["w_um"] == q["p"]["w_um"]
    assert data["latch"] == LATCH
    assert data["flash"] == {"bits": 4, "fs_v": [1.1, 2.1], "lsb_v": LSB, "ids_ua": 2.0, "l_um": 1.0}
    assert sorted(t["file"] for t in data["tables"]) == ["tt_27C.npz", "tt_85C.npz", "tt_m40C.npz"]


def test_sizes_file_names_its_command(written):
    out, stdout = written
    head = out.read_text().splitlines()[0]
    assert head.startswith("# Sizes of the 15 slices of a 4-bit flash quantizer. Generated by torsiz flash --bits 4 "
                           "--fs 1.1:2.1 --ids 2u --l 1u --t-eval 600n --kit ihp-sg13g2 --tables ")
    # the slices' table, then the sequencer's two lines and its four delay cells
    assert len(stdout.strip().splitlines()) == 2 + 15 + 2 + 4


def test_a_mapping_that_fails_validation_is_not_written(written, tmp_path):
    data = yaml.safe_load(written[0].read_text())
    data["latch"]["first"]["n"]["w_um"] = 0.25
    out = tmp_path / "bad.yaml"
    with pytest.raises(InputError, match=r"latch.first.n: width 0.25 um is outside"):
        flash.write(out, data, "torsiz flash")
    assert not out.exists() and not list(tmp_path.iterdir())


# Solved trips against their taps

def solved(*errors_lsb, lsb=LSB, step=1.0):
    """A flash mapping whose tap k (from 1) lies at 1.1 V + k * step LSB and trips errors_lsb[k - 1] LSB from it."""
    cells = {}
    for k, error in enumerate(errors_lsb, start=1):
        tap = 1.1 + k * step * lsb
        cells[flash.cell_name(k)] = {"tap": k, "target": {"vm_v": tap, "vdd_v": 3.3, "temp_c": 27.0},
                                     "solved": {"vm_v": tap + error * lsb}}
    return {"flash": {"lsb_v": lsb}, "cells": cells}


@pytest.mark.parametrize("errors", [(0.0, 0.0999, 0.0), (0.0, -0.0999, 0.0), (0.0999,) * 15, (0.05, -0.0999)])
def test_taps_just_inside_the_limit(errors):
    assert flash.missed_tap(solved(*errors)) is None


@pytest.mark.parametrize("errors, tap, lsb", [
    ((0.0, 0.1001, 0.0), 2, "0.1 LSB"),
    ((0.0, -0.1001, 0.0), 2, "0.1 LSB"),
    ((0.1001,), 1, "0.1 LSB"),
    ((0.3, 0.2), 1, "0.3 LSB"),
    ((0.2, 0.3), 2, "0.3 LSB"),
    ((0.2, -0.3, 0.25), 2, "0.3 LSB"),
    ((0.25, 0.0, -0.3), 3, "0.3 LSB"),
])
def test_taps_past_the_limit_name_the_worst(errors, tap, lsb):
    line = flash.missed_tap(solved(*errors))
    assert line.startswith(f"tap {tap} at {1.1 + tap * LSB:.4f} V: the solved trip at tt 3.3 V 27 C is ")
    assert line.endswith(f", {lsb} from the tap (limit 0.1 LSB)")


def test_trips_that_do_not_rise():
    line = flash.missed_tap(solved(0.0, -1.0, -1.5))
    assert line == ("tap 3 at 1.2875 V: the solved trip at tt 3.3 V 27 C is 1.1938 V, 1.5 LSB from the tap (limit 0.1 LSB), "
                    "and the trip of tap 2 does not rise above that of tap 1")
    # Taps 0.1 LSB apart: every trip within 0.1 LSB of its tap, and tap 2's below tap 1's.
    line = flash.missed_tap(solved(0.06, -0.06, lsb=LSB, step=0.1))
    assert line == "tap 2 at 1.1125 V: the solved trip 1.1088 V does not rise above that of tap 1 (1.1100 V)"
    assert flash.missed_tap(solved(-0.06, 0.06, lsb=LSB, step=0.1)) is None


@pytest.mark.parametrize("change, says", [
    (lambda data: data["cells"]["slice02"].pop("solved"), "tap 2 at 1.2250 V: no solved trip"),
    (lambda data: data["cells"]["slice02"]["solved"].update(vm_v=math.nan), "tap 2 at 1.2250 V: no solved trip"),
    (lambda data: data["cells"]["slice03"]["solved"].update(vm_v=None), "tap 3 at 1.2875 V: no solved trip"),
    (lambda data: data["flash"].update(lsb_v=0), "flash.lsb_v 0: no LSB"),
    (lambda data: data["flash"].pop("lsb_v"), "flash.lsb_v None: no LSB"),
    (lambda data: data["cells"].clear(), "no slices"),
])
def test_garbled_result_is_a_miss(change, says):
    data = solved(0.0, 0.0, 0.0)
    change(data)
    assert flash.missed_tap(data).startswith(says)


def test_q4_is_within_the_limit(written):
    data = sz.load(written[0])
    assert flash.missed_tap(data) is None
    errors = {cell["tap"]: abs(cell["solved"]["vm_v"] - cell["target"]["vm_v"]) / LSB for cell in data["cells"].values()}
    assert max(errors, key=errors.get) == 3 and 0.04 < errors[3] < 0.06


def missed(done, out):
    """The one line of a run that exits 1 and leaves no sizes file."""
    assert done.returncode == 1, done.stdout + done.stderr
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1, done.stderr
    assert not out.exists() and not list(out.parent.iterdir())
    return lines[0]


@pytest.mark.parametrize("bits, fs, says", [
    ("4", "1.6:1.601", "torsiz flash: tap 1 at 1.6001 V: the solved trip at tt 3.3 V 27 C is 1.6012 V, 18.6 LSB from the "
                       "tap (limit 0.1 LSB), and the trip of tap 2 does not rise above that of tap 1, so "),
    ("6", "1.5:1.52", "torsiz flash: tap 26 at 1.5081 V: the solved trip at tt 3.3 V 27 C is 1.5113 V, 10.1 LSB from the "
                      "tap (limit 0.1 LSB), and the trip of tap 7 does not rise above that of tap 6, so "),
])
def test_missed_taps_exit_1_and_write_nothing(tabs, tmp_path, bits, fs, says):
    out = tmp_path / "out" / "s.yaml"
    out.parent.mkdir()
    done = torsiz("flash", "--bits", bits, "--fs", fs, "--ids", "2u", "--tables", str(TABLES), "-o", str(out))
    line = missed(done, out)
    assert line == f"{says}{out} is not written"
    sequencer = 2 + 4 if bits == "4" else 0
    assert len(done.stdout.strip().splitlines()) == 2 + 2 ** int(bits) - 1 + sequencer
