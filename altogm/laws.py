import math
from dataclasses import dataclass

import numpy as np

from altogm import devices

FIT_VDS = 0.4          # V, the saturated curve that n and Is are fitted on
TRIODE_VDS = 0.05      # V, the triode curve that sets VT0 and, with FIT_VDS, the DIBL
FIT_SPAN = 2.0         # the fit takes the swept points from I/2 to 2 I of the currents asked for
FIT_POINTS = 5
BISECTIONS = 48
BODY_VSB = 0.1        # V, the VSB step that gives gmbs
DIODE_CEILING = 2.5   # V


class LawError(ValueError):
    """Parameters or a bias point that the laws can't use."""


@dataclass(frozen=True)
class Law:
    """One device for the charge-based law, voltages as magnitudes from its bulk."""
    model: str
    corner: str
    temperature: float
    w: float          # um, all units together
    l: float          # um
    ispec: float      # A, specific current of this W and L
    vt0: float        # V, at VDS = TRIODE_VDS
    dibl: float       # V of VT lost per V of VDS
    n: float          # gate slope factor
    n_body: float     # 1 + gmbs/gm, the body's coupling

    @property
    def ut(self):
        return devices.thermal_voltage(self.temperature)

    def threshold(self, vds):
        return self.vt0 - self.dibl * (np.asarray(vds, dtype=float) - TRIODE_VDS)


# CHARGE AND CURRENT

def charge(v):
    """Normalised inversion charge q of 2 q + ln q = v, the pinch-off voltage less the channel end's, over UT."""
    v = np.asarray(v, dtype=float)
    z = np.where(v <= 0, v, np.minimum(v, np.log1p(np.maximum(v, 0) / 2)))
    # Newton on the convex f(z) = 2 e^z + z - v from the right of its root falls monotonically onto it
    for _ in range(60):
        step = (2 * np.exp(z) + z - v) / (2 * np.exp(z) + 1)
        z = z - step
        if np.all(np.abs(step) < 1e-13):
            break
    return np.exp(z)


def normalised_current(v):
    q = charge(v)
    return q * q + q


def charge_of_current(i):
    i = np.asarray(i, dtype=float)
    return 2 * i / (1 + np.sqrt(1 + 4 * i))


def potential(q):
    return 2 * q + np.log(q)


def _ends(law, vg, vs, vd):
    """Forward and reverse channel-end potentials over UT."""
    vg, vs, vd = (np.asarray(x, dtype=float) for x in (vg, vs, vd))
    gate = vg - law.threshold(vd - vs)
    scale = law.n * law.ut
    return (gate - law.n_body * vs) / scale, (gate - law.n_body * vd) / scale


def current(law, vg, vs, vd):
    """Drain current in every region, Is (i_f - i_r), joining the letter's equations 1 and 2."""
    forward, reverse = _ends(law, vg, vs, vd)
    return law.ispec * (normalised_current(forward) - normalised_current(reverse))


def weak_current(law, vg, vs, vd):
    """The letter's equation 1, I0 exp(VG/(n UT)) (exp(-VS/UT) - exp(-VD/UT)), with the kit's body coupling on VS and VD."""
    forward, reverse = _ends(law, vg, vs, vd)
    return law.ispec * (np.exp(forward) - np.exp(reverse))


def strong_current(law, vg, vs, vd):
    """The letter's equation 2, (W/L)(beta/2)((VG - VS - VT)^2 - (VG - VD - VT)^2), with (W/L)(beta/2) = Is/(4 n^2 UT^2)."""
    forward, reverse = _ends(law, vg, vs, vd)
    return law.ispec / 4 * (np.maximum(forward, 0.0) ** 2 - np.maximum(reverse, 0.0) ** 2)


# STACK

def stack_current(lower, upper, vg_lower, vg_upper, v_top, law=current):
    """Current of a triode device under a saturated one, and their middle node, by bisection on the middle node."""
    vg_lower, vg_upper, v_top = np.broadcast_arrays(*(np.asarray(x, dtype=float) for x in (vg_lower, vg_upper, v_top)))
    low = np.zeros_like(v_top)
    high = v_top.copy()
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        excess = law(lower, vg_lower, 0.0, middle) - law(upper, vg_upper, middle, v_top)
        high = np.where(excess > 0, middle, high)
        low = np.where(excess > 0, low, middle)
    middle = (low + high) / 2
    return law(upper, vg_upper, middle, v_top), middle


# COMPOSITE DIODE

@dataclass
class StackPoint:
    """One stack of the replica, or of the core at the replica's bias, per law instance."""
    current: np.ndarray
    voltage: np.ndarray       # V, across the stack; the gates and the output sit at its top
    middle: np.ndarray        # V, the node between the devices
    gm_saturated: np.ndarray  # S, input on the saturated device
    gm_triode: np.ndarray     # S, input on the triode device
    gm_upper: np.ndarray      # S, the saturated device's own gate transconductance
    gs: np.ndarray            # S, the saturated device's source transconductance
    gd: np.ndarray            # S, the triode device's drain conductance
    gd_upper: np.ndarray      # S, the saturated device's drain conductance in the law (reverse charge and DIBL)


def source_for(law, vg, vd, target, passes=3):
    """Source node that carries `target` through a device with its gate at `vg` and drain at `vd`.

    With VT falling linearly in VDS the forward potential is linear in the source node, so
    the node follows from the forward charge; two passes settle the small reverse term.
    """
    scale = law.n * law.ut
    source = np.zeros_like(np.broadcast_to(np.asarray(vd, dtype=float), np.shape(target)), dtype=float)
    for _ in range(passes):
        _, reverse = _ends(law, vg, source, vd)
        forward = potential(charge_of_current(target / law.ispec + normalised_current(reverse)))
        gate = vg - law.vt0 + law.dibl * (vd - TRIODE_VDS)
        source = (gate - scale * forward) / (law.n_body + law.dibl)
    return source


def _middle_for(upper, voltage, target, drop=0.0):
    """Middle node that carries `target` through the saturated device with its gate at `voltage` and its drain
    `drop` below it."""
    return source_for(upper, voltage, voltage - drop, target)


def diode(lower, upper, target, drop=0.0):
    """Composite diode (both gates at the top) carrying `target`, by bisection on its voltage; the saturated
    device's drain sits `drop` below the top, where a cascode takes part of its VDS.

    Law fields may be arrays, one entry for each candidate size, which broadcast against `target`.
    """
    shape = np.broadcast(np.asarray(target), np.asarray(lower.ispec), np.asarray(upper.ispec)).shape
    target = np.broadcast_to(np.asarray(target, dtype=float), shape).copy()
    drop = np.broadcast_to(np.asarray(drop, dtype=float), shape)
    low = np.zeros_like(target)
    high = np.full_like(target, DIODE_CEILING)
    for _ in range(BISECTIONS):
        voltage = (low + high) / 2
        middle = _middle_for(upper, voltage, target, drop)
        short = (middle <= 0) | (current(lower, voltage, 0.0, np.clip(middle, 0.0, None)) < target)
        low = np.where(short, voltage, low)
        high = np.where(short, high, voltage)
    voltage = (low + high) / 2
    if np.any(high >= DIODE_CEILING):
        raise LawError(f"a composite diode needs more than {DIODE_CEILING} V at {lower.corner}, "
                       f"{lower.temperature:g} C")
    point = small_signal(lower, upper, voltage, voltage, voltage - drop, _middle_for(upper, voltage, target, drop))
    point.voltage = voltage
    return point


def terminal_slope(law, vg, vs, vd, which, step=1e-6):
    """dI/dV at the gate (0), source (1) or drain (2), by a central difference of the law."""
    vg, vs, vd = np.broadcast_arrays(*(np.asarray(x, dtype=float) for x in (vg, vs, vd)))
    shift = [np.zeros_like(vg) for _ in range(3)]
    shift[which] = np.full_like(vg, step)
    plus = current(law, vg + shift[0], vs + shift[1], vd + shift[2])
    minus = current(law, vg - shift[0], vs - shift[1], vd - shift[2])
    return (plus - minus) / (2 * step)


def small_signal(lower, upper, vg_lower, vg_upper, v_top, middle):
    """Small-signal figures of the stack, each device's terms taken by central differences of the law."""
    vg_lower, vg_upper, v_top, middle = (np.asarray(x, dtype=float) for x in (vg_lower, vg_upper, v_top, middle))

    def slope(law, vg, vs, vd, which):
        return terminal_slope(law, vg, vs, vd, which)

    gm_lower = slope(lower, vg_lower, 0.0 * middle, middle, 0)
    gd = slope(lower, vg_lower, 0.0 * middle, middle, 2)
    gm_upper = slope(upper, vg_upper, middle, v_top, 0)
    gs = -slope(upper, vg_upper, middle, v_top, 1)
    gd_upper = slope(upper, vg_upper, middle, v_top, 2)
    return StackPoint(
        current=current(upper, vg_upper, middle, v_top), voltage=v_top, middle=middle,
        gm_saturated=gm_upper * gd / (gd + gs), gm_triode=gm_lower * gs / (gd + gs),
        gm_upper=gm_upper, gs=gs, gd=gd, gd_upper=gd_upper)


# PARAMETERS FROM THE TABLES

def fit(table, w, l, currents, vsb=0.0):
    """The law's parameters for a w/l device over the swept points that carry `currents` (A, least and greatest),
    with its source `vsb` from its bulk (negative: forward).

    n and Is are fitted to gm/ID on the saturated curve, and n_body is 1 + gmbs/gm from the
    table's VSB step. VT0 then follows from the triode curve's currents and the DIBL from
    the saturated curve's, so each device gets its own values at its own L over its own
    bias range.
    """
    low, high = min(currents), max(currents)
    if not 0 < low <= high:
        raise LawError(f"currents {currents} A can't bound a fit")
    temperature = float(table.header["temperature_c"])
    ut = devices.thermal_voltage(temperature)
    scale = w / devices.WIDTH
    swept = [step for step in devices.VSB if math.isclose(step, vsb, abs_tol=1e-9)]
    if not swept:
        raise LawError(f"{table.path}: VSB {vsb:+.3g} V is not one of the swept {devices.VSB}")
    vsb = swept[0]
    # gmbs from the step above, or below at the top of the sweep
    step = BODY_VSB if vsb + BODY_VSB <= devices.VSB[-1] + 1e-9 else -BODY_VSB
    saturated = table.curve(l, FIT_VDS, vsb)
    raised = table.curve(l, FIT_VDS, round(vsb + step, 6))
    triode = table.curve(l, TRIODE_VDS, vsb)

    def span(curve):
        per_device = curve["id"] * scale
        chosen = (per_device >= low / FIT_SPAN) & (per_device <= high * FIT_SPAN) & (curve["vgs"] <= devices.VGS_KNEE)
        if chosen.sum() < FIT_POINTS:
            raise LawError(f"{table.path}: only {int(chosen.sum())} swept points of a {w}/{l} um device "
                           f"at VDS {curve['vds'][0]:g} V carry {low:.3g} to {high:.3g} A")
        return per_device[chosen], curve["vgs"][chosen], chosen

    ids, vgs, chosen = span(saturated)
    gm_id = saturated["gm_id"][chosen]
    if not np.array_equal(raised["vgs"], saturated["vgs"]):
        raise LawError(f"{table.path}: the VSB curves of L {l} um are swept at different gate voltages")
    gmbs_id = -np.log(raised["id"][chosen] / saturated["id"][chosen]) / step
    n_body = 1 + float(np.median(gmbs_id / gm_id))

    def slope_factor(ispec):
        # gm n UT / ID = 1 / (1 + q) at each point, so each Is gives n at each point
        slopes = 1 / (gm_id * ut * (1 + charge_of_current(ids / ispec)))
        n = math.exp(float(np.mean(np.log(slopes))))
        return float(np.mean(np.log(slopes / n) ** 2)), n

    start = float(saturated["ispec_sq"][0]) * w / l
    candidates = start * np.logspace(-1.5, 1.5, 121)
    ispec = float(candidates[int(np.argmin([slope_factor(value)[0] for value in candidates]))])
    n = slope_factor(ispec)[1]

    def matched(vt0, dibl, vds, currents, gates):
        trial = Law(table.header["device"], table.header["corner"], temperature, w, l, ispec, vt0, dibl, n, n_body)
        return float(np.mean(np.log(current(trial, gates, 0.0, vds) / currents)))

    def solve_vt0(dibl, vds, currents, gates):
        bottom, top = -1.0, 1.5
        for _ in range(BISECTIONS):
            middle = (bottom + top) / 2
            if matched(middle, dibl, vds, currents, gates) > 0:
                bottom = middle
            else:
                top = middle
        return (bottom + top) / 2

    triode_ids, triode_vgs, _ = span(triode)
    vt0 = solve_vt0(0.0, TRIODE_VDS, triode_ids, triode_vgs)
    vt_saturated = solve_vt0(0.0, FIT_VDS, ids, vgs)
    dibl = (vt0 - vt_saturated) / (FIT_VDS - TRIODE_VDS)
    return Law(table.header["device"], table.header["corner"], temperature, w, l, ispec, vt0, dibl, n, n_body)


# TABLE FIGURES BEYOND THE LAW

def _curve_at(table, w, l, vds, current, column):
    """log of a column of the swept WIDTH device at the w/l device's current density, interpolated in log(ID) along
    each swept VDS and then in VDS; a VDS outside the sweep takes the nearest swept value."""
    steps = np.array(devices.VDS)
    logs = []
    for step in steps:
        curve = table.curve(l, step, 0.0)
        logs.append(np.interp(np.log(current), np.log(curve["id"] * w / devices.WIDTH), np.log(curve[column])))
    return float(np.interp(float(np.clip(vds, steps[0], steps[-1])), steps, logs))


def curve_values(table, w, l, vds, current, column):
    """A column of many w/l devices at their currents and VDS, as _curve_at takes it for one, scaled to each W;
    the arguments broadcast."""
    w, l, vds, current = np.broadcast_arrays(*(np.asarray(x, dtype=float) for x in (w, l, vds, current)))
    steps = np.array(devices.VDS)
    found = np.full(w.shape, np.nan)
    clipped = np.clip(vds, steps[0], steps[-1])
    upper = np.clip(np.searchsorted(steps, clipped, side="right"), 1, len(steps) - 1)
    share = (clipped - steps[upper - 1]) / (steps[upper] - steps[upper - 1])
    for length in np.unique(l):
        mask = l == length
        density = np.log(current[mask] * devices.WIDTH / w[mask])
        logs = np.array([np.interp(density, np.log(table.curve(length, step, 0.0)["id"]),
                                   np.log(table.curve(length, step, 0.0)[column])) for step in steps])
        picked = np.arange(mask.sum())
        below, above = logs[upper[mask] - 1, picked], logs[upper[mask], picked]
        found[mask] = np.exp(below + share[mask] * (above - below))
    return found * w / devices.WIDTH


def drain_conductance(table, w, l, vds, current):
    """The table's gds of a w/l device at `current` and `vds`."""
    return math.exp(_curve_at(table, w, l, vds, current, "gds")) * w / devices.WIDTH


def drain_capacitance(table, w, l, vds, current):
    return math.exp(_curve_at(table, w, l, vds, current, "cdd")) * w / devices.WIDTH


def transcapacitance(table, w, l, vds, current, terminal):
    """The drain's ("cdg") or the source's ("csg") transcapacitance to the gate of a w/l device, a magnitude."""
    return math.exp(_curve_at(table, w, l, vds, current, terminal)) * w / devices.WIDTH


def triode_drop(table, w, l, vgs, current):
    """VDS that a w/l device needs to pass `current` at `vgs`, from the swept VDS values (0 carries nothing)."""
    steps = [0.0]
    currents = [0.0]
    for vds in devices.VDS:
        curve = table.curve(l, vds, 0.0)
        steps.append(vds)
        currents.append(float(np.interp(vgs, curve["vgs"], curve["id"])) * w / devices.WIDTH)
    if current > currents[-1]:
        raise LawError(f"a {w}/{l} um device at VGS {vgs:.3g} V can't pass {current:.3g} A within {steps[-1]} V")
    return float(np.interp(current, currents, steps))
