"""The kit's rated supply and temperature range: each end, just inside and just past, at every command."""

import pytest

from torsiz import char, inverter_cmd, kit as kits
from torsiz.errors import InputError
from conftest import CASES
from test_cli import torsiz

SUPPLY = "outside the rated supply 3.0 to 3.6 V of ihp-sg13g2"
TEMPS = "outside the models' range -40 to 125 C of ihp-sg13g2"


@pytest.fixture(scope="module")
def kit():
    return kits.load("ihp-sg13g2")


def one_line(done):
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1, done.stderr
    return lines[0]


# Kit methods

def test_ranges_of_the_kit_file(kit):
    assert kit.supply_range_v == (3.0, 3.6)
    assert kit.temp_range_c == (-40.0, 125.0)


@pytest.mark.parametrize("vdd", [3.0, 3.6, 3.3])
def test_supply_inside(kit, vdd):
    kit.check_supply(vdd, "--vdd")


@pytest.mark.parametrize("vdd", [2.99, 3.61, 5.0])
def test_supply_past(kit, vdd):
    with pytest.raises(InputError) as error:
        kit.check_supply(vdd, "--vdd")
    assert str(error.value) == f"--vdd {vdd:g} V is {SUPPLY}"


@pytest.mark.parametrize("temp", [-40.0, 125.0, 27.0])
def test_temp_inside(kit, temp):
    kit.check_temp(temp, "--temp")


@pytest.mark.parametrize("temp", [-40.5, 125.5, 300.0])
def test_temp_past(kit, temp):
    with pytest.raises(InputError) as error:
        kit.check_temp(temp, "--temp")
    assert str(error.value) == f"--temp {temp:g} C is {TEMPS}"


@pytest.mark.parametrize("line, says", [
    (None, "supply_range_v must be two numbers, least first, not None"),
    ("supply_range_v: [3.6, 3.0]", "supply_range_v must be two numbers, least first"),
    ("supply_range_v: [3.0]", "supply_range_v must be two numbers, least first"),
    ("supply_range_v: [3.0, high]", "supply_range_v must be two numbers, least first"),
])
def test_garbled_range_in_kit_file(tmp_path, monkeypatch, line, says):
    text = (kits.KITS / "ihp-sg13g2.yaml").read_text()
    assert "supply_range_v: [3.0, 3.6]\n" in text
    (tmp_path / "ihp-sg13g2.yaml").write_text(text.replace("supply_range_v: [3.0, 3.6]\n", f"{line}\n" if line else ""))
    monkeypatch.setattr(kits, "KITS", tmp_path)
    with pytest.raises(InputError) as error:
        kits.load("ihp-sg13g2")
    assert says in str(error.value) and "\n" not in str(error.value)


# torsiz char --temps: the accepted ends get past the range check up to the grid's own (a bad --step),
# so no characterisation runs.

@pytest.mark.parametrize("temp", [-40.0, 125.0])
def test_char_temp_inside_passes_the_range_check(tmp_path, temp):
    with pytest.raises(InputError, match="--step 0.07"):
        char.characterise("ihp-sg13g2", ["tt"], [temp], [], tmp_path / "out", step=0.07)
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("temp", [-40.5, 125.5])
def test_char_temp_past_refused_before_the_grid(tmp_path, temp):
    with pytest.raises(InputError, match=f"--temps {temp:g} C is outside"):
        char.characterise("ihp-sg13g2", ["tt"], [temp], [], tmp_path / "out", step=0.07)


@pytest.mark.parametrize("temps, says", [
    ("-40.5", "--temps -40.5 C is"),
    ("125.5", "--temps 125.5 C is"),
    ("300", "--temps 300 C is"),
    ("27,125.5", "--temps 125.5 C is"),
])
def test_char_temp_past_exits_2(tmp_path, temps, says):
    out = tmp_path / "out"
    done = torsiz("char", "--corners", "tt", "--temps", temps, "-o", str(out))
    assert done.returncode == 2
    assert one_line(done) == f"torsiz char: {says} {TEMPS}"
    assert not out.exists()


# torsiz inverter --vdd and --temp: refused before any table is read or sizes file written; the
# accepted ends fail later, on the small test tables, for another reason.

def inverter(tmp_path, *extra, tables):
    return torsiz("inverter", "--vm", "1.6", "--ids", "2u", "--l", "1u", "--tables", str(tables),
                  "--cell", "cmp_tap08", "-o", str(tmp_path / "sizes.yaml"), *extra)


@pytest.mark.parametrize("option, value, says", [
    ("--vdd", "2.99", f"--vdd 2.99 V is {SUPPLY}"),
    ("--vdd", "3.61", f"--vdd 3.61 V is {SUPPLY}"),
    ("--vdd", "5", f"--vdd 5 V is {SUPPLY}"),
    ("--temp", "-40.5", f"--temp -40.5 C is {TEMPS}"),
    ("--temp", "125.5", f"--temp 125.5 C is {TEMPS}"),
])
def test_inverter_past_exits_2(tmp_path, option, value, says):
    done = inverter(tmp_path, f"{option}={value}", tables=tmp_path / "no_tables")
    assert done.returncode == 2
    assert one_line(done) == f"torsiz inverter: {says}"
    assert not (tmp_path / "sizes.yaml").exists()


@pytest.mark.parametrize("option, value", [("--vdd", "3.0"), ("--vdd", "3.6"), ("--temp", "-40"), ("--temp", "125")])
def test_inverter_inside_passes_the_range_check(tmp_path, option, value):
    done = inverter(tmp_path, f"{option}={value}", tables=CASES / "tables")
    line = one_line(done)
    assert "outside the rated supply" not in line and "outside the models' range" not in line


@pytest.mark.parametrize("vdd, temp", [(3.0, -40.0), (3.6, 125.0)])
def test_inverter_run_inside_reaches_the_tables(vdd, temp):
    with pytest.raises(InputError) as error:
        inverter_cmd.run("ihp-sg13g2", CASES / "tables", 1.6, 2e-6, 1.0, vdd, "tt", temp, None)
    assert str(error.value).startswith(f"table {CASES / 'tables'}/")
