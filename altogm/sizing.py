import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from altogm import devices, laws

IBIAS_LIMITS = (0.1e-6, 3e-6)        # A, what the bias generator serves
GAIN_IBIAS = 1e-6                    # A, where dc_gain, phase, offset, drift and supply are held
FLATNESS_POINTS = 8                  # evenly in log(Ibias), as the gm_flatness row
UNITS = 4                            # core units per replica unit
VDD_MIN = 1.2                        # V
GAIN_DB = 40.0
SPREAD_PCT = 15.0
GAIN_TIE_DB = 0.5                    # candidates this close to the best gain are ranked by flatness
LENGTHS = (0.35, 0.5, 1.0, 2.0, 4.0)  # um, each core device
WIDTHS = (1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0)  # um, one unit
LOAD_F = 2e-12                       # the integrator's capacitor

# BIAS GENERATOR
MIRROR_N = ("nfet_01v8_lvt", 4.0, 4.0)      # model, w, l of one unit of MN7, MN8, MN9 and MN9's cascode
MIRROR_P = ("pfet_01v8_lvt", 80.0, 8.0)     # one unit of MP8 and MP9, L of 8 um or more (D1)
MIRROR_UNITS = {"MN7": 8, "MN8": 3, "MN9": 1, "MN10": 1, "MP8": 1, "MP9": 2}
REPLICA_SHARE = MIRROR_UNITS["MN9"] / MIRROR_UNITS["MN7"] * MIRROR_UNITS["MP9"] / MIRROR_UNITS["MP8"]   # of Ibias
FOLLOWER_L = 1.0                     # um, MP7 (R3)
FOLLOWER_WIDTHS = (5.0, 10.0, 20.0, 40.0, 80.0)
DRIVER_FLOOR = 0.15                  # V above vss that the follower's driver pulls MP7's gate to
FOLLOWER_DROP = 0.08                 # V across MP7 at ss, -40 C, Ibias 3 uA
LEAKAGE_SHARE = 0.5                  # of the core current at the least Ibias, MP7 off at ff, 125 C
MIRROR_SATURATION = 0.05             # MP9's current may fall this far below its value on the saturated curve
FILTER = ("pfet_01v8_lvt", 1.0, 4.0)        # one filter device (D3, R1)
FILTER_C = 2e-12

# BUDGETS OF THE PLAN
PHASE_VPOS_DEG = 1.0                 # lead of vpos with its capacitor
FOLLOWER_SIGMA_MV = 1.5
FILTER_ERROR_MV = 0.3
DRIFT_MN9_PCT = 0.5
DRIFT_FOLLOWER_PCT = 1.0


class SizingError(ValueError):
    """A request the sizing can't serve, with the input that is wrong."""


def check_request(low, high):
    least, most = IBIAS_LIMITS
    if low is None or high is None or not all(isinstance(x, (int, float)) and math.isfinite(x) for x in (low, high)):
        raise SizingError(f"Ibias range {low}, {high} is not two numbers in A")
    if low >= high:
        raise SizingError(f"Ibias range {low * 1e6:g} to {high * 1e6:g} uA is reversed or empty")
    if low < least * (1 - 1e-9) or high > most * (1 + 1e-9):
        raise SizingError(f"Ibias range {low * 1e6:g} to {high * 1e6:g} uA lies outside the "
                          f"{least * 1e6:g} to {most * 1e6:g} uA that the bias generator serves")


def ibias_points(low, high):
    points = np.geomspace(low, high, FLATNESS_POINTS)
    return np.unique(np.concatenate([points, [GAIN_IBIAS]] if low <= GAIN_IBIAS <= high else [points]))


# STACK CANDIDATES

@dataclass
class Stack:
    """Figures of many stack candidates at one corner and temperature, one row per candidate."""
    voltage: np.ndarray       # V, [candidate, Ibias]
    middle: np.ndarray
    gm: np.ndarray            # S per unit, input on the saturated device
    gm_triode: np.ndarray     # S per unit, input on the triode device
    gs: np.ndarray
    gd: np.ndarray
    g_out: np.ndarray         # S per unit, at GAIN_IBIAS only unless asked for at every current


def _law_array(table, sizes, span, fits):
    """One Law whose fields are columns, a row for each (w, l); each size is fitted once."""
    for w, l in set(sizes):
        if (table.path, w, l, span) not in fits:
            fits[table.path, w, l, span] = laws.fit(table, w, l, span)
    fitted = [fits[table.path, w, l, span] for w, l in sizes]
    column = lambda name: np.array([[getattr(law, name)] for law in fitted])
    first = fitted[0]
    return laws.Law(first.model, first.corner, first.temperature, column("w"), column("l"), column("ispec"),
                    column("vt0"), column("dibl"), column("n"), column("n_body"))


def _row(law, row):
    return replace(law, **{name: float(np.ravel(getattr(law, name))[row])
                           for name in ("w", "l", "ispec", "vt0", "dibl", "n", "n_body")})


def stack_figures(table, candidates, currents, units, fits, every_current=False):
    """candidates: ((w_lower, l_lower), (w_upper, l_upper)) per row; currents: Ibias points."""
    per_unit = np.asarray(currents) * REPLICA_SHARE
    span = (per_unit.min(), per_unit.max())

    lower = _law_array(table, [candidate[0] for candidate in candidates], span, fits)
    upper = _law_array(table, [candidate[1] for candidate in candidates], span, fits)
    point = laws.diode(lower, upper, per_unit[None, :])
    columns = range(len(per_unit)) if every_current else [int(np.argmin(np.abs(np.asarray(currents) - GAIN_IBIAS)))]
    g_out = np.full(point.voltage.shape, np.nan)
    # the table's gds holds what the law leaves out (channel-length modulation), but its sweep
    # starts at VDS = 0.05 V, where a collapsed stack's saturated device may already be in triode
    lowest = devices.VDS[0]
    for row, (_, (w, l)) in enumerate(candidates):
        upper_row = _row(upper, row)
        for at in columns:
            voltage, middle = point.voltage[row, at], point.middle[row, at]
            vds = voltage - middle
            swept = max(vds, lowest)
            law_there = float(laws.terminal_slope(upper_row, voltage, middle, middle + swept, 2))
            excess = max(laws.drain_conductance(table, w, l, swept, per_unit[at]) - law_there, 0.0)
            gds = point.gd_upper[row, at] + excess
            g_out[row, at] = gds * point.gd[row, at] / (point.gd[row, at] + point.gs[row, at])
    return Stack(point.voltage, point.middle, point.gm_saturated, point.gm_triode, point.gs, point.gd, g_out)


def candidates():
    return [((w1, l1), (w2, l2)) for l1 in LENGTHS for l2 in LENGTHS if l2 >= l1
            for w1 in WIDTHS for w2 in WIDTHS]


# BIAS GENERATOR

def follower_and_mirror(tables, corners, low, high, units):
    """MP7's width and drop, its leakage, and MP9's room, from the tables."""
    model, w_unit, l = MIRROR_P
    mp9_w = w_unit * MIRROR_UNITS["MP9"]
    replica = high * REPLICA_SHARE
    room_mp9 = 0.0
    for corner in corners:
        for temperature in devices.TEMPERATURES:
            table = tables[model, corner, temperature]
            vgs = _gate_for(table, mp9_w, l, replica)
            # the saturated current as triode_drop interpolates it, so both ends of the 5% share one reading
            full = float(np.interp(vgs, table.curve(l, laws.FIT_VDS, 0.0)["vgs"], table.curve(l, laws.FIT_VDS, 0.0)["id"]))
            room = laws.triode_drop(table, mp9_w, l, vgs, full * mp9_w / devices.WIDTH * (1 - MIRROR_SATURATION))
            room_mp9 = max(room_mp9, room)
    cold = tables["pfet_01v8_lvt", "ss", -40]
    hot = tables["pfet_01v8_lvt", "ff", 125]
    core = high * REPLICA_SHARE * units * 1.1     # the core, with 10% to spare
    chosen = None
    for w in FOLLOWER_WIDTHS:
        try:
            drop = laws.triode_drop(cold, w, FOLLOWER_L, VDD_MIN - DRIVER_FLOOR, core)
        except laws.LawError:
            continue
        if drop <= FOLLOWER_DROP:
            chosen = (w, drop)
            break
    if chosen is None:
        raise SizingError(f"no MP7 of L {FOLLOWER_L} um up to {FOLLOWER_WIDTHS[-1]} um passes {core * 1e6:.3g} uA "
                          f"within {FOLLOWER_DROP} V at ss, -40 C")
    w, drop = chosen
    leak = laws.leakage(hot, w, FOLLOWER_L)
    return {"mp7_w": w, "mp7_drop": drop, "mp7_leak": leak, "mp7_leak_limit": LEAKAGE_SHARE * low * REPLICA_SHARE * units,
            "mp9_room": room_mp9}


# SEARCH

@dataclass
class Result:
    lower_n: tuple
    upper_n: tuple
    lower_p: tuple
    upper_p: tuple
    units: int
    window: dict = field(default_factory=dict)


def _corner_points(corners):
    return [(corner, temperature) for corner in corners for temperature in devices.TEMPERATURES]


def search(tables, low, high, corners=devices.CORNERS, units=UNITS, report=print):
    """Every stack candidate at every corner, then the pair of N and P stacks by the plan's priority."""
    check_request(low, high)
    currents = ibias_points(low, high)
    flat = [index for index, value in enumerate(currents) if value in np.geomspace(low, high, FLATNESS_POINTS)]
    top = int(np.argmax(currents))
    at = int(np.argmin(np.abs(currents - GAIN_IBIAS)))
    options = candidates()
    bias = follower_and_mirror(tables, corners, low, high, units)
    room = max(bias["mp7_drop"], bias["mp9_room"])
    fits = {}
    stacks = {}
    for number, (corner, temperature) in enumerate(_corner_points(corners), 1):
        for kind, model in (("n", "nfet_01v8_lvt"), ("p", "pfet_01v8_lvt")):
            stacks[kind, corner, temperature] = stack_figures(tables[model, corner, temperature], options,
                                                              currents, units, fits)
        report(f"sizing: {len(options)} stack candidates of each kind at {corner}, {temperature} C "
               f"({number} of {len(corners) * len(devices.TEMPERATURES)})")

    count = len(options)
    vrep_high = np.full((count, count), -np.inf)
    gain_low = np.full((count, count), np.inf)
    spread_high = np.full((count, count), -np.inf)
    for corner, temperature in _corner_points(corners):
        n, p = stacks["n", corner, temperature], stacks["p", corner, temperature]
        vrep_high = np.maximum(vrep_high, n.voltage[:, top][:, None] + p.voltage[:, top][None, :])
        gain = (n.gm[:, at][:, None] + p.gm[:, at][None, :]) / (n.g_out[:, at][:, None] + p.g_out[:, at][None, :])
        gain_low = np.minimum(gain_low, 20 * np.log10(gain))
        per_ibias = (n.gm[:, flat][:, None, :] + p.gm[:, flat][None, :, :]) / currents[flat]
        spread = 100 * (per_ibias.max(axis=2) / per_ibias.min(axis=2) - 1)
        spread_high = np.maximum(spread_high, spread)

    headroom = VDD_MIN - room - vrep_high
    works = headroom >= 0
    if works.any():
        gain_masked = np.where(works, gain_low, -np.inf)
        best_gain = gain_masked.max()
        reach = min(best_gain, GAIN_DB)
        near = works & (gain_low >= reach - (GAIN_TIE_DB if best_gain < GAIN_DB else 0.0))
        pick = np.unravel_index(np.argmin(np.where(near, spread_high, np.inf)), near.shape)
    else:
        pick = np.unravel_index(np.argmax(headroom), headroom.shape)
    row, column = pick
    (lower_n, upper_n), (lower_p, upper_p) = options[row], options[column]
    result = Result(lower_n, upper_n, lower_p, upper_p, units)
    result.window = {
        "vrep_high": float(vrep_high[pick]), "room": room, "headroom": float(headroom[pick]),
        "gain_low_db": float(gain_low[pick]), "spread_pct": float(spread_high[pick]),
        "candidates": count * count, "working": int(works.sum()),
        "best_gain_working_db": float(np.where(works, gain_low, -np.inf).max()) if works.any() else None,
        "best_spread_working_pct": float(np.where(works, spread_high, np.inf).min()) if works.any() else None,
        "best_spread_with_gain_pct": (float(np.where(works & (gain_low >= GAIN_DB), spread_high, np.inf).min())
                                      if (works & (gain_low >= GAIN_DB)).any() else None),
    }
    result.window.update(bias)
    return result


# THE CHOSEN DESIGN

def _stack_at(tables, kind, corner, temperature, result, currents, fits):
    model = "nfet_01v8_lvt" if kind == "n" else "pfet_01v8_lvt"
    pair = (result.lower_n, result.upper_n) if kind == "n" else (result.lower_p, result.upper_p)
    return stack_figures(tables[model, corner, temperature], [pair], currents, result.units, fits, every_current=True)


def _middle_node_lead(table_lower, table_upper, lower, upper, point, at, per_unit, omega):
    """Lead of one stack's middle node at the unity-gain frequency, in degrees: the zero gd/Cx before the pole
    (gd + gs)/Cx. Cx is taken as the triode device's drain capacitance plus the saturated device's, the
    source side counted as a second drain of the same geometry."""
    middle, voltage = point.middle[0, at], point.voltage[0, at]
    cx = (laws.drain_capacitance(table_lower, *lower, max(middle, devices.VDS[0]), per_unit)
          + laws.drain_capacitance(table_upper, *upper, max(voltage - middle, devices.VDS[0]), per_unit))
    gd, gs = point.gd[0, at], point.gs[0, at]
    return math.degrees(math.atan(omega * cx / gd) - math.atan(omega * cx / (gd + gs)))


def mismatch_sigma(folder, model, corner="tt"):
    path = Path(folder) / f"mismatch_{model}_{corner}.tsv"
    if not path.is_file():
        raise devices.TableError(f"no mismatch table {path}; run `altogm tables` without --no-mismatch first")
    _, rows = devices.load_mismatch(path, f"{corner}_mm", model)
    return devices.pelgrom(rows)


def evaluate(tables, result, low, high, avt, corners=devices.CORNERS):
    """Every predicted figure of the chosen sizing, with its corner, and the budget lines."""
    currents = ibias_points(low, high)
    per_unit = currents * REPLICA_SHARE
    flat = [index for index, value in enumerate(currents) if value in np.geomspace(low, high, FLATNESS_POINTS)]
    top, bottom = int(np.argmax(currents)), int(np.argmin(currents))
    at = int(np.argmin(np.abs(currents - GAIN_IBIAS)))
    omega_of = lambda gm: gm / LOAD_F
    rows = {}
    figures = []
    fits = {}
    mp9_model, mp9_unit, mp9_l = MIRROR_P
    mp9_w = mp9_unit * MIRROR_UNITS["MP9"]
    for corner, temperature in _corner_points(corners):
        n = _stack_at(tables, "n", corner, temperature, result, currents, fits)
        p = _stack_at(tables, "p", corner, temperature, result, currents, fits)
        tn, tp = tables["nfet_01v8_lvt", corner, temperature], tables["pfet_01v8_lvt", corner, temperature]
        gm_unit = n.gm[0] + p.gm[0]
        gm = result.units * gm_unit
        spread = 100 * (max(gm[flat] / currents[flat]) / min(gm[flat] / currents[flat]) - 1)
        gain = gm_unit[at] / (n.g_out[0, at] + p.g_out[0, at])
        share_p = p.gm[0, at] / gm_unit[at]
        omega = omega_of(gm[at])
        leads = {
            "finite_gain": math.degrees(math.atan(1 / gain)),
            "middle_node_n": (1 - share_p) * _middle_node_lead(tn, tn, result.lower_n, result.upper_n, n, at,
                                                               per_unit[at], omega),
            "middle_node_p": share_p * _middle_node_lead(tp, tp, result.lower_p, result.upper_p, p, at,
                                                         per_unit[at], omega),
            "vpos": PHASE_VPOS_DEG if share_p > 0 else 0.0,
        }
        # the vpos capacitor that holds the P share times atan(gs |Z_vpos|) to its budget
        gs_p = result.units * p.gs[0, at]
        capacitor = gs_p / (omega * math.tan(math.radians(PHASE_VPOS_DEG) / share_p)) if share_p > 0 else 0.0

        # offset: each core device's units average, a replica unit counts whole
        sigma = {}
        for name, model, size, weight in (
                ("MN1", "nfet_01v8_lvt", result.lower_n, n.gm_triode[0, at]),
                ("MN2", "nfet_01v8_lvt", result.upper_n, n.gm[0, at]),
                ("MP1", "pfet_01v8_lvt", result.lower_p, p.gm_triode[0, at]),
                ("MP2", "pfet_01v8_lvt", result.upper_p, p.gm[0, at])):
            w, l = size
            unit_sigma = avt[model] / math.sqrt(w * l)
            sigma["core_" + name] = float(unit_sigma / math.sqrt(result.units) * weight / gm_unit[at])
            sigma["replica_" + name] = float(unit_sigma * weight / gm_unit[at])
        sigma["follower"] = FOLLOWER_SIGMA_MV
        offset = 3 * math.sqrt(sum(value ** 2 for value in sigma.values())) + FILTER_ERROR_MV

        # supply drift: MP9 at its real drain voltage at both supply ends
        vrep = n.voltage[0, at] + p.voltage[0, at]
        vgs = _gate_for(tables[mp9_model, corner, temperature], mp9_w, mp9_l, currents[at] * REPLICA_SHARE)
        mp9 = [_current_at_vds(tables[mp9_model, corner, temperature], mp9_w, mp9_l, vgs, vdd - vrep)
               for vdd in (VDD_MIN, 1.8)]
        drift_mp9 = 100 * (mp9[1] / mp9[0] - 1)
        drift = abs(drift_mp9) + DRIFT_MN9_PCT + DRIFT_FOLLOWER_PCT

        figures.append({
            "corner": corner, "temperature": temperature,
            "vrep_top": float(n.voltage[0, top] + p.voltage[0, top]),
            "vrep_bottom": float(n.voltage[0, bottom] + p.voltage[0, bottom]),
            "vm": float(n.voltage[0, at]), "vrep": float(vrep),
            "stack_n": float(n.voltage[0, at]), "stack_p": float(p.voltage[0, at]),
            "gm_per_ibias": float(gm[at] / currents[at]), "spread_pct": float(spread),
            "gain_db": float(20 * math.log10(gain)), "share_p": float(share_p),
            "phase_leads": {key: float(value) for key, value in leads.items()},
            "phase_error_deg": float(sum(leads.values())), "vpos_capacitor": float(capacitor),
            "offset_sigma_mv": sigma, "offset_3sigma_mv": float(offset),
            "drift_mp9_pct": float(drift_mp9), "drift_pct": float(drift),
            "ugf_hz": float(gm[at] / (2 * math.pi * LOAD_F)),
        })

    def worst(key, pick=max, value=lambda figure, key: figure[key]):
        chosen = pick(figures, key=lambda figure: value(figure, key))
        return float(value(chosen, key)), f"{chosen['corner']}, {chosen['temperature']} C"

    branches = {"MP8": MIRROR_UNITS["MN9"] / MIRROR_UNITS["MN7"], "MP9": REPLICA_SHARE,
                "follower": MIRROR_UNITS["MN8"] / MIRROR_UNITS["MN7"], "core": result.units * REPLICA_SHARE}
    supply = currents[at] * sum(branches.values())
    rows["supply_current"] = {"value": supply * 1e6, "unit": "uA", "corner": "every corner", "max": 2.2,
                              "note": "mirror ratios at Ibias 1 uA: " + ", ".join(
                                  f"{name} {share * GAIN_IBIAS * 1e6:.3g} uA" for name, share in branches.items())}
    value, where = worst("spread_pct")
    rows["gm_flatness"] = {"value": value, "unit": "%", "corner": where, "max": SPREAD_PCT}
    value, where = worst("gain_db", pick=min)
    rows["dc_gain"] = {"value": value, "unit": "dB", "corner": where, "min": GAIN_DB}
    value, where = worst("phase_error_deg", value=lambda figure, key: abs(figure[key]))
    rows["phase_at_ugf"] = {"value": -90 + value, "unit": "deg", "corner": where, "min": -93, "max": -87,
                            "note": "leads only; layout parasitics not counted"}
    value, where = worst("drift_pct")
    rows["ugf_supply_drift"] = {"value": value, "unit": "%", "corner": where, "max": 5,
                                "note": f"MN9 {DRIFT_MN9_PCT} % and follower {DRIFT_FOLLOWER_PCT} % are budgets"}
    value, where = worst("offset_3sigma_mv")
    rows["offset_3sigma"] = {"value": value, "unit": "mV", "corner": where, "max": 10,
                             "note": f"follower {FOLLOWER_SIGMA_MV} mV sigma and filters {FILTER_ERROR_MV} mV are budgets"}
    for row in rows.values():
        row["meets"] = bool(row.get("min", -math.inf) <= row["value"] <= row.get("max", math.inf))
    return figures, rows


def _gate_for(table, w, l, current):
    """VGS at which a w/l device carries `current` on the saturated curve."""
    curve = table.curve(l, laws.FIT_VDS, 0.0)
    return float(np.interp(np.log(current), np.log(curve["id"] * w / devices.WIDTH), curve["vgs"]))


def _current_at_vds(table, w, l, vgs, vds):
    """A device's current at `vgs` and `vds`, log-interpolated in VDS over the sweep and straight beyond it."""
    steps = np.array(devices.VDS)
    logs = np.array([np.log(np.interp(vgs, table.curve(l, step, 0.0)["vgs"], table.curve(l, step, 0.0)["id"]))
                     for step in steps])
    if vds > steps[-1]:
        slope = (logs[-1] - logs[-2]) / (steps[-1] - steps[-2])
        value = logs[-1] + slope * (vds - steps[-1])
    else:
        value = np.interp(vds, steps, logs)
    return float(np.exp(value)) * w / devices.WIDTH


def filter_corners(tables, corners=devices.CORNERS):
    """Corner frequency of one bias filter (two anti-parallel diode-connected devices and FILTER_C) at zero bias."""
    model, w, l = FILTER
    found = {}
    for corner in corners:
        for temperature in devices.TEMPERATURES:
            table = tables[model, corner, temperature]
            curve = table.curve(l, devices.VDS[0], 0.0)
            ut = devices.thermal_voltage(temperature)
            at_zero = float(np.exp(np.interp(0.0, curve["vgs"], np.log(curve["id"])))) * w / devices.WIDTH
            # in weak inversion I = I0 (1 - exp(-VDS/UT)), so the conductance at zero bias is I0 / UT
            conductance = 2 * at_zero / (1 - math.exp(-devices.VDS[0] / ut)) / ut
            found[corner, temperature] = conductance / (2 * math.pi * FILTER_C)
    return found


# DESIGN RECORD

def _number(value):
    return f"{value:.4g}" if abs(value) >= 1e-3 or value == 0 else f"{value:.4e}"


def _table(name, entries):
    lines = [f"[{name}]"]
    for key, value in entries.items():
        if isinstance(value, str):
            lines.append(f'{key} = "{value}"')
        elif isinstance(value, bool):
            lines.append(f"{key} = {'true' if value else 'false'}")
        elif isinstance(value, int):
            lines.append(f"{key} = {value}")
        elif isinstance(value, (list, tuple)):
            lines.append(f"{key} = [{', '.join(_number(item) for item in value)}]")
        else:
            lines.append(f"{key} = {_number(value)}")
    return "\n".join(lines) + "\n"


def record_text(result, figures, rows, filters, low, high, kit, tables_name):
    window = result.window
    worst_gain = min(figures, key=lambda figure: figure["gain_db"])
    parts = [
        f"# Written by `altogm size` from the device tables in {tables_name}; do not edit.\n"
        "# The netlists, schematics and layouts are built from this record.\n"
        f'kit = "{kit}"\n',
        _table("request", {"ibias_ua": [low * 1e6, high * 1e6]}),
        _table("window", {
            "vrep_high_v": window["vrep_high"], "vrep_high_at": "ss, -40 C, the greatest Ibias",
            "room_v": window["room"], "mp7_drop_v": window["mp7_drop"], "mp9_room_v": window["mp9_room"],
            "headroom_v": window["headroom"], "vdd_v": VDD_MIN,
            "gain_low_db": window["gain_low_db"],
            "gain_low_at": f"{worst_gain['corner']}, {worst_gain['temperature']} C, Ibias 1 uA",
            "stack_n_v": worst_gain["stack_n"], "stack_p_v": worst_gain["stack_p"], "gain_needed_db": GAIN_DB,
            "spread_pct": window["spread_pct"],
            "candidates": window["candidates"], "working": window["working"],
            "best_gain_working_db": window["best_gain_working_db"] if window["best_gain_working_db"] is not None else -1.0,
            "best_spread_working_pct": (window["best_spread_working_pct"]
                                        if window["best_spread_working_pct"] is not None else -1.0),
            "empty": not (window["working"] and window["gain_low_db"] >= GAIN_DB and window["spread_pct"] <= SPREAD_PCT),
        }),
        _table("transconductor", {"units": result.units}),
    ]
    for name, model, (w, l), role in (
            ("MN1", "nfet_01v8_lvt", result.lower_n, "triode, gate vbn"),
            ("MN2", "nfet_01v8_lvt", result.upper_n, "saturated, gate in"),
            ("MP1", "pfet_01v8_lvt", result.lower_p, "triode, gate vbp"),
            ("MP2", "pfet_01v8_lvt", result.upper_p, "saturated, gate in")):
        parts.append(_table(f"transconductor.{name}", {"model": model, "w": w, "l": l, "role": role}))
    parts.append(_table("replica", {"units": 1, "share_of_ibias": REPLICA_SHARE,
                                    "devices": "MN3, MN4, MP3 and MP4, one unit of MN1, MN2, MP1 and MP2"}))
    mirror = {"MN7": MIRROR_N, "MN8": MIRROR_N, "MN9": MIRROR_N, "MN10": MIRROR_N, "MP8": MIRROR_P, "MP9": MIRROR_P}
    roles = {"MN7": "diode, takes Ibias", "MN8": "the follower's tail", "MN9": "mirror into MP8",
             "MN10": "MN9's cascode", "MP8": "diode", "MP9": "feeds the replica"}
    for name, (model, w, l) in mirror.items():
        parts.append(_table(f"bias_generator.{name}", {"model": model, "w": w, "l": l, "units": MIRROR_UNITS[name],
                                                       "role": roles[name]}))
    parts.append(_table("bias_generator.MP7", {
        "model": "pfet_01v8_lvt", "w": window["mp7_w"], "l": FOLLOWER_L, "units": 1,
        "role": "follower output", "drop_v": window["mp7_drop"], "leakage_ff_125c_a": window["mp7_leak"],
        "leakage_limit_a": window["mp7_leak_limit"], "leakage_meets": window["mp7_leak"] <= window["mp7_leak_limit"]}))
    model, w, l = FILTER
    cold = filters["ss", -40]
    hot = filters["ff", 125]
    parts.append(_table("bias_generator.filter", {
        "model": model, "w": w, "l": l, "devices": 4, "capacitor_f": FILTER_C,
        "corner_ss_m40c_hz": cold, "corner_ff_125c_hz": hot}))
    capacitor = max(figure["vpos_capacitor"] for figure in figures)
    parts.append(_table("bias_generator.vpos", {"capacitor_f": capacitor, "lead_deg": PHASE_VPOS_DEG,
                                                "note": "the greatest over the corners at Ibias 1 uA",
                                                "loop": "not computed until the follower's driver is chosen"}))
    for name, row in rows.items():
        parts.append(_table(f"predicted.{name}", row))
    for figure in figures:
        key = f"{figure['corner']}_{'m' if figure['temperature'] < 0 else ''}{abs(figure['temperature'])}c"
        entries = {name: value for name, value in figure.items()
                   if name not in ("corner", "temperature", "phase_leads", "offset_sigma_mv")}
        entries.update({f"lead_{name}_deg": value for name, value in figure["phase_leads"].items()})
        entries.update({f"sigma_{name}_mv": value for name, value in figure["offset_sigma_mv"].items()})
        parts.append(_table(f"budget.{key}", entries))
    return "\n".join(parts)


def report_lines(result, figures, rows, filters):
    window = result.window
    yield (f"window, high end: vrep {window['vrep_high']:.3f} V at ss, -40 C, Ibias 3 uA, plus {window['room']:.3f} V "
           f"for MP9 and MP7 (MP9 {window['mp9_room']:.3f}, MP7 {window['mp7_drop']:.3f}) against {VDD_MIN} V: "
           f"{window['headroom'] * 1e3:+.0f} mV to spare")
    worst_gain = min(figures, key=lambda figure: figure["gain_db"])
    yield (f"window, low end: stacks of {worst_gain['stack_n']:.3f} V (N) and {worst_gain['stack_p']:.3f} V (P) at "
           f"{worst_gain['corner']}, {worst_gain['temperature']} C, Ibias 1 uA give {worst_gain['gain_db']:.1f} dB "
           f"against {GAIN_DB:g} dB")
    yield (f"window: {window['working']} of {window['candidates']} sizings hold the headroom; among them the best "
           f"gain is {window['best_gain_working_db']} dB and the least spread {window['best_spread_working_pct']} %")
    yield (f"sized: MN1 {result.lower_n[0]:g}/{result.lower_n[1]:g} um, MN2 {result.upper_n[0]:g}/{result.upper_n[1]:g} um, "
           f"MP1 {result.lower_p[0]:g}/{result.lower_p[1]:g} um, MP2 {result.upper_p[0]:g}/{result.upper_p[1]:g} um, "
           f"{result.units} units each")
    yield "row                 predicted     limit        worst at            "
    for name, row in rows.items():
        limit = " to ".join(f"{row[key]:g}" for key in ("min", "max") if key in row)
        state = "meets" if row["meets"] else "CAN'T MEET"
        yield f"{name:20}{row['value']:9.3g} {row['unit']:4}{limit:>12}   {row['corner']:20}{state}"
    yield "bias_settle, vpos_step: not predicted until the bias generator is designed"
    yield (f"budget at each corner, Ibias 1 uA: vrep, gain, P share of gm, phase leads (finite gain, N and P middle "
           f"nodes, vpos), 3 sigma offset, supply drift")
    for figure in figures:
        leads = figure["phase_leads"]
        yield (f"  {figure['corner']} {figure['temperature']:4} C  vrep {figure['vrep']:.3f} V  gain "
               f"{figure['gain_db']:5.1f} dB  spread {figure['spread_pct']:5.1f} %  P share {figure['share_p']:.2f}  "
               f"leads {leads['finite_gain']:+.2f} {leads['middle_node_n']:+.2f} {leads['middle_node_p']:+.2f} "
               f"{leads['vpos']:+.2f} deg  offset {figure['offset_3sigma_mv']:.2f} mV  drift {figure['drift_pct']:.2f} % "
               f"(MP9 {figure['drift_mp9_pct']:+.2f} %)")
    yield (f"bias filters ({FILTER[1]:g}/{FILTER[2]:g} um pairs, {FILTER_C * 1e12:g} pF): corner "
           f"{filters['ss', -40]:.3g} Hz at ss, -40 C and {filters['ff', 125]:.3g} Hz at ff, 125 C")
