import math

import pytest

from altogm import cli, generator_bench as bench, generator_benches as benches, record as records
from conftest import FIRST_CUT, RECORD

SUPPLY = benches.FIGURES["supply"]
STEP = benches.FIGURES["vpos_step"]
POWER_UP = benches.FIGURES["power_up"]


def figures(names, **changes):
    values = {name: 0.0 for name in names}
    values.update({name: 1.0 for name in names if name.startswith("settled")})
    values.update(changes)
    return values


def log(values):
    return "".join(f"{name} = {value:.6g}\n" for name, value in values.items()) + f"{bench.MARKER}\n"


def row(name, corner="tt", vdd=1.2, temperature=27, settle=0, ibias=1.0, **changes):
    keys = {"corner": corner, "vdd_v": vdd, "temp_c": temperature}
    if name == "vpos_step":
        keys["settle"] = settle
    if name == "power_up":
        keys["ibias_ua"] = ibias
    return dict(keys, **figures(benches.FIGURES[name], **changes), seconds=1.0)


# FIGURE READER

def test_parse_reads_every_figure():
    text = "Circuit: * supply\n" + log(figures(SUPPLY, idd_ua=1.98, mp8_ua=0.125))
    found = bench.parse_figures(text, SUPPLY)
    assert found["idd_ua"] == 1.98 and found["mp8_ua"] == 0.125 and len(found) == len(SUPPLY)


def test_parse_refuses_a_missing_figure():
    values = figures(SUPPLY)
    del values["mp10_ua"]
    with pytest.raises(bench.BenchError, match="no mp10_ua"):
        bench.parse_figures(log(values), SUPPLY)


def test_parse_refuses_a_doubled_figure():
    with pytest.raises(bench.BenchError, match="idd_ua printed twice"):
        bench.parse_figures(log(figures(SUPPLY)) + "idd_ua = 2.0\n", SUPPLY)


def test_parse_refuses_an_unparsed_figure():
    text = log(figures(SUPPLY)).replace("idd_ua = 0", "idd_ua = 1.9u")
    with pytest.raises(bench.BenchError, match="unparsed figure"):
        bench.parse_figures(text, SUPPLY)


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_parse_refuses_a_figure_that_is_not_finite(value):
    text = log(figures(STEP)).replace("overshoot_2_pct = 0", f"overshoot_2_pct = {value}")
    with pytest.raises(bench.BenchError, match="overshoot_2_pct is not finite"):
        bench.parse_figures(text, STEP)


# WORST CONDITION

@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_greatest_in_either_order(order):
    items = [(2.05, "ff"), (1.95, "ss")][::order]
    assert benches.worst(items) == (2.05, "ff")


def test_worst_refuses_nothing():
    with pytest.raises(bench.BenchError, match="no figures"):
        benches.worst([])


@pytest.mark.parametrize("order", [1, -1])
def test_overshoot_worst_names_its_condition_and_step(order):
    rows = [row("vpos_step", "ss", 1.8, -40, settle=1, overshoot_3_pct=12.5),
            row("vpos_step", "ff", 1.2, 125, overshoot_1_pct=4.0)][::order]
    value, (found, step) = benches.worst(benches.overshoots(rows))
    assert (value, found["corner"], found["settle"], step) == (12.5, "ss", 1, 3)
    line = benches.summary("vpos_step", rows)[1]
    assert "at most 12.5% after 3 to 2.7 uA at ss, 1.8 V, -40 C, settle high" in line


@pytest.mark.parametrize("order", [1, -1])
def test_supply_worst_names_its_condition(order):
    rows = [row("supply", "ff", 1.8, -40, idd_ua=2.04), row("supply", "ss", 1.2, 125, idd_ua=1.95)][::order]
    line = benches.summary("supply", rows)[1]
    assert "1.95 to 2.04 uA, worst at ff, 1.8 V, -40 C" in line and "least at ss, 1.2 V, 125 C" in line


@pytest.mark.parametrize("order", [1, -1])
def test_power_up_worst_takes_the_greater_distance_of_either_sign(order):
    rows = [row("power_up", "ss", 1.2, -40, ibias=0.1, vpos_off_2_mv=-0.4),
            row("power_up", "ff", 1.8, 125, ibias=3.0, vm_vmref_1_mv=0.3)][::order]
    value, (found, case, what) = benches.worst(benches.arrivals(rows))
    assert (value, found["corner"], case, what) == (0.4, "ss", 2, "vpos from its operating point")
    assert benches.summary("power_up", rows)[1].startswith("power_up: pass, worst distance 0.4 mV")


# LIMITS

@pytest.mark.parametrize("idd, faults", [(2.2001, 1), (2.1999, 0), (2.2, 0)])
def test_supply_limit(idd, faults):
    assert len(benches.check("supply", [row("supply", idd_ua=idd)])) == faults


def test_supply_refuses_branch_lines_that_miss_a_unit():
    # one unit of MP22 left out of the replica loop's sum
    assert "branch lines leave" in benches.check("supply", [row("supply", rest_ua=0.02)])[0]


@pytest.mark.parametrize("overshoot, faults", [(25.01, 1), (24.99, 0)])
@pytest.mark.parametrize("step", benches.STEPS)
def test_overshoot_limit(overshoot, faults, step):
    found = benches.check("vpos_step", [row("vpos_step", settle=1, **{f"overshoot_{step}_pct": overshoot})])
    assert len(found) == faults


def test_an_unsettled_step_fails():
    found = benches.check("vpos_step", [row("vpos_step", settled_2=0)])
    assert found == ["vpos_step: vpos did not settle within 2% of its change after 1 to 1.1 uA at tt, 1.2 V, 27 C, "
                     "settle low"]


@pytest.mark.parametrize("figure", ["vpos_off_1_mv", "vm_vmref_2_mv"])
@pytest.mark.parametrize("distance, faults", [(1.001, 1), (-1.001, 1), (0.999, 0)])
def test_power_up_limit(figure, distance, faults):
    found = benches.check("power_up", [row("power_up", **{figure: distance})])
    assert len(found) == faults
    rows = [row("power_up", **{figure: distance})]
    assert benches.summary("power_up", rows)[1].startswith("power_up: fail" if faults else "power_up: pass")


# TABLES

def runs_of(name):
    return benches.plan([name])


def written(name, record, tmp_path, drop=None):
    rows = [row(name, run.corner, run.vdd, run.temperature, int(run.settle), run.ibias_ua) for run in runs_of(name)]
    if drop is not None:
        del rows[drop]
    path = tmp_path / f"{name}.tsv"
    path.write_text(benches.table_text(name, rows, record))
    return path


@pytest.mark.parametrize("name", benches.BENCH_NAMES)
def test_table_reads_back(tmp_path, record, name):
    rows = benches.read_table(written(name, record, tmp_path), record, name, runs_of(name))
    assert [tuple(row[key] for key in benches.KEYS[name]) for row in rows] == [run.key for run in runs_of(name)]
    assert len(rows) == {"supply": 27, "vpos_step": 54, "power_up": 12}[name]


def test_table_of_another_record_is_refused(tmp_path, record):
    path = written("supply", records.load(FIRST_CUT), tmp_path)
    with pytest.raises(bench.BenchError, match="was not written from"):
        benches.read_table(path, record, "supply", runs_of("supply"))


def test_table_with_a_missing_run_is_refused(tmp_path, record):
    with pytest.raises(bench.BenchError, match="holds 53 runs, not the 54"):
        benches.read_table(written("vpos_step", record, tmp_path, drop=7), record, "vpos_step", runs_of("vpos_step"))


# COMMAND

@pytest.fixture
def fake_runs(monkeypatch):
    """bench.run without ngspice: each deck's figures at their defaults, or the error that `failing` names."""
    failing = {}

    def run(deck, folder, files, conditions, names, library=None):
        name = deck.removesuffix(".sp")
        where = folder.name
        if (name, where) in failing:
            raise bench.BenchError(failing[name, where])
        return figures(names, **({"idd_ua": 2.0} if name == "supply" else {}))

    monkeypatch.setattr(bench, "run", run)
    monkeypatch.setattr(bench, "library", lambda: "models.lib")
    return failing


def test_command_passes_figures_within_their_limits(tmp_path, fake_runs, capsys):
    status = cli.main(["generator", "--record", str(RECORD), "--out", str(tmp_path), "--benches", "supply,power_up"])
    out = capsys.readouterr().out
    assert status == 0
    assert "altogm: [39/39]" in out and "0 faults" in out
    assert (tmp_path / "supply.tsv").read_text().splitlines()[1].endswith(records.load(RECORD).digest)


def test_command_fails_a_failed_run(tmp_path, fake_runs, capsys):
    fake_runs["supply", "ss_1.5v_27c"] = "ngspice stopped before its end"
    status = cli.main(["generator", "--record", str(RECORD), "--out", str(tmp_path), "--benches", "supply"])
    captured = capsys.readouterr()
    assert status == 1
    assert "supply at ss, 1.5 V, 27 C: ngspice stopped before its end" in captured.err
    assert len((tmp_path / "supply.tsv").read_text().splitlines()) == 3 + 26


def test_command_fails_a_figure_past_its_limit(tmp_path, fake_runs, monkeypatch, capsys):
    fake = bench.run
    monkeypatch.setattr(bench, "run", lambda deck, folder, *rest: dict(
        fake(deck, folder, *rest), **({"overshoot_1_pct": 30.0} if folder.name == "ff_1.2v_125c_settle_high" else {})))
    status = cli.main(["generator", "--record", str(RECORD), "--out", str(tmp_path), "--benches", "vpos_step"])
    assert status == 1
    assert "overshoot 30% after 0.1 to 0.11 uA at ff, 1.2 V, 125 C, settle high" in capsys.readouterr().err


@pytest.mark.parametrize("benches_named", ["supply,nothing", ""])
def test_command_refuses_an_unknown_bench(tmp_path, capsys, benches_named):
    status = cli.main(["generator", "--record", str(RECORD), "--out", str(tmp_path), "--benches", benches_named])
    assert status == 2 and "no bench" in capsys.readouterr().err


def test_named_loop_benches_go_through_loop_bench(tmp_path, monkeypatch):
    calls = []

    def run(record_path, out, jobs, say, benches):
        calls.append((record_path, out, jobs, benches))
        return [{"margin_deg": 64.0}], ["loop_break: margin at least 64 deg"], ["loop_break: margin 64 deg, under 65"]

    monkeypatch.setattr(benches.loop_bench, "run", run)
    every, lines, faults = benches.run(RECORD, tmp_path, ["integrator", "loop_break"], jobs=2)
    assert calls == [(RECORD, tmp_path, 2, ("integrator", "loop_break"))]
    assert lines == ["loop_break: margin at least 64 deg"] and faults == ["loop_break: margin 64 deg, under 65"]


# SUPPLY ON NGSPICE

def test_supply_branches_against_a_hand_calculation(tmp_path):
    """tt, 1.2 V, 27 C at Ibias 1 uA: MP8 takes Ibias/8 through MN9, MP9 and MP10 Ibias/4 each, MP7 the core's four
    replica currents (about Ibias), and the well budget Ibias/32, each within 10% (a factor of 2 fails)."""
    run = benches.Run("supply", "tt", 1.2, 27)
    found, seconds, faults = benches.execute(RECORD, tmp_path, [run], say=lambda line: None)
    assert faults == []
    values = found[run]
    ibias = 1.0
    assert values["mp8_ua"] == pytest.approx(ibias / 8, rel=0.1)
    assert values["mp9_ua"] == pytest.approx(ibias / 4, rel=0.1)
    assert values["mp10_ua"] == pytest.approx(ibias / 4, rel=0.1)
    assert values["mp7_ua"] == pytest.approx(ibias, rel=0.1)
    assert values["well_ua"] == pytest.approx(ibias / 32, rel=1e-3)
    lines = sum(values[name] for name in benches.BRANCHES)
    assert values["idd_ua"] == pytest.approx(lines, abs=benches.REST_LIMIT_UA)
    assert values["idd_ua"] < benches.SUPPLY_LIMIT_UA
    assert math.isclose(values["rest_ua"], values["idd_ua"] - lines, abs_tol=1e-5)


def test_vpos_step_deck_against_a_second_order_step(tmp_path):
    # the real vpos_step.sp on a made-up vpos: 1 V per uA of Ibias through a series R-L into C, damping 0.5, whose
    # step overshoots by exp(-pi 0.5 / sqrt(0.75)) = 16.30% up and down alike
    from altogm import devices
    resistance, inductance, capacitance = 2 * 0.5 * math.sqrt(1.0 / 1e-9), 1.0, 1e-9
    circuit = "\n".join([
        "* a second-order stand-in for the generator", "vdd vdd 0 1.2", "vib vib 0 1.2", "vsense ibs 0 0",
        "hx x 0 vsense 1e6", f"rs x y {resistance:.6g}", f"ls y vpos {inductance}", f"cs vpos 0 {capacitance}", ""])
    deck = (bench.BENCHES / "vpos_step.sp").read_text()
    names = [f"{kind}_{n}{unit}" for n in (1, 2, 3) for kind, unit in (("overshoot", "_pct"), ("change", "_mv"),
                                                                        ("settled", ""))]
    devices.run_ngspice(deck, tmp_path, [], bench.MARKER, files={"conditions.spice": "* none\n", "circuit.spice": circuit})
    found = bench.parse_figures((tmp_path / "run.log").read_text(), names)
    expected = 100 * math.exp(-math.pi * 0.5 / math.sqrt(0.75))
    for n, change in ((1, 10.0), (2, 100.0), (3, -300.0)):
        assert found[f"overshoot_{n}_pct"] == pytest.approx(expected, abs=0.3)
        assert found[f"change_{n}_mv"] == pytest.approx(change, rel=1e-3)
        assert found[f"settled_{n}"] == 1
