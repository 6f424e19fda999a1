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


# CASCODES

CASCODE = CASES / "cascode_record.toml"


def test_cascode_record_loads():
    loaded = records.load(CASCODE)
    assert loaded.cascodes and loaded.p_well == "vnw"
    assert loaded.ports == ("in", "out", "vbn", "vbp", "vpos", "vnw", "vcn", "vcp", "vss")
    sizes = {name: (device.model, device.w, device.l, device.units) for name, device in loaded.devices.items()}
    assert sizes == {"MN1": ("nfet_01v8_lvt", 32.0, 0.35, 4), "MN2": ("nfet_01v8_lvt", 32.0, 0.5, 4),
                     "MP1": ("pfet_01v8_lvt", 4.0, 1.0, 4), "MP2": ("pfet_01v8_lvt", 16.0, 1.0, 4),
                     "MN13": ("nfet_01v8_lvt", 8.0, 0.35, 4), "MP11": ("pfet_01v8_lvt", 8.0, 1.0, 4)}


def test_cascodes_false_drops_them(tmp_path):
    path = tmp_path / "record.toml"
    path.write_text(CASCODE.read_text().replace("cascodes = true", "cascodes = false"))
    loaded = records.load(path)
    assert not loaded.cascodes and set(loaded.devices) == {"MN1", "MN2", "MP1", "MP2"}
    assert loaded.ports == ("in", "out", "vbn", "vbp", "vpos", "vnw", "vss")
    assert not records.load(RECORD).cascodes


def edited(tmp_path, old, new):
    text = CASCODE.read_text()
    assert old in text
    path = tmp_path / "record.toml"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, field", [
    ("[transconductor.MN13]", "[transconductor.MN14]", "transconductor.MN13"),
    ("[transconductor.MP11]", "[transconductor.MP12]", "transconductor.MP11"),
    ('[transconductor.MN13]\nmodel = "nfet_01v8_lvt"', '[transconductor.MN13]\nmodel = "pfet_01v8_lvt"',
     "transconductor.MN13.model"),
    ('[transconductor.MP11]\nmodel = "pfet_01v8_lvt"', '[transconductor.MP11]\nmodel = "nfet_01v8_lvt"',
     "transconductor.MP11.model"),
    ("w = 8\nl = 1\nrole = \"cascode", "l = 1\nrole = \"cascode", "transconductor.MP11.w"),
    ("cascodes = true", 'cascodes = "yes"', "transconductor.cascodes"),
    ("cascodes = true", "cascodes = 1", "transconductor.cascodes"),
])
def test_bad_cascode_fails(tmp_path, old, new, field):
    with pytest.raises(records.RecordError, match=field.replace(".", r"\.")):
        records.load(edited(tmp_path, old, new))


@pytest.mark.parametrize("name, key, value, passes", [
    ("MN13", "l", 0.35, True), ("MN13", "l", 0.345, False),
    ("MP11", "w", 0.42, True), ("MP11", "w", 0.415, False),
])
def test_cascode_size_limits(tmp_path, name, key, value, passes):
    old = {"MN13": "w = 8\nl = 0.35\nrole", "MP11": "w = 8\nl = 1\nrole"}[name]
    new = f"w = {value}\nl = 1\nrole" if key == "w" else f"w = 8\nl = {value}\nrole"
    path = edited(tmp_path, old, new)
    if passes:
        assert getattr(records.load(path)[name], key) == value
    else:
        with pytest.raises(records.RecordError, match=rf"transconductor\.{name}\.{key}"):
            records.load(path)
