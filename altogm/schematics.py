import itertools
import os
import re
import shutil
import subprocess
from pathlib import Path

from altogm import kit

CELL = "transconductor"
DIRECTIONS = {"in": "in", "out": "out", "vbn": "in", "vbp": "in", "vpos": "inout", "vnw": "inout", "vss": "inout"}
PIN_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
FET_SYMBOLS = {"nfet_01v8_lvt": "sky130_fd_pr/nfet_01v8_lvt.sym", "pfet_01v8_lvt": "sky130_fd_pr/pfet_01v8_lvt.sym"}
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


class SchematicError(RuntimeError):
    """A schematic that can't be netlisted or doesn't match its netlist, with the reason."""


def ports(record):
    """Each port of the record's transconductor and its direction, in the order of the .subckt line."""
    return {port: DIRECTIONS[port] for port in record.ports}


def bulk(name, record):
    return "vss" if name.startswith("MN") else record.p_well


def _note(record_name):
    return f"{CELL}: written by `altogm schematic` from {record_name}, do not edit"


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


def render_schematic(record, record_name=None):
    """The xschem schematic of the transconductor: one kit FET per unit, each unit's stack a column."""
    record_name = record_name or record.path
    units = record["MN1"].units
    texts = [_text(_note(record_name), -160, -560, 0.4),
             _text(f"{units} identical units per core device; the input drives the saturated devices MN2 and MP2",
                   -160, -520, 0.3)]
    wires, instances = [], []
    numbers = itertools.count(1)

    def wire(x1, y1, x2, y2, net):
        wires.append(_segment("N", x1, y1, x2, y2, f"lab={net}"))

    def label(x, y, net, right=False):
        attributes = f"name=l{next(numbers)} sig_type=std_logic lab={net}"
        instances.append(_instance("lab_pin.sym", x, y, attributes, 2 if right else 0))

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

    return "\n".join(HEADER + ["K {}"] + BLOCKS + texts + wires + instances) + "\n"


def render_symbol(record, record_name=None):
    record_name = record_name or record.path
    corners = [(-BOX, -BOX), (BOX, -BOX), (BOX, BOX), (-BOX, BOX)]
    lines = [_segment("L 4", *start, *end, "") for start, end in zip(corners, corners[1:] + corners[:1])]
    boxes, texts = [], []
    for port, direction in ports(record).items():
        (x, y), edge, (text_x, text_y, flip) = SYMBOL_PINS[port]
        lines.append(_segment("L 4", x, y, *edge, ""))
        boxes.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir={direction}}}")
        texts.append(_text(port, text_x, text_y, 0.2, flip))
    texts += [_text("@symname", 0, 12, 0.2, attributes="hcenter=true"),
              _text("@name", 65, -80, 0.2),
              _text(_note(record_name), -BOX, 95, 0.1, attributes="hide=instance")]
    symbol = 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}'
    return "\n".join(HEADER + [symbol] + BLOCKS + lines + boxes + texts) + "\n"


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


def run_netgen(first, second, folder):
    netgen = _tool("netgen")
    setup = _kit_file("netgen", f"{kit.KIT}_setup.tcl")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    names = []
    for side, path in (("schematic", first), ("netlist", second)):
        if not Path(path).is_file():
            raise SchematicError(f"no {side} netlist at {path}")
        shutil.copyfile(path, folder / f"{side}.spice")
        names.append(f"{side}.spice {CELL}")
    report = folder / "netgen.out"
    report.unlink(missing_ok=True)
    log = folder / "netgen.log"
    _run([netgen, "-batch", "lvs", *names, str(setup), report.name], folder, log, "netgen")
    return netgen_verdict(report)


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


def compare_parameters(schematic_netlist, netlist):
    """Port order and instance parameters that netgen does not compare; returns the number of instances."""
    ports, instances = _subcircuit(Path(schematic_netlist).read_text())
    wanted_ports, wanted = _subcircuit(Path(netlist).read_text())
    defaults = {**FET_DEFAULTS, "m": FET_DEFAULTS["mult"]}      # the symbols write m=@mult
    faults = []
    if ports != wanted_ports:
        faults.append(f"ports are '{' '.join(ports)}', the netlist has '{' '.join(wanted_ports)}'")
    if sorted(instances) != sorted(wanted):
        faults.append(f"instances {', '.join(sorted(set(instances) ^ set(wanted)))} are on one side only")
    for name in sorted(set(instances) & set(wanted)):
        parameters, wanted_parameters = instances[name][1], wanted[name][1]
        shared = [key for key in parameters if key in wanted_parameters and key not in COMPARED]
        for key in COMPARED + tuple(sorted(shared)):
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


def compare(schematic, netlist, folder, say=print):
    """Netlist the schematic with xschem and match it to the netlist in netgen, then by parameter.

    Each tool runs in its own folder under folder, and say() is given a line
    for each step that passed. Any fault, or a tool that can't run, raises
    SchematicError.
    """
    folder = Path(folder)
    written = netlist_schematic(schematic, folder / "xschem")
    if not re.search(rf"^\.subckt {CELL} ", written.read_text(), re.M):
        # xschem leaves an empty netlist and exits with 0 when awk or gzip is not on PATH
        log = folder / "xschem" / "xschem.log"
        faults = [line.strip() for line in log.read_text().splitlines() if re.search(r"couldn't|failed|not found", line)]
        raise SchematicError(f"xschem's netlist {written} has no .subckt {CELL}"
                             + (f" ({'; '.join(faults)})" if faults else f"; the schematic must be named {CELL}.sch")
                             + f"; see {log}")
    say(f"xschem netlisted {schematic} to {written}")
    counts = run_netgen(written, netlist, folder / "netgen")
    say("netgen matched it to {} in {}: {} and {} devices after parallel merging, {} and {} nets, "
        "Circuits match uniquely".format(netlist, CELL, *counts["devices"], *counts["nets"]))
    instances = compare_parameters(written, netlist)
    say(f"ports in the same order, and {' '.join(COMPARED)} equal on all {instances} instances")
