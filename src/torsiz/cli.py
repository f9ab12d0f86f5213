"""torsiz command line: one function per command, no logic.

Exit 0 on success, 1 when a result misses its target, 2 on bad input with one line naming the
input and what is wrong.
"""

import argparse
import sys

from . import __version__
from .errors import InputError, MeasureError, NgspiceError


def cmd_render(args):
    from . import render
    for path in render.render(args.sizes, args.o):
        print(path)
    return 0


def cmd_layout(args):
    from .layout import from_sizes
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
    corners = _list(args.corners, "--corners", str.strip)
    temps = _list(args.temps, "--temps", float)
    lengths = _list(args.l, "--l", _length_um)
    if not corners or not temps:
        raise InputError("--corners and --temps each need at least one value")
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
    one.add_argument("--temps", default="-40,27,85", help="temperatures in C (default -40,27,85)")
    one.add_argument("--l", default="", help="unit lengths to add to the grid, e.g. 1u,2u")
    one.add_argument("--kit", default="ihp-sg13g2", help="kit (default ihp-sg13g2)")
    one.add_argument("--step", type=float, default=0.05, help="VGS and VDS step in V (default 0.05)")
    one.add_argument("--w", default="", help="widths of the grid, e.g. 0.3u,1u (default 0.3,0.5,1,2,5 um)")
    one.add_argument("--vsb", default="", help="VSB of the grid in V, from 0 (default 0 to 2.1 in 0.3 V steps)")
    one.add_argument("--workers", type=int, default=None, help="parallel ngspice runs (default: one per core)")
    one.add_argument("-o", metavar="DIR", default="tables", help="output folder (default: tables)")
    one.set_defaults(run=cmd_char)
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


def main(argv=None):
    args = parser().parse_args(argv)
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
