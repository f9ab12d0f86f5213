"""signoff/slices.py: the sign-off configuration of the slices, from a flash sizes file."""

import re
import subprocess
import sys
import tomllib

from conftest import CASES, ROOT

SCRIPT = ROOT / "signoff" / "slices.py"


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def test_rows_of_every_slice():
    done = run(CASES / "slices.yaml")
    assert done.returncode == 0, done.stderr
    config = tomllib.loads(done.stdout)
    cells = [cell["name"] for cell in config["cell"]]
    assert cells == ["latch", "slice01_inv", "slice01", "slice08_inv", "slice08", "slice15_inv", "slice15", "slice_pair", "array3"]
    assert config["cell"][-1]["ports"] == "VIN EVAL EVALB LAT LATB Q1 Q8 Q15 T1 T8 T15 VDD VSS"
    assert config["cell"][-1]["layout"] == "build/gds/array3.gds"
    rows = {spec["name"]: spec for spec in config["spec"]}
    for kk in ("01", "08", "15"):
        assert {f"q_trip_{kk}", f"trip_prediction_{kk}", f"i_trip_{kk}", f"off_current_{kk}", f"hold_{kk}"} <= set(rows)
        assert rows[f"q_trip_{kk}"]["max"] == 0.25 and rows[f"trip_prediction_{kk}"]["max"] == 0.25
        assert (rows[f"i_trip_{kk}"]["min"], rows[f"i_trip_{kk}"]["max"]) == (1.6, 2.4)
        assert rows[f"off_current_{kk}"]["max"] == 1 and rows[f"hold_{kk}"]["max"] == 0.1
    # the fault names the middle slice's prediction row
    assert config["fault"] == [{"patch": "tests/faults/solver_swap.patch", "build": "make rebuild-q4",
                                "fails": "spec:trip_prediction_08"}]
    assert re.search(r"tap 8 \(1\.6000 V\)", done.stdout)


def test_committed_configuration_is_the_generator_s():
    done = run(ROOT / "designs" / "q4" / "sizes.yaml")
    assert done.returncode == 0, done.stderr
    assert done.stdout == (ROOT / "signoff" / "slices.toml").read_text()


def test_missing_and_garbled_sizes_fail(tmp_path):
    garbled = tmp_path / "sizes.yaml"
    garbled.write_text("cells: {slice01: [\n")
    no_flash = tmp_path / "noflash.yaml"
    no_flash.write_text((CASES / "cmp_tap08.yaml").read_text())
    for path in (tmp_path / "missing.yaml", garbled, no_flash):
        done = run(path)
        assert done.returncode != 0 and not done.stdout
        assert len(done.stderr.strip().splitlines()) == 1
