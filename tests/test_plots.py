import struct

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
