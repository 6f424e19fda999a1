from pathlib import Path

import pytest

from altogm import attempt, pick, sizing
from conftest import CASES

LEAD = sizing.Structure("lead", (0.4, 0.0, -0.6), (6.0, 3.0), ("na", 10.0))
BODY = sizing.Structure("body", (0.5, 0.2, -0.2))


# ROWS

@pytest.mark.parametrize("name, value, meets", [
    ("supply_current", 2.1999, True), ("supply_current", 2.2001, False),
    ("gm_flatness", 14.999, True), ("gm_flatness", 15.001, False),
    ("dc_gain", 40.001, True), ("dc_gain", 39.999, False),
    ("phase_at_ugf", 2.999, True), ("phase_at_ugf", -2.999, True),
    ("phase_at_ugf", 3.001, False), ("phase_at_ugf", -3.001, False),
    ("ugf_supply_drift", 4.999, True), ("ugf_supply_drift", 5.001, False),
    ("offset_3sigma", 9.999, True), ("offset_3sigma", 10.001, False),
])
def test_each_row_just_inside_and_past_its_limit(name, value, meets):
    assert pick.Row(name, value, "tt, 1.5 V, 27 C", "bench").meets == meets


@pytest.mark.parametrize("name, value, margin", [
    ("supply_current", 1.65, 0.25), ("dc_gain", 44.0, 0.1), ("phase_at_ugf", -1.5, 0.5), ("phase_at_ugf", 0.75, 0.75),
    ("offset_3sigma", 12.0, -0.2),
])
def test_margin_is_a_share_of_the_limit(name, value, margin):
    assert pick.Row(name, value, "", "bench").margin == pytest.approx(margin)


def outcome(rank, margins, working=27):
    """An Outcome whose rows sit at the given margins, in ROWS order."""
    rows = {}
    for name, margin in zip(pick.ROWS, margins):
        limit = pick.LIMITS[name]
        if name in pick.LEAST_ROWS:
            value = limit * (1 + margin)
        elif name == "phase_at_ugf":
            value = limit * (1 - margin)
        else:
            value = limit * (1 - margin)
        rows[name] = pick.Row(name, value, "", "bench")
    return pick.Outcome(rank, Path(f"rank_{rank}"), f"sizing {rank}", rows, working, 27)


def test_choose_takes_the_greatest_least_margin_in_both_orders():
    first = outcome(1, (0.5, 0.5, 0.03, 0.5, 0.5, 0.5))
    second = outcome(2, (0.2, 0.3, 0.12, 0.4, 0.5, 0.25))
    assert pick.choose([first, second]).rank == 2
    assert pick.choose([second, first]).rank == 2
    assert first.least_margin == pytest.approx(0.03) and first.tightest == "dc_gain"


def test_choose_leaves_out_a_sizing_past_a_limit_or_that_fails_somewhere():
    past = outcome(1, (0.9, 0.9, 0.9, 0.9, 0.9, -0.01))
    failing = outcome(2, (0.9, 0.9, 0.9, 0.9, 0.9, 0.9), working=26)
    meeting = outcome(3, (0.1, 0.1, 0.1, 0.1, 0.1, 0.1))
    assert not past.meets and not failing.meets and meeting.meets
    assert pick.choose([past, failing, meeting]).rank == 3
    assert pick.choose([past, failing]) is None


def test_choose_keeps_the_better_rank_on_a_tie():
    one, two = outcome(1, (0.2,) * 6), outcome(2, (0.2,) * 6)
    assert pick.choose([one, two]).rank == 1
    assert pick.choose([two, one]).rank == 2


def test_summary_and_table_mark_the_pick():
    outcomes = [outcome(1, (0.5, 0.5, -0.1, 0.5, 0.5, 0.5)), outcome(2, (0.2,) * 6)]
    chosen = pick.choose(outcomes)
    lines = list(pick.summary(outcomes, chosen))
    assert lines[0].startswith("rank 1:") and "misses dc_gain" in lines[0]
    assert any(line.startswith("PICK rank 2:") for line in lines)
    assert lines[-1].startswith("the pick is rank 2")
    table = pick.table_text(outcomes, chosen).splitlines()
    header = table[1].split("\t")
    assert header == list(pick.COLUMNS)
    rows = [dict(zip(header, line.split("\t"))) for line in table[2:]]
    assert [row["pick"] for row in rows] == ["false", "true"]
    assert float(rows[0]["dc_gain_margin"]) == pytest.approx(-0.1)
    assert "no ranked sizing" in list(pick.summary(outcomes[:1], None))[-1]


# BENCH ROWS

def figure(corner, vdd, temperature, supply=1.8, spread=8.0, gain=45.0, phase=-90.5, ugf=1.5e6):
    return {"corner": corner, "vdd": vdd, "temperature": temperature, "supply_ua": supply, "spread_pct": spread,
            "gain_db": gain, "phase_deg": phase, "ugf_hz": ugf}


def found_by_hand(order=1):
    found = [figure("tt", 1.2, 27, supply=1.7, gain=50.0, phase=-91.0, ugf=1.50e6),
             figure("tt", 1.8, 27, supply=1.9, spread=12.0, gain=44.0, phase=-88.5, ugf=1.53e6),
             figure("ff", 1.2, 125, supply=1.8, spread=9.0, gain=41.0, phase=-92.0, ugf=1.20e6),
             figure("ff", 1.8, 125, supply=1.85, spread=7.0, gain=42.0, phase=-90.0, ugf=1.26e6)]
    return found[::order]


@pytest.mark.parametrize("order", [1, -1])
def test_bench_rows_by_hand(order):
    rows = pick.bench_rows(found_by_hand(order), LEAD, 7.5)
    assert rows["supply_current"].value == 1.9 and rows["supply_current"].at == "tt, 1.8 V, 27 C"
    assert rows["gm_flatness"].value == 12.0
    assert rows["dc_gain"].value == 41.0 and rows["dc_gain"].at == "ff, 1.2 V, 125 C"
    # the lead bench's phase is whole: -92 is 2 deg from -90, -88.5 only 1.5
    assert rows["phase_at_ugf"].value == pytest.approx(-2.0)
    # f_u over the supplies: 2% at tt, 27 C and 5% at ff, 125 C, with the loop's 1% budget
    assert rows["ugf_supply_drift"].value == pytest.approx(6.0) and not rows["ugf_supply_drift"].meets
    assert rows["offset_3sigma"].value == 7.5 and rows["offset_3sigma"].source == "tool"


def test_bench_rows_of_an_ideal_vpos_add_the_budget():
    # the older structures' benches hold vpos ideal and add the capacitor's +1 deg
    rows = pick.bench_rows(found_by_hand(), BODY, 7.5)
    # -88.5 + 1 is 2.5 deg from -90, -92 + 1 only 1
    assert rows["phase_at_ugf"].value == pytest.approx(2.5) and rows["phase_at_ugf"].at == "tt, 1.8 V, 27 C"
    assert attempt.phase_total(found_by_hand()[1], BODY) == pytest.approx(-87.5)
    assert attempt.phase_total(found_by_hand()[1], LEAD) == pytest.approx(-88.5)


@pytest.mark.parametrize("key", ["supply_ua", "gain_db", "phase_deg", "ugf_hz", "spread_pct"])
def test_bench_rows_refuse_a_figure_that_is_not_finite(key):
    found = found_by_hand()
    found[2][key] = float("nan")
    with pytest.raises(pick.PickError, match=key):
        pick.bench_rows(found, LEAD, 7.5)


def test_bench_rows_refuse_nothing():
    with pytest.raises(pick.PickError, match="no bench figures"):
        pick.bench_rows([], LEAD, 7.5)


def test_tool_offset_of_the_lead_record_and_of_one_without_it(tmp_path):
    assert pick.tool_offset(CASES / "lead_record.toml") == pytest.approx(7.504)
    spoilt = tmp_path / "gm_cell.toml"
    spoilt.write_text((CASES / "lead_record.toml").read_text().replace("[predicted.offset_3sigma]",
                                                                        "[predicted.offset]"))
    with pytest.raises(pick.PickError, match="predicted.offset_3sigma.value"):
        pick.tool_offset(spoilt)


def test_described_names_every_device_and_the_lead_capacitor():
    text = pick.described(CASES / "lead_record.toml")
    for part in ("MN1 32/0.5", "MN2 32/0.5", "MN13 32/0.35", "MP1 8/4", "MP2 32/4", "MP11 32/1", "CL 7x7 um on na"):
        assert part in text
