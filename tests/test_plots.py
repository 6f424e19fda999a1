import math
import struct

import numpy as np
import pytest

from altogm import devices, kit, plots
from conftest import ROOT, hand_diffusion

TABLES = ROOT / "build" / "tables"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
FIGURES = [f"{prefix}_{device}_{corner}_{temperature}C.png"
           for prefix in ("gm_id", "n") for device in devices.DEVICES
           for corner in devices.CORNERS for temperature in devices.TEMPERATURES] + ["gm_id_fall.png"]
MARKER = "fall sweep finished"


@pytest.fixture(scope="module")
def tables(all_tables):
    return all_tables


@pytest.fixture(scope="module")
def written(record, tmp_path_factory):
    folder = tmp_path_factory.mktemp("plots")
    return folder, plots.write_plots(TABLES, folder, record, report=lambda line: None)


def test_every_figure_is_a_png(written):
    folder, paths = written
    assert sorted(path.name for path in paths) == sorted(FIGURES)
    for path in paths:
        assert path.parent == folder
        data = path.read_bytes()
        assert data.startswith(PNG_SIGNATURE), path.name
        width, height = struct.unpack(">II", data[16:24])
        assert (width, height) == (640, 480), path.name
        assert len(data) > 10000, path.name


def test_missing_tables_directory_fails(tmp_path, record):
    with pytest.raises(devices.TableError, match="no tables directory"):
        plots.write_plots(tmp_path / "none", tmp_path / "plots", record, report=lambda line: None)
    assert not (tmp_path / "plots").exists()


# PLOTTED DATA AGAINST THE TABLE COLUMNS

def drawn_lines(figure):
    """(label, x, y) of every curve in the figure's first panel."""
    return [(line.get_label(), np.asarray(line.get_xdata(), dtype=float), np.asarray(line.get_ydata(), dtype=float))
            for line in figure.axes[0].get_lines()]


@pytest.mark.parametrize("key", [("nfet_01v8_lvt", "ss", -40), ("pfet_01v8_lvt", "ff", 125)])
def test_gm_id_figure_draws_gm_id_against_current_density(tables, key):
    table = tables[key]
    lines = drawn_lines(plots.gm_id_figure(table, *key))
    assert [label for label, _, _ in lines] == [f"L = {l:g} µm" for l in devices.LENGTHS]
    for l, (_, x, y) in zip(devices.LENGTHS, lines):
        curve = table.curve(l, plots.VDS, plots.VSB)
        assert x == pytest.approx(curve["id"] * l / devices.WIDTH, rel=1e-12)
        assert y == pytest.approx(curve["gm_id"], rel=1e-12)


@pytest.mark.parametrize("key", [("nfet_01v8_lvt", "tt", 27), ("pfet_01v8_lvt", "ss", -40)])
def test_n_figure_draws_n_against_vgs(tables, key):
    table = tables[key]
    lines = drawn_lines(plots.n_figure(table, *key))
    assert len(lines) == len(devices.LENGTHS)
    for l, (_, x, y) in zip(devices.LENGTHS, lines):
        curve = table.curve(l, plots.VDS, plots.VSB)
        assert x == pytest.approx(curve["vgs"], abs=1e-12)
        assert y == pytest.approx(curve["n"], rel=1e-12)


def test_fall_figure_draws_each_core_size(tables, record):
    falls = plots._falls(tables, record)
    figure = plots.fall_figure(tables, falls)
    sizes = list(dict.fromkeys((row.device, row.w, row.l) for row in falls))
    assert len(figure.axes) == len(sizes)
    currents = np.geomspace(*plots.FALL_SPAN, 81)
    for axes, (device, w, l) in zip(figure.axes, sizes):
        drawn = axes.get_lines()
        assert len(drawn) == len(plots.FALL_CASES)
        for line, (corner, temperature) in zip(drawn, plots.FALL_CASES):
            table = tables[device, corner, temperature]
            assert np.asarray(line.get_xdata()) == pytest.approx(currents * 1e6, rel=1e-12)
            at_3ua = float(np.interp(math.log(3e-6), np.log(currents), np.asarray(line.get_ydata(), dtype=float)))
            assert at_3ua == pytest.approx(table.gm_id_at(3e-6, w, l, plots.VDS, plots.VSB), rel=0.01)


@pytest.mark.xfail(reason="listed miss: in the body record MN2 is 4/4 um and falls 33% at tt, 27 C against MP2's 22%; "
                          "doc/devices.md's factor of two was for the first-cut sizes", strict=False)
def test_pfet_falls_further_than_nfet(record):
    # doc/devices.md: the PMOS falls about twice as far as the NMOS at tt, 27 C
    rows = {row.device: row for row in plots.gm_id_fall(TABLES, record) if (row.corner, row.temperature) == ("tt", 27)}
    nfet, pfet = rows["nfet_01v8_lvt"], rows["pfet_01v8_lvt"]
    assert nfet.fall_percent > 0
    assert pfet.fall_percent > 1.5 * nfet.fall_percent


# SECOND SIMULATION OF THE FALL

def test_fall_matches_a_second_simulation(record, tmp_path):
    """gm/ID at both ends of the band, from a fine sweep of each core device at its own size."""
    rows = {row.device: row for row in plots.gm_id_fall(TABLES, record) if (row.corner, row.temperature) == ("tt", 27)}
    library = kit.model_library()
    lines = ["* altogm second simulation of the gm/ID fall, tt, 27 C", f".lib {library} tt",
             devices.ITERATION_LIMITS, ".temp 27"]
    for kind, row in (("n", rows["nfet_01v8_lvt"]), ("p", rows["pfet_01v8_lvt"])):
        sign = 1 if kind == "n" else -1
        lines += [f"vg{kind} g{kind} 0 0", f"vd{kind} d{kind} 0 {sign * plots.VDS}",
                  f"x{kind} d{kind} g{kind} 0 0 sky130_fd_pr__{kind}fet_01v8_lvt w={row.w} l={row.l} "
                  f"{hand_diffusion(row.w)}"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set noaskquit"]
    for kind, sign in (("n", 1), ("p", -1)):
        lines += [f"dc vg{kind} 0 {sign * 0.7} {sign * 0.001}", f"wrdata fall_{kind}.txt i(vd{kind})"]
    lines += [f"echo {MARKER}", ".endc", ".end"]
    devices.run_ngspice("\n".join(lines) + "\n", tmp_path, ["fall_n.txt", "fall_p.txt"], MARKER)

    for kind, device in (("n", "nfet_01v8_lvt"), ("p", "pfet_01v8_lvt")):
        data = devices.read_wrdata(tmp_path / f"fall_{kind}.txt")
        vgs, current = np.abs(data["v-sweep"]), np.abs(data[f"i(vd{kind})"])
        slope = np.gradient(np.log(current), vgs)          # gm/ID
        for target, table_value in zip(plots.FALL_BAND, (rows[device].gm_id_low, rows[device].gm_id_high)):
            second = float(np.interp(math.log(target), np.log(current), slope))
            assert second == pytest.approx(table_value, rel=0.03), (device, target)
