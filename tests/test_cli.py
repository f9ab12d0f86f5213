"""torsiz render and torsiz layout from the command line: exit codes, one-line errors, no partial output."""

import subprocess
import sys

import pytest

from conftest import CASES, ROOT


def torsiz(*args, cwd=ROOT):
    env = {"PYTHONPATH": str(ROOT / "src"), "PDK_ROOT": "/opt/pdk", "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, "-m", "torsiz", *args], cwd=cwd, env=env, capture_output=True, text=True)


@pytest.mark.parametrize("command", ["render", "layout"])
def test_writes_files(command, tmp_path):
    done = torsiz(command, str(CASES / "cmp_tap08.yaml"), "-o", str(tmp_path))
    assert done.returncode == 0, done.stderr
    written = sorted(p.relative_to(tmp_path).as_posix() for p in tmp_path.rglob("*") if p.is_file())
    if command == "render":
        assert written == ["benches/cmp_tap08_itrip.sp", "benches/cmp_tap08_off.sp", "benches/cmp_tap08_trip.sp",
                           "spice/cmp_tap08.spice", "spice/cmp_tap08_inv.spice"]
    else:
        assert written == ["layout/cmp_tap08.tcl", "layout/cmp_tap08_inv.tcl"]


BAD = {
    "missing file": (None, "no such file"),
    "garbled YAML": ("cells: {cmp_tap08: [\n", "not valid YAML"),
    "kit nokit": ("kit: nokit", "kit 'nokit': no such kit"),
    "width below the minimum": ("n: {w_um: 0.25, stack: 9}", "width 0.25 um is outside sg13_hv_nmos's range 0.3 to 10 um"),
    "supply above the rated range": ("target: {vm_v: 1.6, ids_ua: 2.0, corner: tt, vdd_v: 3.61, temp_c: 27}",
                                     "target.vdd_v: 3.61 V is outside the rated supply 3.0 to 3.6 V of ihp-sg13g2"),
    "temperature below the models' range": ("target: {vm_v: 1.6, ids_ua: 2.0, corner: tt, vdd_v: 3.3, temp_c: -40.5}",
                                            "target.temp_c: -40.5 C is outside the models' range -40 to 125 C"),
}


@pytest.mark.parametrize("command", ["render", "layout"])
@pytest.mark.parametrize("case", BAD)
def test_bad_input_exits_2(command, case, tmp_path, cmp_sizes_text):
    change, says = BAD[case]
    path = tmp_path / "in" / "sizes.yaml"
    if change is not None:
        path.parent.mkdir()
        if change.startswith("kit:"):
            text = cmp_sizes_text.replace("kit: ihp-sg13g2", change)
        elif change.startswith("n:"):
            text = cmp_sizes_text.replace("n: {w_um: 0.30, stack: 9}", change)
        elif change.startswith("target:"):
            text = cmp_sizes_text.replace("target: {vm_v: 1.6, ids_ua: 2.0, corner: tt, vdd_v: 3.3, temp_c: 27}", change)
            assert text != cmp_sizes_text
        else:
            text = change
        path.write_text(text)
    out = tmp_path / "out"
    done = torsiz(command, str(path), "-o", str(out))
    assert done.returncode == 2
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1 and says in lines[0] and str(path) in lines[0]
    assert not out.exists() or not any(out.rglob("*"))


def test_help_exits_0():
    for args in (["--help"], ["render", "--help"], ["layout", "--help"]):
        assert torsiz(*args).returncode == 0
