import tomllib

import pytest

from altogm import agreement, devices, record as records, sizing
from altogm.prediction import Listed
from conftest import CASES, RECORD, ROOT

TABLE = CASES / "agreement.tsv"
TABLE_RECORD = CASES / "agreement_record.toml"     # the record that TABLE was written from, design/gm_cell.toml at 769fe02


# VARIANTS

def record_with(tmp_path, **lengths):
    """The committed record with the N stack's L set, written to tmp_path."""
    text = agreement.with_lengths(RECORD.read_text(), lengths, "# Test case: the committed record with other N lengths.")
    path = tmp_path / "source" / "gm_cell.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def same_but_the_n_lengths(source, written, lengths):
    before, after = tomllib.loads(source.read_text()), tomllib.loads(written.read_text())
    for device, length in lengths.items():
        assert after["transconductor"][device]["l"] == length
        before["transconductor"][device]["l"] = length
    assert after == before
    # every line but the first comment and the two L lines is the source's own
    changed = [number for number, (old, new) in enumerate(zip(source.read_text().splitlines(),
                                                               written.read_text().splitlines())) if old != new]
    assert len(source.read_text().splitlines()) == len(written.read_text().splitlines())
    assert changed[0] == 0 and len(changed) <= 3


@pytest.mark.parametrize("lengths, expected", [
    # MN1 moves up; MN2 is at the top of LENGTHS and moves down
    ({"MN1": 0.35, "MN2": 4.0}, {"one_step": (0.5, 2.0), "two_steps": (1.0, 1.0)}),
    # MN1 at 2 um has no second step up and moves down; MN2 at 1 um moves up
    ({"MN1": 2.0, "MN2": 1.0}, {"one_step": (1.0, 2.0), "two_steps": (0.5, 4.0)}),
    # the top of LENGTHS for both
    ({"MN1": 4.0, "MN2": 4.0}, {"one_step": (2.0, 2.0), "two_steps": (1.0, 1.0)}),
])
def test_variants_change_only_the_n_lengths(tmp_path, lengths, expected):
    source = record_with(tmp_path, **lengths)
    written = agreement.variants(source, tmp_path / "out")
    assert [variant.name for variant in written] == ["one_step", "two_steps"]
    for variant in written:
        mn1, mn2 = expected[variant.name]
        assert variant.path == tmp_path / "out" / variant.name / "gm_cell.toml"
        design = records.load(variant.path)
        assert (design["MN1"].l, design["MN2"].l) == (mn1, mn2)
        for name in ("MP1", "MP2"):
            assert design[name] == records.load(source)[name]
        same_but_the_n_lengths(source, variant.path, {"MN1": mn1, "MN2": mn2})
        assert variant.changes == {"MN1": (lengths["MN1"], mn1), "MN2": (lengths["MN2"], mn2)}
        first = variant.path.read_text().splitlines()[0]
        assert first.startswith(f"# Written by `altogm agree` from {source}")
        assert f"MN1 {lengths['MN1']:g} to {mn1:g} um" in first and f"MN2 {lengths['MN2']:g} to {mn2:g} um" in first


def test_variants_of_the_committed_record_keep_the_rest(tmp_path):
    written = agreement.variants(RECORD, tmp_path)
    for variant in written:
        data = tomllib.loads(variant.path.read_text())
        source = tomllib.loads(RECORD.read_text())
        assert data["predicted"] == source["predicted"]
        assert data["bias_generator"] == source["bias_generator"]
        assert sizing.result_of(variant.path).lower_p == sizing.result_of(RECORD).lower_p


def test_cascode_keeps_its_length(tmp_path):
    text = RECORD.read_text().replace(
        "[transconductor.MP1]",
        '[transconductor.MN13]\nmodel = "nfet_01v8_lvt"\nw = 4\nl = 0.35\nrole = "cascode, gate vcn"\n\n'
        "[transconductor.MP1]", 1)
    source = tmp_path / "cascoded.toml"
    source.write_text(text)
    for variant in agreement.variants(source, tmp_path / "out"):
        data = tomllib.loads(variant.path.read_text())
        assert data["transconductor"]["MN13"]["l"] == 0.35
        assert data["transconductor"]["MN1"]["l"] != 0.35


@pytest.mark.parametrize("value, steps, expected", [
    (0.35, 1, 0.5), (0.35, 2, 1.0), (1.0, 2, 4.0), (2.0, 1, 1.0), (2.0, 2, 0.5), (4.0, 1, 2.0), (4.0, 2, 1.0)])
def test_stepped_along_lengths(value, steps, expected):
    assert agreement.stepped(value, steps) == expected


def test_length_off_the_list_fails(tmp_path):
    source = tmp_path / "gm_cell.toml"
    source.write_text(RECORD.read_text().replace("l = 0.35", "l = 0.45", 1))
    with pytest.raises(agreement.AgreementError, match="MN1.l = 0.45 um is not one of"):
        agreement.variants(source, tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_record_without_an_l_line_fails():
    with pytest.raises(agreement.AgreementError, match=r"no line 'l = ...' under \[transconductor.MN2\]"):
        agreement.with_lengths("[transconductor.MN1]\nl = 1\n[transconductor.MN2]\nw = 4\n", {"MN1": 2.0, "MN2": 2.0},
                               "# first")


# COMPARISON

def bench(spreads=((40.0, 38.0),), phases=((-92.0, -91.5),), corner="ff", temperature=27):
    """Bench figures at one corner and temperature, one for each supply; phase_deg is before the vpos lead."""
    found = []
    for spread_values, phase_values in zip(spreads, phases):
        for vdd, spread, phase in zip((1.2, 1.8), spread_values, phase_values):
            found.append({"corner": corner, "vdd": vdd, "temperature": temperature, "spread_pct": spread,
                          "phase_deg": phase})
    return found


def tool(spread=40.0, phase=-91.0, corner="ff", temperature=27):
    rows = {"gm_flatness": {"value": spread, "corner": f"{corner}, {temperature} C"},
            "phase_at_ugf": {"value": phase, "corner": f"{corner}, {temperature} C"}}
    return rows, [{"corner": corner, "temperature": temperature, "spread_pct": spread}]


BODY = sizing.Structure("body", (0.5, 0.2, -0.2))
LEAD = sizing.Structure("lead", (0.4, 0.0, -0.6), (6.0, 3.0), ("na", 10.0))


def compared(spread, phase, found=None, structure=BODY):
    rows, figures = tool(spread, phase)
    return agreement.compare(rows, found or bench(), figures, structure)


# the bench's worst spread is 40 %, and its worst phase -92 + 1 = -91 deg
@pytest.mark.parametrize("spread, holds", [(42.99, True), (43.01, False), (37.01, True), (36.99, False)])
def test_spread_limit_on_both_sides(spread, holds):
    found, _ = compared(spread, -91.0)
    assert found["gm_flatness"].holds == holds
    assert found["gm_flatness"].difference == pytest.approx(spread - 40.0)
    assert found["gm_flatness"].limit == 3.0
    assert found["phase_at_ugf"].holds


@pytest.mark.parametrize("phase, holds", [(-91.49, True), (-91.51, False), (-90.51, True), (-90.49, False)])
def test_phase_limit_on_both_sides(phase, holds):
    found, _ = compared(40.0, phase)
    assert found["phase_at_ugf"].bench == pytest.approx(-91.0)
    assert found["phase_at_ugf"].holds == holds
    assert found["phase_at_ugf"].difference == pytest.approx(phase + 91.0)
    assert found["phase_at_ugf"].limit == 0.5
    assert found["gm_flatness"].holds


@pytest.mark.parametrize("spreads, phases", [((40.0, 38.0), (-92.0, -90.5)), ((38.0, 40.0), (-90.5, -92.0))])
def test_bench_worst_in_both_orders(spreads, phases):
    found, _ = compared(40.0, -91.0, bench((spreads,), (phases,)))
    assert found["gm_flatness"].bench == 40.0
    # -92 + 1 is 1 deg from -90, -90.5 + 1 only 0.5
    assert found["phase_at_ugf"].bench == pytest.approx(-91.0)


def test_lead_bench_phase_has_no_budget_added():
    # the lead bench's integrator sits on the real vpos with CP, so its phase is taken whole
    found, _ = compared(40.0, -91.0, bench(((40.0, 38.0),), ((-92.0, -90.5),)), LEAD)
    assert found["phase_at_ugf"].bench == pytest.approx(-92.0)
    assert found["phase_at_ugf"].difference == pytest.approx(1.0)


def test_bench_phase_worst_by_its_distance_from_90():
    # a lead of 1.5 deg beats a lag of 1 deg
    found, _ = compared(40.0, -89.0, bench(((40.0, 40.0),), ((-92.0, -89.5),)))
    assert found["phase_at_ugf"].bench == pytest.approx(-88.5)
    assert found["phase_at_ugf"].bench_at == "ff, 1.8 V, 27 C"


def corners(tool_values, bench_values):
    figures = [{"corner": corner, "temperature": 27, "spread_pct": value}
               for corner, value in zip(("tt", "ss", "ff"), tool_values)]
    found = []
    for corner, (low, high) in zip(("tt", "ss", "ff"), bench_values):
        found += bench(((low, high),), ((-91.0, -91.0),), corner=corner)
    return figures, found


@pytest.mark.parametrize("bench_values", [((30.0, 33.0), (20.0, 21.0), (44.0, 40.0)),
                                          ((33.0, 30.0), (21.0, 20.0), (40.0, 44.0))])
def test_corner_spread_takes_the_worst_supply_in_both_orders(bench_values):
    figures, found = corners((31.0, 20.0, 43.0), bench_values)
    spreads = {spread.corner: spread for spread in agreement.corner_spreads(figures, found)}
    assert spreads["tt"].bench == 33.0 and spreads["ss"].bench == 21.0 and spreads["ff"].bench == 44.0
    assert spreads["tt"].difference == pytest.approx(-2.0)


@pytest.mark.parametrize("tool_values, corner, difference", [
    ((31.0, 24.0, 43.0), "ss", 3.0),      # tool above the bench
    ((31.0, 17.5, 43.0), "ss", -3.5),     # tool below the bench
    ((36.5, 21.0, 43.0), "tt", 3.5),
    ((31.0, 21.0, 36.5), "ff", -7.5),
])
def test_greatest_corner_difference(tool_values, corner, difference):
    figures, found = corners(tool_values, ((30.0, 33.0), (20.0, 21.0), (44.0, 40.0)))
    _, greatest = agreement.compare(tool(40.0, -91.0)[0], found, figures, BODY)
    assert (greatest.corner, greatest.difference) == (corner, pytest.approx(difference))
    # the same figures in the other order
    _, greatest = agreement.compare(tool(40.0, -91.0)[0], list(reversed(found)), list(reversed(figures)), BODY)
    assert (greatest.corner, greatest.difference) == (corner, pytest.approx(difference))


def test_greatest_takes_the_first_of_a_tie():
    spreads = [agreement.CornerSpread("tt", 27, 33.0, 30.0), agreement.CornerSpread("ss", 27, 27.0, 30.0)]
    assert agreement.greatest(spreads).corner == "tt"
    assert agreement.greatest(list(reversed(spreads))).corner == "ss"
    with pytest.raises(agreement.AgreementError, match="no corners"):
        agreement.greatest([])


def test_corners_on_one_side_only_fail():
    figures, found = corners((31.0, 20.0, 43.0), ((30.0, 33.0), (20.0, 21.0), (44.0, 40.0)))
    with pytest.raises(agreement.AgreementError, match="ff, 27 C on one side only"):
        agreement.corner_spreads(figures[:2], found)
    with pytest.raises(agreement.AgreementError, match="same corners"):
        agreement.corner_spreads([], [])


def test_nothing_from_the_bench_fails():
    from altogm import attempt
    with pytest.raises(attempt.AttemptError, match="no figures"):
        agreement.compare(tool()[0], [], tool()[1], BODY)


def test_summary_lines():
    found, greatest = compared(44.9, -91.3, bench(((46.5, 45.0),), ((-92.0, -92.0),)))
    chosen = agreement.Sizing("chosen", 0, RECORD, {"MN1": 0.35, "MN2": 4.0}, {})
    lines = list(agreement.summary([agreement.Outcome(chosen, found, greatest)]))
    assert lines[0] == ("chosen (MN1 L 0.35 um, MN2 L 4 um): gm_flatness tool 44.90 % (ff, 27 C), bench 46.50 % "
                        "(ff, 1.2 V, 27 C), difference -1.60 points against 3 points; holds")
    assert lines[1].endswith("difference -0.30 deg against 0.5 deg; holds")
    assert lines[2].endswith("-1.60 points at ff, 27 C (tool 44.90 %, bench 46.50 % at its worst supply)")


def test_counted_numbers_the_runs():
    said = []
    say = agreement.counted(27, said.append)
    say("chosen: attempt bench: tt, 1.2 V done")
    say("chosen: attempt bench: tt, 1.5 V done")
    assert said == ["[1/27] chosen: attempt bench: tt, 1.2 V done", "[2/27] chosen: attempt bench: tt, 1.5 V done"]


# TABLE

def outcomes(phase_differences=(-0.3, -1.42, -1.4), spread_differences=(-1.6, -2.8, -1.0)):
    written = []
    for steps, (name, lengths), phase, spread in zip(
            range(3), (("chosen", (0.35, 4.0)), ("one_step", (0.5, 2.0)), ("two_steps", (1.0, 1.0))),
            phase_differences, spread_differences):
        found = {"gm_flatness": agreement.Agreement("gm_flatness", 40.0 + spread, 40.0, "ff, 27 C", "ff, 1.8 V, 27 C"),
                 "phase_at_ugf": agreement.Agreement("phase_at_ugf", -91.0 + phase, -91.0, "tt, 125 C",
                                                     "ff, 1.8 V, 125 C")}
        sizing_ = agreement.Sizing(name, steps, RECORD, dict(zip(("MN1", "MN2"), lengths)), {})
        written.append(agreement.Outcome(sizing_, found, agreement.CornerSpread("ss", -40, 28.9, 34.9)))
    return written


@pytest.fixture
def written(record, tmp_path):
    path = tmp_path / "agreement.tsv"
    path.write_text(agreement.table_text(outcomes(), record))
    return record, path


def test_table_reads_back(written):
    record, path = written
    rows = agreement.read_table(path, record)
    assert [row["steps"] for row in rows] == [0, 1, 2]
    assert rows[1]["mn1_l_um"] == 0.5 and rows[1]["mn2_l_um"] == 2.0
    assert rows[1]["phase_at_ugf_difference"] == pytest.approx(-1.42)
    assert (rows[0]["corner"], rows[0]["temp_c"]) == ("ss", -40)
    assert rows[0]["corner_spread_difference"] == pytest.approx(-6.0)


@pytest.mark.parametrize("spoil, message", [
    (lambda lines: lines[:-1], "2 sizings, not the 3 of the bench"),
    (lambda lines: lines + lines[-1:], "twice"),
    (lambda lines: lines[:3] + [lines[3].replace("\t40\t", "\t4o\t", 1)] + lines[4:], "unparsed"),
    (lambda lines: lines[:3] + [lines[3].rsplit("\t", 1)[0]] + lines[4:], "values for 16 columns"),
    (lambda lines: [line.replace("sha256 ", "sha256 0") for line in lines], "was not written from"),
    (lambda lines: [line for line in lines if not line.startswith("# record")], "names no record"),
    (lambda lines: lines[:2] + [lines[2].replace("steps", "sizing")] + lines[3:], "lacks its column names"),
])
def test_spoilt_table_fails(written, spoil, message):
    record, path = written
    path.write_text("\n".join(spoil(path.read_text().splitlines())) + "\n")
    with pytest.raises(agreement.AgreementError, match=message):
        agreement.read_table(path, record)


def test_table_of_another_record_fails(record, tmp_path):
    other = tmp_path / "other.toml"
    other.write_text(record.path.read_text() + "\n# another record\n")
    path = tmp_path / "agreement.tsv"
    path.write_text(agreement.table_text(outcomes(), records.load(other)))
    with pytest.raises(agreement.AgreementError, match="was not written from"):
        agreement.read_table(path, record)
    with pytest.raises(agreement.AgreementError, match="make agree"):
        agreement.read_table(tmp_path / "none.tsv", record)


# MISSES AND PENDING ROWS

def rows(phase=(-0.3, -1.42, -1.4), spread=(-1.6, -2.8, -1.0), limits=(3.0, 0.5)):
    return [{"steps": float(steps), "gm_flatness_difference": s, "gm_flatness_limit": limits[0],
             "phase_at_ugf_difference": p, "phase_at_ugf_limit": limits[1]}
            for steps, (p, s) in enumerate(zip(phase, spread))]


@pytest.mark.parametrize("phase, spread, expected", [
    ((-0.3, -1.42, -1.4), (-1.6, -2.8, -1.0), {"phase_at_ugf": Listed(1.42, 2, 2)}),
    ((-0.3, 0.49, 0.5), (-1.6, 2.99, -3.0), {}),
    ((0.51, 0.2, -0.2), (3.01, -2.0, -3.04), {"phase_at_ugf": Listed(0.51, 2, 1), "gm_flatness": Listed(3.0, 1, 2)}),
    ((0.2, -0.2, 0.6), (-3.5, 4.26, 1.0), {"phase_at_ugf": Listed(0.6, 2, 1), "gm_flatness": Listed(4.3, 1, 2)}),
    ((0.2, 0.2, 0.2), (4.26, -3.5, 1.0), {"gm_flatness": Listed(4.3, 1, 2)}),
])
def test_misses_of_hand_written_rows(phase, spread, expected):
    assert agreement.misses(rows(phase, spread)) == expected


def test_misses_refuse_another_limit_and_no_rows():
    with pytest.raises(agreement.AgreementError, match="holds gm_flatness to 4, not 3"):
        agreement.misses(rows(limits=(4.0, 0.5)))
    with pytest.raises(agreement.AgreementError, match="no sizings"):
        agreement.misses([])


def pending_with(tmp_path, *lines):
    path = tmp_path / "pending"
    path.write_text("# heading\ndesign:prediction:gain   up to 4.4 dB under ngspice against 3 dB, at 3 points\n"
                    + "".join(line + "\n" for line in lines))
    return path


def test_pending_line_reads_back(tmp_path):
    found = agreement.misses(rows((0.2, -0.2, 0.6), (-3.5, 4.26, 1.0)))
    lines = [agreement.pending_line(figure, listed) for figure, listed in found.items()]
    assert agreement.listed_figures(pending_with(tmp_path, *lines)) == found


@pytest.mark.parametrize("phase, spread, grown", [
    ((-0.3, -1.42, -1.4), (-1.6, -2.8, -1.0), False),      # as listed
    ((-0.3, -1.424, -1.4), (-1.6, -2.8, -1.0), False),     # prints as 1.42 deg
    ((-0.3, -1.426, -1.4), (-1.6, -2.8, -1.0), True),      # prints as 1.43 deg
    ((-1.426, -0.3, -1.4), (-1.6, -2.8, -1.0), True),      # the same in another order
    ((1.426, -0.3, -1.4), (-1.6, -2.8, -1.0), True),       # the tool above the bench
    ((-0.6, -1.42, -1.4), (-1.6, -2.8, -1.0), True),       # a third sizing
    ((-0.3, -0.6, 0.2), (-1.6, -2.8, -1.0), False),        # shrunk
])
def test_pending_row_may_shrink_but_not_grow(tmp_path, phase, spread, grown):
    listed = {"phase_at_ugf": Listed(1.42, 2, 2)}
    faults = agreement.held_to_rows(rows(phase, spread), listed)
    assert bool(faults) == grown, faults
    if grown:
        assert "past its pending row's 2 points and 1.42 deg" in faults[0]


def test_unlisted_miss_and_met_row_fail():
    assert "phase_at_ugf misses its limit at 2 sizings and is not on the pending list" in \
        agreement.held_to_rows(rows(), {})[0]
    met = rows((0.1, 0.2, 0.3))
    assert agreement.held_to_rows(met, {}) == []
    faults = agreement.held_to_rows(met, {"phase_at_ugf": Listed(1.42, 2, 2)})
    assert faults == ["phase_at_ugf meets its limit at every sizing, so its design:prediction row must go"]


@pytest.mark.parametrize("line, message", [
    ("design:prediction:phase_at_ugf   the phase misses at two sizings", "how far and at how many sizings"),
    ("design:prediction:phase_at_ugf   up to 1.42 % at 2 points", "how far and at how many sizings"),
    ("design:prediction:gm_flatness   up to 4.3 % against 3 %", "how far and at how many sizings"),
])
def test_garbled_pending_row_fails(tmp_path, line, message):
    with pytest.raises(agreement.AgreementError, match=message):
        agreement.listed_figures(pending_with(tmp_path, line))


def test_doubled_or_missing_pending_list_fails(tmp_path):
    line = "design:prediction:phase_at_ugf   up to 1.42 deg at 2 points"
    with pytest.raises(agreement.AgreementError, match="listed twice"):
        agreement.listed_figures(pending_with(tmp_path, line, line))
    with pytest.raises(agreement.AgreementError, match="no pending list"):
        agreement.listed_figures(tmp_path / "none")


def test_other_prediction_rows_are_left_alone(tmp_path):
    assert agreement.listed_figures(pending_with(tmp_path)) == {}


# THE COMMITTED TABLE (make agree at 976b70f on design/gm_cell.toml)

@pytest.fixture(scope="module")
def committed():
    return agreement.read_table(TABLE, records.load(TABLE_RECORD))


def test_committed_table_agrees_with_itself(committed):
    assert [(row["mn1_l_um"], row["mn2_l_um"]) for row in committed] == [(0.35, 4.0), (0.5, 2.0), (1.0, 1.0)]
    for row in committed:
        for figure, limit in agreement.LIMITS.items():
            assert row[f"{figure}_difference"] == pytest.approx(row[f"{figure}_tool"] - row[f"{figure}_bench"],
                                                                abs=1e-3)
            assert row[f"{figure}_limit"] == limit
        assert row["corner"] in devices.CORNERS and row["temp_c"] in devices.TEMPERATURES


def test_committed_table_misses(committed, tmp_path):
    found = agreement.misses(committed)
    assert found == {"phase_at_ugf": Listed(1.42, 2, 2)}
    # the chosen point holds both figures
    assert abs(committed[0]["gm_flatness_difference"]) <= 3 and abs(committed[0]["phase_at_ugf_difference"]) <= 0.5
    lines = [agreement.pending_line(figure, listed) for figure, listed in found.items()]
    assert agreement.held_to_rows(committed, agreement.listed_figures(pending_with(tmp_path, *lines))) == []


def test_signoff_pending_holds_the_committed_table(committed):
    from altogm import prediction
    prediction.listed_figures(ROOT / "signoff" / "pending")
    assert agreement.held_to_rows(committed, agreement.listed_figures(ROOT / "signoff" / "pending")) == []


# ATTEMPT 5'S TABLE (make agree-lead at b1d54f4 on design/lead.toml)

LEAD_TABLE = CASES / "agreement_lead.tsv"


@pytest.fixture(scope="module")
def lead_table():
    return agreement.read_table(LEAD_TABLE, records.load(ROOT / "design" / "lead.toml"))


def test_lead_table_misses(lead_table):
    assert [(row["mn1_l_um"], row["mn2_l_um"]) for row in lead_table] == [(0.35, 0.5), (0.5, 1.0), (1.0, 2.0)]
    assert agreement.misses(lead_table) == {"gm_flatness": Listed(6.9, 1, 3), "phase_at_ugf": Listed(1.11, 2, 2)}


def test_signoff_pending_holds_the_lead_table(lead_table):
    listed = agreement.listed_figures(ROOT / "signoff" / "pending", "lead_")
    assert set(listed) == {"gm_flatness", "phase_at_ugf"}
    assert agreement.held_to_rows(lead_table, listed) == []


def test_rows_of_each_record_apart(tmp_path):
    plain = agreement.pending_line("phase_at_ugf", Listed(1.42, 2, 2))
    lead = agreement.pending_line("phase_at_ugf", Listed(1.11, 2, 2), "lead_")
    assert lead.startswith("design:prediction:lead_phase_at_ugf ")
    pending = pending_with(tmp_path, plain, lead)
    assert agreement.listed_figures(pending) == {"phase_at_ugf": Listed(1.42, 2, 2)}
    assert agreement.listed_figures(pending, "lead_") == {"phase_at_ugf": Listed(1.11, 2, 2)}
    from altogm import prediction
    assert not set(prediction.listed_figures(pending)) & {"phase_at_ugf", "lead_phase_at_ugf"}
    assert agreement.row_prefix(LEAD) == "lead_" and agreement.row_prefix(BODY) == ""


# COMMAND LINE

@pytest.mark.parametrize("record_path, message", [
    (CASES / "first_cut.toml", "missing key 'structure.name'"),
    (CASES / "garbled.toml", "garbled design record"),
])
def test_cli_refuses_bad_input(tmp_path, capsys, record_path, message):
    from altogm import cli
    assert cli.main(["agree", "--record", str(record_path), "--tables", str(tmp_path / "none"),
                     "--out", str(tmp_path / "run")]) == 2
    assert message in capsys.readouterr().err
    assert not (tmp_path / "run" / "agreement.tsv").exists()
