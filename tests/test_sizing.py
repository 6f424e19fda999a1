import numpy as np
import pytest

from altogm import cli, sizing
from conftest import FIRST_CUT, ROOT

TABLES = ROOT / "build" / "tables"


@pytest.mark.parametrize("low, high", [(0.1e-6, 3e-6), (0.2e-6, 1e-6), (0.1e-6, 0.1000001e-6)])
def test_request_in_range(low, high):
    # the range's own ends are in range, and every point that the sizing then takes lies within the request
    assert sizing.check_request(low, high) is None
    points = sizing.ibias_points(low, high)
    assert points.min() == pytest.approx(low) and points.max() == pytest.approx(high)


@pytest.mark.parametrize("low, high, message", [
    (0.099e-6, 3e-6, "outside"),
    (0.1e-6, 3.01e-6, "outside"),
    (3e-6, 0.1e-6, "reversed"),
    (1e-6, 1e-6, "reversed"),
    (None, 3e-6, "not two numbers"),
    (float("nan"), 3e-6, "not two numbers"),
])
def test_bad_request_fails(low, high, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.check_request(low, high)


def test_flatness_points_hold_one_microamp():
    points = sizing.ibias_points(0.1e-6, 3e-6)
    assert len(points) == sizing.FLATNESS_POINTS + 1
    assert np.isclose(points, 1e-6).any()
    assert points[0] == pytest.approx(0.1e-6) and points[-1] == pytest.approx(3e-6)


@pytest.fixture
def earlier(tmp_path):
    path = tmp_path / "gm_cell.toml"
    path.write_text(FIRST_CUT.read_text())
    return path


@pytest.mark.parametrize("arguments, message", [
    (["--ibias", "0.05,3"], "outside the 0.1 to 3 uA"),
    (["--ibias", "0.1,3.5"], "outside the 0.1 to 3 uA"),
    (["--ibias", "3,0.1"], "reversed"),
    (["--kit", "nokit"], "kit 'nokit'"),
    (["--tables", "MISSING"], "no tables directory"),
])
@pytest.mark.parametrize("command", ["size", "window"])
def test_bad_input_leaves_the_record(command, arguments, message, earlier, tmp_path, capsys):
    arguments = [str(tmp_path / "none") if item == "MISSING" else item for item in arguments]
    before = earlier.read_text()
    assert cli.main([command, "--tables", str(TABLES), "--out", str(earlier)] + arguments) == 2
    assert message in capsys.readouterr().err
    assert earlier.read_text() == before


def test_garbled_range_fails(capsys):
    with pytest.raises(SystemExit):
        cli.main(["size", "--ibias", "0.1-3"])
    assert "not two currents" in capsys.readouterr().err


def test_table_of_another_kit_fails(tmp_path, earlier, capsys):
    import shutil
    folder = tmp_path / "tables"
    shutil.copytree(TABLES, folder, ignore=shutil.ignore_patterns("runs"))
    path = folder / "nfet_01v8_lvt_tt_27C.tsv"
    path.write_text(path.read_text().replace("# kit: sky130A", "# kit: nokit", 1))
    before = earlier.read_text()
    assert cli.main(["size", "--tables", str(folder), "--out", str(earlier)]) == 2
    assert "kit nokit" in capsys.readouterr().err
    assert earlier.read_text() == before


def sized_parts(data):
    """Every W, L and unit count, the structure and well law, and each predicted row of a record's TOML."""
    parts = {"structure": data["structure"], "units": data["transconductor"]["units"]}
    for name in ("MN1", "MN2", "MP1", "MP2"):
        parts[name] = {key: data["transconductor"][name][key] for key in ("model", "w", "l")}
    for name, entry in data["bias_generator"].items():
        parts[name] = {key: entry[key] for key in ("model", "w", "l", "units") if key in entry}
    for name, row in data["predicted"].items():
        parts["predicted." + name] = {key: row[key] for key in ("value", "corner", "meets")}
    return parts


def test_committed_record_is_the_sized_one(record):
    import tomllib
    built = ROOT / "build" / "design" / "gm_cell.toml"
    if not built.is_file():
        pytest.fail(f"no {built}: `make` sizes the cells there")
    committed = tomllib.loads(record.path.read_text())
    rebuilt = tomllib.loads(built.read_text())
    assert committed["request"]["ibias_ua"] == [0.1, 3]
    assert record.path.read_text().startswith("# Written by `altogm size`")
    assert set(committed["predicted"]) == {"supply_current", "gm_flatness", "dc_gain", "phase_at_ugf",
                                           "ugf_supply_drift", "offset_3sigma"}
    ours, theirs = sized_parts(committed), sized_parts(rebuilt)
    assert sorted(ours) == sorted(theirs)
    for key in ours:
        assert ours[key] == theirs[key], f"{key}: committed {ours[key]}, rebuilt {theirs[key]}"


def test_committed_predictions_follow_from_its_sizes(record, all_tables, avt):
    # the committed sizes evaluated again give the committed rows to the record's four digits
    import tomllib
    data = tomllib.loads(record.path.read_text())
    structure = sizing.Structure(data["structure"]["name"], tuple(
        data["structure"][f"forward_{sizing.temperature_key(t)}_v"] for t in (-40, 27, 125)))
    size = lambda name: (record[name].w, record[name].l)
    result = sizing.Result(size("MN1"), size("MN2"), size("MP1"), size("MP2"), record["MN1"].units, structure)
    _, rows = sizing.evaluate(all_tables, result, 0.1e-6, 3e-6, avt)
    for name, row in rows.items():
        written = data["predicted"][name]
        assert written["value"] == pytest.approx(row["value"], rel=1e-3), name
        assert (written["corner"], written["meets"]) == (row["corner"], row["meets"]), name


# STRUCTURES

def test_unknown_structure_fails():
    with pytest.raises(sizing.SizingError, match="structure 'loop'"):
        sizing.Structure("loop")


def test_well_laws_lie_on_the_vsb_step():
    from altogm import devices
    laws = sizing.well_laws("body")
    assert len(laws) == len(sizing.WELL_COLD) * len(sizing.WELL_HOT)
    # 0.5 V at -40 C and -0.6 V at 125 C pass 0.053 V at 27 C, which rounds to 0.1 V
    assert sizing.Structure("body", (0.5, 0.1, -0.6)) in laws
    for law in laws:
        assert law.forward(-40) > law.forward(27) > law.forward(125)
        for value in law.well:
            # each forward bias is a whole number of steps, and the tables hold its VSB (the negative of it)
            assert value / sizing.WELL_STEP == pytest.approx(round(value / sizing.WELL_STEP), abs=1e-9)
            assert any(step == pytest.approx(-value, abs=1e-9) for step in devices.VSB)
    assert laws[0].p_well == "vnw" and laws[0].regulated


@pytest.mark.parametrize("well, message", [((0.5, -0.6), "one value at each"), ((0.4, 0.0, -0.4, 0.0), "one value")])
def test_well_law_needs_each_temperature(well, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.Structure("body", well)


def test_well_law_refuses_another_temperature():
    with pytest.raises(sizing.SizingError, match="not at 85 C"):
        sizing.Structure("body", (0.4, 0.0, -0.4)).forward(85)


def test_structures_by_hand():
    letter, regulated, body = (sizing.Structure(name) for name in ("letter", "regulated", "body"))
    assert (letter.p_well, letter.regulated, letter.mirror, letter.mn8_units) == (
        "vpos", False, ("pfet_01v8_lvt", 80.0, 8.0), 3)
    assert (regulated.p_well, regulated.regulated, regulated.mirror, regulated.mn8_units) == (
        "vpos", True, ("pfet_01v8_lvt", 4.0, 8.0), 2)
    assert (body.p_well, body.regulated, body.mirror, body.mn8_units) == ("vnw", True, ("pfet_01v8_lvt", 4.0, 8.0), 2)
    assert sizing.well_laws("letter") == [letter] and sizing.well_laws("regulated") == [regulated]


def test_supply_branches_by_structure():
    # Ibias/8 into MP8, Ibias/4 into MP9, 3/8 for the follower and Ibias for the core
    assert sum(sizing.supply_branches(sizing.Structure("letter")).values()) == pytest.approx(1.75)
    # MP9 into the reference diode, the replica's own Ibias/4 through MP10, the replica loop's budget, and the
    # follower's tail at 2/8 in place of 3/8
    assert sum(sizing.supply_branches(sizing.Structure("regulated")).values()) == pytest.approx(
        1.75 + 0.25 + 1 / 16 - 1 / 8)
    assert sum(sizing.supply_branches(sizing.Structure("body", (0.4, 0.0, -0.4))).values()) == pytest.approx(
        1.9375 + 1 / 32)


def test_cli_refuses_an_unknown_structure(capsys):
    with pytest.raises(SystemExit):
        cli.main(["size", "--structure", "loop", "--tables", str(TABLES), "--out", "/dev/null"])
    assert "invalid choice: 'loop'" in capsys.readouterr().err


def stack(**changes):
    values = dict(voltage=np.zeros((1, 1)), middle=np.zeros((1, 1)), gm=np.zeros((1, 1)), gm_triode=np.zeros((1, 1)),
                  gs=np.array([[6e-6]]), gd=np.array([[4e-6]]), g_out=np.zeros((1, 1)), gm_upper=np.array([[5e-6]]),
                  c_middle=np.array([[50e-15]]), c_source=np.array([[100e-15]]), c_drain=np.array([[60e-15]]))
    values.update(changes)
    return sizing.Stack(**values)


def test_admittance_at_low_frequency_is_the_stack_gm():
    # gm_upper gd / (gd + gs) = 5 * 4 / 10 uS
    assert sizing.Stack.admittance(stack(), 1.0, 0)[0] == pytest.approx(2e-6, rel=1e-6)


def test_admittance_of_the_drain_charge_alone_by_hand():
    omega = 2 * np.pi * 1e6
    # no source charge and a stiff middle node: Y = gm_u gd/(gd+gs) - j omega cd (1 - gs/gm_u * gm_u/(gd+gs))
    y = sizing.Stack.admittance(stack(c_source=np.array([[0.0]]), c_middle=np.array([[0.0]])), omega, 0)[0]
    assert y.real == pytest.approx(2e-6, rel=1e-9)
    assert y.imag == pytest.approx(-omega * 60e-15 * (1 - 6 / 10), rel=1e-9)


# FLATNESS POINTS

def test_flatness_points_are_eight_and_both_benches_take_them():
    from altogm import attempt, prediction
    points = sizing.flatness_points(*sizing.IBIAS_LIMITS)
    assert len(points) == sizing.FLATNESS_POINTS == 8
    currents = sizing.ibias_points(*sizing.IBIAS_LIMITS)
    columns = sizing.flat_columns(currents, *sizing.IBIAS_LIMITS)
    assert len(columns) == 8 and np.allclose(currents[columns], points)
    # the attempt bench takes the same eight from the prediction bench's rounded currents
    assert len(attempt.FLAT_POINTS) == 8
    assert np.allclose(attempt.FLAT_POINTS, points, rtol=1e-3)
    assert set(attempt.FLAT_POINTS) <= set(prediction.IBIAS)


def test_flat_columns_refuse_currents_without_every_point():
    currents = sizing.ibias_points(*sizing.IBIAS_LIMITS)
    with pytest.raises(sizing.SizingError, match="lack some of the 8"):
        sizing.flat_columns(np.delete(currents, 3), *sizing.IBIAS_LIMITS)


@pytest.mark.parametrize("values", [(20.0, 25.0, 22.0), (25.0, 20.0, 22.0), (22.0, 20.0, 25.0)])
def test_spread_by_hand_in_every_order(values):
    assert sizing.spread_pct(values) == pytest.approx(25.0)


def test_spread_of_one_value_fails():
    with pytest.raises(sizing.SizingError, match="two currents"):
        sizing.spread_pct([20.0])


def test_finite_gain_is_a_lead():
    # 40 dB: atan(1/100) = +0.573 degrees, a lead
    assert sizing.finite_gain_lead(100.0) == pytest.approx(0.57294, rel=1e-4)
    assert sizing.finite_gain_lead(10.0) == pytest.approx(5.7106, rel=1e-4)


def test_corner_points_hold_every_temperature():
    from altogm import devices
    points = sizing._corner_points(devices.CORNERS)
    assert len(points) == len(set(points)) == 9
    assert {temperature for _, temperature in points} == {-40, 27, 125}
    assert {corner for corner, _ in points} == {"tt", "ss", "ff"}


# THE PRIORITY

GAIN = ("dc_gain", (-40.0,), 0.5)
PHASE = ("phase_at_ugf", (2.0, 3.0), 0.2)


def chain_of(*rows):
    return tuple((name, np.asarray(badness, dtype=float), limits, tie) for (name, limits, tie), badness in rows)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_priority_holds_the_gain_target(order):
    # two sizings reach 40 dB: the flatter one wins; the one under 40 dB is left out though it is flattest
    gain = np.array([-41.0, -40.5, -39.0])[list(order) + [2]]
    spread = np.array([30.0, 20.0, 5.0])[list(order) + [2]]
    pick, short = sizing.choose(np.ones(3, bool), chain_of((GAIN, gain)), spread)
    assert pick == (order.index(1),) and short == []


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_priority_falls_back_to_the_second_limit(order):
    # no sizing within 2 degrees, so 3 degrees holds; the one outside 3 is left out
    phase = np.array([2.5, 3.5])[list(order)]
    spread = np.array([30.0, 10.0])[list(order)]
    pick, short = sizing.choose(np.ones(2, bool), chain_of((PHASE, phase)), spread)
    assert phase[pick] == 2.5 and short == []


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_priority_tie_band(order):
    # no sizing reaches 40 dB: 35.0 and 34.6 dB lie within the 0.5 dB band of the best, 34.4 dB does not
    gain = -np.array([35.0, 34.6, 34.4])[list(order)]
    spread = np.array([40.0, 30.0, 10.0])[list(order)]
    pick, short = sizing.choose(np.ones(3, bool), chain_of((GAIN, gain)), spread)
    assert -gain[pick] == 34.6 and short == ["dc_gain"]


def test_priority_tie_band_just_past_its_edge():
    gain = -np.array([35.0, 34.5 - 1e-9, 34.5 + 1e-9])
    spread = np.array([40.0, 10.0, 20.0])
    pick, _ = sizing.choose(np.ones(3, bool), chain_of((GAIN, gain)), spread)
    assert pick == (2,)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_priority_takes_only_working_sizings(order):
    works = np.array([True, False])[list(order)]
    spread = np.array([30.0, 10.0])[list(order)]
    pick, _ = sizing.choose(works, chain_of((GAIN, -np.array([41.0, 45.0])[list(order)])), spread)
    assert works[pick]


def test_priority_rows_in_turn():
    # the gain keeps sizings 0 and 1; then the phase keeps 1, though sizing 2 is the flattest of all
    gain = -np.array([41.0, 40.5, 30.0])
    phase = np.array([2.5, 1.5, 0.5])
    spread = np.array([10.0, 30.0, 5.0])
    pick, short = sizing.choose(np.ones(3, bool), chain_of((GAIN, gain), (PHASE, phase)), spread)
    assert pick == (1,) and short == []


def test_priority_without_a_working_sizing_fails():
    with pytest.raises(sizing.SizingError, match="no sizing works"):
        sizing.choose(np.zeros(2, bool), chain_of((GAIN, [-41.0, -42.0])), np.array([1.0, 2.0]))


# EACH ROW'S WORST CORNER

def figure(corner, temperature, **values):
    base = {"spread_pct": 20.0, "gain_db": 42.0, "phase_error_deg": -1.0, "drift_pct": 3.0, "offset_3sigma_mv": 7.0}
    return {"corner": corner, "temperature": temperature, **base, **values}


@pytest.mark.parametrize("key, row, worse, better, shown", [
    ("spread_pct", "gm_flatness", 30.0, 20.0, 30.0),
    ("gain_db", "dc_gain", 39.0, 42.0, 39.0),
    ("phase_error_deg", "phase_at_ugf", -2.5, 1.5, -92.5),
    ("phase_error_deg", "phase_at_ugf", 2.5, -1.5, -87.5),
    ("drift_pct", "ugf_supply_drift", 4.5, 3.0, 4.5),
    ("offset_3sigma_mv", "offset_3sigma", 9.0, 7.0, 9.0),
])
@pytest.mark.parametrize("first", [True, False])
def test_rows_take_the_worst_corner_in_both_orders(key, row, worse, better, shown, first):
    figures = [figure("ff", 125, **{key: worse}), figure("tt", 27, **{key: better})]
    if not first:
        figures.reverse()
    rows = sizing.rows_of(figures, sizing.Structure("body"))
    assert rows[row]["value"] == pytest.approx(shown)
    assert rows[row]["corner"] == "ff, 125 C"


@pytest.mark.parametrize("value, meets", [(15.0, True), (15.001, False)])
def test_flatness_row_just_past_its_limit(value, meets):
    rows = sizing.rows_of([figure("tt", 27, spread_pct=value)], sizing.Structure("body"))
    assert rows["gm_flatness"]["meets"] == meets


def test_rows_of_no_figures_fail():
    with pytest.raises(sizing.SizingError, match="no figures"):
        sizing.rows_of([], sizing.Structure("body"))


# STACKS

def test_forward_well_bias_lowers_the_p_stack(all_tables):
    # forward bias of the well lowers the pfets' VT and so the P composite diode's voltage; reverse raises it
    table = all_tables["pfet_01v8_lvt", "tt", 27]
    currents = np.array([0.1e-6, 1e-6, 3e-6])
    pair = [((8.0, 4.0), (64.0, 4.0))]
    voltage = {forward: sizing.stack_figures(table, pair, currents, 4, {}, every_current=True,
                                             forward=forward).voltage[0, 1]
               for forward in (0.3, 0.0, -0.3)}
    assert voltage[0.3] < voltage[0.0] - 0.05
    assert voltage[-0.3] > voltage[0.0] + 0.02


def test_stack_figures_at_the_gain_current_only(all_tables):
    table = all_tables["nfet_01v8_lvt", "tt", 27]
    currents = sizing.ibias_points(*sizing.IBIAS_LIMITS)
    stack = sizing.stack_figures(table, [((32.0, 0.35), (4.0, 4.0))], currents, 4, {})
    at = int(np.argmin(np.abs(currents - sizing.GAIN_IBIAS)))
    assert np.isfinite(stack.g_out[0, at]) and np.isnan(np.delete(stack.g_out[0], at)).all()
    # the stack's gm with the input on the saturated device is weighted by the triode device's conductance
    assert stack.gm[0, at] == pytest.approx(stack.gm_upper[0, at] * stack.gd[0, at]
                                            / (stack.gd[0, at] + stack.gs[0, at]))


# SEARCH ON FOUR CANDIDATES

@pytest.fixture(scope="module")
def four(all_tables, avt):
    import tomllib
    case = tomllib.loads((ROOT / "tests" / "cases" / "search_four.toml").read_text())
    options = [tuple(tuple(device) for device in pair) for pair in case["candidates"]]
    result = sizing.search(all_tables, 0.1e-6, 3e-6, avt, report=lambda line: None, structure=case["structure"],
                           options=options)
    return case, options, result


def test_search_picks_the_worked_winner(four):
    case, options, result = four
    winner = case["winner"]
    assert (result.lower_n, result.upper_n) == options[winner["n"]]
    assert (result.lower_p, result.upper_p) == options[winner["p"]]
    assert result.structure.well == tuple(winner["well"])
    assert result.window["short_of"] == winner["short_of"]
    assert result.window["vrep_high_at"] == winner["vrep_high_at"]
    assert result.window["candidates"] == 9 * 4 * 4


def test_search_figures_against_evaluate(four, all_tables, avt):
    # the search's arrays and evaluate's single sizing are two routes to the same figures
    _, _, result = four
    figures, rows = sizing.evaluate(all_tables, result, 0.1e-6, 3e-6, avt)
    window = result.window
    assert window["gain_low_db"] == pytest.approx(rows["dc_gain"]["value"], abs=0.01)
    assert window["spread_pct"] == pytest.approx(rows["gm_flatness"]["value"], abs=0.01)
    assert window["offset_3sigma_mv"] == pytest.approx(rows["offset_3sigma"]["value"], abs=0.01)
    assert window["vrep_high"] == pytest.approx(max(item["vrep_top"] for item in figures), abs=1e-4)
    # the search takes the angle of the two stacks' sum, evaluate weights each stack's angle by its share
    assert window["phase_error_deg"] == pytest.approx(abs(rows["phase_at_ugf"]["value"] + 90), abs=0.1)
    assert window["headroom"] == pytest.approx(sizing.VDD_MIN - window["room"] - window["vrep_high"])


def test_search_refuses_no_candidates(all_tables, avt):
    with pytest.raises(sizing.SizingError, match="no stack candidates"):
        sizing.search(all_tables, 0.1e-6, 3e-6, avt, report=lambda line: None, options=[])


def test_record_of_the_small_search_loads(four, all_tables, avt, tmp_path):
    from altogm import attempt, record as records
    _, _, result = four
    figures, rows = sizing.evaluate(all_tables, result, 0.1e-6, 3e-6, avt)
    limits = {name: result.window[f"{name.lower()}_leak_limit"] for name in sizing.pass_devices(result)}
    leaks = {"MP7": (limits["MP7"] * 0.5, 1.8, 1.4), "MP10": (limits["MP10"] * 1.5, 1.8, 1.4)}
    text = sizing.record_text(result, figures, rows, sizing.filter_corners(all_tables), leaks, 0.1e-6, 3e-6,
                              "sky130A", "build/tables")
    path = tmp_path / "gm_cell.toml"
    path.write_text(text)
    record = records.load(path)
    assert (record["MN1"].w, record["MN1"].l, record["MP2"].w, record["MP2"].l) == (32.0, 0.35, 64.0, 4.0)
    bias = attempt.bias_of(record)
    assert bias.structure == result.structure and bias.mp7_w == result.window["mp7_w"]
    import tomllib
    data = tomllib.loads(text)
    assert data["bias_generator"]["MP7"]["leakage_meets"] is True
    assert data["bias_generator"]["MP10"]["leakage_meets"] is False
    assert data["window"]["vrep_high_at"] == "ss, -40 C, Ibias 3 uA"


# EVALUATE AT TWO CORNERS

@pytest.fixture(scope="module")
def two_corners(record, all_tables, avt):
    size = lambda name: (record[name].w, record[name].l)
    result = sizing.Result(size("MN1"), size("MN2"), size("MP1"), size("MP2"), 4, sizing.Structure("body", (0.5, 0.2, -0.2)))
    return result, *sizing.evaluate(all_tables, result, 0.1e-6, 3e-6, avt, corners=("tt", "ff"))


def test_evaluate_holds_every_temperature_of_its_corners(two_corners):
    _, figures, rows = two_corners
    assert sorted((item["corner"], item["temperature"]) for item in figures) == sorted(
        (corner, temperature) for corner in ("tt", "ff") for temperature in (-40, 27, 125))


def test_evaluate_phase_parts_by_hand(two_corners):
    _, figures, _ = two_corners
    for item in figures:
        leads = item["phase_leads"]
        gain = 10 ** (item["gain_db"] / 20)
        assert leads["finite_gain"] == pytest.approx(np.degrees(np.arctan(1 / gain)), rel=1e-9)
        assert leads["finite_gain"] > 0
        assert item["phase_error_deg"] == pytest.approx(sum(leads.values()))
        assert item["ugf_hz"] == pytest.approx(item["gm_per_ibias"] * 1e-6 / (2 * np.pi * sizing.LOAD_F))
        assert item["vrep"] == pytest.approx(item["stack_n"] + item["stack_p"])


def test_evaluate_p_share_is_the_p_stacks(two_corners, all_tables):
    result, figures, _ = two_corners
    currents = sizing.ibias_points(*sizing.IBIAS_LIMITS)
    at = int(np.argmin(np.abs(currents - sizing.GAIN_IBIAS)))
    for item in figures:
        n = sizing._stack_at(all_tables, "n", item["corner"], item["temperature"], result, currents, {})
        p = sizing._stack_at(all_tables, "p", item["corner"], item["temperature"], result, currents, {})
        assert item["share_p"] == pytest.approx(p.gm[0, at] / (n.gm[0, at] + p.gm[0, at]))
        # the chosen sizing weights gm toward the N stack
        assert item["share_p"] < 0.2


def test_evaluate_rows_are_the_worst_figures(two_corners):
    _, figures, rows = two_corners
    assert rows["gm_flatness"]["value"] == max(item["spread_pct"] for item in figures)
    assert rows["dc_gain"]["value"] == min(item["gain_db"] for item in figures)
    assert rows["dc_gain"]["corner"] == "ff, 125 C"


# LEAKAGE ROWS

@pytest.mark.parametrize("factor, meets", [(1.0, True), (1.0001, False), (0.5, True)])
def test_leakage_row_just_past_its_limit(factor, meets):
    result = sizing.Result((1, 1), (1, 1), (1, 1), (1, 1), 4, sizing.Structure("body"),
                           window={"mp7_w": 5.0, "mp10_w": 1.25, "mp7_leak_limit": 50e-9, "mp10_leak_limit": 12.5e-9})
    leaks = {"MP7": (50e-9 * factor, 1.8, 1.4), "MP10": (1e-9, 1.2, 0.8)}
    rows = sizing.leakage_rows(result, leaks)
    assert rows["MP7"]["leakage_meets"] == meets and rows["MP10"]["leakage_meets"]
    assert rows["MP7"]["leakage_vds_v"] == 1.4


def test_leakage_row_without_its_figure_fails():
    result = sizing.Result((1, 1), (1, 1), (1, 1), (1, 1), 4, sizing.Structure("body"),
                           window={"mp7_w": 5.0, "mp10_w": 1.25, "mp7_leak_limit": 50e-9, "mp10_leak_limit": 12.5e-9})
    with pytest.raises(sizing.SizingError, match="no leakage figure of MP10"):
        sizing.leakage_rows(result, {"MP7": (1e-9, 1.8, 1.4)})


# THE RECORD'S MISSES AND THE PENDING LIST

def pending_rows():
    path = ROOT / "signoff" / "pending"
    if not path.is_file():
        pytest.fail(f"no {path}")
    return {line.split()[0]: line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")}


def test_record_misses_are_on_pending(record):
    import tomllib
    data = tomllib.loads(record.path.read_text())
    import re
    rows = pending_rows()
    for name, row in data["predicted"].items():
        if not row["meets"]:
            assert f"gm_cell:spec:{name}*" in rows, name
    leaking = {name for name, entry in data["bias_generator"].items() if entry.get("leakage_meets") is False}
    # the locked list has no key of its own for a leakage, so the design:sizing row names each device over its limit
    listed = set(re.findall(r"\b(MP\d+) \([^)]*\) off leaks", rows["design:sizing"]))
    assert leaking == listed


def test_candidates_keep_the_saturated_device_at_least_as_long():
    options = sizing.candidates()
    lengths = len(sizing.LENGTHS) * (len(sizing.LENGTHS) + 1) // 2
    assert len(options) == len(set(options)) == lengths * len(sizing.WIDTHS) ** 2 == 735
    assert all(upper[1] >= lower[1] for lower, upper in options)


def test_report_of_the_small_search(four, all_tables, avt):
    _, _, result = four
    figures, rows = sizing.evaluate(all_tables, result, 0.1e-6, 3e-6, avt)
    leaks = {"MP7": (34.8e-9, 1.8, 1.41), "MP10": (19.7e-9, 1.8, 1.41)}
    lines = list(sizing.report_lines(result, figures, rows, sizing.filter_corners(all_tables), leaks))
    assert lines[0].startswith("structure body")
    assert "window, high end: vrep 1.179 V at ss, -40 C, the greatest Ibias" in lines[2]
    assert any(line.startswith("gm_flatness") and "CAN'T MEET" in line for line in lines)
    assert any(line.startswith("dc_gain") and line.endswith("meets") for line in lines)
    assert "MP10 off leaks 19.7 nA at ff, 125 C, 1.8 V (VDS 1.41 V), against 12.5 nA: CAN'T MEET" in lines
    assert sum(line.startswith("  ") for line in lines) == 9


@pytest.mark.parametrize("dip", range(9))
def test_flat_spread_sees_each_flatness_point(dip):
    # gm/Ibias of 20 /V with 16 /V at one current: 25% at each flatness point, nothing at 1 uA, which is not one
    currents = sizing.ibias_points(*sizing.IBIAS_LIMITS)
    values = np.full(len(currents), 20.0)
    values[dip] = 16.0
    spread = sizing.flat_spread(values, currents, *sizing.IBIAS_LIMITS)
    expected = 0.0 if np.isclose(currents[dip], 1e-6) else 25.0
    assert spread == pytest.approx(expected)
    # the same along the last axis of the search's [N candidate, P candidate, Ibias] array
    grid = np.broadcast_to(values, (2, 3, len(currents)))
    assert np.allclose(sizing.flat_spread(grid, currents, *sizing.IBIAS_LIMITS, axis=2), expected)


def test_priority_holds_the_edge_of_its_tie_band_and_its_limit():
    # 34.5 dB lies exactly 0.5 dB under the best 35 dB, so it stays in the band and, being flatter, wins
    pick, _ = sizing.choose(np.ones(2, bool), chain_of((GAIN, -np.array([35.0, 34.5]))), np.array([40.0, 10.0]))
    assert pick == (1,)
    # exactly 40 dB reaches the target, so the 39.9 dB sizing is left out though it is flatter
    pick, short = sizing.choose(np.ones(2, bool), chain_of((GAIN, -np.array([40.0, 39.9]))), np.array([40.0, 10.0]))
    assert pick == (0,) and short == []
