"""Inverter and stack solver on device tables ("torsiz: architecture", section 4, "Solver").

A pull-down branch is the footer switch (gate at VDD) and n unit nMOS of length L in series, gates at
VIN, ending at the output. A pull-up branch is the header switch (gate at 0 V) and n unit pMOS, from
VDD. Each switch shares its stack's strip, so it has the stack's width.

Both branches are solved in their own frame: voltages measured from their rail (0 V for the nMOS,
VDD for the pMOS), so a pMOS at VSG, VSD, VBS is read from the table as a device at VGS, VDS, VSB.
For a trial current, the inner nodes are solved from the rail up (equal current, VSB = the source's
voltage); the branch carries that current when its last device needs just the voltage left.

    design_inverter(tabs, kit, vm, ids, l_um, vdd, temp)   sizes, then predictions (a mapping)
    quantizer_sizes(result)                                 the output stage, in the sizes.yaml form
    solve_branch, BranchModel.current, Inverter.vm, .gain, .window    the pieces

Slice reads a table at one L and W with the same multilinear interpolation as tables.Table.point,
written out for one device so that the inner loops stay in plain floats.

The thesis's equations ("High-Speed Low-Voltage CMOS Flash ADC ...", section 5.2): A0 = (gm1 + gm2) /
(gds1 + gds2) (5.4), here with the branch's transconductance dI/dVIN and output conductance dI/dVOUT;
the output range where both output devices stay saturated (5.3), here from the PSP model's
saturation voltage vdss in the tables; the input window that maps onto it (5.5).
The solver never calls ngspice.
"""

import dataclasses
import math

import numpy as np
from scipy.optimize import brentq

from .errors import InputError
from .tables import PER_VDS

GRID_UM = 0.005
STACK_MAX = 20
# Central differences over one grid step of the tables (50 mV): the tables are log-linear between
# grid points, so a shorter step would read the slope of one cell.
DV = 0.025


@dataclasses.dataclass(frozen=True)
class Branch:
    kind: str          # "n" pull-down, "p" pull-up
    w_um: float        # width of the stack devices and of the switch
    stack: int         # unit devices in series
    l_um: float        # unit length
    switch_l_um: float # length of the footer (n) or header (p) switch


class Slice:
    """One device of one table at fixed L and W: log ID, gm, gds, vdss over (VSB, VGS, VDS)."""

    def __init__(self, table, kind, l_um, w_um):
        lengths, (log_w, vsb, vgs, vds) = table.axes[kind]
        matches = [i for i, value in enumerate(lengths) if abs(value - l_um) < 1e-9]
        if not matches:
            raise InputError(f"table {table.path}: L {l_um:g} um of the {kind}MOS is not on the grid {lengths}; "
                             f"make tables with torsiz char --l {l_um:g}u")
        x = math.log(w_um)
        if not log_w[0] - 1e-12 <= x <= log_w[-1] + 1e-12:
            raise InputError(f"table {table.path}: W {w_um:g} um of the {kind}MOS is outside the grid "
                             f"{math.exp(log_w[0]):g} to {math.exp(log_w[-1]):g} um")
        j = min(int(np.searchsorted(log_w, x, side="right")) - 1, len(log_w) - 2)
        j = max(j, 0)
        t = (x - log_w[j]) / (log_w[j + 1] - log_w[j])
        self.vsb, self.vgs, self.vds = vsb, vgs, vds
        self.data = {}
        for figure in ("id", "gm", "gds", "vdss"):
            log = table.logs[kind, figure][matches[0]]
            self.data[figure] = (1 - t) * log[j] + t * log[j + 1]
        self.per_vds = PER_VDS

    def _weights(self, axis, value):
        value = min(max(value, axis[0]), axis[-1])
        i = min(int(np.searchsorted(axis, value, side="right")) - 1, len(axis) - 2)
        t = (value - axis[i]) / (axis[i + 1] - axis[i])
        return i, t

    def curve(self, figure, vgs, vsb):
        """log of figure over the VDS grid at (VGS, VSB), interpolated linearly in VGS and VSB."""
        a, ta = self._weights(self.vsb, vsb)
        b, tb = self._weights(self.vgs, vgs)
        d = self.data[figure]
        return ((1 - ta) * ((1 - tb) * d[a, b] + tb * d[a, b + 1])
                + ta * ((1 - tb) * d[a + 1, b] + tb * d[a + 1, b + 1]))

    def value(self, figure, vgs, vds, vsb):
        vds = min(max(vds, 0.0), self.vds[-1])
        out = math.exp(float(np.interp(vds, self.vds, self.curve(figure, vgs, vsb))))
        return out * vds if figure in self.per_vds else out

    def vds_for(self, log_i, vgs, vsb, vds_max):
        """The VDS at which the device carries exp(log_i), or None when it needs more than vds_max.

        ID = VDS exp(c(VDS)), c linear between grid points; ID rises with VDS."""
        c = self.curve("id", vgs, vsb)
        vds_max = min(vds_max, self.vds[-1])

        def log_id(v):
            return math.log(v) + float(np.interp(v, self.vds, c)) if v > 0 else -math.inf

        if vds_max <= 0 or log_id(vds_max) < log_i:
            return None
        lo, hi = 0.0, vds_max
        # the first grid point past the current narrows the search to one cell
        with np.errstate(divide="ignore"):
            grid_log = np.log(self.vds[1:]) + c[1:]
        k = int(np.argmax(grid_log >= log_i)) + 1 if np.any(grid_log >= log_i) else len(self.vds) - 1
        hi = min(hi, float(self.vds[k]))
        lo = float(self.vds[k - 1]) if k > 1 and log_id(float(self.vds[k - 1])) < log_i else 0.0
        for _ in range(60):
            mid = 0.5 * (lo + hi)
            if log_id(mid) < log_i:
                lo = mid
            else:
                hi = mid
            if hi - lo < 1e-9:
                break
        return 0.5 * (lo + hi)


class BranchModel:
    """A branch on one table: its switch and unit device slices."""

    def __init__(self, table, branch):
        self.branch = branch
        self.switch = Slice(table, branch.kind, branch.switch_l_um, branch.w_um)
        self.unit = Slice(table, branch.kind, branch.l_um, branch.w_um)

    def walk(self, log_i, gate, vdd, end):
        """Node voltages (rail frame) from the rail to the last device's source for current exp(log_i):
        [source of device 1, ..., source of the last device]. None when a device cannot carry it."""
        nodes = [0.0]
        devices = [(self.switch, vdd)] + [(self.unit, gate)] * (self.branch.stack - 1)
        for model, g in devices:
            s = nodes[-1]
            if g - s <= 0:
                return None
            vds = model.vds_for(log_i, g - s, s, end - s)
            if vds is None:
                return None
            nodes.append(s + vds)
        return nodes

    def excess(self, log_i, gate, vdd, end):
        """log of (what the last device carries with the voltage left) / (the trial current)."""
        nodes = self.walk(log_i, gate, vdd, end)
        if nodes is None:
            return -50.0
        s = nodes[-1]
        if gate - s <= 0:
            return -50.0
        return math.log(self.unit.value("id", gate - s, end - s, s)) - log_i

    def current(self, gate, vdd, end):
        """The branch current (A) with its gates at `gate` and its end at `end`, both in the rail frame."""
        lo, hi = math.log(1e-16), math.log(1e-2)
        if end <= 0:
            return 0.0
        if self.excess(lo, gate, vdd, end) < 0:
            return math.exp(lo)
        if self.excess(hi, gate, vdd, end) > 0:
            return math.exp(hi)
        return math.exp(brentq(self.excess, lo, hi, args=(gate, vdd, end), xtol=1e-9))

    def top(self, gate, vdd, end):
        """(VGS, VDS, VSB) of the last device, the one whose drain is the output."""
        log_i = math.log(self.current(gate, vdd, end))
        nodes = self.walk(log_i, gate, vdd, end)
        s = nodes[-1] if nodes else 0.0
        return gate - s, end - s, s


class Inverter:
    """A clocked inverter (two branches) on one table at one supply."""

    def __init__(self, table, n, p, vdd):
        self.n, self.p, self.vdd = BranchModel(table, n), BranchModel(table, p), vdd

    def i_n(self, vin, vout):
        return self.n.current(vin, self.vdd, vout)

    def i_p(self, vin, vout):
        return self.p.current(self.vdd - vin, self.vdd, self.vdd - vout)

    def vm(self):
        """The trip: VIN = VOUT where both branches carry the same current."""
        f = lambda v: math.log(self.i_n(v, v)) - math.log(self.i_p(v, v))
        lo, hi = 0.05, self.vdd - 0.05
        if f(lo) * f(hi) > 0:
            raise InputError(f"no trip between {lo:g} and {hi:g} V at VDD {self.vdd:g} V")
        return brentq(f, lo, hi, xtol=1e-7)

    def vout(self, vin):
        f = lambda v: math.log(self.i_n(vin, v)) - math.log(self.i_p(vin, v))
        return brentq(f, 1e-4, self.vdd - 1e-4, xtol=1e-7)

    def gain(self, vm):
        """A0 = (gm_n + gm_p) / (gds_n + gds_p) at VIN = VOUT = vm (equation 5.4), by central differences."""
        gm = (self.i_n(vm + DV, vm) - self.i_n(vm - DV, vm) + self.i_p(vm - DV, vm) - self.i_p(vm + DV, vm)) / (2 * DV)
        gds = (self.i_n(vm, vm + DV) - self.i_n(vm, vm - DV) + self.i_p(vm, vm - DV) - self.i_p(vm, vm + DV)) / (2 * DV)
        return gm / gds

    def saturation_margins(self, vin):
        """(nMOS, pMOS) VDS - vdss of the output devices at VIN, VOUT on the transfer curve."""
        vout = self.vout(vin)
        g, d, s = self.n.top(vin, self.vdd, vout)
        margin_n = d - self.n.unit.value("vdss", g, d, s)
        g, d, s = self.p.top(self.vdd - vin, self.vdd, self.vdd - vout)
        margin_p = d - self.p.unit.value("vdss", g, d, s)
        return margin_n, margin_p, vout

    def window(self, vm, span=0.3):
        """(low, high, vout_low, vout_high): the VIN range where both output devices are saturated
        (equation 5.5) and the output range there (equation 5.3). None when one is not saturated at vm."""
        mn, mp, _ = self.saturation_margins(vm)
        if mn <= 0 or mp <= 0:
            return None
        low = brentq(lambda v: self.saturation_margins(v)[1], max(vm - span, 0.01), vm, xtol=1e-6)
        high = brentq(lambda v: self.saturation_margins(v)[0], vm, min(vm + span, self.vdd - 0.01), xtol=1e-6)
        return low, high, self.vout(low), self.vout(high)


def snap(w_um):
    return round(round(w_um / GRID_UM) * GRID_UM, 4)


def solve_branch(table, kind, gate, vdd, end, ids, l_um, switch_l_um, stack=None, w_range=(0.3, 5.0)):
    """(w_um, stack) of the branch that carries ids: the least stack whose width is at least the least
    width, or the given stack. InputError, naming the least current at this length, when none does."""
    def current(w, n):
        return BranchModel(table, Branch(kind, w, n, l_um, switch_l_um)).current(gate, vdd, end)

    stacks = [stack] if stack else range(1, STACK_MAX + 1)
    for n in stacks:
        at_least = current(w_range[0], n)
        if at_least > ids:
            continue
        if current(w_range[1], n) < ids:
            raise InputError(f"{kind}MOS: {ids * 1e6:.3g} uA needs W above {w_range[1]:g} um at {n} x L {l_um:g} um")
        w = brentq(lambda w: math.log(current(w, n)) - math.log(ids), w_range[0], w_range[1], xtol=1e-6)
        return w, n
    least = current(w_range[0], stacks[-1])
    raise InputError(f"{kind}MOS: {ids * 1e6:.3g} uA is below the least current at L {l_um:g} um, "
                     f"{least * 1e6:.3g} uA (W {w_range[0]:g} um, {stacks[-1]} in series); "
                     f"{least_length(table, kind, gate, vdd, end, ids, switch_l_um, stacks[-1], w_range[0])}")


def least_length(table, kind, gate, vdd, end, ids, switch_l_um, stack, w_um):
    """Words naming the least unit length (log-log interpolated between the table's lengths) at which
    `stack` devices of width w_um carry ids or less."""
    lengths = table.axes[kind][0]
    currents = [BranchModel(table, Branch(kind, w_um, stack, l, switch_l_um)).current(gate, vdd, end) for l in lengths]
    for k, (l, i) in enumerate(zip(lengths, currents)):
        if i <= ids:
            if k == 0:
                return f"the least length for that current is {l:g} um"
            l0, i0 = lengths[k - 1], currents[k - 1]
            frac = (math.log(ids) - math.log(i0)) / (math.log(i) - math.log(i0))
            est = math.exp(math.log(l0) + frac * (math.log(l) - math.log(l0)))
            return f"the least length for that current is about {est:.2g} um (between the table's {l0:g} and {l:g} um)"
    return f"no length up to {lengths[-1]:g} um carries that little"


# ---- the inverter command: sizes, then predictions, then the output stage ----

PREDICTION_POINTS = tuple((vdd, temp) for vdd in (3.0, 3.3, 3.6) for temp in (-40, 27, 85))


def design_inverter(tabs, kit, vm, ids, l_um, vdd, temp, stack=None):
    """Size one clocked inverter and predict its trip at the 9 (VDD, T) points of tt.

    tabs: {"size": the table of the corner and temperature to size at, ("tt", -40), ("tt", 27),
    ("tt", 85): the tt tables}. Widths stay within the kit's least width and the table's greatest.
    Returns a mapping of plain numbers; nothing downstream recomputes them."""
    if not 0 < vm < vdd:
        raise InputError(f"--vm {vm:g} V is outside the supply 0 to {vdd:g} V")
    table = tabs["size"]
    l_n, l_p = kit.device("n").l_um[0], kit.device("p").l_um[0]

    def widths(kind):
        return kit.device(kind).w_um[0], min(kit.device(kind).w_um[1], math.exp(table.axes[kind][1][0][-1]))

    wn, nn = solve_branch(table, "n", vm, vdd, vm, ids, l_um, l_n, stack, widths("n"))
    wp, np_ = solve_branch(table, "p", vdd - vm, vdd, vdd - vm, ids, l_um, l_p, stack, widths("p"))
    wn, wp = max(snap(wn), widths("n")[0]), max(snap(wp), widths("p")[0])
    n, p = Branch("n", wn, nn, l_um, l_n), Branch("p", wp, np_, l_um, l_p)
    inv = Inverter(table, n, p, vdd)
    vm_s = inv.vm()
    a0 = inv.gain(vm_s)
    window = inv.window(vm_s)
    predictions = []
    for pvdd, ptemp in PREDICTION_POINTS:
        point = Inverter(tabs["tt", ptemp], n, p, pvdd)
        vm1 = point.vm()
        # The sharpener has the quantizer's sizes: it trips at vm1, so the comparator's trip
        # vm1 + (vm1 - vm2) / A1 is vm1.
        predictions.append({"vdd_v": pvdd, "temp_c": ptemp, "vm_v": vm1, "trip_v": vm1})
    return {
        "target": {"vm_v": vm, "ids_ua": ids * 1e6, "vdd_v": vdd, "temp_c": temp},
        "n": {"w_um": wn, "stack": nn}, "p": {"w_um": wp, "stack": np_},
        "l_um": l_um, "footer": {"w_um": wn, "l_um": l_n}, "header": {"w_um": wp, "l_um": l_p},
        "vm_v": vm_s, "ids_ua": inv.i_n(vm_s, vm_s) * 1e6, "a0": a0,
        "window_v": list(window[:2]) if window else None,
        "output_range_v": [window[3], window[2]] if window else None,
        "predictions": predictions,
    }


def quantizer_sizes(result):
    """The output stage: the solved inverter in the sizes.yaml form ("Wn", "Wp": width and stack).
    Each switch shares its stack's strip, so it takes its stack's width."""
    n = dict(result["n"])
    p = dict(result["p"])
    return {
        "l_um": result["l_um"],
        "n": n,
        "p": p,
        "footer": {"w_um": n["w_um"], "l_um": result["footer"]["l_um"]},
        "header": {"w_um": p["w_um"], "l_um": result["header"]["l_um"]},
    }
