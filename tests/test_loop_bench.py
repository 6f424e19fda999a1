import math
import shutil

import pytest

from altogm import devices, generator_bench, loop_bench
from altogm.generator_bench import BenchError
from conftest import CASES, RECORD

SHARE_P = {"ss": 0.09049, "tt": 0.08718}


def loop_row(pm=65.0, phase_low=-20.0, **changes):
    row = {"bench": "loop_break", "loop": "MP7", "corner": "ss", "temperature": -40, "vdd": 1.8, "ibias_ua": 3.0,
           "settle": "low", "pm_deg": pm, "fc_hz": 4e4, "gain_db": 70.0, "phase_low_deg": phase_low, "seconds": 1.0}
    row.update(changes)
    return row


def integrator_row(phase=-90.5, **changes):
    row = {"bench": "integrator", "corner": "tt", "temperature": 125, "vdd": 1.2, "ibias_ua": 1.0, "settle": "low",
           "ugf_hz": 1.5e6, "ugf_ideal_hz": 1.5e6, "phase_real_deg": phase, "phase_ideal_deg": phase - 0.5,
           "lead_vpos_deg": 0.5, "z_vpos_ohm": 6500.0, "z_phase_deg": -84.0, "seconds": 1.0}
    row.update(changes)
    return row


def drift_row(sample, low, high, corner="ss", **changes):
    row = {"bench": "follower_drift", "corner": corner, "temperature": -40, "ibias_ua": 1.0, "settle": "low",
           "sample": sample, "seed": loop_bench.DRIFT_SEED + sample, "offset_1v2_mv": low, "offset_1v8_mv": high,
           "vrep_1v2_v": 1.05, "vrep_1v8_v": 1.06, "seconds": 1.0}
    row.update(changes)
    return row


# TIAN PROBE

def hand_two_pole(gain, f1, f2):
    """Crossover, margin and |T| at 10 Hz of gain / ((1 + jf/f1)(1 + jf/f2)), from the quadratic in f^2."""
    a, b, c = 1 / (f1 * f1 * f2 * f2), 1 / f1 ** 2 + 1 / f2 ** 2, 1 - gain ** 2
    fc = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(fc / f1)) - math.degrees(math.atan(fc / f2))
    low = 20 * math.log10(gain / math.sqrt((1 + (10 / f1) ** 2) * (1 + (10 / f2) ** 2)))
    return fc, margin, low


def test_hand_two_pole_numbers():
    fc, margin, low = hand_two_pole(1000, 1e3, 1e6)
    assert fc == pytest.approx(786151, rel=1e-5)
    assert margin == pytest.approx(51.900, abs=1e-3)
    assert low == pytest.approx(59.9996, abs=1e-4)


def test_probe_against_two_pole_loop(tmp_path):
    # loop_break.sp itself, with an ideal loop in place of the generator: r3 loads the probe side, so the
    # voltage injection alone would read a DC gain of 2001 and the combination must bring it back to 1000
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    files = {"circuit_probe.spice": (CASES / "two_pole_loop.spice").read_text()}
    figures = generator_bench.run("loop_break.sp", tmp_path, files, "* two-pole loop, no models\n",
                                  loop_bench.LOOP_FIGURES)
    fc, margin, low = hand_two_pole(1000, 1e3, 1e6)
    assert figures["fc_hz"] == pytest.approx(fc, rel=0.02)
    assert figures["pm_deg"] == pytest.approx(margin, rel=0.02)
    assert figures["gain_db"] == pytest.approx(low, rel=0.02)
    assert abs(figures["phase_low_deg"]) < 1
    assert not loop_bench.loop_faults([loop_row(**figures)], limit=50)
    assert loop_bench.loop_faults([loop_row(**figures)])


def test_deck_injects_at_the_cut():
    deck = (generator_bench.BENCHES / "loop_break.sp").read_text()
    assert "vinj probe driver dc 0 ac 1\n" in deck and "iinj 0 driver dc 0 ac 0\n" in deck
    assert "set num_threads=1\n" in deck and deck.rstrip().endswith(".end")


def test_cut_names_the_copy():
    text = loop_bench.cut_text("MP10")
    assert ".subckt bias_generator_cut ibias vpos vm vrep vnw vdd vss driver probe\n" in text
    assert "x1 ibias vpos vm vrep vnw vdd vss driver probe bias_generator_mp10\n" in text


# MARGIN

@pytest.mark.parametrize("margin, fails", [(59.9, True), (60.1, False)])
def test_margin_just_past_the_limit(margin, fails):
    faults = loop_bench.loop_faults([loop_row(pm=margin)])
    assert bool(faults) == fails
    if fails:
        assert "59.9 deg under 60 deg" in faults[0]


@pytest.mark.parametrize("phase, fails", [(-119.0, False), (-121.0, True), (179.0, True)])
def test_wrong_sign_of_loop_fails(phase, fails):
    assert bool(loop_bench.loop_faults([loop_row(phase_low=phase)])) == fails


def test_no_loop_runs_fail():
    assert loop_bench.loop_faults([]) == ["loop_break: no runs"]


# WORST

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_margin_in_both_orders(order):
    rows = [loop_row(pm=59.0, corner="ss"), loop_row(pm=70.0, corner="ff")]
    rows = [rows[index] for index in order]
    assert loop_bench.worst(rows, "pm_deg", least=True)["corner"] == "ss"
    assert loop_bench.worst(rows, "pm_deg")["corner"] == "ff"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_phase_furthest_from_minus_90_in_both_orders(order):
    rows = [integrator_row(phase=-89.0, corner="ss"), integrator_row(phase=-91.5, corner="ff")]
    rows = [rows[index] for index in order]
    chosen = loop_bench.worst(rows, "phase_real_deg", value=lambda row: abs(row["phase_real_deg"] + 90))
    assert chosen["corner"] == "ff"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_drift_sample_in_both_orders(order):
    rows = [drift_row(0, -1.0, -1.1), drift_row(1, -2.0, -2.5)]
    rows = [rows[index] for index in order]
    loop_bench.drift_faults(rows, [], SHARE_P)
    assert loop_bench.worst(rows, "drift_pct")["sample"] == 1


def test_worst_skips_failed_rows():
    rows = [loop_row(pm=70.0), {**loop_row(pm=10.0), "error": "ngspice stopped"}]
    assert loop_bench.worst(rows, "pm_deg", least=True)["pm_deg"] == 70.0
    assert loop_bench.worst(rows[1:], "pm_deg", least=True) is None


# MISSING OR GARBLED FIGURES

def log(**changes):
    figures = {"pm_deg": "65.1", "fc_hz": "40498.5", "gain_db": "71.6", "phase_low_deg": "-24.3"}
    figures.update(changes)
    return "\n".join(f"{name} = {value}" for name, value in figures.items() if value is not None) + "\n"


def test_log_parses():
    assert generator_bench.parse_figures(log(), loop_bench.LOOP_FIGURES)["pm_deg"] == 65.1


@pytest.mark.parametrize("text, message", [
    (log(fc_hz=None), "no fc_hz"),
    (log(pm_deg="abc"), "unparsed figure"),
    (log(pm_deg="nan"), "not finite"),
    (log() + "pm_deg = 60\n", "printed twice"),
    ("", "no pm_deg"),
])
def test_missing_or_garbled_figure_fails(text, message):
    with pytest.raises(BenchError, match=message):
        generator_bench.parse_figures(text, loop_bench.LOOP_FIGURES)


def test_failed_run_is_a_fault_in_every_bench():
    failed = {"error": "ngspice in x exited with 1; see run.log"}
    assert "exited with 1" in loop_bench.loop_faults([loop_row(**failed)])[0]
    assert "exited with 1" in loop_bench.integrator_faults([integrator_row(**failed)], (-93, -87))[0]
    rows = [drift_row(0, -1.0, -1.1, **failed), drift_row(1, -2.0, -2.1)]
    faults = loop_bench.drift_faults(rows, [], SHARE_P)
    assert any("exited with 1" in fault for fault in faults)
    assert any("1 samples ran" in fault for fault in faults)


def test_row_without_a_figure_is_a_fault():
    row = loop_row()
    del row["fc_hz"]
    assert loop_bench.loop_faults([row]) == [f"loop_break at {loop_bench.where(row)}: no fc_hz"]
    row = integrator_row()
    del row["z_vpos_ohm"]
    assert "no z_vpos_ohm" in loop_bench.integrator_faults([row], (-93, -87))[0]


# INTEGRATOR

@pytest.mark.parametrize("phase, fails", [(-93.1, True), (-92.9, False), (-86.9, True), (-87.1, False)])
def test_phase_with_the_real_vpos_just_past_its_limits(phase, fails):
    assert bool(loop_bench.integrator_faults([integrator_row(phase=phase)], (-93, -87))) == fails


def test_integrator_runs_at_the_record_corner_first():
    cases = loop_bench.integrator_cases(("tt", 125))
    assert [(case["corner"], case["temperature"], case["vdd"]) for case in cases] == [
        ("tt", 125, 1.2), ("tt", 125, 1.8), ("ss", -40, 1.2), ("ss", -40, 1.8), ("ff", 125, 1.2), ("ff", 125, 1.8)]
    assert len(loop_bench.integrator_cases(("ss", -40))) == 4


# FOLLOWER DRIFT

def test_drift_share_against_hand_calculation():
    # UT at -40 C is 1.380649e-23 * 233.15 / 1.602176634e-19 = 20.0913 mV, so n UT = 26.1187 mV
    # 100 * 0.09049 * 0.0508 mV / 26.1187 mV = 0.017600 %
    assert loop_bench.drift_share(0.09049, -1.15545, -1.10465) == pytest.approx(0.017600, rel=1e-4)
    assert loop_bench.drift_share(0.09049, -1.10465, -1.15545) == pytest.approx(0.017600, rel=1e-4)
    assert loop_bench.drift_share(0.5, 0.0, 1.0, temperature=27, n=1.0) == pytest.approx(
        100 * 0.5 * 1e-3 / devices.thermal_voltage(27))


@pytest.mark.parametrize("budget_share, fails", [(1.01, True), (0.99, False)])
def test_drift_just_past_its_budget(budget_share, fails):
    # the offset move that gives `budget_share` % at ss, -40 C
    move = budget_share / 100 / SHARE_P["ss"] * loop_bench.SLOPE_N * devices.thermal_voltage(-40) * 1e3
    rows = [drift_row(0, 0.0, move), drift_row(1, 0.5, 0.5)]
    faults = loop_bench.drift_faults(rows, [], SHARE_P)
    assert bool(faults) == fails
    if fails:
        assert "over its 1 % budget" in faults[0]


def test_samples_that_do_not_differ_fail():
    rows = [drift_row(0, -1.0, -1.1), drift_row(1, -1.0, -1.1), drift_row(2, -2.0, -2.1)]
    faults = loop_bench.drift_faults(rows, [], SHARE_P)
    assert faults == ["follower_drift at ss: 1 samples repeat another's offsets, so the mismatch was not drawn anew"]


def test_repeated_seed_must_give_the_same_figures():
    rows = [drift_row(0, -1.0, -1.1), drift_row(1, -2.0, -2.1)]
    same = [drift_row(0, -1.0, -1.1, repeat=True)]
    moved = [drift_row(0, -1.0, -1.2, repeat=True)]
    assert loop_bench.drift_faults(rows, same, SHARE_P) == []
    assert "moved offset_1v8_mv" in loop_bench.drift_faults(rows, moved, SHARE_P)[0]
    lost = [drift_row(0, -1.0, -1.1, repeat=True, error="ngspice stopped")]
    assert any("no pair of runs" in fault for fault in loop_bench.drift_faults(rows, lost, SHARE_P))


def test_drift_samples_have_their_own_seeds():
    cases = loop_bench.drift_cases()
    assert len(cases) == 2 * loop_bench.DRIFT_SAMPLES
    for corner in loop_bench.DRIFT_CORNERS:
        seeds = [case["seed"] for case in cases if case["corner"] == corner]
        assert len(set(seeds)) == loop_bench.DRIFT_SAMPLES


# RECORD AND CASES

def test_record_gives_the_bench_inputs():
    record = loop_bench.read_record(RECORD)
    assert record["phase_corner"][0] in devices.CORNERS and record["phase_corner"][1] in devices.TEMPERATURES
    assert record["phase_limits"] == (-93.0, -87.0)
    assert set(record["share_p"]) == {"ss", "tt"} and all(0 < value < 1 for value in record["share_p"].values())
    assert record["forward"][-40] == 0.5


def test_record_without_share_p_fails(tmp_path):
    text = RECORD.read_text()
    start = text.index("[budget.tt_m40c]\n")
    end = text.index("\n[", start)
    text = text[:start] + text[start:end].replace("share_p = ", "spare = ") + text[end:]
    path = tmp_path / "record.toml"
    path.write_text(text)
    with pytest.raises(BenchError, match="missing key 'budget.tt_m40c.share_p'"):
        loop_bench.read_record(path)


def test_garbled_record_fails():
    with pytest.raises(BenchError, match="garbled design record"):
        loop_bench.read_record(CASES / "garbled.toml")


@pytest.mark.parametrize("text", ["tt 125 C", "xx, 125 C", "tt, 85 C", "tt, hot C", ""])
def test_garbled_corner_fails(text):
    with pytest.raises(BenchError, match="is not a corner and temperature"):
        loop_bench.parse_corner(text)


def test_loop_cases_cover_every_condition():
    cases = loop_bench.loop_cases()
    assert len(cases) == 2 * 2 * 2 * 3 * 2
    keys = {(case["loop"], case["corner"], case["temperature"], case["vdd"], case["ibias_ua"], case["settle"])
            for case in cases}
    assert len(keys) == len(cases)
    assert ("MP10", "ss", -40, 1.8, 1.0, "high") in keys
    names = {loop_bench.folder_name(case) for case in cases}
    assert len(names) == len(cases)


@pytest.mark.parametrize("jobs", [0, 1.5, True])
def test_bad_jobs_fail(jobs, tmp_path):
    with pytest.raises(ValueError, match="jobs"):
        loop_bench.run_rows([], tmp_path, {}, "LIB", {}, jobs)


def test_unknown_bench_fails(tmp_path):
    with pytest.raises(ValueError, match="no bench settle_time"):
        loop_bench.run(RECORD, tmp_path, benches=("settle_time",))


# DECK INPUTS

FORWARD = {-40: 0.5, 27: 0.2, 125: -0.2}


def test_loop_row_takes_its_copy():
    row = loop_bench.loop_cases()[-1]
    deck, names, files, conditions = loop_bench.deck_inputs(row, {}, "LIB", FORWARD)
    assert (deck, names) == ("loop_break.sp", loop_bench.LOOP_FIGURES)
    assert "bias_generator_mp10\n" in files["loop_cut.spice"] and ".include loop_cut.spice" in files[
        "circuit_probe.spice"]
    assert ".lib LIB ff\n" in conditions and ".temp 125\n" in conditions and "settle=1" in conditions
    assert ".param ibias=3e-06\n" in conditions and "fwd=-0.2" in conditions


def test_integrator_row_takes_the_whole_loop_and_its_load():
    row = loop_bench.integrator_cases(("tt", 125))[0]
    deck, _, files, conditions = loop_bench.deck_inputs(row, {}, "LIB", FORWARD)
    assert deck == "integrator.sp" and "bias_generator_mp7\n" in files["loop_cut.spice"]
    assert ".param cload=2e-12\n" in conditions and ".param ibias=1e-06\n" in conditions
    assert "vcut probe driver 0\n" in (generator_bench.BENCHES / "integrator.sp").read_text()


def test_drift_row_draws_from_the_mismatch_library_with_its_seed(tmp_path):
    row = loop_bench.drift_cases()[loop_bench.DRIFT_SAMPLES + 7]
    _, _, files, conditions = loop_bench.deck_inputs(row, {}, "LIB", FORWARD)
    assert ".lib LIB tt_mm\n" in conditions and ".temp -40\n" in conditions
    path = tmp_path / "conditions.spice"
    path.write_text(conditions)
    assert devices.deck_seed(path) == loop_bench.DRIFT_SEED + 7
    assert "circuit_probe.spice" not in files


def test_summary_lines_survive_failed_runs():
    failed = {"error": "ngspice stopped"}
    lines = loop_bench.loop_lines([loop_row(pm=70.0), loop_row(loop="MP10", **failed)])
    assert lines[2] == "  replica loop at MP10: no figures"
    rows = [drift_row(0, -1.0, -1.1), drift_row(1, -2.0, -2.1, **failed)]
    loop_bench.drift_faults(rows, [], SHARE_P)
    assert "worst share" in loop_bench.drift_lines(rows, SHARE_P)[1]
    assert loop_bench.drift_lines(rows, SHARE_P)[2] == "  tt: no figures"
