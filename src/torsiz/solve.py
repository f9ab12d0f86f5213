"""Inverter and stack solver on device tables. A branch is a clocked switch and a stack of unit devices
in series, solved in its rail's frame (a pMOS at VSG, VSD, VBS is read as a device at VGS, VDS, VSB).
For a trial current the inner nodes are found from the rail up, and the branch carries that current
when its last device needs just the voltage left. The solver never calls ngspice.
"""

import bisect
import dataclasses
import math

import numpy as np
from scipy.optimize import brentq

from .errors import InputError
from .tables import FIGURES, PER_VDS

GRID_UM = 0.005
STACK_MAX = 20
# Central differences over one grid step of the tables (50 mV): the tables are log-linear between
# grid points, so a shorter step would read the slope of one cell.
DV = 0.025
LOG_I_RANGE = (math.log(1e-16), math.log(1e-2))
CANNOT = -50.0


@dataclasses.dataclass(frozen=True)
class Branch:
    kind: str          # "n" pull-down, "p" pull-up
    w_um: float        # width of the stack devices and of the switch
    stack: int         # unit devices in series
    l_um: float        # unit length
    switch_l_um: float # length of the footer (n) or header (p) switch


def _weights(axis, value):
    value = min(max(value, axis[0]), axis[-1])
    i = min(bisect.bisect_right(axis, value) - 1, len(axis) - 2)
    return i, (value - axis[i]) / (axis[i + 1] - axis[i])


def _root(f, x, step, low, high, xtol):
    """The root of a rising f in [low, high], bracketed outward from x in doubling steps, or None when
    f keeps one sign there."""
    seen = {}

    def g(v):
        if v not in seen:
            seen[v] = f(v)
        return seen[v]

    x = min(max(x, low), high)
    fx = g(x)
    if fx == 0:
        return x
    direction = -1.0 if fx > 0 else 1.0
    while True:
        y = min(max(x + direction * step, low), high)
        fy = g(y)
        if fy == 0 or (fy > 0) != (fx > 0):
            break
        if y in (low, high):
            return None
        x, fx, step = y, fy, 2 * step
    return brentq(g, min(x, y), max(x, y), xtol=xtol)


class Slice:
    """One device of one table at fixed L and W, read with the multilinear interpolation of
    tables.Table.point in plain floats. Rows over VDS are interpolated in W when first asked for."""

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
        self.t = (x - log_w[j]) / (log_w[j + 1] - log_w[j])
        self.vsb, self.vgs, self.vds = vsb.tolist(), vgs.tolist(), vds.tolist()
        self.log_vds = [-math.inf] + np.log(vds[1:]).tolist()
        self.planes = {figure: (table.logs[kind, figure][matches[0], j], table.logs[kind, figure][matches[0], j + 1])
                       for figure in FIGURES}
        self.rows = {}
        self.rising = {}

    def row(self, figure, a, b):
        """log of figure (ID and gm per VDS) over the VDS grid at VSB index a and VGS index b."""
        key = figure, a, b
        found = self.rows.get(key)
        if found is None:
            low, high = self.planes[figure]
            values = (1 - self.t) * low[a, b] + self.t * high[a, b]
            found = self.rows[key] = values.tolist()
            if figure == "id":
                self.rising[a, b] = bool(np.all(np.diff(values[1:] + self.log_vds[1:]) >= 0))
        return found

    def corners(self, figure, vgs, vsb):
        a, ta = _weights(self.vsb, vsb)
        b, tb = _weights(self.vgs, vgs)
        return (self.row(figure, a, b), self.row(figure, a, b + 1), self.row(figure, a + 1, b),
                self.row(figure, a + 1, b + 1), ta, tb, (a, b))

    def log_at(self, figure, vgs, vds, vsb):
        """log of figure (per VDS for ID and gm) at one point, VDS within the grid."""
        r00, r01, r10, r11, ta, tb, _ = self.corners(figure, vgs, vsb)
        i, t = _weights(self.vds, vds)
        ua, ub = 1 - ta, 1 - tb
        c0 = ua * (ub * r00[i] + tb * r01[i]) + ta * (ub * r10[i] + tb * r11[i])
        c1 = ua * (ub * r00[i + 1] + tb * r01[i + 1]) + ta * (ub * r10[i + 1] + tb * r11[i + 1])
        return c0 + (c1 - c0) * t

    def value(self, figure, vgs, vds, vsb):
        vds = min(max(vds, 0.0), self.vds[-1])
        out = math.exp(self.log_at(figure, vgs, vds, vsb))
        return out * vds if figure in PER_VDS else out

    def log_id(self, vgs, vds, vsb):
        vds = min(vds, self.vds[-1])
        return math.log(vds) + self.log_at("id", vgs, vds, vsb) if vds > 0 else -math.inf

    def vds_for(self, log_i, vgs, vsb, vds_max):
        """The VDS at which the device carries exp(log_i), or None when it needs more than vds_max.

        ID = VDS exp(c(VDS)), c linear between grid points. The root is taken in the first grid cell
        whose upper end carries the current, where log ID is concave and so crosses once."""
        vds = self.vds
        vds_max = min(vds_max, vds[-1])
        if vds_max <= 0:
            return None
        r00, r01, r10, r11, ta, tb, ab = self.corners("id", vgs, vsb)
        ua, ub = 1 - ta, 1 - tb

        def c(k):
            return ua * (ub * r00[k] + tb * r01[k]) + ta * (ub * r10[k] + tb * r11[k])

        m = bisect.bisect_left(vds, vds_max)
        c_low = c(m - 1)
        if math.log(vds_max) + c_low + (c(m) - c_low) * (vds_max - vds[m - 1]) / (vds[m] - vds[m - 1]) < log_i:
            return None

        # first grid point up to vds_max's cell that carries the current
        log_vds = self.log_vds
        a, b = ab
        if self.rising[a, b] and self.rising[a, b + 1] and self.rising[a + 1, b] and self.rising[a + 1, b + 1]:
            low_k, high_k = 1, m
            while low_k < high_k:
                mid = (low_k + high_k) // 2
                if log_vds[mid] + c(mid) >= log_i:
                    high_k = mid
                else:
                    low_k = mid + 1
            k = low_k
        else:
            k = next((k for k in range(1, m) if log_vds[k] + c(k) >= log_i), m)

        # log v + offset + slope v = 0 in the cell, by Newton's method kept inside the bracket
        low, high = (vds[k - 1] if k > 1 else 0.0), min(vds_max, vds[k])
        c0 = c(k - 1)
        slope = (c(k) - c0) / (vds[k] - vds[k - 1])
        offset = c0 - slope * vds[k - 1] - log_i
        v = high
        for _ in range(60):
            g = math.log(v) + offset + slope * v
            if g < 0:
                low = v
            else:
                high = v
            d = 1 / v + slope
            new = v - g / d if d > 0 else -1.0
            if not low < new < high:
                new = 0.5 * (low + high)
            if abs(new - v) < 1e-12:
                return new
            v = new
        return v


class BranchModel:
    """A branch on one table: its switch and unit device slices. `log_i` warm-starts current()."""

    def __init__(self, table, branch, log_i=None):
        self.branch = branch
        self.switch = Slice(table, branch.kind, branch.switch_l_um, branch.w_um)
        self.unit = Slice(table, branch.kind, branch.l_um, branch.w_um)
        self.guess = math.log(1e-6) if log_i is None else log_i
        self.memo = {}

    def walk(self, log_i, gate, vdd, end):
        """Node voltages (rail frame) from the rail to the last device's source for current exp(log_i):
        [source of device 1, ..., source of the last device]. None when a device cannot carry it."""
        nodes = [0.0]
        s = 0.0
        for model, g in [(self.switch, vdd)] + [(self.unit, gate)] * (self.branch.stack - 1):
            if g - s <= 0:
                return None
            vds = model.vds_for(log_i, g - s, s, end - s)
            if vds is None:
                return None
            s += vds
            nodes.append(s)
        return nodes

    def excess(self, log_i, gate, vdd, end):
        """log of (what the last device carries with the voltage left) / (the trial current)."""
        nodes = self.walk(log_i, gate, vdd, end)
        if nodes is None:
            return CANNOT
        s = nodes[-1]
        if gate - s <= 0 or end - s <= 0:
            return CANNOT
        return self.unit.log_id(gate - s, end - s, s) - log_i

    def current(self, gate, vdd, end):
        """The branch current (A) with its gates at `gate` and its end at `end`, both in the rail frame."""
        if end <= 0:
            return 0.0
        key = gate, vdd, end
        if key in self.memo:
            return self.memo[key]
        low, high = LOG_I_RANGE
        seen = {}

        def f(x):
            if x not in seen:
                seen[x] = self.excess(x, gate, vdd, end)
            return seen[x]

        # x and x + excess(x) bracket the root, because the last device's current falls as the
        # trial current lifts the nodes below it
        x = min(max(self.guess, low), high)
        e = f(x)
        if e == 0:
            root = x
        else:
            a, b = (x, min(x + e, high)) if e > 0 else (max(x + e, low), x)
            if f(a) < 0:
                a = low
                if f(low) < 0:
                    return self._keep(key, low)
            if f(b) > 0:
                b = high
                if f(high) > 0:
                    return self._keep(key, high)
            root = brentq(f, a, b, xtol=1e-9)
        self.guess = root
        return self._keep(key, root)

    def _keep(self, key, log_i):
        if len(self.memo) > 4096:
            self.memo.clear()
        self.memo[key] = math.exp(log_i)
        return self.memo[key]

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
        self.last_vin = None

    def i_n(self, vin, vout):
        return self.n.current(vin, self.vdd, vout)

    def i_p(self, vin, vout):
        return self.p.current(self.vdd - vin, self.vdd, self.vdd - vout)

    def balance(self, vin, vout):
        """log(I_n / I_p): rises with VIN and with VOUT."""
        return math.log(self.i_n(vin, vout)) - math.log(self.i_p(vin, vout))

    def vm(self, guess=None):
        """The trip: VIN = VOUT where both branches carry the same current."""
        low, high = 0.05, self.vdd - 0.05
        root = _root(lambda v: self.balance(v, v), 0.5 * self.vdd if guess is None else guess, 0.02, low, high, 1e-7)
        if root is None:
            raise InputError(f"no trip between {low:g} and {high:g} V at VDD {self.vdd:g} V")
        return root

    def vin_at(self, vout):
        """The VIN at which the transfer curve passes through vout."""
        guess = self.last_vin if self.last_vin is not None else 0.5 * self.vdd
        vin = _root(lambda v: self.balance(v, vout), guess, 2e-3, 1e-4, self.vdd - 1e-4, 1e-7)
        if vin is None:
            raise InputError(f"no input carries the output to {vout:g} V at VDD {self.vdd:g} V")
        self.last_vin = vin
        return vin

    def margin(self, kind, vin, vout):
        """VDS - vdss of the output nMOS or pMOS at (VIN, VOUT)."""
        if kind == "n":
            g, d, s = self.n.top(vin, self.vdd, vout)
            return d - self.n.unit.value("vdss", g, d, s)
        g, d, s = self.p.top(self.vdd - vin, self.vdd, self.vdd - vout)
        return d - self.p.unit.value("vdss", g, d, s)

    def gain(self, vm):
        """A0 = (gm_n + gm_p) / (gds_n + gds_p) at VIN = VOUT = vm, by central differences. This is equation 5.4
        of the thesis "High-Speed Low-Voltage CMOS Flash Analog-to-Digital Converter for Wideband Communication
        System-on-a-Chip", section 5.2."""
        gm = (self.i_n(vm + DV, vm) - self.i_n(vm - DV, vm) + self.i_p(vm - DV, vm) - self.i_p(vm + DV, vm)) / (2 * DV)
        gds = (self.i_n(vm, vm + DV) - self.i_n(vm, vm - DV) + self.i_p(vm, vm - DV) - self.i_p(vm, vm + DV)) / (2 * DV)
        return gm / gds

    def window(self, vm):
        """(low, high, vout_low, vout_high): the VIN range where both output devices are saturated
        (the thesis, equation 5.5) and the output range there (equation 5.3). None when one is not saturated at vm.

        Each edge is found along the transfer curve in VOUT, where the margin of the one output device
        that leaves saturation there is near-linear and VIN follows at a warm start."""
        first_n, first_p = self.margin("n", vm, vm), self.margin("p", vm, vm)
        if first_n <= 0 or first_p <= 0:
            return None
        self.last_vin = vm
        high_out = _root(lambda v: self.margin("n", self.vin_at(v), v), vm - 1.05 * first_n, 0.05, 1e-4, vm, 1e-5)
        self.last_vin = vm
        low_out = _root(lambda v: -self.margin("p", self.vin_at(v), v), vm + 1.05 * first_p, 0.05, vm, self.vdd - 1e-4, 1e-5)
        if high_out is None or low_out is None:
            raise InputError(f"an output device stays saturated up to the rail at VDD {self.vdd:g} V")
        return self.vin_at(low_out), self.vin_at(high_out), low_out, high_out


def snap(w_um):
    return round(round(w_um / GRID_UM) * GRID_UM, 4)


def solve_branch(table, kind, gate, vdd, end, ids, l_um, switch_l_um, stack=None, w_range=(0.3, 5.0)):
    """(w_um, stack) of the branch that carries ids: the least stack whose width is at least the least
    width, or the given stack. InputError, naming the least current at this length, when none does."""
    warm = [math.log(ids)]

    def current(w, n):
        i = BranchModel(table, Branch(kind, w, n, l_um, switch_l_um), warm[0]).current(gate, vdd, end)
        if i > 0:
            warm[0] = math.log(i)
        return i

    stacks = [stack] if stack else range(1, STACK_MAX + 1)
    for n in stacks:
        at_least = current(w_range[0], n)
        if at_least > ids:
            continue
        greatest = current(w_range[1], n)
        if greatest < ids:
            raise InputError(f"{kind}MOS: {ids * 1e6:.3g} uA is above the greatest current at L {l_um:g} um, "
                             f"{greatest * 1e6:.4g} uA (W {w_range[1]:g} um, {n} in series)")
        guess = min(max(w_range[0] * ids / at_least, w_range[0]), w_range[1])
        w = _root(lambda w: math.log(current(w, n)) - math.log(ids), guess, 0.01 * guess, w_range[0], w_range[1], 1e-6)
        return w, n
    least = current(w_range[0], stacks[-1])
    raise InputError(f"{kind}MOS: {ids * 1e6:.3g} uA is below the least current at L {l_um:g} um, "
                     f"{least * 1e6:.4g} uA (W {w_range[0]:g} um, {stacks[-1]} in series); "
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
            return f"the least length for that current is about {est:.3g} um (between the table's {l0:g} and {l:g} um)"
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
    vm_s = inv.vm(vm)
    a0 = inv.gain(vm_s)
    window = inv.window(vm_s)
    predictions = []
    for pvdd, ptemp in PREDICTION_POINTS:
        point = Inverter(tabs["tt", ptemp], n, p, pvdd)
        vm1 = point.vm(vm_s * pvdd / vdd)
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
