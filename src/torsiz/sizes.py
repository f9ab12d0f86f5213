"""The sizes.yaml schema: load, validate, write. A sizes file is the one hand-off between sizing and
every later step; an example of each cell kind is in doc/sizes.md.

"Wn" and "Wp" of a device mean its width and its stack count together.
"""

import os
import tempfile
from pathlib import Path

import yaml

from . import kit as kits
from .errors import InputError

FORMAT = 1
MAX_STACK = 20
KINDS = ("comparator", "slice")
LATCH_CELL = "latch"
LATCH_PARTS = ("input", "feedback", "first", "second")
INVERTER_CELL = "inverter"
XOR_CELL = "xor2"
REGISTER_CELL = "register"
ENCODER_CELL = "encoder"
ENCODER_CELLS = (INVERTER_CELL, XOR_CELL, REGISTER_CELL, ENCODER_CELL)
XOR_PARTS = ("input", "mux", "output")


def _need(mapping, key, where, kind):
    if not isinstance(mapping, dict) or key not in mapping:
        raise InputError(f"{where}: missing field {key!r}")
    value = mapping[key]
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise InputError(f"{where}.{key}: {value!r} is not a number")
        return float(value)
    if kind is int:
        if isinstance(value, bool) or not isinstance(value, int):
            raise InputError(f"{where}.{key}: {value!r} is not a whole number")
        return value
    if not isinstance(value, kind):
        raise InputError(f"{where}.{key}: {value!r} is not a {kind.__name__}")
    return value


def _inverter(data, where, kit):
    """Validate one clocked inverter and return it in canonical form."""
    l_um = _need(data, "l_um", where, float)
    out = {"l_um": l_um}
    for kind in ("n", "p"):
        dev = _need(data, kind, where, dict)
        w_um = _need(dev, "w_um", f"{where}.{kind}", float)
        stack = _need(dev, "stack", f"{where}.{kind}", int)
        if not 1 <= stack <= MAX_STACK:
            raise InputError(f"{where}.{kind}.stack: {stack} is outside 1 to {MAX_STACK}")
        kit.check_size(kind, w_um, l_um, f"{where}.{kind}")
        out[kind] = {"w_um": w_um, "stack": stack}
    for switch, kind in (("footer", "n"), ("header", "p")):
        dev = _need(data, switch, where, dict)
        w_um = _need(dev, "w_um", f"{where}.{switch}", float)
        sl_um = _need(dev, "l_um", f"{where}.{switch}", float)
        kit.check_size(kind, w_um, sl_um, f"{where}.{switch}")
        out[switch] = {"w_um": w_um, "l_um": sl_um}
    return out


def _pair(data, where, kit):
    """An nMOS and a pMOS, each of one width and length."""
    out = {}
    for kind in ("n", "p"):
        dev = _need(data, kind, where, dict)
        w_um = _need(dev, "w_um", f"{where}.{kind}", float)
        l_um = _need(dev, "l_um", f"{where}.{kind}", float)
        kit.check_size(kind, w_um, l_um, f"{where}.{kind}")
        out[kind] = {"w_um": w_um, "l_um": l_um}
    return out


def _latch(data, where, kit):
    """The slices' static latch: four parts, each an nMOS and a pMOS of one width and length."""
    return {part: _pair(_need(data, part, where, dict), f"{where}.{part}", kit) for part in LATCH_PARTS}


def _encoder(data, where, kit):
    """The encoder's inverter and xor2 (input inverters, transmission-gate mux, output inverter)."""
    xor2 = _need(data, XOR_CELL, where, dict)
    return {INVERTER_CELL: _pair(_need(data, INVERTER_CELL, where, dict), f"{where}.{INVERTER_CELL}", kit),
            XOR_CELL: {part: _pair(_need(xor2, part, f"{where}.{XOR_CELL}", dict), f"{where}.{XOR_CELL}.{part}", kit)
                       for part in XOR_PARTS}}


def validate(data, source="sizes"):
    """Check a loaded sizes mapping against the schema and the kit; return it in canonical form."""
    if not isinstance(data, dict):
        raise InputError(f"{source}: not a mapping of fields")
    fmt = _need(data, "format", source, int)
    if fmt != FORMAT:
        raise InputError(f"{source}: format {fmt} is not {FORMAT}")
    kit_name = _need(data, "kit", source, str)
    try:
        kit = kits.load(kit_name)
    except InputError as error:
        raise InputError(f"{source}: {error}") from None
    cells = _need(data, "cells", source, dict)
    if not cells:
        raise InputError(f"{source}: cells is empty")
    out = {"format": fmt, "kit": kit_name, "generator": str(data.get("generator", "")), "cells": {}}
    for name, cell in cells.items():
        where = f"{source}: cells.{name}"
        if not str(name).isidentifier():
            raise InputError(f"{where}: a cell name is letters, digits and _")
        kind = _need(cell, "kind", where, str)
        if kind not in KINDS:
            raise InputError(f"{where}.kind: {kind!r} is not a cell kind torsiz draws ({', '.join(KINDS)})")
        target = _need(cell, "target", where, dict)
        tgt = {key: _need(target, key, f"{where}.target", float) for key in ("vm_v", "ids_ua", "vdd_v", "temp_c")}
        tgt["corner"] = _need(target, "corner", f"{where}.target", str)
        kit.check_supply(tgt["vdd_v"], f"{where}.target.vdd_v:")
        kit.check_temp(tgt["temp_c"], f"{where}.target.temp_c:")
        if not 0 < tgt["vm_v"] < tgt["vdd_v"]:
            raise InputError(f"{where}.target.vm_v: {tgt['vm_v']:g} V is outside the supply 0 to {tgt['vdd_v']:g} V")
        quantizer = _inverter(_need(cell, "quantizer", where, dict), f"{where}.quantizer", kit)
        sharpener = cell.get("sharpener", "same")
        if sharpener != "same":
            sharpener = _inverter(sharpener, f"{where}.sharpener", kit)
        out["cells"][name] = {"kind": kind, "tap": _need(cell, "tap", where, int), "target": tgt,
                              "quantizer": quantizer, "sharpener": sharpener}
        if "solved" in cell:
            out["cells"][name]["solved"] = _need(cell, "solved", where, dict)
        if "predictions" in cell:
            out["cells"][name]["predictions"] = _predictions(cell["predictions"], f"{where}.predictions", kit)
    if any(cell["kind"] == "slice" for cell in out["cells"].values()):
        out["latch"] = _latch(_need(data, "latch", source, dict), f"{source}: latch", kit)
        if LATCH_CELL in out["cells"] or any(LATCH_CELL == sub for name, cell in out["cells"].items()
                                             for sub in inverter_cells(name, cell)):
            raise InputError(f"{source}: the cell name {LATCH_CELL!r} belongs to the slices' latch")
    if "encoder" in data:
        if "latch" not in out:
            raise InputError(f"{source}: the encoder's register needs the slices' latch (the top-level mapping latch)")
        out["encoder"] = _encoder(_need(data, "encoder", source, dict), f"{source}: encoder", kit)
        taken = [name for name in ENCODER_CELLS if name in out["cells"] or any(
            name == sub for cell_name, cell in out["cells"].items() for sub in inverter_cells(cell_name, cell))]
        if taken:
            raise InputError(f"{source}: the cell name {taken[0]!r} belongs to the encoder")
    if "flash" in data:
        out["flash"] = _need(data, "flash", source, dict)
    tabs = data.get("tables", [])
    if not isinstance(tabs, list) or not all(isinstance(t, dict) for t in tabs):
        raise InputError(f"{source}: tables is not a list of mappings")
    out["tables"] = tabs
    return out


def _predictions(items, where, kit):
    """The solver's trips at (VDD, T): a list of {vdd_v, temp_c, vm_v, trip_v}."""
    if not isinstance(items, list):
        raise InputError(f"{where}: not a list")
    out = []
    for k, item in enumerate(items):
        point = {key: _need(item, key, f"{where}[{k}]", float) for key in ("vdd_v", "temp_c", "vm_v", "trip_v")}
        kit.check_supply(point["vdd_v"], f"{where}[{k}].vdd_v:")
        kit.check_temp(point["temp_c"], f"{where}[{k}].temp_c:")
        out.append(point)
    return out


def prediction(cell, vdd_v, temp_c):
    """The prediction of cell at (vdd_v, temp_c), or None."""
    for item in cell.get("predictions", []):
        if abs(item["vdd_v"] - vdd_v) < 1e-6 and abs(item["temp_c"] - temp_c) < 1e-6:
            return item
    return None


def _rounded(value, digits=6):
    if isinstance(value, float):
        return round(value, digits)
    if isinstance(value, dict):
        return {key: _rounded(item, digits) for key, item in value.items()}
    if isinstance(value, list):
        return [_rounded(item, digits) for item in value]
    return value


def dump(data, comment=""):
    """The text of a sizes file: fixed key order as given, floats to 6 decimals, a comment on top."""
    head = "".join(f"# {line}\n" if line else "#\n" for line in comment.splitlines())
    return head + yaml.safe_dump(_rounded(data), sort_keys=False, default_flow_style=None, width=120)


def load(path):
    """Load and validate a sizes file. A missing file, garbled YAML or a bad field raises InputError."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        mark = getattr(error, "problem_mark", None)
        where = f" at line {mark.line + 1}" if mark else ""
        raise InputError(f"{path}: not valid YAML{where}") from None
    except UnicodeDecodeError:
        raise InputError(f"{path}: not a text file") from None
    return validate(data, str(path))


def inverter_cells(name, cell):
    """The clocked-inverter cells of a comparator, as {cell name: sizes}, quantizer first."""
    cells = {f"{name}_inv": cell["quantizer"]}
    if cell["sharpener"] != "same":
        cells[f"{name}_shp"] = cell["sharpener"]
    return cells


def pair_slices(sizes):
    """(narrowest, widest): the slices with the least and the greatest drawn width, max(Wn, Wp) of the
    quantizer, the lower tap first on a tie. The pair is drawn side by side to prove the pitch tiles."""
    slices = [(name, cell) for name, cell in sizes["cells"].items() if cell["kind"] == "slice"]
    if len(slices) < 2:
        raise InputError("a pair of slices needs two slices or more")

    def width(item):
        q = item[1]["quantizer"]
        return max(q["n"]["w_um"], q["p"]["w_um"]), item[1]["tap"]

    narrow = min(slices, key=width)
    wide = max(slices, key=lambda item: (width(item)[0], -item[1]["tap"]))
    if narrow[0] == wide[0]:
        wide = max((item for item in slices if item[0] != narrow[0]), key=lambda item: (width(item)[0], -item[1]["tap"]))
    return narrow[0], wide[0]


PAIR_CELL = "slice_pair"


def sharpener_cell(name, cell):
    return f"{name}_inv" if cell["sharpener"] == "same" else f"{name}_shp"


def write_atomic(path, text):
    """Write text to path through a temporary name in the same folder, so no partial file is left."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temp = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    try:
        with os.fdopen(handle, "w") as out:
            out.write(text)
        os.replace(temp, path)
    except BaseException:
        Path(temp).unlink(missing_ok=True)
        raise
