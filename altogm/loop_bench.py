import math
import statistics
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from altogm import devices, generator, generator_bench, sizing
from altogm import record as records
from altogm.generator_bench import BenchError

BENCHES = ("loop_break", "integrator", "follower_drift")
SUPPLY_ENDS = (1.2, 1.8)                 # V

# LOOP BREAK
LOOPS = {"MP7": "vpos loop", "MP10": "replica loop"}
LOOP_IBIAS_UA = (0.1, 1.0, 3.0)
LOOP_CORNERS = (("ss", -40), ("ff", 125))
MARGIN_LIMIT_DEG = generator.MARGIN_DEG
# A negative-feedback loop starts near 0 deg at the sweep's first point (1 Hz) and one with the wrong sign near
# 180 deg, where the margin read at the crossover means nothing.
LOW_PHASE_LIMIT_DEG = 120.0
LOOP_FIGURES = ("pm_deg", "fc_hz", "gain_db", "phase_low_deg")

# INTEGRATOR
INTEGRATOR_IBIAS_UA = 1.0
INTEGRATOR_CORNERS = (("ss", -40), ("ff", 125))   # beside the record's worst corner of phase_at_ugf
INTEGRATOR_FIGURES = ("ugf_hz", "ugf_ideal_hz", "phase_real_deg", "phase_ideal_deg", "lead_vpos_deg", "z_vpos_ohm",
                      "z_phase_deg")

# FOLLOWER DRIFT
DRIFT_CORNERS = ("ss", "tt")
DRIFT_TEMPERATURE = -40                  # C
DRIFT_IBIAS_UA = 1.0
DRIFT_SAMPLES = 30
DRIFT_SEED = devices.MISMATCH_SEED       # sample k draws with seed DRIFT_SEED + k
# Slope factor of the P stack. The tables give n_wi of 1.41 (zero VSB) to 1.65 (the well's 0.5 V forward bias) for
# pfet_01v8_lvt at L 4 um, -40 C, and the stack sits nearer moderate inversion, so 1.3 overstates the share.
SLOPE_N = 1.3
DRIFT_BUDGET_PCT = sizing.DRIFT_FOLLOWER_PCT
DRIFT_FIGURES = ("offset_1v2_mv", "offset_1v8_mv", "vrep_1v2_v", "vrep_1v8_v")


# RECORD

def read_record(path):
    """What the benches take from the design record beyond the netlists. A missing or garbled field raises."""
    path = Path(path)
    data = records.read_toml(path, BenchError)
    field = lambda *keys: records.field(data, keys, path, BenchError)
    number = lambda *keys: records.number(data, keys, path, BenchError)

    forward = {temperature: number("structure", f"forward_{sizing.temperature_key(temperature)}_v")
               for temperature in devices.TEMPERATURES}
    corner = field("predicted", "phase_at_ugf", "corner")
    share_p = {}
    for name in DRIFT_CORNERS:
        value = number("budget", f"{name}_{sizing.temperature_key(DRIFT_TEMPERATURE)}", "share_p")
        if not 0 < value < 1:
            raise BenchError(f"{path}: budget.{name}_{sizing.temperature_key(DRIFT_TEMPERATURE)}.share_p must lie "
                             f"between 0 and 1, not {value:g}")
        share_p[name] = value
    low, high = number("predicted", "phase_at_ugf", "min"), number("predicted", "phase_at_ugf", "max")
    if low >= high:
        raise BenchError(f"{path}: predicted.phase_at_ugf has min {low:g} over max {high:g}")
    return {"forward": forward, "phase_corner": parse_corner(corner, path), "phase_limits": (low, high),
            "lead_assumed_deg": number("bias_generator", "vpos", "lead_assumed_deg"), "share_p": share_p}


def parse_corner(text, where="record"):
    """('tt', 125) from "tt, 125 C"."""
    parts = [part.strip() for part in str(text).split(",")]
    if len(parts) == 2 and parts[0] in devices.CORNERS and parts[1].endswith(" C"):
        try:
            temperature = int(parts[1][:-2])
        except ValueError:
            temperature = None
        if temperature in devices.TEMPERATURES:
            return parts[0], temperature
    raise BenchError(f"{where}: predicted.phase_at_ugf.corner {text!r} is not a corner and temperature such as "
                     f"'tt, 125 C'")


# CASES

def cut_text(probe):
    """loop_cut.spice: bias_generator_cut on the copy cut at `probe`'s gate."""
    ports = " ".join(generator.PORTS)
    return (f"* the generator cut at the gate of {probe}\n"
            f".subckt bias_generator_cut {ports} driver probe\n"
            f"x1 {ports} driver probe bias_generator_{probe.lower()}\n"
            ".ends bias_generator_cut\n")


def loop_cases():
    return [{"bench": "loop_break", "loop": probe, "corner": corner, "temperature": temperature, "vdd": vdd,
             "ibias_ua": ibias, "settle": settle}
            for probe in LOOPS for corner, temperature in LOOP_CORNERS for vdd in SUPPLY_ENDS
            for ibias in LOOP_IBIAS_UA for settle in ("low", "high")]


def integrator_cases(phase_corner):
    points = [phase_corner] + [point for point in INTEGRATOR_CORNERS if point != phase_corner]
    return [{"bench": "integrator", "corner": corner, "temperature": temperature, "vdd": vdd,
             "ibias_ua": INTEGRATOR_IBIAS_UA, "settle": "low"}
            for corner, temperature in points for vdd in SUPPLY_ENDS]


def drift_cases():
    return [{"bench": "follower_drift", "corner": corner, "temperature": DRIFT_TEMPERATURE,
             "ibias_ua": DRIFT_IBIAS_UA, "settle": "low", "sample": sample, "seed": DRIFT_SEED + sample}
            for corner in DRIFT_CORNERS for sample in range(DRIFT_SAMPLES)]


def where(row, loop=True):
    parts = [row["corner"] + ("_mm" if "seed" in row else ""), *([f"{row['vdd']:g} V"] if "vdd" in row else []),
             f"{row['temperature']} C", f"Ibias {row['ibias_ua']:g} uA"]
    if row["bench"] == "loop_break":
        parts += [f"settle {row['settle']}", *([f"{LOOPS[row['loop']]} at {row['loop']}"] if loop else [])]
    if "seed" in row:
        parts.append(f"sample {row['sample']} (seed {row['seed']})")
    return ", ".join(parts)


def folder_name(row):
    parts = [row.get("loop", "").lower(), row["corner"], sizing.temperature_key(row["temperature"])]
    if "vdd" in row:
        parts.append(f"{row['vdd']:.1f}".replace(".", "v"))
    parts.append(f"{row['ibias_ua']:g}ua".replace(".", "p"))
    if row["bench"] == "loop_break":
        parts.append(f"settle_{row['settle']}")
    if "seed" in row:
        parts.append(f"sample{row['sample']:02d}")
    if row.get("repeat"):
        parts.append("repeat")
    return "_".join(part for part in parts if part)


# RUNS

DECKS = {"loop_break": ("loop_break.sp", LOOP_FIGURES), "integrator": ("integrator.sp", INTEGRATOR_FIGURES),
         "follower_drift": ("follower_drift.sp", DRIFT_FIGURES)}


def deck_inputs(row, files, library, forward):
    """The deck, its figures, the files beside it and conditions.spice for one row."""
    deck, names = DECKS[row["bench"]]
    parameters = {"ibias": row["ibias_ua"] * 1e-6}
    files = dict(files)
    if row["bench"] in ("loop_break", "integrator"):
        files["circuit_probe.spice"] = (generator_bench.BENCHES / "circuit_probe.spice").read_text()
        # the integrator takes the copy cut at MP7, which its deck joins again with a zero-volt source
        files["loop_cut.spice"] = cut_text(row.get("loop", "MP7"))
    if row["bench"] == "integrator":
        parameters["cload"] = sizing.LOAD_F
    corner = row["corner"] + ("_mm" if "seed" in row else "")
    conditions = generator_bench.conditions_text(library, corner, row.get("vdd", SUPPLY_ENDS[0]), row["temperature"],
                                                 forward[row["temperature"]], settle=row["settle"] == "high",
                                                 parameters=parameters)
    if "seed" in row:
        conditions += f".option seed={row['seed']}\n"
    return deck, names, files, conditions


def _run_one(row, folder, files, library, forward):
    start = time.monotonic()
    result = dict(row)
    try:
        deck, names, files, conditions = deck_inputs(row, files, library, forward)
        figures = generator_bench.run(deck, folder, files, conditions, names, library)
        if "seed" in row and devices.deck_seed(Path(folder) / "conditions.spice") != row["seed"]:
            raise BenchError(f"{folder}: conditions.spice does not carry seed {row['seed']}")
        result.update(figures)
    except (BenchError, devices.TableError) as error:
        result["error"] = str(error)
    result["seconds"] = time.monotonic() - start
    return result


def run_rows(rows, out, files, library, forward, jobs=1):
    """Every row's run, each in its own folder under out/<bench>, `jobs` side by side, in the order given."""
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise ValueError(f"jobs must be a whole number of 1 or more, not {jobs!r}")
    out = Path(out)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(_run_one, row, out / row["bench"] / folder_name(row), files, library,
                               forward) for row in rows]
        return [future.result() for future in futures]


# CHECKS

def worst(rows, key, least=False, value=None):
    """The row whose `key` is greatest (or least), skipping rows that failed. The first wins a tie, and
    None is returned when no row has the figure."""
    value = value or (lambda row: row[key])
    chosen = None
    for row in rows:
        if "error" in row or key not in row:
            continue
        if chosen is None or ((value(row) < value(chosen)) if least else (value(row) > value(chosen))):
            chosen = row
    return chosen


def _failed(rows, names):
    faults = []
    for row in rows:
        if "error" in row:
            faults.append(f"{row['bench']} at {where(row)}: {row['error']}")
        else:
            missing = [name for name in names if not isinstance(row.get(name), float) or not math.isfinite(row[name])]
            if missing:
                faults.append(f"{row['bench']} at {where(row)}: no {', '.join(missing)}")
    return faults


def loop_faults(rows, limit=MARGIN_LIMIT_DEG):
    faults = _failed(rows, LOOP_FIGURES)
    for row in rows:
        if "error" in row or any(name not in row for name in LOOP_FIGURES):
            continue
        if row["pm_deg"] < limit:
            faults.append(f"loop_break at {where(row)}: phase margin {row['pm_deg']:.1f} deg under {limit:g} deg")
        if abs(row["phase_low_deg"]) > LOW_PHASE_LIMIT_DEG:
            faults.append(f"loop_break at {where(row)}: loop phase {row['phase_low_deg']:.0f} deg at 1 Hz, not that "
                          f"of a negative-feedback loop")
    if not rows:
        faults.append("loop_break: no runs")
    return faults


def integrator_faults(rows, limits):
    low, high = limits
    faults = _failed(rows, INTEGRATOR_FIGURES)
    for row in rows:
        if "error" in row or any(name not in row for name in INTEGRATOR_FIGURES):
            continue
        if not low <= row["phase_real_deg"] <= high:
            faults.append(f"integrator at {where(row)}: phase {row['phase_real_deg']:.2f} deg with the real vpos, "
                          f"outside {low:g} to {high:g} deg")
    if not rows:
        faults.append("integrator: no runs")
    return faults


def drift_share(share_p, offset_low_mv, offset_high_mv, temperature=DRIFT_TEMPERATURE, n=SLOPE_N):
    """The follower's share of the unity-gain frequency drift in %: its offset's move over the supply, taken as
    a move of vpos, moves the P stack's current by dV / (n UT)."""
    return 100 * share_p * abs(offset_high_mv - offset_low_mv) * 1e-3 / (n * devices.thermal_voltage(temperature))


def drift_faults(rows, repeats, share_p, budget=DRIFT_BUDGET_PCT):
    """Faults for a failed run, a share over budget, samples that don't differ and a repeated seed that does not
    give the same figures. Each good row gets its drift_pct."""
    faults = _failed(rows + repeats, DRIFT_FIGURES)
    good = [row for row in rows if "error" not in row and all(name in row for name in DRIFT_FIGURES)]
    for row in good:
        row["drift_pct"] = drift_share(share_p[row["corner"]], row["offset_1v2_mv"], row["offset_1v8_mv"],
                                       row["temperature"])
        if row["drift_pct"] > budget:
            faults.append(f"follower_drift at {where(row)}: follower's share {row['drift_pct']:.3f} % over its "
                          f"{budget:g} % budget")
    for corner in sorted({row["corner"] for row in rows}):
        samples = [row for row in good if row["corner"] == corner]
        offsets = [(row["offset_1v2_mv"], row["offset_1v8_mv"]) for row in samples]
        if len(samples) < 2:
            faults.append(f"follower_drift at {corner}: {len(samples)} samples ran, so their spread can't be checked")
        elif len(set(offsets)) < len(offsets):
            faults.append(f"follower_drift at {corner}: {len(offsets) - len(set(offsets))} samples repeat another's "
                          f"offsets, so the mismatch was not drawn anew")
    for repeat in repeats:
        first = next((row for row in good if row["corner"] == repeat["corner"] and row["seed"] == repeat["seed"]),
                     None)
        if first is None or "error" in repeat:
            faults.append(f"follower_drift at {where(repeat)}: no pair of runs to hold the seed's figures to")
            continue
        moved = [name for name in DRIFT_FIGURES if repeat.get(name) != first[name]]
        if moved:
            faults.append(f"follower_drift at {where(repeat)}: a second run of the seed moved {', '.join(moved)}")
    if not rows:
        faults.append("follower_drift: no runs")
    return faults


# SUMMARY

def _seconds(rows):
    return sum(row["seconds"] for row in rows)


def loop_lines(rows):
    lines = [f"loop_break: {len(rows)} runs, {_seconds(rows):.0f} s on one core, margin limit {MARGIN_LIMIT_DEG:g} deg"]
    for probe, name in LOOPS.items():
        chosen = worst([row for row in rows if row["loop"] == probe], "pm_deg", least=True)
        if chosen is None:
            lines.append(f"  {name} at {probe}: no figures")
            continue
        lines.append(f"  {name} at {probe}: least margin {chosen['pm_deg']:.1f} deg at {chosen['fc_hz'] / 1e3:.3g} kHz, "
                     f"{chosen['gain_db']:.1f} dB at 10 Hz, at {where(chosen, loop=False)}")
    return lines


def integrator_lines(rows, assumed):
    lines = [f"integrator: {len(rows)} runs, {_seconds(rows):.0f} s on one core; the sizing assumed "
             f"{assumed:+g} deg of lead from vpos"]
    for row in rows:
        if "error" in row:
            lines.append(f"  {where(row)}: failed")
            continue
        lines.append(f"  {where(row)}: {row['phase_real_deg']:.2f} deg (ideal vpos {row['phase_ideal_deg']:.2f} deg), "
                     f"lead {row['lead_vpos_deg']:+.2f} deg against {assumed:+g}, f_u {row['ugf_hz'] / 1e6:.3g} MHz, "
                     f"|Z_vpos| {row['z_vpos_ohm']:.0f} ohm at {row['z_phase_deg']:.1f} deg "
                     f"({'capacitive' if row['z_phase_deg'] < 0 else 'inductive'})")
    chosen = worst(rows, "phase_real_deg", value=lambda row: abs(row["phase_real_deg"] + 90))
    if chosen is not None:
        lines.append(f"  furthest from -90 deg: {chosen['phase_real_deg']:.2f} deg at {where(chosen)}")
    return lines


def drift_lines(rows, share_p):
    lines = [f"follower_drift: {len(rows)} runs, {_seconds(rows):.0f} s on one core; share = 100 share_p "
             f"|dV(1.8) - dV(1.2)| / (n UT), n = {SLOPE_N:g}, share_p from the record's budget tables, "
             f"budget {DRIFT_BUDGET_PCT:g} %"]
    for corner in DRIFT_CORNERS:
        samples = [row for row in rows if row["corner"] == corner]
        chosen = worst(samples, "drift_pct")
        if chosen is None:
            lines.append(f"  {corner}: no figures")
            continue
        offsets = [row["offset_1v2_mv"] for row in samples if "drift_pct" in row]
        line = (f"  {corner}, share_p {share_p[corner]:.4g}: worst share {chosen['drift_pct']:.3f} % at sample "
                f"{chosen['sample']} ({chosen['offset_1v2_mv']:.3f} mV at 1.2 V, {chosen['offset_1v8_mv']:.3f} mV at "
                f"1.8 V); offsets at 1.2 V from {min(offsets):.2f} to {max(offsets):.2f} mV")
        if len(offsets) > 1:
            line += (f", sigma {statistics.stdev(offsets):.2f} mV against the {sizing.FOLLOWER_SIGMA_MV:g} mV that "
                     f"the offset row assumes")
        lines.append(line)
    return lines


# BENCHES

def run(record_path, out, jobs=1, say=print, benches=BENCHES):
    """Run the generator's loop and small-signal benches into `out`: (rows, lines, faults)."""
    unknown = [bench for bench in benches if bench not in BENCHES]
    if unknown:
        raise ValueError(f"no bench {', '.join(unknown)} (known: {', '.join(BENCHES)})")
    record = read_record(record_path)
    _, _, files = generator_bench.netlist_files(record_path)
    library = generator_bench.library()
    rows, lines, faults = [], [], []

    if "loop_break" in benches:
        say(f"loop_break: {len(loop_cases())} runs")
        found = run_rows(loop_cases(), out, files, library, record["forward"], jobs)
        rows += found
        summary = loop_lines(found)
        lines += summary
        faults += loop_faults(found)
        say(summary[0])

    if "integrator" in benches:
        cases = integrator_cases(record["phase_corner"])
        say(f"integrator: {len(cases)} runs")
        found = run_rows(cases, out, files, library, record["forward"], jobs)
        rows += found
        summary = integrator_lines(found, record["lead_assumed_deg"])
        lines += summary
        faults += integrator_faults(found, record["phase_limits"])
        say(summary[0])

    if "follower_drift" in benches:
        cases = drift_cases()
        # the first sample of each corner once more, in a folder of its own, to hold the seed to its figures
        again = [dict(row, repeat=True) for row in cases if row["sample"] == 0]
        say(f"follower_drift: {len(cases)} samples and {len(again)} repeats")
        found = run_rows(cases + again, out, files, library, record["forward"], jobs)
        found, repeats = found[:len(cases)], found[len(cases):]
        faults += drift_faults(found, repeats, record["share_p"])
        rows += found + repeats
        summary = drift_lines(found, record["share_p"])
        lines += summary + [f"  repeats of sample 0: {len(repeats)} runs, {_seconds(repeats):.0f} s on one core"]
        say(summary[0])

    return rows, lines, faults
