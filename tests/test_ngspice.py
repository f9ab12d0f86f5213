"""torsiz.ngspice: a good run, and each failure raising one line."""

import pytest

from torsiz import kit as kits, ngspice
from torsiz.errors import NgspiceError

# nMOS W 0.3/L 1 at VGS = VDS = 1.6 V, tt, 27 C: 17.3 uA here, and about 17 uA in
# "torsiz: architecture", section 4.
DEVICE = """* one device
.lib cornerMOShv.lib mos_tt
Vg g 0 1.6
Vd d 0 1.6
Xn d g 0 0 sg13_hv_nmos w=0.3u l=1u ng=1
.control
op
let id_ua = -i(vd) * 1e6
print id_ua
{extra}
.endc
.end
"""


@pytest.fixture
def kit():
    return kits.load("ihp-sg13g2")


def test_good_run(kit, tmp_path):
    values, _ = ngspice.run(DEVICE.format(extra=""), tmp_path, kit, figures=["id_ua"])
    assert values["id_ua"] == pytest.approx(17.0, rel=0.05)
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text()


def test_missing_ngspice(kit, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(NgspiceError, match="not found on PATH"):
        ngspice.run(DEVICE.format(extra=""), tmp_path, kit)


def test_ngspice_error(kit, tmp_path):
    deck = DEVICE.format(extra="").replace("sg13_hv_nmos", "no_such_device")
    with pytest.raises(NgspiceError) as error:
        ngspice.run(deck, tmp_path, kit, figures=["id_ua"])
    assert "\n" not in str(error.value)


def test_missing_figure(kit, tmp_path):
    with pytest.raises(NgspiceError, match="figure gain_db not printed"):
        ngspice.run(DEVICE.format(extra=""), tmp_path, kit, figures=["id_ua", "gain_db"])


def test_unparsable_figure(kit, tmp_path):
    with pytest.raises(NgspiceError, match="figure mode printed as 'mode = fast', not a number"):
        ngspice.run(DEVICE.format(extra="echo mode = fast"), tmp_path, kit, figures=["mode"])


def test_parse_values_keeps_numbers_only():
    text = "id_ua = 1.5e+01\nmode = fast\nTemp = 27\n  gm = -2e-3 at= 1\n"
    assert ngspice.parse_values(text) == {"id_ua": 15.0, "gm": -2e-3}
