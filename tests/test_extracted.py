import re
import shutil
import subprocess

import pytest

from conftest import ROOT

EXTRACTED = ROOT / "build" / "extracted" / "transconductor.spice"
DEVICE = re.compile(r"^X\S+ (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__(\S+) (.*)$")


def parse(text):
    devices = []
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        match = DEVICE.match(line)
        if match is None:
            raise ValueError(f"unparsed device line: {line}")
        d, g, s, b, model, rest = match.groups()
        values = dict(re.findall(r"(\w+)=(\S+)", rest))
        if "w" not in values or "l" not in values:
            raise ValueError(f"device without w or l: {line}")
        devices.append({"pins": (d, g, s, b), "model": model, "w": float(values["w"]), "l": float(values["l"])})
    if not devices:
        raise ValueError("no devices in the extracted netlist")
    return devices


@pytest.fixture(scope="module")
def extracted():
    # signoff extract runs Magic's extraction and netgen's match on the built layout
    gds = ROOT / "build" / "gds" / "transconductor.gds"
    assert gds.exists(), "build/gds/transconductor.gds is missing: run make first"
    assert shutil.which("signoff"), "signoff is not on PATH"
    result = subprocess.run(["signoff", "extract", "signoff/gm_cell.toml", "transconductor"],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return parse(EXTRACTED.read_text())


def test_mn1_size_as_recorded(extracted, record):
    mn1 = [device for device in extracted
           if device["model"] == "nfet_01v8_lvt" and device["pins"][1] == "vbn"]
    assert len(mn1) == record["MN1"].units
    total_w = sum(device["w"] for device in mn1)
    assert total_w == pytest.approx(record["MN1"].w * record["MN1"].units, rel=0.01)
    for device in mn1:
        assert device["l"] == pytest.approx(record["MN1"].l, rel=0.01)


def test_dummies_are_shorted_to_their_rail(extracted):
    dummies = [device for device in extracted if len(set(device["pins"])) == 1]
    assert sorted((device["model"], device["pins"][0]) for device in dummies) == [
        ("nfet_01v8_lvt", "vss"), ("nfet_01v8_lvt", "vss"),
        ("pfet_01v8_lvt", "vpos"), ("pfet_01v8_lvt", "vpos")]


def test_parse_refuses_garbled_lines():
    with pytest.raises(ValueError, match="unparsed"):
        parse("X1 a b c sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n")
    with pytest.raises(ValueError, match="without w or l"):
        parse("X1 a b c d sky130_fd_pr__nfet_01v8_lvt w=1\n")
    with pytest.raises(ValueError, match="no devices"):
        parse("* empty\n")
