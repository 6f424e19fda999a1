import math
import re
import statistics
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import jinja2

from altogm import devices, kit, netlists, prediction, sizing
from altogm import record as records

BENCHES = Path(__file__).resolve().parent.parent / "benches" / "offset"
DECK = "offset.sp.j2"
MARKER = "altogm offset finished"
STRUCTURE = "lead"
SUPPLIES = (1.2, 1.8)                # V, the ends of offset_3sigma's supply range
IBIAS = sizing.GAIN_IBIAS            # A, where offset_3sigma is held
# The loop's error in vm reaches the core and the replica alike, so its finite gain moves no offset
HOLD_GAIN = 1000                     # of the ideal loop on MP10's gate
# The servo leaves the offset short by 1 / (1 + SERVO_GAIN gm), 6e-5 of it at Ibias 1 uA, which we keep
# rather than correct.
SERVO_GAIN = 1e9                     # V/A, output current to input
SWEEP = (-0.015, 0.015, 0.5e-3)      # V: from, to and step of the input sweep that checks the servo
SAMPLES = "tt:27:200,ss:-40:100,ff:125:100"
PER_RUN = 25
SEED = devices.MISMATCH_SEED         # run k draws with seed SEED + k
LIMIT_MV = 10.0                      # offset_3sigma, mean plus and minus 3 sigma
TOOL_LIMIT = 0.15                    # the tool's 3 sigma against the bench's, relative to the bench's
FIGURE = re.compile(r"^vos_(\d+)v(\d+)_mv_(\d+)\s*=\s*(\S+)$")


class OffsetError(RuntimeError):
    """A bench that can't run or whose output can't be read, or a record or request it can't take."""


# RECORD

@dataclass(frozen=True)
class Bench:
    """What the offset bench takes from a lead record."""
    path: str
    record: records.Record
    result: sizing.Result
    mp10: tuple                      # w, l in um and units
    request: tuple                   # A, the record's Ibias range

    @property
    def structure(self):
        return self.result.structure


def read_bench(path):
    path = str(path)
    design = records.load(path)
    data = records.read_toml(path, OffsetError)
    name = records.field(data, ("structure", "name"), path, OffsetError)
    if name != STRUCTURE:
        raise OffsetError(f"{path}: structure.name is '{name}', but the offset bench takes a {STRUCTURE} record "
                          f"(the core on the replica's own vpos)")
    result = sizing.result_of(path)
    size = []
    for key in ("w", "l"):
        value = records.number(data, ("bias_generator", "MP10", key), path, OffsetError)
        if value <= 0:
            raise OffsetError(f"{path}: bias_generator.MP10.{key} must be positive, not {value:g}")
        size.append(value)
    units = records.field(data, ("bias_generator", "MP10", "units"), path, OffsetError)
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise OffsetError(f"{path}: bias_generator.MP10.units must be a whole number of 1 or more, not {units!r}")
    request = records.field(data, ("request", "ibias_ua"), path, OffsetError)
    if (not isinstance(request, list) or len(request) != 2
            or not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in request)):
        raise OffsetError(f"{path}: request.ibias_ua must be two currents in uA, not {request!r}")
    low, high = (value * 1e-6 for value in request)
    return Bench(path, design, result, (*size, units), (low, high))


# REQUEST

@dataclass(frozen=True)
class Condition:
    corner: str
    temperature: int
    count: int


def parse_samples(text):
    """[Condition] of "corner:temperature:count,..." such as "tt:27:200,ss:-40:100"."""
    conditions = []
    for part in text.split(","):
        fields = part.strip().split(":")
        if len(fields) != 3:
            raise OffsetError(f"--samples: '{part}' is not corner:temperature:count, such as tt:27:200")
        corner, temperature, count = fields
        if corner not in devices.CORNERS:
            raise OffsetError(f"--samples: unknown corner '{corner}' (known: {', '.join(devices.CORNERS)})")
        try:
            temperature, count = int(temperature), int(count)
        except ValueError:
            raise OffsetError(f"--samples: '{part}' needs a whole temperature in C and a whole count") from None
        if temperature not in devices.TEMPERATURES:
            raise OffsetError(f"--samples: the record's laws are set at {', '.join(map(str, devices.TEMPERATURES))} "
                              f"C, not at {temperature} C")
        if count < 2:
            raise OffsetError(f"--samples: {corner}, {temperature} C needs 2 samples or more for a sigma, not {count}")
        if any((corner, temperature) == (other.corner, other.temperature) for other in conditions):
            raise OffsetError(f"--samples: {corner}, {temperature} C is asked for twice")
        conditions.append(Condition(corner, temperature, count))
    return conditions


@dataclass(frozen=True)
class Run:
    number: int                      # from 1, over every condition in the request's order
    corner: str
    temperature: int
    samples: tuple                   # sample numbers within the condition
    seed: int

    @property
    def name(self):
        return f"run_{self.number:03d}"


def plan_runs(conditions, per_run=PER_RUN, seed=SEED):
    """Each condition's samples in runs of per_run (the last run of a condition may be short), run k with seed
    seed + k."""
    if per_run < 1:
        raise OffsetError(f"--per-run must be 1 or more, not {per_run}")
    runs = []
    for condition in conditions:
        for start in range(0, condition.count, per_run):
            number = len(runs) + 1
            samples = tuple(range(start, min(start + per_run, condition.count)))
            runs.append(Run(number, condition.corner, condition.temperature, samples, seed + number))
    return runs


# DECK

def supply_label(vdd):
    """1v2 for 1.2 V."""
    return f"{vdd:g}".replace(".", "v")


def render_deck(bench, corner, temperature, samples, seed, library, method="servo", supplies=SUPPLIES):
    """The deck of benches/offset for one run; method "servo" reads each sample's offset at one operating point and
    "sweep" from the zero of its output current on a sweep of the input."""
    if method not in ("servo", "sweep"):
        raise OffsetError(f"no offset method '{method}' (known: servo, sweep)")
    structure = bench.structure
    design = bench.record
    vcn_above, vcp_below = structure.cascode_offsets(temperature)
    w, l, units = bench.mp10
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(BENCHES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    return environment.get_template(DECK).render(
        record=bench.path, corner=corner, temperature=temperature, seed=seed, library=library,
        iteration_limits=devices.ITERATION_LIMITS, samples=list(samples), supplies=list(supplies), method=method,
        mn1=design["MN1"], mn2=design["MN2"], mn13=design["MN13"],
        mp1=design["MP1"], mp2=design["MP2"], mp11=design["MP11"],
        mp10={"w": w, "l": l, "units": units}, diffusion=kit.diffusion_text,
        reference_current=IBIAS * sizing.REPLICA_SHARE, hold_gain=HOLD_GAIN, servo_gain=SERVO_GAIN,
        forward=structure.forward(temperature), vcn_above=vcn_above, vcp_below=vcp_below,
        core=prediction.instance("xcore", design, "in", "out", "vpos", "0"), sweep=SWEEP, label=supply_label)


def parse_log(text, samples, supplies=SUPPLIES, where="offset bench"):
    """{(vdd, sample): offset in mV} of the deck's vos lines; a missing, doubled, garbled or non-finite figure, or
    one that was not asked for, raises."""
    wanted = {(float(vdd), sample) for vdd in supplies for sample in samples}
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line.startswith("vos_"):
            continue
        match = FIGURE.match(line)
        if not match:
            raise OffsetError(f"{where}, line {number}: unparsed figure {line!r}")
        whole, tenths, sample, field = match.groups()
        key = (float(f"{whole}.{tenths}"), int(sample))
        try:
            value = float(field)
        except ValueError:
            raise OffsetError(f"{where}, line {number}: unparsed figure {line!r}") from None
        if not math.isfinite(value):
            raise OffsetError(f"{where}, line {number}: the offset is not finite: {line!r}")
        if key not in wanted:
            raise OffsetError(f"{where}, line {number}: sample {key[1]} at {key[0]:g} V was not asked for")
        if key in found:
            raise OffsetError(f"{where}, line {number}: sample {key[1]} at {key[0]:g} V printed twice")
        found[key] = value
    missing = sorted(wanted - set(found))
    if missing:
        vdd, sample = missing[0]
        raise OffsetError(f"{where}: {len(missing)} of {len(wanted)} offsets missing, sample {sample} at {vdd:g} V "
                          f"first")
    return found


# RUNS

def run_deck(bench, folder, corner, temperature, samples, seed, library, method="servo"):
    """One ngspice run in `folder`; the offsets of its samples at each supply."""
    deck = render_deck(bench, corner, temperature, samples, seed, library, method)
    netlist = netlists.render_transconductor(bench.record, bench.path)
    try:
        devices.run_ngspice(deck, folder, [], MARKER, files={"transconductor.spice": netlist})
    except devices.TableError as error:
        raise OffsetError(str(error)) from None
    drawn = devices.deck_seed(Path(folder) / "deck.sp")
    if drawn != seed:
        raise OffsetError(f"{folder}: the deck draws with seed {drawn}, not {seed}")
    return parse_log((Path(folder) / "run.log").read_text(), samples, where=f"offset bench in {folder}")


def simulate(bench, runs, folder, jobs, library=None, say=print):
    """{(corner, temperature, vdd, sample): (offset in mV, run)} of every run, at most `jobs` side by side. A failed
    run stops the runs not yet started and raises."""
    library = library or kit.model_library()
    folder = Path(folder)
    found = {}
    errors = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_deck, bench, folder / run.name, run.corner, run.temperature, run.samples,
                               run.seed, library): run for run in runs}
        done = 0
        for future in as_completed(futures):
            run = futures[future]
            try:
                offsets = future.result()
            except (OffsetError, devices.TableError) as error:
                errors.append(f"run {run.number} ({run.corner}, {run.temperature} C, seed {run.seed}): {error}")
                for waiting in futures:
                    waiting.cancel()
                continue
            done += 1
            for (vdd, sample), value in offsets.items():
                found[run.corner, run.temperature, vdd, sample] = (value, run)
            say(f"offset: run {run.number} of {len(runs)} done ({run.corner}, {run.temperature} C, samples "
                f"{run.samples[0]} to {run.samples[-1]}, seed {run.seed}; {done} finished)")
    if errors:
        raise OffsetError("; ".join(errors))
    return found


def servo_against_sweep(bench, folder, corner, temperature, samples, seed, library=None):
    """{(vdd, sample): (servo, sweep)} in mV, the same draw read both ways."""
    library = library or kit.model_library()
    folder = Path(folder)
    servo = run_deck(bench, folder / "servo", corner, temperature, samples, seed, library, "servo")
    sweep = run_deck(bench, folder / "sweep", corner, temperature, samples, seed, library, "sweep")
    return {key: (servo[key], sweep[key]) for key in sorted(servo)}


# STATISTICS

def spread(values):
    """count, mean, sample sigma, both 3-sigma tails and the row's figure, the larger tail's magnitude, in mV."""
    values = list(values)
    if len(values) < 2:
        raise OffsetError(f"a sigma needs 2 samples or more, not {len(values)}")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    low, high = mean - 3 * sigma, mean + 3 * sigma
    return {"count": len(values), "mean": mean, "sigma": sigma, "low": low, "high": high,
            "row": max(abs(low), abs(high))}


def tool_figures(bench, tables, conditions):
    """{(corner, temperature): the tool's 3 sigma in mV}, the core and replica devices without the filters'
    budget."""
    corners = tuple(corner for corner in devices.CORNERS if any(item.corner == corner for item in conditions))
    loaded = devices.load_tables(tables, corners)
    avt = {model: sizing.mismatch_sigma(tables, model) for model in devices.DEVICES}
    figures, _ = sizing.evaluate(loaded, bench.result, *bench.request, avt, corners)
    return {(figure["corner"], figure["temperature"]): device_3sigma(figure["offset_sigma_mv"])
            for figure in figures}


def device_3sigma(sigmas):
    return 3 * math.sqrt(sum(value ** 2 for value in sigmas.values()))


def compare(tool, bench_3sigma, limit=TOOL_LIMIT):
    """The ratio of the tool's 3 sigma to the bench's, and whether it lies within `limit` of 1."""
    if not bench_3sigma > 0:
        raise OffsetError(f"the bench's 3 sigma is {bench_3sigma:g} mV, so the tool can't be held to it")
    ratio = tool / bench_3sigma
    return ratio, abs(ratio - 1) <= limit


def summarize(found, tool, conditions, supplies=SUPPLIES):
    """One row per condition and supply in the request's order."""
    rows = []
    for condition in conditions:
        for vdd in supplies:
            values = [found[condition.corner, condition.temperature, float(vdd), sample][0]
                      for sample in range(condition.count)]
            figures = spread(values)
            bench_3sigma = 3 * figures["sigma"]
            predicted = tool[condition.corner, condition.temperature]
            ratio, meets = compare(predicted, bench_3sigma)
            rows.append({"corner": condition.corner, "temperature": condition.temperature, "vdd": float(vdd),
                         **figures, "bench_3sigma": bench_3sigma, "tool_3sigma": predicted, "ratio": ratio,
                         "tool_meets": meets, "row_meets": figures["row"] <= LIMIT_MV})
    return rows


# OUTPUT

def table_text(found, bench):
    lines = [f"# written by `altogm offset`: the input offset of each mismatch sample of the core and the replica, "
             f"Ibias {IBIAS * 1e6:g} uA",
             f"# record: {bench.path} sha256 {bench.record.digest}",
             "\t".join(("corner", "temp_c", "vdd_v", "sample", "run", "seed", "vos_mv"))]
    for (corner, temperature, vdd, sample), (value, run) in sorted(
            found.items(), key=lambda item: (item[1][1].number, item[0][2], item[0][3])):
        lines.append("\t".join((corner, str(temperature), f"{vdd:g}", str(sample), str(run.number), str(run.seed),
                                f"{value:.6g}")))
    return "\n".join(lines) + "\n"


SUMMARY_COLUMNS = ("corner", "temp_c", "vdd_v", "samples", "mean_mv", "sigma_mv", "mean_minus_3sigma_mv",
                   "mean_plus_3sigma_mv", "row_mv", "bench_3sigma_mv", "tool_3sigma_mv", "tool_ratio", "tool_within")


def summary_text(rows, bench):
    lines = [f"# written by `altogm offset`: offset_3sigma at each condition (limit {LIMIT_MV:g} mV), and the "
             f"tool's 3 sigma of the devices without the filters' {sizing.FILTER_ERROR_MV} mV against the bench's "
             f"(within {100 * TOOL_LIMIT:g} %)",
             f"# record: {bench.path} sha256 {bench.record.digest}",
             "\t".join(SUMMARY_COLUMNS)]
    for row in rows:
        lines.append("\t".join((row["corner"], str(row["temperature"]), f"{row['vdd']:g}", str(row["count"]),
                                *(f"{row[key]:.4g}" for key in ("mean", "sigma", "low", "high", "row",
                                                                "bench_3sigma", "tool_3sigma", "ratio")),
                                "yes" if row["tool_meets"] else "no")))
    return "\n".join(lines) + "\n"


def summary_lines(rows):
    for row in rows:
        where = f"{row['corner']}, {row['temperature']} C, {row['vdd']:g} V"
        yield (f"offset at {where}: {row['count']} samples, mean {row['mean']:+.3f} mV, sigma {row['sigma']:.3f} mV, "
               f"mean - 3 sigma {row['low']:+.2f} mV, mean + 3 sigma {row['high']:+.2f} mV, offset_3sigma "
               f"{row['row']:.2f} mV ({'within' if row['row_meets'] else 'over'} its {LIMIT_MV:g} mV)")
        verdict = "within" if row["tool_meets"] else "a miss of"
        yield (f"offset at {where}: the tool's 3 sigma {row['tool_3sigma']:.2f} mV against the bench's "
               f"{row['bench_3sigma']:.2f} mV, ratio {row['ratio']:.3f}, {verdict} the {100 * TOOL_LIMIT:g} % limit")
