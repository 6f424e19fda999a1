import math

import pytest

from altogm import attempt, devices, record as records, sizing
from conftest import CASES, RECORD, ROOT

CORNER, VDD = "tt", 1.5
BIAS = attempt.Bias(sizing.Structure("regulated"), 5.0, 1.25, 0.0)
TABLE = ROOT / "build" / "attempt" / "attempt.tsv"


# LOG PARSING

def log_lines(skip=None, garble=None, extra=None):
    lines = []
    for temperature in devices.TEMPERATURES:
        for current in attempt.IBIAS:
            point = f"{CORNER} {VDD} {temperature} {current:.4g}"
            op = [0.8, 0.4, 0.8, 0.3, 0.3, -1.2 * current, current / 4, current, current, 3e-8, 2e-8, 0.0]
            kinds = [("op", op), ("ac", [20 * current, 10 * current, 0.2 * current])]
            if current == attempt.GAIN_POINT:
                kinds.append(("integrator", [1.6e6, -90.5, -1.0]))
            for kind, values in kinds:
                if (kind, temperature, current) == skip:
                    continue
                text = " ".join(f"{value:.6g}" for value in values)
                if (kind, temperature, current) == garble:
                    text = text.replace(text.split()[1], "nan(ind)", 1)
                lines.append(f"altogm {kind} {point} {text}")
    return "\n".join(lines + (extra or [])) + "\n"


def test_parse_reads_every_point():
    points = attempt.parse_log(log_lines(), CORNER, VDD)
    assert len(points) == len(devices.TEMPERATURES) * len(attempt.IBIAS)
    figures = points[CORNER, VDD, 27, attempt.GAIN_POINT]
    assert figures["phase_deg"] == -90.5
    # ngspice's source currents point into the supply, the bench's figures out of it
    assert figures["i_vdd"] == pytest.approx(1.2 * attempt.GAIN_POINT)


@pytest.mark.parametrize("kind", ["op", "ac", "integrator"])
def test_parse_refuses_a_missing_point(kind):
    with pytest.raises(attempt.AttemptError, match=f"no {kind} figures"):
        attempt.parse_log(log_lines(skip=(kind, 125, attempt.GAIN_POINT)), CORNER, VDD)


def test_parse_refuses_a_garbled_figure():
    with pytest.raises(attempt.AttemptError, match="unparsed|not finite"):
        attempt.parse_log(log_lines(garble=("op", -40, attempt.IBIAS[0])), CORNER, VDD)


def test_parse_refuses_a_short_line():
    extra = [f"altogm ac {CORNER} {VDD} 27 {attempt.IBIAS[0]:.4g} 1e-6 1e-6"]
    with pytest.raises(attempt.AttemptError, match="2 figures where 3"):
        attempt.parse_log(log_lines(extra=extra), CORNER, VDD)


def test_parse_refuses_a_doubled_point():
    doubled = log_lines().splitlines()[0]
    with pytest.raises(attempt.AttemptError, match="printed twice"):
        attempt.parse_log(log_lines(extra=[doubled]), CORNER, VDD)


def test_parse_refuses_a_point_not_asked_for():
    extra = [f"altogm ac {CORNER} {VDD} 85 1e-06 1e-6 1e-6 1e-8"]
    with pytest.raises(attempt.AttemptError, match="did not ask for"):
        attempt.parse_log(log_lines(extra=extra), CORNER, VDD)


def test_parse_refuses_an_empty_log():
    with pytest.raises(attempt.AttemptError, match="no ac and op figures"):
        attempt.parse_log("", CORNER, VDD)


# FIGURES

def test_figures_against_hand_values():
    points = attempt.parse_log(log_lines(), CORNER, VDD)
    found = attempt.figures(points, BIAS)
    figure = next(item for item in found if item["temperature"] == 27)
    # gm is 20 Ibias and g_out 0.2 Ibias at every point: 40 dB and a flat gm/Ibias
    assert figure["gain_db"] == pytest.approx(40.0)
    assert figure["spread_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figure["share_p"] == pytest.approx(0.5)
    # 1.2 uA simulated, plus the follower's 2/8 and the regulator's 1/16 of Ibias
    assert figure["supply_ua"] == pytest.approx(1.2 + 0.25 + 0.0625)
    assert figure["lead_finite_gain"] == pytest.approx(math.degrees(math.atan(0.01)))
    assert figure["lead_core"] == pytest.approx(-0.5 - math.degrees(math.atan(0.01)))
    assert figure["replica_error_top"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("error, holds", [(-0.0199, True), (-0.0201, False), (0.05, True)])
def test_works_at_the_replica_limit(error, holds):
    figure = {"replica_error_top": error, "follower_error_top": 0.0}
    assert attempt.works(figure) == holds


@pytest.mark.parametrize("error, holds", [(0.0049, True), (0.0051, False), (-0.0051, False)])
def test_works_at_the_follower_limit(error, holds):
    figure = {"replica_error_top": 0.0, "follower_error_top": error}
    assert attempt.works(figure) == holds


@pytest.mark.parametrize("values", [(1.0, 3.0), (3.0, 1.0)])
def test_worst_in_both_orders(values):
    found = [{"name": index, "value": value} for index, value in enumerate(values)]
    assert attempt.worst(found, "value")["value"] == 3.0
    assert attempt.worst(found, "value", least=True)["value"] == 1.0


def test_worst_takes_the_first_of_a_tie():
    found = [{"name": "first", "value": 2.0}, {"name": "second", "value": 2.0}]
    assert attempt.worst(found, "value")["name"] == "first"
    assert attempt.worst(found, "value", least=True)["name"] == "first"


def test_worst_refuses_nothing():
    with pytest.raises(attempt.AttemptError, match="no figures"):
        attempt.worst([], "value")


@pytest.mark.parametrize("ugfs", [(1.0e6, 1.05e6, 1.02e6), (1.05e6, 1.0e6, 1.02e6)])
def test_ugf_drift_both_orders(ugfs):
    found = [{"corner": "tt", "temperature": 27, "ugf_hz": value} for value in ugfs]
    assert attempt.ugf_drift(found)["tt", 27] == pytest.approx(5.0)


def test_ugf_drift_refuses_one_supply():
    with pytest.raises(attempt.AttemptError, match="one supply only"):
        attempt.ugf_drift([{"corner": "tt", "temperature": 27, "ugf_hz": 1e6}])


# RECORD

def test_bias_of_the_committed_record():
    bias = attempt.bias_of(records.load(RECORD))
    assert bias.structure.name in sizing.STRUCTURES
    assert bias.mp7_w > 0


@pytest.mark.parametrize("old, new, message", [
    ('name = "body"', 'name = "loop"', "structure.name 'loop'"),
    ("forward_m40c_v", "forward_cold_v", "structure.forward_m40c_v"),
    ("[bias_generator.MP7]", "[bias_generator.MP7x]", "bias_generator.MP7.w"),
])
def test_bias_of_a_bad_record(tmp_path, old, new, message):
    text = RECORD.read_text()
    assert old in text
    path = tmp_path / "gm_cell.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(attempt.AttemptError, match=message):
        attempt.bias_of(records.load(path))


def test_bias_of_a_record_without_structure():
    with pytest.raises(attempt.AttemptError, match="missing key 'structure.name'"):
        attempt.bias_of(records.load(CASES / "first_cut.toml"))


# THE CHOSEN POINT ON THE SCHEMATIC (make attempt)

def chosen_point():
    if not TABLE.is_file():
        pytest.fail(f"no {TABLE}; `make attempt` writes it")
    lines = [line for line in TABLE.read_text().splitlines() if not line.startswith("#")]
    names = lines[0].split("\t")
    rows = []
    for line in lines[1:]:
        values = line.split("\t")
        rows.append({name: (value if name == "corner" else float(value)) for name, value in zip(names, values)})
    return rows


def test_stacks_phase_read_twice():
    # the integrator's phase less its finite-gain lead, against the held core's own phase at the same frequency
    for row in chosen_point():
        assert row["lead_core"] == pytest.approx(row["core_deg"], abs=0.1), row


# COMMAND LINE

@pytest.mark.parametrize("extra, message", [
    (["--record", str(CASES / "first_cut.toml")], "missing key 'structure.name'"),
    (["--corners", "tt,sf"], "unknown corner sf"),
    (["--record", str(CASES / "garbled.toml")], "garbled design record"),
])
def test_cli_refuses_bad_input(tmp_path, capsys, extra, message):
    from altogm import cli
    assert cli.main(["attempt", "--out", str(tmp_path / "run")] + extra) == 2
    assert message in capsys.readouterr().err
    assert not (tmp_path / "run").exists()
