"""The Makefile's GDS loop, run by make on a copy of q4's layout scripts."""

import os
import shutil
import subprocess
import time

import pytest

from torsiz import sizes as sz
from torsiz.layout import from_sizes
from conftest import ROOT

Q4_SIZES = ROOT / "designs" / "q4" / "sizes.yaml"

# Magic is replaced by this shell script, so that only the loop is under test. Like the real scripts, it
# writes build/gds/CELL.gds for the CELL.tcl it is given, and it also logs the cell to build/ran.txt.
STAND_IN = """#!/bin/sh
cell=$(basename "$1" .tcl)
echo "$cell" >> build/ran.txt
echo "stand-in GDS of $cell" > "build/gds/$cell.gds"
"""


def q4_scripts():
    return [rel.split("/")[1] for rel in from_sizes.files(sz.load(Q4_SIZES))]


def tree(tmp_path, scripts):
    """A tree where only build/q4/gds.done is out of date: the Makefile, the venv's stamp and old tables,
    and the layout and render stamps newer than q4's sizes."""
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    (tmp_path / "magic.sh").write_text(STAND_IN)
    layout = tmp_path / "build" / "q4" / "layout"
    layout.mkdir(parents=True)
    (tmp_path / "build" / "tables").mkdir()
    (tmp_path / "build" / "venv").mkdir()
    texts = from_sizes.files(sz.load(Q4_SIZES))
    for name in scripts:
        (layout / name).write_text(texts.get(f"layout/{name}", "# stand-in script\n"))

    start = time.time() - 100
    stamps = {"pyproject.toml": 0, "build/venv/.ready": 0, "build/tables/tt_m40C.npz": 0, "build/tables/tt_27C.npz": 0,
              "build/tables/tt_85C.npz": 0, "build/q4/sizes.yaml": 10, "build/q4/layout.done": 20,
              "build/q4/render.done": 20}
    for rel, age in stamps.items():
        (tmp_path / rel).touch()
        os.utime(tmp_path / rel, (start + age, start + age))


def make_gds(tmp_path):
    env = {"PATH": os.environ["PATH"], "PDK_ROOT": "/opt/pdk"}
    return subprocess.run(["make", "--no-print-directory", "build/q4/gds.done", "MAGIC=sh magic.sh"], cwd=tmp_path,
                          env=env, capture_output=True, text=True, timeout=60)


def ran(tmp_path):
    log = tmp_path / "build" / "ran.txt"
    return log.read_text().split() if log.exists() else []


def test_every_script_of_q4_runs_in_layout_s_order(tmp_path):
    scripts = q4_scripts()
    tree(tmp_path, scripts)
    done = make_gds(tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert ran(tmp_path) == [name.removesuffix(".tcl") for name in scripts]
    assert (tmp_path / "build" / "q4" / "gds.done").is_file()


def test_a_sharpener_runs_after_the_inverters(tmp_path):
    scripts = q4_scripts()
    tree(tmp_path, [*scripts, "slice03_shp.tcl"])
    done = make_gds(tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    order = ran(tmp_path)
    assert order.index("slice03_shp") == order.index("slice15_inv") + 1 == order.index("latch") - 1


@pytest.mark.parametrize("missing", ["slice07_inv.tcl", "latch.tcl", "slice15.tcl", "slice_pair.tcl", "array15.tcl",
                                     "inverter.tcl", "xor2.tcl", "register.tcl"])
def test_a_missing_script_stops_make_with_one_line(tmp_path, missing):
    scripts = q4_scripts()
    assert missing in scripts
    tree(tmp_path, [name for name in scripts if name != missing])
    done = make_gds(tmp_path)
    assert done.returncode != 0
    lines = [line for line in done.stdout.splitlines() if line.startswith("make: ")]
    assert lines == [f"make: torsiz layout wrote no build/q4/layout/{missing}"], done.stdout + done.stderr
    assert ran(tmp_path) == []
    assert not (tmp_path / "build" / "q4" / "gds.done").exists()
