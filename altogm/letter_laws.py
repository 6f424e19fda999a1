import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from altogm import devices, kit, laws, netlists, sizing
from altogm.prediction import (GM_LIMIT, IBIAS, SUPPLY, PredictionError, driven_cores, law_lines, read_echoes,
                               relative, replica_lines)

CORNER, TEMPERATURE = "tt", 27
TRANSFER_IBIAS = 1e-6               # A
SWEEP_MV = (-100, 100, 10)          # from, to, step of the DC sweep of vin
PRINTED_MV = (-100, -50, -20, 0, 20, 50, 100)
TOLERANCE = GM_LIMIT                # where a law is said to hold against ngspice; printed for the reader, never held
GM_STEP = 1e-4                      # V, central difference of dI/dvin
VIN_TOLERANCE = 1e-6                # V, the swept vin against the point it is printed for
LAWS = {"charge": laws.current, "weak": laws.weak_current, "strong": laws.strong_current}
SOURCES = ("ngspice",) + tuple(LAWS)
TITLES = {"ngspice": "ngspice", "charge": "charge law", "weak": "weak-inversion law",
          "strong": "strong-inversion law"}
BIAS_POINT = "each law's stacks at its own replica bias (both composite diodes at Ibias/4 under that law)"


def sweep_points():
    start, stop, step = SWEEP_MV
    return tuple(range(start, stop + step, step))


# FITTED PAIR

@dataclass(frozen=True)
class Pair:
    """One unit of each stack of the core, with voltages as magnitudes from its triode device's source."""
    n_lower: laws.Law
    n_upper: laws.Law
    p_lower: laws.Law
    p_upper: laws.Law
    units: int


def fit_pair(record, tables, structure, corner=CORNER, temperature=TEMPERATURE, ibias=IBIAS):
    """Each core device fitted at its own W, L and well bias over the unit currents of the Ibias range, as the
    sizing fits it."""
    per_unit = np.asarray(ibias) * sizing.REPLICA_SHARE
    span = (per_unit.min(), per_unit.max())
    well = -structure.forward(temperature)

    def fitted(name, vsb):
        device = record[name]
        return laws.fit(tables[device.model, corner, temperature], device.w, device.l, span, vsb)

    return Pair(fitted("MN1", 0.0), fitted("MN2", 0.0), fitted("MP1", well), fitted("MP2", well), record["MN1"].units)


# STACKS UNDER ONE LAW

def stack_current(lower, upper, gate, vin, law):
    """One stack with both gates at `gate`, `vin` added on the saturated device's, and its output at `gate`."""
    gate, vin = np.broadcast_arrays(np.asarray(gate, dtype=float), np.asarray(vin, dtype=float))
    return laws.stack_current(lower, upper, gate, gate + vin, gate, law=law)[0]


def stack_gm(lower, upper, gate, law, step=GM_STEP):
    """dI/dvin of one stack with the input on its saturated device."""
    return (stack_current(lower, upper, gate, step, law) - stack_current(lower, upper, gate, -step, law)) / (2 * step)


def core_gm(pair, vm, vrep, law):
    """gm of the core under one law: both stacks at vm, the P stack's voltages from vrep."""
    return pair.units * (stack_gm(pair.n_lower, pair.n_upper, vm, law)
                         + stack_gm(pair.p_lower, pair.p_upper, np.asarray(vrep) - vm, law))


def core_transfer(pair, vm, vrep, vin, law):
    """I(vin) - I(0) of the core's output, positive into the cell, with the output held at vm."""
    vin = np.asarray(vin, dtype=float)
    gate_p = vrep - vm
    n = (stack_current(pair.n_lower, pair.n_upper, vm, vin, law)
         - stack_current(pair.n_lower, pair.n_upper, vm, 0.0, law))
    # a rising input lowers the P stack's gate drive
    p = (stack_current(pair.p_lower, pair.p_upper, gate_p, -vin, law)
         - stack_current(pair.p_lower, pair.p_upper, gate_p, 0.0, law))
    # numpy's vector and scalar paths can round I(0) apart by an ulp, so the change at vin = 0 is set to zero
    return np.where(vin == 0, 0.0, pair.units * (n - p))


def own_bias(pair, current, law):
    """vm and vrep at which each stack's composite diode carries the replica's share of `current` under `law`."""
    target = current * sizing.REPLICA_SHARE

    def diode(lower, upper):
        low, high = 0.0, laws.DIODE_CEILING
        for _ in range(laws.BISECTIONS):
            voltage = (low + high) / 2
            if float(stack_current(lower, upper, voltage, 0.0, law)) < target:
                low = voltage
            else:
                high = voltage
        if low >= laws.DIODE_CEILING * (1 - 1e-9):
            raise PredictionError(f"no composite diode under {law.__name__} carries {target:.4g} A within "
                                  f"{laws.DIODE_CEILING} V")
        return (low + high) / 2

    vm = diode(pair.n_lower, pair.n_upper)
    return vm, vm + diode(pair.p_lower, pair.p_upper)


# FIGURES

def gm_rows(pair, simulated, ibias=IBIAS, corner=CORNER, temperature=TEMPERATURE):
    """gm/Ibias of every source at each Ibias, each law at its own replica bias; vm and vrep are ngspice's."""
    rows = []
    for current in ibias:
        key = (corner, temperature, float(f"{current:.4g}"))
        if key not in simulated:
            raise PredictionError(f"no ngspice point at {corner}, {temperature} C, {current:.4g} A for the "
                                  f"letter's laws")
        point = simulated[key]
        if point["gm"] == 0:
            raise PredictionError(f"ngspice's gm at {corner}, {temperature} C, {current:.4g} A is zero")
        row = {"point": current, "vm": point["vm"], "vrep": point["vrep"], "ngspice": point["gm"] / current}
        for name, law in LAWS.items():
            row[name] = float(core_gm(pair, *own_bias(pair, current, law), law)) / current
        rows.append(row)
    return rows


def transfer_rows(pair, sweep):
    """I(vin) - I(0) of every source at each swept vin, each law at its own replica bias at TRANSFER_IBIAS."""
    if 0 not in sweep["mv"]:
        raise PredictionError("the sweep has no point at vin = 0")
    vin = np.array(sweep["vin"])
    zero = sweep["mv"].index(0)
    simulated = np.array(sweep["i_out"]) - sweep["i_out"][zero]
    found = {name: core_transfer(pair, *own_bias(pair, TRANSFER_IBIAS, law), vin, law) for name, law in LAWS.items()}
    rows = []
    for index, millivolts in enumerate(sweep["mv"]):
        row = {"point": millivolts / 1000, "vm": sweep["vm"], "vrep": sweep["vrep"], "ngspice": float(simulated[index])}
        row.update({name: float(values[index]) for name, values in found.items()})
        rows.append(row)
    return rows


def errors(rows, name):
    """(point, relative error) of one law against ngspice at each row; where both change by exactly zero (the
    transfer at vin = 0) there is no error to take."""
    return [(row["point"], relative(row[name], row["ngspice"])) for row in rows
            if not (row["ngspice"] == 0 and row[name] == 0)]


def holds(entries, tolerance=TOLERANCE):
    """Runs of neighbouring points, in rising order, whose error is within `tolerance`, as (first, last) pairs;
    entries are (point, relative error) in any order."""
    if not entries:
        raise PredictionError("no errors to find a range in")
    runs = []
    first = last = None
    for point, error in sorted(entries):
        if not math.isfinite(error):
            raise PredictionError(f"the error at {point:g} is not finite")
        if abs(error) <= tolerance:
            first = point if first is None else first
            last = point
        elif first is not None:
            runs.append((first, last))
            first = None
    if first is not None:
        runs.append((first, last))
    return runs


def span_text(runs, points, scale, unit, signed=False):
    """The runs in words, such as "from 0.1 to 0.43 uA and at 3 uA", or "nowhere from 0.1 to 3 uA"."""
    number = (lambda value: f"{value * scale:+.3g}") if signed else (lambda value: f"{value * scale:.3g}")
    if not runs:
        return f"nowhere from {number(min(points))} to {number(max(points))} {unit}"
    return " and ".join(f"at {number(first)} {unit}" if first == last
                        else f"from {number(first)} to {number(last)} {unit}" for first, last in runs)


# BENCH

def sweep_deck(record, library, structure, ibias=TRANSFER_IBIAS, corner=CORNER, temperature=TEMPERATURE):
    """The prediction bench's replica and driven core at one Ibias, with a DC sweep of the input."""
    start, stop, step = SWEEP_MV
    lines = [
        f"* altogm letter's laws bench, corner {corner}, {temperature} C, Ibias {ibias:.4g} A, from {record.path}",
        f".lib {library} {corner}",
        ".include transconductor.spice",
        devices.ITERATION_LIMITS,
        f"vsup sup 0 {SUPPLY}",
        f"ir sup vrep dc {ibias * sizing.REPLICA_SHARE:.6g}",
        *replica_lines(record, structure),
        # ideal follower
        "evpos vpos 0 vrep 0 1",
        *driven_cores(record, "vpos", "vpos"),
        ".control", "set num_threads=1", "set noaskquit",
        f"option temp={temperature}",
    ]
    lines += law_lines(structure, temperature)
    lines += [
        "op",
        f"echo altogm bias {ibias:.4g} $&v(vm) $&v(vrep)",
        f"dc vin {start / 1000:g} {stop / 1000:g} {step / 1000:g}",
        "let vin_swept = v(in1) - v(in1d)",
        "let i_out = -i(vout)",
    ]
    # an index past the end of a vector gives its last value, so each point also prints its vin
    for index, millivolts in enumerate(sweep_points()):
        lines += [f"let vin_point = vin_swept[{index}]", f"let i_point = i_out[{index}]",
                  f"echo altogm sweep {millivolts} $&vin_point $&i_point"]
    lines += ["echo altogm laws finished", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_sweep(text, ibias=TRANSFER_IBIAS, points=None):
    """vm, vrep and the output current at each swept vin; a missing, doubled, garbled or short line raises."""
    points = points or sweep_points()
    bias = read_echoes(text, {"bias": ("vm", "vrep")}, (float,))
    key = (float(f"{ibias:.4g}"),)
    if key not in bias:
        raise PredictionError(f"no bias figures for Ibias {ibias:.4g} A")
    if len(bias) != 1:
        raise PredictionError(f"bias figures printed for {len(bias)} values of Ibias where one was asked for")
    swept = read_echoes(text, {"sweep": ("vin", "i_out")}, (int,))
    missing = [millivolts for millivolts in points if (millivolts,) not in swept]
    if missing:
        raise PredictionError(f"{len(swept)} sweep points where {len(points)} were asked for, "
                              f"none at {missing[0]:+d} mV")
    if len(swept) != len(points):
        raise PredictionError(f"{len(swept) - len(points)} sweep points printed that the bench did not ask for")
    figures = {"vm": bias[key]["bias"]["vm"], "vrep": bias[key]["bias"]["vrep"], "mv": list(points),
               "vin": [], "i_out": []}
    for millivolts in points:
        point = swept[(millivolts,)]["sweep"]
        if abs(point["vin"] - millivolts / 1000) > VIN_TOLERANCE:
            raise PredictionError(f"the sweep point printed for {millivolts:+d} mV sits at "
                                  f"{point['vin'] * 1000:.4g} mV")
        figures["vin"].append(millivolts / 1000)
        figures["i_out"].append(point["i_out"])
    return figures


def simulate(record, folder, structure, library=None):
    """The sweep in its own folder, one ngspice process."""
    library = library or kit.model_library()
    folder = Path(folder)
    deck = sweep_deck(record, library, structure)
    devices.run_ngspice(deck, folder, [], "altogm laws finished",
                        files={"transconductor.spice": netlists.render_transconductor(record)})
    return parse_sweep((folder / "run.log").read_text())


# REPORT

def summary(gm, transfer, folder):
    bias = transfer[0]
    header = "".join(f"{name:>10}" for name in SOURCES)
    yield f"letter's laws at {CORNER}, {TEMPERATURE} C: {BIAS_POINT}, against the prediction bench"
    yield f"gm/Ibias in 1/V    Ibias uA{header}"
    for row in gm:
        yield f"{'':18}{row['point'] * 1e6:>10.3g}" + "".join(f"{row[name]:>10.2f}" for name in SOURCES)
    points = [row["point"] for row in gm]
    for name in LAWS:
        runs = holds(errors(gm, name))
        yield f"{TITLES[name]}: gm within {TOLERANCE:.0%} of ngspice {span_text(runs, points, 1e6, 'uA')}"
    yield (f"transfer at Ibias {TRANSFER_IBIAS * 1e6:g} uA, input on in, out held at vm: ngspice's DC sweep in "
           f"{folder} (vm {bias['vm']:.4f} V, vrep {bias['vrep']:.4f} V), and each law at its own replica bias")
    yield f"I(vin) - I(0) in nA  vin mV{header}"
    for row in transfer:
        if round(row["point"] * 1000) in PRINTED_MV:
            yield f"{'':18}{row['point'] * 1000:>+10.0f}" + "".join(f"{row[name] * 1e9:>10.1f}" for name in SOURCES)
    points = [row["point"] for row in transfer]
    for name in LAWS:
        runs = holds(errors(transfer, name))
        yield (f"{TITLES[name]}: I(vin) - I(0) within {TOLERANCE:.0%} of ngspice "
               f"{span_text(runs, points, 1000, 'mV', signed=True)}")
    yield f"the {TOLERANCE:.0%} is the prediction's gm limit, shown here for the reader and not held"


def table_text(gm, transfer):
    lines = [f"# written by `altogm predict`: gm/Ibias and the pair's transfer under the letter's laws against ngspice "
             f"at {CORNER}, {TEMPERATURE} C, {BIAS_POINT}",
             "quantity\tpoint\tvm_v\tvrep_v\t" + "\t".join(f"{name}_law" if name in LAWS else name for name in SOURCES)]
    for quantity, rows in (("gm_over_ibias_per_v at ibias_a", gm), ("delta_i_a at vin_v", transfer)):
        for row in rows:
            lines.append("\t".join([quantity, f"{row['point']:.4g}", f"{row['vm']:.5g}", f"{row['vrep']:.5g}"]
                                   + [f"{row[name]:.5g}" for name in SOURCES]))
    return "\n".join(lines) + "\n"


def plot(gm, transfer, path):
    """gm/Ibias against Ibias and the transfer, each source on both."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    figure = Figure(figsize=(10, 4))
    FigureCanvasAgg(figure)
    left, right = figure.subplots(1, 2)
    styles = {"ngspice": ("o", "black"), "charge": ("-", "tab:blue"), "weak": ("--", "tab:green"),
              "strong": (":", "tab:red")}
    for name in SOURCES:
        style, colour = styles[name]
        left.semilogx([row["point"] * 1e6 for row in gm], [row[name] for row in gm], style, color=colour,
                      label=TITLES[name])
        right.plot([row["point"] * 1000 for row in transfer], [row[name] * 1e9 for row in transfer], style,
                   color=colour, label=TITLES[name])
    # the weak-inversion law runs away in strong inversion; keep ngspice's curve readable
    most = max(row["ngspice"] for row in gm)
    left.set_ylim(0, 1.5 * most)
    left.set_xlabel("Ibias (uA)")
    left.set_ylabel("gm / Ibias (1/V)")
    left.set_title(f"{CORNER}, {TEMPERATURE} C")
    simulated = [row["ngspice"] * 1e9 for row in transfer]
    right.set_ylim(1.5 * min(simulated), 1.5 * max(simulated))
    right.set_xlabel("vin (mV)")
    right.set_ylabel("I(vin) - I(0) (nA)")
    right.set_title(f"Ibias {TRANSFER_IBIAS * 1e6:g} uA")
    for axis in (left, right):
        axis.grid(True, which="both", alpha=0.3)
    left.legend(fontsize=8)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
    return path
