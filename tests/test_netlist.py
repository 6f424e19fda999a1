import re
from dataclasses import replace

import pytest

from altogm import cli, devices, generator, kit, netlists
from altogm import record as records
from conftest import CASES, RECORD, ROOT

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


# BIAS GENERATOR

def generator_record(tmp_path, edit):
    path = tmp_path / "record.toml"
    text = RECORD.read_text()
    path.write_text(edit(text))
    assert path.read_text() != text
    return path


def test_generator_has_every_device_with_its_count():
    parts = generator.read(RECORD)
    text = netlists.render_bias_generator(parts, str(RECORD))
    assert re.search(r"^\.subckt bias_generator ibias vpos vm vrep vnw vdd vss$", text, re.M)
    found = {}
    for name, unit, rest in re.findall(r"^X(\w+)_(\d+) (.*)$", text, re.M):
        found.setdefault(name, []).append((int(unit), rest))
    assert list(found) == list(generator.TOPOLOGY)
    for name, (model, *nets, size, count, role) in generator.TOPOLOGY.items():
        part = parts[name]
        if count is not None:
            assert part.units == count, name
        assert [unit for unit, _ in found[name]] == list(range(part.units)), name
        wanted = " ".join(net for net in nets if net is not None) + f" sky130_fd_pr__{model} w={part.w} l={part.l}"
        if model != generator.MIM:
            wanted += f" nf=1 {kit.diffusion_text(part.w)}"
        assert {rest for _, rest in found[name]} == {wanted}, name
    assert parts["CP"].units >= 1
    assert not re.search(r"\bm *=", text)


def test_netlist_command_writes_both_cells(tmp_path, capsys):
    assert cli.main(["netlist", "--record", str(RECORD), "--out", str(tmp_path)]) == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == ["bias_generator.spice", "transconductor.spice"]
    assert (tmp_path / "bias_generator.spice").read_text() == netlists.render_bias_generator(
        generator.read(RECORD), str(RECORD))
    assert capsys.readouterr().out.splitlines()[-1] == f"altogm: wrote {tmp_path / 'bias_generator.spice'}"


def test_committed_generator_netlist_says_it_is_generated():
    text = (ROOT / "netlist" / "bias_generator.spice").read_text()
    assert text.startswith("* bias_generator: written by `altogm netlist` from design/gm_cell.toml, do not edit\n")


@pytest.mark.parametrize("edit, field", [
    (lambda text: re.sub(r"^\[bias_generator\.MP7\]\n(?:[^\[\n].*\n|\n)*", "", text, flags=re.M), "[bias_generator.MP7]"),
    (lambda text: re.sub(r"^(\[bias_generator\.MN9\]\n(?:.*\n)*?)w = .*$", r'\1w = "4x"', text, count=1, flags=re.M),
     "bias_generator.MN9.w"),
    (lambda text: re.sub(r"^(\[bias_generator\.MN9\]\n(?:.*\n)*?)w = .*$", r"\1w = 0", text, count=1, flags=re.M),
     "bias_generator.MN9.w"),
    (lambda text: re.sub(r"^(\[bias_generator\.MN9\]\n(?:.*\n)*?)w = .*$", r"\1w = nan", text, count=1, flags=re.M),
     "bias_generator.MN9.w"),
], ids=["no_mp7", "w_text", "w_zero", "w_nan"])
def test_bad_generator_record_keeps_old_outputs(tmp_path, capsys, edit, field):
    out = tmp_path / "netlist"
    assert cli.main(["netlist", "--record", str(RECORD), "--out", str(out)]) == 0
    before = {path.name: path.read_text() for path in out.iterdir()}
    assert sorted(before) == ["bias_generator.spice", "transconductor.spice"]
    capsys.readouterr()
    assert cli.main(["netlist", "--record", str(generator_record(tmp_path, edit)), "--out", str(out)]) == 2
    assert field in capsys.readouterr().err
    assert {path.name: path.read_text() for path in out.iterdir()} == before
