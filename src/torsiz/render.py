"""Cell netlists and bench decks from a sizes file, through the Jinja2 templates in templates/.
Every file names its generator on its first line, and is written whole or not at all."""

from pathlib import Path

import jinja2

from . import __version__, kit as kits, sizes as sz

# VIN step of the DC benches, as a share of VDD: 1e-4 of 3.3 V is 0.33 mV, 10,001 points.
DC_STEP = 1e-4
# The slices' DC benches run about 150 times a CI run, so they take the coarsest step that moves the
# Q trip by less than 0.01 LSB against DC_STEP.
SLICE_DC_STEP = 5e-4
# Step ceiling of the slice off and hold benches. The extracted slice03 stopped on "timestep too small"
# at 100 ns while VIN moved (ff, 3.6 V, 85 C), and slice01 at 20 ns (sf, 3.0 V, -40 C).
HOLD_CEILING = "10n"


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
    return out


def render(sizes_path, outdir):
    """Load sizes_path and write every file under outdir. Returns the paths written."""
    sizes = sz.load(sizes_path)
    texts = files(sizes, sizes_path)
    written = []
    for rel, text in texts.items():
        path = Path(outdir) / rel
        sz.write_atomic(path, text)
        written.append(path)
    return written
