"""The sequencer's Magic Tcl writers (torsiz.layout.sequencer): text only, no Magic run."""

import copy
import re

import pytest

from torsiz import sizes as sz
from torsiz.errors import InputError
from torsiz.layout import from_sizes
from torsiz.layout import sequencer as sq
from conftest import ROOT

MIN_N = {"w_um": 0.3, "l_um": 0.45}
MIN_P = {"w_um": 0.3, "l_um": 0.4}
SEQUENCER = {
    "target": {"t_eval_ns": 600.0, "gap_ns": 50.0, "pg_ns": 50.0, "pb_ns": 50.0, "corner": "tt", "vdd_v": 3.3,
               "temp_c": 27.0},
    "nand2": {"n": MIN_N, "p": MIN_P},
    "delay": {"input": {"n": MIN_N, "p": MIN_P}, "header": MIN_P, "reset": MIN_N,
              "detector": {"n": {"w_um": 0.3, "l_um": 10.0}, "p": {"w_um": 0.3, "l_um": 4.0}},
              "output": {"n": MIN_N, "p": MIN_P}},
    "delays": {
        "delay_lat": {"stack": 3, "w_um": 0.3, "l_um": 10.0, "cap": {"w_um": 14.2, "l_um": 14.2}, "delay_ns": 548.0},
        "delay_eval": {"stack": 1, "w_um": 0.3, "l_um": 10.0, "cap": {"w_um": 6.5, "l_um": 6.5}, "delay_ns": 52.0},
        "delay_pg": {"stack": 1, "w_um": 0.3, "l_um": 10.0, "cap": {"w_um": 6.5, "l_um": 6.5}, "delay_ns": 52.0},
        "delay_pb": {"stack": 1, "w_um": 0.3, "l_um": 10.0, "cap": {"w_um": 6.5, "l_um": 6.5}, "delay_ns": 52.0},
    },
}
INVERTER = {"n": MIN_N, "p": MIN_P}
SCRIPTS = [f"layout/{cell}.tcl" for cell in ("nand2", *sq.DELAY_CELLS, "sequencer")]


def changed(path, value):
    """A copy of SEQUENCER with the key at PATH (dotted) set to VALUE, or removed when VALUE is None."""
    seq = copy.deepcopy(SEQUENCER)
    *parents, key = path.split(".")
    node = seq
    for part in parents:
        node = node[part]
    if value is None:
        del node[key]
    else:
        node[key] = value
    return seq


def port_order(tcl):
    lines = tcl.splitlines()
    return [lines[i - 1].split()[1] for i, line in enumerate(lines) if line == "port make"]


def test_same_text_on_two_calls():
    first = sq.files(SEQUENCER, INVERTER)
    second = sq.files(copy.deepcopy(SEQUENCER), copy.deepcopy(INVERTER))
    assert list(first) == SCRIPTS
    assert first == second


@pytest.mark.parametrize("side", ["w_um", "l_um"])
@pytest.mark.parametrize("value", [2.0, 30.0])
def test_cap_side_at_the_kit_limits_is_drawn(side, value):
    tcl = sq.delay_tcl("delay_pg", changed(f"delays.delay_pg.cap.{side}", value))
    assert "paint mimcap" in tcl
    assert tcl.rstrip().endswith("quit -noprompt")


@pytest.mark.parametrize("side", ["w_um", "l_um"])
@pytest.mark.parametrize("value", [1.995, 30.005])
def test_cap_side_past_the_kit_limits_is_refused(side, value):
    with pytest.raises(ValueError, match=rf"delays\.delay_eval\.cap\.{side} {value} um is outside 2\.00 to 30\.00 um"):
        sq.files(changed(f"delays.delay_eval.cap.{side}", value), INVERTER)


def test_mim_drawn_at_its_sizes():
    tcl = sq.delay_tcl("delay_lat", changed("delays.delay_lat.cap", {"w_um": 4.0, "l_um": 6.5}))
    lines = tcl.splitlines()
    box = lines[lines.index("paint mimcap") - 1]
    x1, y1, x2, y2 = (float(v) for v in re.findall(r"(-?[0-9.]+)um", box))
    assert (round(x2 - x1, 3), round(y2 - y1, 3)) == (4.0, 6.5)


@pytest.mark.parametrize("stack", [0, 21, True, 1.5, "3"])
def test_bad_stack_is_refused(stack):
    with pytest.raises(ValueError, match=r"delays\.delay_lat\.stack .* is not a whole number from 1 to 20"):
        sq.files(changed("delays.delay_lat.stack", stack), INVERTER)


def test_stack_at_its_limits_is_drawn():
    for stack in (1, 20):
        assert f"stack {stack} x p" in sq.delay_tcl("delay_lat", changed("delays.delay_lat.stack", stack))


@pytest.mark.parametrize("path", ["nand2", "delay", "delays", "delay.header", "delay.detector.p",
                                  "delays.delay_pg", "delays.delay_lat.stack", "delays.delay_lat.cap",
                                  "delays.delay_pb.cap.l_um", "delays.delay_eval.w_um", "nand2.n.l_um"])
def test_missing_key_is_refused(path):
    with pytest.raises(ValueError, match=r"^sequencer sizes: .* is missing$"):
        sq.files(changed(path, None), INVERTER)


@pytest.mark.parametrize("path, value, message", [
    ("delays.delay_lat.cap.w_um", "14.2um", "must be a number of um"),
    ("delays.delay_lat.cap", [14.2, 14.2], "must be a mapping"),
    ("delay.reset.l_um", 0.3, r"outside 0\.45 to 10\.00 um"),
    ("delay.detector.p.w_um", 10.5, r"outside 0\.30 to 10\.00 um"),
    ("delays.delay_pb.w_um", 0.5, "header shares the stack's diffusion"),
])
def test_garbled_size_is_refused(path, value, message):
    with pytest.raises(ValueError, match=message) as caught:
        sq.files(changed(path, value), INVERTER)
    assert "\n" not in str(caught.value)


def test_not_a_mapping_is_refused():
    with pytest.raises(ValueError, match="not a mapping"):
        sq.files([SEQUENCER], INVERTER)


def test_nand2_rows_must_match_the_inverter():
    with pytest.raises(ValueError, match="nand2's rows differ from the inverter's"):
        sq.files(changed("nand2.n.w_um", 0.5), INVERTER)


def test_sequencer_names_every_port():
    tcl = sq.files(SEQUENCER, INVERTER)["layout/sequencer.tcl"]
    assert port_order(tcl) == list(sq.SEQUENCER_PORTS)
    for name in sq.SEQUENCER_PORTS:
        assert re.search(rf"^label {name} FreeSans 0\.1 0 0 0 c metal[13]$", tcl, re.M)
    for inst in ("XD1", "XD2", "XD3", "XD4", "XIT", "XIA1", "XIA2", "XNL", "XNLO", "XIL", "XNE", "XNEO", "XIE"):
        assert f"identify {inst}" in tcl
    assert "addpath {build/mag}" in tcl and "torsiz_check inverter " in tcl


def test_cells_name_their_ports():
    texts = sq.files(SEQUENCER, INVERTER)
    assert port_order(texts["layout/nand2.tcl"]) == list(sq.NAND_PORTS)
    for cell in sq.DELAY_CELLS:
        assert port_order(texts[f"layout/{cell}.tcl"]) == list(sq.DELAY_PORTS)


def test_floor_plan_fits_under_the_array():
    plan = sq.sequencer_plan(SEQUENCER, INVERTER)
    assert plan["width"] <= 136000 and plan["height"] <= 40000
    assert len(plan["tracks"]) == len(set(plan["tracks"].values()))


def test_larger_mim_grows_the_cell():
    small = sq.delay_geometry(sq.sizes_nm(SEQUENCER), "delay_pg")[1]
    large = sq.delay_geometry(sq.sizes_nm(changed("delays.delay_pg.cap", {"w_um": 30.0, "l_um": 30.0})), "delay_pg")[1]
    assert large["width"] > small["width"] and large["height"] == 31200
    assert sq.sequencer_plan(changed("delays.delay_pg.cap", {"w_um": 30.0, "l_um": 30.0}), INVERTER)["height"] >= 31200


def q4_sizes():
    """q4's sizes without the sequencer, which the tests add themselves."""
    sizes = sz.load(ROOT / "designs" / "q4" / "sizes.yaml")
    sizes.pop("sequencer", None)
    return sizes


def test_layout_writes_the_sequencer_after_the_inverter():
    sizes = q4_sizes()
    before = from_sizes.files(sizes)
    sizes["sequencer"] = copy.deepcopy(SEQUENCER)
    after = from_sizes.files(sizes)
    paths = list(after)
    assert paths[:len(before)] == list(before)
    assert paths[len(before):] == SCRIPTS
    assert paths.index("layout/inverter.tcl") < paths.index("layout/sequencer.tcl")
    assert all(after[path] == text for path, text in before.items())


def test_layout_needs_the_encoder_for_the_sequencer():
    sizes = q4_sizes()
    del sizes["encoder"]
    sizes["sequencer"] = copy.deepcopy(SEQUENCER)
    with pytest.raises(InputError, match="the sequencer's gates need the encoder's inverter"):
        from_sizes.files(sizes)


def test_layout_reports_bad_sequencer_sizes_as_input_errors():
    sizes = q4_sizes()
    sizes["sequencer"] = changed("delays.delay_lat.cap.l_um", 31.0)
    with pytest.raises(InputError, match=r"delays\.delay_lat\.cap\.l_um 31\.0 um is outside"):
        from_sizes.files(sizes)
