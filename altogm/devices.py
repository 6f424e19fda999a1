import math
import os
import re
import shutil
import subprocess
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from altogm import kit

CORNERS = ("tt", "ss", "ff")
DEVICES = ("nfet_01v8_lvt", "pfet_01v8_lvt")
TEMPERATURES = (-40, 27, 125)
LENGTHS = (0.35, 0.5, 0.7, 1.0, 2.0, 4.0, 8.0)        # um
WIDTH = 5.0                                            # um, every swept device
VGS_MIN = -0.4             # below zero, where the lvt PMOS still conducts 0.1 uA at 125 C
VGS_STEP = 0.01            # through weak and moderate inversion, up to VGS_KNEE
VGS_KNEE = 1.0
VGS_COARSE_STEP = 0.05     # strong inversion, above the knee
VGS_MAX = 1.8
VDS = (0.05, 0.1, 0.2, 0.4, 0.9)
VSB = (-0.5, -0.4, -0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6)   # V, forward where negative
PARAMETERS = ("id", "gm", "gds", "vth", "cgg", "cdd", "cdg", "csg", "cgso", "cgdo", "cgbo", "capbd")

MISMATCH_SIZES = ((0.5, 0.5), (1.0, 1.0), (2.0, 2.0), (4.0, 4.0))   # w, l in um
MISMATCH_SAMPLES = 100
MISMATCH_SEED = 20261223
MISMATCH_BIAS = (0.6, 0.1)                             # |VGS|, |VDS| in V

COLUMNS = ("l_um", "vds", "vsb", "vgs", "id", "gm", "gds", "gm_id", "n", "vt", "cgg", "cdd", "cdg", "csg", "n_wi",
           "ispec_sq")
MISMATCH_COLUMNS = ("w_um", "l_um", "area_um2", "samples", "vt_mean", "sigma_vt_mv")
BOLTZMANN_Q = 8.617333262e-5                           # k/q in V/K

ABOUT_N = ("n = id / (gm UT) at each point, which is the slope factor where the device is in weak inversion; "
           "n_wi is the least n of the curve at VGS up to VT, its deep weak-inversion value")
ABOUT_CAPACITANCE = ("cgg = cggb + cgso + cgdo + cgbo and cdd = cddb + cgdo + capbd, BSIM4's charge terms with the "
                     "overlap and junction capacitances; cdg = cdgb + cgdo and csg = csgb + cgso, the drain's and the "
                     "source's transcapacitance to the gate, magnitudes; for diffusions of half a shared source or drain "
                     f"(ad = as = W * {kit.SD_WIDTH / 2:g} um, pd = ps = W + {kit.SD_WIDTH:g} um)")
ABOUT_ISPEC = ("ispec_sq = Is / (W/L), with Is = id / 2 where gm n_wi UT / id = 0.5 "
               "(inversion coefficient 2 of the ACM law gm n UT / id = 2 / (1 + sqrt(1 + 4 id/Is)))")


# the settings of the kit's own libs.tech/ngspice/spinit, and one thread; ngspice
# reads them from the run folder, and without them the mismatch deck took 1.6 times the instructions
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# Newton iterations by count (operating point, each DC sweep point, each transient
# step), so that a deck that does not converge stops on a count and not on the clock
ITERATION_LIMITS = ".option itl1=100 itl2=50 itl4=10"

# a hung process is stopped after this many seconds; the iteration limits stop any
# deck that fails to converge long before it
BACKSTOP_SECONDS = 900


class TableError(RuntimeError):
    """A table that can't be built or can't be used, with the reason."""


def thermal_voltage(temperature):
    return BOLTZMANN_Q * (temperature + 273.15)


# DECKS

def _instance(device, kind):
    return f"@m.{device}.msky130_fd_pr__{kind}fet_01v8_lvt"


def sweep_plan():
    """Every swept device: (name, kind, l, vds)."""
    return [(f"x{kind}{li}_{di}", kind, l, vds)
            for li, l in enumerate(LENGTHS) for di, vds in enumerate(VDS) for kind in ("n", "p")]


def sweep_file(temperature, part):
    return f"sweep_{temperature}_{part}.raw"


def _vgs_parts():
    """The two gate sweeps: fine to the knee, coarse above it."""
    return ((VGS_MIN, VGS_KNEE, VGS_STEP), (round(VGS_KNEE + VGS_COARSE_STEP, 6), VGS_MAX, VGS_COARSE_STEP))


def _points(low, high, step):
    return int(round((high - low) / step)) + 1


def sweep_deck(library, corner):
    """One instance for each device, L and VDS; VGS and VSB are swept together, once per temperature."""
    vsb_step = VSB[1] - VSB[0]
    if not np.allclose(np.diff(VSB), vsb_step) or 0.0 not in VSB:
        raise TableError(f"VSB values {VSB} must hold 0 in even steps, for ngspice's nested sweep")
    lines = [f"* altogm device sweep, corner {corner}", f".lib {library} {corner}", ITERATION_LIMITS,
             "vgn gn 0 0", "egp gp 0 gn 0 -1", "vbp bp 0 0", "ebn bn 0 bp 0 -1"]
    for index, vds in enumerate(VDS):
        lines += [f"vdn{index} dn{index} 0 {vds}", f"vdp{index} dp{index} 0 {-vds}"]
    plan = sweep_plan()
    for name, kind, l, vds in plan:
        lines.append(f"{name} d{kind}{VDS.index(vds)} g{kind} 0 b{kind} "
                     f"sky130_fd_pr__{kind}fet_01v8_lvt w={WIDTH} l={l} {kit.diffusion_text(WIDTH)}")
    lines += [".control", "set num_threads=1", "set filetype=binary", "set noaskquit"]
    vectors = [f"{_instance(name, kind)}[{parameter}]"
               for wanted in ("n", "p") for name, kind, *_ in plan if kind == wanted for parameter in PARAMETERS]
    for start in range(0, len(vectors), 60):
        lines.append("save " + " ".join(vectors[start:start + 60]))
    files = []
    for temperature in TEMPERATURES:
        lines.append(f"option temp={temperature}")
        for part, (low, high, step) in enumerate(_vgs_parts()):
            lines.append(f"dc vgn {low} {high} {step} vbp {VSB[0]} {VSB[-1]} {vsb_step:.6g}")
            # a binary raw file: wrdata's text cost almost as many instructions as the sweep
            lines.append(f"write {sweep_file(temperature, part)}")
            files.append(sweep_file(temperature, part))
    lines += ["echo altogm sweep finished", ".endc", ".end"]
    return "\n".join(lines) + "\n", files


def mismatch_deck(library, corner):
    vgs, vds = MISMATCH_BIAS
    lines = [f"* altogm mismatch sample, corner {corner}_mm, seed {MISMATCH_SEED}",
             f".lib {library} {corner}_mm", ITERATION_LIMITS, f".option seed={MISMATCH_SEED}",
             f"vgn gn 0 {vgs}", f"vgp gp 0 {-vgs}", f"vdn dn 0 {vds}", f"vdp dp 0 {-vds}"]
    vectors = []
    for size, (w, l) in enumerate(MISMATCH_SIZES):
        for sample in range(MISMATCH_SAMPLES):
            for kind in ("n", "p"):
                name = f"xm{kind}{size}_{sample}"
                lines.append(f"{name} d{kind} g{kind} 0 0 sky130_fd_pr__{kind}fet_01v8_lvt w={w} l={l}")
                vectors.append(f"{_instance(name, kind)}[vth]")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set noaskquit"]
    for start in range(0, len(vectors), 60):
        lines.append("save " + " ".join(vectors[start:start + 60]))
    lines.append("op")
    files = []
    for start in range(0, len(vectors), 100):
        path = f"mismatch_{start // 100}.txt"
        lines.append(f"wrdata {path} " + " ".join(vectors[start:start + 100]))
        files.append(path)
    lines += ["echo altogm mismatch finished", ".endc", ".end"]
    return "\n".join(lines) + "\n", files


def deck_seed(path):
    """The seed that a deck sets with .option seed=N; a deck without one draws a new sample each run."""
    seeds = re.findall(r"^\.options? .*\bseed *= *(\d+)", Path(path).read_text(), re.M | re.I)
    if len(seeds) != 1:
        raise TableError(f"{path}: {len(seeds)} seed options, so its mismatch sample can't be repeated")
    return int(seeds[0])


def bare_deck(library, corner):
    # batch ngspice exits 1 on a deck with no circuit, so the floor solves one resistor
    return (f"* altogm bare model load, corner {corner}\n.lib {library} {corner}\n{ITERATION_LIMITS}\n"
            "vload load 0 0\nrload load 0 1k\n"
            ".control\nset num_threads=1\nop\necho altogm load finished\n.endc\n.end\n"), []


# NGSPICE

def run_ngspice(deck, folder, outputs, marker, timeout=BACKSTOP_SECONDS, files=None):
    """Run one batch ngspice in its own folder; every failure raises.

    files are more inputs written beside the deck, such as circuits that its
    control block sources.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck)
    for name, text in (files or {}).items():
        (folder / name).write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=timeout, env=environment)
    except FileNotFoundError:
        raise TableError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise TableError(f"ngspice in {folder} ran past {timeout} s") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise TableError(f"ngspice in {folder} exited with {result.returncode}; see run.log")
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or " error" in lowered or "could not find" in lowered:
            raise TableError(f"ngspice in {folder}: {line.strip()}")
    if marker not in log:
        raise TableError(f"ngspice in {folder} stopped before its end; see run.log")
    for name in outputs:
        if not (folder / name).is_file():
            raise TableError(f"ngspice in {folder} wrote no {name}")


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        with open(path) as stream:
            names = stream.readline().split()
            data = np.loadtxt(stream, ndmin=2)
    except OSError as error:
        raise TableError(f"{path}: can't read ({error.strerror})") from None
    except ValueError as error:
        raise TableError(f"{path}: unparsed value or a short row ({error})") from None
    if not names or data.size == 0:
        raise TableError(f"{path}: no data")
    if data.shape[1] != len(names):
        raise TableError(f"{path}: {len(names)} names but rows of {data.shape[1]} values")
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path}: a value is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_raw(path):
    """Columns of an ngspice binary raw file of one real plot, named as saved."""
    path = Path(path)
    try:
        blob = path.read_bytes()
    except OSError as error:
        raise TableError(f"{path}: can't read ({error.strerror})") from None
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise TableError(f"{path}: not a binary raw file")
    header = blob[:marker].decode("ascii", errors="replace").splitlines()
    fields = dict(line.split(": ", 1) for line in header if ": " in line and not line.startswith("\t"))
    if fields.get("Flags", "").strip() != "real":
        raise TableError(f"{path}: flags {fields.get('Flags')!r}, expected real")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise TableError(f"{path}: garbled raw header") from None
    start = header.index("Variables:") + 1 if "Variables:" in header else None
    if start is None or len(header) < start + count:
        raise TableError(f"{path}: {count} variables announced, fewer listed")
    names = []
    for line in header[start:start + count]:
        fields = line.split("\t")
        if len(fields) < 4 or fields[0] or not fields[2]:
            raise TableError(f"{path}: garbled variable line {line!r}")
        name = fields[2]
        if name[:2] in ("i(", "v(") and name.endswith(")"):
            name = name[2:-1]
        names.append(name)
    data = blob[marker + len(b"Binary:\n"):]
    if len(data) != 8 * count * points:
        raise TableError(f"{path}: {len(data)} bytes of data, expected {8 * count * points}")
    values = np.frombuffer(data, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise TableError(f"{path}: a value is not finite")
    return {name: values[:, index] for index, name in enumerate(names)}


# CURVES

def curve_figures(vgs, raw, temperature, l):
    """Table columns of one swept curve, with magnitudes for the PMOS."""
    ut = thermal_voltage(temperature)
    id_ = np.abs(raw["id"])
    gm = np.abs(raw["gm"])
    if np.any(id_ <= 0) or np.any(gm <= 0):
        raise TableError("a swept curve has zero current or gm")
    gm_id = gm / id_
    n = id_ / (gm * ut)
    below = vgs <= np.abs(raw["vth"]).max()
    n_wi = float(n[below].min()) if below.any() else float(n.min())
    normalised = gm * n_wi * ut / id_
    # first crossing of 0.5 above the plateau, between two swept points; below the
    # plateau leakage also pulls gm/id down
    plateau = int(np.argmin(np.where(below, n, np.inf))) if below.any() else int(np.argmin(n))
    if normalised[plateau:].min() > 0.5:
        raise TableError("the sweep ends before inversion coefficient 2")
    k = plateau + int(np.argmax(normalised[plateau:] <= 0.5))
    if k == 0:
        raise TableError("the sweep starts above inversion coefficient 2")
    t = (normalised[k - 1] - 0.5) / (normalised[k - 1] - normalised[k])
    id_at = math.exp(math.log(id_[k - 1]) + t * (math.log(id_[k]) - math.log(id_[k - 1])))
    ispec_sq = id_at / 2 / (WIDTH / l)
    return {
        "id": id_, "gm": gm, "gds": np.abs(raw["gds"]), "gm_id": gm_id, "n": n,
        "vt": np.abs(raw["vth"]),
        "cgg": np.abs(raw["cgg"]) + np.abs(raw["cgso"]) + np.abs(raw["cgdo"]) + np.abs(raw["cgbo"]),
        "cdd": np.abs(raw["cdd"]) + np.abs(raw["cgdo"]) + np.abs(raw["capbd"]),
        "cdg": np.abs(raw["cdg"]) + np.abs(raw["cgdo"]),
        "csg": np.abs(raw["csg"]) + np.abs(raw["cgso"]),
        "n_wi": np.full_like(id_, n_wi), "ispec_sq": np.full_like(id_, ispec_sq),
    }


# TABLE FILES

@dataclass
class Table:
    path: Path
    header: dict
    data: dict = field(repr=False)

    curves: dict = field(default_factory=dict, repr=False)

    def curve(self, l, vds, vsb):
        key = (float(l), float(vds), float(vsb))
        if key not in self.curves:
            mask = (np.isclose(self.data["l_um"], l) & np.isclose(self.data["vds"], vds)
                    & np.isclose(self.data["vsb"], vsb))
            if not mask.any():
                raise TableError(f"{self.path}: no curve at l {l} um, vds {vds} V, vsb {vsb} V")
            order = np.argsort(self.data["vgs"][mask])
            self.curves[key] = {name: column[mask][order] for name, column in self.data.items()}
        return self.curves[key]

    def currents(self, w, l, vds, vsb=0.0):
        """Drain current of a w/l device along the swept curve."""
        return self.curve(l, vds, vsb)["id"] * w / WIDTH

    def gm_id_at(self, current, w, l, vds, vsb=0.0):
        """gm/ID of a w/l device at drain current `current`, interpolated in log(ID)."""
        curve = self.curve(l, vds, vsb)
        per_device = curve["id"] * w / WIDTH
        if not per_device[0] < current < per_device[-1]:
            raise TableError(f"{current} A lies outside the swept currents of a {w}/{l} um device")
        return float(np.interp(math.log(current), np.log(per_device), curve["gm_id"]))


def _check_identity(path, header, corner, device, kit):
    for key, wanted in (("corner", corner), ("device", device), ("kit", kit)):
        if wanted is not None and header.get(key) != str(wanted):
            raise TableError(f"{path}: a table of {key} {header.get(key)}, not {wanted}")


def table_name(device, corner, temperature):
    return f"{device}_{corner}_{temperature}C.tsv"


def write_table(path, header, columns):
    lines = [f"# {key}: {value}" for key, value in header.items()]
    lines.append("\t".join(COLUMNS))
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in COLUMNS])
    # one format over the whole array; savetxt's row loop took most of a corner's post-processing
    row = "\t".join(["%.6g"] * len(COLUMNS)) + "\n"
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")
        stream.write((row * len(data)) % tuple(data.ravel()))


def _read_tsv(path):
    """Header, column names and numbered rows of a table file; a header line without its colon raises."""
    try:
        text = path.read_text()
    except OSError as error:
        raise TableError(f"{path}: can't read the table ({error.strerror})") from None
    header, rows, names = {}, [], None
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("#"):
            key, separator, value = line[2:].partition(": ")
            if not line.startswith("# ") or not separator or not key:
                raise TableError(f"{path}:{number}: garbled header line")
            header[key] = value
        elif names is None:
            names = line.split("\t")
        elif line.strip():
            rows.append((number, line.split("\t")))
    return header, names, rows


def load_table(path, corner=None, device=None, kit=None):
    """Read a table and refuse one of another corner, device or kit (by name, such as sky130A)."""
    path = Path(path)
    header, names, rows = _read_tsv(path)
    for key in ("table", "kit", "corner", "device", "temperature_c", "w_um"):
        if key not in header:
            raise TableError(f"{path}: header has no {key}")
    if header["table"] != "altogm device table":
        raise TableError(f"{path}: not an altogm device table")
    if names is None or not rows:
        raise TableError(f"{path}: no rows")
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise TableError(f"{path}: missing column {', '.join(missing)}")
    numbers = []
    for number, values in rows:
        if len(values) != len(names):
            raise TableError(f"{path}:{number}: {len(values)} values for {len(names)} columns")
        try:
            numbers.append([float(value) for value in values])
        except ValueError:
            raise TableError(f"{path}:{number}: garbled value") from None
    array = np.array(numbers)
    data = {name: array[:, index] for index, name in enumerate(names)}
    if not all(np.all(np.isfinite(column)) for column in data.values()):
        raise TableError(f"{path}: a value is not finite")
    _check_identity(path, header, corner, device, kit)
    return Table(path, header, data)


def load_tables(folder, corners=CORNERS):
    """Every device table of the corners at every temperature, of this kit; a missing or foreign one raises."""
    folder = Path(folder)
    if not folder.is_dir():
        raise TableError(f"no tables directory {folder}; run `altogm tables` (make tables) first")
    tables = {}
    for device in DEVICES:
        for corner in corners:
            for temperature in TEMPERATURES:
                path = folder / table_name(device, corner, temperature)
                if not path.is_file():
                    raise TableError(f"no device table {path.name} in {folder}; run `altogm tables` (make tables) first")
                table = load_table(path, corner, device, kit.KIT)
                if float(table.header["temperature_c"]) != temperature:
                    raise TableError(f"{path}: a table of {table.header['temperature_c']} C, not {temperature} C")
                tables[device, corner, temperature] = table
    return tables


def write_mismatch(path, header, rows):
    lines = [f"# {key}: {value}" for key, value in header.items()]
    lines.append("\t".join(MISMATCH_COLUMNS))
    for row in rows:
        lines.append("\t".join(f"{row[name]:.6g}" for name in MISMATCH_COLUMNS))
    Path(path).write_text("\n".join(lines) + "\n")


def load_mismatch(path, corner=None, device=None, kit=None):
    """Read a mismatch table: its header (with avt_mv_um and seed as numbers) and its rows."""
    path = Path(path)
    header, names, body = _read_tsv(path)
    if header.get("table") != "altogm mismatch table" or names != list(MISMATCH_COLUMNS) or not body:
        raise TableError(f"{path}: not an altogm mismatch table")
    for key in ("kit", "corner", "device", "seed", "avt_mv_um"):
        if key not in header:
            raise TableError(f"{path}: header has no {key}")
    try:
        header["avt_mv_um"] = float(header["avt_mv_um"])
        header["seed"] = int(header["seed"])
    except ValueError:
        raise TableError(f"{path}: garbled avt_mv_um or seed in the header") from None
    rows = []
    for number, values in body:
        try:
            rows.append(dict(zip(MISMATCH_COLUMNS, map(float, values), strict=True)))
        except ValueError:
            raise TableError(f"{path}:{number}: garbled row") from None
    _check_identity(path, header, corner, device, kit)
    return header, rows


def pelgrom(rows):
    """A_VT in mV um: the mean of sigma sqrt(W L) over the sizes.

    Each size's sigma carries the same relative error (100 samples), so each
    counts once; a least-squares line through the origin would weight the
    smallest size 64 times the largest.
    """
    if not rows:
        raise TableError("no mismatch rows to fit")
    return float(np.mean([row["sigma_vt_mv"] * math.sqrt(row["area_um2"]) for row in rows]))


# BUILD

@dataclass
class CornerResult:
    corner: str
    tables: list
    seconds: float


def _sweep_run(library, corner, folder):
    start = time.monotonic()
    deck, outputs = sweep_deck(library, corner)
    run_ngspice(deck, folder, outputs, "altogm sweep finished")
    return CornerResult(corner, [], time.monotonic() - start)


def _sweep_tables(library, corner, folder, temperature):
    """The NMOS and PMOS tables of one corner and temperature, from the sweep's output."""
    start = time.monotonic()
    parts = []
    for part, (low, high, step) in enumerate(_vgs_parts()):
        path = Path(folder) / sweep_file(temperature, part)
        raw = read_raw(path)
        if "v-sweep" not in raw:
            raise TableError(f"{path}: no v-sweep column")
        points = _points(low, high, step)
        if len(raw["v-sweep"]) != points * len(VSB):
            raise TableError(f"{path}: {len(raw['v-sweep'])} sweep points, expected {points * len(VSB)}")
        parts.append((raw, points))

    def joined(name, block):
        # the VSB source is the outer loop of each nested sweep
        return np.concatenate([raw[name][block * points:(block + 1) * points] for raw, points in parts])

    written = []
    for kind, device in (("n", DEVICES[0]), ("p", DEVICES[1])):
        columns = {name: [] for name in COLUMNS}
        for name, curve_kind, l, vds in sweep_plan():
            if curve_kind != kind:
                continue
            for parameter in PARAMETERS:
                vector = f"{_instance(name, kind)}[{parameter}]"
                if any(vector not in raw for raw, _ in parts):
                    raise TableError(f"{folder}: ngspice wrote no {vector}")
            for block, vsb in enumerate(VSB):
                vgs = joined("v-sweep", block)
                values = {parameter: joined(f"{_instance(name, kind)}[{parameter}]", block) for parameter in PARAMETERS}
                try:
                    figures = curve_figures(vgs, values, temperature, l)
                except TableError as error:
                    raise TableError(f"{device} {corner} {temperature} C l {l} vds {vds} vsb {vsb}: {error}") from None
                count = len(vgs)
                columns["l_um"] += [l] * count
                columns["vds"] += [vds] * count
                columns["vsb"] += [vsb] * count
                columns["vgs"] += list(vgs)      # the PMOS gate is driven at minus this
                for column in COLUMNS[4:]:
                    columns[column] += list(figures[column])
        header = {
            "table": "altogm device table", "kit": kit.kit_name(library), "library": kit.portable(library),
            "corner": corner,
            "device": device, "temperature_c": temperature, "w_um": WIDTH,
            "units": "V, A, S, F; for the PMOS, vgs is source to gate and vds, vsb, id and vt are magnitudes",
            "n": ABOUT_N, "ispec_sq": ABOUT_ISPEC, "capacitance": ABOUT_CAPACITANCE,
        }
        path = Path(folder) / table_name(device, corner, temperature)
        write_table(path, header, {name: np.array(column) for name, column in columns.items()})
        written.append(path)
    return CornerResult(f"{corner} {temperature} C", written, time.monotonic() - start)


def _mismatch_corner(library, corner, folder):
    start = time.monotonic()
    deck, outputs = mismatch_deck(library, corner)
    run_ngspice(deck, folder, outputs, "altogm mismatch finished")
    seed = deck_seed(Path(folder) / "deck.sp")
    values = {}
    for name in outputs:
        values.update(read_wrdata(Path(folder) / name))
    written = []
    for kind, device in (("n", DEVICES[0]), ("p", DEVICES[1])):
        rows = []
        for size, (w, l) in enumerate(MISMATCH_SIZES):
            sample = []
            for index in range(MISMATCH_SAMPLES):
                vector = f"{_instance(f'xm{kind}{size}_{index}', kind)}[vth]"
                if vector not in values:
                    raise TableError(f"{folder}: ngspice wrote no {vector}")
                sample.append(abs(float(values[vector][0])))
            sample = np.array(sample)
            rows.append({"w_um": w, "l_um": l, "area_um2": w * l, "samples": len(sample),
                         "vt_mean": sample.mean(), "sigma_vt_mv": 1000 * sample.std(ddof=1)})
        header = {
            "table": "altogm mismatch table", "kit": kit.kit_name(library), "library": kit.portable(library),
            "corner": f"{corner}_mm", "device": device, "temperature_c": 27, "seed": seed,
            "bias": f"|vgs| {MISMATCH_BIAS[0]} V, |vds| {MISMATCH_BIAS[1]} V",
            "avt_mv_um": f"{pelgrom(rows):.4g}",
            "sigma_vt": "sample standard deviation of the model's vth over the devices of one size",
        }
        path = Path(folder) / f"mismatch_{device}_{corner}.tsv"
        write_mismatch(path, header, rows)
        written.append(path)
    return CornerResult(f"{corner}_mm", written, time.monotonic() - start)


def _bare_corner(library, corner, folder):
    start = time.monotonic()
    deck, outputs = bare_deck(library, corner)
    run_ngspice(deck, folder, outputs, "altogm load finished")
    return CornerResult(corner, [], time.monotonic() - start)


def default_jobs():
    return max(1, len(os.sched_getaffinity(0)))


def _run_all(tasks, jobs, report):
    results = []
    # processes, not threads, so that the corners' post-processing runs side by side too
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(function, *arguments) for function, *arguments in tasks]
        errors = []
        for future in as_completed(futures):
            try:
                result = future.result()
            except TableError as error:
                errors.append(str(error))
                continue
            results.append(result)
            report(f"tables: {result.corner} done in {result.seconds:.1f} s")
    if errors:
        raise TableError("; ".join(errors))
    return results


def measure_floor(library, corners=CORNERS, jobs=None, work=None):
    """Wall time of one bare model load per corner, run side by side as the build runs them."""
    jobs = jobs or default_jobs()
    with tempfile.TemporaryDirectory(dir=work) as folder:
        start = time.monotonic()
        _run_all([(_bare_corner, library, corner, Path(folder) / f"bare_{corner}") for corner in corners],
                 jobs, lambda line: None)
        return time.monotonic() - start


def _sweep_step(library, corners, runs, jobs, report):
    """Sweeps side by side; each corner's tables are written as soon as its ngspice run ends."""
    results = []
    errors = []
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        # a future's temperature is None for the ngspice run, and set for its tables
        pending = {pool.submit(_sweep_run, library, corner, runs / f"sweep_{corner}"): (corner, None)
                   for corner in corners}
        while pending:
            future = next(as_completed(pending))
            corner, temperature = pending.pop(future)
            try:
                result = future.result()
            except TableError as error:
                errors.append(str(error))
                continue
            if temperature is None:
                report(f"tables: {corner} sweep done in {result.seconds:.1f} s")
                for temperature in TEMPERATURES:
                    task = pool.submit(_sweep_tables, library, corner, runs / f"sweep_{corner}", temperature)
                    pending[task] = (corner, temperature)
            else:
                report(f"tables: {result.corner} written in {result.seconds:.1f} s")
                results.append(result)
    if errors:
        raise TableError("; ".join(errors))
    return results


def build(out, library=None, corners=CORNERS, jobs=None, mismatch=True, report=print):
    """Build every table into out; a failure leaves out's tables as they were and no partial one.

    The sweeps run side by side first, then the mismatch samples, so that each
    step can be timed against one bare model load per corner. Returns the
    tables written and the seconds of each step.
    """
    library = library or kit.model_library()
    out = Path(out)
    runs = out / "runs"
    shutil.rmtree(runs, ignore_errors=True)
    runs.mkdir(parents=True)
    jobs = jobs or default_jobs()
    count = len(corners) * (2 if mismatch else 1)
    report(f"tables: {count} ngspice runs for {', '.join(corners)} on {jobs} cores, folders in {runs}")
    seconds, results = {}, []
    try:
        start = time.monotonic()
        results += _sweep_step(library, corners, runs, jobs, report)
        seconds["sweeps"] = time.monotonic() - start
        if mismatch:
            start = time.monotonic()
            tasks = [(_mismatch_corner, library, corner, runs / f"mismatch_{corner}") for corner in corners]
            results += _run_all(tasks, jobs, report)
            seconds["mismatch"] = time.monotonic() - start
    except BaseException:
        for partial in runs.glob("*/*.tsv"):
            partial.unlink()
        raise
    written = []
    for result in results:
        for path in result.tables:
            target = out / path.name
            os.replace(path, target)
            written.append(target)
    return written, seconds
