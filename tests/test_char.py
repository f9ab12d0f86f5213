"""torsiz char: runs, the three measured points, and a second simulation of an off-grid point."""

import pytest

from torsiz import char, kit as kits, ngspice, tables
from torsiz.errors import InputError, NgspiceError
from conftest import ROOT


class Stub:
    """A table whose every current is the measured one times factor[kind]."""

    def __init__(self, factor):
        self.factor = factor

    def point(self, kind, l_um, w_um, vgs, vds, vsb):
        ref = next(c[5] for c in char.CHECKS if (c[0], c[1], c[2], c[3]) == (kind, w_um, l_um, vgs))
        return {"id": ref * self.factor[kind]}


@pytest.mark.parametrize("factor, missed", [
    (1.049, 0), (0.951, 0), (1.051, 1), (0.949, 1),
])
@pytest.mark.parametrize("kind", ["n", "p"])
def test_measured_points_just_inside_and_past(kind, factor, missed):
    misses = char.check_points(Stub({kind: factor, ("p" if kind == "n" else "n"): 1.0}))
    expected = missed * sum(1 for c in char.CHECKS if c[0] == kind)
    assert len(misses) == expected


def test_runs_per_device_for_every_corner_and_temperature():
    """Budget: at most 15 ngspice runs per device type for 5 corners x 3 temperatures."""
    kit = kits.load("ihp-sg13g2")
    grid = char.grid(kit, [1.0])
    deck = char.deck(kit, "n", "tt", 27, grid)
    assert deck.count("\ndc Vd 0 3.6 0.05 Vg 0 3.6 0.05") == len(grid["vsb_v"])   # one deck holds every VSB
    assert deck.count("sg13_hv_nmos w=") == len(grid["n_l_um"]) * len(grid["w_um"])  # and every (L, W)
    # one run per (device, corner, temperature): 15 per device
    assert len(kit.sections) * len(kit.temps_c) == 15


def test_grid_holds_the_unit_lengths_asked_for():
    kit = kits.load("ihp-sg13g2")
    grid = char.grid(kit, [1.5, 2.5])
    assert 1.5 in grid["n_l_um"] and 2.5 in grid["p_l_um"] and grid["n_l_um"][0] == 0.45 and grid["p_l_um"][0] == 0.4


def test_truncated_raw_file_fails(tmp_path):
    raw = tmp_path / "x.raw"
    raw.write_bytes(b"Title: x\nFlags: real\nNo. Variables: 2\nNo. Points: 10\nVariables:\n\t0\tv-sweep\tvoltage\n\t1\ti(vm0)\tcurrent\nBinary:\n" + b"\0" * 8)
    with pytest.raises(NgspiceError, match="truncated"):
        char.read_raw(raw)


OP = """* direct operating point
.lib cornerMOShv.lib mos_tt
Vg g 0 {vg}
Vd d 0 {vd}
Vb b 0 {vb}
Vm d dm 0
Xm1 dm g 0 b {name} w={w}u l={l}u ng=1
.control
save i(vm) @n.xm1.n{name}[gm] @n.xm1.n{name}[gds]
op
let id = {sign} * i(vm)
let gm = @n.xm1.n{name}[gm]
let gds = @n.xm1.n{name}[gds]
print id gm gds
.endc
.end
"""

# Off-grid in W, VGS, VDS and VSB: between grid points of the default grid.
POINTS = [("n", 1.0, 0.37, 1.63, 1.47, 0.45), ("p", 1.0, 0.37, 1.63, 1.47, 0.45),
          ("n", 10.0, 0.7, 1.12, 0.83, 0.1), ("p", 4.0, 1.3, 1.87, 2.33, 0.95)]


@pytest.fixture(scope="module")
def tt27():
    """The tt 27 C table of the default grid in build/tables (made here if it is missing or stale)."""
    paths, misses = char.characterise("ihp-sg13g2", ["tt"], [27], [1.0], ROOT / "build" / "tables")
    assert not misses
    kit = kits.load("ihp-sg13g2")
    return tables.load(paths[0], tables.header_for(kit, "tt", 27, char.grid(kit, [1.0])))


@pytest.mark.parametrize("kind, l, w, vgs, vds, vsb", POINTS)
def test_second_simulation_off_grid(tt27, tmp_path, kind, l, w, vgs, vds, vsb):
    kit = kits.load("ihp-sg13g2")
    sign = 1 if kind == "n" else -1
    deck = OP.format(vg=sign * vgs, vd=sign * vds, vb=-sign * vsb, name=kit.device(kind).name, w=w, l=l, sign=sign)
    direct, _ = ngspice.run(deck, tmp_path, kit, figures=["id", "gm", "gds"])
    got = tt27.point(kind, l, w, vgs, vds, vsb)
    assert got["id"] == pytest.approx(direct["id"], rel=0.02)
    assert got["gm"] == pytest.approx(direct["gm"], rel=0.05)
    assert got["gds"] == pytest.approx(direct["gds"], rel=0.05)


@pytest.mark.parametrize("step, points", [(0.05, 73), (3.6, 2), (1.8, 3), (0.01, 361)])
def test_steps_that_fit_the_sweep(step, points):
    sweep = char.sweep_v(step)
    assert len(sweep) == points and sweep[0] == 0 and sweep[-1] == 3.6


@pytest.mark.parametrize("step, says", [
    (0.0, "--step 0: outside 0.01 to 3.6 V"),
    (-0.05, "--step -0.05: outside 0.01 to 3.6 V"),
    (float("nan"), "--step nan: outside"),
    (float("inf"), "--step inf: outside"),
    (3.6001, "--step 3.6001: outside"),
    (1e7, "--step 1e+07: outside"),
    (0.0099, "--step 0.0099: outside"),
    (0.07, "--step 0.07: not a step that divides 0 to 3.6 V"),
])
def test_steps_that_do_not_fit_the_sweep(step, says):
    with pytest.raises(InputError) as error:
        char.sweep_v(step)
    assert str(error.value).startswith(says)


def test_part_of_a_degree_is_refused_before_any_run(tmp_path):
    with pytest.raises(InputError, match=r"--temps 27.4 C: tables are made at whole degrees only"):
        char.characterise("ihp-sg13g2", ["tt"], [-40, 27.4], [], tmp_path / "tables")
    assert not (tmp_path / "tables").exists()
