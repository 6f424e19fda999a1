import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from altogm import devices, kit, laws, netlists, sizing

IBIAS = tuple(float(f"{value:.4g}") for value in sizing.ibias_points(*sizing.IBIAS_LIMITS))   # A
GM_LIMIT = 0.20            # relative, the tool's gm against ngspice
GAIN_LIMIT_DB = 3.0        # the tool's gm / g_out against ngspice
STACK_LIMIT = 0.05         # relative, the stack with unequal L
RATIO_LIMIT = 0.01         # relative, core to replica current against the unit count, and N against P
VREP_LIMIT = 0.020         # V
RATIO_POINTS = (0.1e-6, 3e-6)
STACK = {"lower": (4.0, 0.5), "upper": (4.0, 1.0)}   # w, l in um: the saturated device at twice the triode's L
SUPPLY = 3.0               # V behind the ideal replica current


AGREEMENT_FIGURES = ("gm_flatness", "phase_at_ugf")   # design:prediction rows that altogm.agreement holds
# Rows of another record than design/gm_cell.toml name their figure with its structure's prefix, such as
# design:prediction:lead_phase_at_ugf for attempt 5's design/lead.toml.
RECORD_PREFIXES = {"lead": "lead_"}


class PredictionError(RuntimeError):
    """A comparison that can't be made: a missing, garbled or short ngspice result."""


# BENCH

def _device(name, model, drain, gate, source, bulk, w, l):
    return (f"X{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{model} w={w} l={l} nf=1 "
            f"{kit.diffusion_text(w)}")


def replica_lines(record, structure):
    """The replica: one unit of each core device from vrep to vss, its current read at its foot by vrb, and, where
    the structure has them, the n-well vnw below vrep by the forward bias that vfw is altered to and the cascode gates
    vcn and vcp off vm by the offsets that vcasn and vcasp are altered to (law_lines)."""
    if record.p_well != structure.p_well:
        raise PredictionError(f"{record.path}: transconductor.p_well is '{record.p_well}', but the {structure.name} "
                              f"structure puts the P bulks on {structure.p_well}")
    if record.cascodes != structure.cascoded:
        raise PredictionError(f"{record.path}: transconductor.cascodes is {str(record.cascodes).lower()}, but the "
                              f"{structure.name} structure {'has' if structure.cascoded else 'has no'} cascodes")
    mn1, mn2, mp1, mp2 = (record[name] for name in ("MN1", "MN2", "MP1", "MP2"))
    well = structure.p_well
    bulk = "vnw" if well == "vnw" else "vrep"
    n_top, p_top = ("yn", "yp") if structure.cascoded else ("vm", "vm")
    lines = [
        _device("MN3", mn1.model, "xn", "vm", "rb", "0", mn1.w, mn1.l),
        _device("MN4", mn2.model, n_top, "vm", "xn", "0", mn2.w, mn2.l),
    ]
    if structure.cascoded:
        mn13 = record["MN13"]
        lines.append(_device("MN14", mn13.model, "vm", "vcn", "yn", "0", mn13.w, mn13.l))
    lines.append(_device("MP4", mp2.model, p_top, "vm", "xp", bulk, mp2.w, mp2.l))
    if structure.cascoded:
        mp11 = record["MP11"]
        lines.append(_device("MP12", mp11.model, "vm", "vcp", "yp", bulk, mp11.w, mp11.l))
    lines += [
        _device("MP3", mp1.model, "xp", "vm", "vrep", bulk, mp1.w, mp1.l),
        "vrb rb 0 0",
        *(["evnw vnwx 0 vrep 0 1", "vfw vnwx vnw dc 0"] if well == "vnw" else []),
    ]
    if structure.cascoded:
        # ideal cascode gates: vcn = vm + a UT and vcp = vm - b UT
        lines += ["ecn vcnx 0 vm 0 1", "vcasn vcn vcnx dc 0", "ecp vcpx 0 vm 0 1", "vcasp vcpx vcp dc 0"]
    return lines


def law_lines(structure, temperature):
    """The alter lines that put the n-well and the cascode gates on the structure's laws at `temperature`."""
    lines = []
    if structure.p_well == "vnw":
        lines.append(f"alter vfw dc = {structure.forward(temperature):.6g}")
    if structure.cascoded:
        n_offset, p_offset = structure.cascode_offsets(temperature)
        lines += [f"alter vcasn dc = {n_offset:.6g}", f"alter vcasp dc = {p_offset:.6g}"]
    return lines


def instance(name, record, signal_in, signal_out, vpos, vss):
    """A transconductor instance on the record's ports; the bias ports keep their own net names."""
    nets = {"in": signal_in, "out": signal_out, "vpos": vpos, "vss": vss}
    return f"{name} {' '.join(nets.get(port, port) for port in record.ports)} transconductor"


def driven_cores(record, vpos_input, vpos_output):
    """Ideal bias filters, one core driven at its input with its output held at vm (vout, the N stack read at vs1),
    and one driven at its output (vout2)."""
    return [
        "evbn vbn 0 vm 0 1", "evbp vbp 0 vm 0 1",
        "ein1 in1d 0 vm 0 1", "vin in1 in1d dc 0 ac 1",
        "eout1 out1d 0 vm 0 1", "vout out1 out1d dc 0 ac 0",
        instance("x1", record, "in1", "out1", vpos_input, "s1"), "vs1 s1 0 0",
        "ein2 in2 0 vm 0 1",
        "eout2 out2d 0 vm 0 1", "vout2 out2 out2d dc 0 ac 1",
        instance("x2", record, "in2", "out2", vpos_output, "0"),
    ]


def bench_deck(record, corner, library, ibias=IBIAS, temperatures=devices.TEMPERATURES, structure=None):
    """One ngspice deck for one corner: the replica at its share of Ibias with ideal buffers, two copies of the core
    (one driven at its input, one at its output), and the stack with unequal L."""
    structure = structure or sizing.Structure()
    share = sizing.REPLICA_SHARE
    (wl, ll), (wu, lu) = STACK["lower"], STACK["upper"]
    lines = [
        f"* altogm prediction bench, corner {corner}, from {record.path}",
        f".lib {library} {corner}",
        ".include transconductor.spice",
        devices.ITERATION_LIMITS,
        f"vsup sup 0 {SUPPLY}",
        f"ir sup vrep dc {ibias[0] * share:.6g}",
        *replica_lines(record, structure),
        # ideal follower
        "evpos1 vpos1 0 vrep 0 1", "evpos2 vpos2 0 vrep 0 1",
        *driven_cores(record, "vpos1", "vpos2"),
        # the stack with unequal L: its own composite diode, and one stack at its bias
        f"is sup dst dc {ibias[0] * share:.6g}",
        _device("MS1", "nfet_01v8_lvt", "xs", "dst", "0", "0", wl, ll),
        _device("MS2", "nfet_01v8_lvt", "dst", "dst", "xs", "0", wu, lu),
        "esin sind 0 dst 0 1", "vsin sin sind dc 0 ac 1",
        "esout soutd 0 dst 0 1", "vsout sout soutd dc 0 ac 0",
        _device("MT1", "nfet_01v8_lvt", "xt", "dst", "0", "0", wl, ll),
        _device("MT2", "nfet_01v8_lvt", "sout", "sin", "xt", "0", wu, lu),
        ".control", "set num_threads=1", "set noaskquit",
    ]
    for temperature in temperatures:
        lines.append(f"option temp={temperature}")
        lines += law_lines(structure, temperature)
        for current in ibias:
            point = f"{corner} {temperature} {current:.4g}"
            lines += [
                f"alter ir = {current * share:.6g}",
                f"alter is = {current * share:.6g}",
                "op",
                f"echo altogm op {point} $&v(vrep) $&v(vm) $&i(evpos1) $&i(vs1) $&i(vrb)",
                "ac lin 1 1 1",
                "let gm_all = -real(i(vout))",
                "let gm_n = real(i(vs1))",
                "let g_out = -real(i(vout2))",
                "let gm_stack = -real(i(vsout))",
                f"echo altogm ac {point} $&gm_all $&gm_n $&g_out $&gm_stack",
                "destroy all",
            ]
    lines += ["echo altogm prediction finished", ".endc", ".end"]
    return "\n".join(lines) + "\n"


OP_FIELDS = ("vrep", "vm", "i_vpos", "i_n", "i_replica")
AC_FIELDS = ("gm", "gm_n", "g_out", "gm_stack")


def read_echoes(text, kinds, key_types, error=None):
    """Lines "altogm KIND KEY... FIGURE..." of an ngspice log, as {key: {kind: {name: figure}}}; kinds maps each
    kind to its figures' names and key_types converts each key field. A short, garbled or doubled line raises."""
    error = error or PredictionError
    width = 2 + len(key_types)
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if len(fields) < 2 or fields[0] != "altogm" or fields[1] not in kinds:
            continue
        kind = fields[1]
        names = kinds[kind]
        if len(fields) != width + len(names):
            raise error(f"line {number}: {len(fields) - width} figures where {len(names)} were printed: {line!r}")
        try:
            key = tuple(convert(field) for convert, field in zip(key_types, fields[2:width]))
            values = [float(value) for value in fields[width:]]
        except ValueError:
            raise error(f"line {number}: unparsed figure in {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise error(f"line {number}: a figure is not finite: {line!r}")
        point = found.setdefault(key, {})
        if kind in point:
            raise error(f"line {number}: point {key} printed twice")
        point[kind] = dict(zip(names, values))
    return found


def parse_log(text, corner, ibias=IBIAS, temperatures=devices.TEMPERATURES):
    """Figures of every bench point from an ngspice log; a missing, doubled or garbled point raises."""
    found = read_echoes(text, {"op": OP_FIELDS, "ac": AC_FIELDS}, (str, int, float))
    points = {}
    for temperature in temperatures:
        for current in ibias:
            key = (corner, temperature, float(f"{current:.4g}"))
            point = found.get(key, {})
            if set(point) != {"op", "ac"}:
                raise PredictionError(f"no {' and '.join(sorted({'op', 'ac'} - set(point)))} figures for "
                                      f"{corner}, {temperature} C, {current:.4g} A")
            figures = dict(point["op"], **point["ac"])
            figures["i_p"] = -figures.pop("i_vpos")
            points[key] = figures
    if len(found) != len(points):
        raise PredictionError(f"{len(found) - len(points)} points printed that the bench did not ask for")
    return points


def simulate(record, folder, library=None, corners=devices.CORNERS, ibias=IBIAS, jobs=None, structure=None):
    """Run the bench, one ngspice process for each corner side by side."""
    library = library or kit.model_library()
    folder = Path(folder)
    netlist = netlists.render_transconductor(record)

    def one(corner):
        run = folder / corner
        deck = bench_deck(record, corner, library, ibias, structure=structure)
        devices.run_ngspice(deck, run, [], "altogm prediction finished", files={"transconductor.spice": netlist})
        return parse_log((run / "run.log").read_text(), corner, ibias)

    points = {}
    with ThreadPoolExecutor(max_workers=jobs or len(corners)) as pool:
        for result in pool.map(one, corners):
            points.update(result)
    return points


# THE TOOL'S FIGURES

def predict(record, tables, corners=devices.CORNERS, ibias=IBIAS, structure=None):
    """The laws' figures at every bench point."""
    structure = structure or sizing.Structure()
    units = record["MN1"].units
    per_unit = np.array(ibias) * sizing.REPLICA_SHARE
    span = (per_unit.min(), per_unit.max())
    (wl, ll), (wu, lu) = STACK["lower"], STACK["upper"]
    size = lambda name: (record[name].w, record[name].l)
    points = {}
    for corner in corners:
        for temperature in devices.TEMPERATURES:
            fits = {}
            cascode = lambda name, side: ([(*size(name), structure.gate[side])] if structure.cascoded else None)
            n_stack = sizing.stack_figures(tables["nfet_01v8_lvt", corner, temperature], [(size("MN1"), size("MN2"))],
                                           ibias, units, fits, every_current=True, cascodes=cascode("MN13", 0))
            p_stack = sizing.stack_figures(tables["pfet_01v8_lvt", corner, temperature], [(size("MP1"), size("MP2"))],
                                           ibias, units, fits, every_current=True,
                                           forward=structure.forward(temperature), cascodes=cascode("MP11", 1))
            table = tables["nfet_01v8_lvt", corner, temperature]
            stack = laws.diode(laws.fit(table, wl, ll, span), laws.fit(table, wu, lu, span), per_unit)
            for index, current in enumerate(ibias):
                gm_n, gm_p = n_stack.gm[0, index], p_stack.gm[0, index]
                points[corner, temperature, float(f"{current:.4g}")] = {
                    "vm": float(n_stack.voltage[0, index]),
                    "vrep": float(n_stack.voltage[0, index] + p_stack.voltage[0, index]),
                    "gm": float(units * (gm_n + gm_p)),
                    "gm_n": float(units * gm_n),
                    "g_out": float(units * (n_stack.g_out[0, index] + p_stack.g_out[0, index])),
                    "gm_stack": float(stack.gm_saturated[index]),
                }
    return points


# COMPARISON

@dataclass
class Miss:
    figure: str
    key: tuple
    predicted: float
    simulated: float
    error: float
    limit: float

    def __str__(self):
        corner, temperature, current = self.key
        return (f"{self.figure} at {corner}, {temperature} C, {current * 1e6:.3g} uA: predicted {self.predicted:.4g}, "
                f"ngspice {self.simulated:.4g}, error {self.error:+.4g} against {self.limit:g}")


def relative(predicted, simulated):
    if simulated == 0:
        raise PredictionError("a simulated figure of zero can't take a relative error")
    return predicted / simulated - 1


def worst(errors):
    """The entry of greatest magnitude among (key, error) pairs; the first such entry wins a tie."""
    if not errors:
        raise PredictionError("no figures to compare")
    best = None
    for key, error in errors:
        if best is None or abs(error) > abs(best[1]):
            best = (key, error)
    return best


def compare(predicted, simulated, units):
    """Every comparison of the tool against ngspice; returns the errors of each figure and the misses."""
    missing = sorted(set(predicted) ^ set(simulated))
    if missing:
        raise PredictionError(f"{len(missing)} points are not in both the prediction and the simulation, "
                              f"first {missing[0]}")
    errors = {"gm": [], "gain": [], "gm_stack": [], "vrep": [], "ratio": [], "balance": []}
    misses = []

    def check(figure, key, value, reference, error, limit):
        errors[figure].append((key, error))
        if abs(error) > limit:
            misses.append(Miss(figure, key, value, reference, error, limit))

    for key in sorted(simulated):
        guess, run = predicted[key], simulated[key]
        check("gm", key, guess["gm"], run["gm"], relative(guess["gm"], run["gm"]), GM_LIMIT)
        tool_db, ngspice_db = (20 * math.log10(figures["gm"] / figures["g_out"]) for figures in (guess, run))
        check("gain", key, tool_db, ngspice_db, tool_db - ngspice_db, GAIN_LIMIT_DB)
        check("gm_stack", key, guess["gm_stack"], run["gm_stack"], relative(guess["gm_stack"], run["gm_stack"]),
              STACK_LIMIT)
        check("vrep", key, guess["vrep"], run["vrep"], guess["vrep"] - run["vrep"], VREP_LIMIT)
        if any(math.isclose(key[2], point, rel_tol=1e-3) for point in RATIO_POINTS):
            ratio = run["i_p"] / run["i_replica"]
            check("ratio", key, ratio, units, ratio / units - 1, RATIO_LIMIT)
            check("balance", key, run["i_n"], run["i_p"], relative(run["i_n"], run["i_p"]), RATIO_LIMIT)
    return errors, misses


# REPORT

UNITS = {"gm": "%", "gain": "dB", "gm_stack": "%", "vrep": "mV", "ratio": "%", "balance": "%"}
LISTED = re.compile(r"\bup to (?P<value>\d+(?:\.\d+)?) ?(?P<unit>dB|%|mV|deg)(?![A-Za-z]).*?\b(?P<count>\d+) points?\b")


@dataclass(frozen=True)
class Listed:
    """A design:prediction row: the most a figure may miss by, in its unit, and at how many points."""
    value: float
    decimals: int
    count: int


def in_unit(figure, error):
    """An error in the unit that the pending list gives it in."""
    return {"%": 100 * error, "mV": 1000 * error, "dB": error}[UNITS[figure]]


def read_listed(pending, units, others, error, counted="points"):
    """{figure: Listed} of the design:prediction rows that name a figure of `units`, each read from its "up to 4.4
    dB ... 3 points"; rows of the figures in `others` belong to another comparison and are left out, and any other
    figure fails."""
    path = Path(pending)
    if not path.is_file():
        raise error(f"no pending list {path}")
    listed = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        key = line.split()[0] if line.strip() and not line.startswith("#") else ""
        if not key.startswith("design:prediction:"):
            continue
        figure = key.split(":", 2)[2]
        if "*" in figure:
            raise error(f"{path}: {key} would cover every figure; name each one that misses")
        if figure in others:
            continue
        if figure not in units:
            raise error(f"{path}:{number}: {key} names no figure of the comparison ({', '.join(units)})")
        found = LISTED.search(line[len(key):])
        if not found or found["unit"] != units[figure]:
            raise error(f"{path}:{number}: {key} must give how far and at how many {counted} it misses, "
                        f"such as 'up to 4.4 {units[figure]} ... 3 points'")
        if figure in listed:
            raise error(f"{path}:{number}: {key} is listed twice")
        decimals = len(found["value"].partition(".")[2])
        listed[figure] = Listed(float(found["value"]), decimals, int(found["count"]))
    return listed


def listed_figures(pending):
    """Figures whose misses signoff/pending names as design:prediction:FIGURE rows, each with the most it may miss
    by and at how many points."""
    others = tuple(prefix + figure for prefix in ("", *RECORD_PREFIXES.values()) for figure in AGREEMENT_FIGURES)
    return read_listed(pending, UNITS, others, PredictionError)


def held_to_rows(errors, misses, listed):
    """What the misses do against the pending rows: a figure that misses with no row, a row that its misses have
    outgrown (more points, or further than its figure at the figure's printed precision), and a row with no miss
    left. A miss may shrink within its row."""
    faults = []
    for figure, entries in errors.items():
        count = sum(miss.figure == figure for miss in misses)
        if figure not in listed:
            if count:
                faults.append(f"{figure} misses its limit at {count} points and is not on the pending list")
            continue
        row = listed[figure]
        if not count:
            faults.append(f"{figure} meets its limit at every point, so its design:prediction row must go")
            continue
        worst_error = abs(in_unit(figure, worst(entries)[1]))
        shown = round(worst_error, row.decimals)
        if count > row.count or shown > row.value:
            faults.append(f"{figure} misses its limit at {count} points, up to {shown:.{row.decimals}f} "
                          f"{UNITS[figure]}, past its pending row's {row.count} points and "
                          f"{row.value:.{row.decimals}f} {UNITS[figure]}")
    return faults


def summary(errors, misses, listed):
    for figure, entries in errors.items():
        if not entries:
            continue
        (corner, temperature, current), error = worst(entries)
        value = f"{in_unit(figure, error):+.1f} {UNITS[figure]}"
        count = sum(miss.figure == figure for miss in misses)
        state = "within its limit" if not count else (
            f"{count} misses, listed on pending ({listed[figure].count} points)" if figure in listed
            else f"{count} misses, NOT on pending")
        yield f"{figure}: worst {value} at {corner}, {temperature} C, {current * 1e6:.3g} uA; {state}"


COLUMNS = ("corner", "temp_c", "ibias_a", "gm_tool", "gm_ngspice", "gain_tool", "gain_ngspice", "vrep_tool",
           "vrep_ngspice", "gm_stack_tool", "gm_stack_ngspice", "i_p_over_replica", "i_n_over_i_p")


def table_text(predicted, simulated, record):
    lines = ["# written by `altogm predict`: the laws' figures against ngspice at each bench point",
             f"# record: {record.path} sha256 {record.digest}",
             "\t".join(COLUMNS)]
    for key in sorted(simulated):
        guess, run = predicted[key], simulated[key]
        lines.append("\t".join([key[0], str(key[1]), f"{key[2]:.4g}"] + [f"{value:.5g}" for value in (
            guess["gm"], run["gm"], guess["gm"] / guess["g_out"], run["gm"] / run["g_out"], guess["vrep"], run["vrep"],
            guess["gm_stack"], run["gm_stack"], run["i_p"] / run["i_replica"], run["i_n"] / run["i_p"])]))
    return "\n".join(lines) + "\n"


def read_run_table(path, record, key, wanted, noun, writer, error, columns=None):
    """{key(row): row} of a bench's table written from `record` by `writer`, holding exactly the `wanted` keys; a
    table of another record, a missing, doubled or garbled row, other column names, or a missing file raises."""
    path = Path(path)
    if not path.is_file():
        raise error(f"no {path}; `{writer}` writes it")
    lines = path.read_text().splitlines()
    named = [line for line in lines if line.startswith("# record: ")]
    identity = f"sha256 {record.digest}"
    if len(named) != 1 or not named[0].endswith(identity):
        raise error(f"{path} was not written from {record.path} ({identity}): "
                    f"{named[0] if named else 'it names no record'}; run `{writer}` again")
    body = [line for line in lines if line and not line.startswith("#")]
    if not body or (columns is not None and tuple(body[0].split("\t")) != tuple(columns)):
        raise error(f"{path} lacks its column names")
    names = body[0].split("\t")
    rows = {}
    for number, line in enumerate(body[1:], 2):
        values = line.split("\t")
        if len(values) != len(names):
            raise error(f"{path}: row {number} has {len(values)} values for {len(names)} columns")
        try:
            row = {name: (value if name == "corner" else float(value)) for name, value in zip(names, values)}
        except ValueError:
            raise error(f"{path}: row {number} has an unparsed value") from None
        if key(row) in rows:
            raise error(f"{path}: {key(row)} is there twice")
        rows[key(row)] = row
    if set(rows) != set(wanted):
        raise error(f"{path} holds {len(rows)} {noun}, not the {len(set(wanted))} of the bench")
    return rows


def read_table(path, record, corners=devices.CORNERS, ibias=IBIAS):
    """{(corner, temperature, ibias): row} of a prediction.tsv written from `record` at every bench point."""
    wanted = {(corner, temperature, float(f"{current:.4g}")) for corner in corners
              for temperature in devices.TEMPERATURES for current in ibias}
    return read_run_table(path, record, lambda row: (row["corner"], int(row["temp_c"]), row["ibias_a"]), wanted,
                          "points", "make predict", PredictionError, COLUMNS)
