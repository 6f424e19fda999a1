import math

import pytest

from altogm import prediction
from conftest import CASES, ROOT

KEY = ("tt", 27, 1e-06)


def point(gm=20e-6, g_out=0.2e-6, vrep=0.8, gm_stack=2e-6, i_p=1e-6, i_n=1e-6, i_replica=0.25e-6):
    return {"gm": gm, "g_out": g_out, "vrep": vrep, "gm_stack": gm_stack, "i_p": i_p, "i_n": i_n,
            "i_replica": i_replica}


def misses(tool, ngspice, key=KEY):
    return {miss.figure for miss in prediction.compare({key: tool}, {key: ngspice}, 4)[1]}


TOP = ("ss", -40, 3e-06)      # the core-to-replica ratio and the stacks' balance are held at 0.1 and 3 uA


@pytest.mark.parametrize("factor, missed", [(1.199, False), (1.201, True), (0.801, False), (0.799, True)])
def test_gm_limit_in_both_directions(factor, missed):
    # g_out follows gm so that the gain stays equal
    tool = point(gm=20e-6 * factor, g_out=0.2e-6 * factor)
    assert ("gm" in misses(tool, point())) == missed


@pytest.mark.parametrize("shift, missed", [(0.0199, False), (0.0201, True), (-0.0201, True)])
def test_vrep_limit(shift, missed):
    assert ("vrep" in misses(point(vrep=0.8 + shift), point())) == missed


@pytest.mark.parametrize("db, missed", [(2.99, False), (3.01, True), (-3.01, True)])
def test_gain_limit(db, missed):
    tool = point(g_out=0.2e-6 / 10 ** (db / 20))
    assert ("gain" in misses(tool, point())) == missed


@pytest.mark.parametrize("factor, missed", [(1.049, False), (1.051, True), (0.949, True)])
def test_stack_limit(factor, missed):
    assert ("gm_stack" in misses(point(gm_stack=2e-6 * factor), point())) == missed


@pytest.mark.parametrize("share, missed", [(1.0099, False), (1.0101, True), (0.9899, True)])
def test_ratio_limit(share, missed):
    run = point(i_p=1e-6 * share, i_n=1e-6 * share)
    assert ("ratio" in misses(point(), run, TOP)) == missed
    assert "ratio" not in misses(point(), run, KEY)


def test_balance_of_the_stacks():
    assert "balance" in misses(point(), point(i_n=1.0102e-6), TOP)
    assert "balance" in misses(point(), point(i_n=0.9898e-6), TOP)
    assert "balance" not in misses(point(), point(i_n=1.0098e-6), TOP)


def test_worst_is_found_in_both_orders():
    entries = [(("tt", 27, 1e-7), 0.05), (("ss", -40, 3e-6), -0.12), (("ff", 125, 1e-6), 0.11)]
    assert prediction.worst(entries)[0] == ("ss", -40, 3e-6)
    assert prediction.worst(list(reversed(entries)))[0] == ("ss", -40, 3e-6)


def test_worst_of_nothing_fails():
    with pytest.raises(prediction.PredictionError):
        prediction.worst([])


def test_points_missing_on_one_side_fail():
    with pytest.raises(prediction.PredictionError, match="not in both"):
        prediction.compare({KEY: point()}, {("ss", 27, 1e-6): point()}, 4)


def test_zero_figure_fails():
    with pytest.raises(prediction.PredictionError, match="zero"):
        prediction.compare({KEY: point()}, {KEY: point(gm_stack=0.0)}, 4)


# NGSPICE LOGS

def log_lines(ibias=(1e-7, 3e-6), temperatures=(27,)):
    lines = []
    for temperature in temperatures:
        for current in ibias:
            lines.append(f"altogm op tt {temperature} {current:.4g} 0.8 0.4 -1e-6 1e-6 2.5e-7")
            lines.append(f"altogm ac tt {temperature} {current:.4g} 2e-5 1.2e-5 2e-7 2e-6")
    return lines


def parse(lines):
    return prediction.parse_log("\n".join(["ngspice banner"] + lines), "tt", (1e-7, 3e-6), (27,))


def test_log_parses():
    points = parse(log_lines())
    assert set(points) == {("tt", 27, 1e-7), ("tt", 27, 3e-6)}
    assert points["tt", 27, 1e-7]["i_p"] == pytest.approx(1e-6)
    assert points["tt", 27, 1e-7]["gm"] == pytest.approx(2e-5)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:-1], "no ac figures"),
    (lambda lines: lines + lines[-1:], "printed twice"),
    (lambda lines: [lines[0].replace("0.8", "0.8x")] + lines[1:], "unparsed"),
    (lambda lines: [lines[0].replace(" 0.8 ", " nan ")] + lines[1:], "not finite"),
    (lambda lines: [lines[0].rsplit(" ", 1)[0]] + lines[1:], "figures where"),
    (lambda lines: lines + ["altogm op tt 27 1e-06 0.8 0.4 -1e-6 1e-6 2.5e-7"], "did not ask"),
    (lambda lines: [], "no ac and op figures"),
])
def test_garbled_or_short_log_fails(edit, message):
    with pytest.raises(prediction.PredictionError, match=message):
        parse(edit(log_lines()))


def test_unasked_points_fail():
    extra = log_lines(ibias=(1e-7, 3e-6, 1e-6))
    with pytest.raises(prediction.PredictionError, match="did not ask"):
        parse(extra)


# PENDING ROWS

def test_listed_figures(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# heading\ndesign:prediction:gain   up to 4.4 dB under ngspice against 3 dB, at 3 points\n"
                       "design:tables   reason\n")
    assert prediction.listed_figures(pending) == {"gain": prediction.Listed(4.4, 1, 3)}
    pending.write_text("design:prediction:*   up to 4.4 dB, 3 points\n")
    with pytest.raises(prediction.PredictionError, match="every figure"):
        prediction.listed_figures(pending)
    with pytest.raises(prediction.PredictionError, match="no pending list"):
        prediction.listed_figures(tmp_path / "none")


@pytest.mark.parametrize("row, message", [
    ("design:prediction:gain   the gain misses at ff, 125 C", "how far and at how many points"),
    ("design:prediction:gain   up to 4.4 dB", "how far and at how many points"),
    ("design:prediction:gain   up to 4.4 % at 3 points", "how far and at how many points"),
    ("design:prediction:gains   up to 4.4 dB at 3 points", "names no figure"),
])
def test_garbled_pending_row_fails(tmp_path, row, message):
    pending = tmp_path / "pending"
    pending.write_text(row + "\n")
    with pytest.raises(prediction.PredictionError, match=message):
        prediction.listed_figures(pending)


def test_doubled_pending_row_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("design:prediction:gain   up to 4.4 dB at 3 points\n" * 2)
    with pytest.raises(prediction.PredictionError, match="listed twice"):
        prediction.listed_figures(pending)


def gain_misses(errors_db):
    errors = {"gain": [(("ff", 125, 1e-7 * (index + 1)), error) for index, error in enumerate(errors_db)]}
    misses = [prediction.Miss("gain", key, 0, 0, error, 3.0) for key, error in errors["gain"] if abs(error) > 3.0]
    return errors, misses


ROW = {"gain": prediction.Listed(4.4, 1, 3)}


@pytest.mark.parametrize("errors_db, grown", [
    ((-4.4, -3.5, -3.1), False),          # as listed
    ((-4.44, -3.5, -3.1), False),         # prints as 4.4 dB
    ((-4.46, -3.5, -3.1), True),          # prints as 4.5 dB, past the row
    ((-3.5, -4.46, -3.1), True),          # the same in another order
    ((-4.4, -3.5, -3.1, -3.01), True),    # a fourth point
    ((-3.2, -3.1, 1.0), False),           # shrunk: two points, 3.2 dB
    ((4.46, 1.0), True),                  # past the row on the other side of ngspice
])
def test_listed_miss_may_shrink_but_not_grow(errors_db, grown):
    errors, misses = gain_misses(errors_db)
    faults = prediction.held_to_rows(errors, misses, ROW)
    assert bool(faults) == grown, faults
    if grown:
        assert "past its pending row's 3 points and 4.4 dB" in faults[0]


def test_unlisted_miss_and_met_row_fail():
    errors, misses = gain_misses((-3.5, 1.0))
    assert "is not on the pending list" in prediction.held_to_rows(errors, misses, {})[0]
    errors, misses = gain_misses((-2.9, 1.0))
    assert prediction.held_to_rows(errors, misses, {}) == []
    assert "its design:prediction row must go" in prediction.held_to_rows(errors, misses, ROW)[0]


def test_committed_pending_rows_read():
    listed = prediction.listed_figures(ROOT / "signoff" / "pending")
    assert set(listed) == {"gain", "gm_stack"}
    assert listed["gm_stack"].count == 11


def test_bench_deck_holds_the_record(record):
    from altogm import attempt
    deck = prediction.bench_deck(record, "ss", "LIB", structure=attempt.bias_of(record).structure)
    assert deck.startswith("* altogm prediction bench, corner ss")
    assert ".lib LIB ss" in deck
    assert f"w={record['MP2'].w} l={record['MP2'].l}" in deck
    assert deck.count("ac lin 1 1 1") == len(prediction.IBIAS) * 3
    assert " m=" not in deck


# THE WINDOW'S TWO ENDS AGAINST THE SCHEMATIC RUN

def test_window_ends_against_the_prediction_bench(record):
    import tomllib
    found = prediction.read_table(ROOT / "build" / "prediction" / "prediction.tsv", record)
    window = tomllib.loads(record.path.read_text())["window"]
    high = found["ss", -40, 3e-6]
    assert high["vrep_ngspice"] == pytest.approx(window["vrep_high_v"], abs=prediction.VREP_LIMIT)
    low = found["ff", 125, 1e-6]
    assert 20 * math.log10(low["gain_ngspice"]) == pytest.approx(window["gain_low_db"], abs=prediction.GAIN_LIMIT_DB)


# THE BENCH'S TABLE

def table_point(corner="tt", temperature=27, current=1e-6):
    return {(corner, temperature, current): point()}


def test_table_round_trip(record, tmp_path):
    points = {(corner, temperature, float(f"{current:.4g}")): point() for corner in ("tt", "ss", "ff")
              for temperature in (-40, 27, 125) for current in prediction.IBIAS}
    path = tmp_path / "prediction.tsv"
    path.write_text(prediction.table_text(points, points, record))
    rows = prediction.read_table(path, record)
    assert len(rows) == 81
    assert rows["tt", 27, 1e-6]["gm_tool"] == pytest.approx(20e-6)


@pytest.mark.parametrize("spoil, message", [
    (lambda lines: lines[:-1], "80 points, not the 81 of the bench"),
    (lambda lines: lines + lines[-1:], "twice"),
    (lambda lines: lines[:4] + [lines[4].replace("\t2e-05", "\t2e-05x", 1)] + lines[5:], "unparsed"),
    (lambda lines: lines[:4] + [lines[4].rsplit("\t", 1)[0]] + lines[5:], "values for 13 columns"),
    (lambda lines: [line for line in lines if not line.startswith("# record")], "names no record"),
    (lambda lines: [line.replace("sha256 ", "sha256 0") for line in lines], "was not written from"),
    (lambda lines: lines[:3], "0 points, not the 81 of the bench"),
    (lambda lines: lines[:2], "lacks its column names"),
])
def test_spoilt_table_fails(record, tmp_path, spoil, message):
    points = {(corner, temperature, float(f"{current:.4g}")): point() for corner in ("tt", "ss", "ff")
              for temperature in (-40, 27, 125) for current in prediction.IBIAS}
    lines = prediction.table_text(points, points, record).splitlines()
    path = tmp_path / "prediction.tsv"
    path.write_text("\n".join(spoil(lines)) + "\n")
    with pytest.raises(prediction.PredictionError, match=message):
        prediction.read_table(path, record)


def test_table_of_another_record_fails(record, tmp_path):
    other = tmp_path / "other.toml"
    other.write_text(record.path.read_text() + "\n# another record\n")
    from altogm import record as records
    points = {(corner, temperature, float(f"{current:.4g}")): point() for corner in ("tt", "ss", "ff")
              for temperature in (-40, 27, 125) for current in prediction.IBIAS}
    path = tmp_path / "prediction.tsv"
    path.write_text(prediction.table_text(points, points, records.load(other)))
    with pytest.raises(prediction.PredictionError, match="was not written from"):
        prediction.read_table(path, record)
    with pytest.raises(prediction.PredictionError, match="no .*none.tsv"):
        prediction.read_table(tmp_path / "none.tsv", record)


# THE CORE-TO-REPLICA RATIO READS THE P STACK'S CURRENT, WHICH MP7 FEEDS

def test_ratio_reads_the_p_current():
    # the N stack alone off by 2%: only the balance misses; the P stack alone off: the ratio misses too
    assert misses(point(), point(i_n=1.02e-6), TOP) == {"balance"}
    assert misses(point(), point(i_p=1.02e-6), TOP) == {"balance", "ratio"}


# THE BENCH ON ONE CORNER

@pytest.fixture(scope="module")
def one_corner(record, tmp_path_factory):
    from altogm import attempt
    structure = attempt.bias_of(record).structure
    folder = tmp_path_factory.mktemp("prediction")
    return structure, prediction.simulate(record, folder, corners=("tt",), ibias=SHORT, structure=structure)


# the range's two ends, so that each device is fitted over the span the full bench fits it on, and 1 uA
SHORT = (prediction.IBIAS[0], 1e-6, prediction.IBIAS[-1])


def test_simulate_and_predict_one_corner(record, all_tables, one_corner):
    structure, simulated = one_corner
    assert set(simulated) == {("tt", temperature, current) for temperature in (-40, 27, 125) for current in SHORT}
    predicted = prediction.predict(record, all_tables, corners=("tt",), ibias=SHORT, structure=structure)
    errors, found = prediction.compare(predicted, simulated, record["MN1"].units)
    assert {miss.figure for miss in found} <= {"gain", "gm_stack"}
    for key, run in simulated.items():
        # the core carries four times the replica's current, and the P stack's current is the N stack's
        assert run["i_p"] / run["i_replica"] == pytest.approx(4, rel=0.01)
        assert run["i_n"] == pytest.approx(run["i_p"], rel=0.01)
        assert predicted[key]["gm"] == pytest.approx(run["gm"], rel=prediction.GM_LIMIT)


def test_summary_names_each_figure_and_its_state():
    errors = {"gm": [(("tt", 27, 1e-6), 0.05), (("ss", -40, 3e-6), -0.12)],
              "gain": [(("ff", 125, 1e-7), -4.4), (("tt", 27, 1e-6), 1.0)], "gm_stack": [], "vrep": [],
              "ratio": [], "balance": []}
    found = [prediction.Miss("gain", ("ff", 125, 1e-7), 30.0, 34.4, -4.4, 3.0)]
    lines = list(prediction.summary(errors, found, {"gain": prediction.Listed(4.4, 1, 3)}))
    assert lines == ["gm: worst -12.0 % at ss, -40 C, 3 uA; within its limit",
                     "gain: worst -4.4 dB at ff, 125 C, 0.1 uA; 1 misses, listed on pending (3 points)"]
    assert str(found[0]) == "gain at ff, 125 C, 0.1 uA: predicted 30, ngspice 34.4, error -4.4 against 3"
    assert list(prediction.summary(errors, found, {}))[1].endswith("1 misses, NOT on pending")


# CASCODES

CASCODE = CASES / "cascode_record.toml"
BOLTZMANN_Q = 1.380649e-23 / 1.602176634e-19     # V/K


def cascode_structure():
    from altogm import sizing
    return sizing.Structure("cascode", (0.5, 0.2, -0.4), (5.0, 4.0))


def test_decks_of_the_structures_before_are_unchanged():
    from structure_decks import decks, held
    now, before = decks(), held()
    names = [name for name in before if name.endswith((" prediction ss", " laws"))]
    assert len(names) == 6
    for name in names:
        assert now[name] == before[name], name


@pytest.mark.parametrize("temperature", [-40, 27, 125])
def test_cascode_gates_by_hand(temperature):
    # vcn = vm + 5 UT and vcp = vm - 4 UT, UT = kT/q
    ut = BOLTZMANN_Q * (temperature + 273.15)
    lines = prediction.law_lines(cascode_structure(), temperature)
    assert len(lines) == 3 and lines[0] == f"alter vfw dc = {dict(zip((-40, 27, 125), (0.5, 0.2, -0.4)))[temperature]}"
    for line, offset in zip(lines[1:], (5 * ut, 4 * ut)):
        name, value = line.removeprefix("alter ").split(" dc = ")
        assert name in ("vcasn", "vcasp")
        assert float(value) == pytest.approx(offset, rel=1e-5)


def test_cascode_prediction_deck():
    from altogm import record as records
    record = records.load(CASCODE)
    deck = prediction.bench_deck(record, "ff", "LIB", structure=cascode_structure())
    lines = deck.splitlines()
    assert lines.index("XMN14 vm vcn yn 0 sky130_fd_pr__nfet_01v8_lvt w=8.0 l=0.35 nf=1 ad=1.36 as=1.36 pd=8.34 "
                       "ps=8.34") > lines.index(next(line for line in lines if line.startswith("XMN4 yn vm xn 0 ")))
    assert any(line.startswith("XMP12 vm vcp yp vnw sky130_fd_pr__pfet_01v8_lvt w=8.0 l=1.0 ") for line in lines)
    assert any(line.startswith("XMP4 yp vm xp vnw ") for line in lines)
    # the gates follow vm through ideal sources, set apart by the alter lines
    for source in ("ecn vcnx 0 vm 0 1", "vcasn vcn vcnx dc 0", "ecp vcpx 0 vm 0 1", "vcasp vcpx vcp dc 0"):
        assert source in lines
    assert "x1 in1 out1 vbn vbp vpos1 vnw vcn vcp s1 transconductor" in lines
    assert "x2 in2 out2 vbn vbp vpos2 vnw vcn vcp 0 transconductor" in lines
    assert deck.count("alter vcasn dc =") == deck.count("alter vcasp dc =") == 3
    assert " m=" not in deck


def test_laws_deck_of_a_cascode_record():
    from altogm import letter_laws, record as records
    deck = letter_laws.sweep_deck(records.load(CASCODE), "LIB", cascode_structure())
    assert "x1 in1 out1 vbn vbp vpos vnw vcn vcp s1 transconductor" in deck.splitlines()
    assert deck.count("alter vcasn dc =") == 1


def test_replica_refuses_a_structure_the_record_does_not_take(record):
    from altogm import record as records, sizing
    with pytest.raises(prediction.PredictionError, match="transconductor.cascodes is true"):
        prediction.replica_lines(records.load(CASCODE), sizing.Structure("body", (0.5, 0.2, -0.4)))
    with pytest.raises(prediction.PredictionError, match="transconductor.cascodes is false"):
        prediction.replica_lines(records.load(CASES / "body_record.toml"), cascode_structure())
    with pytest.raises(prediction.PredictionError, match="transconductor.p_well is 'vnw'"):
        prediction.bench_deck(records.load(CASES / "body_record.toml"), "ss", "LIB")


def test_cascode_record_on_the_prediction_bench(tmp_path):
    from altogm import record as records
    record = records.load(CASCODE)
    simulated = prediction.simulate(record, tmp_path, corners=("ff",), ibias=SHORT, structure=cascode_structure())
    assert set(simulated) == {("ff", temperature, current) for temperature in (-40, 27, 125) for current in SHORT}
    for run in simulated.values():
        assert run["i_p"] / run["i_replica"] == pytest.approx(4, rel=prediction.RATIO_LIMIT)
        assert run["i_n"] == pytest.approx(run["i_p"], rel=0.01)
        assert run["gm"] > 0 and run["g_out"] > 0
