"""torsiz command line: one function per command, no logic.

Exit 0 on success, 1 when a result misses its target, 2 on bad input with one line naming the
input and what is wrong.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from . import __version__
from .errors import InputError, MeasureError, NgspiceError


_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def _scaled(word):
    """A number with an optional SI prefix (2u, 600n), or nan."""
    try:
        return float(word[:-1]) * _SCALE[word[-1]] if word and word[-1] in _SCALE else float(word)
    except ValueError:
        return math.nan


def _amps(text, what):
    text = text.strip().lower().rstrip("a")
    amps = _scaled(text)
    if not math.isfinite(amps):
        raise InputError(f"{what} {text!r}: not a current such as 2u")
    return amps


def _current(text, what):
    amps = _amps(text, what)
    if not amps > 0:
        raise InputError(f"{what} {text.strip()}: the current must be above 0")
    return amps


def _seconds(text, what):
    word = text.strip().lower()
    value = _scaled(word[:-1] if word.endswith("s") and len(word) > 1 else word)
    if not math.isfinite(value) or not value > 0:
        raise InputError(f"{what} {text.strip()!r}: not a time above 0 such as 600n")
    return value


def _check_output(path, folder):
    """Refuse -o before any work when it names a file where a folder is wanted or the reverse, lies below
    a file, or lies in a read-only folder."""
    path = Path(path)
    if folder and os.path.lexists(path) and not path.is_dir():
        raise InputError(f"-o {path}: is a file, not a folder")
    if not folder and path.is_dir():
        raise InputError(f"-o {path}: is a folder, not a file")

    nearest = path if folder else path.parent
    while not os.path.lexists(nearest):
        nearest = nearest.parent
    if not nearest.is_dir():
        raise InputError(f"-o {path}: {nearest} is a file, not a folder")
    if not os.access(nearest, os.W_OK | os.X_OK):
        raise InputError(f"-o {path}: read-only folder" if nearest == path else f"-o {path}: {nearest} is a read-only folder")


def cmd_inverter(args):
    import json
    from . import inverter_cmd
    if args.o:
        _check_output(args.o, folder=False)
    ids = _current(args.ids, "--ids")
    l_um = _list(args.l, "--l", _length_um)
    if len(l_um) != 1:
        raise InputError(f"--l {args.l!r}: one unit length")
    if args.o and not args.cell:
        raise InputError("-o needs --cell, the name of the comparator cell")
    if args.stack is not None and not 1 <= args.stack <= 20:
        raise InputError(f"--stack {args.stack}: outside 1 to 20")
    result, used = inverter_cmd.run(args.kit, args.tables, args.vm, ids, l_um[0], args.vdd, args.corner, args.temp, args.stack)
    if args.o:
        # Checked after the run, so that a bad supply or temperature is named first.
        if args.tap < 1:
            raise InputError(f"--tap {args.tap}: the tap the comparator serves must be 1 or more")
        inverter_cmd.write_sizes(args.o, args, result, used)
    print(json.dumps(result, indent=1) if args.json else inverter_cmd.report(result, args.corner))
    return 0


def cmd_flash(args):
    import shlex
    from . import flash
    _check_output(args.o, folder=False)
    ids = _current(args.ids, "--ids")
    l_um = _list(args.l, "--l", _length_um)
    if len(l_um) != 1:
        raise InputError(f"--l {args.l!r}: one unit length")
    low, high = flash.parse_fs(args.fs)
    t_eval = _seconds(args.t_eval, "--t-eval")
    data = flash.run(args.kit, args.tables, args.bits, low, high, ids, l_um[0], round(t_eval * 1e9, 6))
    missed = flash.missed_tap(data)
    if missed:
        print(flash.report(data))
        print(f"torsiz flash: {missed}, so {args.o} is not written", file=sys.stderr)
        return 1
    words = ["--bits", str(args.bits), "--fs", args.fs, "--ids", args.ids, "--l", args.l, "--t-eval", args.t_eval,
             "--kit", args.kit, "--tables", str(args.tables), "-o", str(args.o)]
    flash.write(args.o, data, "torsiz flash " + " ".join(shlex.quote(word) for word in words))
    print(flash.report(data))
    return 0


def cmd_render(args):
    from . import render
    _check_output(args.o, folder=True)
    for path in render.render(args.sizes, args.o):
        print(path)
    return 0


def cmd_layout(args):
    from .layout import from_sizes
    _check_output(args.o, folder=True)
    for path in from_sizes.write(args.sizes, args.o):
        print(path)
    return 0


def _list(text, what, parse):
    try:
        return [parse(item) for item in text.split(",") if item.strip()]
    except ValueError:
        raise InputError(f"{what} {text!r}: not a list of numbers separated by commas") from None


def _length_um(item):
    item = item.strip().lower()
    for suffix in ("um", "u"):
        if item.endswith(suffix):
            item = item[: -len(suffix)]
            break
    return float(item)


def cmd_char(args):
    from . import char
    _check_output(args.o, folder=True)
    corners = _list(args.corners, "--corners", str.strip)
    temps = _list(args.temps, "--temps", float)
    lengths = _list(args.l, "--l", _length_um)
    if not corners or not temps:
        raise InputError("--corners and --temps each need at least one value")
    if args.workers is not None and args.workers < 1:
        raise InputError(f"--workers {args.workers}: must be 1 or more")
    grid_args = {"step": args.step}
    if args.w:
        grid_args["w_um"] = _list(args.w, "--w", _length_um)
    if args.vsb:
        grid_args["vsb_v"] = _list(args.vsb, "--vsb", float)
    paths, misses = char.characterise(args.kit, corners, temps, lengths, args.o, workers=args.workers, **grid_args)
    for what, got, ref in misses:
        print(f"torsiz char: the tt 27 C table gives {got * 1e6:.3f} uA for {what}, measured {ref * 1e6:.3f} uA "
              f"(more than {char.CHECK_TOLERANCE:.0%} apart): table refused", file=sys.stderr)
    for path in paths:
        if path.is_file():
            print(path)
    return 1 if misses else 0


class _Parser(argparse.ArgumentParser):
    """argparse, but a usage error is one line on stderr and exit 2."""

    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def parser():
    top = _Parser(prog="torsiz", description="Sizes threshold-inverter quantizers on IHP SG13G2 thick-oxide CMOS.")
    top.add_argument("--version", action="version", version=f"torsiz {__version__}")
    sub = top.add_subparsers(dest="command", required=True, parser_class=_Parser)
    one = sub.add_parser("char", help="characterise the thick-oxide devices into tables",
                         description="Sweep sg13_hv_nmos and sg13_hv_pmos in ngspice and write one table per corner and temperature.")
    one.add_argument("--corners", required=True, help="processes, e.g. tt,ss,ff,sf,fs")
    one.add_argument("--temps", default="-40,27,85", help="temperatures in whole C (default -40,27,85)")
    one.add_argument("--l", default="", help="unit lengths to add to the grid, e.g. 1u,2u")
    one.add_argument("--kit", default="ihp-sg13g2", help="kit (default ihp-sg13g2)")
    one.add_argument("--step", type=float, default=0.05, help="VGS and VDS step in V (default 0.05)")
    one.add_argument("--w", default="", help="widths of the grid, e.g. 0.3u,1u (default 0.3,0.5,1,2,5 um)")
    one.add_argument("--vsb", default="", help="VSB of the grid in V, from 0 (default 0 to 2.7 in 0.3 V steps)")
    one.add_argument("--workers", type=int, default=None, help="parallel ngspice runs (default: one per core)")
    one.add_argument("-o", metavar="DIR", default="build/tables", help="output folder (default: build/tables)")
    one.set_defaults(run=cmd_char)
    one = sub.add_parser("inverter", help="size one clocked inverter from the tables",
                         description="Solve the widths and stack counts of a clocked inverter whose DC trip is --vm with "
                                     "--ids through it, and predict its trip at the 9 (VDD, T) points of tt. The gain, "
                                     "input window and output range follow equations 5.4, 5.5 and 5.3 of the thesis "
                                     "\"High-Speed Low-Voltage CMOS Flash Analog-to-Digital Converter for Wideband "
                                     "Communication System-on-a-Chip\", section 5.2.")
    one.add_argument("--vm", type=float, required=True, help="trip point in V")
    one.add_argument("--ids", required=True, help="current at the trip, e.g. 2u")
    one.add_argument("--l", required=True, help="unit length of the stacked devices, e.g. 1u")
    one.add_argument("--vdd", type=float, default=3.3, help="supply in V (default 3.3)")
    one.add_argument("--corner", default="tt", help="process to size at (default tt)")
    one.add_argument("--temp", type=float, default=27, help="temperature to size at, in whole C (default 27)")
    one.add_argument("--stack", type=int, default=None, help="devices in series in each stack (default: the least that fits)")
    one.add_argument("--kit", default="ihp-sg13g2", help="kit (default ihp-sg13g2)")
    one.add_argument("--tables", default="build/tables", help="folder of torsiz char's tables (default build/tables)")
    one.add_argument("--json", action="store_true", help="print the report as JSON")
    one.add_argument("--cell", default=None, help="with -o: the comparator cell's name")
    one.add_argument("--tap", type=int, default=0, help="with -o: the tap the comparator serves, 1 or more")
    one.add_argument("-o", metavar="SIZES", default=None, help="also write a sizes file of one comparator (--cell)")
    one.set_defaults(run=cmd_inverter)
    one = sub.add_parser("flash", help="size the comparator slices of a flash quantizer",
                         description="Size one clocked inverter per tap LO + k LSB (LSB = (HI - LO) / 2^bits, "
                                     "k = 1 to 2^bits - 1) so that its DC trip is its tap with --ids through it at tt, "
                                     "the kit's supply and 27 C, and write the slices and their latch to a sizes file. "
                                     "When a solved trip lies more than 0.1 LSB from its tap, or the trips do not rise "
                                     "with k, it exits 1 and writes nothing.")
    one.add_argument("--bits", type=int, required=True, help="resolution, 2 to 6 bits (6 is not signed off)")
    one.add_argument("--fs", required=True, help="full scale LO:HI in V, within the supply, e.g. 1.1:2.1")
    one.add_argument("--ids", required=True, help="current of each inverter at its trip, e.g. 2u")
    one.add_argument("--l", default="1u", help="unit length of the stacked devices (default 1u)")
    one.add_argument("--t-eval", default="600n", help="at 4 bits: the sequencer's evaluate window at tt, the kit's "
                                                      "supply and 27 C (default 600n)")
    one.add_argument("--kit", default="ihp-sg13g2", help="kit (default ihp-sg13g2)")
    one.add_argument("--tables", default="build/tables", help="folder of torsiz char's tables (default build/tables)")
    one.add_argument("-o", metavar="SIZES", required=True, help="the sizes file to write (not written on exit 1 or 2)")
    one.set_defaults(run=cmd_flash)
    one = sub.add_parser("render", help="write cell netlists and bench decks from a sizes file",
                         description="Write DIR/spice/CELL.spice for every cell and DIR/benches/*.sp for every comparator.")
    one.add_argument("sizes", help="the sizes file (sizes.yaml form)")
    one.add_argument("-o", metavar="DIR", default=".", help="output folder (default: .)")
    one.set_defaults(run=cmd_render)
    one = sub.add_parser("layout", help="write Magic Tcl layouts from a sizes file",
                         description="Write DIR/layout/CELL.tcl for every cell; `make` runs them in Magic to build/gds/CELL.gds.")
    one.add_argument("sizes", help="the sizes file (sizes.yaml form)")
    one.add_argument("-o", metavar="DIR", default=".", help="output folder (default: .)")
    one.set_defaults(run=cmd_layout)
    return top


# Long options that take no value
_FLAGS = ("--help", "--version", "--json")
_NEGATIVE = re.compile(r"-(\d|\.\d|inf|nan)", re.IGNORECASE)


def _join_lists(argv):
    """`--temps -40,27,85`, `--ids -2u`: argparse takes a word that starts with '-' for an option, and so says
    only "expected one argument". Join a negative value to its option, so that the command's own check names it."""
    out, argv = [], list(argv)
    while argv:
        word = argv.pop(0)
        if word.startswith("--") and "=" not in word and word not in _FLAGS and argv and _NEGATIVE.match(argv[0]):
            word = f"{word}={argv.pop(0)}"
        out.append(word)
    return out


def main(argv=None):
    args = parser().parse_args(_join_lists(sys.argv[1:] if argv is None else argv))
    try:
        return args.run(args)
    except InputError as error:
        print(f"torsiz {args.command}: {error}", file=sys.stderr)
        return 2
    except (NgspiceError, MeasureError) as error:
        print(f"torsiz {args.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
