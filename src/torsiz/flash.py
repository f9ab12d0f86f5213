"""`torsiz flash`: one clocked inverter sized per reference tap of a flash quantizer, and their sizes file."""

import copy
import math

from . import __version__, inverter_cmd, kit as kits, sequencer, sizes as sz, solve
from .errors import InputError
from .latch import LATCH

BITS = sz.FLASH_BITS
CORNER = "tt"
TEMP_C = 27.0
# Greatest distance of a solved trip from its tap, in LSB
TAP_LIMIT_LSB = 0.1

# Encoder cells, every device at the kit's least width and length, so that each edge switches the least charge.
# The register's clock inverter is the encoder's inverter, and its two latches are the slices' latch.
ENCODER = {
    "inverter": {"n": {"w_um": 0.3, "l_um": 0.45}, "p": {"w_um": 0.3, "l_um": 0.4}},
    "xor2": {
        "input": {"n": {"w_um": 0.3, "l_um": 0.45}, "p": {"w_um": 0.3, "l_um": 0.4}},
        "mux": {"n": {"w_um": 0.3, "l_um": 0.45}, "p": {"w_um": 0.3, "l_um": 0.4}},
        "output": {"n": {"w_um": 0.3, "l_um": 0.45}, "p": {"w_um": 0.3, "l_um": 0.4}},
    },
}


def parse_fs(text):
    """(low, high) in V from LO:HI."""
    parts = text.split(":")
    try:
        if len(parts) != 2:
            raise ValueError
        return float(parts[0]), float(parts[1])
    except ValueError:
        raise InputError(f"--fs {text!r}: not two voltages LO:HI such as 1.1:2.1") from None


def check(bits, low, high, ids, vdd):
    if not BITS[0] <= bits <= BITS[1]:
        raise InputError(f"--bits {bits}: outside {BITS[0]} to {BITS[1]}")
    for end in (low, high):
        if not 0 < end < vdd:
            raise InputError(f"--fs {low:g}:{high:g}: {end:g} V is outside the supply 0 to {vdd:g} V")
    if not low < high:
        raise InputError(f"--fs {low:g}:{high:g}: the low end must be below the high end")
    if not ids > 0:
        raise InputError(f"--ids {ids:g} A: the current must be above 0")


def taps(bits, low, high):
    """The LSB and [(k, V)] of the taps k = 1 .. 2^bits - 1."""
    lsb = (high - low) / 2 ** bits
    return lsb, [(k, low + k * lsb) for k in range(1, 2 ** bits)]


def cell_name(k):
    return f"slice{k:02d}"


def run(kit_name, folder, bits, low, high, ids, l_um, t_eval_ns=sequencer.T_EVAL_NS):
    """The sizes mapping of every slice, solved at tt, the kit's supply and 27 C."""
    kit = kits.load(kit_name)
    vdd = kit.supply_v
    check(bits, low, high, ids, vdd)
    tabs, used = inverter_cmd.load_tables(kit, folder, CORNER, TEMP_C, l_um)
    lsb, points = taps(bits, low, high)

    cells = {}
    for k, vm in points:
        try:
            result = solve.design_inverter(tabs, kit, vm, ids, l_um, vdd, TEMP_C)
        except InputError as error:
            raise InputError(f"tap {k} at {vm:.4f} V: {error}") from None
        cells[cell_name(k)] = {
            "kind": "slice",
            "tap": k,
            "target": {"vm_v": vm, "ids_ua": ids * 1e6, "corner": CORNER, "vdd_v": vdd, "temp_c": TEMP_C},
            "quantizer": solve.quantizer_sizes(result),
            "sharpener": "same",
            "solved": {"vm_v": result["vm_v"], "ids_ua": result["ids_ua"], "a0": result["a0"],
                       "window_v": result["window_v"], "output_range_v": result["output_range_v"]},
            "predictions": result["predictions"],
        }

    # The encoder that torsiz draws takes 15 thermometer bits, and the sequencer clocks it.
    encoder = {}
    if bits == sz.ENCODER_BITS:
        try:
            timing = sequencer.run(kit, tabs["size"], vdd, t_eval_ns)
        except InputError as error:
            raise InputError(f"sequencer: {error}") from None
        encoder = {"encoder": copy.deepcopy(ENCODER), "sequencer": timing}
    return {
        "format": sz.FORMAT,
        "kit": kit_name,
        "generator": f"torsiz {__version__}",
        "flash": {"bits": bits, "fs_v": [low, high], "lsb_v": lsb, "ids_ua": ids * 1e6, "l_um": l_um},
        "tables": used,
        "latch": copy.deepcopy(LATCH),
        **encoder,
        "cells": cells,
    }


def missed_tap(data):
    """One line naming the tap whose solved trip lies furthest from it, when that is more than TAP_LIMIT_LSB,
    or None when every tap is met. A missing or garbled figure counts as a miss."""
    lsb = data.get("flash", {}).get("lsb_v")
    if isinstance(lsb, bool) or not isinstance(lsb, (int, float)) or not lsb > 0:
        return f"flash.lsb_v {lsb!r}: no LSB to hold the taps against"
    cells = sorted(data.get("cells", {}).values(), key=lambda cell: cell["tap"])
    if not cells:
        return "no slices to hold against their taps"

    errors = []
    for cell in cells:
        trip = cell.get("solved", {}).get("vm_v")
        if isinstance(trip, bool) or not isinstance(trip, (int, float)) or not math.isfinite(trip):
            return f"tap {cell['tap']} at {cell['target']['vm_v']:.4f} V: no solved trip"
        errors.append(abs(trip - cell["target"]["vm_v"]) / lsb)
    error = max(errors)
    worst = cells[errors.index(error)]
    flat = [(low, high) for low, high in zip(cells, cells[1:]) if not high["solved"]["vm_v"] > low["solved"]["vm_v"]]
    if error <= TAP_LIMIT_LSB and not flat:
        return None

    if error > TAP_LIMIT_LSB:
        target = worst["target"]
        line = (f"tap {worst['tap']} at {target['vm_v']:.4f} V: the solved trip at {CORNER} {target['vdd_v']:g} V "
                f"{target['temp_c']:g} C is {worst['solved']['vm_v']:.4f} V, {error:.3g} LSB from the tap "
                f"(limit {TAP_LIMIT_LSB:g} LSB)")
        if flat:
            line += f", and the trip of tap {flat[0][1]['tap']} does not rise above that of tap {flat[0][0]['tap']}"
        return line
    low, high = flat[0]
    return (f"tap {high['tap']} at {high['target']['vm_v']:.4f} V: the solved trip {high['solved']['vm_v']:.4f} V "
            f"does not rise above that of tap {low['tap']} ({low['solved']['vm_v']:.4f} V)")


def write(path, data, command):
    """Validate the mapping, then write it through a temporary name."""
    text = sz.dump(data, f"Sizes of the {len(data['cells'])} slices of a {data['flash']['bits']}-bit flash quantizer. "
                         f"Generated by {command} (torsiz {__version__}); do not edit.\n"
                         "predictions: the solver's trips at the 9 (VDD, T) points of tt, computed at these sizes "
                         "before the output stage.")
    sz.validate(data, str(path))
    sz.write_atomic(path, text)


def report(data):
    flash = data["flash"]
    low, high = flash["fs_v"]
    lines = [f"flash quantizer, {flash['bits']} bits, {low:g} to {high:g} V (LSB {flash['lsb_v'] * 1e3:.4g} mV), "
             f"{flash['ids_ua']:.3g} uA a tap, unit L {flash['l_um']:g} um, sized at {CORNER}, 27 C",
             " tap  target V  trip V     uA   Wn um x n    Wp um x n      A0  window mV"]
    for cell in data["cells"].values():
        q, solved = cell["quantizer"], cell["solved"]
        window = solved["window_v"]
        width = f"{(window[1] - window[0]) * 1e3:9.1f}" if window else "     none"
        lines.append(f"{cell['tap']:4d}  {cell['target']['vm_v']:8.4f}  {solved['vm_v']:6.4f}  {solved['ids_ua']:5.3f}"
                     f"  {q['n']['w_um']:6.3f} x {q['n']['stack']:2d}  {q['p']['w_um']:6.3f} x {q['p']['stack']:2d}"
                     f"  {solved['a0']:6.1f}  {width}")
    if "sequencer" in data:
        timing = data["sequencer"]
        lines.append(f"sequencer, EVAL {timing['target']['t_eval_ns']:g} ns asked, {timing['predicted']['t_eval_ns']:.1f} ns "
                     f"predicted; CLK to PB {timing['predicted']['clk_to_pb_ns']:.1f} ns")
        lines.append(" delay       ramp  MIM um   MIM fF  trip V     uA  delay ns")
        for name, delay in timing["delays"].items():
            lines.append(f" {name:10s}  {delay['stack']:4d}  {delay['cap']['w_um']:6.2f}  {delay['cap_ff']:7.1f}  "
                         f"{delay['trip_v']:6.4f}  {delay['ramp_ua']:5.3f}  {delay['delay_ns']:8.1f}")
    return "\n".join(lines)
