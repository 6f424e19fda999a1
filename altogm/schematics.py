import itertools
import os
import re
import shutil
import subprocess
from pathlib import Path

from altogm import kit

CELL = "transconductor"
GENERATOR = "bias_generator"
DIRECTIONS = {"in": "in", "out": "out", "vbn": "in", "vbp": "in", "vpos": "inout", "vnw": "inout", "vss": "inout"}
PIN_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
FET_SYMBOLS = {"nfet_01v8_lvt": "sky130_fd_pr/nfet_01v8_lvt.sym", "pfet_01v8_lvt": "sky130_fd_pr/pfet_01v8_lvt.sym"}
MIM_SYMBOL = "sky130_fd_pr/cap_mim_m3_1.sym"
HEADER = ["v {xschem version=3.4.7 file_version=1.2}", "G {}"]
BLOCKS = ["V {}", "S {}", "E {}"]

# drain, gate and source, as in templates/transconductor.spice.j2
CONNECTIONS = {
    "MP1": ("np", "vbp", "vpos"),
    "MP2": ("out", "in", "np"),
    "MN2": ("out", "in", "nn"),
    "MN1": ("nn", "vbn", "vss"),
}

# The kit's FET symbols default nrd and nrs to 0.29 / W, where the netlist
# leaves them to the model's 0, so every one of these is set on each unit.
FET_DEFAULTS = {"nrd": 0, "nrs": 0, "sa": 0, "sb": 0, "sd": 0, "mult": 1}
COMPARED = ("w", "l", "nf", "ad", "as", "pd", "ps")

# The MIM symbol writes MF=@MF m=@MF, and the kit's capacitor takes w and l alone.
MIM_DEFAULTS = {"mf": 1, "m": 1}
MIM_COMPARED = ("w", "l")

# SCHEMATIC PLACEMENT
# xschem's y grows downwards. Unit columns are PITCH apart with their drain
# and source line at x + 20 and a bulk bus BULK_BUS to its right, past the
# symbols' size texts.
PITCH = 260
BULK_BUS = 100
ROWS = {"MP1": -330, "MP2": -210, "MN2": -90, "MN1": 30}
NODES = {"np": -270, "out": -150, "nn": -30}
RAILS = {"vpos": -390, "vss": 90}
INPUT_ROWS = {"vbp": -330, "in": -150, "vbn": 30}
WELL_PIN = (-40, -450)

# SYMBOL PLACEMENT
# each pin: its end, where its line meets the box, and its name inside the box
SYMBOL_PINS = {
    "in": ((-80, 0), (-60, 0), (-55, -6, 0)),
    "out": ((80, 0), (60, 0), (55, -6, 1)),
    "vbn": ((-80, 40), (-60, 40), (-55, 34, 0)),
    "vbp": ((-80, -40), (-60, -40), (-55, -46, 0)),
    "vpos": ((0, -80), (0, -60), (-10, -55, 0)),
    "vnw": ((40, -80), (40, -60), (30, -55, 0)),
    "vss": ((0, 80), (0, 60), (-8, 43, 0)),
}
BOX = 60

# BIAS GENERATOR
# Each section of the netlist is a column and each device a row of its units,
# every unit's pins ending on labels of their nets. A FET's drain and source
# are the symbol's top and bottom pins (the other way round for a pfet), and
# a capacitor's plates c0 and c1 are its top and bottom pins.
GENERATOR_DIRECTIONS = {"ibias": "in", "vpos": "out", "vm": "out", "vrep": "out", "vnw": "in",
                        "vdd": "inout", "vss": "inout"}
ROW = 160
STUB = 20                   # from a drain, source or plate pin out to its label
SECTION_GAP = 200
PORT_COLUMN = -320
PORT_PITCH = 60
TITLE_ROW = -140
GENERATOR_SYMBOL_PINS = {
    "ibias": ((-80, -20), (-60, -20), (-55, -26, 0)),
    "vpos": ((80, -40), (60, -40), (55, -46, 1)),
    "vm": ((80, 0), (60, 0), (55, -6, 1)),
    "vrep": ((80, 40), (60, 40), (55, 34, 1)),
    "vnw": ((-80, 20), (-60, 20), (-55, 14, 0)),
    "vdd": ((0, -80), (0, -60), (-10, -55, 0)),
    "vss": ((0, 80), (0, 60), (-8, 43, 0)),
}


class SchematicError(RuntimeError):
    """A schematic that can't be netlisted or doesn't match its netlist, with the reason."""


def ports(record):
    """Each port of the record's transconductor and its direction, in the order of the .subckt line."""
    return {port: DIRECTIONS[port] for port in record.ports}


def bulk(name, record):
    return "vss" if name.startswith("MN") else record.p_well


def _note(record_name, cell=CELL):
    return f"{cell}: written by `altogm schematic` from {record_name}, do not edit"


def _text(text, x, y, size, flip=0, attributes=""):
    return f"T {{{text}}} {x} {y} 0 {flip} {size} {size} {{{attributes}}}"


def _segment(kind, x1, y1, x2, y2, attributes):
    # endpoints in the order that xschem saves them, so that a save in xschem changes nothing
    (x1, y1), (x2, y2) = sorted([(x1, y1), (x2, y2)])
    return f"{kind} {x1} {y1} {x2} {y2} {{{attributes}}}"


def _instance(symbol, x, y, attributes, rotation=0, flip=0):
    return f"C {{{symbol}}} {x} {y} {rotation} {flip} {{{attributes}}}"


def _fet(name, unit, device):
    defaults = " ".join(f"{key}={value}" for key, value in FET_DEFAULTS.items())
    return (f"name={name}_{unit} W={device.w} L={device.l} nf=1 {kit.diffusion_text(device.w)} {defaults} "
            f"model={device.model} spiceprefix=X")


def _mim(name, unit, part):
    return f"name={name}_{unit} W={part.w} L={part.l} MF={MIM_DEFAULTS['mf']} model={part.model} spiceprefix=X"


class _Sheet:
    """Wires and instances of a schematic, its labels numbered in the order they are placed."""

    def __init__(self):
        self.wires, self.instances = [], []
        self.numbers = itertools.count(1)

    def wire(self, x1, y1, x2, y2, net):
        self.wires.append(_segment("N", x1, y1, x2, y2, f"lab={net}"))

    def label(self, x, y, net, right=False):
        attributes = f"name=l{next(self.numbers)} sig_type=std_logic lab={net}"
        self.instances.append(_instance("lab_pin.sym", x, y, attributes, 2 if right else 0))

    def text(self, texts):
        return "\n".join(HEADER + ["K {}"] + BLOCKS + texts + self.wires + self.instances) + "\n"


def render_schematic(record, record_name=None):
    """The xschem schematic of the transconductor: one kit FET per unit, each unit's stack a column."""
    record_name = record_name or record.path
    if record.cascodes or record.lead is not None:
        raise SchematicError(f"{record_name}: the transconductor's schematic is drawn without cascodes and lead "
                             f"capacitors so far, and this record has them (transconductor.cascodes)")
    units = record["MN1"].units
    texts = [_text(_note(record_name), -160, -560, 0.4),
             _text(f"{units} identical units per core device; the input drives the saturated devices MN2 and MP2",
                   -160, -520, 0.3)]
    sheet = _Sheet()
    wire, label, instances = sheet.wire, sheet.label, sheet.instances

    # PORTS
    for number, (port, direction) in enumerate(ports(record).items(), 1):
        attributes = f"name=p{number} lab={port}"
        if direction == "in":
            instances.append(_instance(PIN_SYMBOLS[direction], -140, INPUT_ROWS[port], attributes))
        elif direction == "out":
            right = (units - 1) * PITCH + BULK_BUS + 80
            instances.append(_instance(PIN_SYMBOLS[direction], right, NODES[port], attributes))
        elif port in RAILS:
            instances.append(_instance(PIN_SYMBOLS[direction], -40, RAILS[port], attributes, 0, 1))
            wire(-40, RAILS[port], 20, RAILS[port], port)
        else:
            instances.append(_instance(PIN_SYMBOLS[direction], *WELL_PIN, attributes, 0, 1))

    # UNIT COLUMNS
    for unit in range(units):
        x = unit * PITCH
        line = x + 20
        bus = line + BULK_BUS
        for name, y in ROWS.items():
            _, gate, _ = CONNECTIONS[name]
            instances.append(_instance(FET_SYMBOLS[record[name].model], x, y, _fet(name, unit, record[name])))
            label(x - 20, y, gate)
            wire(line, y, bus, y, bulk(name, record))

        # stack, split at each named node
        wire(line, RAILS["vpos"], line, ROWS["MP1"] - 30, "vpos")
        for net, y in NODES.items():
            wire(line, y - 30, line, y, net)
            wire(line, y, line, y + 30, net)
            label(line, y, net, right=True)
        wire(line, ROWS["MN1"] + 30, line, RAILS["vss"], "vss")

        # bulk buses and rails
        # A P bulk on vnw stops short of the vpos rail and is named by a label of its own.
        well = record.p_well
        if well == "vpos":
            wire(bus, RAILS["vpos"], bus, ROWS["MP1"], "vpos")
        else:
            label(bus, ROWS["MP1"], well, right=True)
        wire(bus, ROWS["MP1"], bus, ROWS["MP2"], well)
        wire(bus, RAILS["vss"], bus, ROWS["MN1"], "vss")
        wire(bus, ROWS["MN1"], bus, ROWS["MN2"], "vss")
        for net, y in RAILS.items():
            tied = net == "vss" or well == "vpos"
            if tied:
                wire(line, y, bus, y, net)
            if unit + 1 < units:
                wire(bus if tied else line, y, line + PITCH, y, net)

    return sheet.text(texts)


def _symbol(cell, directions, placements, record_name):
    corners = [(-BOX, -BOX), (BOX, -BOX), (BOX, BOX), (-BOX, BOX)]
    lines = [_segment("L 4", *start, *end, "") for start, end in zip(corners, corners[1:] + corners[:1])]
    boxes, texts = [], []
    for port, direction in directions.items():
        (x, y), edge, (text_x, text_y, flip) = placements[port]
        lines.append(_segment("L 4", x, y, *edge, ""))
        boxes.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir={direction}}}")
        texts.append(_text(port, text_x, text_y, 0.2, flip))
    texts += [_text("@symname", 0, 12, 0.2, attributes="hcenter=true"),
              _text("@name", 65, -80, 0.2),
              _text(_note(record_name, cell), -BOX, 95, 0.1, attributes="hide=instance")]
    symbol = 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}'
    return "\n".join(HEADER + [symbol] + BLOCKS + lines + boxes + texts) + "\n"


def render_symbol(record, record_name=None):
    return _symbol(CELL, ports(record), SYMBOL_PINS, record_name or record.path)


def render_generator_schematic(generator, record_name):
    """The xschem schematic of the bias generator: one kit symbol per unit, a column per section of its netlist."""
    from altogm import generator as design
    texts = [_text(_note(record_name, GENERATOR), PORT_COLUMN, TITLE_ROW - 160, 0.4),
             _text("one instance per unit, named as in the netlist, with nets joined by their labels",
                   PORT_COLUMN, TITLE_ROW - 120, 0.3)]
    sheet = _Sheet()
    wire, label, instances = sheet.wire, sheet.label, sheet.instances

    def stubs(x, y, top, bottom):
        wire(x, y - 30 - STUB, x, y - 30, top)
        label(x, y - 30 - STUB, top, right=True)
        wire(x, y + 30, x, y + 30 + STUB, bottom)
        label(x, y + 30 + STUB, bottom, right=True)

    # PORTS
    for number, port in enumerate(design.PORTS, 1):
        direction = GENERATOR_DIRECTIONS[port]
        attributes = f"name=p{number} lab={port}"
        instances.append(_instance(PIN_SYMBOLS[direction], PORT_COLUMN, (number - 1) * PORT_PITCH, attributes,
                                   0, 1 if direction == "inout" else 0))

    # SECTIONS
    names = list(design.TOPOLOGY)
    left = 0
    for title, first, last in design.SECTIONS:
        members = names[names.index(first):names.index(last) + 1]
        texts.append(_text(title, left - 40, TITLE_ROW, 0.3))
        for row, name in enumerate(members):
            part = generator[name]
            y = row * ROW
            texts.append(_text(f"{name}: {part.role}", left - 40, y - 80, 0.2))
            nets = generator.nets(name)
            for unit in range(part.units):
                x = left + unit * PITCH
                if part.capacitor:
                    instances.append(_instance(MIM_SYMBOL, x, y, _mim(name, unit, part)))
                    stubs(x, y, *nets)
                    continue
                drain, gate, source, body = nets
                instances.append(_instance(FET_SYMBOLS[part.model], x, y, _fet(name, unit, part)))
                label(x - 20, y, gate)
                top, bottom = (drain, source) if part.model == design.N else (source, drain)
                stubs(x + 20, y, top, bottom)
                wire(x + 20, y, x + 20 + BULK_BUS, y, body)
                label(x + 20 + BULK_BUS, y, body, right=True)
        left += max(generator[name].units for name in members) * PITCH + SECTION_GAP

    return sheet.text(texts)


def render_generator_symbol(record_name):
    from altogm import generator as design
    directions = {port: GENERATOR_DIRECTIONS[port] for port in design.PORTS}
    return _symbol(GENERATOR, directions, GENERATOR_SYMBOL_PINS, record_name)


# CHECK

def _tool(name):
    path = shutil.which(name)
    if not path:
        raise SchematicError(f"{name} is not on PATH, so the schematic can't be checked")
    return path


def _kit_file(*parts):
    path = kit.pdk_root().joinpath(kit.KIT, "libs.tech", *parts)
    if not path.is_file():
        raise SchematicError(f"no {path.name} in the kit at {path}")
    return path


def _run(command, folder, log, what, **options):
    try:
        result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True,
                                text=True, timeout=300, **options)
    except subprocess.TimeoutExpired:
        raise SchematicError(f"{what} did not finish in 300 s; see {log}") from None
    log.write_text(result.stdout + result.stderr)
    return result


def netlist_schematic(schematic, folder):
    """xschem's SPICE netlist of a schematic, written in folder, with the top level as a .subckt."""
    xschem = _tool("xschem")
    rcfile = _kit_file("xschem", "xschemrc")
    schematic = Path(schematic).resolve()
    if not schematic.is_file():
        raise SchematicError(f"no schematic at {schematic}")
    named = Path(folder) / f"{schematic.stem}.spice"
    folder = Path(folder).resolve()
    home = folder / "home"
    home.mkdir(parents=True, exist_ok=True)
    target = folder / named.name
    target.unlink(missing_ok=True)
    log = folder / "xschem.log"

    # Without top_is_subckt xschem comments out the top level's .subckt line,
    # and netgen would find no cell. The kit's xschemrc opens TCP port 2022
    # for bespice, which two runs at once would fight over, so the port is
    # cleared. HOME is the run's own, as in CI.
    command = [xschem, "-n", "-s", "-q", "-x", "--pipe", "--rcfile", str(rcfile),
               "--tcl", "set top_is_subckt 1; set bespice_listen_port {}",
               "-o", str(folder), "-N", target.name, str(schematic)]
    result = _run(command, folder, log, "xschem", env={**os.environ, "HOME": str(home)})
    missing = sorted(set(re.findall(r"Symbol not found: (\S+)", result.stderr)))
    if missing:
        raise SchematicError(f"xschem found no symbol {', '.join(missing)} for {schematic}; see {log}")
    if result.returncode != 0:
        raise SchematicError(f"xschem stopped with code {result.returncode} on {schematic}; see {log}")
    if not target.is_file():
        raise SchematicError(f"xschem wrote no netlist {target} for {schematic}; see {log}")
    return named


def netgen_verdict(report, cell=CELL):
    """The devices and nets that netgen compared in cell; anything but a unique match raises SchematicError."""
    report = Path(report)
    if not report.is_file():
        raise SchematicError(f"netgen wrote no report {report}")
    text = report.read_text(errors="replace")
    results = text.split("Final result:")
    if len(results) != 2:
        raise SchematicError(f"netgen's report {report} is garbled: it has {len(results) - 1} final results, not one")
    verdict = [line.strip() for line in results[1].splitlines() if line.strip() not in ("", ".")]
    if not verdict:
        raise SchematicError(f"netgen's report {report} is garbled: nothing follows its final result")

    mismatch = r"(?: \*\*Mismatch\*\*)?"
    summary = re.findall(rf"Circuit 1: {re.escape(cell)}\s*\|Circuit 2: {re.escape(cell)}\s*\n-+\|-+\s*\n"
                         rf".*?\nNumber of devices: (\d+){mismatch}\s*\|Number of devices: (\d+){mismatch}\s*\n"
                         rf"Number of nets: (\d+){mismatch}\s*\|Number of nets: (\d+){mismatch}", results[0], re.S)
    counts = None
    if summary:
        devices, other_devices, nets, other_nets = map(int, summary[-1])
        counts = {"devices": (devices, other_devices), "nets": (nets, other_nets)}
    if verdict != ["Circuits match uniquely."]:
        details = [" ".join(line.split()) for line in results[0].splitlines() if " circuit1: " in line]
        if counts:
            details.append("devices {} and {}, nets {} and {}".format(*counts["devices"], *counts["nets"]))
        raise SchematicError(f"netgen: {' '.join(verdict)}" + (f" ({'; '.join(details)})" if details else "")
                             + f" See {report}")
    if counts is None:
        raise SchematicError(f"netgen's report {report} is garbled: it has no summary of {cell}")
    return counts


def run_netgen(first, second, folder, cell=CELL):
    netgen = _tool("netgen")
    setup = _kit_file("netgen", f"{kit.KIT}_setup.tcl")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    names = []
    for side, path in (("schematic", first), ("netlist", second)):
        if not Path(path).is_file():
            raise SchematicError(f"no {side} netlist at {path}")
        shutil.copyfile(path, folder / f"{side}.spice")
        names.append(f"{side}.spice {cell}")
    report = folder / "netgen.out"
    report.unlink(missing_ok=True)
    log = folder / "netgen.log"
    _run([netgen, "-batch", "lvs", *names, str(setup), report.name], folder, log, "netgen")
    return netgen_verdict(report, cell)


PARAMETER = re.compile(r"(\w+)\s*=\s*('[^']*'|\"[^\"]*\"|\S+)")


def _subcircuit(text, cell=CELL):
    """Ports and instances of a subcircuit in a SPICE netlist: name to (nodes, parameters)."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*?)$(.*?)^\.ends", joined, re.M | re.S | re.I)
    if not found:
        raise SchematicError(f"no .subckt {cell} in the netlist")
    instances = {}
    for line in found.group(2).splitlines():
        parameters = {key.lower(): value for key, value in PARAMETER.findall(line)}
        words = PARAMETER.sub(" ", line).split()
        if not words or words[0][0] in "*.":
            continue
        instances[words[0].lower()] = (words[1:], parameters)
    return found.group(1).split(), instances


def _number(value):
    try:
        return float(value.strip("'\""))
    except ValueError:
        return None


def _is_mim(nodes):
    return bool(nodes) and "cap_mim" in nodes[-1].lower()


def compare_parameters(schematic_netlist, netlist, cell=CELL):
    """Port order and instance parameters that netgen does not compare; returns the number of instances.

    A FET is held to COMPARED and a MIM capacitor, the kit's subcircuit, to
    MIM_COMPARED, each by the kind of device that the netlist gives it.
    """
    ports, instances = _subcircuit(Path(schematic_netlist).read_text(), cell)
    wanted_ports, wanted = _subcircuit(Path(netlist).read_text(), cell)
    fet_defaults = {**FET_DEFAULTS, "m": FET_DEFAULTS["mult"]}      # the symbols write m=@mult
    faults = []
    if ports != wanted_ports:
        faults.append(f"ports are '{' '.join(ports)}', the netlist has '{' '.join(wanted_ports)}'")
    if sorted(instances) != sorted(wanted):
        faults.append(f"instances {', '.join(sorted(set(instances) ^ set(wanted)))} are on one side only")
    for name in sorted(set(instances) & set(wanted)):
        (nodes, parameters), (wanted_nodes, wanted_parameters) = instances[name], wanted[name]
        model, wanted_model = (words[-1].lower() if words else None for words in (nodes, wanted_nodes))
        if model != wanted_model:
            faults.append(f"{name} is {model}, the netlist's {wanted_model}")
        compared, defaults = (MIM_COMPARED, MIM_DEFAULTS) if _is_mim(wanted_nodes) else (COMPARED, fet_defaults)
        shared = [key for key in parameters if key in wanted_parameters and key not in compared]
        for key in compared + tuple(sorted(shared)):
            value, wanted_value = parameters.get(key), wanted_parameters.get(key)
            numbers = [_number(item) if item is not None else None for item in (value, wanted_value)]
            # an unparsed value on either side is a difference, not a match of two unknowns
            if None in numbers or numbers[0] != numbers[1]:
                faults.append(f"{name} has {key}={value}, the netlist {key}={wanted_value}")
        for key, value in parameters.items():
            if key not in wanted_parameters and key in defaults and _number(value) != defaults[key]:
                faults.append(f"{name} has {key}={value}, the netlist leaves it at {defaults[key]}")
            elif key not in wanted_parameters and key not in defaults:
                faults.append(f"{name} has {key}={value}, which the netlist does not set")
    if faults:
        raise SchematicError("the schematic's netlist differs from the netlist: " + "; ".join(faults))
    return len(instances)


def compare(schematic, netlist, folder, say=print, cell=CELL):
    """Netlist the schematic with xschem and match it to the netlist in netgen, then by parameter.

    Each tool runs in its own folder under folder, and say() is given a line
    for each step that passed. Any fault, or a tool that can't run, raises
    SchematicError.
    """
    folder = Path(folder)
    written = netlist_schematic(schematic, folder / "xschem")
    if not re.search(rf"^\.subckt {cell} ", written.read_text(), re.M):
        # xschem leaves an empty netlist and exits with 0 when awk or gzip is not on PATH
        log = folder / "xschem" / "xschem.log"
        faults = [line.strip() for line in log.read_text().splitlines() if re.search(r"couldn't|failed|not found", line)]
        raise SchematicError(f"xschem's netlist {written} has no .subckt {cell}"
                             + (f" ({'; '.join(faults)})" if faults else f"; the schematic must be named {cell}.sch")
                             + f"; see {log}")
    say(f"xschem netlisted {schematic} to {written}")
    counts = run_netgen(written, netlist, folder / "netgen", cell)
    say("netgen matched it to {} in {}: {} and {} devices after parallel merging, {} and {} nets, "
        "Circuits match uniquely".format(netlist, cell, *counts["devices"], *counts["nets"]))
    instances = compare_parameters(written, netlist, cell)
    capacitors = sum(_is_mim(nodes) for nodes, _ in _subcircuit(Path(netlist).read_text(), cell)[1].values())
    say(f"ports in the same order, and {' '.join(COMPARED)} equal on all {instances} instances"
        + (f", {' '.join(MIM_COMPARED)} alone on the {capacitors} MIM capacitors among them" if capacitors else ""))
