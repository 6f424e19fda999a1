import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from altogm import devices, laws, sizing

N, P, MIM = "nfet_01v8_lvt", "pfet_01v8_lvt", "cap_mim_m3_1"
STRUCTURE = "body"                   # the structure the generator is drawn for (doc/window.md)
PORTS = ("ibias", "vpos", "vm", "vrep", "vnw", "vdd", "vss")

# UNITS
# The N mirrors are composites: a lower unit under a wide upper unit with both gates on ibias, which holds the
# lower unit's drain at about 3 UT without a bias branch, so MN9 follows MN7 within 0.3% from 0.65 to 1.25 V.
MIRROR_N_LOWER = (4.0, 4.0)
MIRROR_N_UPPER = (64.0, 4.0)
# MP8 and MP9 are composites alike; the narrow lower unit keeps MP8's diode at 5 UT or more at ff, 125 C,
# 0.1 uA, where a 4/8 um unit sat at 3.7 UT and put the reference 4.5% high.
MIRROR_P_LOWER = (1.0, 8.0)
MIRROR_P_UPPER = (4.0, 2.0)
SINK = (2.5, 20.0)                   # one current sink on ibias, about Ibias/64; L of 20 um for its low DIBL
SOURCE = (0.42, 20.0)                # one current source on g8, about Ibias/47
AMPLIFIER_MIRROR = (1.0, 8.0)        # the folded N mirrors and the second stages
PAIR = (16.0, 4.0)
SHIFTER = (4.0, 4.0)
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
        raise GeneratorError(f"the vpos capacitor can't be drawn from {farads!r} F")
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
            w, l = w, PASS_L[name]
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
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise GeneratorError(f"{path}: can't read the design record ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise GeneratorError(f"{path}: garbled design record ({error})") from None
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
