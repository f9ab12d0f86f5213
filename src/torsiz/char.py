"""torsiz char: DC tables of the thick-oxide devices, one file per (corner, temperature).

Each ngspice run sweeps every (L, W) of the grid of one device at one corner and temperature, and a
table whose header already matches the request is kept. A new tt 27 C table must match three points
measured on this machine within 5 %, or it is not written.
"""

import math
from pathlib import Path

import numpy as np

from . import jobs, kit as kits, ngspice, tables
from .errors import InputError, NgspiceError

W_UM = (0.3, 0.5, 1.0, 2.0, 5.0)
L_DEFAULT_UM = {"n": (0.45, 1.0, 2.0, 4.0, 10.0), "p": (0.4, 1.0, 2.0, 4.0, 10.0)}
STEP_V = 0.05
V_MAX = 3.6
# A finer step makes tables of several gigabytes.
STEP_MIN_V = 0.01
# To 2.7 V: the pMOS of a stack tripping at 1.1 V under a 3.6 V supply sees up to 2.5 V.
VSB_V = (0.0, 0.3, 0.6, 0.9, 1.2, 1.5, 1.8, 2.1, 2.4, 2.7)

# Points measured on this machine ("torsiz: architecture", section 4): (kind, W, L, VGS, VDS, ID in A).
CHECKS = (
    ("n", 0.3, 10.0, 2.0375, 2.0375, 3.1e-6),
    ("n", 0.3, 1.0, 1.6, 1.6, 17e-6),
    ("p", 0.3, 10.0, 2.14, 2.14, 1.0e-6),
)
CHECK_TOLERANCE = 0.05


def sweep_v(step=STEP_V):
    if not math.isfinite(step) or not STEP_MIN_V <= step <= V_MAX:
        raise InputError(f"--step {step:g}: outside {STEP_MIN_V:g} to {V_MAX:g} V")
    count = V_MAX / step
    if abs(count - round(count)) > 1e-6:
        raise InputError(f"--step {step:g}: not a step that divides 0 to {V_MAX:g} V")
    return [round(i * step, 6) for i in range(int(round(count)) + 1)]


def grid(kit, lengths_um=(), step=STEP_V, w_um=W_UM, vsb_v=VSB_V):
    """The grid of a request: the unit lengths asked for plus the default set, per device kind."""
    low, high = kit.device("n").w_um
    w_um = sorted({round(float(w), 4) for w in w_um})
    if len(w_um) < 2 or w_um[0] < low - 1e-9 or w_um[-1] > high + 1e-9:
        raise InputError(f"--w {','.join(map(str, w_um))}: needs two or more widths within {low:g} to {high:g} um")
    vsb_v = sorted({round(float(v), 4) for v in vsb_v})
    if len(vsb_v) < 2 or vsb_v[0] != 0 or vsb_v[-1] > V_MAX:
        raise InputError(f"--vsb {','.join(map(str, vsb_v))}: needs 0 and one or more values up to {V_MAX:g} V")
    out = {"w_um": w_um, "vsb_v": vsb_v, "vgs_v": sweep_v(step), "vds_v": sweep_v(step)}
    for kind in tables.KINDS:
        low, high = kit.device(kind).l_um
        for length in lengths_um:
            if not low - 1e-9 <= length <= high + 1e-9:
                raise InputError(f"--l {length:g}u: outside {kit.device(kind).name}'s range {low:g} to {high:g} um")
        out[f"{kind}_l_um"] = sorted({round(float(v), 4) for v in (*L_DEFAULT_UM[kind], *lengths_um)})
    return out


def devices(kit, kind, grid_):
    return [(i, l_um, w_um) for i, (l_um, w_um) in enumerate((l, w) for l in grid_[f"{kind}_l_um"] for w in grid_["w_um"])]


def deck(kit, kind, corner, temp_c, grid_):
    """The ngspice deck of one run. pMOS voltages are applied negative, so the grid holds magnitudes."""
    dev = kit.device(kind)
    sign = 1 if kind == "n" else -1
    lines = [f"* torsiz char: {dev.name}, {kit.section(corner)}, {temp_c:g} C",
             f".lib {kit.model_lib} {kit.section(corner)}", f".temp {temp_c:g}",
             "Vg g 0 0", "Vd d 0 0", "Vb b 0 0"]
    probes = []
    for i, l_um, w_um in devices(kit, kind, grid_):
        lines += [f"Vm{i} d d{i} 0", f"Xm{i} d{i} g 0 b {dev.name} w={w_um:g}u l={l_um:g}u ng=1"]
        probes += [f"i(vm{i})", *(f"@n.xm{i}.n{dev.name}[{figure}]" for figure in tables.FIGURES[1:])]
    stop, step = sign * V_MAX, sign * (grid_["vgs_v"][1] - grid_["vgs_v"][0])
    lines += [".control", "set filetype=binary", "save " + " ".join(probes)]
    for k, vsb in enumerate(grid_["vsb_v"]):
        # nMOS: bulk below the source (-VSB); pMOS: n-well above the source (+VBS).
        lines += [f"alter Vb dc={-sign * vsb:g}",
                  f"dc Vd 0 {stop:g} {step:g} Vg 0 {stop:g} {step:g}",
                  f"write vsb{k}.raw " + " ".join(probes)]
    lines += ["echo char_done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_raw(path):
    """{name: array} from an ngspice binary raw file with real data."""
    blob = Path(path).read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise NgspiceError(f"ngspice: {path} is not a binary raw file")
    head = blob[:marker].decode(errors="replace").splitlines()
    fields = {line.split(":", 1)[0].strip(): line.split(":", 1)[1].strip() for line in head if ":" in line}
    if "complex" in fields.get("Flags", ""):
        raise NgspiceError(f"ngspice: {path} holds complex data")
    try:
        nvars, npoints = int(fields["No. Variables"]), int(fields["No. Points"])
        start = head.index("Variables:") + 1
        names = [head[start + i].split()[1].lower() for i in range(nvars)]
        # ngspice names a device's voltage-like parameter v(@n.x[vdss]) in the file
        names = [name[2:-1] if name.startswith("v(@") and name.endswith(")") else name for name in names]
    except (KeyError, ValueError, IndexError):
        raise NgspiceError(f"ngspice: {path} has a garbled header") from None
    offset = marker + len(b"Binary:\n")
    if len(blob) - offset != 8 * nvars * npoints:
        raise NgspiceError(f"ngspice: {path} is truncated: {len(blob) - offset} bytes of data, {8 * nvars * npoints} expected")
    data = np.frombuffer(blob, dtype="<f8", count=nvars * npoints, offset=offset).reshape(npoints, nvars)
    return {name: data[:, i] for i, name in enumerate(names)}


def run_one(kit_name, kind, corner, temp_c, grid_, folder):
    """One ngspice run -> {"id", "gm", "gds", "vdss"} arrays of shape (L, W, VSB, VGS, VDS). A pure function of its arguments."""
    kit = kits.load(kit_name)
    folder = Path(folder)
    ngspice.run(deck(kit, kind, corner, temp_c, grid_), folder, kit, figures=["char_done"], timeout_s=1800)
    dev, sign = kit.device(kind), (1 if kind == "n" else -1)
    nl, nw, nb = len(grid_[f"{kind}_l_um"]), len(grid_["w_um"]), len(grid_["vsb_v"])
    ng, nd = len(grid_["vgs_v"]), len(grid_["vds_v"])
    out = {figure: np.zeros((nl, nw, nb, ng, nd), dtype=np.float32) for figure in tables.FIGURES}
    for k in range(nb):
        raw = folder / f"vsb{k}.raw"
        if not raw.is_file():
            raise NgspiceError(f"ngspice: {raw} was not written")
        vectors = read_raw(raw)
        raw.unlink()
        for i, _, _ in devices(kit, kind, grid_):
            li, wi = divmod(i, nw)
            names = [("id", f"i(vm{i})")] + [(figure, f"@n.xm{i}.n{dev.name}[{figure}]") for figure in tables.FIGURES[1:]]
            for figure, name in names:
                if name not in vectors:
                    raise NgspiceError(f"ngspice: {raw} has no vector {name}")
                values = vectors[name] * (sign if figure == "id" else 1)
                if values.size != ng * nd:
                    raise NgspiceError(f"ngspice: {raw}: {name} has {values.size} points, the grid {ng * nd}")
                out[figure][li, wi, k] = values.reshape(ng, nd)   # Vd is the inner sweep
    return out


def check_points(table):
    """[(description, table value, reference)] of the measured points that the table misses by more than 5 %."""
    misses = []
    for kind, w_um, l_um, vgs, vds, ref in CHECKS:
        got = table.point(kind, l_um, w_um, vgs, vds, 0.0)["id"]
        if abs(got / ref - 1) > CHECK_TOLERANCE:
            misses.append((f"{kind}MOS W {w_um:g}/L {l_um:g} at {vgs:g} V", got, ref))
    return misses


def characterise(kit_name, corners, temps_c, lengths_um, outdir, workers=None, executor=None, **grid_args):
    """Make every missing or stale table. Returns (paths, misses): misses of the measured points.

    grid_args (step, w_um, vsb_v) change the grid from the default, for small tables."""
    kit = kits.load(kit_name)
    for corner in corners:
        kit.section(corner)
    for temp in temps_c:
        kit.check_temp(temp, "--temps")
        tables.check_whole(temp, "--temps")
    grid_ = grid(kit, lengths_um, **grid_args)
    shas = tables.models_sha256(kit)
    outdir = Path(outdir)
    wanted, todo = [], []
    for corner in corners:
        for temp in temps_c:
            path = outdir / tables.file_name(corner, temp)
            request = tables.header_for(kit, corner, temp, grid_, shas)
            wanted.append(path)
            try:
                tables.compare(tables.read_header(path), request, path)
            except InputError:
                todo.append((corner, temp, path, request))
    job_args, labels = [], []
    for corner, temp, path, _ in todo:
        for kind in tables.KINDS:
            folder = outdir / "runs" / f"{kind}_{path.stem}"
            job_args.append((kit.name, kind, corner, temp, grid_, str(folder)))
            labels.append(f"{kit.device(kind).name} {corner} {temp:g} C")
    results = jobs.run_all(run_one, job_args, labels, workers=workers, executor=executor, tag="torsiz char")
    misses = []
    for t, (corner, temp, path, request) in enumerate(todo):
        arrays = {f"{kind}_{figure}": results[2 * t + k][figure]
                  for k, kind in enumerate(tables.KINDS) for figure in tables.FIGURES}
        if corner == "tt" and abs(temp - 27) < 1e-9:
            table = tables.Table(path, request, arrays)
            found = check_points(table)
            if found:
                misses += found
                continue
        tables.save(path, request, arrays)
    return wanted, misses
