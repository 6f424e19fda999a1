import math
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from altogm import devices, generator, kit, netlists, record as records, sizing
from altogm.prediction import (IBIAS, _device, driven_cores, instance, law_lines, read_echoes, read_run_table,
                               replica_lines)

SUPPLIES = (1.2, 1.5, 1.8)      # V
HOLD_GAIN = 1000                # of the ideal drivers standing in for the follower and the replica loop
REPLICA_TOLERANCE = 0.02        # the replica's current may fall this far below its share before the block fails
FOLLOWER_TOLERANCE = 0.005      # V, vpos against vrep
INDUCTOR_H = 1e9                # the integrator's DC path to vm
SWEEP = (1e3, 1e9, 20)          # Hz, from, to, points a decade
GAIN_POINT = min(IBIAS, key=lambda value: abs(value - sizing.GAIN_IBIAS))
FLAT_POINTS = [IBIAS[column] for column in sizing.flat_columns(IBIAS, *sizing.IBIAS_LIMITS)]
SIMULATED = ("MP8", "MP9", "MP10", "core")   # supply branches the bench runs; every other branch is a budget
LOOP_TOLERANCE = 0.005          # V, the replica's vm against vmref where the core shares vpos
# The cell's loop amplifier has two stages and holds vm within a few tens of uV of vmref; a gain of 1000 left
# 0.7 mV, 3% of the replica's current at 0.1 uA
LOOP_GAIN = 1e5                 # of the ideal amplifier of the lead structure's loop
QUIET_POLE_HZ = 1e-3            # of the low-pass behind the loop amplifier and the AC-quiet copies
QUIET_OHM = 1e6
LEAD_INTEGRATOR_POINTS = (IBIAS[0], GAIN_POINT, IBIAS[-1])
# drain, gate, source and bulk of each unit of the composite mirrors, as the generator wires them, with MP13's
# drain on f9 so that v9 reads MP9's current into vmref
COMPOSITE_PINS = {part: tuple({"vss": "0", "vmref": "f9"}.get(net, net) for net in generator.TOPOLOGY[part][1:5])
                  for part in sizing.SHARED_PARTS}


class AttemptError(RuntimeError):
    """A bench result that can't be read, or a record that lacks what the bench needs."""


# RECORD

@dataclass(frozen=True)
class Bias:
    """What the bench takes from the record beyond the core: the structure and the supply devices."""
    structure: sizing.Structure
    mp7_w: float
    mp10_w: float
    driver_floor: float
    mp7_l: float = sizing.FOLLOWER_L
    mp10_l: float = sizing.PASS_L
    mp13: tuple = None                # w, l in um and units of MP9's cascode
    composites: tuple = ()            # (name, model, w, l, units) of each composite mirror unit, lead only
    vpos_cp: tuple = None             # w, l in um and units of the vpos capacitor, lead only


def bias_of(record):
    path = Path(record.path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise AttemptError(f"{path}: can't read the design record ({error})") from None

    def field(*keys, default=None):
        value = data
        for key in keys:
            if not isinstance(value, dict) or key not in value:
                if default is not None:
                    return default
                raise AttemptError(f"{path}: missing key '{'.'.join(keys)}'")
            value = value[key]
        return value

    def number(*keys, default=None):
        value = field(*keys, default=default)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise AttemptError(f"{path}: {'.'.join(keys)} must be a number, not {value!r}")
        return float(value)

    def size(*keys, default=None):
        value = number(*keys, default=default)
        if value <= 0:
            raise AttemptError(f"{path}: {'.'.join(keys)} must be positive, not {value:g}")
        return value

    name = field("structure", "name")
    if name not in sizing.STRUCTURES:
        raise AttemptError(f"{path}: structure.name '{name}' is not one of {', '.join(sizing.STRUCTURES)}")
    cascoded = name in ("cascode", "lead")
    if record.cascodes != cascoded:
        raise AttemptError(f"{path}: transconductor.cascodes is {str(record.cascodes).lower()}, but the {name} "
                           f"structure {'has' if cascoded else 'has no'} cascodes")
    lead = ("", 0.0)
    if name == "lead":
        if record.lead is None:
            raise AttemptError(f"{path}: the lead structure needs transconductor.lead and [transconductor.CL]")
        node = field("structure", "lead_node")
        if node != record.lead.node:
            raise AttemptError(f"{path}: structure.lead_node is {node!r}, but transconductor.lead is "
                               f"'{record.lead.node}'")
        lead = (record.lead.node, record.lead.w)
    well = (0.0,) * len(devices.TEMPERATURES)
    if record.p_well == "vnw":
        well = tuple(number("structure", f"forward_{sizing.temperature_key(t)}_v") for t in devices.TEMPERATURES)
    gate = (0.0, 0.0)
    if record.cascodes:
        gate = (number("structure", "cascode_n_ut"), number("structure", "cascode_p_ut"))
    try:
        structure = sizing.Structure(name, well, gate, lead)
    except sizing.SizingError as error:
        raise AttemptError(f"{path}: {error}") from None
    if structure.p_well != record.p_well:
        raise AttemptError(f"{path}: transconductor.p_well is '{record.p_well}', but the {name} structure puts the "
                           f"P bulks on {structure.p_well}")

    def count(*keys):
        value = field(*keys)
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise AttemptError(f"{path}: {'.'.join(keys)} must be a whole number of 1 or more, not {value!r}")
        return value

    if structure.shared:
        mp10 = (size("bias_generator", "MP10", "w"), size("bias_generator", "MP10", "l"))
        composites = []
        for part, (model, _, _, _) in sizing.SHARED_PARTS.items():
            given = field("bias_generator", part, "model")
            if given != model:
                raise AttemptError(f"{path}: bias_generator.{part}.model is {given!r}, the bench needs '{model}'")
            composites.append((part, model, size("bias_generator", part, "w"), size("bias_generator", part, "l"),
                               count("bias_generator", part, "units")))
        model = field("bias_generator", "CP", "model")
        if model != records.LEAD_MODEL:
            raise AttemptError(f"{path}: bias_generator.CP.model is {model!r}, the vpos capacitor needs "
                               f"'{records.LEAD_MODEL}'")
        cp = (size("bias_generator", "CP", "w"), size("bias_generator", "CP", "l"),
              count("bias_generator", "CP", "units"))
        if min(cp[:2]) < kit.MIM_MIN_SIDE:
            raise AttemptError(f"{path}: bias_generator.CP is {cp[0]:g} by {cp[1]:g} um, under the kit's "
                               f"{kit.MIM_MIN_SIDE:g} um side")
        return Bias(structure, 0.0, mp10[0], 0.0, 0.0, mp10[1], None, tuple(composites), cp)

    mp10_w = mp10_l = 0.0
    if structure.regulated:
        mp10_w, mp10_l = size("bias_generator", "MP10", "w"), size("bias_generator", "MP10", "l", default=sizing.PASS_L)
    mp13 = None
    if structure.cascoded:
        model = field("bias_generator", "MP13", "model")
        if model != structure.mirror[0]:
            raise AttemptError(f"{path}: bias_generator.MP13.model is '{model}', MP9's cascode needs "
                               f"'{structure.mirror[0]}'")
        units = field("bias_generator", "MP13", "units")
        if isinstance(units, bool) or not isinstance(units, int) or units < 1:
            raise AttemptError(f"{path}: bias_generator.MP13.units must be a whole number of 1 or more, not {units!r}")
        mp13 = (size("bias_generator", "MP13", "w"), size("bias_generator", "MP13", "l"), units)
    floor = 0.0 if structure.regulated else sizing.DRIVER_FLOOR
    return Bias(structure, size("bias_generator", "MP7", "w"), mp10_w, floor,
                size("bias_generator", "MP7", "l", default=sizing.FOLLOWER_L), mp10_l, mp13)


# BENCH

def _units(name, model, drain, gate, source, bulk, w, l, count):
    return [_device(f"{name}_{unit}", model, drain, gate, source, bulk, w, l) for unit in range(count)]


def bench_deck(record, bias, corner, vdd, library, ibias=IBIAS, temperatures=devices.TEMPERATURES):
    """One deck for one corner and supply: the bias chain of the structure with ideal drivers, the core, a copy
    driven at its output, and the integrator at Ibias 1 uA."""
    structure = bias.structure
    mn1, mn2 = record["MN1"], record["MN2"]
    mirror_model, mirror_w, mirror_l = structure.mirror
    feed = "vmref" if structure.regulated else "vrep"
    mp8_share = sizing.MIRROR_UNITS["MN9"] / sizing.MIRROR_UNITS["MN7"]
    lines = [
        f"* altogm attempt bench, structure {structure.name}, corner {corner}, vdd {vdd} V, from {record.path}",
        f".lib {library} {corner}",
        ".include transconductor.spice",
        devices.ITERATION_LIMITS,
        f"vdd vdd 0 {vdd}",
        # mirror: MP8 takes its share of Ibias from an ideal sink, MP9 feeds the replica or the reference
        f"i8 g8 0 dc {ibias[0] * mp8_share:.6g}",
        *_units("MP8", mirror_model, "g8", "g8", "vdd", "vdd", mirror_w, mirror_l, sizing.MIRROR_UNITS["MP8"]),
        *_units("MP9", mirror_model, "c9" if structure.cascoded else "f9", "g8", "vdd", "vdd", mirror_w, mirror_l,
                sizing.MIRROR_UNITS["MP9"]),
    ]
    if structure.cascoded:
        mp13_w, mp13_l, mp13_units = bias.mp13
        lines += [
            # MP9's cascode, its gate bias ideal
            *_units("MP13", mirror_model, "f9", "g13", "c9", "vdd", mp13_w, mp13_l, mp13_units),
            f"bg13 g13 0 v = max(0, v(g8) - {sizing.MP9_CASCODE_DROP})",
        ]
    lines += [
        f"v9 f9 {feed} 0",
        *replica_lines(record, structure),
    ]
    if structure.regulated:
        lines += [
            _device("MN11", mn1.model, "xr", "vmref", "0", "0", mn1.w, mn1.l),
            _device("MN12", mn2.model, "yr" if structure.cascoded else "vmref", "vmref", "xr", "0", mn2.w, mn2.l),
        ]
        if structure.cascoded:
            mn13 = record["MN13"]
            lines.append(_device("MN15", mn13.model, "vmref", "vcn", "yr", "0", mn13.w, mn13.l))
        lines += [
            _device("MP10", "pfet_01v8_lvt", "vrep", "g10", "vdd", "vdd", bias.mp10_w, bias.mp10_l),
            f"bg10 g10 0 v = max(0, min(v(vdd), 0.6 + {HOLD_GAIN} * (v(vm) - v(vmref))))",
        ]
    lines += [
        # follower: MP7 with an ideal driver that reaches the structure's floor
        _device("MP7", "pfet_01v8_lvt", "d7", "g7", "vdd", "vdd", bias.mp7_w, bias.mp7_l),
        "v7 d7 vpos 0",
        f"bg7 g7 0 v = max({bias.driver_floor}, min(v(vdd), 0.6 + {HOLD_GAIN} * (v(vpos) - v(vrep))))",
        # MP7 and MP10 off, for their leakage, on a supply of their own so that vdd's current is the circuit's
        f"vddl vddl 0 {vdd}",
        "eleak lk 0 vrep 0 1",
        _device("ML7", "pfet_01v8_lvt", "lk7", "vddl", "vddl", "vddl", bias.mp7_w, bias.mp7_l),
        "vl7 lk7 lk 0",
        # ideal copies of vpos for the cores that are not the follower's load
        "evpos2 vpos2 0 vpos 0 1", "evpos3 vpos3 0 vpos 0 1",
    ]
    if structure.regulated:
        lines += [_device("ML10", "pfet_01v8_lvt", "lk10", "vddl", "vddl", "vddl", bias.mp10_w, bias.mp10_l),
                  "vl10 lk10 lk 0"]
    lines += [
        # the core on the follower is the one driven at its input
        *driven_cores(record, "vpos", "vpos2"),
        # integrator: 2 pF, its DC level held at vm through a large inductor
        "ein3 in3d 0 vm 0 1", "vin3 in3 in3d dc 0 ac 1",
        instance("x3", record, "in3", "out3", "vpos3", "0"),
        f"cload out3 0 {sizing.LOAD_F}",
        "em3 m3 0 vm 0 1", f"lhold out3 m3 {INDUCTOR_H}",
        ".control", "set num_threads=1", "set noaskquit",
    ]
    for temperature in temperatures:
        lines.append(f"option temp={temperature}")
        lines += law_lines(structure, temperature)
        for current in ibias:
            point = f"{corner} {vdd} {temperature} {current:.4g}"
            lines += [
                f"alter i8 = {current * mp8_share:.6g}",
                "op",
                f"echo altogm op {point} $&v(vrep) $&v(vm) $&v(vpos) $&v(g7) "
                f"{'$&v(g10)' if structure.regulated else '0'} $&i(vdd) $&i(vrb) $&i(v7) $&i(vs1) $&i(vl7) "
                f"{'$&i(vl10)' if structure.regulated else '0'} {'$&i(vfw)' if structure.p_well == 'vnw' else '0'} "
                "$&i(v9)",
                "ac lin 1 1 1",
                "let gm_all = -real(i(vout))",
                "let gm_n = real(i(vs1))",
                "let g_out = -real(i(vout2))",
                f"echo altogm ac {point} $&gm_all $&gm_n $&g_out",
                "destroy all",
            ]
            if current == GAIN_POINT:
                lines += [
                    f"ac dec {SWEEP[2]} {SWEEP[0]:g} {SWEEP[1]:g}",
                    "meas ac ugf when vdb(out3)=0 fall=1",
                    "let phase = 180 / pi * cph(-v(out3))",
                    "meas ac phase_deg find phase at=ugf",
                    # the held core at the same frequency, a second reading of the stacks' phase
                    "set ugf_value = $&ugf",
                    "set phase_value = $&phase_deg",
                    "ac lin 1 $ugf_value $ugf_value",
                    "let core_deg = 180 / pi * ph(-i(vout))",
                    f"echo altogm integrator {point} $ugf_value $phase_value $&core_deg",
                    "destroy all",
                ]
    lines += ["echo altogm attempt finished", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _quiet(net, source):
    """`net`, a copy of `source` behind an ideal low-pass at QUIET_POLE_HZ, buffered so that its load draws nothing
    through the resistor."""
    farads = 1 / (2 * math.pi * QUIET_OHM * QUIET_POLE_HZ)
    return [f"e{net}_in {net}_in 0 {source} 0 1", f"r{net} {net}_in {net}_lp {QUIET_OHM:g}",
            f"c{net} {net}_lp 0 {farads:.6g}", f"e{net} {net} 0 {net}_lp 0 1"]


def _core(name, record, nets):
    """A transconductor instance with every port on the net that `nets` names for it."""
    return f"{name} {' '.join(nets[port] for port in record.ports)} transconductor"


def lead_deck(record, bias, corner, vdd, library, ibias=IBIAS, temperatures=devices.TEMPERATURES):
    """One deck for one corner and supply of the lead structure: the composite mirrors from an ideal Ibias, the
    reference, the replica under MP10 with an ideal loop amplifier, the integrator's core on the real vpos with CP,
    a second integrator on an ideal vpos, and the cores driven at their input and output on AC-quiet bias."""
    structure = bias.structure
    mn1, mn2, mn13 = record["MN1"], record["MN2"], record["MN13"]
    cp_w, cp_l, cp_units = bias.vpos_cp
    load = sizing.LOAD_F
    hold = 1 / (2 * math.pi * QUIET_OHM * QUIET_POLE_HZ)
    quiet = {"vbn": "vmq", "vbp": "vmq", "vcn": "vcnq", "vcp": "vcpq", "vss": "0"}
    lines = [
        f"* altogm attempt bench, structure {structure.name}, corner {corner}, vdd {vdd} V, from {record.path}",
        f".lib {library} {corner}",
        ".include transconductor.spice",
        devices.ITERATION_LIMITS,
        f"vdd vdd 0 {vdd}",
        "",
        "* MIRRORS",
        f"iin 0 ibias dc {ibias[0]:.6g}",
    ]
    for part, model, w, l, units in bias.composites:
        lines += _units(part, model, *COMPOSITE_PINS[part], w, l, units)
    lines += [
        "v9 f9 vmref 0",
        "",
        "* REFERENCE AND REPLICA",
        _device("MN11", mn1.model, "xr", "vmref", "0", "0", mn1.w, mn1.l),
        _device("MN12", mn2.model, "yr", "vmref", "xr", "0", mn2.w, mn2.l),
        _device("MN15", mn13.model, "vmref", "vcn", "yr", "0", mn13.w, mn13.l),
        *replica_lines(record, structure),
        "",
        "* MP10 AND THE LOOP",
        # The real loop crosses over at 10 to 40 kHz, far below f_u (0.17 to 5 MHz), so the ideal amplifier sits
        # behind a low-pass at 1 mHz: the operating point is the loop's, and at f_u vpos sees CP alone.
        _device("MP10", "pfet_01v8_lvt", "vrep", "g10", "vdd", "vdd", bias.mp10_w, bias.mp10_l),
        f"bg10 g10_in 0 v = max(0, min(v(vdd), 0.6 + {LOOP_GAIN:g} * (v(vm) - v(vmref))))",
        f"r10 g10_in g10 {QUIET_OHM:g}",
        f"c10 g10 0 {hold:.6g}",
        *[f"XCP_{unit} vrep 0 sky130_fd_pr__{records.LEAD_MODEL} w={cp_w} l={cp_l}" for unit in range(cp_units)],
        "",
        "* MP10 OFF, ON A SUPPLY OF ITS OWN",
        f"vddl vddl 0 {vdd}",
        "eleak lk 0 vrep 0 1",
        _device("ML10", "pfet_01v8_lvt", "lk10", "vddl", "vddl", "vddl", bias.mp10_w, bias.mp10_l),
        "vl10 lk10 lk 0",
        "",
        # The replica's vm moves at f_u when the integrator's P stack moves vpos, while the cell's filters hold vbn
        # and vbp still there, so every core takes its bias from copies of vm and vrep that are quiet at AC.
        "* AC-QUIET BIAS",
        *_quiet("vmq", "vm"),
        *_quiet("vposq", "vrep"),
        "ecnq vcnq vmq vcn vm 1", "ecpq vcpq vmq vcp vm 1", "enwq vnwq vposq vnw vrep 1",
        "",
        "* INTEGRATOR ON VPOS",
        "vcore vrep vpos 0",
        "vin3 in3 vmq dc 0 ac 0",
        _core("x3", record, {**quiet, "in": "in3", "out": "out3", "vpos": "vpos", "vnw": "vnw"}),
        f"cload out3 0 {load}",
        f"lhold out3 vmq {INDUCTOR_H:g}",
        "",
        "* INTEGRATOR ON AN IDEAL VPOS",
        _core("x4", record, {**quiet, "in": "in3", "out": "out4", "vpos": "vposq", "vnw": "vnwq"}),
        f"cideal out4 0 {load}",
        f"lideal out4 vmq {INDUCTOR_H:g}",
        "",
        "* CORES DRIVEN AT THE INPUT AND THE OUTPUT",
        "vin in1 vmq dc 0 ac 1",
        "vout out1 vmq dc 0 ac 0",
        _core("x1", record, {**quiet, "in": "in1", "out": "out1", "vpos": "vposq", "vnw": "vnwq", "vss": "s1"}),
        "vs1 s1 0 0",
        "vout2 out2 vmq dc 0 ac 1",
        _core("x2", record, {**quiet, "in": "vmq", "out": "out2", "vpos": "vposq", "vnw": "vnwq"}),
        "",
        ".control", "set num_threads=1", "set noaskquit",
    ]
    for temperature in temperatures:
        lines.append(f"option temp={temperature}")
        lines += law_lines(structure, temperature)
        for current in ibias:
            point = f"{corner} {vdd} {temperature} {current:.4g}"
            lines += [
                f"alter iin = {current:.6g}",
                "op",
                f"echo altogm op {point} $&v(vrep) $&v(vm) $&v(vmref) $&v(g10) $&i(vdd) $&i(vrb) $&i(vcore) "
                "$&i(vs1) $&i(vl10) $&i(vfw) $&i(v9)",
                "alter vin3 ac = 0", "alter vin ac = 1", "alter vout2 ac = 1",
                "ac lin 1 1 1",
                "let gm_all = -real(i(vout))",
                "let gm_n = real(i(vs1))",
                "let g_out = -real(i(vout2))",
                f"echo altogm ac {point} $&gm_all $&gm_n $&g_out",
                "destroy all",
            ]
            if current in LEAD_INTEGRATOR_POINTS:
                lines += [
                    "alter vin ac = 0", "alter vout2 ac = 0", "alter vin3 ac = 1",
                    f"ac dec {SWEEP[2]} {SWEEP[0]:g} {SWEEP[1]:g}",
                    "meas ac ugf when vdb(out3)=0 fall=1",
                    "meas ac ugf_ideal when vdb(out4)=0 fall=1",
                    "let phase = 180 / pi * cph(-v(out3))",
                    "let phase_ideal = 180 / pi * cph(-v(out4))",
                    "meas ac phase_deg find phase at=ugf",
                    "meas ac phase_ideal_deg find phase_ideal at=ugf_ideal",
                    "set ugf_value = $&ugf",
                    "set phase_value = $&phase_deg",
                    "set ugf_ideal_value = $&ugf_ideal",
                    "set phase_ideal_value = $&phase_ideal_deg",
                    # the held core at the ideal integrator's f_u, a second reading of the stacks' phase
                    "alter vin3 ac = 0", "alter vin ac = 1",
                    "ac lin 1 $ugf_ideal_value $ugf_ideal_value",
                    "let core_deg = 180 / pi * ph(-i(vout))",
                    f"echo altogm integrator {point} $ugf_value $phase_value $&core_deg $ugf_ideal_value "
                    "$phase_ideal_value",
                    "destroy all",
                ]
    lines += ["echo altogm attempt finished", ".endc", ".end"]
    return "\n".join(lines) + "\n"


OP_FIELDS = ("vrep", "vm", "vpos", "g7", "g10", "i_vdd", "i_replica", "i_mp7", "i_n", "leak_mp7", "leak_mp10",
             "i_well", "i_mp9")
AC_FIELDS = ("gm", "gm_n", "g_out")
INTEGRATOR_FIELDS = ("ugf", "phase_deg", "core_deg")
KINDS = {"op": OP_FIELDS, "ac": AC_FIELDS, "integrator": INTEGRATOR_FIELDS}
LEAD_OP_FIELDS = ("vrep", "vm", "vmref", "g10", "i_vdd", "i_replica", "i_core", "i_n", "leak_mp10", "i_well", "i_mp9")
LEAD_INTEGRATOR_FIELDS = INTEGRATOR_FIELDS + ("ugf_ideal", "phase_ideal_deg")
LEAD_KINDS = {"op": LEAD_OP_FIELDS, "ac": AC_FIELDS, "integrator": LEAD_INTEGRATOR_FIELDS}


def parse_log(text, corner, vdd, ibias=IBIAS, temperatures=devices.TEMPERATURES, shared=False):
    """Figures of every bench point from an ngspice log (of lead_deck where `shared`); a missing, doubled or garbled
    point raises."""
    kinds = LEAD_KINDS if shared else KINDS
    integrated = LEAD_INTEGRATOR_POINTS if shared else (GAIN_POINT,)
    found = read_echoes(text, kinds, (str, float, int, float), AttemptError)
    points = {}
    for temperature in temperatures:
        for current in ibias:
            key = (corner, float(vdd), temperature, float(f"{current:.4g}"))
            point = found.get(key, {})
            wanted = {"op", "ac"} | ({"integrator"} if current in integrated else set())
            if set(point) != wanted:
                raise AttemptError(f"no {' and '.join(sorted(wanted - set(point)))} figures for {corner}, {vdd} V, "
                                   f"{temperature} C, {current:.4g} A")
            figures = {}
            for part in point.values():
                figures.update(part)
            # ngspice reports a source's current into its positive node
            for name in ("i_vdd", "i_well"):
                figures[name] = -figures[name]
            points[key] = figures
    if len(found) != len(points):
        raise AttemptError(f"{len(found) - len(points)} points printed that the bench did not ask for")
    return points


def simulate(record, bias, folder, library=None, corners=devices.CORNERS, supplies=SUPPLIES, ibias=IBIAS, jobs=None,
             say=print, temperatures=devices.TEMPERATURES):
    """Run the bench, one ngspice process for each corner and supply side by side."""
    library = library or kit.model_library()
    folder = Path(folder)
    netlist = netlists.render_transconductor(record)
    runs = [(corner, vdd) for corner in corners for vdd in supplies]
    shared = bias.structure.shared
    write = lead_deck if shared else bench_deck

    def one(run):
        corner, vdd = run
        where = folder / f"{corner}_{vdd:g}v"
        deck = write(record, bias, corner, vdd, library, ibias, temperatures)
        devices.run_ngspice(deck, where, [], "altogm attempt finished", files={"transconductor.spice": netlist})
        say(f"attempt bench: {corner}, {vdd:g} V done")
        return parse_log((where / "run.log").read_text(), corner, vdd, ibias, temperatures, shared)

    points = {}
    with ThreadPoolExecutor(max_workers=jobs or min(len(runs), devices.default_jobs())) as pool:
        for result in pool.map(one, runs):
            points.update(result)
    return points


# FIGURES

def figures(points, bias, ibias=IBIAS):
    """The attempt's figures at each corner, supply and temperature."""
    structure = bias.structure
    if structure.shared:
        return lead_figures(points, bias, ibias)
    top, bottom = max(ibias), min(ibias)
    share = sizing.REPLICA_SHARE
    budgets = sum(budget_branches(structure).values())
    conditions = sorted({key[:3] for key in points})
    found = []
    for corner, vdd, temperature in conditions:
        at = lambda current: points[corner, vdd, temperature, float(f"{current:.4g}")]
        high, low, middle = at(top), at(bottom), at(GAIN_POINT)
        per_ibias = [at(current)["gm"] / current for current in FLAT_POINTS]
        gain = middle["gm"] / middle["g_out"]
        finite_gain = math.degrees(math.atan(1 / gain))
        error = middle["phase_deg"] + 90
        found.append({
            "corner": corner, "vdd": vdd, "temperature": temperature,
            "vrep_top": high["vrep"], "room_top": vdd - high["vrep"],
            "replica_error_top": high["i_replica"] / (top * share) - 1,
            "follower_error_top": high["vpos"] - high["vrep"],
            "gate_mp7_top": high["g7"], "gate_mp10_top": high["g10"],
            "vrep_bottom": low["vrep"], "gate_mp7_bottom": low["g7"], "gate_mp10_bottom": low["g10"],
            "leak_mp7": low["leak_mp7"], "leak_mp10": low["leak_mp10"], "core_bottom": low["i_mp7"],
            "spread_pct": float(sizing.spread_pct(per_ibias)),
            "gain_db": 20 * math.log10(gain), "share_p": 1 - middle["gm_n"] / middle["gm"],
            "supply_ua": (middle["i_vdd"] + budgets * GAIN_POINT) * 1e6,
            "supply_measured_ua": middle["i_vdd"] * 1e6, "mp9_ua": middle["i_mp9"] * 1e6,
            "probes_ua": (middle["leak_mp7"] + middle["leak_mp10"]) * 1e6,
            "ugf_hz": middle["ugf"], "phase_deg": middle["phase_deg"],
            "lead_finite_gain": finite_gain, "lead_core": error - finite_gain, "core_deg": middle["core_deg"],
            "well_current": max(at(current)["i_well"] for current in ibias),
        })
    return found


def lead_figures(points, bias, ibias=IBIAS):
    """The lead structure's figures at each corner, supply and temperature: its phase is the integrator's on the
    real vpos, with the vpos part measured and not budgeted."""
    top, bottom = max(ibias), min(ibias)
    share = sizing.REPLICA_SHARE
    budgets = sum(budget_branches(bias.structure).values())
    found = []
    for corner, vdd, temperature in sorted({key[:3] for key in points}):
        at = lambda current: points[corner, vdd, temperature, float(f"{current:.4g}")]
        high, low, middle = at(top), at(bottom), at(GAIN_POINT)
        per_ibias = [at(current)["gm"] / current for current in FLAT_POINTS]
        gain = middle["gm"] / middle["g_out"]
        finite_gain = math.degrees(math.atan(1 / gain))
        found.append({
            "corner": corner, "vdd": vdd, "temperature": temperature,
            "vrep_top": high["vrep"], "room_top": vdd - high["vrep"],
            "replica_error_top": high["i_replica"] / (top * share) - 1,
            "loop_error_top": high["vm"] - high["vmref"], "vmref_top": high["vmref"],
            "gate_mp10_top": high["g10"],
            "vrep_bottom": low["vrep"], "gate_mp10_bottom": low["g10"],
            "leak_mp10": low["leak_mp10"], "carried_bottom": low["i_replica"] + low["i_core"],
            "reference_error_bottom": low["i_mp9"] / (bottom * share) - 1,
            "replica_error_bottom": low["i_replica"] / (bottom * share) - 1,
            "loop_error_bottom": low["vm"] - low["vmref"],
            "spread_pct": float(sizing.spread_pct(per_ibias)),
            "gain_db": 20 * math.log10(gain), "share_p": 1 - middle["gm_n"] / middle["gm"],
            "supply_ua": (middle["i_vdd"] + budgets * GAIN_POINT) * 1e6,
            "supply_measured_ua": middle["i_vdd"] * 1e6, "mp9_ua": middle["i_mp9"] * 1e6,
            "core_ua": middle["i_core"] * 1e6, "probes_ua": middle["leak_mp10"] * 1e6,
            "ugf_hz": middle["ugf"], "phase_deg": middle["phase_deg"],
            "lead_finite_gain": finite_gain, "lead_core": middle["phase_ideal_deg"] + 90 - finite_gain,
            "lead_vpos": middle["phase_deg"] - middle["phase_ideal_deg"], "core_deg": middle["core_deg"],
            "ugf_ideal_hz": middle["ugf_ideal"],
            "phase_bottom_deg": low["phase_deg"], "phase_top_deg": high["phase_deg"],
            "well_current": max(at(current)["i_well"] for current in ibias),
        })
    return found


def budget_branches(structure):
    """The supply branches that the bench does not run, each as a share of Ibias."""
    return {name: share for name, share in sizing.supply_branches(structure).items() if name not in SIMULATED}


def phase_total(figure, structure):
    """The integrator's whole phase: the bench's own where the lead structure's integrator sits on the real vpos,
    else the bench's on an ideal vpos with the vpos capacitor's budgeted lead added."""
    return figure["phase_deg"] if structure.shared else figure["phase_deg"] + sizing.PHASE_VPOS_DEG


def works(figure):
    """At Ibias 3 uA the replica carries at least 98% of its share, and vpos lies within 5 mV of vrep (the follower)
    or the replica's vm within 5 mV of vmref (the lead structure's loop)."""
    if "loop_error_top" in figure:
        held = abs(figure["loop_error_top"]) <= LOOP_TOLERANCE
    else:
        held = abs(figure["follower_error_top"]) <= FOLLOWER_TOLERANCE
    return figure["replica_error_top"] >= -REPLICA_TOLERANCE and held


def worst(found, key, least=False, value=None):
    """The condition at which `key` is greatest (or least), and its figure; the first condition wins a tie."""
    if not found:
        raise AttemptError("no figures to rank")
    value = value or (lambda figure: figure[key])
    chosen = found[0]
    for figure in found[1:]:
        if (value(figure) < value(chosen)) if least else (value(figure) > value(chosen)):
            chosen = figure
    return chosen


def where(figure):
    return f"{figure['corner']}, {figure['vdd']:g} V, {figure['temperature']} C"


def ugf_drift(found):
    """100 (max / min - 1) of the unity-gain frequency over the supplies, at each corner and temperature."""
    drifts = {}
    for figure in found:
        drifts.setdefault((figure["corner"], figure["temperature"]), []).append(figure["ugf_hz"])
    for key, values in drifts.items():
        if len(values) < 2:
            raise AttemptError(f"the unity-gain frequency at {key[0]}, {key[1]} C was run at one supply only")
    return {key: 100 * (max(values) / min(values) - 1) for key, values in drifts.items()}


def mp9_drift(found):
    """100 (I(1.8 V) / I(1.2 V) - 1) of MP9's current at Ibias 1 uA, at each corner and temperature."""
    currents = {}
    for figure in found:
        currents.setdefault((figure["corner"], figure["temperature"]), {})[figure["vdd"]] = figure["mp9_ua"]
    drifts = {}
    for key, values in currents.items():
        low, high = min(SUPPLIES), max(SUPPLIES)
        if low not in values or high not in values:
            raise AttemptError(f"MP9's current at {key[0]}, {key[1]} C lacks the {low:g} or the {high:g} V run")
        drifts[key] = 100 * (values[high] / values[low] - 1)
    return drifts


def summary(found, bias):
    """The attempt's lines at each figure's worst condition."""
    structure = bias.structure
    if structure.shared:
        yield from lead_summary(found, bias)
        return
    for figure in found:
        figure["phase_total_deg"] = phase_total(figure, structure)
    high = worst(found, "vrep_top")
    tight = worst(found, "room_top", least=True)
    gain = worst(found, "gain_db", least=True)
    spread = worst(found, "spread_pct")
    share = worst(found, "share_p")
    supply = worst(found, "supply_ua")
    phase = worst(found, "phase_total_deg", value=lambda figure: abs(figure["phase_total_deg"] + 90))
    failing = [figure for figure in found if not works(figure)]
    hot = [figure for figure in found if figure["corner"] == "ff" and figure["temperature"] == max(devices.TEMPERATURES)]
    yield f"structure {structure.name}: {sizing.STRUCTURES[structure.name]}"
    if structure.cascoded:
        offsets = [structure.cascode_offsets(temperature) for temperature in devices.TEMPERATURES]
        n_mv, p_mv = ("/".join(f"{1e3 * pair[side]:.0f}" for pair in offsets) for side in (0, 1))
        yield (f"cascode gates: vcn = vm + {structure.gate[0]:g} UT, vcp = vm - {structure.gate[1]:g} UT from ideal "
               f"sources ({n_mv} and {p_mv} mV at {'/'.join(map(str, devices.TEMPERATURES))} C); MP9's cascode gate "
               f"{sizing.MP9_CASCODE_DROP:g} V under MP8's")
    yield (f"headroom: vrep {high['vrep_top']:.3f} V at {where(high)}, Ibias 3 uA; least room under vdd "
           f"{tight['room_top'] * 1e3:.0f} mV at {where(tight)} (replica current {100 * tight['replica_error_top']:+.1f} %,"
           f" vpos less vrep {tight['follower_error_top'] * 1e3:+.1f} mV, MP7 gate {tight['gate_mp7_top']:.3f} V"
           + (f", MP10 gate {tight['gate_mp10_top']:.3f} V" if structure.regulated else "") + ")")
    yield (f"works at {len(found) - len(failing)} of {len(found)} conditions"
           + (": fails at " + "; ".join(where(figure) for figure in failing) if failing else ""))
    yield f"dc_gain: {gain['gain_db']:.1f} dB at {where(gain)}, Ibias 1 uA"
    yield f"gm_flatness: {spread['spread_pct']:.1f} % at {where(spread)}"
    yield f"P share of gm: {share['share_p']:.2f} at {where(share)}, Ibias 1 uA"
    yield (f"supply_current: {supply['supply_ua']:.2f} uA at {where(supply)}, of which {supply['supply_measured_ua']:.2f}"
           f" uA simulated and the rest the plan's budgets ({', '.join(budget_branches(structure))}); the leakage "
           f"probes ML7 and ML10 draw {supply['probes_ua'] * 1e3:.1f} nA there from a supply of their own, which is "
           "not counted")
    yield (f"phase_at_ugf: {phase['phase_total_deg']:.2f} deg at {where(phase)} ({phase['ugf_hz'] / 1e6:.3g} MHz), of "
           f"which finite gain {phase['lead_finite_gain']:+.2f}, the stacks {phase['lead_core']:+.2f}, vpos "
           f"{sizing.PHASE_VPOS_DEG:+.2f} (the capacitor's budget, vpos ideal here); layout not counted until extraction")
    yield from drift_lines(found, "MP9 and the core; MN9, the follower and the replica loop ideal")
    for figure in sorted(hot, key=lambda figure: figure["vdd"]):
        yield (f"ff, {figure['vdd']:g} V, 125 C, Ibias 0.1 uA: vrep {figure['vrep_bottom']:.3f} V, MP7 gate "
               f"{figure['gate_mp7_bottom']:.3f} V, MP7 off leaks {figure['leak_mp7'] * 1e9:.1f} nA against the core's "
               f"{figure['core_bottom'] * 1e9:.1f} nA"
               + (f", MP10 gate {figure['gate_mp10_bottom']:.3f} V, MP10 off leaks {figure['leak_mp10'] * 1e9:.1f} nA"
                  if structure.regulated else ""))
    if structure.p_well == "vnw":
        yield from well_lines(found, structure)


def spoken(values):
    """1.2, 1.5 and 1.8 for (1.2, 1.5, 1.8)."""
    words = [f"{value:g}" for value in values]
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def drift_lines(found, parts):
    """The unity-gain frequency's drift over the supplies that were run, and MP9's current from the lowest to the
    highest supply; a figure the run can't give is said to be missing, never printed as zero."""
    supplies = sorted({figure["vdd"] for figure in found})
    if len(supplies) < 2:
        yield f"ugf_supply_drift: not computed, the bench ran at {spoken(supplies)} V only"
    else:
        drift = ugf_drift(found)
        drift_at = max(drift, key=drift.get)
        yield (f"ugf_supply_drift: {drift[drift_at]:.2f} % at {drift_at[0]}, {drift_at[1]} C, over {spoken(supplies)} "
               f"V ({parts})")
    low, high = min(SUPPLIES), max(SUPPLIES)
    if low in supplies and high in supplies:
        mirror = mp9_drift(found)
        mirror_at = max(mirror, key=lambda key: abs(mirror[key]))
        yield (f"MP9's current from {low:g} to {high:g} V at Ibias 1 uA: {mirror[mirror_at]:+.2f} % at {mirror_at[0]}, "
               f"{mirror_at[1]} C, the figure the tool gives as MP9's share of the drift")
    else:
        yield (f"MP9's current from {low:g} to {high:g} V at Ibias 1 uA: not computed, the bench ran at "
               f"{spoken(supplies)} V")


def well_lines(found, structure):
    for temperature in sorted({figure["temperature"] for figure in found}):
        rows = [figure for figure in found if figure["temperature"] == temperature]
        most = worst(rows, "well_current", value=lambda figure: abs(figure["well_current"]))
        yield (f"n-well at {temperature} C: forward {structure.forward(temperature):+.3f} V, well current at most "
               f"{most['well_current'] * 1e12:+.3g} pA at {where(most)} (positive out of the wells)")


def lead_summary(found, bias):
    """The lead structure's lines at each figure's worst condition."""
    structure = bias.structure
    high = worst(found, "vrep_top")
    tight = worst(found, "room_top", least=True)
    gain = worst(found, "gain_db", least=True)
    spread = worst(found, "spread_pct")
    share = worst(found, "share_p")
    supply = worst(found, "supply_ua")
    phase = worst(found, "phase_deg", value=lambda figure: abs(figure["phase_deg"] + 90))
    phase_bottom = worst(found, "phase_bottom_deg", value=lambda figure: abs(figure["phase_bottom_deg"] + 90))
    phase_top = worst(found, "phase_top_deg", value=lambda figure: abs(figure["phase_top_deg"] + 90))
    reference = worst(found, "reference_error_bottom", value=lambda figure: abs(figure["reference_error_bottom"]))
    replica = worst(found, "replica_error_bottom", value=lambda figure: abs(figure["replica_error_bottom"]))
    failing = [figure for figure in found if not works(figure)]
    hot = [figure for figure in found if figure["corner"] == "ff" and figure["temperature"] == max(devices.TEMPERATURES)]
    offsets = [structure.cascode_offsets(temperature) for temperature in devices.TEMPERATURES]
    n_mv, p_mv = ("/".join(f"{1e3 * pair[side]:.0f}" for pair in offsets) for side in (0, 1))
    yield f"structure {structure.name}: {sizing.STRUCTURES[structure.name]}"
    yield (f"bias: Ibias from an ideal source into the composite mirrors MN7/MN16, MN9/MN10, MP8/MP14 and MP9/MP13; "
           f"vcn = vm + {structure.gate[0]:g} UT and vcp = vm - {structure.gate[1]:g} UT from ideal sources ({n_mv} and "
           f"{p_mv} mV at {'/'.join(map(str, devices.TEMPERATURES))} C); MP10's gate from an ideal amplifier behind a "
           f"{QUIET_POLE_HZ * 1e3:g} mHz low-pass")
    yield (f"headroom: vrep {high['vrep_top']:.3f} V at {where(high)}, Ibias 3 uA; least room under vdd "
           f"{tight['room_top'] * 1e3:.0f} mV at {where(tight)} (replica current {100 * tight['replica_error_top']:+.1f} %,"
           f" vm less vmref {tight['loop_error_top'] * 1e3:+.2f} mV, MP10 gate {tight['gate_mp10_top']:.3f} V)")
    yield (f"works at {len(found) - len(failing)} of {len(found)} conditions"
           + (": fails at " + "; ".join(where(figure) for figure in failing) if failing else ""))
    yield f"dc_gain: {gain['gain_db']:.1f} dB at {where(gain)}, Ibias 1 uA"
    yield f"gm_flatness: {spread['spread_pct']:.1f} % at {where(spread)}"
    yield f"P share of gm: {share['share_p']:.2f} at {where(share)}, Ibias 1 uA"
    yield (f"supply_current: {supply['supply_ua']:.2f} uA at {where(supply)}, of which {supply['supply_measured_ua']:.2f}"
           f" uA simulated (MP8, MP9, and MP10 with the replica and the core's {supply['core_ua']:.3f} uA) and the rest "
           f"the plan's budgets ({', '.join(budget_branches(structure))}); the leakage probe ML10 draws "
           f"{supply['probes_ua'] * 1e3:.1f} nA there from a supply of its own, which is not counted")
    yield (f"phase_at_ugf: {phase['phase_deg']:.2f} deg at {where(phase)} ({phase['ugf_hz'] / 1e6:.3g} MHz) on the real "
           f"vpos, of which finite gain {phase['lead_finite_gain']:+.2f}, the stacks with cascodes and lead capacitor "
           f"{phase['lead_core']:+.2f}, vpos with CP {phase['lead_vpos']:+.2f} (measured, no budget added); layout not "
           "counted until extraction")
    yield (f"phase at Ibias 0.1 and 3 uA (not a row): {phase['phase_bottom_deg']:.2f} and {phase['phase_top_deg']:.2f} "
           f"deg at {where(phase)}; farthest from -90, {phase_bottom['phase_bottom_deg']:.2f} deg at "
           f"{where(phase_bottom)} (0.1 uA) and {phase_top['phase_top_deg']:.2f} deg at {where(phase_top)} (3 uA)")
    yield (f"X7, MP9's current against Ibias/4 at Ibias 0.1 uA: {100 * reference['reference_error_bottom']:+.2f} % at "
           f"{where(reference)}, the farthest of {len(found)} conditions (the replica there "
           f"{100 * reference['replica_error_bottom']:+.2f} % of its share); the replica's share at 0.1 uA at most "
           f"{100 * replica['replica_error_bottom']:+.2f} % at {where(replica)}, with vm "
           f"{replica['loop_error_bottom'] * 1e3:+.2f} mV off vmref")
    yield from drift_lines(found, "the mirrors, MP10 and the core; the loop amplifier ideal")
    for figure in sorted(hot, key=lambda figure: figure["vdd"]):
        yield (f"ff, {figure['vdd']:g} V, 125 C, Ibias 0.1 uA: vrep {figure['vrep_bottom']:.3f} V, MP10 gate "
               f"{figure['gate_mp10_bottom']:.3f} V, MP10 off leaks {figure['leak_mp10'] * 1e9:.1f} nA against the "
               f"{figure['carried_bottom'] * 1e9:.1f} nA it carries")
    yield from well_lines(found, structure)


def plot(points, bias, path):
    """gm/Ibias against Ibias at every corner, temperature and supply."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    figure = Figure(figsize=(13, 4))
    FigureCanvasAgg(figure)
    axes = figure.subplots(1, 3, sharey=True)
    colours = {-40: "tab:blue", 27: "tab:green", 125: "tab:red"}
    styles = {1.2: ":", 1.5: "--", 1.8: "-"}
    for axis, corner in zip(axes, devices.CORNERS):
        for (run_corner, vdd, temperature) in sorted({key[:3] for key in points}):
            if run_corner != corner:
                continue
            currents = sorted(key[3] for key in points if key[:3] == (run_corner, vdd, temperature))
            values = [points[run_corner, vdd, temperature, current]["gm"] / current for current in currents]
            axis.semilogx(np.array(currents) * 1e6, values, styles[vdd], color=colours[temperature],
                          label=f"{temperature} C, {vdd:g} V")
        axis.set_title(f"{corner}, {bias.structure.name}")
        axis.set_xlabel("Ibias (uA)")
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("gm / Ibias (1/V)")
    axes[-1].legend(fontsize=7, ncol=3)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
    return path


def table_text(found, structure, record):
    names = [name for name in found[0] if name not in ("corner", "vdd", "temperature")]
    lines = [f"# written by `altogm attempt`: the {structure.name} structure on the schematic at each condition",
             f"# record: {record.path} sha256 {record.digest}",
             "\t".join(["corner", "vdd_v", "temp_c"] + names)]
    for figure in found:
        lines.append("\t".join([figure["corner"], f"{figure['vdd']:g}", str(figure["temperature"])]
                               + [f"{figure[name]:.5g}" for name in names]))
    return "\n".join(lines) + "\n"


def read_table(path, record, corners=devices.CORNERS, supplies=SUPPLIES, temperatures=devices.TEMPERATURES):
    """The rows of an attempt.tsv written from `record`, one for each corner, supply and temperature, in order."""
    wanted = {(corner, float(vdd), temperature) for corner in corners for vdd in supplies
              for temperature in temperatures}
    rows = read_run_table(path, record, lambda row: (row["corner"], row["vdd_v"], int(row["temp_c"])), wanted,
                          "conditions", "make attempt", AttemptError)
    return [rows[key] for key in sorted(rows)]
