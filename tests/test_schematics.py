import os
import re
import shutil
import subprocess

import pytest

from altogm import cli, generator, kit, netlists, schematics
from altogm import record as records
from conftest import CASES, FIRST_CUT, RECORD

UNEQUAL = CASES / "unequal.toml"
P_WELL_VNW = CASES / "p_well_vnw.toml"


def write_views(record_path, folder):
    # the transconductor alone, because most of these records draw no bias generator
    assert cli.main(["schematic", "--record", str(record_path), "--out", str(folder), "--cell", "transconductor"]) == 0
    netlist = folder / "netlist" / "transconductor.spice"
    netlist.parent.mkdir()
    netlist.write_text(netlists.render_transconductor(records.load(record_path)))
    return folder / "transconductor.sch", netlist


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    return write_views(FIRST_CUT, tmp_path_factory.mktemp("xschem"))


@pytest.fixture(scope="module")
def report(written, tmp_path_factory):
    schematic, netlist = written
    folder = tmp_path_factory.mktemp("check")
    schematics.compare(schematic, netlist, folder, say=lambda line: None)
    return (folder / "netgen" / "netgen.out").read_text()


def planted(schematic, folder, old, new, count=1):
    """A copy of the written schematic with one edit, under the same file name so that its subcircuit keeps the name."""
    text = schematic.read_text()
    assert text.count(old) >= count, old
    folder.mkdir()
    copy = folder / "transconductor.sch"
    copy.write_text(text.replace(old, new, count))
    return copy


def run_xschem(source, folder, commands):
    """Open source in xschem under the kit's xschemrc and run commands, with HOME and the netlist folder in folder."""
    rcfile = kit.pdk_root() / kit.KIT / "libs.tech" / "xschem" / "xschemrc"
    (folder / "run").mkdir(parents=True, exist_ok=True)
    subprocess.run(["xschem", "-q", "-x", "--pipe", "--rcfile", str(rcfile), "-o", str(folder / "run"),
                    "--tcl", "set bespice_listen_port {}", "--command", commands, str(source)],
                   cwd=folder, env={**os.environ, "HOME": str(folder)}, stdin=subprocess.DEVNULL,
                   capture_output=True, timeout=120, check=True)


def check_fails(schematic, netlist, folder):
    with pytest.raises(schematics.SchematicError) as caught:
        schematics.compare(schematic, netlist, folder, say=lambda line: None)
    return str(caught.value)


# MATCHES

@pytest.mark.parametrize("record_path", [RECORD, UNEQUAL, P_WELL_VNW], ids=["committed", "unequal", "p_well_vnw"])
def test_schematic_matches_the_netlist(record_path, tmp_path):
    schematic, netlist = write_views(record_path, tmp_path)
    said = []
    schematics.compare(schematic, netlist, tmp_path / "check", say=said.append)
    assert len(said) == 3
    assert "Circuits match uniquely" in said[1]
    assert re.search(r"all (\d+) instances", said[2]).group(1) == str(4 * records.load(record_path)["MN1"].units)


def test_unequal_record_keeps_each_device_size(tmp_path):
    record = records.load(UNEQUAL)
    schematic, _ = write_views(UNEQUAL, tmp_path)
    text = schematics.netlist_schematic(schematic, tmp_path / "run").read_text().replace("\n+", " ")
    found = re.findall(r"^X(M[NP][12])_\d+ .* L=(\S+) W=(\S+) nf=1 (ad=\S+ as=\S+ pd=\S+ ps=\S+)", text, re.M)
    assert len(found) == 4 * record["MN1"].units
    for name, l, w, diffusion in found:
        assert (float(w), float(l)) == (record[name].w, record[name].l)
        assert diffusion == kit.diffusion_text(record[name].w)


def test_p_well_vnw_pin_and_bulks(tmp_path):
    schematic, _ = write_views(P_WELL_VNW, tmp_path)
    text = schematics.netlist_schematic(schematic, tmp_path / "run").read_text().replace("\n+", " ")
    assert re.search(r"^\.subckt transconductor in out vbn vbp vpos vnw vss$", text, re.M)
    bulks = dict(re.findall(r"^X(M[NP][12])_\d+ \S+ \S+ (\S+ \S+) ", text, re.M))
    assert bulks == {"MP1": "vpos vnw", "MP2": "np vnw", "MN2": "nn vss", "MN1": "vss vss"}
    pins = re.findall(r"\{name=(\w+) dir=(\w+)\}", schematic.with_suffix(".sym").read_text())
    assert pins == [("in", "in"), ("out", "out"), ("vbn", "in"), ("vbp", "in"),
                    ("vpos", "inout"), ("vnw", "inout"), ("vss", "inout")]


def test_command_prints_what_it_compared(written, tmp_path, capsys):
    schematic, netlist = written
    arguments = ["schematic", "--check", "--out", str(schematic.parent), "--netlist", str(netlist),
                 "--work", str(tmp_path), "--cell", "transconductor"]
    assert cli.main(arguments) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith(f"altogm: xschem netlisted {schematic}")
    assert lines[1].startswith(f"altogm: netgen matched it to {netlist} in transconductor: 4 and 4 devices")


def test_views_say_they_are_generated(written):
    schematic, _ = written
    for path in (schematic, schematic.with_suffix(".sym")):
        notes = [line for line in path.read_text().splitlines() if "written by" in line]
        assert len(notes) == 1, path
        assert notes[0].startswith(f"T {{transconductor: written by `altogm schematic` from {FIRST_CUT}, do not edit}}")


@pytest.mark.parametrize("well", ["vpos", "vnw"])
def test_xschem_saves_the_views_unchanged(written, tmp_path, well):
    # an open and a save in xschem leave the file as altogm wrote it, text notes included
    schematic = written[0] if well == "vpos" else write_views(P_WELL_VNW, tmp_path / "views")[0]
    for source in (schematic, schematic.with_suffix(".sym")):
        saved = tmp_path / f"saved{source.suffix}"
        run_xschem(source, tmp_path, f"xschem saveas {saved}")
        assert saved.read_text() == source.read_text()


@pytest.mark.parametrize("record_path", [RECORD, FIRST_CUT], ids=["committed", "first_cut"])
def test_wire_labels_are_the_nets_xschem_finds(record_path, tmp_path):
    # A plain save keeps each wire's lab= as written, but netlisting renames
    # every wire after its net, so only a save after the netlist shows a wrong one.
    schematic, _ = write_views(record_path, tmp_path / "views")
    saved = tmp_path / "saved.sch"
    run_xschem(schematic, tmp_path, f"xschem netlist; xschem saveas {saved}")
    units = re.findall(r"^XM[NP][12]_\d+ ", (tmp_path / "run" / "transconductor.spice").read_text(), re.M)
    assert len(units) == 4 * records.load(record_path)["MN1"].units
    assert saved.read_text().splitlines() == schematic.read_text().splitlines()


# unit 0 as drawn: stack line at x 20, bulk bus at x 120, the next unit's line at x 280,
# P rows at y -330 and -210, N rows at -90 and 30, rails at -390 (vpos) and 90 (vss)
N_BULK_WIRES = {
    (20, -90, 120, -90): "vss",             # MN2 bulk
    (20, 30, 120, 30): "vss",               # MN1 bulk
    (120, -90, 120, 30): "vss",             # bus
    (120, 30, 120, 90): "vss",              # bus to rail
    (20, 90, 120, 90): "vss",               # rail
    (120, 90, 280, 90): "vss",
}
P_BULK_WIRES = {
    "vpos": {
        (20, -330, 120, -330): "vpos",      # MP1 bulk
        (20, -210, 120, -210): "vpos",      # MP2 bulk
        (120, -330, 120, -210): "vpos",     # bus
        (120, -390, 120, -330): "vpos",     # bus to rail
        (20, -390, 120, -390): "vpos",      # rail
        (120, -390, 280, -390): "vpos",
    },
    "vnw": {
        (20, -330, 120, -330): "vnw",
        (20, -210, 120, -210): "vnw",
        (120, -330, 120, -210): "vnw",
    },
}


@pytest.mark.parametrize("record_path, well", [(RECORD, "vnw"), (P_WELL_VNW, "vnw"), (FIRST_CUT, "vpos")],
                         ids=["committed", "p_well_vnw", "first_cut"])
def test_bulk_wires_carry_their_net(record_path, well, tmp_path):
    # xschem netlists by the labels and pins alone, so a wrong lab= on a wire passes netgen
    record = records.load(record_path)
    assert record.p_well == well
    text = schematics.render_schematic(record)
    wires = {}
    for found in re.finditer(r"^N (\S+) (\S+) (\S+) (\S+) \{lab=(\S+)\}$", text, re.M):
        first, second = sorted([(int(found[1]), int(found[2])), (int(found[3]), int(found[4]))])
        wires.setdefault((*first, *second), []).append(found[5])
    expected = {**N_BULK_WIRES, **P_BULK_WIRES[well]}
    assert {points: wires.get(points) for points in expected} == {points: [net] for points, net in expected.items()}

    # the P bus is named by the well's label, or joins the vpos rail
    labels = re.findall(r"^C \{lab_pin\.sym\} 120 -330 \S+ \S+ \{.*lab=(\S+)\}$", text, re.M)
    assert labels == ([] if well == "vpos" else [well])
    assert ((120, -390, 120, -330) in wires) == (well == "vpos")


def place_symbol(symbol, folder):
    """xschem's netlist of a wrapper that places the symbol with a pin of the same name on each of its pins."""
    pins = re.findall(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+) dir=(\w+)\}", symbol.read_text(), re.M)
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{symbol}}} 0 0 0 0 {{name=x1}}"]
    for number, (x1, y1, x2, y2, name, direction) in enumerate(pins, 1):
        x, y = (float(x1) + float(x2)) / 2, (float(y1) + float(y2)) / 2
        lines.append(f"C {{{schematics.PIN_SYMBOLS[direction]}}} {x:g} {y:g} 0 0 {{name=p{number} lab={name}}}")
    wrapper = folder / "wrapper.sch"
    wrapper.write_text("\n".join(lines) + "\n")
    return schematics.netlist_schematic(wrapper, folder / "run").read_text()


@pytest.mark.parametrize("record_path", [FIRST_CUT, P_WELL_VNW], ids=["vpos", "vnw"])
def test_symbol_places_the_schematic(record_path, tmp_path):
    # the symbol's pins, each labelled with its own name, must give the subcircuit's port order
    schematic, _ = write_views(record_path, tmp_path / "views")
    text = place_symbol(schematic.with_suffix(".sym"), tmp_path)
    ports = " ".join(records.load(record_path).ports)
    assert re.search(rf"^x1 {ports} transconductor$", text, re.M)
    assert re.search(rf"^\.subckt transconductor {ports}$", text, re.M)


# PLANTED DIFFERENCES

def test_one_unit_wider_fails(written, tmp_path):
    schematic, netlist = written
    copy = planted(schematic, tmp_path / "wide", "name=MN1_2 W=4.0", "name=MN1_2 W=4.5")
    message = check_fails(copy, netlist, tmp_path / "check")
    assert message.startswith("netgen: Circuits match uniquely. Property errors were found.")
    assert "W circuit1: 16.5 circuit2: 16" in message


def test_swapped_gates_fail(written, tmp_path):
    # MN2_0's gate on vbn and MN1_0's on in
    schematic, netlist = written
    copy = planted(schematic, tmp_path / "swap", "-20 -90 0 0 {name=l3 sig_type=std_logic lab=in}",
                   "-20 -90 0 0 {name=l3 sig_type=std_logic lab=vbn}")
    copy.write_text(copy.read_text().replace("-20 30 0 0 {name=l4 sig_type=std_logic lab=vbn}",
                                             "-20 30 0 0 {name=l4 sig_type=std_logic lab=in}"))
    message = check_fails(copy, netlist, tmp_path / "check")
    assert message.startswith("netgen: ") and "match uniquely" not in message


def test_swapped_port_order_fails(written, tmp_path):
    # netgen pairs ports by name, so only the parameter step sees the order
    schematic, netlist = written
    text = schematic.read_text()
    first = re.search(r"^C \{ipin.sym\} .*lab=in\}$", text, re.M).group(0)
    second = re.search(r"^C \{opin.sym\} .*lab=out\}$", text, re.M).group(0)
    copy = planted(schematic, tmp_path / "ports", f"{first}\n{second}", f"{second}\n{first}")
    message = check_fails(copy, netlist, tmp_path / "check")
    assert "ports are 'out in vbn vbp vpos vss'" in message


def test_changed_diffusion_fails(written, tmp_path):
    # netgen drops ad, as, pd and ps, so the parameter step must catch them
    schematic, netlist = written
    copy = planted(schematic, tmp_path / "ad", "name=MP2_3 W=8.0 L=0.5 nf=1 ad=1.36", "name=MP2_3 W=8.0 L=0.5 nf=1 ad=1.4")
    assert "xmp2_3 has ad=1.4, the netlist ad=1.36" in check_fails(copy, netlist, tmp_path / "check")


def test_symbol_default_nrd_fails(written, tmp_path):
    schematic, netlist = written
    copy = planted(schematic, tmp_path / "nrd", "name=MN1_0 W=4.0 L=0.5 nf=1 ad=0.68 as=0.68 pd=4.34 ps=4.34 nrd=0 ",
                   "name=MN1_0 W=4.0 L=0.5 nf=1 ad=0.68 as=0.68 pd=4.34 ps=4.34 ")
    assert "xmn1_0 has nrd='0.29 / W'" in check_fails(copy, netlist, tmp_path / "check")


def test_missing_symbol_fails(written, tmp_path):
    schematic, netlist = written
    copy = planted(schematic, tmp_path / "symbol", "sky130_fd_pr/pfet_01v8_lvt.sym", "sky130_fd_pr/pfet_nothing.sym", 8)
    assert "xschem found no symbol sky130_fd_pr/pfet_nothing.sym" in check_fails(copy, netlist, tmp_path / "check")


# PARAMETER COMPARISON

UNITS = {
    "XMN1_0": ("nn vbn vss vss sky130_fd_pr__nfet_01v8_lvt", "4.0", "0.68", "4.34"),
    "XMN2_0": ("out in nn vss sky130_fd_pr__nfet_01v8_lvt", "4.0", "0.68", "4.34"),
    "XMP1_0": ("np vbp vpos vpos sky130_fd_pr__pfet_01v8_lvt", "8.0", "1.36", "8.34"),
}


def unit_parameters(name):
    _, w, area, perimeter = UNITS[name]
    return {"w": w, "l": "0.5", "nf": "1", "ad": area, "as": area, "pd": perimeter, "ps": perimeter}


def write_pair(folder, schematic_edits=None, netlist_edits=None):
    """Three units as xschem and altogm write them, each edit setting (unit, key) to a value or leaving it out (None)."""
    paths = []
    for side, edits in (("schematic", schematic_edits or {}), ("netlist", netlist_edits or {})):
        lines = [".subckt transconductor in out vbn vbp vpos vss"]
        for name, (nodes, *_) in UNITS.items():
            parameters = unit_parameters(name)
            for (unit, key), value in edits.items():
                if unit == name:
                    parameters[key] = value
            words = [f"{key.upper() if side == 'schematic' and key in ('w', 'l') else key}={value}"
                     for key, value in parameters.items() if value is not None]
            if side == "schematic":
                lines += [f"{name} {nodes} {' '.join(words)} nrd=0 nrs=0 sa=0 sb=0 sd=0", "+ mult=1 m=1"]
            else:
                lines.append(f"{name} {nodes} {' '.join(words)}")
        lines.append(".ends transconductor")
        paths.append(folder / f"{side}.spice")
        paths[-1].write_text("\n".join(lines) + "\n")
    return paths


def comparison_fails(paths):
    with pytest.raises(schematics.SchematicError) as caught:
        schematics.compare_parameters(*paths)
    message = str(caught.value)
    assert message.startswith("the schematic's netlist differs from the netlist: ")
    return message.split(": ", 1)[1].split("; ")


def test_equal_parameters_pass(tmp_path):
    assert schematics.compare_parameters(*write_pair(tmp_path)) == 3


@pytest.mark.parametrize("key", schematics.COMPARED)
def test_parameter_missing_from_the_schematic_fails(tmp_path, key):
    value = unit_parameters("XMN2_0")[key]
    paths = write_pair(tmp_path, schematic_edits={("XMN2_0", key): None})
    assert comparison_fails(paths) == [f"xmn2_0 has {key}=None, the netlist {key}={value}"]


@pytest.mark.parametrize("key", schematics.COMPARED)
def test_parameter_missing_from_the_netlist_fails(tmp_path, key):
    value = unit_parameters("XMP1_0")[key]
    paths = write_pair(tmp_path, netlist_edits={("XMP1_0", key): None})
    assert comparison_fails(paths) == [f"xmp1_0 has {key}={value}, the netlist {key}=None",
                                       f"xmp1_0 has {key}={value}, which the netlist does not set"]


@pytest.mark.parametrize("schematic_value, netlist_value", [("1.3600001", "1.36"), ("1.36", "1.3600001")])
def test_parameter_just_off_fails(tmp_path, schematic_value, netlist_value):
    # the comparison is exact in float
    paths = write_pair(tmp_path, {("XMP1_0", "ad"): schematic_value}, {("XMP1_0", "ad"): netlist_value})
    assert comparison_fails(paths) == [f"xmp1_0 has ad={schematic_value}, the netlist ad={netlist_value}"]


@pytest.mark.parametrize("schematic_value", ["1.360", "1.36e0", "'1.36'"])
def test_same_number_written_otherwise_passes(tmp_path, schematic_value):
    assert schematics.compare_parameters(*write_pair(tmp_path, {("XMP1_0", "ad"): schematic_value})) == 3


@pytest.mark.parametrize("schematic_value, netlist_value", [
    ("1.36x", "1.36"),
    ("1.36", "1.36x"),
    ("1.36p", "1.5p"),
    ("1.36p", "1.36p"),
])
def test_unparsed_parameter_fails(tmp_path, schematic_value, netlist_value):
    paths = write_pair(tmp_path, {("XMN1_0", "pd"): schematic_value}, {("XMN1_0", "pd"): netlist_value})
    assert comparison_fails(paths) == [f"xmn1_0 has pd={schematic_value}, the netlist pd={netlist_value}"]


def test_netlist_without_subcircuit_fails(tmp_path):
    schematic, netlist = write_pair(tmp_path)
    netlist.write_text(netlist.read_text().replace(".subckt transconductor", ".subckt other"))
    with pytest.raises(schematics.SchematicError, match="no .subckt transconductor"):
        schematics.compare_parameters(schematic, netlist)


def test_missing_netlist_file_fails(tmp_path):
    schematic, netlist = write_pair(tmp_path)
    netlist.unlink()
    with pytest.raises(FileNotFoundError):
        schematics.compare_parameters(schematic, netlist)


# REPORTS AND TOOLS

@pytest.mark.parametrize("spoil, fault", [
    (lambda text: text.split("Final result:")[0], "0 final results"),
    (lambda text: text.split("Final result:")[0] + "Final result:\n.\n", "nothing follows its final result"),
    (lambda text: text + "\nFinal result: Circuits match uniquely.\n", "2 final results"),
    (lambda text: re.sub(r"Number of devices", "Devices", text), "no summary of transconductor"),
    (lambda text: text.replace("Final result: Circuits match uniquely.", "Final result: Circuits match."),
     "netgen: Circuits match."),
])
def test_garbled_report_fails(report, tmp_path, spoil, fault):
    path = tmp_path / "netgen.out"
    path.write_text(spoil(report))
    with pytest.raises(schematics.SchematicError, match=re.escape(fault)):
        schematics.netgen_verdict(path)


def test_good_report_reads(report, tmp_path):
    path = tmp_path / "netgen.out"
    path.write_text(report)
    assert schematics.netgen_verdict(path) == {"devices": (4, 4), "nets": (8, 8)}


def test_netgen_without_report_fails(written, tmp_path, monkeypatch):
    schematic, netlist = written
    (tmp_path / "netgen").write_text("#!/bin/sh\nexit 0\n")
    (tmp_path / "netgen").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    assert "netgen wrote no report" in check_fails(schematic, netlist, tmp_path / "check")


def test_missing_netgen_fails(written, tmp_path, monkeypatch):
    # netgen shares its folder with xschem, so it is hidden from the lookup alone
    schematic, netlist = written
    which = shutil.which
    monkeypatch.setattr(shutil, "which", lambda name: None if name == "netgen" else which(name))
    assert "netgen is not on PATH" in check_fails(schematic, netlist, tmp_path / "check")


def test_xschem_without_awk_fails(written, tmp_path, monkeypatch):
    # xschem then writes an empty netlist and exits with 0
    schematic, netlist = written
    (tmp_path / "bin").mkdir()
    (tmp_path / "bin" / "xschem").symlink_to(shutil.which("xschem"))
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    message = check_fails(schematic, netlist, tmp_path / "check")
    assert "has no .subckt transconductor" in message and "awk" in message


def test_missing_xschem_fails(written, tmp_path, monkeypatch):
    schematic, netlist = written
    monkeypatch.setenv("PATH", str(tmp_path))
    assert "xschem is not on PATH" in check_fails(schematic, netlist, tmp_path / "check")


def test_missing_schematic_fails(written, tmp_path, capsys):
    _, netlist = written
    arguments = ["schematic", "--check", "--out", str(tmp_path), "--netlist", str(netlist)]
    assert cli.main(arguments) == 2
    assert "no schematic at" in capsys.readouterr().err


def test_bad_record_keeps_old_outputs(tmp_path, capsys):
    out = tmp_path / "xschem"
    assert cli.main(["schematic", "--record", str(RECORD), "--out", str(out)]) == 0
    before = {path.name: path.read_text() for path in out.iterdir()}
    assert sorted(before) == ["bias_generator.sch", "bias_generator.sym", "transconductor.sch", "transconductor.sym"]
    assert cli.main(["schematic", "--record", str(CASES / "short_l.toml"), "--out", str(out)]) == 2
    assert "transconductor.MP2.l" in capsys.readouterr().err
    assert {path.name: path.read_text() for path in out.iterdir()} == before


@pytest.mark.parametrize("key, schematic_value, netlist_value", [("m", "1", "2"), ("sa", "0", "0.5")])
def test_other_shared_parameter_differs(tmp_path, key, schematic_value, netlist_value):
    # a key that both sides set beyond W, L, nf and the diffusions must agree as well
    paths = write_pair(tmp_path, {("XMN1_0", key): schematic_value}, {("XMN1_0", key): netlist_value})
    assert f"xmn1_0 has {key}={schematic_value}, the netlist {key}={netlist_value}" in comparison_fails(paths)


# BIAS GENERATOR

GENERATOR_PINS = [("ibias", "in"), ("vpos", "out"), ("vm", "out"), ("vrep", "out"), ("vnw", "in"),
                  ("vdd", "inout"), ("vss", "inout")]


def write_generator_views(folder):
    assert cli.main(["schematic", "--record", str(RECORD), "--out", str(folder), "--cell", "bias_generator"]) == 0
    assert cli.main(["netlist", "--record", str(RECORD), "--out", str(folder / "netlist"),
                     "--cell", "bias_generator"]) == 0
    return folder / "bias_generator.sch", folder / "netlist" / "bias_generator.spice"


@pytest.fixture(scope="module")
def generator_views(tmp_path_factory):
    return write_generator_views(tmp_path_factory.mktemp("generator"))


def planted_generator(schematic, folder, old, new):
    text = schematic.read_text()
    assert text.count(old) == 1, old
    folder.mkdir()
    copy = folder / "bias_generator.sch"
    copy.write_text(text.replace(old, new))
    return copy


def check_generator_fails(schematic, netlist, folder):
    with pytest.raises(schematics.SchematicError) as caught:
        schematics.compare(schematic, netlist, folder, say=lambda line: None, cell="bias_generator")
    return str(caught.value)


def test_generator_schematic_matches_the_netlist(generator_views, tmp_path):
    schematic, netlist = generator_views
    parts = generator.read(RECORD)
    said = []
    schematics.compare(schematic, netlist, tmp_path, say=said.append, cell="bias_generator")
    assert len(said) == 3
    assert "in bias_generator: " in said[1] and "Circuits match uniquely" in said[1]
    units = sum(parts[name].units for name in generator.TOPOLOGY)
    capacitors = sum(parts[name].units for name in generator.TOPOLOGY if parts[name].capacitor)
    assert capacitors == 2 + parts["CP"].units
    assert said[2].endswith(f"equal on all {units} instances, w l alone on the {capacitors} MIM capacitors among them")


def test_generator_schematic_has_every_unit_on_its_nets(generator_views, tmp_path):
    # read from xschem's own netlist, apart from netgen
    schematic, _ = generator_views
    parts = generator.read(RECORD)
    text = schematics.netlist_schematic(schematic, tmp_path).read_text().replace("\n+", " ")
    assert re.search(r"^\.subckt bias_generator ibias vpos vm vrep vnw vdd vss$", text, re.M)
    found = {}
    for name, unit, rest in re.findall(r"^X(\w+)_(\d+) (.*)$", text, re.M):
        words = rest.split()
        model = next(word for word in words if word.startswith("sky130_fd_pr__"))
        nets = tuple(words[:words.index(model)])
        values = dict(re.findall(r"\b(W|L)=(\S+)", rest))
        found.setdefault(name, []).append((int(unit), nets, model, float(values["W"]), float(values["L"])))
    assert sorted(found) == sorted(generator.TOPOLOGY)
    for name, units in found.items():
        part = parts[name]
        assert sorted(unit for unit, *_ in units) == list(range(part.units)), name
        assert {tuple(rest) for _, *rest in units} == {(parts.nets(name), part.kit_model, part.w, part.l)}, name


def test_generator_pins_and_symbol(generator_views):
    schematic, _ = generator_views
    pins = re.findall(r"^C \{(\w+)\.sym\} .*\{name=p\d+ lab=(\w+)\}$", schematic.read_text(), re.M)
    assert [(port, kind) for kind, port in pins] == [(port, schematics.PIN_SYMBOLS[direction][:-4])
                                                     for port, direction in GENERATOR_PINS]
    symbol = schematic.with_suffix(".sym").read_text()
    assert re.findall(r"\{name=(\w+) dir=(\w+)\}", symbol) == GENERATOR_PINS


def test_generator_symbol_places_the_schematic(generator_views, tmp_path):
    schematic, _ = generator_views
    text = place_symbol(schematic.with_suffix(".sym"), tmp_path)
    ports = " ".join(port for port, _ in GENERATOR_PINS)
    assert re.search(rf"^x1 {ports} bias_generator$", text, re.M)
    assert re.search(rf"^\.subckt bias_generator {ports}$", text, re.M)


def test_generator_views_say_they_are_generated(generator_views):
    schematic, netlist = generator_views
    for path in (schematic, schematic.with_suffix(".sym")):
        notes = [line for line in path.read_text().splitlines() if "written by" in line]
        assert len(notes) == 1, path
        assert notes[0].startswith(f"T {{bias_generator: written by `altogm schematic` from {RECORD}, do not edit}}")
    assert netlist.read_text().startswith(f"* bias_generator: written by `altogm netlist` from {RECORD}, do not edit\n")


def test_xschem_saves_the_generator_views_unchanged(generator_views, tmp_path):
    schematic, _ = generator_views
    for source in (schematic, schematic.with_suffix(".sym")):
        saved = tmp_path / f"saved{source.suffix}"
        run_xschem(source, tmp_path, f"xschem saveas {saved}")
        assert saved.read_text() == source.read_text()


def test_generator_wire_labels_are_the_nets_xschem_finds(generator_views, tmp_path):
    schematic, _ = generator_views
    saved = tmp_path / "saved.sch"
    run_xschem(schematic, tmp_path, f"xschem netlist; xschem saveas {saved}")
    assert (tmp_path / "run" / "bias_generator.spice").is_file()
    assert saved.read_text().splitlines() == schematic.read_text().splitlines()


def test_command_checks_both_cells(tmp_path, capsys):
    # the netlists rendered from the record, and then the same netlists given
    out = tmp_path / "xschem"
    assert cli.main(["schematic", "--record", str(RECORD), "--out", str(out)]) == 0
    assert cli.main(["netlist", "--record", str(RECORD), "--out", str(tmp_path / "netlist")]) == 0
    capsys.readouterr()
    given = [argument for cell in ("transconductor", "bias_generator")
             for argument in ("--netlist", str(tmp_path / "netlist" / f"{cell}.spice"))]
    for extra in ([], given):
        arguments = ["schematic", "--check", "--record", str(RECORD), "--out", str(out), "--work", str(tmp_path / "work")]
        assert cli.main(arguments + extra) == 0
        lines = capsys.readouterr().out.splitlines()
        assert len(lines) == 6
        assert lines[0].startswith(f"altogm: xschem netlisted {out / 'transconductor.sch'}")
        assert lines[3].startswith(f"altogm: xschem netlisted {out / 'bias_generator.sch'}")
        assert " in bias_generator: " in lines[4] and lines[4].endswith("Circuits match uniquely")


def test_command_refuses_a_netlist_of_no_cell(generator_views, tmp_path, capsys):
    schematic, netlist = generator_views
    other = tmp_path / "other.spice"
    other.write_text(netlist.read_text())
    arguments = ["schematic", "--check", "--out", str(schematic.parent), "--netlist", str(other),
                 "--cell", "bias_generator"]
    assert cli.main(arguments) == 2
    assert "--netlist " + str(other) + " is named after no cell that is checked (bias_generator)" in capsys.readouterr().err


def test_generator_command_without_schematic_fails(generator_views, tmp_path, capsys):
    # the transconductor's views are there, the generator's are not
    assert cli.main(["schematic", "--record", str(RECORD), "--out", str(tmp_path), "--cell", "transconductor"]) == 0
    arguments = ["schematic", "--check", "--record", str(RECORD), "--out", str(tmp_path), "--work", str(tmp_path / "work")]
    assert cli.main(arguments) == 2
    captured = capsys.readouterr()
    assert "Circuits match uniquely" in captured.out
    assert f"no schematic at {(tmp_path / 'bias_generator.sch').resolve()}" in captured.err


def test_generator_without_its_tables_writes_no_views(tmp_path, capsys):
    out = tmp_path / "xschem"
    assert cli.main(["schematic", "--record", str(RECORD), "--out", str(out)]) == 0
    before = {path.name: path.read_text() for path in out.iterdir()}
    assert cli.main(["schematic", "--record", str(FIRST_CUT), "--out", str(out)]) == 2
    assert "no [bias_generator] tables" in capsys.readouterr().err
    assert {path.name: path.read_text() for path in out.iterdir()} == before


# planted in the generator: a MIM unit's w, one net, one unit gone

def test_generator_mim_unit_wider_fails(generator_views, tmp_path):
    schematic, netlist = generator_views
    copy = planted_generator(schematic, tmp_path / "wide", "name=CP_2 W=40.0 L=40.0", "name=CP_2 W=41.0 L=40.0")
    message = check_generator_fails(copy, netlist, tmp_path / "check")
    assert message.startswith("netgen: Circuits match uniquely. Property errors were found.")
    assert "W circuit1: 41 circuit2: 40" in message


def test_generator_mim_unit_just_wider_fails(generator_views, tmp_path):
    # inside netgen's 1% tolerance, so the parameter step must catch it
    schematic, netlist = generator_views
    copy = planted_generator(schematic, tmp_path / "wide", "name=CP_2 W=40.0 L=40.0", "name=CP_2 W=40.2 L=40.0")
    assert check_generator_fails(copy, netlist, tmp_path / "check") == (
        "the schematic's netlist differs from the netlist: xcp_2 has w=40.2, the netlist w=40.0")


def test_generator_mim_unit_longer_fails(generator_views, tmp_path):
    schematic, netlist = generator_views
    copy = planted_generator(schematic, tmp_path / "long", "name=C7_0 W=50.0 L=50.0", "name=C7_0 W=50.0 L=50.1")
    assert check_generator_fails(copy, netlist, tmp_path / "check") == (
        "the schematic's netlist differs from the netlist: xc7_0 has l=50.1, the netlist l=50.0")


def test_generator_swapped_net_fails(generator_views, tmp_path):
    # MP23_3's gate from g8 to vcp
    schematic, netlist = generator_views
    text = schematic.read_text()
    x, y = map(int, re.search(r"^C \{sky130_fd_pr/pfet_01v8_lvt\.sym\} (\S+) (\S+) 0 0 \{name=MP23_3 ", text, re.M).groups())
    gate = re.search(rf"^C \{{lab_pin\.sym\}} {x - 20} {y} 0 0 \{{name=(l\d+) sig_type=std_logic lab=g8\}}$", text, re.M)
    copy = planted_generator(schematic, tmp_path / "net", gate.group(0), gate.group(0).replace("lab=g8", "lab=vcp"))
    message = check_generator_fails(copy, netlist, tmp_path / "check")
    assert message.startswith("netgen: ") and "match uniquely" not in message


def test_generator_missing_unit_fails(generator_views, tmp_path):
    schematic, netlist = generator_views
    line = re.search(r"^C \{sky130_fd_pr/nfet_01v8_lvt\.sym\} .*\{name=MN30_1 .*$", schematic.read_text(), re.M).group(0)
    copy = planted_generator(schematic, tmp_path / "missing", line + "\n", "")
    message = check_generator_fails(copy, netlist, tmp_path / "check")
    # netgen merges the remaining unit in parallel, so it sees half of MN30's W
    from altogm import generator
    w = generator.read(RECORD)["MN30"].w
    assert message.startswith("netgen: Circuits match uniquely. Property errors were found.")
    assert f"W circuit1: {w:g} circuit2: {2 * w:g}" in message


def test_generator_missing_capacitor_fails(generator_views, tmp_path):
    schematic, netlist = generator_views
    line = re.search(r"^C \{sky130_fd_pr/cap_mim_m3_1\.sym\} .*\{name=C10_0 .*$", schematic.read_text(), re.M).group(0)
    copy = planted_generator(schematic, tmp_path / "missing", line + "\n", "")
    message = check_generator_fails(copy, netlist, tmp_path / "check")
    assert message.startswith("netgen: ") and "match uniquely" not in message
    schematic_devices, netlist_devices = map(int, re.search(r"devices (\d+) and (\d+)", message).groups())
    assert schematic_devices == netlist_devices - 1


# MIM PARAMETER COMPARISON

MIM_LINE = "XC7_0 g7 wb sky130_fd_pr__cap_mim_m3_1"


def write_mim_pair(folder, schematic_words="W=50.0 L=50.0 MF=1 m=1", netlist_words="w=50.0 l=50.0"):
    paths = []
    for side, words in (("schematic", schematic_words), ("netlist", netlist_words)):
        paths.append(folder / f"{side}.spice")
        paths[-1].write_text(f".subckt bias_generator vpos vss\n{MIM_LINE} {words}\n.ends bias_generator\n")
    return paths


def mim_comparison_fails(paths):
    with pytest.raises(schematics.SchematicError) as caught:
        schematics.compare_parameters(*paths, cell="bias_generator")
    return str(caught.value).split(": ", 1)[1].split("; ")


def test_equal_mim_parameters_pass(tmp_path):
    assert schematics.compare_parameters(*write_mim_pair(tmp_path), cell="bias_generator") == 1


@pytest.mark.parametrize("schematic_words, netlist_words, faults", [
    ("W=50.0 L=50.0 MF=1 m=1", "w=50.0 l=50.000001", ["xc7_0 has l=50.0, the netlist l=50.000001"]),
    ("W=50.000001 L=50.0 MF=1 m=1", "w=50.0 l=50.0", ["xc7_0 has w=50.000001, the netlist w=50.0"]),
    ("L=50.0 MF=1 m=1", "w=50.0 l=50.0", ["xc7_0 has w=None, the netlist w=50.0"]),
    ("W=50.0 L=50.0 MF=1 m=1", "w=50.0", ["xc7_0 has l=50.0, the netlist l=None",
                                           "xc7_0 has l=50.0, which the netlist does not set"]),
    ("W=50.0 L=50.0 MF=2 m=2", "w=50.0 l=50.0", ["xc7_0 has mf=2, the netlist leaves it at 1",
                                                  "xc7_0 has m=2, the netlist leaves it at 1"]),
    ("W=50.0 L=50.0 MF=1 m=1 nf=1", "w=50.0 l=50.0", ["xc7_0 has nf=1, which the netlist does not set"]),
    ("W=50x L=50.0 MF=1 m=1", "w=50x l=50.0", ["xc7_0 has w=50x, the netlist w=50x"]),
])
def test_mim_parameter_differs(tmp_path, schematic_words, netlist_words, faults):
    assert mim_comparison_fails(write_mim_pair(tmp_path, schematic_words, netlist_words)) == faults


def test_other_mim_model_fails(tmp_path):
    schematic, netlist = write_mim_pair(tmp_path)
    netlist.write_text(netlist.read_text().replace("cap_mim_m3_1", "cap_mim_m3_2"))
    assert mim_comparison_fails((schematic, netlist)) == [
        "xc7_0 is sky130_fd_pr__cap_mim_m3_1, the netlist's sky130_fd_pr__cap_mim_m3_2"]
