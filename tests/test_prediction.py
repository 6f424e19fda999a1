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
    pending.write_text("# heading\ndesign:prediction:gain   reason\ndesign:tables   reason\n")
    assert prediction.listed_figures(pending) == {"gain"}
    pending.write_text("design:prediction:*   reason\n")
    with pytest.raises(prediction.PredictionError, match="every figure"):
        prediction.listed_figures(pending)
    with pytest.raises(prediction.PredictionError, match="no pending list"):
        prediction.listed_figures(tmp_path / "none")


def test_bench_deck_holds_the_record(record):
    deck = prediction.bench_deck(record, "ss", "LIB")
    assert deck.startswith("* altogm prediction bench, corner ss")
    assert ".lib LIB ss" in deck
    assert f"w={record['MP2'].w} l={record['MP2'].l}" in deck
    assert deck.count("ac lin 1 1 1") == len(prediction.IBIAS) * 3
    assert " m=" not in deck


# THE WINDOW'S TWO ENDS AGAINST THE SCHEMATIC RUN

def test_window_ends_against_the_prediction_bench(record):
    import tomllib
    table = ROOT / "build" / "prediction" / "prediction.tsv"
    if not table.is_file():
        pytest.fail(f"no {table}: run `make predict` first")
    rows = [line.split("\t") for line in table.read_text().splitlines() if not line.startswith("#")]
    names, rows = rows[0], rows[1:]
    found = {(row[0], int(row[1]), float(row[2])): dict(zip(names, row)) for row in rows}
    window = tomllib.loads(record.path.read_text())["window"]
    high = found["ss", -40, 3e-6]
    assert float(high["vrep_ngspice"]) == pytest.approx(window["vrep_high_v"], abs=prediction.VREP_LIMIT)
    low = found["ff", 125, 1e-6]
    assert 20 * math.log10(float(low["gain_ngspice"])) == pytest.approx(window["gain_low_db"],
                                                                        abs=prediction.GAIN_LIMIT_DB)
