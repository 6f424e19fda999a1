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


# STRUCTURES

def test_unknown_structure_fails():
    with pytest.raises(sizing.SizingError, match="structure 'loop'"):
        sizing.Structure("loop")


def test_well_laws_lie_on_the_vsb_step():
    laws = sizing.well_laws("body")
    assert len(laws) == len(sizing.WELL_COLD) * len(sizing.WELL_HOT)
    # 0.5 V at -40 C and -0.6 V at 125 C pass 0.053 V at 27 C, which rounds to 0.1 V
    assert sizing.Structure("body", (0.5, 0.1, -0.6)) in laws
    for law in laws:
        assert law.forward(-40) > law.forward(27) > law.forward(125)
    assert laws[0].p_well == "vnw" and laws[0].regulated


@pytest.mark.parametrize("well, message", [((0.5, -0.6), "one value at each"), ((0.4, 0.0, -0.4, 0.0), "one value")])
def test_well_law_needs_each_temperature(well, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.Structure("body", well)


def test_well_law_refuses_another_temperature():
    with pytest.raises(sizing.SizingError, match="not at 85 C"):
        sizing.Structure("body", (0.4, 0.0, -0.4)).forward(85)


def test_structures_by_hand():
    assert sizing.Structure("letter").p_well == "vpos" and not sizing.Structure("letter").regulated


def test_supply_branches_by_structure():
    # Ibias/8 into MP8, Ibias/4 into MP9, 3/8 for the follower and Ibias for the core
    assert sum(sizing.supply_branches(sizing.Structure("letter")).values()) == pytest.approx(1.75)
    # MP9 into the reference diode, the replica's own Ibias/4 through MP10, the replica loop's budget, and the
    # follower's tail at 2/8 in place of 3/8
    assert sum(sizing.supply_branches(sizing.Structure("regulated")).values()) == pytest.approx(
        1.75 + 0.25 + 1 / 16 - 1 / 8)
    assert sum(sizing.supply_branches(sizing.Structure("body", (0.4, 0.0, -0.4))).values()) == pytest.approx(
        1.9375 + 1 / 32)


def test_cli_refuses_an_unknown_structure(capsys):
    with pytest.raises(SystemExit):
        cli.main(["size", "--structure", "loop", "--tables", str(TABLES), "--out", "/dev/null"])
    assert "invalid choice: 'loop'" in capsys.readouterr().err


def stack(**changes):
    values = dict(voltage=np.zeros((1, 1)), middle=np.zeros((1, 1)), gm=np.zeros((1, 1)), gm_triode=np.zeros((1, 1)),
                  gs=np.array([[6e-6]]), gd=np.array([[4e-6]]), g_out=np.zeros((1, 1)), gm_upper=np.array([[5e-6]]),
                  c_middle=np.array([[50e-15]]), c_source=np.array([[100e-15]]), c_drain=np.array([[60e-15]]))
    values.update(changes)
    return sizing.Stack(**values)


def test_admittance_at_low_frequency_is_the_stack_gm():
    # gm_upper gd / (gd + gs) = 5 * 4 / 10 uS
    assert sizing.Stack.admittance(stack(), 1.0, 0)[0] == pytest.approx(2e-6, rel=1e-6)


def test_admittance_of_the_drain_charge_alone_by_hand():
    omega = 2 * np.pi * 1e6
    # no source charge and a stiff middle node: Y = gm_u gd/(gd+gs) - j omega cd (1 - gs/gm_u * gm_u/(gd+gs))
    y = sizing.Stack.admittance(stack(c_source=np.array([[0.0]]), c_middle=np.array([[0.0]])), omega, 0)[0]
    assert y.real == pytest.approx(2e-6, rel=1e-9)
    assert y.imag == pytest.approx(-omega * 60e-15 * (1 - 6 / 10), rel=1e-9)
