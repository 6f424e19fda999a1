import math
import re
from pathlib import Path

from altogm import devices, generator, kit, netlists
from altogm import record as records

BENCHES = Path(__file__).resolve().parent.parent / "benches" / "bias_generator"
SUPPLIES = (1.2, 1.5, 1.8)     # V
CONDITIONS = [(corner, vdd, temperature) for corner in devices.CORNERS for vdd in SUPPLIES
              for temperature in devices.TEMPERATURES]
MARKER = "altogm bench finished"
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")


class BenchError(RuntimeError):
    """A bench that can't run or whose output can't be read."""


def netlist_files(record_path):
    """The transconductor's and the generator's netlists, with the loop-break copies, rendered from the record."""
    design = records.load(record_path)
    drawn = generator.read(record_path)
    files = {"transconductor.spice": netlists.render_transconductor(design, str(record_path)),
             "bias_generator.spice": netlists.render_bias_generator(drawn, str(record_path))}
    for probe in netlists.PROBES:
        files[f"bias_generator_{probe.lower()}.spice"] = netlists.render_bias_generator(drawn, str(record_path), probe)
    return design, drawn, files


def conditions_text(library, corner, vdd, temperature, forward, settle=False, parameters=None):
    """The include that every deck of benches/bias_generator starts from: models, temperature and parameters."""
    lines = [f"* {corner}, {vdd:g} V, {temperature} C, settle {'high' if settle else 'low'}",
             f".lib {library} {corner}", f".temp {temperature}",
             f".param vdd={vdd:g} fwd={forward:.6g} settle={1 if settle else 0}"]
    for name, value in (parameters or {}).items():
        lines.append(f".param {name}={value:.6g}")
    lines += [".include transconductor.spice", ".include bias_generator.spice",
              *(f".include bias_generator_{probe.lower()}.spice" for probe in netlists.PROBES),
              devices.ITERATION_LIMITS]
    return "\n".join(lines) + "\n"


def parse_figures(text, names, where="bench"):
    """{name: value} of the deck's `name = value` lines; a missing, doubled, unparsed or unfinished figure raises."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise BenchError(f"{where}, line {number}: unparsed figure {line.strip()!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"{where}, line {number}: {name} is not finite")
        if name in found:
            raise BenchError(f"{where}, line {number}: {name} printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{where}: no {', '.join(missing)}")
    return found


def run(deck, folder, files, conditions, names, library=None):
    """Run benches/bias_generator/`deck` in `folder` beside the netlists and conditions.spice; its figures."""
    source = BENCHES / deck
    if not source.is_file():
        raise BenchError(f"no bench {source}")
    folder = Path(folder)
    texts = dict(files, **{"conditions.spice": conditions, "circuit.spice": (BENCHES / "circuit.spice").read_text()})
    try:
        devices.run_ngspice(source.read_text(), folder, [], MARKER, files=texts)
    except devices.TableError as error:
        raise BenchError(str(error)) from None
    return parse_figures((folder / "run.log").read_text(), names, f"{deck} in {folder}")


def library():
    return kit.model_library()
