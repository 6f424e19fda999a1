import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from altogm import attempt, generator, loop_bench, prediction
from altogm import generator_bench as bench
from altogm import record as records

BENCH_NAMES = ("supply", "vpos_step", "power_up")
LOOP_BENCHES = ("loop_break", "integrator", "follower_drift")     # altogm.loop_bench
SUPPLY_LIMIT_UA = generator.SUPPLY_LIMIT_UA
OVERSHOOT_LIMIT_PCT = 25.0       # vpos_step, signoff/gm_cell.toml
ARRIVAL_LIMIT_MV = 1.0           # power-up: vpos from its operating point, vm from vmref
REST_LIMIT_UA = 0.005            # idd not covered by the supply bench's branch lines
STEPS = {1: (0.1, 0.11), 2: (1.0, 1.1), 3: (3.0, 2.7)}     # uA, as vpos_step.sp runs them
POWER_UP_CASES = {1: "vdd ramp with Ibias on", 2: "Ibias 50 us after vdd"}
POWER_UP_CONDITIONS = (("ss", -40), ("ff", 125))
POWER_UP_SUPPLIES = (1.2, 1.8)
POWER_UP_IBIAS_UA = (0.1, 1.0, 3.0)

# each simulated branch with the tool's name of its budget line (altogm.generator.BUDGETS)
BRANCHES = {
    "mp8_ua": ("MP8 with MN9", "MP8 through MN9"),
    "mp9_ua": ("MP9 into the reference", "MP9 into the reference"),
    "mp10_ua": ("MP10 into the replica", "MP10 into the replica"),
    "mp7_ua": ("MP7 into the core", "MP7 into the core"),
    "replica_loop_ua": ("replica loop amplifier", "replica loop amplifier"),
    "follower_ua": ("follower and its shifters", "follower tail and driver"),
    "vcp_bias_ua": ("vcp bias", "vcp bias (the plan's MP9 cascode and MN10 gate bias line)"),
    "well_ua": ("n-well driver (budget source)", "n-well driver (not built, at its budget)"),
}
FIGURES = {
    "supply": ("idd_ua", *BRANCHES, "rest_ua"),
    "vpos_step": tuple(f"{name}_{step}{unit}" for step in STEPS
                       for name, unit in (("overshoot", "_pct"), ("change", "_mv"), ("settled", ""))),
    "power_up": ("vpos_op_v", "vrep_op_v", "vm_vmref_op_mv")
    + tuple(f"{name}_{case}_{unit}" for case in POWER_UP_CASES
            for name, unit in (("vpos", "v"), ("vrep", "v"), ("vm_vmref", "mv"), ("vpos_off", "mv"),
                               ("vrep_off", "mv"), ("vm_vmref_off", "mv"))),
}
KEYS = {"supply": ("corner", "vdd_v", "temp_c"), "vpos_step": ("corner", "vdd_v", "temp_c", "settle"),
        "power_up": ("corner", "vdd_v", "temp_c", "ibias_ua")}
WRITER = "altogm generator"


@dataclass(frozen=True)
class Run:
    bench: str
    corner: str
    vdd: float
    temperature: int
    settle: bool = False
    ibias_ua: float = 1.0

    @property
    def key(self):
        key = (self.corner, float(self.vdd), int(self.temperature))
        if self.bench == "vpos_step":
            key += (int(self.settle),)
        if self.bench == "power_up":
            key += (float(f"{self.ibias_ua:.6g}"),)
        return key

    @property
    def name(self):
        text = f"{self.corner}_{self.vdd:g}v_{self.temperature}c"
        if self.bench == "vpos_step":
            text += "_settle_high" if self.settle else "_settle_low"
        if self.bench == "power_up":
            text += f"_{self.ibias_ua:g}ua"
        return text

    @property
    def label(self):
        return condition_label(dict(zip(KEYS[self.bench], self.key)))


def condition_label(row):
    text = f"{row['corner']}, {row['vdd_v']:g} V, {row['temp_c']:g} C"
    if "settle" in row:
        text += ", settle high" if row["settle"] else ", settle low"
    if "ibias_ua" in row:
        text += f", Ibias {row['ibias_ua']:g} uA"
    return text


def plan(benches):
    """The runs of each named bench, in the order they are run."""
    runs = []
    for name in benches:
        if name == "supply":
            runs += [Run(name, *condition) for condition in bench.CONDITIONS]
        elif name == "vpos_step":
            runs += [Run(name, *condition, settle=settle) for condition in bench.CONDITIONS for settle in (False, True)]
        elif name == "power_up":
            runs += [Run(name, corner, vdd, temperature, ibias_ua=current) for corner, temperature in POWER_UP_CONDITIONS
                     for vdd in POWER_UP_SUPPLIES for current in POWER_UP_IBIAS_UA]
        else:
            raise bench.BenchError(f"no bench {name} (known: {', '.join(BENCH_NAMES + LOOP_BENCHES)})")
    return runs


# RUNS

def execute(record_path, out, runs, jobs=1, say=print, library=None):
    """Run every bench run in its own folder, `jobs` side by side: ({run: figures}, {run: seconds}, faults)."""
    design, _, files = bench.netlist_files(record_path)
    structure = attempt.bias_of(design).structure
    library = library or bench.library()
    out = Path(out)
    lock = threading.Lock()
    done = [0]

    def one(run):
        parameters = {"ibias": run.ibias_ua * 1e-6} if run.bench == "power_up" else None
        conditions = bench.conditions_text(library, run.corner, run.vdd, run.temperature,
                                           structure.forward(run.temperature), run.settle, parameters)
        start = time.monotonic()
        try:
            figures = bench.run(f"{run.bench}.sp", out / run.bench / run.name, files, conditions,
                                FIGURES[run.bench], library)
            fault = None
        except bench.BenchError as error:
            figures, fault = None, f"{run.bench} at {run.label}: {error}"
        seconds = time.monotonic() - start
        with lock:
            done[0] += 1
            say(f"[{done[0]}/{len(runs)}] {run.bench}, {run.label}: {'failed' if fault else 'done'} in "
                f"{seconds:.1f} s")
        return figures, seconds, fault

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        outcomes = list(pool.map(one, runs))
    found = {run: figures for run, (figures, _, _) in zip(runs, outcomes) if figures is not None}
    seconds = {run: spent for run, (_, spent, _) in zip(runs, outcomes)}
    faults = [fault for _, _, fault in outcomes if fault]
    return found, seconds, faults


# TABLES

def rows_of(name, found, seconds):
    rows = []
    for run, figures in found.items():
        if run.bench == name:
            rows.append(dict(zip(KEYS[name], run.key), **figures, seconds=seconds[run]))
    return rows


def table_text(name, rows, record):
    columns = [*KEYS[name], *FIGURES[name], "seconds"]
    lines = [f"# written by `{WRITER}`: the bias generator's {name} bench at each condition",
             f"# record: {record.path} sha256 {record.digest}",
             "\t".join(columns)]
    for row in rows:
        lines.append("\t".join(row[column] if column == "corner" else f"{row[column]:.6g}" for column in columns))
    return "\n".join(lines) + "\n"


def read_table(path, record, name, runs):
    """The rows of a <bench>.tsv written from `record`, one for each of `runs`, in their order."""
    columns = (*KEYS[name], *FIGURES[name], "seconds")

    def key(row):
        values = [row["corner"], row["vdd_v"], int(row["temp_c"])]
        if name == "vpos_step":
            values.append(int(row["settle"]))
        if name == "power_up":
            values.append(float(f"{row['ibias_ua']:.6g}"))
        return tuple(values)

    wanted = [run.key for run in runs if run.bench == name]
    rows = prediction.read_run_table(path, record, key, set(wanted), "runs", WRITER, bench.BenchError, columns)
    return [rows[key] for key in wanted]


# FIGURES

def worst(items):
    """(value, what) of the greatest value in (value, what) pairs; the first of equal ones. None raises."""
    items = list(items)
    if not items:
        raise bench.BenchError("no figures to take the worst of")
    best = items[0]
    for item in items[1:]:
        if item[0] > best[0]:
            best = item
    return best


def overshoots(rows):
    """(overshoot in %, (row, step)) of every step in every row."""
    return [(row[f"overshoot_{step}_pct"], (row, step)) for row in rows for step in STEPS]


def arrivals(rows):
    """(distance in mV, (row, case, figure)) of the two held power-up figures of each case in every row."""
    items = []
    for row in rows:
        for case in POWER_UP_CASES:
            items.append((abs(row[f"vpos_off_{case}_mv"]), (row, case, "vpos from its operating point")))
            items.append((abs(row[f"vm_vmref_{case}_mv"]), (row, case, "vm from vmref")))
    return items


def check(name, rows):
    """Every figure that misses its limit, as one line each."""
    faults = []
    for row in rows:
        where = condition_label(row)
        if name == "supply":
            if row["idd_ua"] > SUPPLY_LIMIT_UA:
                faults.append(f"supply: idd {row['idd_ua']:.4g} uA at {where}, over the {SUPPLY_LIMIT_UA:g} uA limit")
            if abs(row["rest_ua"]) > REST_LIMIT_UA:
                faults.append(f"supply: the branch lines leave {row['rest_ua']:.3g} uA of idd at {where}, more than "
                              f"{REST_LIMIT_UA:g} uA")
        elif name == "vpos_step":
            for step, (first, second) in STEPS.items():
                overshoot = row[f"overshoot_{step}_pct"]
                if overshoot > OVERSHOOT_LIMIT_PCT:
                    faults.append(f"vpos_step: overshoot {overshoot:.3g}% after {first:g} to {second:g} uA at {where}, "
                                  f"over the {OVERSHOOT_LIMIT_PCT:g}% limit")
                if row[f"settled_{step}"] != 1:
                    faults.append(f"vpos_step: vpos did not settle within 2% of its change after {first:g} to "
                                  f"{second:g} uA at {where}")
        elif name == "power_up":
            for distance, (_, case, what) in arrivals([row]):
                if distance > ARRIVAL_LIMIT_MV:
                    faults.append(f"power_up: {what} {distance:.3g} mV at the end of the {POWER_UP_CASES[case]} at "
                                  f"{where}, over {ARRIVAL_LIMIT_MV:g} mV")
    return faults


def summary(name, rows):
    seconds = sum(row["seconds"] for row in rows)
    lines = [f"{name}: {len(rows)} runs, {seconds:.0f} s of ngspice on one core"]
    if name == "supply":
        value, row = worst((row["idd_ua"], row) for row in rows)
        least, low = worst((-row["idd_ua"], row) for row in rows)
        lines.append(f"supply: idd {-least:.4g} to {value:.4g} uA, worst at {condition_label(row)} "
                     f"(limit {SUPPLY_LIMIT_UA:g} uA), least at {condition_label(low)}")
        for figure, (branch, line) in BRANCHES.items():
            value, row = worst((row[figure], row) for row in rows)
            least = -worst((-row[figure], row) for row in rows)[0]
            budget = generator.BUDGETS[line]
            beside = f"budget {budget:.4g} uA" + (", over it" if value > budget else "")
            lines.append(f"supply: {branch} {least:.4g} to {value:.4g} uA, greatest at {condition_label(row)} "
                         f"({beside})")
        lines.append("supply: cascode gate bias 0 uA, the body structure has no stack cascodes")
        value, row = worst((abs(row["rest_ua"]), row) for row in rows)
        lines.append(f"supply: idd not in a branch line at most {value:.3g} uA, at {condition_label(row)}")
    elif name == "vpos_step":
        value, (row, step) = worst(overshoots(rows))
        lines.append(f"vpos_step: overshoot at most {value:.3g}% after {STEPS[step][0]:g} to {STEPS[step][1]:g} uA "
                     f"at {condition_label(row)} (limit {OVERSHOOT_LIMIT_PCT:g}%)")
        for step, (first, second) in STEPS.items():
            value, row = worst((row[f"overshoot_{step}_pct"], row) for row in rows)
            least, small = worst((-abs(row[f"change_{step}_mv"]), row) for row in rows)
            unsettled = sum(1 for row in rows if row[f"settled_{step}"] != 1)
            lines.append(f"vpos_step: {first:g} to {second:g} uA, overshoot at most {value:.3g}% at "
                         f"{condition_label(row)}, least change {-least:.3g} mV at {condition_label(small)}, "
                         f"{unsettled} unsettled")
    elif name == "power_up":
        value, (row, case, what) = worst(arrivals(rows))
        verdict = "pass" if value <= ARRIVAL_LIMIT_MV else "fail"
        lines.append(f"power_up: {verdict}, worst distance {value:.3g} mV ({what}, {POWER_UP_CASES[case]}) at "
                     f"{condition_label(row)} (limit {ARRIVAL_LIMIT_MV:g} mV)")
        for figure, what in (("vpos_off", "vpos from its operating point"), ("vrep_off", "vrep from its operating point"),
                             ("vm_vmref", "vm from vmref"), ("vm_vmref_off", "vm - vmref from its operating point")):
            value, (row, case) = worst((abs(row[f"{figure}_{case}_mv"]), (row, case))
                                       for row in rows for case in POWER_UP_CASES)
            lines.append(f"power_up: {what} at most {value:.3g} mV, at {condition_label(row)}, {POWER_UP_CASES[case]}")
    return lines


# COMMAND

def run(record_path, out, benches=BENCH_NAMES, jobs=1, say=print):
    """Run the named benches, write build/generator/<bench>.tsv and read them back: (rows, lines, faults)."""
    own = [name for name in benches if name not in LOOP_BENCHES]
    loops = [name for name in benches if name in LOOP_BENCHES]
    runs = plan(own)
    design = records.load(record_path)
    out = Path(out)
    found, seconds, faults = execute(record_path, out, runs, jobs, say) if runs else ({}, {}, [])
    every, lines = {}, []
    for name in own:
        path = out / f"{name}.tsv"
        tsv = table_text(name, rows_of(name, found, seconds), design)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(tsv)
        if any(run.bench == name and run not in found for run in runs):
            lines.append(f"{name}: no summary, a run failed; the figures of the others are in {path}")
            continue
        rows = read_table(path, design, name, runs)
        every[name] = rows
        lines += summary(name, rows)
        faults += check(name, rows)
        lines.append(f"{name}: wrote {path}")
    if loops:
        rows, more, missed = loop_bench.run(record_path, out, jobs, say, benches=tuple(loops))
        every["loops"] = rows
        lines += list(more)
        faults += list(missed)
    return every, lines, faults
