"""The sizes.yaml schema: load, validate, write. A sizes file is the one hand-off between sizing and
every later step; the document "The sizes file" gives an example of each cell kind.

"Wn" and "Wp" of a device mean its width and its stack count together.
"""

import errno
import math
import os
import secrets
import shutil
from pathlib import Path

import yaml

from . import kit as kits
from .decode import BITS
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
ENCODER_BITS = BITS
XOR_PARTS = ("input", "mux", "output")
SEQUENCER_CELL = "sequencer"
NAND_CELL = "nand2"
DELAY_CELLS = ("delay_lat", "delay_eval", "delay_pg", "delay_pb")
SEQUENCER_CELLS = (NAND_CELL, *DELAY_CELLS, SEQUENCER_CELL)
DELAY_PAIRS = ("input", "detector", "output")
SEQUENCER_TARGETS = ("t_eval_ns", "gap_ns", "pg_ns", "pb_ns", "vdd_v", "temp_c")
DELAY_FIGURES = ("delay_ns", "ramp_ns", "cap_ff", "parasitic_ff", "trip_v", "ramp_ua")
FLASH_BITS = (2, 6)
# Temperatures of the predictions, each at every supply of the kit
PREDICTION_TEMPS_C = (-40, 27, 85)
# A written LSB may differ from (HI - LO) / 2^bits by the 6 decimals that dump keeps.
LSB_TOLERANCE_V = 1e-6


def _need(mapping, key, where, kind):
    if not isinstance(mapping, dict) or key not in mapping:
        raise InputError(f"{where}: missing field {key!r}")
    value = mapping[key]
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise InputError(f"{where}.{key}: {value!r} is not a number")
        if not math.isfinite(value):
            raise InputError(f"{where}.{key}: {value!r} is not a finite number")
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


def _device(data, where, kind, kit):
    w_um = _need(data, "w_um", where, float)
    l_um = _need(data, "l_um", where, float)
    kit.check_size(kind, w_um, l_um, where)
    return {"w_um": w_um, "l_um": l_um}


def _pair(data, where, kit):
    """An nMOS and a pMOS, each of one width and length."""
    return {kind: _device(_need(data, kind, where, dict), f"{where}.{kind}", kind, kit) for kind in ("n", "p")}


def _latch(data, where, kit):
    """The slices' static latch: four parts, each an nMOS and a pMOS of one width and length."""
    return {part: _pair(_need(data, part, where, dict), f"{where}.{part}", kit) for part in LATCH_PARTS}


def _encoder(data, where, kit):
    """The encoder's inverter and xor2 (input inverters, transmission-gate mux, output inverter)."""
    xor2 = _need(data, XOR_CELL, where, dict)
    return {INVERTER_CELL: _pair(_need(data, INVERTER_CELL, where, dict), f"{where}.{INVERTER_CELL}", kit),
            XOR_CELL: {part: _pair(_need(xor2, part, f"{where}.{XOR_CELL}", dict), f"{where}.{XOR_CELL}.{part}", kit)
                       for part in XOR_PARTS}}


def _mim_side(data, where, kit):
    if kit.mim is None:
        raise InputError(f"{where}: kit {kit.name} has no MIM capacitor")
    low, high = kit.mim.side_um
    out = {}
    for key in ("w_um", "l_um"):
        value = _need(data, key, where, float)
        if not low - 1e-9 <= value <= high + 1e-9:
            raise InputError(f"{where}.{key}: {value:g} um is outside {kit.mim.name}'s range {low:g} to {high:g} um")
        if abs(value / kit.grid_um - round(value / kit.grid_um)) > 1e-6:
            raise InputError(f"{where}.{key}: {value:g} um is not a multiple of the {kit.grid_um:g} um grid")
        out[key] = value
    return out


def _delay(data, where, kit):
    """One delay cell: its ramp stack of pMOS units, its MIM and the figures it was sized with."""
    stack = _need(data, "stack", where, int)
    if not 1 <= stack <= MAX_STACK:
        raise InputError(f"{where}.stack: {stack} is outside 1 to {MAX_STACK}")
    out = {"stack": stack, **_device(data, where, "p", kit), "cap": _mim_side(_need(data, "cap", where, dict), f"{where}.cap", kit)}
    for key in DELAY_FIGURES:
        if key in data:
            out[key] = _need(data, key, where, float)
    return out


def _sequencer(data, where, kit):
    """The sequencer: its request, the nand2, the parts that the four delay cells share, and each delay cell."""
    target = _need(data, "target", where, dict)
    out = {"target": {key: _need(target, key, f"{where}.target", float) for key in SEQUENCER_TARGETS}}
    out["target"]["corner"] = _need(target, "corner", f"{where}.target", str)
    kit.check_supply(out["target"]["vdd_v"], f"{where}.target.vdd_v:")
    kit.check_temp(out["target"]["temp_c"], f"{where}.target.temp_c:")
    if out["target"]["corner"] not in kit.sections:
        raise InputError(f"{where}.target.corner: {out['target']['corner']!r} is not a corner of {kit.name} "
                         f"({', '.join(kit.sections)})")
    out[NAND_CELL] = _pair(_need(data, NAND_CELL, where, dict), f"{where}.{NAND_CELL}", kit)
    shared = _need(data, "delay", where, dict)
    out["delay"] = {part: _pair(_need(shared, part, f"{where}.delay", dict), f"{where}.delay.{part}", kit)
                    for part in DELAY_PAIRS}
    out["delay"]["header"] = _device(_need(shared, "header", f"{where}.delay", dict), f"{where}.delay.header", "p", kit)
    out["delay"]["reset"] = _device(_need(shared, "reset", f"{where}.delay", dict), f"{where}.delay.reset", "n", kit)
    delays = _need(data, "delays", where, dict)
    if sorted(delays) != sorted(DELAY_CELLS):
        raise InputError(f"{where}.delays: {', '.join(map(str, delays)) or 'none'}, and the sequencer has "
                         f"{', '.join(DELAY_CELLS)}")
    out["delays"] = {name: _delay(delays[name], f"{where}.delays.{name}", kit) for name in DELAY_CELLS}
    if "predicted" in data:
        predicted = _need(data, "predicted", where, dict)
        out["predicted"] = {key: _need(predicted, key, f"{where}.predicted", float) for key in ("t_eval_ns", "clk_to_pb_ns")}
    return out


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
        out["cells"][name] = _cell(cell, kind, where, kit)

    _check_names(out["cells"], "encoder" in data, "sequencer" in data, source)
    _check_taps(out["cells"], source)
    if any(cell["kind"] == "slice" for cell in out["cells"].values()):
        out["latch"] = _latch(_need(data, "latch", source, dict), f"{source}: latch", kit)
    if "encoder" in data:
        if "latch" not in out:
            raise InputError(f"{source}: the encoder's register needs the slices' latch (the top-level mapping latch)")
        out["encoder"] = _encoder(_need(data, "encoder", source, dict), f"{source}: encoder", kit)
    if "sequencer" in data:
        if "flash" not in data:
            raise InputError(f"{source}: the sequencer's decide bench needs the flash block (its LSB and end taps)")
        if "encoder" not in out:
            raise InputError(f"{source}: the sequencer's logic uses the encoder's inverter (the top-level mapping encoder)")
        out["sequencer"] = _sequencer(_need(data, "sequencer", source, dict), f"{source}: sequencer", kit)
    if "flash" in data:
        out["flash"] = _flash(_need(data, "flash", source, dict), f"{source}: flash", kit)
        _check_flash_cells(out, source, kit)
        if "encoder" in out and out["flash"]["bits"] != ENCODER_BITS:
            raise InputError(f"{source}: the encoder is drawn for {ENCODER_BITS} bits, and flash.bits is "
                             f"{out['flash']['bits']}")

    tabs = data.get("tables", [])
    if not isinstance(tabs, list) or not all(isinstance(t, dict) for t in tabs):
        raise InputError(f"{source}: tables is not a list of mappings")
    out["tables"] = tabs
    return out


def _cell(cell, kind, where, kit):
    """One comparator or slice in canonical form."""
    target = _need(cell, "target", where, dict)
    tgt = {key: _need(target, key, f"{where}.target", float) for key in ("vm_v", "ids_ua", "vdd_v", "temp_c")}
    tgt["corner"] = _need(target, "corner", f"{where}.target", str)
    kit.check_supply(tgt["vdd_v"], f"{where}.target.vdd_v:")
    kit.check_temp(tgt["temp_c"], f"{where}.target.temp_c:")
    if not 0 < tgt["vm_v"] < tgt["vdd_v"]:
        raise InputError(f"{where}.target.vm_v: {tgt['vm_v']:g} V is outside the supply 0 to {tgt['vdd_v']:g} V")
    if not tgt["ids_ua"] > 0:
        raise InputError(f"{where}.target.ids_ua: {tgt['ids_ua']:g} uA, and the current must be above 0")
    if tgt["corner"] not in kit.sections:
        raise InputError(f"{where}.target.corner: {tgt['corner']!r} is not a corner of {kit.name} ({', '.join(kit.sections)})")

    quantizer = _inverter(_need(cell, "quantizer", where, dict), f"{where}.quantizer", kit)
    sharpener = cell.get("sharpener", "same")
    if sharpener != "same":
        sharpener = _inverter(sharpener, f"{where}.sharpener", kit)
    out = {"kind": kind, "tap": _need(cell, "tap", where, int), "target": tgt, "quantizer": quantizer, "sharpener": sharpener}
    if "solved" in cell:
        out["solved"] = _solved(_need(cell, "solved", where, dict), f"{where}.solved")
    if "predictions" in cell:
        out["predictions"] = _predictions(cell["predictions"], f"{where}.predictions", kit)
    return out


def _solved(data, where):
    """The solver's figures at the sizes. The window and the output range are None where an output device
    is not saturated at the trip."""
    out = {key: _need(data, key, where, float) for key in ("vm_v", "ids_ua", "a0")}
    for key in ("window_v", "output_range_v"):
        pair = data.get(key)
        if pair is not None:
            if not isinstance(pair, list) or len(pair) != 2:
                raise InputError(f"{where}.{key}: {pair!r} is not two numbers or null")
            pair = [_need({key: value}, key, where, float) for value in pair]
        out[key] = pair
    return out


def _generated_names(cells, encoder, sequencer=False):
    """{name: what owns it} of the cells that render and layout make on their own."""
    names = {}
    for name, cell in cells.items():
        names[f"{name}_inv"] = f"the quantization inverter of {name}"
        if cell["sharpener"] != "same":
            names[f"{name}_shp"] = f"the sharpener of {name}"
    slices = [name for name, cell in cells.items() if cell["kind"] == "slice"]
    if slices:
        names[LATCH_CELL] = "the slices' latch"
    if len(slices) >= 2:
        names[PAIR_CELL] = "the pair of slices"
        names[f"array{len(slices)}"] = "the array of slices"
    if encoder:
        names |= dict.fromkeys(ENCODER_CELLS, "the encoder")
    if sequencer:
        names |= dict.fromkeys(SEQUENCER_CELLS, "the sequencer")
    return names


def _check_names(cells, encoder, sequencer, source):
    generated = _generated_names(cells, encoder, sequencer)
    for name in cells:
        if name in generated:
            raise InputError(f"{source}: the cell name {name!r} belongs to {generated[name]}")


def _check_taps(cells, source):
    seen = {}
    for name, cell in cells.items():
        if cell["kind"] != "slice":
            continue
        if cell["tap"] in seen:
            raise InputError(f"{source}: cells.{seen[cell['tap']]} and cells.{name} share tap {cell['tap']}")
        seen[cell["tap"]] = name


def _flash(data, where, kit):
    """The request of a flash design: bits, full scale, LSB, current a tap and unit length."""
    bits = _need(data, "bits", where, int)
    if not FLASH_BITS[0] <= bits <= FLASH_BITS[1]:
        raise InputError(f"{where}.bits: {bits} is outside {FLASH_BITS[0]} to {FLASH_BITS[1]}")
    ends = _need(data, "fs_v", where, list)
    if len(ends) != 2:
        raise InputError(f"{where}.fs_v: {ends!r} is not two voltages LO, HI")
    low, high = (_need({"fs_v": value}, "fs_v", where, float) for value in ends)
    if not 0 < low < high < kit.supply_v:
        raise InputError(f"{where}.fs_v: {low:g} to {high:g} V is not an increasing pair within the supply "
                         f"0 to {kit.supply_v:g} V")
    lsb = _need(data, "lsb_v", where, float)
    expected = (high - low) / 2 ** bits
    if not abs(lsb - expected) <= LSB_TOLERANCE_V:
        raise InputError(f"{where}.lsb_v: {lsb:g} V is not (HI - LO) / 2^bits = {expected:g} V")
    ids = _need(data, "ids_ua", where, float)
    if not ids > 0:
        raise InputError(f"{where}.ids_ua: {ids:g} uA, and the current must be above 0")
    l_um = _need(data, "l_um", where, float)
    for kind in ("n", "p"):
        kit.check_size(kind, kit.device(kind).w_um[0], l_um, f"{where}.l_um")
    return {"bits": bits, "fs_v": [low, high], "lsb_v": lsb, "ids_ua": ids, "l_um": l_um}


def _check_flash_cells(out, source, kit):
    """A flash design holds one slice a tap, 1 to 2^bits - 1, each with all its predictions."""
    bits = out["flash"]["bits"]
    top = 2 ** bits - 1
    slices = {cell["tap"]: name for name, cell in out["cells"].items() if cell["kind"] == "slice"}
    for tap, name in slices.items():
        if not 1 <= tap <= top:
            raise InputError(f"{source}: cells.{name}.tap {tap} is outside 1 to {top}, the taps of flash.bits {bits}")
    missing = [tap for tap in range(1, top + 1) if tap not in slices]
    if missing:
        raise InputError(f"{source}: flash.bits {bits} needs a slice at each tap 1 to {top}, and tap {missing[0]} has "
                         f"none ({len(slices)} of {top} slices)")

    points = [(vdd, temp) for vdd in kit.supplies_v for temp in PREDICTION_TEMPS_C]
    for tap in sorted(slices):
        where = f"{source}: cells.{slices[tap]}"
        have = [(item["vdd_v"], item["temp_c"]) for item in _need(out["cells"][slices[tap]], "predictions", where, list)]
        for vdd, temp in points:
            found = sum(1 for point in have if abs(point[0] - vdd) < 1e-6 and abs(point[1] - temp) < 1e-6)
            if found != 1:
                raise InputError(f"{where}.predictions: {found} at {vdd:g} V, {temp:g} C, and a flash design needs one at "
                                 f"each of the {len(points)} (VDD, T) points of tt ({len(have)} given)")
        if len(have) != len(points):
            raise InputError(f"{where}.predictions: {len(have)} given, and a flash design needs exactly the "
                             f"{len(points)} (VDD, T) points of tt")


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


_REASONS = {errno.ENOSPC: "the disk is full", errno.EDQUOT: "the disk quota is used up",
            errno.EROFS: "read-only file system", errno.EACCES: "permission denied", errno.EPERM: "permission denied",
            errno.ENOTDIR: "a part of the path is a file, not a folder", errno.EISDIR: "is a folder, not a file"}


def output_error(path, error, doing="write"):
    """The one-line InputError for an OSError met on path."""
    reason = _REASONS.get(error.errno) or error.strerror or str(error)
    return InputError(f"cannot {doing} {path}: {reason[:1].lower()}{reason[1:]}")


def _fresh(folder, prefix, make):
    """make(folder / (prefix + a random suffix)) for a name not yet taken; returns (path, what make returned)."""
    for _ in range(100):
        path = Path(folder) / f"{prefix}{secrets.token_hex(4)}"
        try:
            return path, make(path)
        except FileExistsError:
            continue
    raise FileExistsError(errno.EEXIST, "no free temporary name", str(folder))


def _make_folder(folder, made):
    """mkdir -p folder, adding every folder it makes to made (outermost first)."""
    folder, missing = Path(folder), []
    while not os.path.lexists(folder):
        missing.append(folder)
        folder = folder.parent
    for path in reversed(missing):
        try:
            os.mkdir(path)
        except FileExistsError:
            # Another torsiz in the same tree (make -j) can make it first.
            if path.is_dir():
                continue
            raise
        made.append(path)


def _remove_empty(made):
    for path in reversed(made):
        try:
            path.rmdir()
        except OSError:
            break


def save_atomic(path, write, mode="wb"):
    """Call write(file) on a new file beside path, then rename it to path, so no partial file is left.

    The file is opened with mode 0666 so that the umask applies, as it would to an ordinary open().
    An OSError becomes an InputError of one line naming path."""
    path = Path(path)
    made, temp = [], None
    try:
        _make_folder(path.parent, made)
        temp, handle = _fresh(path.parent, f".{path.name}.",
                              lambda name: os.open(name, os.O_WRONLY | os.O_CREAT | os.O_EXCL | os.O_CLOEXEC, 0o666))
        with os.fdopen(handle, mode) as out:
            write(out)
        os.replace(temp, path)
    except BaseException as error:
        if temp is not None:
            temp.unlink(missing_ok=True)
        _remove_empty(made)
        if isinstance(error, OSError):
            raise output_error(path, error) from None
        raise


def write_atomic(path, text):
    """Write text to path through a temporary name in the same folder, so no partial file is left."""
    save_atomic(path, lambda out: out.write(text), "w")


def write_new(path, text):
    with open(path, "x") as out:
        out.write(text)


def write_folders(outdir, texts):
    """Write {relative path: text} under outdir whole or not at all, and return the paths written.

    The files of each top folder (spice, benches, layout) go into a new hidden folder beside it, and the new
    folders replace the old ones only once every file is written. The rest of outdir is left alone."""
    outdir = Path(outdir)
    groups = {}
    for rel in texts:
        top, _, below = rel.partition("/")
        if not below:
            raise ValueError(f"{rel}: not below a folder")
        groups.setdefault(top, []).append((rel, below))

    made, temps, current = [], {}, outdir
    try:
        _make_folder(outdir, made)
        for top, files in groups.items():
            current = outdir / top
            if os.path.lexists(current) and not current.is_dir():
                raise InputError(f"{current} is a file, not a folder")
            temps[top] = temp = _fresh(outdir, f".{top}.tmp", lambda name: os.mkdir(name, 0o777))[0]
            for rel, below in files:
                current = outdir / rel
                (temp / below).parent.mkdir(parents=True, exist_ok=True)
                write_new(temp / below, texts[rel])
        _swap(outdir, temps)
    except BaseException as error:
        for temp in temps.values():
            shutil.rmtree(temp, ignore_errors=True)
        _remove_empty(made)
        if isinstance(error, OSError):
            raise output_error(current, error) from None
        raise
    return [outdir / rel for rel in texts]


def _swap(outdir, temps):
    # Move each old folder aside before its new one takes the name, so every step can be undone.
    swapped, top = [], None
    try:
        for top, temp in temps.items():
            final, aside = outdir / top, None
            if os.path.lexists(final):
                aside = outdir / f".{top}.old{secrets.token_hex(4)}"
                os.rename(final, aside)
            swapped.append((final, aside, temp))
            os.rename(temp, final)
    except OSError as error:
        for final, aside, temp in reversed(swapped):
            if not os.path.lexists(temp):
                os.rename(final, temp)
            if aside is not None:
                os.rename(aside, final)
        raise output_error(outdir / top, error) from None

    for _, aside, _ in swapped:
        if aside is None:
            continue
        try:
            if aside.is_symlink():
                aside.unlink()
            else:
                shutil.rmtree(aside)
        except OSError as error:
            raise output_error(aside, error, "remove the old folder") from None
