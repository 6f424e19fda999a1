import copy
import math
import re
import threading
import tomllib
from dataclasses import dataclass
from pathlib import Path

from altogm import attempt, devices, record as records, sizing
from altogm import prediction
from altogm.prediction import Listed, read_listed, read_run_table

LIMITS = {"gm_flatness": 3.0, "phase_at_ugf": 0.5}      # points of spread, degrees of phase
UNITS = {"gm_flatness": "%", "phase_at_ugf": "deg"}
DIFFERENCE_UNITS = {"gm_flatness": "points", "phase_at_ugf": "deg"}
DECIMALS = {"gm_flatness": 1, "phase_at_ugf": 2}        # as the misses are printed and held
N_STACK = ("MN1", "MN2")
STEPS = {"one_step": 1, "two_steps": 2}
CHOSEN = "chosen"


class AgreementError(RuntimeError):
    """A comparison that can't be made: a record that can't be varied, figures that don't pair, a spoilt table."""


# VARIANTS

@dataclass(frozen=True)
class Sizing:
    name: str
    steps: int
    path: Path
    lengths: dict           # um, the N stack's L: {"MN1": l, "MN2": l}
    changes: dict           # {device: (old l, new l)}, empty for the record itself


def _length_index(value, device, source):
    for index, length in enumerate(sizing.LENGTHS):
        if math.isclose(value, length, rel_tol=1e-9):
            return index
    raise AgreementError(f"{source}: transconductor.{device}.l = {value} um is not one of the search's lengths "
                         f"{sizing.LENGTHS}")


def stepped(value, steps, device="MN1", source="record"):
    """The length `steps` places along sizing.LENGTHS from `value`: upward where two steps up stay on the list,
    else downward, so that both variants move the device the same way."""
    index = _length_index(value, device, source)
    direction = 1 if index + 2 < len(sizing.LENGTHS) else -1
    return sizing.LENGTHS[index + direction * steps]


HEADER = re.compile(r"^\s*\[\[?\s*([^\]]+?)\s*\]\]?\s*(#.*)?$")
LENGTH_LINE = re.compile(r"^(\s*l\s*=\s*)([^#\s]+)(\s*(#.*)?)$")


def with_lengths(text, lengths, first_line):
    """The record's text with the N stack's L replaced and its first comment line replaced by `first_line`; every
    other line is kept as it is."""
    lines = text.splitlines()
    section = None
    edited = set()
    for number, line in enumerate(lines):
        header = HEADER.match(line)
        if header:
            section = header[1]
            continue
        for device, length in lengths.items():
            found = LENGTH_LINE.match(line)
            if section == f"transconductor.{device}" and found:
                if device in edited:
                    raise AgreementError(f"transconductor.{device}.l is given twice")
                lines[number] = f"{found[1]}{length:g}{found[3]}"
                edited.add(device)
    missing = sorted(set(lengths) - edited)
    if missing:
        raise AgreementError(f"no line 'l = ...' under [transconductor.{missing[0]}]")
    if lines and lines[0].startswith("#"):
        lines[0] = first_line
    else:
        lines.insert(0, first_line)
    return "\n".join(lines) + "\n"


def variants(record_path, out_folder):
    """Two records beside the given one, identical but for the N stack's L (MN1 and MN2, one and two steps along
    sizing.LENGTHS), each at OUT/NAME/gm_cell.toml. The cascode MN13 keeps its L."""
    source = Path(record_path)
    try:
        text = source.read_text()
        data = tomllib.loads(text)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise AgreementError(f"{source}: can't read the design record ({error})") from None
    design = records.load(source)
    written = []
    for name, steps in STEPS.items():
        changes = {}
        for device in N_STACK:
            old = design[device].l
            changes[device] = (old, stepped(old, steps, device, source))
        lengths = {device: new for device, (old, new) in changes.items()}
        said = ", ".join(f"{device} {old:g} to {new:g} um" for device, (old, new) in changes.items())
        first = f"# Written by `altogm agree` from {source}, with the N stack's L changed ({said}); do not edit."
        varied = with_lengths(text, lengths, first)

        # nothing else may differ, and the record must load
        expected = copy.deepcopy(data)
        for device, length in lengths.items():
            expected["transconductor"][device]["l"] = length
        if tomllib.loads(varied) != expected:
            raise AgreementError(f"{source}: the {name} record differs in more than the N stack's L")
        path = Path(out_folder) / name / "gm_cell.toml"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(varied)
        records.load(path)
        written.append(Sizing(name, steps, path, lengths, changes))
    return written


def chosen(record_path):
    design = records.load(record_path)
    return Sizing(CHOSEN, 0, Path(record_path), {device: design[device].l for device in N_STACK}, {})


# THE TOOL AND THE BENCH

def tool_figures(record_path, tables, avt):
    """(figures, rows) of sizing.evaluate for a record's sizing."""
    return sizing.evaluate(tables, sizing.result_of(record_path), *sizing.IBIAS_LIMITS, avt)


def bench_figures(record_path, folder, jobs=None, say=print):
    """attempt.figures of a record on the attempt bench at every corner, supply and temperature."""
    design = records.load(record_path)
    bias = attempt.bias_of(design)
    points = attempt.simulate(design, bias, folder, jobs=jobs, say=say)
    return attempt.figures(points, bias)


def counted(total, say):
    """A `say` for attempt.simulate that numbers the bench runs of the whole comparison."""
    lock = threading.Lock()
    done = [0]

    def tell(line):
        with lock:
            done[0] += 1
            say(f"[{done[0]}/{total}] {line}")
    return tell


# COMPARISON

@dataclass(frozen=True)
class Agreement:
    figure: str
    tool: float
    bench: float
    tool_at: str
    bench_at: str

    @property
    def difference(self):
        return self.tool - self.bench

    @property
    def limit(self):
        return LIMITS[self.figure]

    @property
    def holds(self):
        return abs(self.difference) <= self.limit


@dataclass(frozen=True)
class CornerSpread:
    """The tool's spread at one corner and temperature against the bench's worst supply there."""
    corner: str
    temperature: int
    tool: float
    bench: float

    @property
    def difference(self):
        return self.tool - self.bench


def bench_phase(figure, structure):
    return attempt.phase_total(figure, structure)


def corner_spreads(tool_figures, bench_found):
    """One CornerSpread for each corner and temperature; both sides must hold the same ones."""
    bench = {}
    for figure in bench_found:
        key = (figure["corner"], figure["temperature"])
        bench[key] = max(bench.get(key, -math.inf), figure["spread_pct"])
    tool = {(figure["corner"], figure["temperature"]): figure["spread_pct"] for figure in tool_figures}
    if not tool or set(tool) != set(bench):
        missing = sorted(set(tool) ^ set(bench))
        raise AgreementError(f"the tool and the bench don't hold the same corners and temperatures"
                             + (f" ({missing[0][0]}, {missing[0][1]} C on one side only)" if missing else ""))
    return [CornerSpread(corner, temperature, tool[corner, temperature], bench[corner, temperature])
            for corner, temperature in tool]


def greatest(spreads):
    """The CornerSpread of greatest |difference|; the first of a tie wins."""
    if not spreads:
        raise AgreementError("no corners to compare")
    chosen_one = spreads[0]
    for spread in spreads[1:]:
        if abs(spread.difference) > abs(chosen_one.difference):
            chosen_one = spread
    return chosen_one


def compare(tool_rows, bench_found, tool_figures, structure):
    """Each figure's Agreement, the tool's row figure against the bench's worst condition, and the greatest
    CornerSpread of the spread."""
    spread = attempt.worst(bench_found, "spread_pct")
    phase = attempt.worst(bench_found, "phase_deg", value=lambda figure: abs(bench_phase(figure, structure) + 90))
    found = {
        "gm_flatness": Agreement("gm_flatness", tool_rows["gm_flatness"]["value"], spread["spread_pct"],
                                 tool_rows["gm_flatness"]["corner"], attempt.where(spread)),
        "phase_at_ugf": Agreement("phase_at_ugf", tool_rows["phase_at_ugf"]["value"], bench_phase(phase, structure),
                                  tool_rows["phase_at_ugf"]["corner"], attempt.where(phase)),
    }
    for agreement in found.values():
        if not all(math.isfinite(value) for value in (agreement.tool, agreement.bench)):
            raise AgreementError(f"{agreement.figure}: a figure is not finite ({agreement.tool}, {agreement.bench})")
    return found, greatest(corner_spreads(tool_figures, bench_found))


@dataclass(frozen=True)
class Outcome:
    sizing: Sizing
    found: dict             # figure: Agreement
    corner: CornerSpread


def summary(outcomes):
    for outcome in outcomes:
        lengths = ", ".join(f"{device} L {length:g} um" for device, length in outcome.sizing.lengths.items())
        label = f"{outcome.sizing.name} ({lengths})"
        for agreement in outcome.found.values():
            unit, apart = UNITS[agreement.figure], DIFFERENCE_UNITS[agreement.figure]
            state = "holds" if agreement.holds else "MISSES"
            yield (f"{label}: {agreement.figure} tool {agreement.tool:.2f} {unit} ({agreement.tool_at}), bench "
                   f"{agreement.bench:.2f} {unit} ({agreement.bench_at}), difference {agreement.difference:+.2f} "
                   f"{apart} against {agreement.limit:g} {apart}; {state}")
        corner = outcome.corner
        yield (f"{label}: greatest gm_flatness difference at one corner and temperature {corner.difference:+.2f} "
               f"points at {corner.corner}, {corner.temperature} C (tool {corner.tool:.2f} %, bench "
               f"{corner.bench:.2f} % at its worst supply)")


# TABLE

COLUMNS = ("steps", "mn1_l_um", "mn2_l_um",
           "gm_flatness_tool", "gm_flatness_bench", "gm_flatness_difference", "gm_flatness_limit",
           "phase_at_ugf_tool", "phase_at_ugf_bench", "phase_at_ugf_difference", "phase_at_ugf_limit",
           "corner", "temp_c", "corner_spread_tool", "corner_spread_bench", "corner_spread_difference")


def table_text(outcomes, record):
    lines = ["# written by `altogm agree`: the tool's gm_flatness and phase_at_ugf against the attempt bench, at the "
             "record (steps 0) and with the N stack's L moved one and two steps; corner and temp_c name the greatest "
             "difference of the spread at one corner and temperature",
             f"# record: {record.path} sha256 {record.digest}",
             "\t".join(COLUMNS)]
    for outcome in outcomes:
        values = [str(outcome.sizing.steps)] + [f"{outcome.sizing.lengths[device]:g}" for device in N_STACK]
        for figure in LIMITS:
            agreement = outcome.found[figure]
            values += [f"{value:.5g}" for value in (agreement.tool, agreement.bench, agreement.difference,
                                                     agreement.limit)]
        corner = outcome.corner
        values += [corner.corner, str(corner.temperature)]
        values += [f"{value:.5g}" for value in (corner.tool, corner.bench, corner.difference)]
        lines.append("\t".join(values))
    return "\n".join(lines) + "\n"


def read_table(path, record):
    """The three rows of an agreement.tsv written from `record`, in order of steps."""
    wanted = {float(steps) for steps in (0, *STEPS.values())}
    rows = read_run_table(path, record, lambda row: row["steps"], wanted, "sizings", "make agree", AgreementError,
                          COLUMNS)
    return [rows[key] for key in sorted(rows)]


# PENDING ROWS

def misses(table_rows):
    """{figure: Listed} for each figure that misses its limit at any sizing: its worst |difference| at the
    figure's printed precision, and at how many sizings it misses."""
    if not table_rows:
        raise AgreementError("no sizings to take the misses of")
    found = {}
    for figure, limit in LIMITS.items():
        differences = []
        for row in table_rows:
            if not math.isclose(row[f"{figure}_limit"], limit):
                raise AgreementError(f"the table holds {figure} to {row[f'{figure}_limit']:g}, not {limit:g}")
            differences.append(abs(row[f"{figure}_difference"]))
        count = sum(difference > limit for difference in differences)
        if count:
            found[figure] = Listed(round(max(differences), DECIMALS[figure]), DECIMALS[figure], count)
    return found


def row_prefix(structure):
    """The prefix of the design:prediction rows of a record of `structure` (prediction.RECORD_PREFIXES)."""
    return prediction.RECORD_PREFIXES.get(structure.name, "")


def pending_line(figure, listed, prefix=""):
    """A design:prediction row for a miss in the form that the pending readers take."""
    unit = UNITS[figure]
    return (f"design:prediction:{prefix}{figure}   the tool's {figure} lies up to "
            f"{listed.value:.{listed.decimals}f} {unit} from the attempt bench against {LIMITS[figure]:g} {unit}, at "
            f"{listed.count} points (sizings of `make agree`)")


def listed_figures(pending, prefix=""):
    """{figure: Listed} of the design:prediction rows of gm_flatness and phase_at_ugf with `prefix` (those of one
    record), in the form that prediction.listed_figures reads for its own figures; the other records' rows are left
    out."""
    units = {prefix + figure: unit for figure, unit in UNITS.items()}
    others = tuple(prediction.UNITS) + tuple(other + figure for other in ("", *prediction.RECORD_PREFIXES.values())
                                             if other != prefix for figure in UNITS)
    found = read_listed(pending, units, others, AgreementError, "sizings")
    return {figure.removeprefix(prefix): listed for figure, listed in found.items()}


def held_to_rows(table_rows, listed):
    """What the table's misses do against the pending rows, as prediction.held_to_rows: a miss with no row, a row
    that its misses have outgrown, and a row with no miss left."""
    found = misses(table_rows)
    faults = []
    for figure in LIMITS:
        unit = UNITS[figure]
        if figure not in listed:
            if figure in found:
                faults.append(f"{figure} misses its limit at {found[figure].count} sizings and is not on the "
                              f"pending list")
            continue
        row = listed[figure]
        if figure not in found:
            faults.append(f"{figure} meets its limit at every sizing, so its design:prediction row must go")
            continue
        worst_value = max(abs(table_row[f"{figure}_difference"]) for table_row in table_rows)
        shown = round(worst_value, row.decimals)
        if found[figure].count > row.count or shown > row.value:
            faults.append(f"{figure} misses its limit at {found[figure].count} sizings, up to "
                          f"{shown:.{row.decimals}f} {unit}, past its pending row's {row.count} points and "
                          f"{row.value:.{row.decimals}f} {unit}")
    return faults
