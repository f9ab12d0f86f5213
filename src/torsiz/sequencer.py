"""The sequencer's delay cells, sized on the tables so that EVAL lasts t_eval at tt, 3.3 V, 27 C."""

import copy
import math

from . import solve
from .errors import InputError

CORNER = "tt"
TEMP_C = 27.0
T_EVAL_NS = 600.0
# LAT falling to EVAL falling, EVAL falling to PG rising, PG rising to PB rising
GAP_NS = 50.0
PG_NS = 50.0
PB_NS = 50.0

LOGIC = {"n": {"w_um": 0.3, "l_um": 0.45}, "p": {"w_um": 0.3, "l_um": 0.4}}
# The ramp's pMOS stack charges X, the MIM's top plate. The detector is long, so that it draws little while
# X crosses its trip slowly.
DELAY_PARTS = {
    "input": copy.deepcopy(LOGIC),
    "header": {"w_um": 0.3, "l_um": 0.4},
    "reset": {"w_um": 0.3, "l_um": 0.45},
    "detector": {"n": {"w_um": 0.3, "l_um": 10.0}, "p": {"w_um": 0.3, "l_um": 4.0}},
    "output": copy.deepcopy(LOGIC),
}
RAMP_W_UM = 0.3
RAMP_L_UM = 10.0
# Ramp stacks: two units for the long delay put its MIM near 500 fF, so that the wiring and junctions on X, which
# the sizing does not count, stay near 5 % of it; one for the short ones keeps theirs well above the detector's gate.
STACKS = {"delay_lat": 2, "delay_eval": 1, "delay_pg": 1, "delay_pb": 1}
# Points of the ramp integral from X = 0 to the detector's trip
STEPS = 64


def detector_trip(table, detector, vdd):
    """The detector's DC trip in V: VIN = VOUT where its nMOS and pMOS carry one current."""
    n, p = detector["n"], detector["p"]

    def balance(v):
        i_n = table.point("n", n["l_um"], n["w_um"], v, v)["id"]
        i_p = table.point("p", p["l_um"], p["w_um"], vdd - v, vdd - v)["id"]
        return math.log(i_n) - math.log(i_p)

    low, high = 0.05, vdd - 0.05
    if balance(low) > 0 or balance(high) < 0:
        raise InputError(f"the delay cells' detector has no trip between {low:g} and {high:g} V at VDD {vdd:g} V")
    return solve._root(balance, 0.5 * vdd, 0.02, low, high, 1e-7)


def ramp_current(table, stack, header, vdd, x):
    """Current of the header and the ramp stack into X at x volts, in A."""
    branch = solve.Branch("p", RAMP_W_UM, stack, RAMP_L_UM, header["l_um"])
    return solve.BranchModel(table, branch).current(vdd, vdd, vdd - x)


def seconds_per_farad(table, stack, header, vdd, trip):
    """The ramp's integral of dV / I from X = 0 to the trip, by the trapezoid rule."""
    if header["w_um"] != RAMP_W_UM:
        raise InputError(f"the ramp's header is {header['w_um']:g} um wide, and its stack {RAMP_W_UM:g} um; "
                         "they share one strip")
    volts = [trip * k / STEPS for k in range(STEPS + 1)]
    inverse = []
    for v in volts:
        current = ramp_current(table, stack, header, vdd, v)
        if not current > 0:
            raise InputError(f"the ramp of {stack} pMOS carries no current at X = {v:.3f} V")
        inverse.append(1.0 / current)
    step = trip / STEPS
    return step * (sum(inverse) - 0.5 * (inverse[0] + inverse[-1]))


def gate_farads(kit, pair):
    return sum(kit.cox_ff_um2[kind] * pair[kind]["w_um"] * pair[kind]["l_um"] for kind in ("n", "p")) * 1e-15


def detector_seconds(kit, table, parts, vdd, trip, current, slope):
    """Time from X crossing the trip to Y at VDD / 2, for X rising at slope V/s on the ramp's current.
    Y carries the output inverter's gate, and the detector's current grows as gm (X - trip), so Y falls by
    gm slope t^2 / 2C. The ramp also supplies the charge that Y's swing pulls through the detector pMOS's
    gate-drain capacitance, half its gate while it is not saturated."""
    n, p = parts["detector"]["n"], parts["detector"]["p"]
    gm = (table.point("n", n["l_um"], n["w_um"], trip, trip)["gm"]
          + table.point("p", p["l_um"], p["w_um"], vdd - trip, vdd - trip)["gm"])
    switching = math.sqrt(2 * gate_farads(kit, parts["output"]) * 0.5 * vdd / (gm * slope))
    miller = 0.5 * kit.cox_ff_um2["p"] * p["w_um"] * p["l_um"] * 1e-15 * 0.5 * vdd / current
    return switching + miller


def parasitic_farads(kit, detector):
    """The detector's gate on X, as the whole gate area at the kit's oxide capacitance."""
    try:
        return gate_farads(kit, detector)
    except KeyError:
        raise InputError(f"kit {kit.name}: no oxide capacitance (cox_ff_um2) for its devices") from None


def side_for(mim, farads):
    """The side in um of the square MIM of that capacitance (area and edge terms)."""
    area, edge = mim.carea_ff_um2, 4 * mim.cperi_ff_um
    femto = farads * 1e15
    if femto <= 0:
        return 0.0
    return (-edge + math.sqrt(edge * edge + 4 * area * femto)) / (2 * area)


def size_delay(kit, table, name, stack, seconds, vdd, parts=DELAY_PARTS):
    """One delay cell: the MIM's side that gives the delay, and what it was computed from."""
    mim = kit.mim
    if mim is None:
        raise InputError(f"kit {kit.name}: no MIM capacitor (mim) to time the delay cells with")
    trip = detector_trip(table, parts["detector"], vdd)
    per_farad = seconds_per_farad(table, stack, parts["header"], vdd, trip)
    parasitic = parasitic_farads(kit, parts["detector"])
    current = ramp_current(table, stack, parts["header"], vdd, trip)

    def delay(farads):
        ramp = farads * per_farad
        return ramp + detector_seconds(kit, table, parts, vdd, trip, current, current / farads)

    # the ramp dominates, so a fixed point of C = (t - detector(C)) / per_farad converges in a few steps
    farads = seconds / per_farad
    for _ in range(20):
        ramp = seconds - detector_seconds(kit, table, parts, vdd, trip, current, current / farads)
        if ramp <= 0:
            farads = 0.0
            break
        farads = ramp / per_farad
    side = side_for(mim, farads - parasitic)
    low, high = mim.side_um
    grid = kit.grid_um
    snapped = round(round(side / grid) * grid, 4)
    if not low - 1e-9 <= snapped <= high + 1e-9:
        greatest = delay(mim.farads(high, high) + parasitic)
        least = delay(mim.farads(low, low) + parasitic)
        raise InputError(f"{name}: a delay of {seconds * 1e9:.4g} ns needs a {mim.name} of side {side:.5g} um, "
                         f"outside the kit's {low:g} to {high:g} um; with a ramp of {stack} pMOS of L {RAMP_L_UM:g} um "
                         f"the delay cell spans {least * 1e9:.4g} to {greatest * 1e9:.4g} ns")
    cap = mim.farads(snapped, snapped)
    return {
        "stack": stack, "w_um": RAMP_W_UM, "l_um": RAMP_L_UM,
        "cap": {"w_um": snapped, "l_um": snapped},
        "delay_ns": delay(cap + parasitic) * 1e9,
        "ramp_ns": (cap + parasitic) * per_farad * 1e9,
        "cap_ff": cap * 1e15,
        "parasitic_ff": parasitic * 1e15,
        "trip_v": trip,
        "ramp_ua": ramp_current(table, stack, parts["header"], vdd, 0.5 * trip) * 1e6,
    }


def check_request(t_eval_ns):
    if isinstance(t_eval_ns, bool) or not isinstance(t_eval_ns, (int, float)) or not math.isfinite(t_eval_ns):
        raise InputError(f"--t-eval {t_eval_ns!r}: not a time")
    if not t_eval_ns > GAP_NS:
        raise InputError(f"--t-eval {t_eval_ns:g} ns: the window must be longer than the {GAP_NS:g} ns from LAT "
                         "falling to EVAL falling")


def run(kit, table, vdd, t_eval_ns=T_EVAL_NS):
    """The sizes.yaml mapping `sequencer`, sized on the table of tt at 27 C."""
    check_request(t_eval_ns)
    targets = {"delay_lat": t_eval_ns - GAP_NS, "delay_eval": GAP_NS, "delay_pg": PG_NS, "delay_pb": PB_NS}
    delays = {name: size_delay(kit, table, name, STACKS[name], targets[name] * 1e-9, vdd) for name in STACKS}
    t_eval = delays["delay_lat"]["delay_ns"] + delays["delay_eval"]["delay_ns"]
    return {
        "target": {"t_eval_ns": float(t_eval_ns), "gap_ns": GAP_NS, "pg_ns": PG_NS, "pb_ns": PB_NS,
                   "corner": CORNER, "vdd_v": vdd, "temp_c": TEMP_C},
        "nand2": copy.deepcopy(LOGIC),
        "delay": copy.deepcopy(DELAY_PARTS),
        "delays": delays,
        "predicted": {"t_eval_ns": t_eval, "clk_to_pb_ns": sum(d["delay_ns"] for d in delays.values())},
    }


# Benches. The loads stand for what the sequencer drives in q4: about twice the 30 switch gates (about 1 fF each)
# or 30 latch gates and 140 um of wire on EVAL, EVALB, LAT and LATB, and four register clocks on PG and PB.
LOADS = {"eval": "80f", "evalb": "80f", "lat": "60f", "latb": "60f", "pg": "40f", "pb": "40f"}
TIMING = {"periods": 3, "first_us": 5, "period_us": 20, "high_us": 10, "edge_ns": 2, "te_us": 60, "stop_us": 110,
          "ceiling_ns": 20, "loads": LOADS}
# The slowest comparators are the end taps.
DECIDE_TAPS = (1, 15)
DECIDE = {"periods": 3, "te_us": 2, "first_us": 5, "period_us": 20, "high_us": 10, "edge_ns": 2, "stop_us": 60, "ceiling_ns": 20,
          "setup_v": 0.3, "offset_lsb": 0.25, "x_span": 0.09, "x_step": 2e-4, "stack_cap": "10f", "loads": LOADS}


def decide_offsets(bench, lsb_v):
    """The PWL of VIN's offset from its trip: 0 while the trips are found, then below, above and below."""
    first, period = bench["first_us"], bench["period_us"]
    step = bench["offset_lsb"] * lsb_v
    levels = [-bench["setup_v"], step, -step]
    points = [(0.0, 0.0), (first - 4.0, 0.0)]
    for k, level in enumerate(levels):
        start = first - 4.0 + k * period + 0.5
        points.append((start, level))
        if k + 1 < len(levels):
            points.append((start + period - 1.0, level))
    return " ".join(f"{t:g}u {v:.6g}" for t, v in points)
