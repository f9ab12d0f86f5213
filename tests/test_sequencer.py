"""The sequencer: delay-cell sizing, `torsiz flash --t-eval`, its sizes mapping and its rendered views."""

import copy
import dataclasses
import re
import tomllib

import numpy as np
import pytest
import yaml

from torsiz import cli, flash, kit as kits, render, sequencer, sizes as sz
from torsiz.errors import InputError
from conftest import ROOT
from test_flash import TABLES, refused, tabs, torsiz  # noqa: F401 (tabs is a fixture)

Q4 = ROOT / "designs" / "q4" / "sizes.yaml"
SIGNOFF = ROOT / "signoff" / "sequencer.toml"
KIT = kits.load("ihp-sg13g2")
VDD = KIT.supply_v
GRID = KIT.grid_um
LOW, HIGH = KIT.mim.side_um
RANGE = f"{LOW:g} to {HIGH:g} um"


@pytest.fixture(scope="module")
def table(tabs):
    return tabs["size"]


def delay_at(table, stack, side):
    """The delay in s of a cell of that ramp stack and a square MIM of that side, from sequencer's own functions."""
    parts = sequencer.DELAY_PARTS
    trip = sequencer.detector_trip(table, parts["detector"], VDD)
    per_farad = sequencer.seconds_per_farad(table, stack, parts["header"], VDD, trip)
    current = sequencer.ramp_current(table, stack, parts["header"], VDD, trip)
    farads = KIT.mim.farads(side, side) + sequencer.parasitic_farads(KIT, parts["detector"])
    return farads * per_farad + sequencer.detector_seconds(KIT, table, parts, VDD, trip, current, current / farads)


# Sizing

def test_kit_range_is_the_generator_s():
    assert KIT.mim.name == "cap_cmim" and (LOW, HIGH) == (2.0, 30.0)


def test_sizes_of_q4_follow_from_the_table(table):
    timing = sequencer.run(KIT, table, VDD)
    assert yaml.safe_load(sz.dump({"sequencer": timing}))["sequencer"] == yaml.safe_load(Q4.read_text())["sequencer"]
    assert list(timing["delays"]) == list(sz.DELAY_CELLS)
    assert [d["stack"] for d in timing["delays"].values()] == [2, 1, 1, 1]
    delays = {name: d["delay_ns"] for name, d in timing["delays"].items()}
    assert timing["predicted"]["t_eval_ns"] == pytest.approx(delays["delay_lat"] + delays["delay_eval"])
    assert timing["predicted"]["clk_to_pb_ns"] == pytest.approx(sum(delays.values()))


@pytest.mark.parametrize("t_eval_ns", [600.0, 300.0, 1000.0])
def test_each_delay_is_the_nearest_on_the_grid(table, t_eval_ns):
    timing = sequencer.run(KIT, table, VDD, t_eval_ns)
    targets = {"delay_lat": t_eval_ns - sequencer.GAP_NS, "delay_eval": sequencer.GAP_NS,
               "delay_pg": sequencer.PG_NS, "delay_pb": sequencer.PB_NS}
    for name, d in timing["delays"].items():
        side = d["cap"]["w_um"]
        assert d["cap"]["l_um"] == side and abs(side / GRID - round(side / GRID)) < 1e-9
        assert d["delay_ns"] == pytest.approx(delay_at(table, d["stack"], side) * 1e9, rel=1e-9)
        shorter, longer = (delay_at(table, d["stack"], side + step * GRID / 2) * 1e9 for step in (-1, 1))
        assert shorter <= targets[name] <= longer, name
        assert d["cap_ff"] == pytest.approx(KIT.mim.farads(side, side) * 1e15)
    assert timing["target"]["t_eval_ns"] == t_eval_ns


@pytest.mark.parametrize("stack", [1, 2])
@pytest.mark.parametrize("end", [LOW, HIGH])
def test_delay_at_the_kit_s_side_is_met(table, stack, end):
    d = sequencer.size_delay(KIT, table, "delay_x", stack, delay_at(table, stack, end), VDD)
    assert d["cap"] == {"w_um": end, "l_um": end} and d["stack"] == stack


@pytest.mark.parametrize("stack", [1, 2])
@pytest.mark.parametrize("side", [LOW - GRID, HIGH + GRID])
def test_delay_one_grid_step_past_the_kit_s_side_is_refused(table, stack, side):
    seconds = delay_at(table, stack, side)
    with pytest.raises(InputError) as error:
        sequencer.size_delay(KIT, table, "delay_x", stack, seconds, VDD)
    least, greatest = (delay_at(table, stack, end) * 1e9 for end in (LOW, HIGH))
    # the side before it is snapped to the grid, to 3 digits
    found = re.fullmatch(rf"delay_x: a delay of {seconds * 1e9:.4g} ns needs a cap_cmim of side (\S+) um, outside the "
                         rf"kit's {RANGE}; with a ramp of {stack} pMOS of L 10 um the delay cell spans "
                         rf"{least:.4g} to {greatest:.4g} ns", str(error.value))
    assert found and float(found[1]) == pytest.approx(side, abs=1.01 * GRID), str(error.value)


@pytest.mark.parametrize("side", [
    LOW - GRID,
    HIGH + GRID,
])
def test_refusal_names_a_side_outside_the_range(table, side):
    with pytest.raises(InputError) as error:
        sequencer.size_delay(KIT, table, "delay_x", 1, delay_at(table, 1, side), VDD)
    named = float(re.search(r"of side (\S+) um", str(error.value))[1])
    assert not LOW <= named <= HIGH, str(error.value)


def window_at(table, side):
    """The t_eval in ns whose delay_lat needs a MIM of that side."""
    return delay_at(table, sequencer.STACKS["delay_lat"], side) * 1e9 + sequencer.GAP_NS


@pytest.mark.parametrize("end", [LOW, HIGH])
def test_window_at_the_kit_s_side_is_met(table, end):
    timing = sequencer.run(KIT, table, VDD, window_at(table, end))
    assert timing["delays"]["delay_lat"]["cap"]["w_um"] == end


@pytest.mark.parametrize("side", [LOW - GRID, HIGH + GRID])
def test_window_past_the_kit_s_side_names_delay_lat(table, side):
    with pytest.raises(InputError, match=rf"^delay_lat: .* outside the kit's {RANGE}"):
        sequencer.run(KIT, table, VDD, window_at(table, side))


@pytest.mark.parametrize("t_eval_ns, says", [
    (sequencer.GAP_NS, "--t-eval 50 ns: the window must be longer than the 50 ns"),
    (0.0, "--t-eval 0 ns: the window must be longer"),
    (-600.0, "--t-eval -600 ns: the window must be longer"),
    (float("nan"), "--t-eval nan: not a time"),
    (float("inf"), "--t-eval inf: not a time"),
    (True, "--t-eval True: not a time"),
    ("600", "--t-eval '600': not a time"),
    (None, "--t-eval None: not a time"),
])
def test_bad_window_request(t_eval_ns, says):
    with pytest.raises(InputError, match=re.escape(says)):
        sequencer.check_request(t_eval_ns)


def test_window_just_over_the_gap_passes_the_check():
    sequencer.check_request(sequencer.GAP_NS + 1e-6)
    sequencer.check_request(np.float64(600.0))


# A window within about 1 ns of the 50 ns gap asks delay_lat for less than the detector's own time, and the CLI's
# 50n arrives as 50.00000000000001 ns.
@pytest.mark.parametrize("over_ns", [1e-6, 1.0])
def test_window_just_over_the_gap_is_refused(table, over_ns):
    with pytest.raises(InputError, match="^delay_lat: "):
        sequencer.run(KIT, table, VDD, sequencer.GAP_NS + over_ns)


def test_window_a_little_over_the_gap_is_refused(table):
    with pytest.raises(InputError, match=r"^delay_lat: a delay of 5 ns needs a cap_cmim of side 0 um"):
        sequencer.run(KIT, table, VDD, sequencer.GAP_NS + 5)


def test_kit_without_a_mim_or_an_oxide_capacitance(table):
    with pytest.raises(InputError, match="kit nokit: no MIM capacitor"):
        sequencer.size_delay(dataclasses.replace(KIT, name="nokit", mim=None), table, "delay_x", 1, 50e-9, VDD)
    with pytest.raises(InputError, match=r"kit nokit: no oxide capacitance \(cox_ff_um2\)"):
        sequencer.size_delay(dataclasses.replace(KIT, name="nokit", cox_ff_um2={}), table, "delay_x", 1, 50e-9, VDD)


def test_header_wider_than_the_ramp_is_refused(table):
    parts = copy.deepcopy(sequencer.DELAY_PARTS)
    parts["header"]["w_um"] = 0.5
    with pytest.raises(InputError, match="the ramp's header is 0.5 um wide, and its stack 0.3 um"):
        sequencer.size_delay(KIT, table, "delay_x", 1, 50e-9, VDD, parts)


# The decide bench's offsets

def offsets(text):
    words = text.split()
    return [float(t[:-1]) * 1e-6 for t in words[::2]], [float(v) for v in words[1::2]]


@pytest.mark.parametrize("lsb", [0.0625, 0.1])
def test_offsets_hold_each_level_through_its_conversion(lsb):
    bench = sequencer.DECIDE
    times, levels = offsets(sequencer.decide_offsets(bench, lsb))
    assert times[0] == 0 and levels[0] == 0 and all(b >= a for a, b in zip(times, times[1:]))
    step = bench["offset_lsb"] * lsb
    wanted = [-bench["setup_v"], step, -step]
    assert bench["periods"] == len(wanted)
    # no offset at the start, where the trips are found, then each level from 1 us before its CLK edge to
    # the end of its CLK high time, past LAT falling
    assert np.interp(0.0, times, levels) == 0
    for k, level in enumerate(wanted):
        clk = (bench["first_us"] + k * bench["period_us"]) * 1e-6
        inside = np.linspace(clk - 1e-6, clk + bench["high_us"] * 1e-6, 50)
        assert np.interp(inside, times, levels) == pytest.approx(level, abs=1e-12), k
    assert np.interp(bench["stop_us"] * 1e-6, times, levels) == pytest.approx(-step)


# `torsiz flash --t-eval`

@pytest.fixture(scope="module")
def written(tabs, tmp_path_factory):
    out = tmp_path_factory.mktemp("flash") / "sizes.yaml"
    done = torsiz("flash", "--bits", "4", "--fs", "1.1:2.1", "--ids", "2u", "--tables", str(TABLES), "-o", str(out))
    assert done.returncode == 0, done.stderr
    return out, done.stdout


def test_flash_adds_the_sequencer_at_4_bits(written, table):
    data = sz.load(written[0])
    assert data["sequencer"]["target"]["t_eval_ns"] == 600.0 and "encoder" in data
    expected = yaml.safe_load(sz.dump({"sequencer": sequencer.run(KIT, table, VDD)}))["sequencer"]
    assert yaml.safe_load(written[0].read_text())["sequencer"] == expected
    lines = written[1].splitlines()
    assert "sequencer, EVAL 600 ns asked, 600.1 ns predicted; CLK to PB 700.1 ns" in lines
    assert [line.split()[0] for line in lines[-4:]] == list(sz.DELAY_CELLS)


def test_flash_at_2_bits_has_no_sequencer(tabs):
    data = flash.run("ihp-sg13g2", TABLES, 2, 1.1, 2.1, 2e-6, 1.0, t_eval_ns=1e5)
    assert "sequencer" not in data and "encoder" not in data


def flash_with(t_eval, out):
    return torsiz("flash", "--bits", "4", "--fs", "1.1:2.1", "--ids", "2u", "--t-eval", t_eval, "--tables", str(TABLES),
                  "-o", str(out))


def test_cli_window_at_the_greatest_side(table, tmp_path):
    out = tmp_path / "sizes.yaml"
    t_eval = f"{window_at(table, HIGH):.6f}n"
    done = flash_with(t_eval, out)
    assert done.returncode == 0, done.stderr
    assert sz.load(out)["sequencer"]["delays"]["delay_lat"]["cap"]["w_um"] == HIGH
    assert f"--t-eval {t_eval} " in out.read_text().splitlines()[0]


@pytest.mark.parametrize("side", [LOW - GRID, HIGH + GRID])
def test_cli_window_past_the_kit_exits_2_and_writes_nothing(table, tmp_path, side):
    out = tmp_path / "sizes.yaml"
    line = refused(flash_with(f"{window_at(table, side):.6f}n", out), out)
    assert line.startswith("torsiz flash: sequencer: delay_lat: a delay of ")
    assert f"outside the kit's {RANGE}" in line
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("t_eval, says", [
    ("abc", "--t-eval 'abc': not a time above 0 such as 600n"),
    ("0", "--t-eval '0': not a time above 0 such as 600n"),
    ("-1u", "--t-eval '-1u': not a time above 0 such as 600n"),
    ("600x", "--t-eval '600x': not a time above 0 such as 600n"),
    ("", "--t-eval '': not a time above 0 such as 600n"),
])
def test_cli_garbled_window_exits_2(tmp_path, t_eval, says):
    out = tmp_path / "sizes.yaml"
    assert refused(flash_with(t_eval, out), out) == f"torsiz flash: {says}"


def test_cli_window_of_the_gap_exits_2(tmp_path):
    out = tmp_path / "sizes.yaml"
    line = refused(flash_with("50n", out), out)
    assert line.startswith("torsiz flash: sequencer: --t-eval 50")


# The sizes mapping `sequencer`

def q4_edit(tmp_path, edit):
    data = copy.deepcopy(yaml.safe_load(Q4.read_text()))
    edit(data)
    path = tmp_path / "sizes.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def at(keys, value=None, drop=False):
    """An edit that sets (or drops) the key at the dotted path keys."""
    def edit(data):
        *parents, last = keys.split(".")
        for key in parents:
            data = data[key]
        if drop:
            del data[last]
        else:
            data[last] = value
    return edit


def renamed(new, old="slice15"):
    def edit(data):
        data["cells"] = {new if name == old else name: cell for name, cell in data["cells"].items()}
    return edit


def both(*edits):
    def edit(data):
        for one in edits:
            one(data)
    return edit


SEQ = "sequencer"
LAT_CELL = "sequencer.delays.delay_lat"

BAD = [
    ("side past the greatest", at(f"{LAT_CELL}.cap.w_um", HIGH + GRID),
     f"sequencer.delays.delay_lat.cap.w_um: {HIGH + GRID:g} um is outside cap_cmim's range {RANGE}"),
    ("side past the least", at("sequencer.delays.delay_pb.cap.l_um", LOW - GRID),
     f"sequencer.delays.delay_pb.cap.l_um: {LOW - GRID:g} um is outside cap_cmim's range {RANGE}"),
    ("side off the grid", at(f"{LAT_CELL}.cap.w_um", 17.826),
     "sequencer.delays.delay_lat.cap.w_um: 17.826 um is not a multiple of the 0.005 um grid"),
    ("side not a number", at(f"{LAT_CELL}.cap.l_um", "17.825"), "cap.l_um: '17.825' is not a number"),
    ("cap missing", at(f"{LAT_CELL}.cap", drop=True), "sequencer.delays.delay_lat: missing field 'cap'"),
    ("stack 0", at(f"{LAT_CELL}.stack", 0), "delay_lat.stack: 0 is outside 1 to 20"),
    ("stack 21", at(f"{LAT_CELL}.stack", 21), "delay_lat.stack: 21 is outside 1 to 20"),
    ("stack not whole", at(f"{LAT_CELL}.stack", 2.5), "delay_lat.stack: 2.5 is not a whole number"),
    ("ramp too long", at(f"{LAT_CELL}.l_um", 10.005), "delay_lat: length 10.005 um is outside sg13_hv_pmos's range"),
    ("figure garbled", at(f"{LAT_CELL}.delay_ns", "fast"), "delay_lat.delay_ns: 'fast' is not a number"),
    ("a delay missing", at("sequencer.delays.delay_pb", drop=True),
     "sequencer.delays: delay_lat, delay_eval, delay_pg, and the sequencer has delay_lat, delay_eval, delay_pg, delay_pb"),
    ("a delay too many", at("sequencer.delays.delay_te", {"stack": 1}), "sequencer.delays: delay_lat, delay_eval"),
    ("no delays", at("sequencer.delays", {}), "sequencer.delays: none, and the sequencer has"),
    ("nand2 nMOS too short", at("sequencer.nand2.n.l_um", 0.4), "sequencer.nand2.n: length 0.4 um is outside"),
    ("detector missing", at("sequencer.delay.detector", drop=True), "sequencer.delay: missing field 'detector'"),
    ("reset is an nMOS", at("sequencer.delay.reset.l_um", 0.4), "sequencer.delay.reset: length 0.4 um is outside"),
    ("header missing", at("sequencer.delay.header", drop=True), "sequencer.delay: missing field 'header'"),
    ("target missing t_eval", at("sequencer.target.t_eval_ns", drop=True), "sequencer.target: missing field 't_eval_ns'"),
    ("target corner not text", at("sequencer.target.corner", 5), "sequencer.target.corner: 5 is not a str"),
    ("predicted garbled", at("sequencer.predicted.t_eval_ns", "fast"),
     "sequencer.predicted.t_eval_ns: 'fast' is not a number"),
    ("predicted half", at("sequencer.predicted.clk_to_pb_ns", drop=True),
     "sequencer.predicted: missing field 'clk_to_pb_ns'"),
    ("not a mapping", at(SEQ, 600), "sizes.yaml.sequencer: 600 is not a dict"),
    ("no encoder", at("encoder", drop=True),
     "the sequencer's logic uses the encoder's inverter (the top-level mapping encoder)"),
    ("a slice named nand2", renamed("nand2"), "the cell name 'nand2' belongs to the sequencer"),
    ("a slice named delay_pb", renamed("delay_pb"), "the cell name 'delay_pb' belongs to the sequencer"),
    ("a slice named sequencer", renamed("sequencer"), "the cell name 'sequencer' belongs to the sequencer"),
]


@pytest.mark.parametrize("edit, says", [pytest.param(edit, says, id=name) for name, edit, says in BAD])
def test_sequencer_mapping_refused(tmp_path, edit, says):
    path = q4_edit(tmp_path, edit)
    with pytest.raises(InputError) as error:
        sz.load(path)
    assert says in str(error.value) and str(error.value).startswith(str(path))
    assert "\n" not in str(error.value)


@pytest.mark.parametrize("edit", [
    pytest.param(lambda data: None, id="unchanged"),
    pytest.param(at(f"{LAT_CELL}.cap", {"w_um": HIGH, "l_um": HIGH}), id="side at the greatest"),
    pytest.param(at("sequencer.delays.delay_eval.cap", {"w_um": LOW, "l_um": LOW}), id="side at the least"),
    pytest.param(at(f"{LAT_CELL}.stack", 1), id="stack 1"),
    pytest.param(at(f"{LAT_CELL}.stack", 20), id="stack 20"),
    pytest.param(at("sequencer.predicted", drop=True), id="no prediction"),
    pytest.param(at(f"{LAT_CELL}.delay_ns", drop=True), id="no figures"),
    pytest.param(both(at(SEQ, drop=True), renamed("nand2")), id="nand2 a slice's name without a sequencer"),
])
def test_sequencer_mapping_loads(tmp_path, edit):
    data = sz.load(q4_edit(tmp_path, edit))
    assert len(data["cells"]) == 15


def test_sequencer_mapping_in_canonical_form(tmp_path):
    def edit(data):
        delays = data["sequencer"]["delays"]
        data["sequencer"]["delays"] = {name: delays[name] for name in reversed(list(delays))}
        delays["delay_pg"]["cap"] = {"w_um": 6, "l_um": 6}
    seq = sz.load(q4_edit(tmp_path, edit))["sequencer"]
    assert list(seq["delays"]) == list(sz.DELAY_CELLS)
    assert seq["delays"]["delay_pg"]["cap"] == {"w_um": 6.0, "l_um": 6.0}
    assert isinstance(seq["delays"]["delay_pg"]["cap"]["w_um"], float)
    assert set(seq) == {"target", "nand2", "delay", "delays", "predicted"}
    assert set(seq["delay"]) == {"input", "detector", "output", "header", "reset"}


@pytest.mark.parametrize("key, value", [("corner", "xx"), ("vdd_v", 9.0), ("temp_c", 200.0)])
def test_sequencer_target_outside_the_kit_refused(tmp_path, key, value):
    with pytest.raises(InputError, match=f"sequencer.target.{key}"):
        sz.load(q4_edit(tmp_path, at(f"sequencer.target.{key}", value)))


# Rendered views

@pytest.fixture(scope="module")
def views():
    return render.files(sz.load(Q4), Q4)


SEQUENCER_FILES = [f"spice/{name}.spice" for name in sz.SEQUENCER_CELLS] + ["benches/sequencer_timing.sp",
                                                                            "benches/sequencer_decide.sp"]
SEQUENCER_NETS = {"eval", "evalb", "lat", "latb", "pg", "pb", "clk"}


def subcircuits(texts):
    """{name: ports} of every .subckt in the rendered spice files."""
    out = {}
    for rel, text in texts.items():
        if rel.startswith("spice/"):
            for name, ports in re.findall(r"(?m)^\.subckt (\S+) (.*)$", text):
                out.setdefault(name, ports.split())
    return out


def instances(text):
    """[(name, nodes, cell)] of the subcircuit instances of a deck, X lines with no '=' in them."""
    lines = [line.split() for line in text.splitlines() if line[:1] in "Xx" and "=" not in line]
    return [(words[0], words[1:-1], words[-1]) for words in lines]


def test_committed_sequencer_views_unchanged(views):
    design = ROOT / "designs" / "q4"
    for rel in SEQUENCER_FILES:
        assert views[rel] == (design / rel).read_text(), rel
        assert "Generated by torsiz render" in views[rel].splitlines()[0], rel


def test_ports_agree_with_the_signoff_configuration(views):
    cells = {cell["name"]: cell["ports"].split() for cell in tomllib.loads(SIGNOFF.read_text())["cell"]}
    ports = subcircuits(views)
    for name in (*sz.SEQUENCER_CELLS, sz.INVERTER_CELL):
        assert ports[name] == cells[name], name
    assert cells["sequencer"] == ["CLK", "TE", "EVAL", "EVALB", "LAT", "LATB", "PG", "PB", "VDD", "VSS"]


@pytest.mark.parametrize("rel", ["spice/sequencer.spice", "benches/sequencer_timing.sp", "benches/sequencer_decide.sp"])
def test_every_instance_matches_its_subcircuit(views, rel):
    ports = subcircuits(views)
    found = instances(views[rel])
    assert found
    for name, nodes, cell in found:
        assert cell in ports, (name, cell)
        assert len(nodes) == len(ports[cell]), name


@pytest.mark.parametrize("rel", ["benches/sequencer_timing.sp", "benches/sequencer_decide.sp"])
def test_bench_includes_are_rendered_once_each(views, rel):
    included = re.findall(r"(?m)^\.include \.\./spice/(\S+)\.spice$", views[rel])
    assert len(included) == len(set(included))
    assert all(f"spice/{name}.spice" in views for name in included)
    assert {sz.INVERTER_CELL, *sz.SEQUENCER_CELLS} <= set(included)


def test_sequencer_chains_its_delay_cells(views):
    found = {name: (nodes, cell) for name, nodes, cell in instances(views["spice/sequencer.spice"])}
    assert [found[f"XD{k}"] for k in range(1, 5)] == [
        (["CLK", "A1", "VDD", "VSS"], "delay_lat"), (["A1", "A2", "VDD", "VSS"], "delay_eval"),
        (["A2", "PG", "VDD", "VSS"], "delay_pg"), (["PG", "PB", "VDD", "VSS"], "delay_pb")]
    # LAT and EVAL each come out of a nand2 gated by TEB
    assert found["XNLO"] == (["NL", "TEB", "LAT", "VDD", "VSS"], "nand2")
    assert found["XNEO"] == (["NE", "TEB", "EVAL", "VDD", "VSS"], "nand2")


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XM")]


def test_nand2_has_series_nmos_and_parallel_pmos(views):
    found = {d[0]: d for d in devices(views["spice/nand2.spice"])}
    assert [found[name][1:5] for name in ("XMNA", "XMNB", "XMPA", "XMPB")] == [
        ["Y", "A", "nn", "VSS"], ["nn", "B", "VSS", "VSS"], ["Y", "A", "VDD", "VDD"], ["Y", "B", "VDD", "VDD"]]
    assert all(d[6:8] == ["w=0.3u", "l=0.45u"] for d in found.values() if d[5] == "sg13_hv_nmos")
    assert all(d[6:8] == ["w=0.3u", "l=0.4u"] for d in found.values() if d[5] == "sg13_hv_pmos")


@pytest.mark.parametrize("stack", [1, 2, 5])
def test_delay_cell_ramp_chain_and_mim(stack):
    data = sz.load(Q4)
    data["sequencer"]["delays"]["delay_pg"]["stack"] = stack
    data["sequencer"]["delays"]["delay_pg"]["cap"] = {"w_um": 12.345, "l_um": 12.345}
    text = render.files(data, Q4)["spice/delay_pg.spice"]
    ramp = [d for d in devices(text) if d[0].startswith("XMR")]
    assert [d[0] for d in ramp] == [f"XMR{k}" for k in range(1, stack + 1)]
    # drain, gate, source: r0 from the header down to X
    chain = ["r0", *(f"r{k}" for k in range(1, stack)), "X"]
    assert [(d[3], d[1]) for d in ramp] == list(zip(chain, chain[1:]))
    assert all(d[2] == "INB" and d[5] == "sg13_hv_pmos" and d[6:8] == ["w=0.3u", "l=10u"] for d in ramp)
    assert re.findall(r"(?m)^XC (.*)$", text) == ["X VSS cap_cmim w=12.345u l=12.345u"]
    assert re.search(r"(?m)^XMH r0 INB VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1$", text)
    assert re.search(r"(?m)^XMX X INB VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1$", text)
    assert re.search(r"(?m)^XMDN Y X VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1$", text)
    assert re.search(r"(?m)^XMDP Y X VDD VDD sg13_hv_pmos w=0.3u l=4u ng=1$", text)


def capacitors(text):
    return [line.split() for line in text.splitlines() if line[:1] in "Cc"]


def inner_nodes(views, cell):
    """The nodes of a rendered inverter that are not its ports."""
    text = views[f"spice/{cell}.spice"]
    ports = set(re.search(r"(?m)^\.subckt \S+ (.*)$", text)[1].split())
    return {node for d in devices(text) for node in d[1:5]} - ports


def test_decide_bench_caps_only_the_slices_inner_stack_nodes(views):
    data = sz.load(Q4)
    by_tap = {cell["tap"]: name for name, cell in data["cells"].items()}
    bench = views["benches/sequencer_decide.sp"]
    expected = {f"x{tap}.{stage}.{node}" for tap in sequencer.DECIDE_TAPS
                for stage, cell in (("xq", f"{by_tap[tap]}_inv"), ("xs", sz.sharpener_cell(by_tap[tap], data["cells"][by_tap[tap]])))
                for node in inner_nodes(views, cell)}
    assert len(expected) > 20
    loads, caps = {}, {}
    for name, plus, minus, value in capacitors(bench):
        assert minus == "0", name
        (loads if name.startswith("Cload_") else caps)[plus] = value
    assert loads == sequencer.LOADS
    assert set(caps) == expected and set(caps.values()) == {sequencer.DECIDE["stack_cap"]}
    for node in caps:
        parts = node.lower().split(".")
        assert not parts[0].startswith("xseq") and not SEQUENCER_NETS & set(parts), node


def test_timing_bench_has_only_its_loads(views):
    bench = views["benches/sequencer_timing.sp"]
    assert {plus: value for _, plus, _, value in capacitors(bench)} == sequencer.LOADS
    assert re.search(r"(?m)^Xdut clk te eval evalb lat latb pg pb vdd 0 sequencer$", bench)


def test_decide_bench_slices_and_offsets(views):
    data = sz.load(Q4)
    bench = views["benches/sequencer_decide.sp"]
    pwl = sequencer.decide_offsets(sequencer.DECIDE, data["flash"]["lsb_v"])
    span = sequencer.DECIDE["x_span"]
    for tap in sequencer.DECIDE_TAPS:
        cell = data["cells"][f"slice{tap:02d}"]
        x = cell["solved"]["vm_v"] / cell["target"]["vdd_v"]
        assert re.search(rf"(?m)^Vx{tap} x{tap} 0 {x - span:.5f}$", bench)
        assert re.search(rf"(?m)^dc Vx{tap} {x - span:.5f} {x + span:.5f} {sequencer.DECIDE['x_step']:g}$", bench)
        assert f"Vo{tap} vin{tap} b{tap} PWL({pwl})\n" in bench
        assert re.search(rf"(?m)^X{tap} vin{tap} eval evalb lat latb q{tap} t{tap} vdd 0 slice{tap:02d}$", bench)
    wrdata = re.search(r"(?m)^wrdata decide\.dat (.*)$", bench)[1].split()
    assert wrdata[:4] == ["v(clk)", "v(eval)", "v(lat)", "v(vdd)"]
    assert {int(name[5:-1]) for name in wrdata if name.startswith("v(vin")} == set(sequencer.DECIDE_TAPS)


def test_timing_bench_writes_what_its_post_reads(views):
    from torsiz import seqbench
    wrdata = re.search(r"(?m)^wrdata timing\.dat (.*)$", views["benches/sequencer_timing.sp"])[1].split()
    assert wrdata == seqbench.TIMING_VECTORS


def test_no_sequencer_no_sequencer_views(tmp_path):
    texts = render.files(sz.load(q4_edit(tmp_path, at(SEQ, drop=True))), Q4)
    assert not any(name in texts for name in SEQUENCER_FILES)


def test_render_of_a_sequencer_without_flash_exits_2(tmp_path, capsys):
    path = q4_edit(tmp_path, at("flash", drop=True))
    assert cli.main(["render", str(path), "-o", str(tmp_path / "out")]) == 2
    assert len(capsys.readouterr().err.strip().splitlines()) == 1
    assert not (tmp_path / "out").exists()
