"""Loading tables: what is answered, and what must be refused with one line naming the field."""

import json
import shutil

import numpy as np
import pytest

from torsiz import char, kit as kits, tables
from torsiz.errors import InputError
from conftest import CASES

SMALL = CASES / "tables"


def own_request(path):
    return tables.read_header(path)


def test_small_table_answers_its_own_request():
    table = tables.load(SMALL / "tt_27C.npz", own_request(SMALL / "tt_27C.npz"))
    got = table.point("n", 1.0, 0.3, 1.5, 1.5, 0.0)
    assert got["id"] > 0 and got["gm"] > 0 and got["gds"] > 0
    assert got["gm_id"] == pytest.approx(got["gm"] / got["id"]) and got["id_w"] == pytest.approx(got["id"] / 0.3)


def test_85c_request_answered_with_27c_file_is_refused(tmp_path):
    fake = tmp_path / "tt_85C.npz"
    shutil.copyfile(SMALL / "tt_27C.npz", fake)
    request = own_request(SMALL / "tt_85C.npz")
    with pytest.raises(InputError) as error:
        tables.load(fake, request)
    assert str(error.value) == f"table {fake}: field temp_c is 27.0, the request needs 85.0"


@pytest.mark.parametrize("field, value, says", [
    ("kit", "nokit", 'field kit is "ihp-sg13g2", the request needs "nokit"'),
    ("corner", "ss", 'field corner is "tt", the request needs "ss"'),
    ("tool_version", "9.9.9", "field tool_version is"),
    ("section", "mos_ss", "field section is"),
])
def test_other_field_is_refused(field, value, says):
    request = own_request(SMALL / "tt_27C.npz") | {field: value}
    with pytest.raises(InputError, match=says):
        tables.load(SMALL / "tt_27C.npz", request)


def test_other_grid_is_refused():
    request = own_request(SMALL / "tt_27C.npz")
    request["grid"] = dict(request["grid"], w_um=[0.3, 0.5, 1.0])
    with pytest.raises(InputError, match=r"field grid.w_um is \[0.3, 1.0\], the request needs \[0.3, 0.5, 1.0\]"):
        tables.load(SMALL / "tt_27C.npz", request)


def test_other_model_hash_is_refused():
    request = own_request(SMALL / "tt_27C.npz")
    request["models_sha256"] = dict(request["models_sha256"], **{"sg13g2_moshv_mod.lib": "0" * 64})
    with pytest.raises(InputError, match=r"field models_sha256\[sg13g2_moshv_mod.lib\]"):
        tables.load(SMALL / "tt_27C.npz", request)


def test_request_of_this_kit_and_tool_matches_the_small_table():
    """The committed small tables are of this kit's model files and this tool version."""
    kit = kits.load("ihp-sg13g2")
    header = own_request(SMALL / "tt_27C.npz")
    request = tables.header_for(kit, "tt", 27, header["grid"])
    tables.load(SMALL / "tt_27C.npz", request)


def test_nokit_is_refused():
    with pytest.raises(InputError, match="kit 'nokit': no such kit"):
        char.characterise("nokit", ["tt"], [27], [], "unused")


@pytest.mark.parametrize("cut", [0.5, 0.01])
def test_truncated_file_is_refused(tmp_path, cut):
    data = (SMALL / "tt_27C.npz").read_bytes()
    bad = tmp_path / "tt_27C.npz"
    bad.write_bytes(data[: int(len(data) * cut)])
    with pytest.raises(InputError, match="not a torsiz table"):
        tables.load(bad, own_request(SMALL / "tt_27C.npz"))


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(InputError, match="no such file"):
        tables.load(tmp_path / "tt_27C.npz", {})


def test_file_without_header_field_is_refused(tmp_path):
    bad = tmp_path / "t.npz"
    np.savez(bad, header=np.array(json.dumps({"kit": "ihp-sg13g2"})))
    with pytest.raises(InputError, match="its header lacks a field"):
        tables.read_header(bad)


@pytest.fixture(scope="module")
def small():
    return tables.load(SMALL / "tt_27C.npz", own_request(SMALL / "tt_27C.npz"))


@pytest.mark.parametrize("args, inside", [
    (dict(vgs=3.6 - 1e-3), True), (dict(vgs=3.6 + 1e-3), False),
    (dict(vgs=1e-3), True), (dict(vgs=-1e-3), False),
    (dict(vds=3.6 - 1e-3), True), (dict(vds=3.6 + 1e-3), False),
    (dict(w=1.0 - 1e-3), True), (dict(w=1.0 + 1e-3), False),
    (dict(w=0.3 + 1e-3), True), (dict(w=0.3 - 1e-3), False),
    (dict(vsb=0.6 - 1e-3), True), (dict(vsb=0.6 + 1e-3), False),
])
def test_grid_edges(small, args, inside):
    point = dict(l=1.0, w=0.5, vgs=1.5, vds=1.5, vsb=0.0) | args
    call = lambda: small.point("p", point["l"], point["w"], point["vgs"], point["vds"], point["vsb"])
    if inside:
        assert call()["id"] > 0
    else:
        with pytest.raises(InputError, match="outside the grid"):
            call()


def test_length_off_the_grid_is_refused(small):
    with pytest.raises(InputError, match="L 1.5 um of the nMOS is not on the grid"):
        small.point("n", 1.5, 0.5, 1.5, 1.5, 0.0)


def test_interpolation_is_exact_on_grid_points(small):
    with np.load(SMALL / "tt_27C.npz") as data:
        stored = data["n_id"]
    grid = small.header["grid"]
    li, wi, bi, gi, di = grid["n_l_um"].index(1.0), 1, 1, 6, 8
    got = small.point("n", 1.0, grid["w_um"][wi], grid["vgs_v"][gi], grid["vds_v"][di], grid["vsb_v"][bi])["id"]
    assert got == pytest.approx(float(stored[li, wi, bi, gi, di]), rel=1e-6)


@pytest.mark.parametrize("temp, name", [(27, "tt_27C.npz"), (27.0, "tt_27C.npz"), (-40.0, "tt_m40C.npz"), (0, "tt_0C.npz")])
def test_file_name_of_a_whole_degree(temp, name):
    assert tables.file_name("tt", temp) == name


@pytest.mark.parametrize("temp", [27.4, 26.6, -39.5, 27.000001, float("nan"), float("inf")])
def test_file_name_refuses_a_part_of_a_degree(temp):
    with pytest.raises(InputError, match="tables are made at whole degrees only"):
        tables.file_name("tt", temp)
