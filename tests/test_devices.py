import math
import os
import shutil

import numpy as np
import pytest

from altogm import cli, devices, kit
from conftest import CASES, FIGURES, ROOT, hand_diffusion

TABLES = ROOT / "build" / "tables"
GOOD = CASES / "table_good.tsv"
LENGTH = 1.0                                           # um
VDS = 0.2
STEP = 0.002                                           # V, each side of the table's VGS
DRAIN_STEP = 0.005                                     # V, each side of the table's VDS
FREQUENCY = 1e3                                        # Hz, for the capacitances
SWEEP_END = 0.9
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
SIGNS = {"n": 1, "p": -1}                              # PMOS biased at minus the table's magnitudes
KINDS = {"nfet_01v8_lvt": "n", "pfet_01v8_lvt": "p"}
MARKER = "second simulation finished"

# one circuit per corner, each at its own temperature, and two body biases in each
AXES = (("tt", 27), ("ss", -40), ("ff", 125))
BODY = (0.0, 0.2)                                      # VSB, V
POINTS = [(corner, temperature, vsb, device) for corner, temperature in AXES for vsb in BODY for device in KINDS]


def thermal_voltage(temperature):
    return BOLTZMANN * (temperature + 273.15) / CHARGE


def table_path(device, corner="tt", temperature=27):
    path = TABLES / devices.table_name(device, corner, temperature)
    if not path.is_file():
        pytest.fail(f"no device table at {path}; run `make tables` first")
    return path


# SECOND SIMULATION

def weak_point(curve):
    """Index of the last VGS on the grid whose n is within 10% of n_wi."""
    weak = curve["n"] <= 1.1 * curve["n_wi"]
    assert weak[0] and not weak.all(), "table curve has no weak-inversion edge"
    return int(np.argmin(weak)) - 1


def axis_name(kind, index):
    return f"{kind}{index}"


def axis_circuit(library, corner, gates):
    """Both kinds at each body bias; the NMOS bulk sits at -VSB and the PMOS n-well at +VSB."""
    lines = [f".lib {library} {corner}", devices.ITERATION_LIMITS]
    for kind, sign in SIGNS.items():
        for index, vsb in enumerate(BODY):
            name = axis_name(kind, index)
            lines += [f"vg{name} g{name} 0 {sign * gates[corner, vsb, kind]:.4f}",
                      f"vd{name} d{name} 0 {sign * VDS}", f"vb{name} b{name} 0 {-sign * vsb}",
                      f"xa{name} d{name} g{name} 0 b{name} sky130_fd_pr__{kind}fet_01v8_lvt "
                      f"w={devices.WIDTH} l={LENGTH} {hand_diffusion(devices.WIDTH)}"]
    return lines


def axis_analyses(corner, temperature, gates):
    """Three operating points at each axis point: the table's VGS and STEP either side."""
    currents = " ".join(f"i(vd{axis_name(kind, index)})" for kind in SIGNS for index in range(len(BODY)))
    lines = [f"option temp={temperature}"]
    for label, offset in (("centre", 0.0), ("low", -STEP), ("high", STEP)):
        for kind, sign in SIGNS.items():
            for index, vsb in enumerate(BODY):
                lines.append(f"alter vg{axis_name(kind, index)} dc = {sign * (gates[corner, vsb, kind] + offset):.4f}")
        lines += ["op", f"wrdata {corner}_{label}.txt {currents}"]
    return lines


def second_deck(library, gates):
    """The tt deck, which sources the ss and ff circuits in turn; returns the deck, its files and outputs."""
    lines = ["* altogm second simulation, tt, ss and ff", *axis_circuit(library, "tt", gates)]
    for kind, sign in SIGNS.items():
        lines += [f"vg{kind} g{kind} 0 {sign * gates['tt', 0.0, kind]:.4f} ac 1", f"vd{kind} d{kind} 0 {sign * VDS} ac 0",
                  f"x{kind} d{kind} g{kind} 0 0 sky130_fd_pr__{kind}fet_01v8_lvt w={devices.WIDTH} l={LENGTH} "
                  f"{hand_diffusion(devices.WIDTH)}"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set noaskquit"]
    lines += axis_analyses("tt", 27, gates)
    outputs = [f"{corner}_{label}.txt" for corner, _ in AXES for label in ("centre", "low", "high")]

    def drain_points(names):
        # two operating points either side of VDS, which is restored after
        for name, offset in zip(names, (-DRAIN_STEP, DRAIN_STEP)):
            for kind, sign in SIGNS.items():
                lines.append(f"alter vd{kind} dc = {sign * (VDS + offset):.4f}")
            lines.extend(["op", f"wrdata {name}.txt i(vdn) i(vdp)"])
        for kind, sign in SIGNS.items():
            lines.append(f"alter vd{kind} dc = {sign * VDS:.4f}")

    drain_points(("drain_low", "drain_high"))
    # the gate's and then the drain's admittance at a low frequency, the other node held
    lines += [f"ac lin 1 {FREQUENCY} {FREQUENCY}",
              f"let cgg_n = abs(imag(i(vgn))) / (2 * pi * {FREQUENCY})",
              f"let cgg_p = abs(imag(i(vgp))) / (2 * pi * {FREQUENCY})", "wrdata gate.txt cgg_n cgg_p"]
    for kind in SIGNS:
        lines += [f"alter vg{kind} acmag = 0", f"alter vd{kind} acmag = 1"]
    lines += [f"ac lin 1 {FREQUENCY} {FREQUENCY}",
              f"let cdd_n = abs(imag(i(vdn))) / (2 * pi * {FREQUENCY})",
              f"let cdd_p = abs(imag(i(vdp))) / (2 * pi * {FREQUENCY})", "wrdata drain.txt cdd_n cdd_p"]

    # fine gate sweeps
    for kind, sign in SIGNS.items():
        lines += [f"dc vg{kind} 0 {sign * SWEEP_END} {sign * 0.001}", f"wrdata sweep_{kind}.txt i(vd{kind})"]
    outputs += ["drain_low.txt", "drain_high.txt", "gate.txt", "drain.txt", "sweep_n.txt", "sweep_p.txt"]

    # the other corners, one model load each
    files = {}
    for corner, temperature in AXES[1:]:
        files[f"{corner}.cir"] = "\n".join([f"* altogm second simulation, {corner}",
                                            *axis_circuit(library, corner, gates), ".end"]) + "\n"
        lines += [f"source {corner}.cir", *axis_analyses(corner, temperature, gates)]
    lines += [f"echo {MARKER}", ".endc", ".end"]
    return "\n".join(lines) + "\n", files, outputs


def read_columns(path):
    names = path.read_text().split("\n", 1)[0].split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    assert data.shape[1] == len(names), f"{path}: {len(names)} names, {data.shape[1]} columns"
    return {name: data[:, index] for index, name in enumerate(names)}


def crossing(vgs, current, target):
    """VGS where the current reaches target, interpolated in log(ID)."""
    rising = np.all(np.diff(current) > 0)
    assert rising and current[0] < target < current[-1], f"{target} A is not on the swept curve"
    return float(np.interp(math.log(target), np.log(current), vgs))


def mean_slope_factor(curve, low, high):
    """Table n averaged over ln(ID) from low to high, trapezoids through the table rows."""
    log_id = np.log(curve["id"])
    inside = (log_id > math.log(low)) & (log_id < math.log(high))
    x = np.concatenate(([math.log(low)], log_id[inside], [math.log(high)]))
    y = np.interp(x, log_id, curve["n"])
    return float(np.trapezoid(y, x) / (x[-1] - x[0]))


def write_figures(axis, figures):
    FIGURES.mkdir(parents=True, exist_ok=True)
    lines = ["# second simulation of the device tables by tests/test_devices.py; L 1 um, W 5 um, |VDS| 0.2 V",
             "device\tcorner\ttemperature_c\tvsb\tvgs\tfigure\ttable\tsecond"]
    for (corner, temperature, vsb, device), values in axis.items():
        for name in ("id", "gm_id", "n"):
            lines.append(f"{device}\t{corner}\t{temperature}\t{vsb:g}\t{values['vgs']:.4f}\t{name}\t"
                         f"{values[name + '_table']:.6g}\t{values[name + '_second']:.6g}")
    for device, values in figures.items():
        for name in ("gds", "cgg", "cdd", "n_decade"):
            lines.append(f"{device}\ttt\t27\t0\t{values['vgs']:.4f}\t{name}\t"
                         f"{values[name + '_table']:.6g}\t{values[name + '_second']:.6g}")
        lines.append(f"{device}\ttt\t27\t0\t\tgm_n_ut_over_id_at_ic2\t0.5\t{values['ispec_normalised']:.4g}")
    (FIGURES / "second_simulation.tsv").write_text("\n".join(lines) + "\n")


@pytest.fixture(scope="module")
def second(tmp_path_factory):
    library = kit.model_library()
    curves, gates = {}, {}
    for corner, temperature in AXES:
        for device, kind in KINDS.items():
            table = devices.load_table(table_path(device, corner, temperature), corner=corner, device=device,
                                       kit=kit.KIT)
            assert float(table.header["temperature_c"]) == temperature
            for vsb in BODY:
                curve = table.curve(LENGTH, VDS, vsb)
                point = weak_point(curve)
                curves[corner, vsb, device] = (curve, point)
                gates[corner, vsb, kind] = float(curve["vgs"][point])

    # one ngspice for both devices and every corner
    folder = tmp_path_factory.mktemp("second_simulation")
    deck, files, outputs = second_deck(library, gates)
    devices.run_ngspice(deck, folder, outputs, MARKER, files=files)

    axis = {}
    for corner, temperature, vsb, device in POINTS:
        kind = KINDS[device]
        column = f"i(vd{axis_name(kind, BODY.index(vsb))})"
        centre, low, high = (abs(float(read_columns(folder / f"{corner}_{label}.txt")[column][0]))
                             for label in ("centre", "low", "high"))
        curve, point = curves[corner, vsb, device]
        gm_id = (high - low) / (2 * STEP * math.sqrt(low * high))
        axis[corner, temperature, vsb, device] = {
            "vgs": gates[corner, vsb, kind],
            "id_table": float(curve["id"][point]), "id_second": centre,
            "gm_id_table": float(curve["gm_id"][point]), "gm_id_second": gm_id,
            "n_table": float(curve["n"][point]), "n_second": 1 / (gm_id * thermal_voltage(temperature)),
        }

    figures = {}
    ut = thermal_voltage(27)
    for device, kind in KINDS.items():
        curve, point = curves["tt", 0.0, device]
        sweep = read_columns(folder / f"sweep_{kind}.txt")
        sweep_vgs = np.abs(sweep["v-sweep"])
        sweep_id = np.abs(sweep[f"i(vd{kind})"])

        # a decade ending at the table point
        current = float(curve["id"][point]) / 10
        vgs_low = crossing(sweep_vgs, sweep_id, current)
        vgs_high = crossing(sweep_vgs, sweep_id, 10 * current)
        drain_low = abs(float(read_columns(folder / "drain_low.txt")[f"i(vd{kind})"][0]))
        drain_high = abs(float(read_columns(folder / "drain_high.txt")[f"i(vd{kind})"][0]))
        gate = read_columns(folder / "gate.txt")
        drain = read_columns(folder / "drain.txt")

        # the table's specific current sets the inversion coefficient 2 point, where gm n UT / id is 0.5
        target = 2 * float(curve["ispec_sq"][0]) * devices.WIDTH / LENGTH
        slope = np.gradient(np.log(sweep_id), sweep_vgs)
        normalised = float(np.interp(math.log(target), np.log(sweep_id), slope)) * float(curve["n_wi"][0]) * ut
        figures[device] = {
            "vgs": gates["tt", 0.0, kind],
            "id_per_square": float(curve["id"][point]) * LENGTH / devices.WIDTH,
            "gds_table": float(curve["gds"][point]),
            "gds_second": (drain_high - drain_low) / (2 * DRAIN_STEP),
            "cgg_table": float(curve["cgg"][point]),
            "cgg_second": float(gate[f"cgg_{kind}"][0]),
            "cdd_table": float(curve["cdd"][point]),
            "cdd_second": float(drain[f"cdd_{kind}"][0]),
            "ispec_normalised": normalised,
            "n_decade_table": mean_slope_factor(curve, current, 10 * current),
            "n_decade_second": (vgs_high - vgs_low) / (ut * math.log(10)),
        }
    write_figures(axis, figures)
    return axis, figures


def point_id(point):
    corner, temperature, vsb, device = point
    return f"{device}-{corner}-{temperature}C-vsb{vsb:g}"


@pytest.mark.parametrize("point", POINTS, ids=point_id)
def test_current_matches_second_simulation(second, point):
    # a corner, temperature or body-bias sign swapped moves the current by a factor of 2 or more
    figures = second[0][point]
    assert figures["id_table"] > 1e-10, "table point is too near leakage"
    assert figures["id_second"] == pytest.approx(figures["id_table"], rel=0.01, abs=0)


@pytest.mark.parametrize("point", POINTS, ids=point_id)
def test_gm_id_matches_second_simulation(second, point):
    figures = second[0][point]
    assert figures["gm_id_second"] == pytest.approx(figures["gm_id_table"], rel=0.02)


@pytest.mark.parametrize("point", POINTS, ids=point_id)
def test_slope_factor_uses_the_point_temperature(second, point):
    # UT of 27 C at -40 C or 125 C would move n by 22% or 33%
    figures = second[0][point]
    assert figures["n_second"] == pytest.approx(figures["n_table"], rel=0.02)


@pytest.mark.parametrize("device", devices.DEVICES)
def test_slope_factor_over_a_decade(second, device):
    figures = second[1][device]
    assert figures["n_decade_second"] == pytest.approx(figures["n_decade_table"], rel=0.02)


@pytest.mark.parametrize("device", devices.DEVICES)
def test_gds_and_capacitances_match_second_simulation(second, device):
    # abs=0, since pytest's default absolute tolerance of 1e-12 would pass any capacitance
    figures = second[1][device]
    assert figures["id_per_square"] > 1e-10, "table point is too near leakage"
    assert figures["gds_second"] == pytest.approx(figures["gds_table"], rel=0.02, abs=0)
    assert figures["cgg_second"] == pytest.approx(figures["cgg_table"], rel=0.02, abs=0)
    assert figures["cdd_second"] == pytest.approx(figures["cdd_table"], rel=0.02, abs=0)


@pytest.mark.parametrize("device", devices.DEVICES)
def test_specific_current_matches_second_simulation(second, device):
    # a factor of 2 in Is moves this to 0.62 or 0.39
    assert second[1][device]["ispec_normalised"] == pytest.approx(0.5, rel=0.03)


# LOADING

def test_good_case_loads():
    table = devices.load_table(GOOD, corner="tt", device="nfet_01v8_lvt")
    assert len(table.data["vgs"]) == 4
    assert set(devices.COLUMNS) <= set(table.data)


@pytest.mark.parametrize("case, fault", [
    ("table_garbled.tsv", r":\d+: garbled value"),
    ("table_broken_header.tsv", r":\d+: garbled header line"),
    ("table_missing_column.tsv", "missing column gm_id"),
])
def test_bad_table_fails(case, fault):
    with pytest.raises(devices.TableError, match=fault):
        devices.load_table(CASES / case)


@pytest.mark.parametrize("wanted, fault", [
    ({"corner": "ss"}, "corner tt, not ss"),
    ({"device": "pfet_01v8_lvt"}, "device nfet_01v8_lvt, not pfet_01v8_lvt"),
])
def test_other_table_fails(wanted, fault):
    with pytest.raises(devices.TableError, match=fault):
        devices.load_table(GOOD, **wanted)


def test_nokit_table_fails():
    with pytest.raises(devices.TableError, match="kit nokit, not sky130A"):
        devices.load_table(CASES / "table_nokit.tsv", kit=kit.KIT)


def test_committed_cases_hold_no_machine_path():
    for path in sorted(CASES.glob("*.tsv")):
        for line in path.read_text().splitlines():
            if line.startswith(("# kit:", "# library:")):
                value = line.split(": ", 1)[1]
                assert value in ("sky130A", "nokit") or value.startswith("$PDK_ROOT/"), (path.name, line)


def test_missing_table_fails(tmp_path):
    with pytest.raises(devices.TableError, match="can't read the table"):
        devices.load_table(tmp_path / "absent.tsv")


# CRASHED NGSPICE

def fake_ngspice(folder, body):
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n# deliberate test fake of ngspice, planted by tests/test_devices.py\n" + body)
    script.chmod(0o755)
    return folder


def build_with(tmp_path, monkeypatch, fake):
    out = tmp_path / "tables"
    out.mkdir()
    older = out / devices.table_name("nfet_01v8_lvt", "tt", 27)
    shutil.copyfile(GOOD, older)
    before = older.read_bytes()
    monkeypatch.setenv("PATH", f"{fake}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(devices.TableError) as error:
        devices.build(out, corners=("tt",), jobs=1, mismatch=False, report=lambda line: None)
    assert older.read_bytes() == before
    assert sorted(out.rglob("*.tsv")) == [older]
    return str(error.value)


def test_crashed_ngspice_leaves_no_table(tmp_path, monkeypatch):
    fake = fake_ngspice(tmp_path / "fake", "exit 1\n")
    assert "exited with 1" in build_with(tmp_path, monkeypatch, fake)


@pytest.mark.parametrize("spoil, fault", [
    ("rm -f sweep_27_0.raw", "wrote no sweep_27_0.raw"),
    ("head -c 1000000 sweep_125_0.raw > cut.raw && mv cut.raw sweep_125_0.raw", "sweep_125_0.raw: 9"),
])
def test_failed_measure_leaves_no_table(tmp_path, monkeypatch, spoil, fault):
    real = shutil.which("ngspice")
    assert real, "ngspice is not on PATH"
    fake = fake_ngspice(tmp_path / "fake", f'"{real}" "$@"\nstatus=$?\n{spoil}\nexit $status\n')
    assert fault in build_with(tmp_path, monkeypatch, fake)


# COMMAND LINE

def test_unknown_corner_stops_the_command(tmp_path, capsys):
    assert cli.main(["tables", "--out", str(tmp_path), "--corners", "tt,nokit"]) == 2
    assert "unknown corner nokit" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_missing_pdk_root_stops_the_command(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert cli.main(["tables", "--out", str(tmp_path)]) == 2
    assert "PDK_ROOT is not set" in capsys.readouterr().err


def test_kit_without_the_library_stops_the_command(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert cli.main(["tables", "--out", str(tmp_path / "tables")]) == 2
    assert "no combined sky130A model library" in capsys.readouterr().err


# HELPERS

def test_read_wrdata_refuses_non_finite():
    with pytest.raises(devices.TableError, match="not finite"):
        devices.read_wrdata(CASES / "wrdata_not_finite.txt")


def test_read_wrdata_refuses_short_row():
    with pytest.raises(devices.TableError, match="wrdata_short_row.txt"):
        devices.read_wrdata(CASES / "wrdata_short_row.txt")


def raw_file(path, variables):
    """A binary raw file of one point, written as ngspice writes its header."""
    header = ["Title: * test case", "Date: Wed Dec 23 08:00:00  2026", "Plotname: DC transfer characteristic",
              "Flags: real", f"No. Variables: {len(variables)}", "No. Points: 1", "Variables:", *variables, "Binary:"]
    path.write_bytes(("\n".join(header) + "\n").encode() + np.arange(len(variables), dtype="<f8").tobytes())
    return path


def test_read_raw_names_its_columns(tmp_path):
    path = raw_file(tmp_path / "good.raw", ["\t0\tv-sweep\tvoltage", "\t1\ti(vdn)\tcurrent"])
    assert devices.read_raw(path) == {"v-sweep": pytest.approx([0.0]), "vdn": pytest.approx([1.0])}


def test_read_raw_refuses_a_variable_line_without_tabs(tmp_path):
    path = raw_file(tmp_path / "spaces.raw", ["\t0\tv-sweep\tvoltage", " 1 i(vdn) current"])
    with pytest.raises(devices.TableError, match="garbled variable line"):
        devices.read_raw(path)


def acm_curve(n=1.4, ispec=2e-7, temperature=27, dip=None):
    """An ideal ACM device: gm n UT / id = 2 / (1 + sqrt(1 + 4 IC)), from a hand formula."""
    ut = devices.thermal_voltage(temperature)
    vgs = np.linspace(-0.4, 1.8, 221)
    # ACM: (vgs - vt) / (n UT) = sqrt(1 + 4 IC) - 2 + ln(sqrt(1 + 4 IC) - 1), solved for IC by bisection
    q = (vgs - 0.45) / (n * ut)
    low, high = np.full_like(q, 1e-14), np.full_like(q, 1e6)
    for _ in range(200):
        middle = np.sqrt(low * high)
        root = np.sqrt(1 + 4 * middle)
        above = root - 2 + np.log(root - 1) > q
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    inversion = np.sqrt(low * high)
    id_ = ispec * inversion
    gm = id_ / (n * ut) * 2 / (1 + np.sqrt(1 + 4 * inversion))
    if dip is not None:
        gm[dip] *= 1.05          # a local n 5% under the plateau
    flat = np.full_like(vgs, 1.0)
    return vgs, {"id": id_, "gm": gm, "gds": 1e-9 * flat, "vth": 0.45 * flat, "cgg": 1e-15 * flat, "cdd": 1e-16 * flat,
                 "cdg": 1e-16 * flat, "csg": 1e-16 * flat, "cgso": 1e-16 * flat, "cgdo": 1e-16 * flat, "cgbo": 0 * flat, "capbd": 1e-16 * flat}


def test_curve_figures_hand_values():
    vgs, raw = acm_curve()
    figures = devices.curve_figures(vgs, raw, 27, 1.0)
    assert figures["n_wi"][0] == pytest.approx(1.4, rel=1e-3)
    assert figures["ispec_sq"][0] == pytest.approx(2e-7 / (devices.WIDTH / 1.0), rel=0.01, abs=0)


@pytest.mark.parametrize("dip", [5, 30])
def test_slope_factor_takes_the_least(dip):
    vgs, raw = acm_curve(dip=dip)
    n = raw["id"] / (raw["gm"] * devices.thermal_voltage(27))
    figures = devices.curve_figures(vgs, raw, 27, 1.0)
    assert figures["n_wi"][0] == pytest.approx(n[dip], rel=1e-9)
    assert figures["n_wi"][0] == pytest.approx(1.4 / 1.05, rel=1e-3)


def test_curve_figures_refuses_zero_gm():
    vgs = np.linspace(0, 1.8, 181)
    raw = {"id": 1e-12 * np.exp(vgs / 0.035), "gm": np.full_like(vgs, 1e-6), "gds": np.full_like(vgs, 1e-9),
           "vth": np.full_like(vgs, 0.45), "cgg": np.full_like(vgs, 1e-15), "cdd": np.full_like(vgs, 1e-16)}
    raw.update({name: np.full_like(vgs, 1e-16) for name in ("cdg", "csg", "cgso", "cgdo", "cgbo", "capbd")})
    raw["gm"][90] = 0.0
    with pytest.raises(devices.TableError, match="zero current or gm"):
        devices.curve_figures(vgs, raw, 27, 1.0)


def test_pelgrom_ignores_row_order():
    rows = [{"area_um2": area, "sigma_vt_mv": sigma} for area, sigma in ((0.25, 11.8), (1, 5.8), (4, 2.6), (16, 1.5))]
    forward = devices.pelgrom(rows)
    assert devices.pelgrom(rows[::-1]) == pytest.approx(forward, rel=1e-12)
    products = [row["sigma_vt_mv"] * math.sqrt(row["area_um2"]) for row in rows]
    assert min(products) < forward < max(products)


def test_pelgrom_without_rows_fails():
    with pytest.raises(devices.TableError, match="no mismatch rows"):
        devices.pelgrom([])


def test_pelgrom_hand_value():
    rows = [{"area_um2": 1.0, "sigma_vt_mv": 5.0}, {"area_um2": 4.0, "sigma_vt_mv": 2.5}]
    assert devices.pelgrom(rows) == 5.0
    assert devices.pelgrom(rows[::-1]) == 5.0


# MISMATCH AGAINST THE KIT'S OWN COEFFICIENT

def kit_coefficient(device):
    """A_VT in mV um from the kit: delvto = sw_mm_vth0 AGAUSS(0, 1, 1) / sqrt(l w mult), l and w in um."""
    text = (kit.model_library().parent / "continuous" / "models_global.spice").read_text()
    for line in text.splitlines():
        fields = line.replace("+", " ").split()
        if len(fields) >= 3 and fields[0] == f"sw_mm_vth0_sky130_fd_pr__{device}" and fields[1] == "=":
            return 1000 * float(fields[2])
    raise AssertionError(f"no sw_mm_vth0 for {device} in the kit")


@pytest.mark.parametrize("device", devices.DEVICES)
def test_sigma_vt_matches_the_kit(device):
    path = TABLES / f"mismatch_{device}_tt.tsv"
    assert path.exists(), f"{path} is missing: run `make tables` first"
    header, rows = devices.load_mismatch(path, corner="tt_mm", device=device)
    # 100 samples a size give about 7% on each sigma; 15% still catches a factor of 2 or a sqrt(2)
    assert header["avt_mv_um"] == pytest.approx(kit_coefficient(device), rel=0.15)
    assert [row["samples"] for row in rows] == [devices.MISMATCH_SAMPLES] * len(devices.MISMATCH_SIZES)


def test_mismatch_of_another_corner_fails():
    with pytest.raises(devices.TableError, match="corner tt_mm, not ss_mm"):
        devices.load_mismatch(CASES / "mismatch_good.tsv", corner="ss_mm")


@pytest.mark.parametrize("device", devices.DEVICES)
def test_every_corner_draws_the_same_sample(device):
    # the seed fixes the draw, so the corners differ only through vth's corner shift
    tables = {corner: devices.load_mismatch(TABLES / f"mismatch_{device}_{corner}.tsv", corner=f"{corner}_mm",
                                            device=device, kit=kit.KIT) for corner in devices.CORNERS}
    reference = [row["sigma_vt_mv"] for row in tables["tt"][1]]
    for corner in ("ss", "ff"):
        assert [row["sigma_vt_mv"] for row in tables[corner][1]] == pytest.approx(reference, rel=1e-3)


@pytest.mark.parametrize("corner", devices.CORNERS)
def test_mismatch_header_names_the_seed_of_its_deck(corner):
    deck = TABLES / "runs" / f"mismatch_{corner}" / "deck.sp"
    assert deck.is_file(), f"{deck} is missing: run `make tables` first"
    seed = devices.deck_seed(deck)
    for device in devices.DEVICES:
        header, _ = devices.load_mismatch(TABLES / f"mismatch_{device}_{corner}.tsv")
        assert header["seed"] == seed


def test_good_mismatch_case_loads():
    header, rows = devices.load_mismatch(CASES / "mismatch_good.tsv", corner="tt_mm", device="nfet_01v8_lvt",
                                         kit=kit.KIT)
    assert header["seed"] == devices.MISMATCH_SEED
    assert len(rows) == len(devices.MISMATCH_SIZES)


@pytest.mark.parametrize("case, fault", [
    ("mismatch_broken_header.tsv", r":\d+: garbled header line"),
    ("mismatch_no_seed.tsv", "header has no seed"),
    ("mismatch_garbled.tsv", r":\d+: garbled row"),
])
def test_bad_mismatch_table_fails(case, fault):
    with pytest.raises(devices.TableError, match=fault):
        devices.load_mismatch(CASES / case)


@pytest.mark.parametrize("case, fault", [
    ("deck_no_seed.sp", "0 seed options"),
    ("deck_two_seeds.sp", "2 seed options"),
])
def test_deck_without_one_seed_fails(case, fault):
    with pytest.raises(devices.TableError, match=fault):
        devices.deck_seed(CASES / case)


def test_deck_seed_of_the_mismatch_deck(tmp_path):
    deck, _ = devices.mismatch_deck("library.spice", "tt")
    path = tmp_path / "deck.sp"
    path.write_text(deck)
    assert devices.deck_seed(path) == devices.MISMATCH_SEED


# CASE FILES

def write_cases(source=TABLES / "nfet_01v8_lvt_tt_27C.tsv"):
    """Cut the committed table cases from a built table; run this file as a script."""
    lines = source.read_text().splitlines()
    header = [line for line in lines if line.startswith("# ")]
    names = lines[len(header)].split("\t")
    rows = [line.split("\t") for line in lines[len(header) + 1:]]
    wanted = [row for row in rows if [float(value) for value in row[:3]] == [LENGTH, VDS, 0.0]
              and 0.295 < float(row[3]) < 0.335]

    def write(name, note, header=header, names=names, rows=wanted):
        text = [header[0], f"# note: test case, {note}; cut from a built table by write_cases in tests/test_devices.py",
                *header[1:], "\t".join(names)]
        (CASES / name).write_text("\n".join(text + ["\t".join(row) for row in rows]) + "\n")

    write("table_good.tsv", "a good nfet_01v8_lvt tt table cut to four rows")
    garbled = [list(row) for row in wanted]
    garbled[1][names.index("gm")] = "n/a"
    write("table_garbled.tsv", "the gm of the second row is not a number", rows=garbled)
    write("table_broken_header.tsv", "the w_um header line has no colon",
          header=[line.replace("# w_um: ", "# w_um ") for line in header])
    keep = [index for index, name in enumerate(names) if name != "gm_id"]
    write("table_missing_column.tsv", "the gm_id column is missing", names=[names[index] for index in keep],
          rows=[[row[index] for index in keep] for row in wanted])
    write("table_nokit.tsv", "kit nokit in place of sky130A",
          header=[line.replace("sky130A", "nokit") if line.startswith(("# kit:", "# library:")) else line
                  for line in header])


def write_mismatch_cases(source=TABLES / "mismatch_nfet_01v8_lvt_tt.tsv"):
    lines = source.read_text().splitlines()
    header = [line for line in lines if line.startswith("# ")]
    body = lines[len(header):]

    def write(name, note, header=header, body=body):
        text = [header[0], f"# note: test case, {note}; cut from a built table by write_mismatch_cases "
                           "in tests/test_devices.py", *header[1:], *body]
        (CASES / name).write_text("\n".join(text) + "\n")

    write("mismatch_good.tsv", "a good nfet_01v8_lvt tt_mm mismatch table")
    write("mismatch_broken_header.tsv", "the seed header line has no colon",
          header=[line.replace("# seed: ", "# seed ") for line in header])
    write("mismatch_no_seed.tsv", "the seed header line is missing",
          header=[line for line in header if not line.startswith("# seed:")])
    garbled = list(body)
    garbled[2] = garbled[2].replace("\t", "\tx", 1)
    write("mismatch_garbled.tsv", "the second row's l_um is not a number", body=garbled)


if __name__ == "__main__":
    write_cases()
    write_mismatch_cases()
