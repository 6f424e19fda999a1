import math

import numpy as np
import pytest

from altogm import devices, laws, letter_laws, sizing
from altogm.prediction import PredictionError
from conftest import CASES

UT = devices.thermal_voltage(27)
LOG = CASES / "laws_sweep.txt"


def law(ispec=1e-6, vt0=0.45, n=1.35, n_body=1.2, dibl=0.0):
    return laws.Law("nfet_01v8_lvt", "tt", 27.0, 4.0, 0.5, ispec, vt0, dibl, n, n_body)


# HAND CALCULATIONS

def test_weak_gm_per_current_of_unequal_devices_by_hand():
    # equation 1 in a stack: I = Is It/(Is + It) exp((VG - VT)/(n UT)), and gm/I = It/(It + Is)/(n UT) (D7)
    triode, saturated = law(ispec=1e-6), law(ispec=3e-6)
    gate = 0.3
    current = float(letter_laws.stack_current(triode, saturated, gate, 0.0, laws.weak_current))
    assert current == pytest.approx(0.75e-6 * math.exp((gate - 0.45) / (1.35 * UT)), rel=1e-3)
    gm = float(letter_laws.stack_gm(triode, saturated, gate, laws.weak_current))
    assert gm / current == pytest.approx(1 / (4 * 1.35 * UT), rel=1e-4)
    assert gm / current == pytest.approx(7.165, rel=1e-3)      # 1 / (4 x 1.35 x 25.85 mV)


def test_weak_gm_per_ibias_of_the_core_by_hand():
    # the P stack's units swapped: the two shares add to Iq/(n UT) at a core current of units x Iq
    small, large = law(ispec=1e-6), law(ispec=3e-6)
    pair = letter_laws.Pair(small, large, large, small, 4)
    vm, vrep = 0.3, 0.6
    iq = float(letter_laws.stack_current(small, large, vm, 0.0, laws.weak_current))
    gm = float(letter_laws.core_gm(pair, vm, vrep, laws.weak_current))
    assert gm / (4 * iq) == pytest.approx(1 / (1.35 * UT), rel=1e-4)
    assert gm / (4 * iq) == pytest.approx(28.66, rel=1e-3)


def test_strong_gm_of_unequal_devices_by_hand():
    # equation 2 with n = n_body: K1 (2 V x - x^2) = K2 (V - x)^2 for the middle node x at V = (VG - VT)/n,
    # so I = V^2 K1 K2/(K1 + K2) and gm = (2 I/V) sqrt(K1/(K1 + K2)) / n
    triode, saturated = law(ispec=4e-6, n=1.3, n_body=1.3), law(ispec=1e-6, n=1.3, n_body=1.3)
    k1, k2 = (device.ispec / (4 * UT ** 2) for device in (triode, saturated))
    gate = 0.45 + 0.3
    overdrive = 0.3 / 1.3
    current = overdrive ** 2 * k1 * k2 / (k1 + k2)
    gm = 2 * current / overdrive * math.sqrt(k1 / (k1 + k2)) / 1.3
    assert float(letter_laws.stack_current(triode, saturated, gate, 0.0, laws.strong_current)) == pytest.approx(
        current, rel=1e-6)
    assert float(letter_laws.stack_gm(triode, saturated, gate, laws.strong_current)) == pytest.approx(gm, rel=1e-6)
    assert gm == pytest.approx(9.50e-5, rel=2e-3)


def test_strong_law_is_off_below_threshold():
    device = law()
    assert float(letter_laws.stack_gm(device, device, 0.4, laws.strong_current)) == 0.0


def test_equal_stacks_give_an_odd_transfer():
    device = law()
    pair = letter_laws.Pair(device, device, device, device, 4)
    vin = np.array([-0.1, -0.02, 0.0, 0.02, 0.1])
    for function in letter_laws.LAWS.values():
        found = letter_laws.core_transfer(pair, 0.3, 0.6, vin, function)
        assert found[2] == 0.0
        assert np.allclose(found, -found[::-1], rtol=1e-9, atol=1e-18)
    rising = letter_laws.core_transfer(pair, 0.3, 0.6, vin, laws.weak_current)
    assert np.all(np.diff(rising) > 0)


# SWEEP LOG

def sweep_lines():
    return LOG.read_text().splitlines()


def parse(lines, **options):
    return letter_laws.parse_sweep("\n".join(lines) + "\n", **options)


def test_sweep_log_parses():
    sweep = parse(sweep_lines())
    assert sweep["vm"] == 0.4406 and sweep["vrep"] == 0.8856
    assert sweep["mv"] == list(letter_laws.sweep_points()) and len(sweep["mv"]) == 21
    assert sweep["vin"][0] == -0.1 and sweep["i_out"][-1] == pytest.approx(4.35e-6)


def edit(lines, millivolts, change):
    """The sweep line of one point changed, or dropped where change returns None."""
    found = []
    for line in lines:
        fields = line.split()
        if fields[:3] == ["altogm", "sweep", str(millivolts)]:
            line = change(line)
            if line is None:
                continue
        found.append(line)
    return found


@pytest.mark.parametrize("lines, message", [
    (lambda lines: edit(lines, 50, lambda line: None), "20 sweep points where 21 were asked for, none at [+]50 mV"),
    (lambda lines: lines[:-6], "16 sweep points where 21"),
    (lambda lines: edit(lines, 50, lambda line: line + "\n" + line), "printed twice"),
    (lambda lines: edit(lines, 50, lambda line: line.rsplit(" ", 1)[0]), "1 figures where 2"),
    (lambda lines: edit(lines, 50, lambda line: line + " 1e-6"), "3 figures where 2"),
    (lambda lines: edit(lines, 50, lambda line: line.replace("1.66e-06", "1.66e-06x")), "unparsed"),
    (lambda lines: edit(lines, 50, lambda line: line.replace("1.66e-06", "nan")), "not finite"),
    (lambda lines: edit(lines, 50, lambda line: line.replace(" 50 ", " 5x ")), "unparsed"),
    (lambda lines: edit(lines, 100, lambda line: line.replace("0.1 ", "0.09 ")), "printed for [+]100 mV sits at 90"),
    (lambda lines: lines + ["altogm sweep 110 0.11 4.9e-06"], "1 sweep points printed that the bench did not ask"),
    (lambda lines: [line for line in lines if " bias " not in line], "no bias figures"),
    (lambda lines: [line.replace("bias 1e-06", "bias 2e-06") for line in lines], "no bias figures"),
    (lambda lines: lines + ["altogm bias 2e-06 0.47 0.96"], "2 values of Ibias"),
    (lambda lines: [], "no bias figures"),
])
def test_sweep_log_refuses_a_missing_doubled_short_or_garbled_line(lines, message):
    with pytest.raises(PredictionError, match=message):
        parse(lines(sweep_lines()))


def test_sweep_log_refuses_fewer_points_than_asked():
    with pytest.raises(PredictionError, match="21 sweep points where 22 were asked for, none at [+]110 mV"):
        parse(sweep_lines(), points=letter_laws.sweep_points() + (110,))


# WHERE A LAW HOLDS

def test_holds_takes_the_limit_itself():
    limit = letter_laws.TOLERANCE
    assert letter_laws.holds([(1.0, limit * 0.999), (2.0, limit * 1.001)]) == [(1.0, 1.0)]
    assert letter_laws.holds([(1.0, -limit * 1.001), (2.0, -limit * 0.999)]) == [(2.0, 2.0)]


@pytest.mark.parametrize("order", [1, -1])
def test_holds_finds_each_run_in_either_order(order):
    entries = [(0.1e-6, 0.25), (0.2e-6, 0.05), (0.5e-6, -0.1), (1e-6, 0.3), (3e-6, 0.19)][::order]
    runs = letter_laws.holds(entries)
    assert runs == [(0.2e-6, 0.5e-6), (3e-6, 3e-6)]
    points = [point for point, _ in entries]
    assert letter_laws.span_text(runs, points, 1e6, "uA") == "from 0.2 to 0.5 uA and at 3 uA"


@pytest.mark.parametrize("order", [1, -1])
def test_holds_at_both_ends_and_nowhere(order):
    entries = [(-0.1, 0.01), (-0.05, 0.5), (0.05, -0.5), (0.1, 0.02)][::order]
    runs = letter_laws.holds(entries)
    assert runs == [(-0.1, -0.1), (0.1, 0.1)]
    points = [point for point, _ in entries]
    assert letter_laws.span_text(runs, points, 1000, "mV", signed=True) == "at -100 mV and at +100 mV"
    assert letter_laws.span_text([], points, 1000, "mV", signed=True) == "nowhere from -100 to +100 mV"


def test_holds_refuses_nothing_or_a_broken_error():
    with pytest.raises(PredictionError, match="no errors"):
        letter_laws.holds([])
    with pytest.raises(PredictionError, match="not finite"):
        letter_laws.holds([(1.0, 0.1), (2.0, math.nan)])


def test_errors_skip_only_a_change_of_zero_on_both_sides():
    rows = [{"point": 0.0, "ngspice": 0.0, "weak": 0.0}, {"point": 0.1, "ngspice": 2.0, "weak": 2.5}]
    assert letter_laws.errors(rows, "weak") == [(0.1, pytest.approx(0.25))]
    with pytest.raises(PredictionError, match="zero"):
        letter_laws.errors([{"point": 0.0, "ngspice": 0.0, "weak": 1e-9}], "weak")


# FIGURES OF THE RECORD

def simulated_points(vm=0.44, vrep=0.88, gm_per_ibias=22.0):
    return {("tt", 27, current): {"vm": vm, "vrep": vrep, "gm": gm_per_ibias * current}
            for current in letter_laws.IBIAS}


@pytest.fixture(scope="module")
def pair(record, tables_27):
    from altogm import attempt
    structure = attempt.bias_of(record).structure
    tables = {(model, "tt", 27): table for model, table in tables_27.items()}
    return letter_laws.fit_pair(record, tables, structure)


def test_pair_is_fitted_at_the_well_bias(record, tables_27, pair):
    span = tuple(np.array(letter_laws.IBIAS)[[0, -1]] * sizing.REPLICA_SHARE)
    mp2 = record["MP2"]
    assert pair.p_upper == laws.fit(tables_27["pfet_01v8_lvt"], mp2.w, mp2.l, span, -0.2)
    assert pair.n_lower.w == record["MN1"].w and pair.units == record["MN1"].units


def test_gm_rows_refuse_a_missing_or_zero_point(pair):
    points = simulated_points()
    del points["tt", 27, letter_laws.IBIAS[3]]
    with pytest.raises(PredictionError, match="no ngspice point"):
        letter_laws.gm_rows(pair, points)
    points = simulated_points()
    points["tt", 27, letter_laws.IBIAS[0]]["gm"] = 0.0
    with pytest.raises(PredictionError, match="zero"):
        letter_laws.gm_rows(pair, points)


def test_figures_from_the_written_log(pair, tmp_path):
    gm = letter_laws.gm_rows(pair, simulated_points())
    assert [row["ngspice"] for row in gm] == pytest.approx([22.0] * len(letter_laws.IBIAS))
    transfer = letter_laws.transfer_rows(pair, parse(sweep_lines()))
    zero = [row for row in transfer if row["point"] == 0][0]
    assert all(zero[name] == 0 for name in letter_laws.SOURCES)
    assert transfer[-1]["ngspice"] == pytest.approx(4.33e-6)
    for name in ("ngspice", "charge", "weak"):
        assert np.all(np.diff([row[name] for row in transfer]) > 0)

    lines = list(letter_laws.summary(gm, transfer, tmp_path))
    assert "its own replica bias" in lines[0]
    assert sum("within 20% of ngspice" in line for line in lines) == 6
    assert sum(line.startswith(" ") for line in lines) == len(gm) + len(letter_laws.PRINTED_MV)

    text = letter_laws.table_text(gm, transfer)
    assert text.startswith("# written by `altogm predict`")
    assert len(text.splitlines()) == 2 + len(gm) + len(transfer)

    picture = letter_laws.plot(gm, transfer, tmp_path / "laws.png")
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# DECK

def test_sweep_deck_holds_the_record(record):
    from altogm import attempt
    deck = letter_laws.sweep_deck(record, "LIB", attempt.bias_of(record).structure)
    assert deck.startswith("* altogm letter's laws bench, corner tt, 27 C, Ibias 1e-06 A")
    assert ".lib LIB tt\n" in deck and "option temp=27\n" in deck and "set num_threads=1\n" in deck
    assert "alter vfw dc = 0.2\n" in deck
    assert f"ir sup vrep dc {1e-6 * sizing.REPLICA_SHARE:.6g}\n" in deck
    assert f"w={record['MN2'].w} l={record['MN2'].l}" in deck
    assert "dc vin -0.1 0.1 0.01\n" in deck
    assert all(f"echo altogm sweep {millivolts} " in deck for millivolts in letter_laws.sweep_points())
    assert deck.count("echo altogm sweep") == 21
    assert " m=" not in deck


def test_own_bias_carries_the_replica_share(pair):
    # each law's composite diodes carry Ibias/4 a unit at the bias it finds, and the P stack sits above vm
    for law in letter_laws.LAWS.values():
        vm, vrep = letter_laws.own_bias(pair, 1e-6, law)
        assert 0 < vm < vrep
        carried = letter_laws.stack_current(pair.n_lower, pair.n_upper, vm, 0.0, law)
        assert float(carried) == pytest.approx(0.25e-6, rel=1e-6)
        carried = letter_laws.stack_current(pair.p_lower, pair.p_upper, vrep - vm, 0.0, law)
        assert float(carried) == pytest.approx(0.25e-6, rel=1e-6)


def test_weak_law_is_flat_and_strong_law_falls(pair):
    # at its own bias the weak-inversion law gives gm/Ibias independent of Ibias, the strong-inversion law
    # gm/Ibias falling as 1/sqrt(Ibias)
    gm = letter_laws.gm_rows(pair, simulated_points())
    weak = [row["weak"] for row in gm]
    strong = [row["strong"] for row in gm]
    assert max(weak) / min(weak) - 1 < 0.02
    assert np.all(np.diff(strong) < 0)
    assert strong[0] / strong[-1] == pytest.approx((gm[-1]["point"] / gm[0]["point"]) ** 0.5, rel=0.25)
