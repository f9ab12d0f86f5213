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


def parser():
    top = argparse.ArgumentParser(prog="torsiz", description="Sizes threshold-inverter quantizers on IHP SG13G2 thick-oxide CMOS.")
    top.add_argument("--version", action="version", version=f"torsiz {__version__}")
    sub = top.add_subparsers(dest="command", required=True)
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
