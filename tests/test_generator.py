import math

import numpy as np
import pytest

from altogm import devices, generator, kit, netlists, sizing
from conftest import CASES, RECORD


@pytest.fixture(scope="module")
def drawn():
    return generator.read(RECORD)


@pytest.fixture(scope="module")
def result():
    return sizing.result_of(RECORD)


# RECORD

def test_committed_record_has_every_part(drawn):
    assert set(drawn.parts) == set(generator.TOPOLOGY)
    for name, part in drawn.parts.items():
        assert part.model == generator.TOPOLOGY[name][0]
        count = generator.TOPOLOGY[name][6]
        if count is not None:
            assert part.units == count, name


def test_vpos_capacitor_holds_the_phase_budget(drawn):
    # the greatest capacitor that the phase budget asks for, over the corners at Ibias 1 uA
    import tomllib
    data = tomllib.loads(RECORD.read_text())
    needed = max(table["vpos_capacitor"] for table in data["budget"].values())
    assert drawn["CP"].farads >= needed
    assert drawn["CP"].farads - generator.MIM_DENSITY * drawn["CP"].w * drawn["CP"].l < needed


@pytest.mark.parametrize("old, new, field", [
    ("[bias_generator.MP7]", "[bias_generator.MP7x]", "bias_generator.MP7"),
    ("[bias_generator.CP]\nmodel = \"cap_mim_m3_1\"\nw = 40", "[bias_generator.CP]\nmodel = \"cap_mim_m3_1\"\nw = \"40\"",
     "bias_generator.CP.w"),
    ("[bias_generator.MN8]\nmodel = \"nfet_01v8_lvt\"", "[bias_generator.MN8]\nmodel = \"pfet_01v8_lvt\"",
     "bias_generator.MN8.model"),
    ("name = \"body\"", "name = \"cascode\"", "structure.name"),
    ("[bias_generator.MN3]\nmodel = \"nfet_01v8_lvt\"\nw = 32", "[bias_generator.MN3]\nmodel = \"nfet_01v8_lvt\"\nw = 16",
     "bias_generator.MN3"),
])
def test_bad_record_names_the_field(tmp_path, old, new, field):
    text = RECORD.read_text()
    assert old in text
    path = tmp_path / "gm_cell.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(generator.GeneratorError, match=field.replace(".", r"\.")):
        generator.read(path)


def test_record_without_the_generator_stops(tmp_path):
    path = tmp_path / "gm_cell.toml"
    path.write_text((CASES / "first_cut.toml").read_text())
    with pytest.raises(generator.GeneratorError, match="bias_generator|structure"):
        generator.read(path)


def test_garbled_and_missing_records_stop(tmp_path):
    path = tmp_path / "gm_cell.toml"
    path.write_text("kit = \n")
    with pytest.raises(generator.GeneratorError, match="garbled"):
        generator.read(path)
    with pytest.raises(generator.GeneratorError, match="can't read"):
        generator.read(tmp_path / "none.toml")


# CAPACITOR

def test_capacitor_against_a_hand_calculation():
    # P share 0.1, gs 30 uS, f_u 1.8 MHz: C = gs / (2 pi f_u tan(1 deg / 0.1)) = 30e-6 / (1.131e7 * 0.17633)
    assert generator.needed_capacitor(0.1, 30e-6, 1.8e6) == pytest.approx(15.043e-12, rel=1e-3, abs=0)
    # the share times atan(gs |Z|) of that capacitor is the budget's degree
    impedance = 1 / (2 * math.pi * 1.8e6 * 15.043e-12)
    assert generator.vpos_lead(0.1, 30e-6, impedance, -89.0) == pytest.approx(1.0, rel=1e-3)
    assert generator.vpos_lead(0.1, 30e-6, impedance, +89.0) == pytest.approx(-1.0, rel=1e-3)


def test_capacitor_units():
    unit = generator.MIM_DENSITY * 40 * 40
    assert generator.mim_units(4 * unit) == 4
    assert generator.mim_units(4 * unit * 1.001) == 5
    assert generator.mim_units(0.5 * unit) == 1


@pytest.mark.parametrize("farads", [0.0, -1e-12, math.nan, math.inf])
def test_capacitor_that_cannot_be_drawn_stops(farads):
    with pytest.raises(generator.GeneratorError, match="bias_generator.CP"):
        generator.mim_units(farads)


@pytest.mark.parametrize("share, gs, ugf", [(0.0, 30e-6, 1e6), (0.1, 0.0, 1e6), (0.1, 30e-6, -1.0), (1.5, 1e-6, 1e6)])
def test_capacitor_that_cannot_be_sized_stops(share, gs, ugf):
    with pytest.raises(generator.GeneratorError, match="bias_generator.CP"):
        generator.needed_capacitor(share, gs, ugf)


# BUDGET

def _lines(scale=1.0):
    return {name: budget * scale for name, budget in generator.BUDGETS.items()}


def test_budget_lines_at_their_budgets_meet():
    lines = _lines()
    lines["MP7 into the core"] = 1.0     # the total then stays under 2.2 uA
    assert generator.budget_misses(lines) == []


@pytest.mark.parametrize("name", list(generator.BUDGETS))
def test_each_budget_line_just_past_its_budget_misses(name):
    lines = _lines()
    lines["MP7 into the core"] = 1.0
    lines[name] = generator.BUDGETS[name] * 1.001 + (0.0 if name != "MP7 into the core" else 0.1)
    misses = generator.budget_misses(lines, limit=10.0)
    assert len(misses) == 1 and misses[0].startswith(name)


def test_total_just_past_the_supply_limit_misses():
    lines = _lines()
    total = sum(lines.values())
    assert generator.budget_misses(lines, limit=total * 1.0001) == []
    assert any("total" in miss for miss in generator.budget_misses(lines, limit=total * 0.9999))


def test_missing_garbled_and_unknown_lines_miss():
    lines = _lines(0.5)
    del lines["MP9 into the reference"]
    lines["replica loop amplifier"] = math.nan
    lines["a branch nobody drew"] = 0.01
    misses = generator.budget_misses(lines)
    assert any(miss.startswith("MP9 into the reference: no figure") for miss in misses)
    assert any(miss.startswith("replica loop amplifier:") and "not a current" in miss for miss in misses)
    assert any(miss.startswith("a branch nobody drew: not a budget line") for miss in misses)


def test_supply_lines_from_the_unit_ratios(drawn):
    lines = generator.supply_lines(drawn)
    # a hand count: MP8 1/8, MP9 and MP10 1/4 each, the core 4 x 1/4, the well driver 1/32
    assert lines["MP8 through MN9"] == pytest.approx(0.125)
    assert lines["MP9 into the reference"] == pytest.approx(0.25)
    assert lines["MP7 into the core"] == pytest.approx(1.0)
    assert lines["n-well driver (not built, at its budget)"] == pytest.approx(1 / 32)
    # one 0.42/20 um source against MP8's 1/8 um at Ibias/8, and one 2.5/20 um sink against MN7's 4/4 um at Ibias/8
    assert generator.source_share() == pytest.approx(0.42 / 20 / (1 / 8) / 8)
    assert generator.sink_share() == pytest.approx(1 / 64)


# RANKING

def test_least_margin_in_both_orders():
    low, high = {"vpos_margin_deg": 61.0, "tag": "low"}, {"vpos_margin_deg": 75.0, "tag": "high"}
    assert generator.least([low, high], "vpos_margin_deg")["tag"] == "low"
    assert generator.least([high, low], "vpos_margin_deg")["tag"] == "low"


def test_a_loop_without_crossover_ranks_least():
    none, some = {"m": math.nan, "tag": "none"}, {"m": 30.0, "tag": "some"}
    assert generator.least([some, none], "m")["tag"] == "none"
    assert generator.least([none, some], "m")["tag"] == "none"
    with pytest.raises(generator.GeneratorError):
        generator.least([], "m")


def test_margin_of_a_two_pole_loop_against_a_hand_calculation():
    # T = 1000 / ((1 + s/p1)(1 + s/p2)), p1 = 10 Hz, p2 = 100 kHz: |T| = 1 near 10 kHz * sqrt of the correction
    s = 2j * math.pi * generator.FREQUENCIES
    transfer = 1000 / ((1 + s / (2 * math.pi * 10)) * (1 + s / (2 * math.pi * 1e5)))
    crossover, margin = generator._margin(transfer, 1000.0)
    # hand calculation: f^2 (1 + (f/1e5)^2) = 1e8 gives f = 9.951 kHz, and 90 - atan(9.951e3/1e5) - ... = 84.3 deg
    expected = math.sqrt((-1 + math.sqrt(1 + 4 * 1e8 / 1e10)) / 2 * 1e10)
    assert crossover == pytest.approx(expected, rel=0.01)
    phase = -math.degrees(math.atan(expected / 10) + math.atan(expected / 1e5))
    assert margin == pytest.approx(180 + phase, abs=0.2)
    # the same loop with a sign turned at DC is read the same
    assert generator._margin(-transfer, -1000.0)[1] == pytest.approx(margin)
    # a loop that stays under 1 has no crossover
    assert math.isnan(generator._margin(transfer / 1e4, 0.1)[0])


# THE LOOPS AGAINST THE SCHEMATIC

def _bench_circuit(tag, subcircuit, extra, vdd, ibias, forward):
    """The generator with one held core, its nets tagged, as benches/bias_generator/circuit.spice draws it."""
    net = lambda name: f"{name}_{tag}"
    ports = " ".join(net(port) for port in ("ibias", "vpos", "vm", "vrep", "vnw", "vdd")) + " 0"
    return [
        f"vdd_{tag} {net('vdd')} 0 {vdd}", f"vib_{tag} {net('vib')} 0 {vdd}",
        f"iib_{tag} {net('vib')} {net('ibias')} dc {ibias}",
        f"x1_{tag} {ports} {extra} {subcircuit}",
        f"evnw_{tag} {net('vnwx')} 0 {net('vrep')} 0 1", f"vfw_{tag} {net('vnwx')} {net('vnw')} {forward}",
        f"evbn_{tag} {net('vbn')} 0 {net('vm')} 0 1", f"ein_{tag} {net('cin')} 0 {net('vm')} 0 1",
        f"xcore_{tag} {net('cin')} {net('cin')} {net('vbn')} {net('vbn')} {net('vpos')} {net('vnw')} 0 transconductor",
    ]


def test_loop_model_against_the_schematic_at_one_point(all_tables, record, drawn, result, tmp_path):
    # tt, 27 C, 1.8 V, 1 uA: the open-loop vpos pole from |Z| with MP7's gate held, and each loop's crossover from
    # a loop-break (Tian) run, against the tool's figures
    corner, temperature, vdd, ibias = "tt", 27, 1.8, 1e-6
    forward = result.structure.forward(temperature)
    lines = [f"* the generator's loops at {corner}, {temperature} C, {vdd} V, {ibias * 1e6:g} uA",
             f".lib {kit.model_library()} {corner}", f".temp {temperature}", ".include transconductor.spice",
             ".include probe_mp7.spice", ".include probe_mp10.spice", devices.ITERATION_LIMITS]
    for tag, probe in (("v", "mp7"), ("r", "mp10")):
        lines += _bench_circuit(tag, f"bias_generator_{probe}", f"d_{tag} p_{tag}", vdd, ibias, forward)
        lines += [f"vinj_{tag} p_{tag} d_{tag} dc 0 ac 1", f"iinj_{tag} 0 d_{tag} dc 0 ac 0"]
    # MP7's gate held at its operating point for AC by a large inductor and capacitor
    lines += _bench_circuit("o", "bias_generator_mp7", "d_o p_o", vdd, ibias, forward)
    lines += ["lhold d_o p_o 1e12", "chold p_o vdd_o 1", "iz 0 vpos_o dc 0 ac 1"]
    lines += [".control", "set num_threads=1", "op", "ac dec 40 10 100meg",
              "let tv_v = -v(d_v)/v(p_v)", "let tv_r = -v(d_r)/v(p_r)", "let zm = mag(v(vpos_o))",
              "meas ac z0 find zm at=10", "let zc = z0/sqrt(2)", "meas ac pole when zm=zc",
              "alter vinj_v ac = 0", "alter vinj_r ac = 0", "alter iinj_v ac = 1", "alter iinj_r ac = 1",
              "ac dec 40 10 100meg"]
    for tag in ("v", "r"):
        lines += [f"let ib_{tag} = -i(vinj_{tag})", f"let ti_{tag} = (1 - ib_{tag})/ib_{tag}",
                  f"let t_{tag} = (ac1.tv_{tag}*ti_{tag} - 1)/(ac1.tv_{tag} + ti_{tag} + 2)",
                  f"let m_{tag} = db(t_{tag})", f"meas ac fc_{tag} when m_{tag}=0 fall=1"]
    lines += ["echo altogm loops $&ac1.pole $&fc_v $&fc_r", "echo altogm loops finished", ".endc", ".end"]
    files = {"transconductor.spice": netlists.render_transconductor(record),
             "probe_mp7.spice": netlists.render_bias_generator(drawn, str(RECORD), "MP7"),
             "probe_mp10.spice": netlists.render_bias_generator(drawn, str(RECORD), "MP10")}
    devices.run_ngspice("\n".join(lines) + "\n", tmp_path, [], "altogm loops finished", files=files)
    found = next(line for line in (tmp_path / "run.log").read_text().splitlines() if line.startswith("altogm loops "))
    pole, vpos_crossover, replica_crossover = (float(value) for value in found.split()[2:5])

    point = generator.loop_point(all_tables, result, drawn, corner, temperature, vdd, ibias)
    print(f"open-loop vpos pole {pole:.4g} Hz (tool {point['vpos_pole_hz']:.4g}), vpos loop crossover "
          f"{vpos_crossover:.4g} Hz (tool {point['vpos_crossover_hz']:.4g}), replica loop crossover "
          f"{replica_crossover:.4g} Hz (tool {point['replica_crossover_hz']:.4g})")
    assert point["vpos_pole_hz"] == pytest.approx(pole, rel=0.20)
    assert point["vpos_crossover_hz"] == pytest.approx(vpos_crossover, rel=0.30)
    assert point["replica_crossover_hz"] == pytest.approx(replica_crossover, rel=0.30)


def test_loop_model_meets_the_margin_at_the_bench_conditions(all_tables, drawn, result):
    loops = generator.loop_figures(all_tables, result, drawn, corners=(("ss", -40),), supplies=(1.8,),
                                   currents=(3e-6,))
    for name in ("vpos", "replica"):
        assert generator.least(loops, f"{name}_margin_deg")[f"{name}_margin_deg"] >= generator.MARGIN_DEG


def test_z_vpos_is_capacitive_at_the_unity_gain_frequency(all_tables, drawn, result):
    point = generator.loop_point(all_tables, result, drawn, "tt", 27, 1.2, 1e-6)
    impedance, phase = generator.z_vpos(point, 1.8e6)
    # above the loop's crossover the capacitor alone sets it: 1 / (2 pi f C)
    assert impedance == pytest.approx(1 / (2 * math.pi * 1.8e6 * point["c_vpos"]), rel=0.1)
    assert phase < -80


# BAD INPUT TO THE SIZING

def test_a_capacitor_the_budget_cannot_size_stops_size_and_keeps_the_record(all_tables, avt, monkeypatch, tmp_path,
                                                                           capsys):
    from altogm import cli
    result = sizing.result_of(RECORD)
    result.window = {"room": 0.0147}
    real = sizing.evaluate

    def evaluate(*arguments, **options):
        figures, rows = real(*arguments, **options)
        figures[4]["vpos_capacitor"] = math.nan
        return figures, rows

    monkeypatch.setattr(cli, "_sized", lambda arguments: (all_tables, result, 0.1e-6, 3e-6, avt))
    monkeypatch.setattr(sizing, "evaluate", evaluate)
    earlier = tmp_path / "gm_cell.toml"
    earlier.write_text("# the earlier record\n")
    status = cli.main(["size", "--structure", "body", "--out", str(earlier), "--work", str(tmp_path / "work")])
    assert status == 2
    assert "bias_generator.CP" in capsys.readouterr().err
    assert earlier.read_text() == "# the earlier record\n"


def test_size_refuses_another_structure(all_tables, figures_of_record):
    result = sizing.result_of(CASES / "cascode_record.toml")
    with pytest.raises(generator.GeneratorError, match="body"):
        generator.size(all_tables, result, figures_of_record)


@pytest.fixture(scope="module")
def figures_of_record(all_tables, avt):
    result = sizing.result_of(RECORD)
    return sizing.evaluate(all_tables, result, 0.1e-6, 3e-6, avt)[0]


def test_pass_device_that_cannot_carry_its_current_stops(all_tables):
    with pytest.raises(generator.GeneratorError, match="no pass device"):
        generator.pass_width(all_tables["pfet_01v8_lvt", "ss", -40], 8.0, 3.3e-6, 0.001)


def test_amplifier_lines_by_hand_count(drawn):
    # four sources (MP15, MP16 and two of MP22) for the replica loop, eight sources (two each of MP5 and MP6, four of
    # MP23) and four sinks (MN22, MN24) for the follower, one sink for vcp
    lines = generator.supply_lines(drawn)
    source, sink = generator.source_share(), generator.sink_share()
    assert lines["replica loop amplifier"] == pytest.approx(4 * source)
    assert lines["follower tail and driver"] == pytest.approx(8 * source + 4 * sink)
    assert lines["vcp bias (the plan's MP9 cascode and MN10 gate bias line)"] == pytest.approx(sink)


def test_vpos_crossover_against_the_miller_hand_formula(all_tables, drawn, result):
    # well under the vpos pole the loop is gm1 / (s C7) times gm7 / g_vpos times the shifter's gain
    point = generator.loop_point(all_tables, result, drawn, "tt", 27, 1.8, 1e-6)
    assert point["vpos_crossover_hz"] < point["vpos_pole_hz"] / 10
    hand = (generator.SHIFTER_GAIN * point["gm1_follower"] * point["gm7"]
            / (2 * math.pi * drawn["C7"].farads * point["g_vpos"]))
    assert point["vpos_crossover_hz"] == pytest.approx(hand, rel=0.1)


def test_recorded_lines_name_the_tool_figures_and_a_missing_one_stops(tmp_path):
    lines = list(generator.recorded_lines(RECORD))
    assert lines[0].startswith("tool: vpos loop least margin") and lines[1].startswith("tool: replica loop")
    text = RECORD.read_text()
    path = tmp_path / "gm_cell.toml"
    path.write_text(text.replace("[bias_generator.replica_loop]", "[bias_generator.replica_loops]"))
    with pytest.raises(generator.GeneratorError, match="bias_generator.replica_loop.margin_least_deg"):
        list(generator.recorded_lines(path))
