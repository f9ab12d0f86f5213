"""Cell netlists and bench decks from a sizes file, through the Jinja2 templates in templates/.
Every file names its generator on its first line, and is written whole or not at all."""

from pathlib import Path

import jinja2

from . import __version__, decode, encoder, kit as kits, measure, sequencer, sizes as sz
from .layout.array import array_cell, array_slices, instance

# VIN step of the DC benches, as a share of VDD: 1e-4 of 3.3 V is 0.33 mV, 10,001 points.
DC_STEP = 1e-4
# The slices' DC benches run about 150 times a CI run, so they take the coarsest step that moves the
# Q trip by less than 0.01 LSB against DC_STEP.
SLICE_DC_STEP = 5e-4
# Step ceiling of the slice off and hold benches. The extracted slice03 stopped on "timestep too small"
# at 100 ns while VIN moved (ff, 3.6 V, 85 C), and slice01 at 20 ns (sf, 3.0 V, -40 C).
HOLD_CEILING = "10n"
# Quasi-static ramp of the array's transfer and trips benches, VIN = VDD * x. The slow part holds the trips of
# slice01 and slice15 at every supply, temperature and process (x = 0.33 to 0.633 in the slices' corner runs and
# the tt predictions) with 0.02 below and 0.037 above to spare for mismatch. inner_cap: bench capacitors on the
# slices' inner nodes, without which ngspice stops on "timestep too small" (study "Where the array's ramp stops").
# The step ceiling must stay short against the time those capacitors take to slew a flipping slice: slower ramps
# with longer ceilings lag less but stopped in 1 to 5 of 58 runs ("Budget", section "The array of slices").
ARRAY_RAMP = {"x_low": 0.31, "x_high": 0.67, "rate_mv_us": 0.16, "lead_us": 20, "ceiling_us": 5, "inner_cap": {"xq": "10p", "xs": "10p", "latch": "3p"}}


def _um(value):
    """A size in um, as few digits as it needs: 0.3, 0.45, 10."""
    return f"{value:.4f}".rstrip("0").rstrip(".")


def environment():
    env = jinja2.Environment(loader=jinja2.PackageLoader("torsiz", "templates"), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)
    env.filters["um"] = _um
    return env


def _inverters(env, common, name, cell, out):
    inverters = sz.inverter_cells(name, cell)
    for inv_name, inv in inverters.items():
        out[f"spice/{inv_name}.spice"] = env.get_template("clocked_inverter.spice.j2").render(common, cell=inv_name, inv=inv)
    return list(inverters)


def _comparator(env, common, name, cell, out):
    inverters = _inverters(env, common, name, cell, out)
    first, second = f"{name}_inv", sz.sharpener_cell(name, cell)
    out[f"spice/{name}.spice"] = env.get_template("comparator.spice.j2").render(
        common, cell=name, c=cell, first=first, second=second)
    includes = [*inverters, name]
    for bench in ("trip", "off"):
        out[f"benches/{name}_{bench}.sp"] = env.get_template(f"bench_{bench}.sp.j2").render(
            common, cell=name, c=cell, includes=includes)
    out[f"benches/{name}_itrip.sp"] = env.get_template("bench_itrip.sp.j2").render(
        common, cell=first, c=cell, includes=[first])


def _slice(env, common, name, cell, out):
    common = dict(common, step=f"{SLICE_DC_STEP:g}")
    inverters = _inverters(env, common, name, cell, out)
    first, second = f"{name}_inv", sz.sharpener_cell(name, cell)
    out[f"spice/{name}.spice"] = env.get_template("slice.spice.j2").render(
        common, cell=name, c=cell, first=first, second=second, latch=sz.LATCH_CELL)
    includes = [*inverters, sz.LATCH_CELL, name]
    for bench in ("trip", "off", "hold"):
        out[f"benches/{name}_{bench}.sp"] = env.get_template(f"slice_{bench}.sp.j2").render(
            common, cell=name, c=cell, includes=includes, ceiling=HOLD_CEILING)
    out[f"benches/{name}_itrip.sp"] = env.get_template("bench_itrip.sp.j2").render(
        common, cell=first, c=cell, includes=[first])


def _ramp_times(ramp, vdd_v=3.3):
    """The ramp's PWL corners and transient settings, in the deck's own words."""
    slow_us = (ramp["x_high"] - ramp["x_low"]) * vdd_v * 1e3 / ramp["rate_mv_us"]
    lead = ramp["lead_us"]
    return dict(ramp, t_low=f"{lead:g}u", t_high=f"{lead + slow_us:g}u", t_stop=f"{2 * lead + slow_us:g}u",
                step=f"{ramp['ceiling_us'] / 4:g}u", ceiling=f"{ramp['ceiling_us']:g}u")


def _inner_nodes(inv):
    """The nodes of a clocked inverter that no port reaches: footer, header and the series nodes of both stacks."""
    return (["nf1", *(f"nn{i}" for i in range(1, inv["n"]["stack"]))]
            + ["ph1", *(f"pp{i}" for i in range(1, inv["p"]["stack"]))])


def stack_nodes(name, cell):
    """[(stage, node)] of every inner stack node of slice NAME's quantization inverter (xq) and sharpener (xs)."""
    inverters = sz.inverter_cells(name, cell)
    return [(stage, node) for stage, inv_name in (("xq", f"{name}_inv"), ("xs", sz.sharpener_cell(name, cell)))
            for node in _inner_nodes(inverters[inv_name])]


def ramp_caps(name, cell):
    """[(node below one slice, bench capacitance)] of the array's ramp benches for slice NAME: every inner stack
    node, then the sharpener output and the latch's two nodes."""
    caps = [(f"{stage}.{node}", ARRAY_RAMP["inner_cap"][stage]) for stage, node in stack_nodes(name, cell)]
    return caps + [(node, ARRAY_RAMP["inner_cap"]["latch"]) for node in ("out", "xl.x", "xl.xb")]


def _encoder(env, common, sizes, out):
    """The encoder's inverter, xor2 and register, the encoder of their gates and its sparkle bench."""
    cells = sizes["encoder"]
    out[f"spice/{sz.INVERTER_CELL}.spice"] = env.get_template("inverter.spice.j2").render(
        common, cell=sz.INVERTER_CELL, inv=cells[sz.INVERTER_CELL])
    out[f"spice/{sz.XOR_CELL}.spice"] = env.get_template("xor2.spice.j2").render(
        common, cell=sz.XOR_CELL, x=cells[sz.XOR_CELL])
    out[f"spice/{sz.REGISTER_CELL}.spice"] = env.get_template("register.spice.j2").render(
        common, cell=sz.REGISTER_CELL, inverter=sz.INVERTER_CELL, latch=sz.LATCH_CELL)
    out[f"spice/{sz.ENCODER_CELL}.spice"] = env.get_template("encoder.spice.j2").render(
        common, cell=sz.ENCODER_CELL, gates=encoder.gates(), cells={"xor2": sz.XOR_CELL, "register": sz.REGISTER_CELL})
    timing = encoder.SPARKLE
    out[f"benches/{sz.ENCODER_CELL}_sparkle.sp"] = env.get_template("encoder_sparkle.sp.j2").render(
        common, cell=sz.ENCODER_CELL, t=timing, sources=encoder.sparkle_sources(),
        stop_ns=len(decode.sparkle_words()) * timing["period_ns"], vectors=measure.SPARKLE_VECTORS,
        includes=[sz.INVERTER_CELL, sz.LATCH_CELL, sz.XOR_CELL, sz.REGISTER_CELL, sz.ENCODER_CELL])


def _array_benches(env, common, sizes, row, out):
    """The transfer and trips benches of the array, when its row holds exactly the slices of taps 1 to 15."""
    taps = [tap for _, tap in row]
    if taps != list(range(1, 16)):
        return
    cell = array_cell(row)
    ramp = _ramp_times(ARRAY_RAMP)
    caps = [(f"{instance(tap).lower()}.{node}", value) for name, tap in row
            for node, value in ramp_caps(name, sizes["cells"][name])]
    for bench in ("transfer", "trips"):
        out[f"benches/{cell}_{bench}.sp"] = env.get_template("array15_ramp.sp.j2").render(
            common, bench=bench, cell=cell, slices=taps, ramp=ramp, caps=caps)


def files(sizes, source):
    """{relative path: text} of every file that render writes for a validated sizes mapping."""
    env = environment()
    kit = kits.load(sizes["kit"])
    common = {"version": __version__, "source": Path(source).name, "kit": kit, "step": f"{DC_STEP:g}"}
    out = {}
    for name, cell in sizes["cells"].items():
        (_slice if cell["kind"] == "slice" else _comparator)(env, common, name, cell, out)

    slices = [name for name, cell in sizes["cells"].items() if cell["kind"] == "slice"]
    if slices:
        latch = sz.LATCH_CELL
        out[f"spice/{latch}.spice"] = env.get_template("latch.spice.j2").render(common, cell=latch, l=sizes["latch"])
        out[f"benches/{latch}_hold.sp"] = env.get_template("latch_hold.sp.j2").render(common, cell=latch)
    # A single slice has no pitch to prove, so it gets no pair.
    if len(slices) >= 2:
        narrow, wide = sz.pair_slices(sizes)
        out[f"spice/{sz.PAIR_CELL}.spice"] = env.get_template("pair.spice.j2").render(
            common, cell=sz.PAIR_CELL, narrow=narrow, wide=wide)
    row = array_slices(sizes)
    if row:
        out[f"spice/{array_cell(row)}.spice"] = _array(env, common, sizes, row, out)
        _array_benches(env, common, sizes, row, out)
    if "encoder" in sizes:
        _encoder(env, common, sizes, out)
    if "sequencer" in sizes:
        _sequencer(env, common, sizes, out)
    return out


def _sequencer(env, common, sizes, out):
    """The nand2, the four delay cells, the sequencer of them and its timing and decide benches."""
    timing = sizes["sequencer"]
    out[f"spice/{sz.NAND_CELL}.spice"] = env.get_template("nand2.spice.j2").render(
        common, cell=sz.NAND_CELL, g=timing[sz.NAND_CELL])
    for name in sz.DELAY_CELLS:
        out[f"spice/{name}.spice"] = env.get_template("delay.spice.j2").render(
            common, cell=name, d=timing["delays"][name], parts=timing["delay"], target=timing["target"])
    out[f"spice/{sz.SEQUENCER_CELL}.spice"] = env.get_template("sequencer.spice.j2").render(
        common, cell=sz.SEQUENCER_CELL, delays=sz.DELAY_CELLS, inverter=sz.INVERTER_CELL, nand=sz.NAND_CELL)
    own = [sz.INVERTER_CELL, sz.NAND_CELL, *sz.DELAY_CELLS, sz.SEQUENCER_CELL]
    out[f"benches/{sz.SEQUENCER_CELL}_timing.sp"] = env.get_template("sequencer_timing.sp.j2").render(
        common, cell=sz.SEQUENCER_CELL, b=sequencer.TIMING, includes=own)

    bench = dict(sequencer.DECIDE, offsets=sequencer.decide_offsets(sequencer.DECIDE, sizes["flash"]["lsb_v"]))
    by_tap = {cell["tap"]: name for name, cell in sizes["cells"].items() if cell["kind"] == "slice"}
    slices, includes, caps = [], [sz.LATCH_CELL], []
    for tap in sequencer.DECIDE_TAPS:
        name = by_tap[tap]
        cell = sizes["cells"][name]
        x = cell["solved"]["vm_v"] / cell["target"]["vdd_v"] if "solved" in cell else cell["target"]["vm_v"] / cell["target"]["vdd_v"]
        span = bench["x_span"]
        slices.append({"cell": name, "tap": tap, "x": f"{x:.5f}", "x_low": f"{x - span:.5f}", "x_high": f"{x + span:.5f}"})
        caps += [(f"x{tap}.{stage}.{node}", bench["stack_cap"]) for stage, node in stack_nodes(name, cell)]
        includes += [inv for inv in sz.inverter_cells(name, cell) if inv not in includes] + [name]
    out[f"benches/{sz.SEQUENCER_CELL}_decide.sp"] = env.get_template("sequencer_decide.sp.j2").render(
        common, cell=sz.SEQUENCER_CELL, b=bench, slices=slices, caps=caps, includes=includes + own)


def _array(env, common, sizes, row, out):
    # LVS of the array reads this one file, so it carries the text of every subcircuit below it.
    needed = [cell for name, _ in row for cell in sz.inverter_cells(name, sizes["cells"][name])]
    needed += [sz.LATCH_CELL, *(name for name, _ in row)]
    parts = [out[f"spice/{cell}.spice"] for cell in needed]
    slices = [(name, tap, instance(tap)) for name, tap in row]
    return env.get_template("array.spice.j2").render(common, cell=array_cell(row), parts=parts, slices=slices)


def render(sizes_path, outdir):
    """Load sizes_path and write every file under outdir, replacing outdir/spice and outdir/benches whole.
    Returns the paths written."""
    sizes = sz.load(sizes_path)
    return sz.write_folders(outdir, files(sizes, sizes_path))
