import math
import re
import shutil
import tomllib

import pytest

from altogm import cli, devices, kit, netlists, offset
from altogm.offset import OffsetError
from conftest import CASES, ROOT

LEAD = CASES / "lead_record.toml"
SEED = 4711
LIBRARY = "/kit/sky130.lib.spice"


@pytest.fixture(scope="module")
def bench():
    return offset.read_bench(LEAD)


def log_text(values):
    """ngspice's echo lines for {(vdd, sample): offset in mV}."""
    return "".join(f"vos_{offset.supply_label(vdd)}_mv_{sample} = {value}\n" for (vdd, sample), value in values.items())


GOOD = {(1.2, 0): 1.5, (1.2, 1): -0.25, (1.8, 0): 1.49, (1.8, 1): -0.26}


# DECK

def test_deck_has_one_copy_of_each_sample_and_one_seed(bench, tmp_path):
    samples = [3, 4, 5, 6, 7]
    text = offset.render_deck(bench, "ss", -40, samples, SEED, LIBRARY)
    path = tmp_path / "deck.sp"
    path.write_text(text)
    assert devices.deck_seed(path) == SEED
    assert f".lib {LIBRARY} ss_mm" in text.splitlines()
    copies = re.findall(r"^xs(\d+) vdd dv_(\d+) out_(\d+) vm_(\d+) offset_sample$", text, re.M)
    assert [int(copy[0]) for copy in copies] == samples
    assert all(len(set(copy)) == 1 for copy in copies)
    assert len(re.findall(r"^hs_\d+ dv_\d+ 0 vo_\d+ ", text, re.M)) == len(samples)
    echoes = re.findall(r"^echo vos_(1v2|1v8)_mv_(\d+) = ", text, re.M)
    assert sorted(echoes) == sorted((supply, str(sample)) for supply in ("1v2", "1v8") for sample in samples)
    assert "vsweep" not in text


def test_deck_takes_the_record_and_its_laws(bench):
    text = offset.render_deck(bench, "ff", 125, [0], SEED, LIBRARY)
    # lead_record.toml: forward bias -0.4 V at 125 C, vcn 6 UT over vm and vcp 3 UT under it, MP10 32/8 um
    ut = 8.617333262e-5 * (125 + 273.15)
    assert re.search(r"^vfw vnwx vnw dc -0\.4$", text, re.M)
    assert float(re.search(r"^vcasn vcn vcnx dc (\S+)$", text, re.M).group(1)) == pytest.approx(6 * ut, rel=1e-5)
    assert float(re.search(r"^vcasp vcpx vcp dc (\S+)$", text, re.M).group(1)) == pytest.approx(3 * ut, rel=1e-5)
    assert re.search(r"^iref vdd vmref dc 2\.5e-07$", text, re.M)
    assert re.search(r"^evnw vnwx 0 vpos 0 1$", text, re.M)
    assert re.search(r"^evbn vbn 0 vm 0 1$", text, re.M) and re.search(r"^evbp vbp 0 vm 0 1$", text, re.M)
    assert re.search(r"^XMP10_0 vpos g10 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32\.0 l=8\.0 ", text, re.M)
    assert re.search(r"^xcore in out vbn vbp vpos vnw vcn vcp 0 transconductor$", text, re.M)
    assert re.search(r"^XMP3 xp vm vpos vnw sky130_fd_pr__pfet_01v8_lvt w=8\.0 l=4\.0 ", text, re.M)
    assert ".temp 125" in text.splitlines()


def test_sweep_deck_shares_one_input_source(bench):
    text = offset.render_deck(bench, "tt", 27, [0, 1, 2], SEED, LIBRARY, method="sweep")
    assert len(re.findall(r"^xs\d+ vdd dv out_\d+ vm_\d+ offset_sample$", text, re.M)) == 3
    assert len(re.findall(r"^meas dc cross_\d+ when i\(vo_\d+\)=0$", text, re.M)) == 6
    assert not re.search(r"^hs_", text, re.M)


def test_unknown_method_fails(bench):
    with pytest.raises(OffsetError, match="no offset method"):
        offset.render_deck(bench, "tt", 27, [0], SEED, LIBRARY, method="newton")


# LOG

def test_log_parses():
    assert offset.parse_log(log_text(GOOD) + "cross_0 = 1e-3\nnote: anything\n", [0, 1]) == GOOD


def test_missing_figure_fails():
    values = dict(GOOD)
    del values[1.8, 1]
    with pytest.raises(OffsetError, match="1 of 4 offsets missing, sample 1 at 1.8 V first"):
        offset.parse_log(log_text(values), [0, 1])


def test_doubled_figure_fails():
    with pytest.raises(OffsetError, match="printed twice"):
        offset.parse_log(log_text(GOOD) + "vos_1v2_mv_1 = -0.25\n", [0, 1])


@pytest.mark.parametrize("line", ["vos_1v2_mv_1 = 0.1.2", "vos_1v2_mv_1 =", "vos_1v2_mv_x = 0.5",
                                  "vos_1v2_mv_1 = 0.5 mV", "vos_1.2_mv_1 = 0.5"])
def test_garbled_figure_fails(line):
    values = dict(GOOD)
    del values[1.2, 1]
    with pytest.raises(OffsetError, match="unparsed figure"):
        offset.parse_log(log_text(values) + line + "\n", [0, 1])


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_non_finite_figure_fails(value):
    values = dict(GOOD)
    values[1.2, 1] = value
    with pytest.raises(OffsetError, match="not finite"):
        offset.parse_log(log_text(values), [0, 1])


@pytest.mark.parametrize("extra", ["vos_1v2_mv_2 = 0.5", "vos_1v5_mv_0 = 0.5"])
def test_figure_not_asked_for_fails(extra):
    with pytest.raises(OffsetError, match="was not asked for"):
        offset.parse_log(log_text(GOOD) + extra + "\n", [0, 1])


def test_empty_log_fails():
    with pytest.raises(OffsetError, match="4 of 4 offsets missing"):
        offset.parse_log("altogm offset finished\n", [0, 1])


# STATISTICS

def test_spread_against_hand_values():
    # mean 2.5, squares about it 2.25 + 0.25 + 0.25 + 2.25 = 5 over 3 degrees of freedom
    figures = offset.spread([4.0, 1.0, 3.0, 2.0])
    sigma = math.sqrt(5 / 3)
    assert figures["count"] == 4
    assert figures["mean"] == pytest.approx(2.5)
    assert figures["sigma"] == pytest.approx(1.2909944487)
    assert figures["low"] == pytest.approx(2.5 - 3 * sigma)
    assert figures["high"] == pytest.approx(2.5 + 3 * sigma)
    assert figures["row"] == pytest.approx(6.3729833462)


@pytest.mark.parametrize("values, row", [
    ([4.0, 1.0, 3.0, 2.0], 2.5 + 3 * math.sqrt(5 / 3)),            # mean above zero: the upper tail
    ([-4.0, -1.0, -3.0, -2.0], 2.5 + 3 * math.sqrt(5 / 3)),        # mean below zero: the lower tail
    ([2.0, -1.0, 0.0, -5.0], 1.0 + 3 * math.sqrt(26 / 3)),         # mean -1 mV: the lower tail
    ([-2.0, 1.0, 0.0, 5.0], 1.0 + 3 * math.sqrt(26 / 3)),          # mean +1 mV: the upper tail
])
def test_row_takes_the_larger_tail(values, row):
    figures = offset.spread(values)
    assert figures["row"] == pytest.approx(row)
    larger = figures["high"] if figures["mean"] > 0 else figures["low"]
    assert figures["row"] == pytest.approx(abs(larger))


def test_spread_of_one_sample_fails():
    with pytest.raises(OffsetError, match="a sigma needs 2 samples or more, not 1"):
        offset.spread([1.0])


@pytest.mark.parametrize("tool, meets", [(11.49, True), (11.51, False), (8.51, True), (8.49, False)])
def test_tool_against_bench_at_the_limit(tool, meets):
    ratio, within = offset.compare(tool, 10.0)
    assert ratio == pytest.approx(tool / 10.0)
    assert within is meets


def test_bench_without_spread_fails():
    with pytest.raises(OffsetError, match="can't be held"):
        offset.compare(5.0, 0.0)


def test_device_3sigma_against_hand_sum():
    assert offset.device_3sigma({"core_MN1": 0.3, "replica_MN1": 0.4, "core_MP2": 1.2}) == pytest.approx(3 * 1.3)


def found_of(values_by_vdd, corner="tt", temperature=27):
    run = offset.Run(1, corner, temperature, tuple(range(len(values_by_vdd[1.2]))), SEED + 1)
    return {(corner, temperature, vdd, sample): (value, run) for vdd, values in values_by_vdd.items()
            for sample, value in enumerate(values)}


@pytest.mark.parametrize("spread_mv, meets", [(9.99, True), (10.01, False)])
def test_row_at_its_limit(spread_mv, meets):
    # two samples at +-a have mean 0 and sigma a * sqrt(2), so the row is 3 sqrt(2) a
    a = spread_mv / (3 * math.sqrt(2))
    found = found_of({1.2: [a, -a], 1.8: [a, -a]})
    rows = offset.summarize(found, {("tt", 27): 9.0}, [offset.Condition("tt", 27, 2)])
    assert [row["row"] for row in rows] == pytest.approx([spread_mv, spread_mv])
    assert [row["row_meets"] for row in rows] == [meets, meets]


def test_summary_keeps_each_supply_apart():
    found = found_of({1.2: [1.0, 3.0], 1.8: [-2.0, -6.0]})
    rows = offset.summarize(found, {("tt", 27): 6.0}, [offset.Condition("tt", 27, 2)])
    assert [(row["vdd"], row["mean"]) for row in rows] == [(1.2, 2.0), (1.8, -4.0)]
    assert rows[0]["bench_3sigma"] == pytest.approx(3 * math.sqrt(2))
    assert rows[1]["bench_3sigma"] == pytest.approx(6 * math.sqrt(2))
    assert rows[0]["ratio"] == pytest.approx(6.0 / (3 * math.sqrt(2)))
    assert rows[1]["row"] == pytest.approx(4.0 + 6 * math.sqrt(2))


def test_summary_lines_call_a_miss_a_miss():
    found = found_of({1.2: [1.0, 3.0], 1.8: [1.0, 3.0]})
    rows = offset.summarize(found, {("tt", 27): 9.0}, [offset.Condition("tt", 27, 2)])
    lines = list(offset.summary_lines(rows))
    assert len(lines) == 4
    assert "ratio 2.121, a miss of the 15 % limit" in lines[1]
    rows = offset.summarize(found, {("tt", 27): 4.3}, [offset.Condition("tt", 27, 2)])
    assert "within the 15 % limit" in list(offset.summary_lines(rows))[1]


def test_tables_name_the_record(bench):
    found = found_of({1.2: [1.0, 3.0], 1.8: [1.5, 2.5]})
    text = offset.table_text(found, bench)
    lines = text.splitlines()
    digest = bench.record.digest
    assert lines[1] == f"# record: {bench.path} sha256 {digest}"
    assert lines[2].split("\t") == ["corner", "temp_c", "vdd_v", "sample", "run", "seed", "vos_mv"]
    assert lines[3:] == ["tt\t27\t1.2\t0\t1\t4712\t1", "tt\t27\t1.2\t1\t1\t4712\t3",
                         "tt\t27\t1.8\t0\t1\t4712\t1.5", "tt\t27\t1.8\t1\t1\t4712\t2.5"]
    rows = offset.summarize(found, {("tt", 27): 4.0}, [offset.Condition("tt", 27, 2)])
    summary = offset.summary_text(rows, bench).splitlines()
    assert summary[1] == lines[1]
    assert summary[2].split("\t") == list(offset.SUMMARY_COLUMNS)
    first = dict(zip(offset.SUMMARY_COLUMNS, summary[3].split("\t")))
    assert (first["vdd_v"], first["mean_mv"], first["sigma_mv"], first["row_mv"]) == ("1.2", "2", "1.414", "6.243")
    assert (first["mean_minus_3sigma_mv"], first["mean_plus_3sigma_mv"]) == ("-2.243", "6.243")
    assert (first["tool_3sigma_mv"], first["bench_3sigma_mv"], first["tool_within"]) == ("4", "4.243", "yes")


# REQUEST

def test_default_samples_and_runs():
    conditions = offset.parse_samples(offset.SAMPLES)
    assert [(item.corner, item.temperature, item.count) for item in conditions] == [
        ("tt", 27, 200), ("ss", -40, 100), ("ff", 125, 100)]
    runs = offset.plan_runs(conditions, 25, SEED)
    assert len(runs) == 16
    assert [run.number for run in runs] == list(range(1, 17))
    assert [run.seed for run in runs] == [SEED + number for number in range(1, 17)]
    for condition in conditions:
        samples = [sample for run in runs if (run.corner, run.temperature) == (condition.corner, condition.temperature)
                   for sample in run.samples]
        assert samples == list(range(condition.count))


def test_short_last_run():
    runs = offset.plan_runs([offset.Condition("ff", 125, 7)], 3, SEED)
    assert [run.samples for run in runs] == [(0, 1, 2), (3, 4, 5), (6,)]


@pytest.mark.parametrize("text, message", [
    ("tt:27", "is not corner:temperature:count"),
    ("tt:27:200,", "is not corner:temperature:count"),
    ("tt:27:many", "needs a whole temperature"),
    ("tt:hot:20", "needs a whole temperature"),
    ("sf:27:20", "unknown corner 'sf'"),
    ("tt:30:20", "not at 30 C"),
    ("tt:27:1", "needs 2 samples or more"),
    ("tt:27:20,tt:27:30", "asked for twice"),
])
def test_bad_samples_fail(text, message):
    with pytest.raises(OffsetError, match=message):
        offset.parse_samples(text)


def test_runs_of_no_samples_fail():
    with pytest.raises(OffsetError, match="--per-run must be 1 or more"):
        offset.plan_runs([offset.Condition("tt", 27, 4)], 0)


# RECORD

def test_bench_of_the_lead_record(bench):
    assert bench.structure.name == "lead"
    assert bench.mp10 == (32.0, 8.0, 1)
    assert bench.request == pytest.approx((0.1e-6, 3e-6))


def test_record_that_is_not_lead_fails():
    with pytest.raises(OffsetError, match="structure.name is 'cascode', but the offset bench takes a lead record"):
        offset.read_bench(CASES / "cascode_record.toml")


def test_record_without_mp10_fails(tmp_path):
    text = LEAD.read_text().replace("[bias_generator.MP10]\nmodel = \"pfet_01v8_lvt\"\nw = 32\n",
                                    "[bias_generator.MP10]\nmodel = \"pfet_01v8_lvt\"\n")
    assert text != LEAD.read_text()
    path = tmp_path / "no_mp10.toml"
    path.write_text(text)
    with pytest.raises(OffsetError, match="missing key 'bias_generator.MP10.w'"):
        offset.read_bench(path)


def test_tool_figure_of_the_record(bench):
    # the record's own budget lines, written by the same evaluate(): 3 sqrt(sum of sigma^2) at tt, 27 C and ss, -40 C
    data = tomllib.loads(LEAD.read_text())["budget"]
    tool = offset.tool_figures(bench, ROOT / "build" / "tables",
                               offset.parse_samples("tt:27:2,ss:-40:2"))
    for corner, temperature, key in (("tt", 27, "tt_27c"), ("ss", -40, "ss_m40c")):
        sigmas = [value for name, value in data[key].items() if name.startswith("sigma_")]
        assert len(sigmas) == 8
        assert tool[corner, temperature] == pytest.approx(3 * math.sqrt(sum(value ** 2 for value in sigmas)), rel=2e-3)
        assert tool[corner, temperature] == pytest.approx(data[key]["offset_3sigma_mv"] - 0.3, rel=2e-3)


# COMMAND

def test_command_defaults_match_the_module(monkeypatch):
    given = {}
    monkeypatch.setattr(cli, "offset", lambda arguments: given.update(vars(arguments)))
    assert cli.main(["offset"]) == 0
    assert given["samples"] == offset.SAMPLES
    assert given["per_run"] == offset.PER_RUN
    assert given["seed"] == offset.SEED


@pytest.mark.parametrize("extra, message", [
    (["--samples", "tt:27"], "is not corner:temperature:count"),
    (["--samples", "xx:27:10"], "unknown corner 'xx'"),
    (["--samples", "tt:85:10"], "not at 85 C"),
    (["--record", str(CASES / "cascode_record.toml")], "but the offset bench takes a lead record"),
    (["--record", str(CASES / "garbled.toml")], "garbled design record"),
    (["--per-run", "0"], "--per-run must be 1 or more"),
    (["--jobs", "-1"], "--jobs must be 1 or more"),
])
def test_command_refuses_bad_input(tmp_path, capsys, extra, message):
    out = tmp_path / "run"
    assert cli.main(["offset", "--record", str(LEAD), "--out", str(out)] + extra) == 2
    assert message in capsys.readouterr().err
    assert not out.exists()


# NGSPICE

@pytest.fixture(scope="module")
def two_runs(bench, tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("offset")
    return [offset.run_deck(bench, folder / name, "tt", 27, range(4), SEED, kit.model_library())
            for name in ("first", "second")]


def test_four_samples_repeat_with_their_seed(two_runs):
    first, second = two_runs
    assert first == second


def test_four_samples_are_finite_and_small(two_runs):
    first, _ = two_runs
    assert len(first) == 8
    assert all(math.isfinite(value) and abs(value) < 20 for value in first.values())


def test_copies_draw_their_own_devices(two_runs):
    first, _ = two_runs
    values = [first[1.2, sample] for sample in range(4)]
    assert len({round(value, 3) for value in values}) == 4


def test_no_offset_without_mismatch(bench, tmp_path):
    # the same deck on the plain corner, whose devices carry no mismatch: the core at four replicas leaves no
    # systematic offset, while vbn on vmref in place of vm would leave about 0.3 mV at 1.8 V
    text = offset.render_deck(bench, "tt", 27, [0], SEED, kit.model_library())
    plain = text.replace(" tt_mm\n", " tt\n")
    assert plain != text
    devices.run_ngspice(plain, tmp_path, [], offset.MARKER, files={
        "transconductor.spice": netlists.render_transconductor(bench.record, bench.path)})
    found = offset.parse_log((tmp_path / "run.log").read_text(), [0])
    assert all(abs(value) < 0.01 for value in found.values()), found


def test_servo_against_sweep(bench, tmp_path):
    # the second reading of the offset: the zero of each sample's output current on a sweep of the input
    pairs = offset.servo_against_sweep(bench, tmp_path, "tt", 27, range(3), SEED + 1)
    assert len(pairs) == 6
    for (vdd, sample), (servo, sweep) in pairs.items():
        assert abs(servo - sweep) < 0.05, f"sample {sample} at {vdd} V: servo {servo} mV, sweep {sweep} mV"
    assert max(abs(sweep) for _, sweep in pairs.values()) > 0.2


def test_failed_run_fails_the_bench(bench, tmp_path):
    runs = offset.plan_runs([offset.Condition("tt", 27, 2)], 2, SEED)
    with pytest.raises(OffsetError, match="run 1 \\(tt, 27 C, seed 4712\\)"):
        offset.simulate(bench, runs, tmp_path, 1, library=tmp_path / "no_such.lib.spice", say=lambda line: None)
