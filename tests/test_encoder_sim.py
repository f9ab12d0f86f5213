"""The encoder's cells in ngspice on their schematic netlists, tt, 3.3 V, 27 C: the xor2's truth table and the
register's capture on CK rising."""

import copy
import itertools

import pytest
import yaml

from torsiz import flash, kit as kits, ngspice, render, sizes as sz
from conftest import CASES

VDD = 3.3

XOR_DECK = """* xor2 truth table, A = {a}, B = {b}
.lib cornerMOShv.lib mos_tt
.include xor2.spice
.temp 27
Vdd vdd 0 {vdd}
Va a 0 PWL(0 0 100n 0 110n {va})
Vb b 0 PWL(0 0 200n 0 210n {vb})
Xdut a b y vdd 0 xor2
.control
tran 1n 1u 0 5n
meas tran y_v find v(y) at=1u
print y_v
.endc
.end
"""

# CK rises at 1 us (the register takes Q0) and at 3 us (it takes D1); D moves to D1 at 2.5 us, while CK is low, and
# away from D1 at 3.5 us, while CK is high, so Q must hold Q0 until the second edge and D1 after it.
REGISTER_DECK = """* register capture, Q0 = {q0}, D1 = {d1}
.lib cornerMOShv.lib mos_tt
.include inverter.spice
.include latch.spice
.include register.spice
.temp 27
Vdd vdd 0 {vdd}
Vck ck 0 PWL(0 0 1u 0 1.01u {vdd} 2u {vdd} 2.01u 0 3u 0 3.01u {vdd})
Vd d 0 PWL(0 {vq0} 2.5u {vq0} 2.51u {vd1} 3.5u {vd1} 3.51u {vnot})
Xdut d ck q vdd 0 register
.control
tran 1n 4.5u 0 5n
meas tran q_held find v(q) at=2.95u
meas tran q_taken find v(q) at=4.4u
print q_held q_taken
.endc
.end
"""


@pytest.fixture(scope="module")
def netlists():
    data = yaml.safe_load((CASES / "slices.yaml").read_text())
    data["encoder"] = copy.deepcopy(flash.ENCODER)
    texts = render.files(sz.validate(data, "test"), CASES / "slices.yaml")
    return {name: texts[f"spice/{name}.spice"] for name in ("inverter", "latch", "xor2", "register")}


def level(bit):
    return f"{VDD * bit:g}"


def run(deck, folder, netlists, figures):
    for name, text in netlists.items():
        (folder / f"{name}.spice").write_text(text)
    values, _ = ngspice.run(deck, folder, kits.load("ihp-sg13g2"), figures=figures)
    return values


def logic(volts):
    assert volts < 0.1 * VDD or volts > 0.9 * VDD, f"{volts:.3f} V is no logic level"
    return int(volts > VDD / 2)


@pytest.mark.parametrize("a, b", list(itertools.product((0, 1), repeat=2)))
def test_xor2_truth_table(netlists, tmp_path, a, b):
    deck = XOR_DECK.format(a=a, b=b, vdd=VDD, va=level(a), vb=level(b))
    values = run(deck, tmp_path, netlists, ["y_v"])
    assert logic(values["y_v"]) == a ^ b


@pytest.mark.parametrize("q0, d1", list(itertools.product((0, 1), repeat=2)))
def test_register_takes_d_on_ck_rising(netlists, tmp_path, q0, d1):
    deck = REGISTER_DECK.format(q0=q0, d1=d1, vdd=VDD, vq0=level(q0), vd1=level(d1), vnot=level(1 - d1))
    values = run(deck, tmp_path, netlists, ["q_held", "q_taken"])
    assert (logic(values["q_held"]), logic(values["q_taken"])) == (q0, d1)
