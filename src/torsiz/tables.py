"""Device tables: one file per (corner, temperature) holding both thick-oxide devices.

A table is a NumPy .npz file. For each device kind k ("n", "p") it holds arrays k_id, k_gm, k_gds,
k_vdss (float32, in A, S and V; vdss is the drain saturation voltage of the PSP model) of shape (L, W, VSB, VGS, VDS) over the grid in its header, and a header (JSON):
kit, model library and section, SHA-256 of the model files, corner, temperature, grid and tool version.
Voltages of the pMOS are magnitudes: VSG, VSD and VBS.

    load(path, request) returns a Table, or raises InputError with one line naming the field
    that differs and both values, a missing file, or a garbled one.
    Table.point(kind, l, w, vgs, vds, vsb) interpolates ID, gm, gds and vdss: log-linear in each of
    log W, VSB, VGS and VDS, at an L of the grid; ID and gm as ID / VDS and gm / VDS, which stay
    finite where ID and gm vanish at VDS = 0. A point outside the grid raises InputError.
"""

import hashlib
import json
import re
import zipfile
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from . import __version__
from .errors import InputError

FLOOR = 1e-18        # A or S: the least value kept in log form (a device that is off, or VDS = 0)
KINDS = ("n", "p")
FIGURES = ("id", "gm", "gds", "vdss")
PER_VDS = ("id", "gm")   # interpolated as figure / VDS
HEADER_FIELDS = ("kit", "model_lib", "section", "models_sha256", "corner", "temp_c", "grid", "tool_version")


def model_files(kit):
    """The model library and every file it includes (.include, .lib), recursively, plus the OSDI
    files that the kit's .spiceinit loads: {name: path}."""
    found, todo = {}, [kit.models_dir / kit.model_lib]
    while todo:
        path = todo.pop(0)
        if path.name in found:
            continue
        if not path.is_file():
            raise InputError(f"kit {kit.name}: model file {path} is missing")
        found[path.name] = path
        text = path.read_text(errors="replace")
        # .include FILE, and .lib FILE SECTION; a .lib with one word opens a section of this file.
        names = re.findall(r"(?im)^[ \t]*\.inc(?:lude)?[ \t]+['\"]?([^'\"\s]+)", text)
        names += re.findall(r"(?im)^[ \t]*\.lib[ \t]+['\"]?([^'\"\s]+)['\"]?[ \t]+\S+", text)
        todo += [path.parent / name for name in names]
    for name in re.findall(r"(?m)^\s*osdi\s+'?[^'\s]*/([^/'\s]+\.osdi)", kit.spiceinit.read_text()):
        found[name] = kit.root / "libs.tech" / "ngspice" / "osdi" / name
    return dict(sorted(found.items()))


def models_sha256(kit):
    out = {}
    for name, path in model_files(kit).items():
        if not path.is_file():
            raise InputError(f"kit {kit.name}: model file {path} is missing")
        out[name] = hashlib.sha256(path.read_bytes()).hexdigest()
    return out


def header_for(kit, corner, temp_c, grid, shas=None):
    """The header a table of this request must carry."""
    return {
        "kit": kit.name,
        "model_lib": kit.model_lib,
        "section": kit.section(corner),
        "models_sha256": shas if shas is not None else models_sha256(kit),
        "corner": corner,
        "temp_c": float(temp_c),
        "grid": grid,
        "tool_version": __version__,
    }


def check_whole(temp_c, what):
    """Tables are named and made at whole degrees, so refuse any other temperature."""
    if not float(temp_c).is_integer():
        raise InputError(f"{what} {temp_c:.10g} C: tables are made at whole degrees only")


def file_name(corner, temp_c):
    check_whole(temp_c, "temperature")
    return f"{corner}_{'m' if temp_c < 0 else ''}{abs(int(temp_c))}C.npz"


def save(path, header, arrays):
    """Write a table atomically. arrays: {"n_id": ndarray, ...}."""
    from .sizes import save_atomic

    def write(out):
        np.savez_compressed(out, header=np.array(json.dumps(header, sort_keys=True)),
                            **{key: np.asarray(value, dtype=np.float32) for key, value in arrays.items()})

    save_atomic(path, write)


def read_header(path):
    """The header of the table at path, or InputError for a missing or garbled file."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"table {path}: no such file")
    try:
        with np.load(path, allow_pickle=False) as data:
            header = json.loads(str(data["header"]))
    except (OSError, ValueError, KeyError, zipfile.BadZipFile, EOFError, json.JSONDecodeError):
        raise InputError(f"table {path}: not a torsiz table (unreadable or truncated)") from None
    if not isinstance(header, dict) or any(field not in header for field in HEADER_FIELDS):
        raise InputError(f"table {path}: not a torsiz table (its header lacks a field)")
    return header


def _show(value):
    text = json.dumps(value, sort_keys=True)
    return text if len(text) <= 60 else text[:57] + "..."


def compare(header, request, path):
    """Raise InputError naming the first field where header differs from request."""
    for field in HEADER_FIELDS:
        have, want = header.get(field), request[field]
        if field == "models_sha256" and have != want:
            names = sorted(set(have or {}) | set(want))
            name = next(n for n in names if (have or {}).get(n) != want.get(n))
            raise InputError(f"table {path}: field models_sha256[{name}] is {_show((have or {}).get(name))}, "
                             f"the request needs {_show(want.get(name))}")
        if have != want:
            if field == "grid":
                sub = next((k for k in sorted(set(have or {}) | set(want)) if (have or {}).get(k) != want.get(k)), "")
                raise InputError(f"table {path}: field grid.{sub} is {_show((have or {}).get(sub))}, "
                                 f"the request needs {_show(want.get(sub))}")
            raise InputError(f"table {path}: field {field} is {_show(have)}, the request needs {_show(want)}")


class Table:
    def __init__(self, path, header, arrays):
        self.path, self.header = Path(path), header
        grid = header["grid"]
        self.axes = {}
        self.logs = {}
        self.interp = {}
        for kind in KINDS:
            lengths = grid[f"{kind}_l_um"]
            axes = (np.log(np.array(grid["w_um"])), np.array(grid["vsb_v"]), np.array(grid["vgs_v"]), np.array(grid["vds_v"]))
            self.axes[kind] = (lengths, axes)
            vds = axes[3]
            if vds[0] != 0 or len(vds) < 2:
                raise InputError(f"table {path}: its VDS grid does not start at 0 V")
            shape = (len(lengths), *(len(a) for a in axes))
            raw = {}
            for figure in FIGURES:
                raw[figure] = arrays[f"{kind}_{figure}"].astype(np.float64)
                if raw[figure].shape != shape:
                    raise InputError(f"table {path}: {kind}_{figure} has shape {raw[figure].shape}, its grid {shape}")
            for figure in FIGURES:
                data = raw[figure].copy()
                if figure in PER_VDS:
                    # ID and gm vanish at VDS = 0, where log interpolation fails; ID / VDS and gm / VDS
                    # do not. At VDS = 0, ID / VDS is gds there, and gm / VDS is taken from the first step.
                    data[..., 1:] /= vds[1:]
                    data[..., 0] = raw["gds"][..., 0] if figure == "id" else data[..., 1]
                data = np.log(np.maximum(data, FLOOR))
                self.logs[kind, figure] = data
                self.interp[kind, figure] = [RegularGridInterpolator(axes, data[i], method="linear") for i in range(len(lengths))]

    def point(self, kind, l_um, w_um, vgs, vds, vsb=0.0):
        """{"id", "gm", "gds", "vdss", "gm_id", "id_w"} at one point (scalars), or arrays for array
        arguments of one shape. gm_id is gm / ID in 1/V, id_w is ID / W in A/um."""
        lengths, axes = self.axes[kind]
        matches = [i for i, value in enumerate(lengths) if abs(value - l_um) < 1e-9]
        if not matches:
            raise InputError(f"table {self.path}: L {l_um:g} um of the {kind}MOS is not on the grid {lengths}")
        names = ("W", "VSB", "VGS", "VDS")
        values = [np.log(np.asarray(w_um, float)), np.asarray(vsb, float), np.asarray(vgs, float), np.asarray(vds, float)]
        values = np.broadcast_arrays(*values)
        for name, axis, value, raw in zip(names, axes, values, (np.asarray(w_um, float), None, None, None)):
            low, high = axis[0], axis[-1]
            if np.any(value < low - 1e-12) or np.any(value > high + 1e-12):
                shown = raw if raw is not None else value
                lo, hi = (np.exp(low), np.exp(high)) if name == "W" else (low, high)
                bad = np.ravel(shown)[np.argmax(np.ravel((value < low - 1e-12) | (value > high + 1e-12)))]
                raise InputError(f"table {self.path}: {name} {bad:g} of the {kind}MOS is outside the grid {lo:g} to {hi:g}")
        points = np.stack([np.clip(v, a[0], a[-1]) for v, a in zip(values, axes)], axis=-1)
        out = {figure: np.exp(self.interp[kind, figure][matches[0]](points)) for figure in FIGURES}
        for figure in PER_VDS:
            out[figure] = out[figure] * np.clip(values[3], 0, None)
        # gm/ID and the current density ID/W, from the interpolated ID and gm.
        with np.errstate(divide="ignore", invalid="ignore"):
            out["gm_id"] = np.where(out["id"] > 0, out["gm"] / np.where(out["id"] > 0, out["id"], 1), 0.0)
        out["id_w"] = out["id"] / np.exp(values[0])
        if np.ndim(values[0]) == 0:
            out = {key: float(np.ravel(value)[0]) for key, value in out.items()}
        return out


def load(path, request):
    """The table at path, if its header equals request (a header_for mapping); else InputError."""
    header = read_header(path)
    compare(header, request, path)
    try:
        with np.load(path, allow_pickle=False) as data:
            arrays = {f"{kind}_{figure}": data[f"{kind}_{figure}"] for kind in KINDS for figure in FIGURES}
    except (OSError, ValueError, KeyError, zipfile.BadZipFile, EOFError):
        raise InputError(f"table {path}: not a torsiz table (an array is missing or truncated)") from None
    return Table(path, header, arrays)
