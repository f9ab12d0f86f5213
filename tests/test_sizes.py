"""The sizes.yaml schema: what loads, and what must fail with one line."""

import copy
import functools

import pytest
import yaml

from torsiz import sizes
from torsiz.errors import InputError
from conftest import ROOT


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


# Flash designs: a copy of designs/q4/sizes.yaml with one change

Q4 = ROOT / "designs" / "q4" / "sizes.yaml"


@functools.cache
def q4_text_and_mapping():
    text = Q4.read_text()
    return text, yaml.safe_load(text)


def q4_copy(tmp_path, edit):
    """designs/q4/sizes.yaml, with edit(mapping) applied, written to tmp_path/in/sizes.yaml."""
    data = copy.deepcopy(q4_text_and_mapping()[1])
    edit(data)
    path = tmp_path / "in" / "sizes.yaml"
    path.parent.mkdir(exist_ok=True)
    path.write_text(yaml.dump(data, Dumper=getattr(yaml, "CSafeDumper", yaml.SafeDumper), sort_keys=False))
    return path


def setting(*keys, value=None, drop=False):
    """An edit that sets (or drops) data[keys[0]][keys[1]]..."""
    def edit(data):
        for key in keys[:-1]:
            data = data[key]
        if drop:
            del data[keys[-1]]
        else:
            data[keys[-1]] = value
    return edit


def renamed(new, old="slice15"):
    def edit(data):
        data["cells"] = {new if name == old else name: cell for name, cell in data["cells"].items()}
    return edit


def with_own_sharpener(data):
    data["cells"]["slice01"]["sharpener"] = dict(data["cells"]["slice01"]["quantizer"])
    renamed("slice01_shp")(data)


def predictions(edit_list, cell="slice08"):
    def edit(data):
        edit_list(data["cells"][cell]["predictions"])
    return edit


LSB_EXACT = 0.0625

Q4_BAD = [
    ("flash not a mapping", setting("flash", value=3), "sizes.yaml.flash: 3 is not a dict"),
    ("bits not whole", setting("flash", "bits", value=4.5), "flash.bits: 4.5 is not a whole number"),
    ("bits a string", setting("flash", "bits", value="4"), "flash.bits: '4' is not a whole number"),
    ("bits below 2", setting("flash", "bits", value=1), "flash.bits: 1 is outside 2 to 6"),
    ("bits above 6", setting("flash", "bits", value=7), "flash.bits: 7 is outside 2 to 6"),
    ("bits missing", setting("flash", "bits", drop=True), "flash: missing field 'bits'"),
    ("fs one number", setting("flash", "fs_v", value=[1.1]), "flash.fs_v: [1.1] is not two voltages LO, HI"),
    ("fs three numbers", setting("flash", "fs_v", value=[1.1, 1.6, 2.1]), "is not two voltages LO, HI"),
    ("fs not a list", setting("flash", "fs_v", value="1.1:2.1"), "flash.fs_v: '1.1:2.1' is not a list"),
    ("fs not a number", setting("flash", "fs_v", value=[1.1, "x"]), "flash.fs_v: 'x' is not a number"),
    ("fs falling", setting("flash", "fs_v", value=[2.1, 1.1]), "flash.fs_v: 2.1 to 1.1 V is not an increasing pair"),
    ("fs equal ends", setting("flash", "fs_v", value=[1.1, 1.1]), "flash.fs_v: 1.1 to 1.1 V is not an increasing pair"),
    ("fs from 0", setting("flash", "fs_v", value=[0, 2.1]), "within the supply 0 to 3.3 V"),
    ("fs to the supply", setting("flash", "fs_v", value=[1.1, 3.3]), "within the supply 0 to 3.3 V"),
    ("lsb just past above", setting("flash", "lsb_v", value=LSB_EXACT + 1.1e-6), "flash.lsb_v: 0.0625011 V is not (HI - LO) / 2^bits = 0.0625 V"),
    ("lsb just past below", setting("flash", "lsb_v", value=LSB_EXACT - 1.1e-6), "flash.lsb_v: 0.0624989 V is not"),
    ("lsb of 5 bits", setting("flash", "lsb_v", value=LSB_EXACT / 2), "flash.lsb_v: 0.03125 V is not"),
    ("lsb missing", setting("flash", "lsb_v", drop=True), "flash: missing field 'lsb_v'"),
    ("lsb not a number", setting("flash", "lsb_v", value=float("nan")), "flash.lsb_v: nan is not a finite number"),
    ("ids 0", setting("flash", "ids_ua", value=0), "flash.ids_ua: 0 uA, and the current must be above 0"),
    ("ids negative", setting("flash", "ids_ua", value=-2.0), "flash.ids_ua: -2 uA, and the current must be above 0"),
    ("l below the nMOS", setting("flash", "l_um", value=0.44), "flash.l_um: length 0.44 um is outside sg13_hv_nmos's range"),
    ("l of the pMOS only", setting("flash", "l_um", value=0.4), "flash.l_um: length 0.4 um is outside sg13_hv_nmos's range"),
    ("l above both", setting("flash", "l_um", value=10.005), "flash.l_um: length 10.005 um is outside"),
    ("l missing", setting("flash", "l_um", drop=True), "flash: missing field 'l_um'"),
    ("solved not a mapping", setting("cells", "slice08", "solved", value=1.6), "cells.slice08.solved: 1.6 is not a dict"),
    ("solved vm not a number", setting("cells", "slice08", "solved", "vm_v", value="1.6"), "cells.slice08.solved.vm_v: '1.6' is not a number"),
    ("solved vm nan", setting("cells", "slice08", "solved", "vm_v", value=float("nan")), "solved.vm_v: nan is not a finite number"),
    ("solved ids missing", setting("cells", "slice08", "solved", "ids_ua", drop=True), "cells.slice08.solved: missing field 'ids_ua'"),
    ("solved a0 null", setting("cells", "slice08", "solved", "a0", value=None), "cells.slice08.solved.a0: None is not a number"),
    ("window one number", setting("cells", "slice08", "solved", "window_v", value=[1.6]), "solved.window_v: [1.6] is not two numbers or null"),
    ("window not a number", setting("cells", "slice08", "solved", "window_v", value=[1.6, "x"]), "solved.window_v: 'x' is not a number"),
    ("output range a string", setting("cells", "slice08", "solved", "output_range_v", value="wide"), "solved.output_range_v: 'wide' is not two numbers"),
    ("shared tap", setting("cells", "slice02", "tap", value=1), "cells.slice01 and cells.slice02 share tap 1"),
    ("shared tap, other order", setting("cells", "slice01", "tap", value=2), "cells.slice01 and cells.slice02 share tap 2"),
    ("slice missing", setting("cells", "slice15", drop=True), "flash.bits 4 needs a slice at each tap 1 to 15, and tap 15 has none (14 of 15 slices)"),
    ("tap past the top", setting("cells", "slice15", "tap", value=16), "cells.slice15.tap 16 is outside 1 to 15, the taps of flash.bits 4"),
    ("tap 0", setting("cells", "slice01", "tap", value=0), "cells.slice01.tap 0 is outside 1 to 15"),
    ("bits 3 for 15 slices", setting("flash", "bits", value=3), "flash.lsb_v: 0.0625 V is not (HI - LO) / 2^bits = 0.125 V"),
    ("bits 3 and its LSB", lambda data: data["flash"].update(bits=3, lsb_v=0.125),
     "cells.slice08.tap 8 is outside 1 to 7, the taps of flash.bits 3"),
    ("bits 5 and its LSB", lambda data: data["flash"].update(bits=5, lsb_v=0.03125),
     "flash.bits 5 needs a slice at each tap 1 to 31, and tap 16 has none (15 of 31 slices)"),
    ("predictions missing", setting("cells", "slice08", "predictions", drop=True), "cells.slice08: missing field 'predictions'"),
    ("a prediction missing", predictions(lambda items: items.pop()), "cells.slice08.predictions: 0 at 3.6 V, 85 C"),
    ("a prediction twice", predictions(lambda items: items.__setitem__(8, dict(items[0]))),
     "cells.slice08.predictions: 2 at 3 V, -40 C"),
    ("a tenth prediction", predictions(lambda items: items.append(dict(items[0], temp_c=125))), "cells.slice08.predictions: 10 given"),
    ("slice_pair", renamed("slice_pair"), "the cell name 'slice_pair' belongs to the pair of slices"),
    ("an inverter's name", renamed("slice01_inv"), "the cell name 'slice01_inv' belongs to the quantization inverter of slice01"),
    ("a sharpener's name", with_own_sharpener, "the cell name 'slice01_shp' belongs to the sharpener of slice01"),
    ("latch", renamed("latch"), "the cell name 'latch' belongs to the slices' latch"),
    ("array15", renamed("array15"), "the cell name 'array15' belongs to the array of slices"),
    ("inverter", renamed("inverter"), "the cell name 'inverter' belongs to the encoder"),
    ("xor2", renamed("xor2"), "the cell name 'xor2' belongs to the encoder"),
    ("register", renamed("register"), "the cell name 'register' belongs to the encoder"),
    ("encoder", renamed("encoder"), "the cell name 'encoder' belongs to the encoder"),
    ("target ids negative", setting("cells", "slice08", "target", "ids_ua", value=-2), "cells.slice08.target.ids_ua: -2 uA, and the current must be above 0"),
    ("target ids 0", setting("cells", "slice08", "target", "ids_ua", value=0), "cells.slice08.target.ids_ua: 0 uA"),
    ("target corner xx", setting("cells", "slice08", "target", "corner", value="xx"),
     "cells.slice08.target.corner: 'xx' is not a corner of ihp-sg13g2 (tt, ss, ff, sf, fs)"),
]


@pytest.mark.parametrize("edit, says", [pytest.param(edit, says, id=name) for name, edit, says in Q4_BAD])
def test_flash_design_refused(tmp_path, edit, says):
    path = q4_copy(tmp_path, edit)
    with pytest.raises(InputError) as error:
        sizes.load(path)
    assert says in str(error.value) and str(error.value).startswith(str(path))
    assert "\n" not in str(error.value)


@pytest.mark.parametrize("edit", [
    pytest.param(lambda data: None, id="unchanged"),
    pytest.param(setting("flash", "lsb_v", value=LSB_EXACT + 0.9e-6), id="lsb just inside above"),
    pytest.param(setting("flash", "lsb_v", value=LSB_EXACT - 0.9e-6), id="lsb just inside below"),
    pytest.param(setting("flash", "l_um", value=0.45), id="l at the nMOS's least"),
    pytest.param(setting("flash", "l_um", value=10.0), id="l at the greatest"),
    pytest.param(setting("flash", "ids_ua", value=1e-6), id="ids just above 0"),
    pytest.param(setting("cells", "slice08", "target", "ids_ua", value=1e-6), id="target ids just above 0"),
    pytest.param(setting("cells", "slice08", "target", "corner", value="fs"), id="target corner fs"),
    pytest.param(setting("cells", "slice08", "solved", "window_v", value=None), id="window null"),
    pytest.param(setting("cells", "slice08", "solved", "output_range_v", drop=True), id="output range absent"),
    pytest.param(predictions(lambda items: items.reverse()), id="predictions in another order"),
    pytest.param(renamed("slice_pairs"), id="a name like slice_pair"),
    pytest.param(renamed("array14"), id="another array's name"),
])
def test_flash_design_loads(tmp_path, edit):
    data = sizes.load(q4_copy(tmp_path, edit))
    assert len(data["cells"]) == 15 and data["flash"]["bits"] == 4


def test_solved_fields_in_canonical_form(tmp_path):
    data = sizes.load(q4_copy(tmp_path, setting("cells", "slice08", "solved", "window_v", drop=True)))
    solved = data["cells"]["slice08"]["solved"]
    assert set(solved) == {"vm_v", "ids_ua", "a0", "window_v", "output_range_v"}
    assert solved["window_v"] is None and len(solved["output_range_v"]) == 2


def q4_lines():
    return q4_text_and_mapping()[0].splitlines(keepends=True)


def cut_after(marker, count):
    """The lines of designs/q4/sizes.yaml up to the first line that ends with marker, and count lines more."""
    lines = q4_lines()
    index = next(i for i, line in enumerate(lines) if line.rstrip().endswith(marker))
    return "".join(lines[: index + 1 + count])


@pytest.mark.parametrize("text, says", [
    pytest.param(lambda: cut_after("predictions:", 0), "cells.slice01.predictions: not a list", id="slice01, 0 predictions"),
    pytest.param(lambda: cut_after("predictions:", 3), "tap 2 has none (1 of 15 slices)", id="slice01, 3 predictions"),
    pytest.param(lambda: "".join(q4_lines()[:-6]), "cells.slice15.predictions: 0 at 3.3 V, -40 C", id="slice15, 3 predictions"),
    pytest.param(lambda: "".join(q4_lines()[:-9]), "cells.slice15.predictions: not a list", id="slice15, 0 predictions"),
    pytest.param(lambda: "".join(q4_lines()[:-10]), "cells.slice15: missing field 'predictions'", id="slice15, no predictions"),
])
def test_flash_design_cut_at_a_line_is_refused(tmp_path, text, says):
    path = write(tmp_path, text())
    with pytest.raises(InputError) as error:
        sizes.load(path)
    assert says in str(error.value) and "\n" not in str(error.value)


def test_committed_q4_loads():
    data = sizes.load(Q4)
    assert sorted(cell["tap"] for cell in data["cells"].values()) == list(range(1, 16))
    assert all(len(cell["predictions"]) == 9 for cell in data["cells"].values())
