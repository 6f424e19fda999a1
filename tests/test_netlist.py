import re

from altogm import netlists
from conftest import ROOT, RECORD


def test_committed_netlist_is_current(record):
    committed = (ROOT / "netlist" / "transconductor.spice").read_text()
    assert netlists.render_transconductor(record, "design/gm_cell.toml") == committed


def test_units_and_connections(record):
    text = netlists.render_transconductor(record)
    devices = re.findall(r"^X(M[NP][12])_\d+ (\S+) (\S+) (\S+) (\S+) (\S+) w=(\S+) l=(\S+)", text, re.M)
    wanted = {
        "MN1": ("nn", "vbn", "vss", "vss", "sky130_fd_pr__nfet_01v8_lvt"),
        "MN2": ("out", "in", "nn", "vss", "sky130_fd_pr__nfet_01v8_lvt"),
        "MP1": ("np", "vbp", "vpos", "vpos", "sky130_fd_pr__pfet_01v8_lvt"),
        "MP2": ("out", "in", "np", "vpos", "sky130_fd_pr__pfet_01v8_lvt"),
    }
    assert len(devices) == 16
    for name, *pins, w, l in devices:
        assert tuple(pins) == wanted[name]
        assert (float(w), float(l)) == (record[name].w, record[name].l)
    assert ".subckt transconductor in out vbn vbp vpos vss" in text
    assert not re.search(r"\bm *=", text)
