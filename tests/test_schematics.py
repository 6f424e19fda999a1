import os
import re
import shutil
import subprocess

import pytest

from altogm import cli, kit, netlists, schematics
from altogm import record as records
from conftest import CASES, FIRST_CUT, RECORD

UNEQUAL = CASES / "unequal.toml"
P_WELL_VNW = CASES / "p_well_vnw.toml"


def write_views(record_path, folder):
    assert cli.main(["schematic", "--record", str(record_path), "--out", str(folder)]) == 0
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
                 "--work", str(tmp_path)]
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
    rcfile = kit.pdk_root() / kit.KIT / "libs.tech" / "xschem" / "xschemrc"
    schematic = written[0] if well == "vpos" else write_views(P_WELL_VNW, tmp_path / "views")[0]
    for source in (schematic, schematic.with_suffix(".sym")):
        saved = tmp_path / f"saved{source.suffix}"
        subprocess.run(["xschem", "-q", "-x", "--pipe", "--rcfile", str(rcfile),
                        "--tcl", "set bespice_listen_port {}", "--command", f"xschem saveas {saved}", str(source)],
                       cwd=tmp_path, env={**os.environ, "HOME": str(tmp_path)}, stdin=subprocess.DEVNULL,
                       capture_output=True, timeout=120, check=True)
        assert saved.read_text() == source.read_text()


@pytest.mark.parametrize("record_path", [FIRST_CUT, P_WELL_VNW], ids=["vpos", "vnw"])
def test_symbol_places_the_schematic(record_path, tmp_path):
    # the symbol's pins, each labelled with its own name, must give the subcircuit's port order
    schematic, _ = write_views(record_path, tmp_path / "views")
    symbol = schematic.with_suffix(".sym")
    pins = re.findall(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+) dir=(\w+)\}", symbol.read_text(), re.M)
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{symbol}}} 0 0 0 0 {{name=x1}}"]
    for number, (x1, y1, x2, y2, name, direction) in enumerate(pins, 1):
        x, y = (float(x1) + float(x2)) / 2, (float(y1) + float(y2)) / 2
        lines.append(f"C {{{schematics.PIN_SYMBOLS[direction]}}} {x:g} {y:g} 0 0 {{name=p{number} lab={name}}}")
    wrapper = tmp_path / "wrapper.sch"
    wrapper.write_text("\n".join(lines) + "\n")
    text = schematics.netlist_schematic(wrapper, tmp_path / "run").read_text()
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
    assert sorted(before) == ["transconductor.sch", "transconductor.sym"]
    assert cli.main(["schematic", "--record", str(CASES / "short_l.toml"), "--out", str(out)]) == 2
    assert "transconductor.MP2.l" in capsys.readouterr().err
    assert {path.name: path.read_text() for path in out.iterdir()} == before
