"""signoff/slices.py: the sign-off configuration of the slices, from a flash sizes file."""

import re
import subprocess
import sys
import tomllib

import pytest
import yaml

from conftest import CASES, ROOT

SCRIPT = ROOT / "signoff" / "slices.py"
FLASH2 = CASES / "flash2.yaml"


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def edited(tmp_path, edit):
    data = yaml.safe_load(FLASH2.read_text())
    edit(data)
    path = tmp_path / "sizes.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


def test_rows_of_every_slice():
    done = run(FLASH2)
    assert done.returncode == 0, done.stderr
    config = tomllib.loads(done.stdout)
    cells = [cell["name"] for cell in config["cell"]]
    assert cells == ["latch", "slice01_inv", "slice01", "slice02_inv", "slice02", "slice03_inv", "slice03",
                     "slice_pair", "array3"]
    assert config["cell"][-1]["ports"] == "VIN EVAL EVALB LAT LATB Q1 Q2 Q3 T1 T2 T3 VDD VSS"
    assert config["cell"][-1]["layout"] == "build/gds/array3.gds"
    rows = {spec["name"]: spec for spec in config["spec"]}
    for kk in ("01", "02", "03"):
        assert {f"q_trip_{kk}", f"trip_prediction_{kk}", f"i_trip_{kk}", f"off_current_{kk}", f"hold_{kk}"} <= set(rows)
        assert rows[f"q_trip_{kk}"]["max"] == 0.25 and rows[f"trip_prediction_{kk}"]["max"] == 0.25
        assert (rows[f"i_trip_{kk}"]["min"], rows[f"i_trip_{kk}"]["max"]) == (1.6, 2.4)
        assert rows[f"off_current_{kk}"]["max"] == 1 and rows[f"hold_{kk}"]["max"] == 0.1
    # the fault names the middle slice's prediction row
    assert config["fault"] == [{"patch": "tests/faults/solver_swap.patch", "build": "make rebuild-q4",
                                "fails": "spec:trip_prediction_02"}]


@pytest.mark.parametrize("fs_v, tap, lsb", [([1.1, 2.1], "1.6000", "(2.1 V - 1.1 V) / 2^2 = 250 mV"),
                                            ([0.9, 2.5], "1.7000", "(2.5 V - 0.9 V) / 2^2 = 400 mV")])
def test_tap_placed_from_the_full_scale(tmp_path, fs_v, tap, lsb):
    """Tap k lies at the low end plus k LSB, whatever the cell's own target says (moved to 1.65 V here)."""
    def edit(data):
        data["flash"]["fs_v"] = fs_v
        data["cells"]["slice02"]["target"]["vm_v"] = 1.65
    done = run(edited(tmp_path, edit))
    assert done.returncode == 0, done.stderr
    assert f"# Slice 2: tap 2, {tap} V\n" in done.stdout
    rows = {spec["name"]: spec for spec in tomllib.loads(done.stdout)["spec"]}
    assert rows["q_trip_02"]["about"] == (f"|VIN where Q crosses VIN - tap 2| in LSB, with tap 2 at {fs_v[0]:g} V + 2 LSB "
                                          f"= {tap} V and LSB = {lsb}")


def test_committed_configuration_is_the_generator_s():
    done = run(ROOT / "designs" / "q4" / "sizes.yaml")
    assert done.returncode == 0, done.stderr
    assert done.stdout == (ROOT / "signoff" / "slices.toml").read_text()


def test_missing_and_garbled_sizes_fail(tmp_path):
    garbled = tmp_path / "garbled.yaml"
    garbled.write_text("cells: {slice01: [\n")
    no_flash = tmp_path / "noflash.yaml"
    no_flash.write_text((CASES / "cmp_tap08.yaml").read_text())
    for path in (tmp_path / "missing.yaml", garbled, no_flash, CASES / "slices.yaml"):
        done = run(path)
        assert done.returncode == 2 and not done.stdout
        assert len(done.stderr.strip().splitlines()) == 1 and str(path) in done.stderr


def drop(name):
    return lambda data: data["cells"].pop(name)


def retap(name, tap):
    return lambda data: data["cells"][name].update(tap=tap)


def set_flash(key, value):
    return lambda data: data["flash"].update({key: value})


@pytest.mark.parametrize("edit, says", [
    (drop("slice03"), "needs one slice at each tap 1 to 3, and tap 3 has none"),
    (drop("slice01"), "tap 1 has none"),
    (retap("slice03", 4), "tap 4 lies outside them"),
    (retap("slice01", 0), "tap 0 lies outside them"),
    (retap("slice03", 2), "tap 2 has two slices"),
    (set_flash("bits", 3), "flash.bits 3 needs one slice at each tap 1 to 7, and tap 4 has none"),
    (set_flash("bits", "two"), "flash.bits is 'two'"),
    (set_flash("bits", True), "flash.bits is True"),
    (set_flash("fs_v", [2.1, 1.1]), "flash.fs_v is [2.1, 1.1], not two rising voltages"),
    (set_flash("fs_v", [1.1, 1.1]), "not two rising voltages"),
    (set_flash("fs_v", [1.1]), "not two rising voltages"),
    (set_flash("fs_v", ["1.1", 2.1]), "not two rising voltages"),
    (set_flash("fs_v", [1.1, float("inf")]), "not two rising voltages"),
    (lambda data: data["flash"].pop("fs_v"), "no 'fs_v'"),
])
def test_bad_flash_design_fails_with_one_line(tmp_path, edit, says):
    done = run(edited(tmp_path, edit))
    assert done.returncode == 2 and not done.stdout
    assert says in done.stderr and len(done.stderr.strip().splitlines()) == 1


def test_usage_fails_with_one_line():
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True)
    assert done.returncode == 2 and not done.stdout
    assert re.fullmatch(r"signoff/slices\.py: usage: .*\n", done.stderr)
