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
