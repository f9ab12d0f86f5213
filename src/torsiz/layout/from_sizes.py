"""`torsiz layout SIZES -o DIR`: the Magic Tcl of every cell of a sizes file.

Writes DIR/layout/CELL_inv.tcl (and CELL_shp.tcl, a sharpener of other sizes) and DIR/layout/CELL.tcl.
Run from the project's root, each script saves build/mag/CELL.mag and writes build/gds/CELL.gds;
the comparator's script reads its inverters' .mag, so it runs after them (the Makefile's order).
"""

from pathlib import Path

from .. import sizes as sz
from ..errors import InputError
from .comparator import comparator_tcl
from .inverter import inverter_tcl


def files(sizes):
    """{relative path: text} of every Tcl script for a validated sizes mapping."""
    out = {}
    for name, cell in sizes["cells"].items():
        for inv_name, inv in sz.inverter_cells(name, cell).items():
            try:
                out[f"layout/{inv_name}.tcl"] = inverter_tcl(inv_name, inv)
            except ValueError as error:
                raise InputError(f"cells.{name}: {error}") from None
        out[f"layout/{name}.tcl"] = comparator_tcl(name, f"{name}_inv", sz.sharpener_cell(name, cell))
    return out


def write(sizes_path, outdir):
    texts = files(sz.load(sizes_path))
    written = []
    for rel, text in texts.items():
        path = Path(outdir) / rel
        sz.write_atomic(path, text)
        written.append(path)
    return written
