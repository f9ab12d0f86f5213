"""The sizes.yaml schema: what loads, and what must fail with one line."""

import pytest

from torsiz import sizes
from torsiz.errors import InputError


def write(tmp_path, text):
    path = tmp_path / "sizes.yaml"
    path.write_text(text)
    return path


def test_cmp_tap08_loads(cmp_sizes_text, tmp_path):
    data = sizes.load(write(tmp_path, cmp_sizes_text))
    cell = data["cells"]["cmp_tap08"]
    assert cell["quantizer"]["n"] == {"w_um": 0.3, "stack": 9}
    assert cell["quantizer"]["p"] == {"w_um": 0.3, "stack": 3}
    assert sizes.inverter_cells("cmp_tap08", cell) == {"cmp_tap08_inv": cell["quantizer"]}
    assert sizes.sharpener_cell("cmp_tap08", cell) == "cmp_tap08_inv"


@pytest.mark.parametrize("old, new, says", [
    ("n: {w_um: 0.30, stack: 9}", "n: {w_um: 0.295, stack: 9}", "width 0.295 um is outside sg13_hv_nmos's range"),
    ("p: {w_um: 0.30, stack: 3}", "p: {w_um: 0.299, stack: 3}", "width 0.299 um is outside sg13_hv_pmos's range"),
    ("l_um: 1.0", "l_um: 10.005", "length 10.005 um is outside sg13_hv_nmos's range"),
    ("footer: {w_um: 0.30, l_um: 0.45}", "footer: {w_um: 0.30, l_um: 0.445}", "length 0.445 um is outside"),
    ("header: {w_um: 0.30, l_um: 0.40}", "header: {w_um: 0.30, l_um: 0.395}", "length 0.395 um is outside"),
    ("n: {w_um: 0.30, stack: 9}", "n: {w_um: 0.302, stack: 9}", "not a multiple of the 0.005 um grid"),
    ("stack: 9", "stack: 0", "stack: 0 is outside 1 to 20"),
    ("stack: 9", "stack: 21", "stack: 21 is outside 1 to 20"),
    ("stack: 9", "stack: 9.5", "is not a whole number"),
    ("kit: ihp-sg13g2", "kit: nokit", "kit 'nokit': no such kit"),
    ("vm_v: 1.6", "vm_v: 3.4", "outside the supply"),
    ("vdd_v: 3.3", "vdd_v: 2.99", "target.vdd_v: 2.99 V is outside the rated supply 3.0 to 3.6 V of ihp-sg13g2"),
    ("vdd_v: 3.3", "vdd_v: 3.61", "target.vdd_v: 3.61 V is outside the rated supply 3.0 to 3.6 V of ihp-sg13g2"),
    ("temp_c: 27", "temp_c: -40.5", "target.temp_c: -40.5 C is outside the models' range -40 to 125 C of ihp-sg13g2"),
    ("temp_c: 27", "temp_c: 125.5", "target.temp_c: 125.5 C is outside the models' range -40 to 125 C of ihp-sg13g2"),
    ("format: 1", "format: 2", "format 2 is not 1"),
    ("    sharpener: same\n", "", None),
])
def test_bad_fields(cmp_sizes_text, tmp_path, old, new, says):
    assert old in cmp_sizes_text
    path = write(tmp_path, cmp_sizes_text.replace(old, new, 1))
    if says is None:                       # a missing sharpener means "same"
        assert sizes.load(path)["cells"]["cmp_tap08"]["sharpener"] == "same"
        return
    with pytest.raises(InputError) as error:
        sizes.load(path)
    assert says in str(error.value)
    assert "\n" not in str(error.value)


def test_limits_themselves_load(cmp_sizes_text, tmp_path):
    """Just inside each limit: W 0.30 um (both), L 10 um, stack 20."""
    text = cmp_sizes_text.replace("l_um: 1.0", "l_um: 10.0").replace("stack: 9", "stack: 20")
    cell = sizes.load(write(tmp_path, text))["cells"]["cmp_tap08"]
    assert cell["quantizer"]["l_um"] == 10.0 and cell["quantizer"]["n"]["stack"] == 20


@pytest.mark.parametrize("vdd, temp", [(3.0, -40), (3.6, 125)])
def test_supply_and_temperature_ends_load(cmp_sizes_text, tmp_path, vdd, temp):
    text = cmp_sizes_text.replace("vdd_v: 3.3", f"vdd_v: {vdd}").replace("temp_c: 27", f"temp_c: {temp}")
    target = sizes.load(write(tmp_path, text))["cells"]["cmp_tap08"]["target"]
    assert (target["vdd_v"], target["temp_c"]) == (vdd, temp)


def with_prediction(text, vdd, temp):
    return text + f"    predictions:\n    - {{vdd_v: {vdd}, temp_c: {temp}, vm_v: 1.6, trip_v: 1.6}}\n"


@pytest.mark.parametrize("vdd, temp", [(3.0, -40), (3.6, 125)])
def test_prediction_at_the_ends_loads(cmp_sizes_text, tmp_path, vdd, temp):
    cell = sizes.load(write(tmp_path, with_prediction(cmp_sizes_text, vdd, temp)))["cells"]["cmp_tap08"]
    assert sizes.prediction(cell, vdd, temp)["vm_v"] == 1.6


@pytest.mark.parametrize("vdd, temp, says", [
    (2.99, 27, "predictions[0].vdd_v: 2.99 V is outside the rated supply 3.0 to 3.6 V"),
    (3.61, 27, "predictions[0].vdd_v: 3.61 V is outside the rated supply 3.0 to 3.6 V"),
    (3.3, -40.5, "predictions[0].temp_c: -40.5 C is outside the models' range -40 to 125 C"),
    (3.3, 125.5, "predictions[0].temp_c: 125.5 C is outside the models' range -40 to 125 C"),
])
def test_prediction_past_the_ends(cmp_sizes_text, tmp_path, vdd, temp, says):
    with pytest.raises(InputError) as error:
        sizes.load(write(tmp_path, with_prediction(cmp_sizes_text, vdd, temp)))
    assert says in str(error.value) and "\n" not in str(error.value)


@pytest.mark.parametrize("text, says", [
    ("cells: [unclosed\n", "not valid YAML at line"),
    ("", "not a mapping"),
    ("- a list\n", "not a mapping"),
    ("format: 1\nkit: ihp-sg13g2\n", "missing field 'cells'"),
])
def test_garbled(tmp_path, text, says):
    with pytest.raises(InputError) as error:
        sizes.load(write(tmp_path, text))
    assert says in str(error.value)


def test_missing_file(tmp_path):
    with pytest.raises(InputError, match="no such file"):
        sizes.load(tmp_path / "absent.yaml")


def test_missing_field_names_it(cmp_sizes_text, tmp_path):
    text = cmp_sizes_text.replace("      header: {w_um: 0.30, l_um: 0.40}\n", "")
    with pytest.raises(InputError, match=r"cells.cmp_tap08.quantizer: missing field 'header'"):
        sizes.load(write(tmp_path, text))


def test_write_atomic_leaves_nothing_on_error(tmp_path):
    with pytest.raises(TypeError):
        sizes.write_atomic(tmp_path / "out.txt", 42)
    assert list(tmp_path.iterdir()) == []


def _slices(*widths):
    """A validated-form mapping of slices whose quantizers have the given (Wn, Wp), taps in order."""
    cells = {}
    for tap, (wn, wp) in enumerate(widths, start=1):
        cells[f"slice{tap:02d}"] = {"kind": "slice", "tap": tap,
                                     "quantizer": {"n": {"w_um": wn, "stack": 2}, "p": {"w_um": wp, "stack": 2}}}
    return {"cells": cells}


@pytest.mark.parametrize("widths, pair", [
    (((0.3, 0.4), (0.5, 0.3)), ("slice01", "slice02")),
    (((0.5, 0.3), (0.3, 0.4)), ("slice02", "slice01")),
    (((0.3, 0.35), (0.45, 0.3), (0.3, 0.32)), ("slice03", "slice02")),
    (((0.3, 0.3), (0.3, 0.3), (0.3, 0.3)), ("slice01", "slice02")),
])
def test_pair_takes_the_narrowest_and_the_widest(widths, pair):
    assert sizes.pair_slices(_slices(*widths)) == pair


def test_pair_needs_two_slices():
    with pytest.raises(InputError, match="two slices"):
        sizes.pair_slices(_slices((0.3, 0.3)))
