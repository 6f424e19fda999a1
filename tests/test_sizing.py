import numpy as np
import pytest

from altogm import cli, sizing
from conftest import FIRST_CUT, ROOT

TABLES = ROOT / "build" / "tables"


@pytest.mark.parametrize("low, high", [(0.1e-6, 3e-6), (0.2e-6, 1e-6)])
def test_request_in_range(low, high):
    sizing.check_request(low, high)


@pytest.mark.parametrize("low, high, message", [
    (0.099e-6, 3e-6, "outside"),
    (0.1e-6, 3.01e-6, "outside"),
    (3e-6, 0.1e-6, "reversed"),
    (1e-6, 1e-6, "reversed"),
    (None, 3e-6, "not two numbers"),
    (float("nan"), 3e-6, "not two numbers"),
])
def test_bad_request_fails(low, high, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.check_request(low, high)


def test_flatness_points_hold_one_microamp():
    points = sizing.ibias_points(0.1e-6, 3e-6)
    assert len(points) == sizing.FLATNESS_POINTS + 1
    assert np.isclose(points, 1e-6).any()
    assert points[0] == pytest.approx(0.1e-6) and points[-1] == pytest.approx(3e-6)


@pytest.fixture
def earlier(tmp_path):
    path = tmp_path / "gm_cell.toml"
    path.write_text(FIRST_CUT.read_text())
    return path


@pytest.mark.parametrize("arguments, message", [
    (["--ibias", "0.05,3"], "outside the 0.1 to 3 uA"),
    (["--ibias", "0.1,3.5"], "outside the 0.1 to 3 uA"),
    (["--ibias", "3,0.1"], "reversed"),
    (["--kit", "nokit"], "kit 'nokit'"),
    (["--tables", "MISSING"], "no tables directory"),
])
@pytest.mark.parametrize("command", ["size", "window"])
def test_bad_input_leaves_the_record(command, arguments, message, earlier, tmp_path, capsys):
    arguments = [str(tmp_path / "none") if item == "MISSING" else item for item in arguments]
    before = earlier.read_text()
    assert cli.main([command, "--tables", str(TABLES), "--out", str(earlier)] + arguments) == 2
    assert message in capsys.readouterr().err
    assert earlier.read_text() == before


def test_garbled_range_fails(capsys):
    with pytest.raises(SystemExit):
        cli.main(["size", "--ibias", "0.1-3"])
    assert "not two currents" in capsys.readouterr().err


def test_table_of_another_kit_fails(tmp_path, earlier, capsys):
    import shutil
    folder = tmp_path / "tables"
    shutil.copytree(TABLES, folder, ignore=shutil.ignore_patterns("runs"))
    path = folder / "nfet_01v8_lvt_tt_27C.tsv"
    path.write_text(path.read_text().replace("# kit: sky130A", "# kit: nokit", 1))
    before = earlier.read_text()
    assert cli.main(["size", "--tables", str(folder), "--out", str(earlier)]) == 2
    assert "kit nokit" in capsys.readouterr().err
    assert earlier.read_text() == before


def test_committed_record_is_the_sized_one(record):
    import tomllib
    data = tomllib.loads(record.path.read_text())
    assert data["request"]["ibias_ua"] == [0.1, 3]
    assert set(data["predicted"]) == {"supply_current", "gm_flatness", "dc_gain", "phase_at_ugf",
                                      "ugf_supply_drift", "offset_3sigma"}
    assert record.path.read_text().startswith("# Written by `altogm size`")
