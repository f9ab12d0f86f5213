"""Kit files: device names, model libraries and sections, W/L limits, rated supply and temperature (kits/*.yaml)."""

import dataclasses
import os
from pathlib import Path

import yaml

from .errors import InputError

KITS = Path(__file__).parent / "kits"


@dataclasses.dataclass(frozen=True)
class Device:
    kind: str            # "n" or "p"
    name: str            # the kit's subcircuit name
    w_um: tuple          # (least, greatest) width of the model's range
    l_um: tuple          # (least, greatest) length of the model's range


@dataclasses.dataclass(frozen=True)
class Mim:
    name: str            # the kit's subcircuit name
    carea_ff_um2: float
    cperi_ff_um: float
    side_um: tuple       # (least, greatest) side of one capacitor

    def farads(self, w_um, l_um):
        return (self.carea_ff_um2 * w_um * l_um + 2 * self.cperi_ff_um * (w_um + l_um)) * 1e-15


@dataclasses.dataclass(frozen=True)
class Kit:
    name: str
    root: Path           # PDK_ROOT/<kit>
    spiceinit: Path
    models_dir: Path
    model_lib: str
    sections: dict
    magicrc: Path
    supply_v: float
    supplies_v: tuple
    temps_c: tuple
    supply_range_v: tuple    # (least, greatest) rated supply of the devices
    temp_range_c: tuple      # (least, greatest) temperature of the models
    devices: dict
    grid_um: float
    cox_ff_um2: dict = dataclasses.field(default_factory=dict)   # {"n": fF/um2, "p": fF/um2}
    mim: "Mim | None" = None

    def section(self, corner):
        if corner not in self.sections:
            raise InputError(f"corner {corner!r}: kit {self.name} has {', '.join(self.sections)}")
        return self.sections[corner]

    def device(self, kind):
        return self.devices[kind]

    def check_supply(self, vdd_v, what):
        """Raise InputError when a supply lies outside the kit's rated range (ends included)."""
        low, high = self.supply_range_v
        if not low - 1e-9 <= vdd_v <= high + 1e-9:
            raise InputError(f"{what} {vdd_v:.10g} V is outside the rated supply {low} to {high} V of {self.name}")

    def check_temp(self, temp_c, what):
        """Raise InputError when a temperature lies outside the models' range (ends included)."""
        low, high = self.temp_range_c
        if not low - 1e-9 <= temp_c <= high + 1e-9:
            raise InputError(f"{what} {temp_c:.10g} C is outside the models' range {low:g} to {high:g} C of {self.name}")

    def check_size(self, kind, w_um, l_um, what):
        """Raise InputError when a width or length lies outside the model's range or off the grid."""
        dev = self.devices[kind]
        for label, value, (low, high) in (("width", w_um, dev.w_um), ("length", l_um, dev.l_um)):
            if not low - 1e-9 <= value <= high + 1e-9:
                raise InputError(f"{what}: {label} {value:g} um is outside {dev.name}'s range {low:g} to {high:g} um")
            if abs(value / self.grid_um - round(value / self.grid_um)) > 1e-6:
                raise InputError(f"{what}: {label} {value:g} um is not a multiple of the {self.grid_um:g} um grid")


def names():
    return sorted(path.stem for path in KITS.glob("*.yaml"))


def _range(data, key, path):
    """A (least, greatest) pair of the kit file, or InputError naming the key."""
    pair = data.get(key)
    if (not isinstance(pair, list) or len(pair) != 2
            or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in pair) or pair[0] >= pair[1]):
        raise InputError(f"{path}: {key} must be two numbers, least first, not {pair!r}")
    return float(pair[0]), float(pair[1])


def load(name, pdk_root=None):
    """The kit called name. An unknown kit or a missing PDK_ROOT raises InputError with one line."""
    path = KITS / f"{name}.yaml"
    if not path.is_file():
        raise InputError(f"kit {name!r}: no such kit (known: {', '.join(names())})")
    data = yaml.safe_load(path.read_text())
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise InputError("PDK_ROOT is not set: it names the folder that holds the process kits")
    root = Path(pdk_root) / data["pdk_dir"]
    devices = {kind: Device(kind, d["name"], tuple(d["w_um"]), tuple(d["l_um"])) for kind, d in data["devices"].items()}
    return Kit(
        name=data["name"], root=root, spiceinit=root / data["spiceinit"], models_dir=root / data["models_dir"],
        model_lib=data["model_lib"], sections=dict(data["sections"]), magicrc=root / data["magicrc"],
        supply_v=float(data["supply_v"]), supplies_v=tuple(data["supplies_v"]), temps_c=tuple(data["temps_c"]),
        supply_range_v=_range(data, "supply_range_v", path), temp_range_c=_range(data, "temp_range_c", path),
        devices=devices, grid_um=float(data["grid_um"]), cox_ff_um2=dict(data.get("cox_ff_um2", {})),
        mim=_mim(data.get("mim"), path))


def _mim(data, path):
    if data is None:
        return None
    try:
        return Mim(str(data["name"]), float(data["carea_ff_um2"]), float(data["cperi_ff_um"]),
                   _range(data, "side_um", path))
    except (KeyError, TypeError, ValueError) as error:
        raise InputError(f"{path}: mim is not a capacitor's name, carea_ff_um2, cperi_ff_um and side_um ({error})") from None
