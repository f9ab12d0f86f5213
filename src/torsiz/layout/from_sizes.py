"""`torsiz layout SIZES -o DIR`: the Magic Tcl of every cell of a sizes file, under DIR/layout."""

from .. import sizes as sz
from ..errors import InputError
from .array import array_cell, array_slices, array_tcl
from .comparator import comparator_tcl
from .. import encoder as gates
from .encoder import encoder_plan, encoder_tcl, inverter_tcl as static_inverter_tcl, register_plan, register_tcl, xor2_tcl
from .inverter import inverter_tcl
from .latch import latch_tcl
from .sequencer import DELAY_CELLS, NAND_CELL, SEQUENCER_CELL, files as sequencer_files
from .slice import pair_tcl, plan, slice_tcl

# Run order in Magic: CELL_inv, CELL_shp and latch first, then each comparator or slice CELL, then slice_pair,
# then the array of every slice; the encoder's inverter and xor2, then the register that reads the inverter and
# the latch; then the encoder of xor2 and register cells; then the sequencer's nand2 and delay cells, and the
# sequencer that reads them and the encoder's inverter.


def files(sizes):
    """{relative path: text} of every Tcl script for a validated sizes mapping, in the order Magic runs them."""
    cells, placed, slices = {}, {}, {}
    for name, cell in sizes["cells"].items():
        for inv_name, inv in sz.inverter_cells(name, cell).items():
            try:
                cells[f"layout/{inv_name}.tcl"] = inverter_tcl(inv_name, inv)
            except ValueError as error:
                raise InputError(f"cells.{name}: {error}") from None
        second = sz.sharpener_cell(name, cell)
        if cell["kind"] == "slice":
            sharpener = cell["quantizer"] if cell["sharpener"] == "same" else cell["sharpener"]
            slices[name] = ((f"{name}_inv", cell["quantizer"]), (second, sharpener))
        else:
            placed[f"layout/{name}.tcl"] = comparator_tcl(name, f"{name}_inv", second)
    if not slices:
        return cells | placed

    if not isinstance(sizes.get("latch"), dict):
        raise InputError("sizes: the slices need the latch's sizes (the top-level mapping latch)")
    if sz.PAIR_CELL in sizes["cells"]:
        raise InputError(f"sizes: the cell name {sz.PAIR_CELL!r} belongs to the pair of slices")
    try:
        cells[f"layout/{sz.LATCH_CELL}.tcl"] = latch_tcl(sz.LATCH_CELL, sizes["latch"])
        floor = plan(slices, sizes["latch"], sz.LATCH_CELL)
    except ValueError as error:
        raise InputError(str(error)) from None
    for name in slices:
        placed[f"layout/{name}.tcl"] = slice_tcl(name, floor)
    out = cells | placed
    if len(slices) >= 2:
        narrow, wide = sz.pair_slices(sizes)
        out[f"layout/{sz.PAIR_CELL}.tcl"] = pair_tcl(sz.PAIR_CELL, narrow, wide, floor)
    row = array_slices(sizes)
    if row:
        out[f"layout/{array_cell(row)}.tcl"] = array_tcl(array_cell(row), row, floor)
    if "encoder" in sizes:
        out |= _encoder(sizes)
    if "sequencer" in sizes:
        out |= _sequencer(sizes)
    return out


def _encoder(sizes):
    encoder = sizes["encoder"]
    try:
        return {f"layout/{sz.INVERTER_CELL}.tcl": static_inverter_tcl(sz.INVERTER_CELL, encoder[sz.INVERTER_CELL]),
                f"layout/{sz.XOR_CELL}.tcl": xor2_tcl(sz.XOR_CELL, encoder[sz.XOR_CELL]),
                f"layout/{sz.REGISTER_CELL}.tcl": register_tcl(
                    sz.REGISTER_CELL, sz.LATCH_CELL, sz.INVERTER_CELL,
                    register_plan(sizes["latch"], encoder[sz.INVERTER_CELL])),
                f"layout/{sz.ENCODER_CELL}.tcl": encoder_tcl(
                    sz.ENCODER_CELL, sz.XOR_CELL, sz.REGISTER_CELL,
                    encoder_plan(sizes["latch"], encoder[sz.INVERTER_CELL], encoder[sz.XOR_CELL], gates.gates()))}
    except ValueError as error:
        raise InputError(str(error)) from None


def _sequencer(sizes):
    if "encoder" not in sizes:
        raise InputError("sizes: the sequencer's gates need the encoder's inverter (the top-level mapping encoder)")
    for name in (NAND_CELL, *DELAY_CELLS, SEQUENCER_CELL):
        if name in sizes["cells"]:
            raise InputError(f"sizes: the cell name {name!r} belongs to the sequencer")
    try:
        return sequencer_files(sizes["sequencer"], sizes["encoder"][sz.INVERTER_CELL], sz.INVERTER_CELL)
    except ValueError as error:
        raise InputError(str(error)) from None


def write(sizes_path, outdir):
    """Write every script under outdir/layout, replacing that folder whole. Returns the paths written."""
    return sz.write_folders(outdir, files(sz.load(sizes_path)))
