import pytest

from altogm import cli
from altogm import record as records
from conftest import CASES, FIRST_CUT, RECORD


def test_design_record_loads(record):
    assert record.kit == "sky130A"
    assert [record[name].units for name in ("MN1", "MN2", "MP1", "MP2")] == [4, 4, 4, 4]
    assert record["MN1"].kit_model == "sky130_fd_pr__nfet_01v8_lvt"


def test_minimum_length_loads():
    loaded = records.load(CASES / "min_l.toml")
    assert {device.l for device in loaded.devices.values()} == {0.35}


@pytest.mark.parametrize("case, field", [
    ("missing_l.toml", "transconductor.MN1.l"),
    ("missing_units.toml", "transconductor.units"),
    ("garbled.toml", "garbled"),
    ("zero_w.toml", "transconductor.MP1.w"),
    ("negative_l.toml", "transconductor.MN2.l"),
    ("short_l.toml", "transconductor.MP2.l"),
    ("nokit.toml", "kit 'nokit'"),
])
def test_bad_record_fails(case, field):
    with pytest.raises(records.RecordError, match=field.replace(".", r"\.")):
        records.load(CASES / case)


def test_missing_record_fails(tmp_path):
    with pytest.raises(records.RecordError, match="can't read"):
        records.load(tmp_path / "none.toml")


@pytest.mark.parametrize("w, passes", [(0.42, True), (0.415, False)])
def test_width_limit(tmp_path, w, passes):
    text = FIRST_CUT.read_text().replace("w = 4.0              # um, one unit", f"w = {w}")
    path = tmp_path / "record.toml"
    path.write_text(text)
    if passes:
        assert records.load(path)["MN1"].w == w
    else:
        with pytest.raises(records.RecordError, match=r"transconductor\.MN1\.w"):
            records.load(path)


def test_p_well_and_ports():
    assert records.load(FIRST_CUT).p_well == "vpos"
    assert records.load(FIRST_CUT).ports == ("in", "out", "vbn", "vbp", "vpos", "vss")
    loaded = records.load(CASES / "p_well_vnw.toml")
    assert loaded.p_well == "vnw"
    assert loaded.ports == ("in", "out", "vbn", "vbp", "vpos", "vnw", "vss")


@pytest.mark.parametrize("value", ['"vdd"', "3", '"VNW"', "true", '["vnw"]'])
def test_bad_p_well_fails(tmp_path, value):
    path = tmp_path / "record.toml"
    path.write_text((CASES / "p_well_vnw.toml").read_text().replace('p_well = "vnw"', f"p_well = {value}"))
    with pytest.raises(records.RecordError, match=r"transconductor\.p_well"):
        records.load(path)


def test_wrong_model_fails(tmp_path):
    path = tmp_path / "record.toml"
    path.write_text(FIRST_CUT.read_text().replace('[transconductor.MP2]\nmodel = "pfet_01v8_lvt"',
                                               '[transconductor.MP2]\nmodel = "nfet_01v8_lvt"'))
    with pytest.raises(records.RecordError, match=r"transconductor\.MP2\.model"):
        records.load(path)


def test_bad_record_keeps_old_outputs(tmp_path, capsys):
    out = tmp_path / "netlist"
    assert cli.main(["netlist", "--record", str(RECORD), "--out", str(out)]) == 0
    before = (out / "transconductor.spice").read_text()
    assert cli.main(["netlist", "--record", str(CASES / "short_l.toml"), "--out", str(out)]) == 2
    assert "transconductor.MP2.l" in capsys.readouterr().err
    assert (out / "transconductor.spice").read_text() == before
    assert cli.main(["layout", "--record", str(CASES / "nokit.toml"), "--out", str(tmp_path)]) == 2
    assert not list(tmp_path.glob("*.gds"))
