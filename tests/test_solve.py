"""The inverter solver and `torsiz inverter`."""

import dataclasses
import json
import math
import shutil
import subprocess
import sys

import numpy as np
import pytest

from torsiz import char, inverter_cmd, kit as kits, ngspice, render, sizes as sz, solve
from torsiz.errors import InputError
from conftest import CASES, ROOT

LSB = 0.0625
TABLES = ROOT / "build" / "tables"


@pytest.fixture(scope="module")
def tabs():
    """The tt tables at -40, 27 and 85 C (made here if missing or stale; `make tables` makes the same)."""
    paths, misses = char.characterise("ihp-sg13g2", ["tt"], [-40, 27, 85], [1.0], TABLES)
    assert not misses
    kit = kits.load("ihp-sg13g2")
    return inverter_cmd.load_tables(kit, TABLES, "tt", 27, 1.0)[0]


@pytest.fixture(scope="module")
def kit():
    return kits.load("ihp-sg13g2")


@pytest.fixture(scope="module")
def tap08(tabs, kit):
    return solve.design_inverter(tabs, kit, 1.6, 2e-6, 1.0, 3.3, 27)


def torsiz(*args):
    env = {"PYTHONPATH": str(ROOT / "src"), "PDK_ROOT": "/opt/pdk", "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, "-m", "torsiz", *args], cwd=ROOT, env=env, capture_output=True, text=True)


def test_tap08_solution(tap08):
    assert tap08["n"]["stack"] == 9 and tap08["p"]["stack"] == 3
    assert tap08["vm_v"] == pytest.approx(1.6, abs=0.1 * LSB)
    assert tap08["ids_ua"] == pytest.approx(2.0, rel=0.01)
    assert len(tap08["predictions"]) == 9


def branch_n(tabs, w, stack, l_um=1.0):
    return solve.BranchModel(tabs["size"], solve.Branch("n", w, stack, l_um, 0.45)).current(1.6, 3.3, 1.6)


@pytest.mark.parametrize("factor, feasible", [(1.001, True), (0.999, False)])
def test_width_at_the_minimum_and_just_under(tabs, factor, feasible):
    """With the stack held at 9, a current needing W 0.3 um (the kit's least) and 0.1 % less."""
    ids = branch_n(tabs, 0.3, 9) * factor
    if feasible:
        w, n = solve.solve_branch(tabs["size"], "n", 1.6, 3.3, 1.6, ids, 1.0, 0.45, stack=9)
        assert n == 9 and 0.3 <= w < 0.301
    else:
        with pytest.raises(InputError, match=r"below the least current at L 1 um, .* uA \(W 0.3 um, 9 in series\)"):
            solve.solve_branch(tabs["size"], "n", 1.6, 3.3, 1.6, ids, 1.0, 0.45, stack=9)


def test_figures_match_the_solver_before_the_speed_up(tabs, kit):
    """Reference figures from the solver before the speed-up, run of 2026-12-23 (tests/cases/flash_reference.json).

    Taps 1, 4, 8, 12 and 15 of the 4-bit flash: trips, window edges, output range and the 9 predictions
    within 0.01 LSB, A0 and the current within 0.5 %, the sizes equal."""
    reference = json.loads((CASES / "flash_reference.json").read_text())
    for tap in reference["taps"]:
        result = solve.design_inverter(tabs, kit, tap["target_v"], reference["ids_a"], reference["l_um"], 3.3, 27)
        assert solve.quantizer_sizes(result) == tap["quantizer"], tap["tap"]
        assert result["vm_v"] == pytest.approx(tap["vm_v"], abs=0.01 * LSB)
        assert result["ids_ua"] == pytest.approx(tap["ids_ua"], rel=0.005)
        assert result["a0"] == pytest.approx(tap["a0"], rel=0.005)
        assert result["window_v"] == pytest.approx(tap["window_v"], abs=0.01 * LSB)
        assert result["output_range_v"] == pytest.approx(tap["output_range_v"], abs=0.01 * LSB)
        assert [[p["vdd_v"], p["temp_c"]] for p in result["predictions"]] == [p[:2] for p in tap["predictions"]]
        assert [p["vm_v"] for p in result["predictions"]] == pytest.approx([p[2] for p in tap["predictions"]], abs=0.01 * LSB)


def plain_vds_for(device, log_i, vgs, vsb, vds_max):
    """Slice.vds_for by plain bisection over the interpolated curve, in the first grid cell that carries
    the current (at most the cell of vds_max)."""
    vds = np.array(device.vds)
    r00, r01, r10, r11, ta, tb, _ = device.corners("id", vgs, vsb)
    c = (1 - ta) * ((1 - tb) * np.array(r00) + tb * np.array(r01)) + ta * ((1 - tb) * np.array(r10) + tb * np.array(r11))
    vds_max = min(vds_max, vds[-1])

    def log_id(v):
        return math.log(v) + float(np.interp(v, vds, c)) if v > 0 else -math.inf

    if vds_max <= 0 or log_id(vds_max) < log_i:
        return None
    m = int(np.searchsorted(vds, vds_max))
    k = next((k for k in range(1, m) if math.log(vds[k]) + c[k] >= log_i), m)
    low, high = (float(vds[k - 1]) if k > 1 else 0.0), min(vds_max, float(vds[k]))
    while high - low > 1e-12:
        mid = 0.5 * (low + high)
        low, high = (mid, high) if log_id(mid) < log_i else (low, mid)
    return 0.5 * (low + high)


@pytest.mark.parametrize("kind, l_um", [("n", 1.0), ("p", 1.0), ("n", 0.45)])
def test_vds_for_equals_plain_bisection(tabs, kind, l_um):
    """At random points, off devices (whose ID falls with VDS in places) among them: the same VDS
    within 1 nV, or None from both."""
    device = solve.Slice(tabs["size"], kind, l_um, 0.315)
    rng = np.random.default_rng(11)
    found = 0
    for _ in range(400):
        vgs, vsb, vds_max = rng.uniform(0, 3.6), rng.uniform(0, 2.7), rng.uniform(0.001, 3.7)
        log_i = math.log(max(device.value("id", vgs, rng.uniform(0, 3.6), vsb), 1e-18)) + rng.normal(0, 0.2)
        fast, plain = device.vds_for(log_i, vgs, vsb, vds_max), plain_vds_for(device, log_i, vgs, vsb, vds_max)
        assert (fast is None) == (plain is None), (vgs, vsb, vds_max, log_i)
        if fast is not None:
            found += 1
            assert fast == pytest.approx(plain, abs=1e-9)
    assert found > 100


@pytest.mark.parametrize("factor, stack", [(1.001, 9), (0.999, 10)])
def test_least_stack_at_its_least_current_and_just_under(tabs, factor, stack):
    """The solver takes the least stack that carries ids at W 0.3 um or wider: just above 9 in series'
    least current it takes 9, just under it 10."""
    ids = branch_n(tabs, 0.3, 9) * factor
    w, n = solve.solve_branch(tabs["size"], "n", 1.6, 3.3, 1.6, ids, 1.0, 0.45)
    assert n == stack and 0.3 <= w < 0.35


@pytest.mark.parametrize("factor", [0.999, 1.001])
def test_greatest_current_and_just_over(tabs, factor):
    """One nMOS of W 5 um, the table's greatest, carries the most: 0.1 % under it solves, 0.1 % over
    it names that greatest current."""
    greatest = branch_n(tabs, 5.0, 1)
    if factor < 1:
        w, n = solve.solve_branch(tabs["size"], "n", 1.6, 3.3, 1.6, greatest * factor, 1.0, 0.45)
        assert n == 1 and 4.9 < w <= 5.0
    else:
        with pytest.raises(InputError) as error:
            solve.solve_branch(tabs["size"], "n", 1.6, 3.3, 1.6, greatest * factor, 1.0, 0.45)
        assert str(error.value) == (f"nMOS: {greatest * factor * 1e6:.3g} uA is above the greatest current at L 1 um, "
                                    f"{greatest * 1e6:.4g} uA (W 5 um, 1 in series)")


@pytest.mark.parametrize("kit_w, says", [(4.0, "W 4 um"), (8.0, "W 5 um")])
def test_greatest_width_is_the_lesser_of_kit_and_table(tabs, kit, kit_w, says):
    """The table's widths reach 5 um: a kit whose greatest nMOS width is below that bounds the solver,
    one above it does not."""
    device = dataclasses.replace(kit.device("n"), w_um=(0.3, kit_w))
    narrow = dataclasses.replace(kit, devices={**kit.devices, "n": device})
    with pytest.raises(InputError, match=r"above the greatest current at L 1 um, .* uA \(" + says + r", 1 in series\)"):
        solve.design_inverter(tabs, narrow, 1.6, 1e-3, 1.0, 3.3, 27)


def test_length_at_10um_and_just_over(tmp_path):
    done = torsiz("inverter", "--vm", "1.6", "--ids", "2u", "--l", "10u", "--tables", str(tmp_path))
    assert done.returncode == 2 and "no such file" in done.stderr       # 10 um is in range: the table is asked for
    done = torsiz("inverter", "--vm", "1.6", "--ids", "2u", "--l", "10.005u")
    assert done.returncode == 2
    assert done.stderr.strip() == "torsiz inverter: --l 10.005u: outside sg13_hv_nmos's range 0.45 to 10 um"


def test_length_10um_solves(tabs, kit):
    """L 10 um is on the default grid: the solver sizes with it."""
    result = solve.design_inverter(tabs, kit, 1.6, 0.5e-6, 10.0, 3.3, 27)
    assert result["vm_v"] == pytest.approx(1.6, abs=0.1 * LSB)


def test_plain_inverter_is_infeasible_at_2ua(tabs):
    """--stack 1, L 1 um: the nMOS alone draws about 17 uA at 1.6 V ("torsiz: architecture", section 9);
    the footer switch in series takes some of the 1.6 V, so the branch draws less, but far above 2 uA."""
    with pytest.raises(InputError) as error:
        solve.solve_branch(tabs["size"], "n", 1.6, 3.3, 1.6, 2e-6, 1.0, 0.45, stack=1)
    text = str(error.value)
    least = float(text.split("least current at L 1 um, ")[1].split(" uA")[0])
    assert 12 < least < 17.4
    assert "the least length for that current is about" in text


def test_plain_inverter_exits_2_with_one_line():
    done = torsiz("inverter", "--vm", "1.6", "--ids", "2u", "--l", "1u", "--stack", "1")
    assert done.returncode == 2 and len(done.stderr.strip().splitlines()) == 1
    assert "below the least current at L 1 um" in done.stderr


@pytest.mark.parametrize("args, says", [
    (["--vm", "1.6", "--ids", "2x", "--l", "1u"], "--ids '2x': not a current"),
    (["--vm", "3.4", "--ids", "2u", "--l", "1u"], "--vm 3.4 V is outside the supply"),
    (["--vm", "1.6", "--ids", "2u", "--l", "1u", "--tables", "/nonexistent"], "no such file"),
    (["--vm", "1.6", "--ids", "2u", "--l", "1.5u"], "field grid.n_l_um is"),
    (["--vm", "1.6", "--ids", "2u", "--l", "1u", "--kit", "nokit"], "kit 'nokit': no such kit"),
    (["--vm", "1.6", "--ids", "2u", "--l", "1u", "-o", "x.yaml"], "-o needs --cell"),
    (["--vm", "abc", "--ids", "2u", "--l", "1u"], "argument --vm: invalid float value"),
    (["--ids", "2u", "--l", "1u"], "required: --vm"),
])
def test_bad_input_exits_2(tabs, args, says):
    done = torsiz("inverter", *args)
    assert done.returncode == 2, done.stdout
    assert len(done.stderr.strip().splitlines()) == 1 and says in done.stderr


def test_garbled_table_exits_2(tabs, tmp_path):
    for path in TABLES.glob("tt_*C.npz"):
        shutil.copyfile(path, tmp_path / path.name)
    (tmp_path / "tt_27C.npz").write_bytes((TABLES / "tt_27C.npz").read_bytes()[:1000])
    done = torsiz("inverter", "--vm", "1.6", "--ids", "2u", "--l", "1u", "--tables", str(tmp_path))
    assert done.returncode == 2 and "not a torsiz table" in done.stderr


def test_sizes_file_round_trips(tabs, tmp_path):
    out = tmp_path / "s.yaml"
    done = torsiz("inverter", "--vm", "1.6", "--ids", "2u", "--l", "1u", "--cell", "cmp_tap08", "--tap", "8", "-o", str(out))
    assert done.returncode == 0, done.stderr
    cell = sz.load(out)["cells"]["cmp_tap08"]
    assert len(cell["predictions"]) == 9 and sz.prediction(cell, 3.6, 85)["vm_v"] > sz.prediction(cell, 3.0, 85)["vm_v"]
    assert cell["quantizer"]["footer"]["w_um"] == cell["quantizer"]["n"]["w_um"]


def test_solver_swap_patch_shifts_the_trip_by_1_lsb_or_more(tabs, tmp_path):
    """tests/faults/solver_swap.patch on a copy of the package: the sizes written are swapped, the
    predictions are not; the swapped inverter, evaluated by the unpatched solver, trips at least
    1 LSB away from them."""
    shutil.copytree(ROOT / "src", tmp_path / "src")
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / "solver_swap.patch")], cwd=tmp_path, check=True)
    out = tmp_path / "s.yaml"
    env = {"PYTHONPATH": str(tmp_path / "src"), "PDK_ROOT": "/opt/pdk", "PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, "-m", "torsiz", "inverter", "--vm", "1.6", "--ids", "2u", "--l", "1u",
                           "--tables", str(TABLES), "--cell", "cmp_tap08", "--tap", "8", "-o", str(out)],
                          cwd=tmp_path, env=env, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    cell = sz.load(out)["cells"]["cmp_tap08"]
    q = cell["quantizer"]
    n = solve.Branch("n", q["n"]["w_um"], q["n"]["stack"], q["l_um"], q["footer"]["l_um"])
    p = solve.Branch("p", q["p"]["w_um"], q["p"]["stack"], q["l_um"], q["header"]["l_um"])
    shifts = [abs(solve.Inverter(tabs["tt", int(item["temp_c"])], n, p, item["vdd_v"]).vm() - item["vm_v"]) for item in cell["predictions"]]
    assert max(shifts) >= LSB
    assert q["n"]["stack"] == 3 and q["p"]["stack"] == 9      # the swap itself


SWEEP = """* A0 and window of the solved inverter, tt, 3.3 V, 27 C
.lib cornerMOShv.lib mos_tt
{cell}
Vdd vdd 0 3.3
Ve eval 0 3.3
Veb evalb 0 0
Vin vin 0 {lo}
Xdut vin eval evalb out vdd 0 {name}
.control
save v(vin) v(out) @n.xdut.xmn{nn}.nsg13_hv_nmos[vsat] @n.xdut.xmp{np}.nsg13_hv_pmos[vsat]
dc Vin {lo} {hi} 0.1m
set wr_singlescale
set wr_vecnames
wrdata sweep.dat v(vin) v(out) @n.xdut.xmn{nn}.nsg13_hv_nmos[vsat] @n.xdut.xmp{np}.nsg13_hv_pmos[vsat]
echo sweep_done = 1
.endc
.end
"""


@pytest.fixture(scope="module")
def sweep(tap08, kit, tmp_path_factory):
    """ngspice DC sweep of the rendered inverter around its trip: VIN, VOUT and the saturation margin
    (vsat = VDS - vdss) of the output nMOS and pMOS."""
    q = solve.quantizer_sizes(tap08)
    data = {"format": 1, "kit": "ihp-sg13g2", "cells": {"cmp_tap08": {
        "kind": "comparator", "tap": 8, "target": {"vm_v": 1.6, "ids_ua": 2.0, "corner": "tt", "vdd_v": 3.3, "temp_c": 27},
        "quantizer": q, "sharpener": "same"}}}
    text = render.files(sz.validate(data), "solved.yaml")["spice/cmp_tap08_inv.spice"]
    folder = tmp_path_factory.mktemp("sweep")
    deck = SWEEP.format(cell=text, name="cmp_tap08_inv", nn=q["n"]["stack"], np=q["p"]["stack"], lo=1.5, hi=1.7)
    ngspice.run(deck, folder, kit, figures=["sweep_done"])
    rows = np.loadtxt(folder / "sweep.dat", skiprows=1)
    return {"vin": rows[:, 1], "vout": rows[:, 2], "sat_n": rows[:, 3], "sat_p": rows[:, 4]}


def first_crossing(x, y):
    k = int(np.argmax(np.sign(y[1:]) != np.sign(y[:-1])))
    assert np.sign(y[k + 1]) != np.sign(y[k]), "no crossing in the sweep"
    return x[k] + (x[k + 1] - x[k]) * y[k] / (y[k] - y[k + 1])


def test_a0_against_ngspice(tap08, sweep):
    """Equation 5.4 of the thesis "High-Speed Low-Voltage CMOS Flash Analog-to-Digital Converter for Wideband
    Communication System-on-a-Chip" (section 5.2), from the tables, against -dVOUT/dVIN at ngspice's trip, within 10 %."""
    vin, vout = sweep["vin"], sweep["vout"]
    trip = first_crossing(vin, vout - vin)
    k = int(np.searchsorted(vin, trip))
    slope = -(vout[k + 5] - vout[k - 5]) / (vin[k + 5] - vin[k - 5])
    assert tap08["a0"] == pytest.approx(slope, rel=0.10)


def test_window_against_ngspice(tap08, sweep):
    """The thesis's equation 5.5 from the tables against the VIN range where ngspice's output nMOS and pMOS are
    both saturated (vsat > 0): each edge within 10 mV, the lower below the upper."""
    low = first_crossing(sweep["vin"], sweep["sat_p"])     # the pMOS saturates as VOUT falls
    high = first_crossing(sweep["vin"], sweep["sat_n"])    # the nMOS leaves saturation
    assert low < high
    assert tap08["window_v"][0] == pytest.approx(low, abs=0.010)
    assert tap08["window_v"][1] == pytest.approx(high, abs=0.010)
    assert tap08["window_v"][0] < tap08["window_v"][1]
