import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from altogm import devices, laws, sizing
from altogm import record as records

N, P, MIM = "nfet_01v8_lvt", "pfet_01v8_lvt", "cap_mim_m3_1"
STRUCTURE = "body"                   # the structure the generator is drawn for (doc/window.md)
PORTS = ("ibias", "vpos", "vm", "vrep", "vnw", "vdd", "vss")

# UNITS
# The N mirrors are composites: a lower unit under a wide upper unit with both gates on ibias, which holds the
# lower unit's drain at about 3 UT without a bias branch, so MN9 follows MN7 within 0.3% from 0.65 to 1.25 V.
MIRROR_N_LOWER, MIRROR_N_UPPER = sizing.COMPOSITE_N
# MP8 and MP9 are composites alike; the narrow lower unit keeps MP8's diode at 5 UT or more at ff, 125 C,
# 0.1 uA, where a 4/8 um unit sat at 3.7 UT and put the reference 4.5% high. Attempt 5 takes longer units
# (sizing.COMPOSITE_P, X7), which this step's drawing does not yet.
MIRROR_P_LOWER = (1.0, 8.0)
MIRROR_P_UPPER = (4.0, 2.0)
SINK = (2.5, 20.0)                   # one current sink on ibias, about Ibias/64; L of 20 um for its low DIBL
SOURCE = (0.42, 20.0)                # one current source on g8, about Ibias/47
AMPLIFIER_MIRROR = (2.0, 16.0)       # the folded N mirrors and the second stages; long for the follower's offset
PAIR = (16.0, 4.0)
SHIFTER = (8.0, 8.0)                 # 64 um2 each, for the follower's offset
CASCODE_BIAS = (0.42, 20.0)          # MP21, the diode that sets vcp
CASCODE_REPLICA = (1.0, 4.0)         # MP17 and MP20
CASCODE_FOLLOWER = (4.0, 4.0)        # MP18 and MP19
MIM_DENSITY = 2e-15                  # F/um2, the kit's cap_mim_m3_1 at its nominal corner
MIM_SIDES = tuple(range(20, 65, 5))  # um, square MIM units that the capacitors are drawn from
MIM_MAX_SIDE = 40                    # um, the vpos capacitor's unit
PASS_L = {"MP10": 8.0, "MP7": 4.0}   # um; MP7 is kept at 4 um so that its gate pole stays above the crossover
PASS_WIDTHS = (2.0, 3.0, 4.0, 6.0, 8.0, 10.0, 12.0, 16.0, 20.0, 24.0, 32.0, 48.0, 64.0)
MILLER_SIDES = {"C10": 40, "C7": 50}  # um, the loop amplifiers' Miller capacitors (doc/bias_generator.md)

# TOPOLOGY
# name: model, drain, gate, source, bulk, the size it takes and its count. A size of "MN1" and so on is one unit of
# that transconductor device; "pass" and "mim" sizes come from the sizing below.
TOPOLOGY = {
    # mirrors
    "MN7": (N, "x7", "ibias", "vss", "vss", MIRROR_N_LOWER, 8, "diode, takes Ibias, lower unit"),
    "MN16": (N, "ibias", "ibias", "x7", "vss", MIRROR_N_UPPER, 8, "upper unit of MN7's composite diode"),
    "MN9": (N, "x9", "ibias", "vss", "vss", MIRROR_N_LOWER, 1, "mirrors Ibias/8 into MP8, lower unit"),
    "MN10": (N, "g8", "ibias", "x9", "vss", MIRROR_N_UPPER, 1, "MN9's cascode, the upper unit of its composite"),
    "MP8": (P, "x8", "g8", "vdd", "vdd", MIRROR_P_LOWER, 1, "diode, lower unit"),
    "MP14": (P, "g8", "g8", "x8", "vdd", MIRROR_P_UPPER, 1, "MP8's cascode, the upper unit of its composite"),
    "MP9": (P, "x13", "g8", "vdd", "vdd", MIRROR_P_LOWER, 2, "feeds the reference diode MN11/MN12, lower unit"),
    "MP13": (P, "vmref", "g8", "x13", "vdd", MIRROR_P_UPPER, 2, "MP9's cascode, the upper unit of its composite"),
    # reference and replica
    "MN11": (N, "xr", "vmref", "vss", "vss", "MN1", 1, "reference diode, one unit of MN1"),
    "MN12": (N, "vmref", "vmref", "xr", "vss", "MN2", 1, "reference diode, one unit of MN2"),
    "MN3": (N, "xn", "vm", "vss", "vss", "MN1", 1, "replica, one unit of MN1"),
    "MN4": (N, "vm", "vm", "xn", "vss", "MN2", 1, "replica, one unit of MN2"),
    "MP4": (P, "vm", "vm", "xp", "vnw", "MP2", 1, "replica, one unit of MP2"),
    "MP3": (P, "xp", "vm", "vrep", "vnw", "MP1", 1, "replica, one unit of MP1"),
    "MP10": (P, "vrep", "g10", "vdd", "vdd", "pass", 1, "the replica's pass device"),
    # cascode bias of both amplifiers
    "MP21": (P, "vcp", "vcp", "vdd", "vdd", CASCODE_BIAS, 1, "diode that sets vcp"),
    "MN28": (N, "vcp", "ibias", "vss", "vss", SINK, 1, "MP21's current"),
    # replica loop amplifier: folded cascode and a common-source stage
    "MN19": (N, "t10", "ibias", "vss", "vss", SINK, 1, "tail"),
    "MN17": (N, "xa", "vm", "t10", "vss", PAIR, 1, "input pair, gate vm"),
    "MN18": (N, "xb", "vmref", "t10", "vss", PAIR, 1, "input pair, gate vmref"),
    "MP15": (P, "xa", "g8", "vdd", "vdd", SOURCE, 1, "folding source"),
    "MP16": (P, "xb", "g8", "vdd", "vdd", SOURCE, 1, "folding source"),
    "MP17": (P, "za", "vcp", "xa", "vdd", CASCODE_REPLICA, 1, "folding cascode"),
    "MP20": (P, "zb", "vcp", "xb", "vdd", CASCODE_REPLICA, 1, "folding cascode"),
    "MN20": (N, "zb", "zb", "vss", "vss", AMPLIFIER_MIRROR, 1, "folded mirror, diode"),
    "MN26": (N, "za", "zb", "vss", "vss", AMPLIFIER_MIRROR, 1, "folded mirror, output"),
    "MN29": (N, "g10", "za", "vss", "vss", AMPLIFIER_MIRROR, 2, "second stage"),
    "MP22": (P, "g10", "g8", "vdd", "vdd", SOURCE, 2, "second stage load"),
    "C10": (MIM, "g10", "za", None, None, "mim", 1, "Miller capacitor"),
    # follower: level shifters, folded cascode, a common-source stage and MP7
    "MN21": (N, "vdd", "vrep", "sa", "vss", SHIFTER, 1, "level shifter of vrep"),
    "MN22": (N, "sa", "ibias", "vss", "vss", SINK, 2, "level shifter's sink"),
    "MN23": (N, "vdd", "vpos", "sb", "vss", SHIFTER, 1, "level shifter of vpos"),
    "MN24": (N, "sb", "ibias", "vss", "vss", SINK, 2, "level shifter's sink"),
    "MN8": (N, "t5", "ibias", "vss", "vss", SINK, 2, "the follower's tail"),
    "MN5": (N, "ya", "sa", "t5", "vss", PAIR, 1, "input pair, gate vrep shifted"),
    "MN6": (N, "yb", "sb", "t5", "vss", PAIR, 1, "input pair, gate vpos shifted"),
    "MP5": (P, "ya", "g8", "vdd", "vdd", SOURCE, 2, "folding source"),
    "MP6": (P, "yb", "g8", "vdd", "vdd", SOURCE, 2, "folding source"),
    "MP18": (P, "wa", "vcp", "ya", "vdd", CASCODE_FOLLOWER, 1, "folding cascode"),
    "MP19": (P, "wb", "vcp", "yb", "vdd", CASCODE_FOLLOWER, 1, "folding cascode"),
    "MN27": (N, "wa", "wa", "vss", "vss", AMPLIFIER_MIRROR, 1, "folded mirror, diode"),
    "MN25": (N, "wb", "wa", "vss", "vss", AMPLIFIER_MIRROR, 1, "folded mirror, output"),
    "MN30": (N, "g7", "wb", "vss", "vss", AMPLIFIER_MIRROR, 2, "second stage, MP7's driver"),
    "MP23": (P, "g7", "g8", "vdd", "vdd", SOURCE, 4, "second stage load"),
    "C7": (MIM, "g7", "wb", None, None, "mim", 1, "Miller capacitor"),
    "MP7": (P, "vpos", "g7", "vdd", "vdd", "pass", 1, "follower output, feeds the core"),
    # vpos decoupling
    "CP": (MIM, "vpos", "vss", None, None, "mim", None, "vpos decoupling capacitor"),
}
SECTIONS = (("mirrors", "MN7", "MP13"), ("reference and replica", "MN11", "MP10"),
            ("cascode bias of both amplifiers", "MP21", "MN28"),
            ("replica loop amplifier, folded cascode and a common-source stage", "MN19", "C10"),
            ("follower: level shifters, folded cascode, a common-source stage and MP7", "MN21", "MP7"),
            ("vpos decoupling", "CP", "CP"))
TRANSCONDUCTOR_SIZED = ("MN11", "MN12", "MN3", "MN4", "MP3", "MP4")


class GeneratorError(ValueError):
    """A generator that can't be sized, or a design record that lacks what the generator needs, with the field."""


@dataclass(frozen=True)
class Part:
    name: str
    model: str
    w: float
    l: float
    units: int
    role: str

    @property
    def kit_model(self):
        return f"sky130_fd_pr__{self.model}"

    @property
    def capacitor(self):
        return self.model == MIM

    @property
    def farads(self):
        return MIM_DENSITY * self.w * self.l * self.units if self.capacitor else 0.0


@dataclass(frozen=True)
class Generator:
    parts: dict

    def __getitem__(self, name):
        return self.parts[name]

    def nets(self, name):
        """Drain, gate, source and bulk of a device, or the two plates of a capacitor."""
        entry = TOPOLOGY[name]
        return tuple(net for net in entry[1:5] if net is not None)


# SIZING

def mim_units(farads, side=MIM_MAX_SIDE):
    """Square units of `side` um that make at least `farads`."""
    if not math.isfinite(farads) or farads <= 0:
        raise GeneratorError(f"bias_generator.CP: the vpos capacitor can't be drawn from {farads!r} F (the phase "
                             f"budget's vpos_capacitor)")
    return math.ceil(farads / (MIM_DENSITY * side * side) - 1e-9)


def pass_width(cold, l, current, room):
    """The narrowest pass device of length `l` whose table drop at ss, -40 C with its gate at vss carries `current`
    within `room`: (w, drop)."""
    for w in PASS_WIDTHS:
        try:
            drop = laws.triode_drop(cold, w, l, sizing.VDD_MIN, current)
        except laws.LawError:
            continue
        if drop <= room:
            return w, drop
    raise GeneratorError(f"no pass device of L {l:g} um up to W {PASS_WIDTHS[-1]:g} um carries {current * 1e6:.3g} uA "
                         f"within {room * 1e3:.1f} mV at ss, -40 C")


def size(tables, result, figures, high=sizing.IBIAS_LIMITS[1]):
    """Every part of the generator: the fixed units above, the pass devices from the tables and the capacitors."""
    if result.structure.name != STRUCTURE:
        raise GeneratorError(f"the bias generator is drawn for the {STRUCTURE} structure, not {result.structure.name}")
    for figure in figures:
        value = figure.get("vpos_capacitor")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise GeneratorError(f"bias_generator.CP: the phase budget's vpos_capacitor at {figure.get('corner')}, "
                                 f"{figure.get('temperature')} C is {value!r}, so the vpos capacitor can't be sized")
    cold = tables[P, "ss", -40]
    room = result.window["room"]
    replica = high * sizing.REPLICA_SHARE
    currents = {"MP10": replica * 1.1, "MP7": replica * result.units * 1.1}
    capacitor = max(figure["vpos_capacitor"] for figure in figures)
    parts = {}
    core = {"MN1": result.lower_n, "MN2": result.upper_n, "MP1": result.lower_p, "MP2": result.upper_p}
    drops = {}
    for name, (model, *_, fixed, count, role) in TOPOLOGY.items():
        if fixed == "pass":
            w, drops[name] = pass_width(cold, PASS_L[name], currents[name], room)
            l = PASS_L[name]
        elif fixed == "mim":
            side = MILLER_SIDES.get(name, MIM_MAX_SIDE)
            w = l = float(side)
            if count is None:
                count = mim_units(capacitor, side)
        elif isinstance(fixed, str):
            w, l = core[fixed]
        else:
            w, l = fixed
        parts[name] = Part(name, model, float(w), float(l), count, role)
    return Generator(parts), {"vpos_capacitor_f": capacitor, "drops": drops, "room": room}


# RECORD

def record_tables(generator, sized):
    """The [bias_generator.*] tables of the design record."""
    tables = []
    for name, part in generator.parts.items():
        entries = {"model": part.model, "w": part.w, "l": part.l, "units": part.units, "role": part.role}
        if part.capacitor:
            entries["capacitance_f"] = part.farads
        if name == "CP":
            entries["needed_f"] = sized["vpos_capacitor_f"]
        if name in sized["drops"]:
            entries["drop_v"] = sized["drops"][name]
        tables.append((f"bias_generator.{name}", entries))
    return tables


def read(path):
    """The generator's parts from a design record; a missing or garbled field stops with its name."""
    path = Path(path)
    data = records.read_toml(path, GeneratorError)
    section = data.get("bias_generator")
    if not isinstance(section, dict):
        raise GeneratorError(f"{path}: no [bias_generator] tables")
    structure = data.get("structure", {}).get("name") if isinstance(data.get("structure"), dict) else None
    if structure != STRUCTURE:
        raise GeneratorError(f"{path}: structure.name is {structure!r}; the bias generator is drawn for "
                             f"'{STRUCTURE}'")
    parts = {}
    for name, (model, *_, fixed, count, role) in TOPOLOGY.items():
        where = f"bias_generator.{name}"
        entry = section.get(name)
        if not isinstance(entry, dict):
            raise GeneratorError(f"{path}: missing table [{where}]")
        if entry.get("model") != model:
            raise GeneratorError(f"{path}: {where}.model is {entry.get('model')!r}, the generator needs '{model}'")
        values = {}
        for key in ("w", "l"):
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise GeneratorError(f"{path}: {where}.{key} must be a positive number in um, not {value!r}")
            values[key] = float(value)
        units = entry.get("units")
        if isinstance(units, bool) or not isinstance(units, int) or units < 1:
            raise GeneratorError(f"{path}: {where}.units must be a whole number of 1 or more, not {units!r}")
        if model != MIM and (values["l"] < 0.35 or values["w"] < 0.42):
            raise GeneratorError(f"{path}: {where} is {values['w']:g}/{values['l']:g} um, under the kit's 0.42/0.35 um")
        if isinstance(fixed, str) and fixed in records.CORE_DEVICES:
            # the reference and the replica are units of the core, or the loops hold the wrong current
            core = (records.number(data, ("transconductor", fixed, "w"), path, GeneratorError),
                    records.number(data, ("transconductor", fixed, "l"), path, GeneratorError))
            if (values["w"], values["l"]) != core:
                raise GeneratorError(f"{path}: {where} is {values['w']:g}/{values['l']:g} um, but it is a unit of "
                                     f"transconductor.{fixed}, {core[0]:g}/{core[1]:g} um")
        parts[name] = Part(name, model, values["w"], values["l"], units, str(entry.get("role", role)))
    return Generator(parts)


def adopt_pass_devices(result, generator, sized, low=sizing.IBIAS_LIMITS[0]):
    """Put the generator's MP7 and MP10 into the sizing's window, with the rule that each leaks under a tenth of its
    least current (W4), so that the leakage run and the record use them."""
    least = low * sizing.REPLICA_SHARE
    for name, current in (("MP7", least * result.units), ("MP10", least)):
        key = name.lower()
        result.window.update({f"{key}_w": generator[name].w, f"{key}_l": generator[name].l,
                              f"{key}_drop": sized["drops"][name],
                              f"{key}_leak_limit": sizing.PASS_LEAKAGE_SHARE * current})


# LOOPS
# The tool's small-signal model of both loops, from the tables at each device's operating point: a folded first
# stage (gm1 into node z), a Miller-compensated second stage onto the pass device's gate, and the pass device into
# its load (vpos with the core and CP, or the replica's two nodes). Devices longer than the tables' 8 um (the
# current sources) are read at 8 um with their W/L kept, which overstates their drain conductance.

FILTER_CAPACITORS = 2 * sizing.FILTER_C   # F on vm while settle is high (W9)
TABLE_L_MAX = max(devices.LENGTHS)
SHIFTER_GAIN = 0.85                        # a source follower with its bulk on vss; body effect at VSB 0.3 to 0.7 V
FREQUENCIES = np.logspace(0, 9, 1801)      # Hz


def sink_share():
    """One SINK on ibias as a share of Ibias: its W/L against MN7's eight lower units at Ibias/8 each."""
    lower = MIRROR_N_LOWER[0] / MIRROR_N_LOWER[1]
    return SINK[0] / SINK[1] / lower / 8


def source_share():
    """One SOURCE on g8 as a share of Ibias: its W/L against MP8's lower unit at Ibias/8."""
    lower = MIRROR_P_LOWER[0] / MIRROR_P_LOWER[1]
    return SOURCE[0] / SOURCE[1] / lower / 8


def _device(tables, model, corner, temperature, size, current, vds, units=1):
    """gm, gds, cgg and cdd of `units` devices of one size sharing `current`, from the tables."""
    w, l = size
    if l > TABLE_L_MAX:
        w, l = w * TABLE_L_MAX / l, TABLE_L_MAX
    table = tables[model, corner, temperature]
    each = current / units
    values = {}
    for column in ("gm", "gds", "cgg", "cdd"):
        values[column] = units * float(laws.curve_values(table, w, l, abs(vds), each, column))
    return values


def _amplifier(tables, corner, temperature, first_tail, folding, second, second_size, gate_load, miller, pair,
               mirror):
    """Small-signal figures of a loop amplifier: gm1, node z (conductance, capacitance) and the second stage."""
    pair_dev = _device(tables, N, corner, temperature, pair, first_tail / 2, 0.4)
    folded = max(folding - first_tail / 2, 1e-3 * folding)
    mirror_dev = _device(tables, N, corner, temperature, mirror, folded, 0.3)
    stage = _device(tables, N, corner, temperature, second_size[0], second, 0.5, second_size[1])
    load = _device(tables, P, corner, temperature, SOURCE, second, 0.5, max(1, round(second / (folding or 1))))
    return {"gm1": pair_dev["gm"], "g_z": 2 * mirror_dev["gds"], "c_z": mirror_dev["cdd"] * 2 + stage["cgg"],
            "gm2": stage["gm"], "g_2": stage["gds"] + load["gds"], "c_2": gate_load + stage["cdd"] + load["cdd"],
            "c_c": miller}


def _stage_response(amp, s):
    """v(gate) / v(input) of the two stages at complex frequency s, with its sign at DC positive."""
    a = amp["g_z"] + s * (amp["c_z"] + amp["c_c"])
    b = -s * amp["c_c"]
    c = amp["gm2"] - s * amp["c_c"]
    d = amp["g_2"] + s * (amp["c_2"] + amp["c_c"])
    return amp["gm1"] * c / (a * d - b * c)


def _margin(transfer, at_dc):
    """Crossover (Hz) and phase margin (deg) of a loop gain sampled on FREQUENCIES, with `at_dc` its real value at
    s = 0, which sets the phase it starts from; a loop that never falls through 1 returns (nan, nan)."""
    magnitude = np.abs(transfer)
    phase = np.unwrap(np.angle(transfer * np.sign(at_dc)))
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if magnitude[0] < 1 or not below.size:
        return math.nan, math.nan
    at = below[0]
    share = math.log(magnitude[at]) / (math.log(magnitude[at]) - math.log(magnitude[at + 1]))
    crossover = math.exp(math.log(FREQUENCIES[at]) + share * (math.log(FREQUENCIES[at + 1]) - math.log(FREQUENCIES[at])))
    margin = 180 + math.degrees(phase[at] + share * (phase[at + 1] - phase[at]))
    return crossover, margin


def loop_point(tables, result, drawn, corner, temperature, vdd, ibias, settle=False):
    """Both loops at one condition: the pass devices' small-signal figures, the loop gains' DC value, poles,
    crossover and margin, and the open-loop vpos pole."""
    fits = {}
    currents = np.array([ibias * 0.98, ibias, ibias * 1.02])
    span = tuple(limit * sizing.REPLICA_SHARE for limit in sizing.IBIAS_LIMITS)
    n = sizing.stack_figures(tables[N, corner, temperature], [(result.lower_n, result.upper_n)], currents,
                             result.units, fits, every_current=True, span=span)
    p = sizing.stack_figures(tables[P, corner, temperature], [(result.lower_p, result.upper_p)], currents,
                             result.units, fits, every_current=True, forward=result.structure.forward(temperature),
                             span=span)
    replica = ibias * sizing.REPLICA_SHARE
    vm, vrep = float(n.voltage[0, 1]), float(n.voltage[0, 1] + p.voltage[0, 1])
    g_n = 0.04 * replica / float(n.voltage[0, 2] - n.voltage[0, 0])
    g_p = 0.04 * replica / float(p.voltage[0, 2] - p.voltage[0, 0])
    room = max(vdd - vrep, devices.VDS[0])
    sink, source = sink_share() * ibias, source_share() * ibias

    # replica loop
    mp10 = _device(tables, P, corner, temperature, (drawn["MP10"].w, drawn["MP10"].l), replica, room)
    replica_amp = _amplifier(tables, corner, temperature, sink, source, 2 * source,
                             ((drawn["MN29"].w, drawn["MN29"].l), drawn["MN29"].units), mp10["cgg"],
                             drawn["C10"].farads, PAIR, AMPLIFIER_MIRROR)
    gates = sum(_device(tables, model, corner, temperature, core, replica, 0.3)["cgg"]
                for model, core in ((N, result.lower_n), (N, result.upper_n), (P, result.lower_p), (P, result.upper_p)))
    c_vm = gates + _device(tables, N, corner, temperature, PAIR, sink / 2, 0.4)["cgg"] + (FILTER_CAPACITORS if settle else 0.0)
    c_vrep = mp10["cdd"] + _device(tables, N, corner, temperature, SHIFTER, 2 * sink, 0.4)["cgg"]
    s = np.concatenate([[0.0], 2j * math.pi * FREQUENCIES])
    top = g_p + mp10["gds"] + s * c_vrep
    middle = g_p + g_n + s * c_vm
    replica_gain = mp10["gm"] * g_p / (top * middle - g_p * g_p)
    replica_loop = _stage_response(replica_amp, s) * replica_gain
    replica_poles = np.roots([c_vrep * c_vm, (g_p + mp10["gds"]) * c_vm + (g_p + g_n) * c_vrep,
                              (g_p + mp10["gds"]) * (g_p + g_n) - g_p * g_p]) / (2 * math.pi)

    # vpos loop
    core = ibias * sizing.REPLICA_SHARE * result.units
    mp7 = _device(tables, P, corner, temperature, (drawn["MP7"].w, drawn["MP7"].l), core, room)
    follower_amp = _amplifier(tables, corner, temperature, 2 * sink, 2 * source, 4 * source,
                              ((drawn["MN30"].w, drawn["MN30"].l), drawn["MN30"].units), mp7["cgg"],
                              drawn["C7"].farads, PAIR, AMPLIFIER_MIRROR)
    # vpos moves the P stacks' sources against gates and wells that stay put, so the core's conductance there is
    # its diode conductance times its triode device's n_body (1 + gmbs/gm)
    slope = float(np.ravel(laws.fit(tables[P, corner, temperature], *result.lower_p, span,
                                    vsb=-result.structure.forward(temperature)).n_body)[0])
    g_vpos = result.units * slope * g_p + mp7["gds"]
    c_vpos = drawn["CP"].farads + mp7["cdd"] + _device(tables, N, corner, temperature, SHIFTER, 2 * sink, 0.4)["cgg"]
    vpos_node = 1 / (g_vpos + s * c_vpos)
    vpos_loop = SHIFTER_GAIN * _stage_response(follower_amp, s) * mp7["gm"] * vpos_node

    found = {"corner": corner, "temperature": temperature, "vdd": vdd, "ibias": ibias, "settle": settle,
             "vrep": vrep, "vm": vm, "vpos_pole_hz": g_vpos / (2 * math.pi * c_vpos), "g_vpos": g_vpos,
             "g_core": g_vpos - mp7["gds"],
             "c_vpos": c_vpos}
    for name, loop, amp in (("replica", replica_loop, replica_amp), ("vpos", vpos_loop, follower_amp)):
        crossover, margin = _margin(loop[1:], loop[0].real)
        found.update({
            f"{name}_gain_db": 20 * math.log10(abs(loop[0])), f"{name}_crossover_hz": crossover,
            f"{name}_margin_deg": margin,
            f"{name}_dominant_hz": amp["g_z"] * amp["g_2"] / (amp["gm2"] * amp["c_c"]) / (2 * math.pi),
            f"{name}_second_hz": amp["gm2"] / (amp["c_2"] + amp["c_z"]) / (2 * math.pi),
            f"{name}_zero_hz": amp["gm2"] / amp["c_c"] / (2 * math.pi),
        })
    found["replica_poles_hz"] = tuple(sorted(float(abs(pole)) for pole in replica_poles))
    found["g_p_units"] = result.units * g_p
    found["gm7"], found["gm10"], found["gm1_follower"] = mp7["gm"], mp10["gm"], follower_amp["gm1"]
    found["transfer"] = {"vpos": vpos_loop[1:], "replica": replica_loop[1:], "vpos_node": vpos_node[1:]}
    return found


def z_vpos(point, frequency):
    """|Z_vpos| with the vpos loop closed at `frequency`, and its phase in degrees (negative: capacitive)."""
    transfer = point["transfer"]
    at = lambda values: complex(np.interp(math.log(frequency), np.log(FREQUENCIES), values.real)
                                + 1j * np.interp(math.log(frequency), np.log(FREQUENCIES), values.imag))
    impedance = at(transfer["vpos_node"]) / (1 + at(transfer["vpos"]))
    return abs(impedance), math.degrees(np.angle(impedance))


def vpos_lead(share_p, gs_p, impedance, phase_deg):
    """The integrator's phase lead from vpos: the P share of gm turned by atan(gs |Z|), a lead when Z is
    capacitive."""
    angle = math.degrees(math.atan(gs_p * impedance))
    return share_p * angle * (1 if phase_deg < 0 else -1)


def needed_capacitor(share_p, gs_p, ugf_hz, lead_deg=sizing.PHASE_VPOS_DEG):
    """The vpos capacitor that holds share_p * atan(gs |Z|) to `lead_deg` at the unity-gain frequency."""
    if not 0 < share_p <= 1 or gs_p <= 0 or ugf_hz <= 0:
        raise GeneratorError(f"bias_generator.CP: the vpos capacitor can't be sized from a P share of {share_p!r}, "
                             f"gs {gs_p!r} S and f_u {ugf_hz!r} Hz")
    if lead_deg / share_p >= 90:
        return 0.0
    return gs_p / (2 * math.pi * ugf_hz * math.tan(math.radians(lead_deg / share_p)))


# FIGURES

LOOP_CORNERS = (("ss", -40), ("ff", 125))   # where the loop-break bench runs
LOOP_SUPPLIES = (1.2, 1.8)
LOOP_CURRENTS = (0.1e-6, 1e-6, 3e-6)
MARGIN_DEG = 60.0
BUDGETS = {                                 # the plan's supply budget at Ibias 1 uA, uA
    "MP8 through MN9": 0.125,
    "MP9 into the reference": 0.25,
    "MP10 into the replica": 0.25,
    "follower tail and driver": 0.25,
    "replica loop amplifier": 0.0625,
    "vcp bias (the plan's MP9 cascode and MN10 gate bias line)": 1 / 32,
    "n-well driver (not built, at its budget)": 1 / 32,
    "MP7 into the core": 1.1,
}
SUPPLY_LIMIT_UA = 2.2


def supply_lines(drawn, units=sizing.UNITS):
    """Each branch's current from vdd as a share of Ibias, from the unit ratios."""
    sink, source = sink_share(), source_share()
    count = lambda name: drawn[name].units
    return {
        "MP8 through MN9": 1 / 8,
        "MP9 into the reference": sizing.REPLICA_SHARE,
        "MP10 into the replica": sizing.REPLICA_SHARE,
        "follower tail and driver": source * (count("MP5") + count("MP6") + count("MP23"))
        + sink * (count("MN22") + count("MN24")),
        "replica loop amplifier": source * (count("MP15") + count("MP16") + count("MP22")),
        "vcp bias (the plan's MP9 cascode and MN10 gate bias line)": sink * count("MN28"),
        "n-well driver (not built, at its budget)": sizing.WELL_DRIVER_SHARE,
        "MP7 into the core": units * sizing.REPLICA_SHARE,
    }


def budget_misses(lines_ua, budgets=BUDGETS, limit=SUPPLY_LIMIT_UA):
    """The budget lines that a set of branch currents (uA at Ibias 1 uA) passes, and the total against the limit;
    a line missing from either side is a miss too."""
    misses = []
    for name in budgets:
        if name not in lines_ua:
            misses.append(f"{name}: no figure")
        elif not math.isfinite(lines_ua[name]):
            misses.append(f"{name}: {lines_ua[name]!r} is not a current")
        elif lines_ua[name] > budgets[name]:
            misses.append(f"{name}: {lines_ua[name]:.4g} uA against its {budgets[name]:g} uA budget")
    unknown = sorted(set(lines_ua) - set(budgets))
    misses += [f"{name}: not a budget line" for name in unknown]
    total = sum(value for value in lines_ua.values() if math.isfinite(value))
    if total > limit:
        misses.append(f"total {total:.4g} uA against the {limit:g} uA of supply_current")
    return misses


def mp9_drift(tables, corner, temperature, vmref, ibias=sizing.GAIN_IBIAS):
    """MP9's current from 1.2 to 1.8 V in percent, at its real drain voltage vmref. The composite's upper unit holds
    the lower unit's drain at about n UT ln(1 + m), m the ratio of their W/L, and passes the supply step to it
    through its own gain."""
    current = ibias * sizing.REPLICA_SHARE / drawn_units("MP9")
    ut = devices.thermal_voltage(temperature)
    span = tuple(limit * sizing.REPLICA_SHARE / drawn_units("MP9") for limit in sizing.IBIAS_LIMITS)
    slope = float(np.ravel(laws.fit(tables[P, corner, temperature], *MIRROR_P_LOWER, span).n)[0])
    ratio = (MIRROR_P_UPPER[0] / MIRROR_P_UPPER[1]) / (MIRROR_P_LOWER[0] / MIRROR_P_LOWER[1])
    inner = slope * ut * math.log(1 + ratio)
    lower = current * math.exp(-inner / ut) / (ut * (1 - math.exp(-inner / ut)))
    shifts = []
    for vdd in (1.2, 1.8):
        upper = _device(tables, P, corner, temperature, MIRROR_P_UPPER, current, vdd - vmref - inner)
        shifts.append(upper["gds"] / (upper["gm"] + upper["gds"] + lower))
    return 100 * lower / current * 0.6 * sum(shifts) / 2


def drawn_units(name):
    return TOPOLOGY[name][6]


def loop_figures(tables, result, drawn, corners=LOOP_CORNERS, supplies=LOOP_SUPPLIES, currents=LOOP_CURRENTS,
                 say=None):
    """loop_point at every condition of the loop-break bench, settle low and high."""
    found = []
    for corner, temperature in corners:
        for vdd in supplies:
            for ibias in currents:
                for settle in (False, True):
                    found.append(loop_point(tables, result, drawn, corner, temperature, vdd, ibias, settle))
        if say:
            say(f"loops: {corner}, {temperature} C done")
    return found


def vpos_figures(tables, result, drawn, figures):
    """|Z_vpos(f_u)| with the vpos loop closed and the lead it gives, at every corner and temperature at Ibias
    1 uA and 1.2 V."""
    found = []
    for figure in figures:
        point = loop_point(tables, result, drawn, figure["corner"], figure["temperature"], sizing.VDD_MIN,
                           sizing.GAIN_IBIAS)
        impedance, phase = z_vpos(point, figure["ugf_hz"])
        gs_p = point["g_core"]
        found.append({"corner": figure["corner"], "temperature": figure["temperature"], "ugf_hz": figure["ugf_hz"],
                      "z_vpos_ohm": impedance, "z_phase_deg": phase, "share_p": figure["share_p"],
                      "lead_deg": vpos_lead(figure["share_p"], gs_p, impedance, phase),
                      "vpos_pole_hz": point["vpos_pole_hz"], "needed_f": figure["vpos_capacitor"],
                      "drift_mp9_pct": mp9_drift(tables, figure["corner"], figure["temperature"], figure["vm"])})
    return found


def _where(point):
    return (f"{point['corner']}, {point['vdd']:g} V, {point['temperature']} C, {point['ibias'] * 1e6:g} uA, settle "
            f"{'high' if point['settle'] else 'low'}")


def least(points, key):
    """The point of least `key`; a nan (no crossover) counts as least, and the first of a tie wins."""
    if not points:
        raise GeneratorError("no loop figures to rank")
    chosen = points[0]
    for point in points[1:]:
        value, best = point[key], chosen[key]
        if (math.isnan(value) and not math.isnan(best)) or value < best:
            chosen = point
    return chosen


def figure_tables(loops, vpos, drawn):
    """The record's tables of the tool's loop, vpos and supply figures."""
    tables = []
    for name, title in (("vpos", "vpos_loop"), ("replica", "replica_loop")):
        worst = least(loops, f"{name}_margin_deg")
        crossovers = [point[f"{name}_crossover_hz"] for point in loops]
        tables.append((f"bias_generator.{title}", {
            "margin_least_deg": worst[f"{name}_margin_deg"], "margin_least_at": _where(worst),
            "margin_limit_deg": MARGIN_DEG, "meets": bool(worst[f"{name}_margin_deg"] >= MARGIN_DEG),
            "crossover_least_hz": min(crossovers), "crossover_greatest_hz": max(crossovers),
            "gain_least_db": min(point[f"{name}_gain_db"] for point in loops),
            "note": "the tool's small-signal model from the tables; `make generator` gives the loop-break figures"}))
    widest = max(vpos, key=lambda row: row["z_vpos_ohm"])
    leads = [row["lead_deg"] for row in vpos]
    tables.append(("bias_generator.vpos", {
        "capacitor_needed_f": max(row["needed_f"] for row in vpos),
        "capacitor_drawn_f": drawn["CP"].farads,
        "z_vpos_greatest_ohm": widest["z_vpos_ohm"], "z_phase_deg": widest["z_phase_deg"],
        "z_at": f"{widest['corner']}, {widest['temperature']} C, 1.2 V, Ibias 1 uA, at f_u",
        "lead_least_deg": min(leads), "lead_greatest_deg": max(leads), "lead_assumed_deg": sizing.PHASE_VPOS_DEG,
        "pole_open_least_hz": min(row["vpos_pole_hz"] for row in vpos),
        "drift_mp9_greatest_pct": max(row["drift_mp9_pct"] for row in vpos)}))
    lines = supply_lines(drawn)
    tables.append(("bias_generator.supply", {
        **{_key(name): share * sizing.GAIN_IBIAS * 1e6 for name, share in lines.items()},
        "total_ua": sum(lines.values()) * sizing.GAIN_IBIAS * 1e6, "limit_ua": SUPPLY_LIMIT_UA,
        "note": "uA at Ibias 1 uA from the unit ratios; the n-well driver is not built and stands at its budget"}))
    return tables


def _key(name):
    return re.sub(r"[^a-z0-9]+", "_", name.split(" (")[0].lower()).strip("_") + "_ua"


def report_lines(loops, vpos, drawn):
    for name, title in (("vpos", "vpos loop (MP7)"), ("replica", "replica loop (MP10)")):
        worst = least(loops, f"{name}_margin_deg")
        state = "meets" if worst[f"{name}_margin_deg"] >= MARGIN_DEG else "CAN'T MEET"
        yield (f"{title}: least margin {worst[f'{name}_margin_deg']:.1f} deg at {_where(worst)} against "
               f"{MARGIN_DEG:g} deg: {state}")
        for point in loops:
            if point["settle"] and name == "vpos":
                continue
            yield (f"  {_where(point)}: gain {point[f'{name}_gain_db']:.1f} dB, poles "
                   f"{point[f'{name}_dominant_hz']:.3g} and {point[f'{name}_second_hz']:.3g} Hz, zero "
                   f"{point[f'{name}_zero_hz']:.3g} Hz (right half-plane), "
                   + (f"vpos pole {point['vpos_pole_hz']:.3g} Hz, " if name == "vpos" else
                      "replica poles " + " and ".join(f"{pole:.3g}" for pole in point["replica_poles_hz"]) + " Hz, ")
                   + f"crossover {point[f'{name}_crossover_hz']:.3g} Hz, margin {point[f'{name}_margin_deg']:.1f} deg")
    for row in vpos:
        sign = "capacitive, a lead" if row["z_phase_deg"] < 0 else "inductive, a lag"
        yield (f"vpos at {row['corner']}, {row['temperature']} C, 1.2 V, 1 uA: open-loop pole "
               f"{row['vpos_pole_hz']:.3g} Hz, |Z_vpos(f_u)| {row['z_vpos_ohm']:.0f} ohm at {row['z_phase_deg']:+.1f} deg "
               f"({sign}) gives {row['lead_deg']:+.2f} deg against the {sizing.PHASE_VPOS_DEG:+g} deg assumed; MP9's "
               f"drift from 1.2 to 1.8 V {row['drift_mp9_pct']:.2f} %")
    yield (f"vpos capacitor: {drawn['CP'].units} units of {drawn['CP'].w:g} x {drawn['CP'].l:g} um "
           f"({drawn['CP'].farads * 1e12:.1f} pF)")
    lines = supply_lines(drawn)
    yield "supply at Ibias 1 uA, line by line against the plan's budget:"
    for name, share in lines.items():
        value = share * sizing.GAIN_IBIAS * 1e6
        yield f"  {name:58} {value:7.4f} uA  budget {BUDGETS[name]:6.4g} uA  {'meets' if value <= BUDGETS[name] else 'OVER'}"
    total = sum(lines.values()) * sizing.GAIN_IBIAS * 1e6
    yield f"  {'total from vdd':58} {total:7.4f} uA  limit  {SUPPLY_LIMIT_UA:g} uA"


def recorded_lines(path):
    """The tool's figures that `altogm size` wrote into the record, to print beside the benches' figures."""
    data = records.read_toml(path, GeneratorError)
    value = lambda *keys: records.field(data, ("bias_generator",) + keys, path, GeneratorError)
    for title, name in (("vpos loop", "vpos_loop"), ("replica loop", "replica_loop")):
        yield (f"tool: {title} least margin {value(name, 'margin_least_deg'):.1f} deg at "
               f"{value(name, 'margin_least_at')}, crossovers {value(name, 'crossover_least_hz'):.3g} to "
               f"{value(name, 'crossover_greatest_hz'):.3g} Hz")
    yield (f"tool: abs(Z_vpos(f_u)) at most {value('vpos', 'z_vpos_greatest_ohm'):.0f} ohm at "
           f"{value('vpos', 'z_phase_deg'):+.1f} deg ({value('vpos', 'z_at')}), lead from vpos "
           f"{value('vpos', 'lead_least_deg'):+.2f} to {value('vpos', 'lead_greatest_deg'):+.2f} deg, open-loop vpos "
           f"pole at least {value('vpos', 'pole_open_least_hz'):.3g} Hz, MP9's drift at most "
           f"{value('vpos', 'drift_mp9_greatest_pct'):.2f} %")
    yield (f"tool: supply at Ibias 1 uA {value('supply', 'total_ua'):.3f} uA from the unit ratios, "
           f"limit {value('supply', 'limit_ua'):g} uA")
