"""Magic Tcl of the comparator array: every slice of a sizes file side by side at the common pitch."""

from ..errors import InputError
from .inverter import _Drawing, _tcl_word, check_cell_name, header_lines, open_cell_lines, save_lines
from .slice import _CHECK, SHARED, _place, _ports, geometry

GENERATOR = "torsiz.layout.array"


def array_cell(row):
    return f"array{len(row)}"


def array_slices(sizes):
    """[(slice name, tap)] of a validated sizes mapping, in tap order from the left: the array's row.

    An empty list for fewer than two slices, which have no pitch to tile. Raises InputError, one line,
    for a tap under 1, two slices of one tap, or a cell that takes the array's name.
    """
    row = sorted(((name, cell["tap"]) for name, cell in sizes["cells"].items() if cell["kind"] == "slice"),
                 key=lambda item: item[1])
    if len(row) < 2:
        return []
    for name, tap in row:
        if tap < 1:
            raise InputError(f"sizes: cells.{name}.tap {tap} must be 1 or more to name the array's Q{tap} and T{tap}")
    for (first, tap), (second, other) in zip(row, row[1:]):
        if tap == other:
            raise InputError(f"sizes: cells.{first} and cells.{second} share tap {tap}; the array needs one slice a tap")
    cell = array_cell(row)
    if cell in sizes["cells"]:
        raise InputError(f"sizes: the cell name {cell!r} belongs to the array of slices")
    return row


def ports(row):
    taps = [tap for _, tap in row]
    return (*SHARED, *(f"Q{k}" for k in taps), *(f"T{k}" for k in taps), "VDD", "VSS")


def instance(tap):
    return f"X{tap:02d}"


def array_tcl(cell: str, row: list, p: dict, magdir: str = "build/mag", gdsdir: str = "build/gds") -> str:
    """Magic Tcl of CELL: the slices of ROW, [(name, tap)], at x = 0, pitch, 2 x pitch ...; reads their .mag.

    The slices' full-width tracks, rails and wells meet at each edge, so the shared nets join by abutment.
    """
    check_cell_name(cell)
    names = [name for name, _ in row]
    for name in names:
        check_cell_name(name)
    if len(row) < 2:
        raise ValueError(f"array {cell} needs two slices or more, not {len(row)}")
    if len(set(names)) != len(names) or len({tap for _, tap in row}) != len(row) or cell in names:
        raise ValueError(f"array {cell} needs distinct slices and taps other than itself: {row}")
    pitch, height = p["pitch"], p["height"]
    order = ports(row)

    what = f"{len(row)} comparator slices at a pitch of {pitch / 1000:.3f} um; {len(row) * pitch / 1000:.3f} x {height / 1000:.3f} um"
    lines = header_lines(GENERATOR, cell, what)
    lines += ["drc off", "units microns", f"addpath {_tcl_word(magdir)}", *_CHECK.splitlines()]
    for name in names:
        lines.append(f"torsiz_check {name} {pitch} {height}")
    lines += open_cell_lines(cell)[2:]

    labels, layers = {}, {}
    for i, (name, tap) in enumerate(row):
        x = i * pitch
        lines += _place(name, instance(tap), x, 0)
        _, facts = geometry(name, p)
        if i == 0:
            for net in (*SHARED, "VDD", "VSS"):
                labels[net], layers[net] = facts["labels"][net], facts["layers"][net]
        for net in ("Q", "T"):
            x1, y1, x2, y2 = facts["labels"][net]
            labels[f"{net}{tap}"] = (x1 + x, y1, x2 + x, y2)
            layers[f"{net}{tap}"] = facts["layers"][net]

    d = _Drawing()
    d.comment("label pads over the slices' tracks and rails")
    for net in order:
        d.paint(layers[net], *labels[net])
    d.comment("ports, in this order: " + " ".join(order))
    _ports(d, order, labels, layers)
    lines += d.lines
    lines += save_lines(cell, magdir, gdsdir)
    return "\n".join(lines) + "\n"
