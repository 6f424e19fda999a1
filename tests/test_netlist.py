import re
from dataclasses import replace

import pytest

from altogm import devices, netlists
from altogm import record as records
from conftest import CASES

DIFFUSION = re.compile(r"\b(ad|as|pd|ps)=(\S+)")


def test_units_and_connections(record):
    text = netlists.render_transconductor(record)
    found = re.findall(r"^X(M[NP][12])_\d+ (\S+) (\S+) (\S+) (\S+) (\S+) w=(\S+) l=(\S+)", text, re.M)
    wanted = {
        "MN1": ("nn", "vbn", "vss", "vss", "sky130_fd_pr__nfet_01v8_lvt"),
        "MN2": ("out", "in", "nn", "vss", "sky130_fd_pr__nfet_01v8_lvt"),
        "MP1": ("np", "vbp", "vpos", record.p_well, "sky130_fd_pr__pfet_01v8_lvt"),
        "MP2": ("out", "in", "np", record.p_well, "sky130_fd_pr__pfet_01v8_lvt"),
    }
    assert len(found) == 16
    for name, *pins, w, l in found:
        assert tuple(pins) == wanted[name]
        assert (float(w), float(l)) == (record[name].w, record[name].l)
    assert f".subckt transconductor {' '.join(record.ports)}" in text
    assert not re.search(r"\bm *=", text)


def test_p_well_vnw_takes_the_p_bulks():
    text = netlists.render_transconductor(records.load(CASES / "p_well_vnw.toml"))
    assert re.search(r"^\.subckt transconductor in out vbn vbp vpos vnw vss$", text, re.M)
    found = re.findall(r"^X(M[NP][12])_\d+ (\S+) (\S+) (\S+) (\S+) ", text, re.M)
    assert len(found) == 16
    wanted = {"MN1": ("nn", "vbn", "vss", "vss"), "MN2": ("out", "in", "nn", "vss"),
              "MP1": ("np", "vbp", "vpos", "vnw"), "MP2": ("out", "in", "np", "vnw")}
    for name, *pins in found:
        assert tuple(pins) == wanted[name]


def test_table_deck_has_the_netlist_diffusions(record):
    # the same W in the netlist and in the table sweep must give the same junctions
    at_table_width = replace(record, devices={name: replace(device, w=devices.WIDTH)
                                              for name, device in record.devices.items()})
    netlist = netlists.render_transconductor(at_table_width)
    deck, _ = devices.sweep_deck("library.spice", "tt")
    netlist_lines = [line for line in netlist.splitlines() if line.startswith("XM")]
    deck_lines = [line for line in deck.splitlines() if line.startswith("x") and "fet_01v8_lvt" in line]
    assert netlist_lines and deck_lines
    wanted = dict(DIFFUSION.findall(netlist_lines[0]))
    assert sorted(wanted) == ["ad", "as", "pd", "ps"]
    for line in netlist_lines + deck_lines:
        assert dict(DIFFUSION.findall(line)) == wanted, line


def test_diffusions_by_hand(record):
    # a 4 um unit owns half of a 0.34 um column on each side: 0.68 um2 and 4.34 um
    four = replace(record, devices={**record.devices, "MN1": replace(record["MN1"], w=4.0)})
    text = netlists.render_transconductor(four)
    line = next(line for line in text.splitlines() if line.startswith("XMN1_0"))
    values = {name: float(value) for name, value in DIFFUSION.findall(line)}
    assert values == pytest.approx({"ad": 0.68, "as": 0.68, "pd": 4.34, "ps": 4.34}, rel=1e-9)


# CASCODES

def test_cascodes_between_the_saturated_devices_and_out():
    record = records.load(CASES / "cascode_record.toml")
    text = netlists.render_transconductor(record)
    assert re.search(r"^\.subckt transconductor in out vbn vbp vpos vnw vcn vcp vss$", text, re.M)
    found = re.findall(r"^X(M[NP]\d+)_\d+ (\S+) (\S+) (\S+) (\S+) (\S+) w=(\S+) l=(\S+)", text, re.M)
    wanted = {
        "MN1": ("nn", "vbn", "vss", "vss"), "MN2": ("cn", "in", "nn", "vss"), "MN13": ("out", "vcn", "cn", "vss"),
        "MP1": ("np", "vbp", "vpos", "vnw"), "MP2": ("cp", "in", "np", "vnw"), "MP11": ("out", "vcp", "cp", "vnw"),
    }
    assert sorted(name for name, *_ in found) == sorted(name for name in wanted for _ in range(4))
    for name, *pins, model, w, l in found:
        assert tuple(pins) == wanted[name]
        assert model == record[name].kit_model
        assert (float(w), float(l)) == (record[name].w, record[name].l)
    assert not re.search(r"\bm *=", text)


def test_netlists_of_the_structures_before_are_unchanged():
    from structure_decks import decks, held
    now, before = decks(), held()
    names = [name for name in before if name.endswith("netlist")]
    assert len(names) == 3
    for name in names:
        assert now[name] == before[name], name
