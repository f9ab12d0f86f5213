"""The encoder's gate list, the sparkle bench's sources and its post."""

import re

import numpy as np
import pytest

from torsiz import decode, encoder, measure
from torsiz.errors import MeasureError

T = encoder.SPARKLE


def evaluate(word):
    """B3..B0 of the gate list in Python, registers passing D through, as a second derivation of the netlist."""
    nets = {f"T{k}": bit for k, bit in enumerate(word, start=1)}
    pending = encoder.gates()
    while pending:
        left = []
        for kind, _, inputs, output in pending:
            if not all(n in nets for n in inputs[:1 if kind == "register" else 2]):
                left.append((kind, _, inputs, output))
            elif kind == "register":
                nets[output] = nets[inputs[0]]
            else:
                nets[output] = nets[inputs[0]] ^ nets[inputs[1]]
        assert len(left) < len(pending), "a loop or an undriven net in the gate list"
        pending = left
    return 8 * nets["B3"] + 4 * nets["B2"] + 2 * nets["B1"] + nets["B0"]


def test_gate_list_encodes_every_sparkle_word_like_the_decoder():
    for word in decode.sparkle_words():
        assert evaluate(word) == decode.binary(word)


def test_gate_list_counts_and_drives():
    gates = encoder.gates()
    assert sum(kind == "xor2" for kind, *_ in gates) == 14
    assert sum(kind == "register" for kind, *_ in gates) == 8
    outputs = [output for *_, output in gates]
    assert len(outputs) == len(set(outputs))
    inputs = [net for _, _, ins, _ in gates for net in ins]
    assert all(inputs.count(f"T{k}") == 1 for k in range(1, 16))
    assert {ins[1] for kind, _, ins, _ in gates if kind == "register"} == {"PG", "PB"}


def test_sources_hold_each_word_for_its_cycle():
    words = decode.sparkle_words()
    sources = encoder.sparkle_sources()
    for k in range(1, 16):
        pairs = sources[f"T{k}" if f"T{k}" in sources else f"t{k}"].split()
        times = [float(w[:-1]) for w in pairs[::2]]
        levels = [1 if w == "{vdd}" else 0 for w in pairs[1::2]]
        assert times == sorted(times)
        for cycle, word in enumerate(words):
            middle = (cycle + 0.5) * T["period_ns"]
            assert levels[np.searchsorted(times, middle, side="right") - 1] == word[k - 1]


def waves(codes, path, b_delay_ns=None, chain_delay_ns=3.0, swap_clocks=False, drop_last=False, vdd=3.3,
          q_delay_ns=None):
    """An ideal sparkle.dat: PG and PB pulses, the chain settling after PG and B after PB."""
    period, edge = T["period_ns"], T["edge_ns"]
    n = len(codes)
    step = 2.0
    time = np.arange(0, n * period, step)
    pg_at, pb_at = (T["pb_ns"], T["pg_ns"]) if swap_clocks else (T["pg_ns"], T["pb_ns"])

    def pulse(start):
        phase = np.mod(time, period)
        up = np.clip((phase - start) / edge, 0, 1)
        down = np.clip((phase - start - edge - T["clock_ns"]) / edge, 0, 1)
        y = vdd * (up - down)
        if drop_last:
            y[time >= (n - 1) * period] = 0
        return y

    def held(values, offset, delays):
        out = {bit: np.zeros_like(time) for bit in range(4)}
        for cycle, code in enumerate(values):
            settle = cycle * period + offset + delays[cycle]
            nxt = (cycle + 1) * period + offset + delays[cycle + 1] if cycle + 1 < n else np.inf
            mask = (time >= settle) & (time < nxt)
            for bit in range(4):
                out[bit][mask] = vdd * ((code >> (3 - bit)) & 1)
        return out

    b_delay = b_delay_ns or [3.0] * n
    b = held(codes, T["pb_ns"] + edge / 2, b_delay)
    chain = held(codes, T["pg_ns"] + edge / 2, [chain_delay_ns] * n)
    gray = held([c ^ (c >> 1) for c in codes], T["pg_ns"] + edge / 2, q_delay_ns or [2.0] * n)
    columns = {"time": time * 1e-9, "v(pg)": pulse(pg_at), "v(pb)": pulse(pb_at),
               **{f"v(b{3 - i})": b[i] for i in range(4)},
               "v(xdut.q3)": chain[0], "v(xdut.d2)": chain[1], "v(xdut.d1)": chain[2], "v(xdut.d0)": chain[3],
               "v(xdut.q2)": gray[1], "v(xdut.q1)": gray[2], "v(xdut.q0)": gray[3],
               "v(vdd)": np.full_like(time, vdd)}
    np.savetxt(path, np.column_stack(list(columns.values())), fmt="%.6e", header=" ".join(columns), comments="")
    return path


@pytest.fixture(scope="module")
def right_codes():
    return [decode.binary(w) for w in decode.sparkle_words()]


def test_a_right_encoder_gives_no_code_error(tmp_path, right_codes):
    f = measure.sparkle(waves(right_codes, tmp_path / "s.dat"))
    assert f["code_errors"] == 0 and f["words"] == 212
    assert f["gray_error_lsb"] == 15 and f["direct_error_lsb"] == 15
    assert f["t_pb_to_b_ns"] == pytest.approx(3.0, abs=2.1) and f["t_pg_to_chain_ns"] == pytest.approx(3.0, abs=2.1)


def test_one_wrong_code_is_one_error(tmp_path, right_codes):
    codes = list(right_codes)
    codes[20] ^= 1
    assert measure.sparkle(waves(codes, tmp_path / "s.dat"))["code_errors"] == 1


def test_latest_b_wins_in_both_orders(tmp_path, right_codes):
    n = len(right_codes)
    for slow in (5, n - 5):
        delays = [3.0] * n
        delays[slow] = 40.0
        f = measure.sparkle(waves(right_codes, tmp_path / f"s{slow}.dat", b_delay_ns=delays))
        assert f["t_pb_to_b_ns"] == pytest.approx(40.0, abs=2.1)


def test_latest_gray_register_output_wins_in_both_orders(tmp_path, right_codes):
    n = len(right_codes)
    for slow in (5, n - 5):
        delays = [2.0] * n
        delays[slow] = 30.0
        f = measure.sparkle(waves(right_codes, tmp_path / f"q{slow}.dat", q_delay_ns=delays))
        assert f["t_pg_to_q_ns"] == pytest.approx(30.0, abs=2.1)
        assert f["t_pg_to_chain_ns"] == pytest.approx(3.0, abs=2.1)


def test_largest_gray_error_wins_in_both_orders():
    # two bubble words of one nearest valid word each: 3 with a one at T12, 12 with a hole at T2
    bubbles = [[int(c) for c in "111000000001000"], [int(c) for c in "101111111111000"]]
    words = [decode.valid(c) for c in range(16)] + bubbles
    assert [decode.nearest_codes(w) for w in bubbles] == [[3], [12]]
    for errors in ((2, 5), (5, 2)):
        codes = list(range(16)) + [3 + errors[0], 12 - errors[1]]
        assert measure.sparkle_figures(codes, words)["gray_error_lsb"] == 5


@pytest.mark.parametrize("damage, says", [
    ("swap", "do not take turns"),
    ("drop", "PB edges for 212 words"),
    ("column", r"no column v\(xdut\.d0\)"),
    ("gray", r"no column v\(xdut\.q1\)"),
    ("garble", "not a number"),
    ("missing", "no such file"),
])
def test_bad_data_fails(tmp_path, right_codes, damage, says):
    path = tmp_path / "s.dat"
    if damage != "missing":
        waves(right_codes, path, swap_clocks=damage == "swap", drop_last=damage == "drop")
    if damage == "column":
        path.write_text(path.read_text().replace("v(xdut.d0)", "v(xdut.dx)", 1))
    if damage == "gray":
        path.write_text(path.read_text().replace("v(xdut.q1)", "v(xdut.qx)", 1))
    if damage == "garble":
        lines = path.read_text().splitlines()
        lines[1000] = lines[1000].replace("e", "x", 1)
        path.write_text("\n".join(lines))
    with pytest.raises(MeasureError, match=says):
        measure.sparkle(path)


def test_figures_need_as_many_codes_as_words_and_a_bubble():
    words = decode.sparkle_words()
    with pytest.raises(MeasureError, match="211 codes for 212 words"):
        measure.sparkle_figures([0] * 211, words)
    with pytest.raises(MeasureError, match="no word with a bubble"):
        measure.sparkle_figures(list(range(16)), words[:16])


def rendered():
    import copy

    import yaml

    from conftest import CASES
    from torsiz import flash, render, sizes as sz
    data = yaml.safe_load((CASES / "slices.yaml").read_text())
    data["encoder"] = copy.deepcopy(flash.ENCODER)
    return render.files(sz.validate(data, "test"), CASES / "slices.yaml")


def test_render_writes_the_encoder_of_its_gates():
    text = rendered()["spice/encoder.spice"]
    ports = re.search(r"(?m)^\.subckt encoder (.*)$", text)[1].split()
    assert ports == [f"T{k}" for k in range(1, 16)] + ["PG", "PB", "B3", "B2", "B1", "B0", "VDD", "VSS"]
    lines = re.findall(r"(?m)^X(\S+) (.*) VDD VSS (xor2|register)$", text)
    assert [(name, words.split(), cell) for name, words, cell in lines] == [
        (name, [*inputs, output], kind) for kind, name, inputs, output in encoder.gates()]


def test_render_writes_the_sparkle_bench():
    texts = rendered()
    bench = texts["benches/encoder_sparkle.sp"]
    includes = re.findall(r"(?m)^\.include \.\./spice/(\S+)\.spice$", bench)
    assert includes == ["inverter", "latch", "xor2", "register", "encoder"]
    assert all(f"spice/{name}.spice" in texts for name in includes)
    sources = encoder.sparkle_sources()
    assert all(f"\nV{net} {net} 0 PWL({pwl})\n" in bench for net, pwl in sources.items()) and len(sources) == 15
    stop = re.search(r"(?m)^tran \S+ (\d+)n 0 \S+ uic$", bench)[1]
    assert int(stop) == 212 * T["period_ns"]
    assert re.search(r"(?m)^wrdata sparkle\.dat " + re.escape(" ".join(
        ["v(pg)", "v(pb)", *measure.SPARKLE_OUT, *measure.SPARKLE_CHAIN, "v(xdut.q2)", "v(xdut.q1)", "v(xdut.q0)",
         "v(vdd)"])) + "$", bench)
