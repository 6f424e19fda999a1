import math
import os
import struct
import subprocess

import numpy as np
import pytest

from altogm import devices, plots
from conftest import ROOT

TABLES = ROOT / "build" / "tables"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
FIGURES = [f"{prefix}_{device}_{corner}_{temperature}C.png"
           for prefix in ("gm_id", "n") for device in devices.DEVICES
           for corner in devices.CORNERS for temperature in devices.TEMPERATURES] + ["gm_id_fall.png"]


@pytest.fixture(scope="module")
def tables():
    names = [devices.table_name(device, corner, temperature) for device in devices.DEVICES
             for corner in devices.CORNERS for temperature in devices.TEMPERATURES]
    missing = [name for name in names if not (TABLES / name).is_file()]
    assert not missing, f"{TABLES} lacks {len(missing)} device tables ({missing[0]} first): run `make tables`"
    return TABLES


@pytest.fixture(scope="module")
def written(tables, record, tmp_path_factory):
    folder = tmp_path_factory.mktemp("plots")
    return folder, plots.write_plots(tables, folder, record, report=lambda line: None)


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


def test_pfet_gm_id_falls(tables, record):
    rows = [row for row in plots.gm_id_fall(tables, record)
            if (row.device, row.corner, row.temperature) == ("pfet_01v8_lvt", "tt", 27)]
    assert rows
    for row in rows:
        assert row.gm_id_low > row.gm_id_high > 0
        assert row.fall_percent == pytest.approx(100 * (1 - row.gm_id_high / row.gm_id_low))
        assert row.fall_percent > 0


def test_missing_tables_directory_fails(tmp_path, record):
    with pytest.raises(devices.TableError, match="no tables directory"):
        plots.write_plots(tmp_path / "none", tmp_path / "plots", record, report=lambda line: None)
    assert not (tmp_path / "plots").exists()


# SECOND SIMULATION OF THE FALL

def test_fall_matches_a_second_simulation(tables, record, tmp_path):
    """gm/ID at both ends of the band, from a fine sweep of each core device at its own size."""
    rows = {row.device: row for row in plots.gm_id_fall(tables, record) if (row.corner, row.temperature) == ("tt", 27)}
    library = devices.kit_library()
    lines = ["* altogm second simulation of the gm/ID fall, tt, 27 C", f".lib {library} tt", ".temp 27"]
    for kind, row in (("n", rows["nfet_01v8_lvt"]), ("p", rows["pfet_01v8_lvt"])):
        sign = 1 if kind == "n" else -1
        lines += [f"vg{kind} g{kind} 0 0", f"vd{kind} d{kind} 0 {sign * plots.VDS}",
                  f"x{kind} d{kind} g{kind} 0 0 sky130_fd_pr__{kind}fet_01v8_lvt w={row.w} l={row.l} "
                  f"{devices.diffusions(row.w)}"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for kind, sign in (("n", 1), ("p", -1)):
        lines += [f"dc vg{kind} 0 {sign * 0.7} {sign * 0.001}", f"wrdata fall_{kind}.txt i(vd{kind})"]
    lines += ["echo fall sweep finished", ".endc", ".end"]
    (tmp_path / ".spiceinit").write_text(devices.SPICEINIT)
    (tmp_path / "deck.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0 and "fall sweep finished" in result.stdout, result.stdout[-2000:]

    for kind, device in (("n", "nfet_01v8_lvt"), ("p", "pfet_01v8_lvt")):
        data = np.loadtxt(tmp_path / f"fall_{kind}.txt", skiprows=1)
        vgs, current = np.abs(data[:, 0]), np.abs(data[:, 1])
        slope = np.gradient(np.log(current), vgs)          # gm/ID
        for target, table_value in zip(plots.FALL_BAND, (rows[device].gm_id_low, rows[device].gm_id_high)):
            second = float(np.interp(math.log(target), np.log(current), slope))
            assert second == pytest.approx(table_value, rel=0.03), (device, target)
