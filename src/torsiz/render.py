"""Jinja2 templates (templates/) -> cell netlists and bench decks.

`torsiz render SIZES -o DIR` writes, for each comparator of the sizes file:
  DIR/spice/CELL_inv.spice   the clocked quantization inverter (and CELL_shp.spice, a sharpener of other sizes)
  DIR/spice/CELL.spice       the comparator, which instantiates them
  DIR/benches/CELL_trip.sp   DC transfer of the comparator (q_trip_v, out_trip_v, trip_gap_mv)
  DIR/benches/CELL_itrip.sp  DC transfer of the quantization inverter alone (inv_trip_v, i_trip_ua)
  DIR/benches/CELL_off.sp    supply current with EVAL low (i_off_na)
Every file names its generator on its first line. Files are written whole or not at all.
"""

from pathlib import Path

import jinja2

from . import __version__, kit as kits, sizes as sz

# VIN step of the DC benches, as a share of VDD: 1e-4 of 3.3 V is 0.33 mV, 10,001 points.
DC_STEP = 1e-4


def _um(value):
    """A size in um, as few digits as it needs: 0.3, 0.45, 10."""
    return f"{value:.4f}".rstrip("0").rstrip(".")


def environment():
    env = jinja2.Environment(loader=jinja2.PackageLoader("torsiz", "templates"), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)
    env.filters["um"] = _um
    return env


def files(sizes, source):
    """{relative path: text} of every file that render writes for a validated sizes mapping."""
    env = environment()
    kit = kits.load(sizes["kit"])
    common = {"version": __version__, "source": Path(source).name, "kit": kit, "step": f"{DC_STEP:g}"}
    out = {}
    for name, cell in sizes["cells"].items():
        inverters = sz.inverter_cells(name, cell)
        for inv_name, inv in inverters.items():
            out[f"spice/{inv_name}.spice"] = env.get_template("clocked_inverter.spice.j2").render(common, cell=inv_name, inv=inv)
        first, second = f"{name}_inv", sz.sharpener_cell(name, cell)
        out[f"spice/{name}.spice"] = env.get_template("comparator.spice.j2").render(
            common, cell=name, c=cell, first=first, second=second)
        includes = [*inverters, name]
        for bench in ("trip", "off"):
            out[f"benches/{name}_{bench}.sp"] = env.get_template(f"bench_{bench}.sp.j2").render(
                common, cell=name, c=cell, includes=includes)
        out[f"benches/{name}_itrip.sp"] = env.get_template("bench_itrip.sp.j2").render(
            common, cell=first, c=cell, includes=[first])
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
