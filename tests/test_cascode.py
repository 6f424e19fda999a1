import math

import numpy as np
import pytest

from altogm import devices, laws, sizing

CURRENTS = sizing.ibias_points(0.1e-6, 3e-6)
AT = int(np.argmin(np.abs(CURRENTS - sizing.GAIN_IBIAS)))
N_PAIR = ((32.0, 0.35), (32.0, 0.5))
P_PAIR = ((4.0, 1.0), (16.0, 1.0))


def law(table, w, l):
    per_unit = CURRENTS * sizing.REPLICA_SHARE
    return laws.fit(table, w, l, (per_unit.min(), per_unit.max()))


# LAWS

@pytest.mark.parametrize("corner, temperature", [("tt", 27), ("ff", 125), ("ss", -40)])
def test_source_for_carries_the_target(all_tables, corner, temperature):
    device = law(all_tables["nfet_01v8_lvt", corner, temperature], 8.0, 0.35)
    target = np.array([2.5e-8, 2.5e-7, 7.5e-7])
    for top, offset in ((0.3, 0.08), (0.5, 0.15)):
        source = laws.source_for(device, top + offset, top, target)
        assert laws.current(device, top + offset, source, top) == pytest.approx(target, rel=1e-3)


def test_diode_with_no_drop_is_the_plain_diode(all_tables):
    table = all_tables["nfet_01v8_lvt", "ff", 125]
    lower, upper = law(table, *N_PAIR[0]), law(table, *N_PAIR[1])
    target = np.array([2.5e-8, 2.5e-7])
    plain, dropped = laws.diode(lower, upper, target), laws.diode(lower, upper, target, 0.0)
    assert np.array_equal(plain.voltage, dropped.voltage) and np.array_equal(plain.middle, dropped.middle)


def test_a_drop_raises_the_diode(all_tables):
    # the saturated device loses DIBL with less VDS, so the top rises to keep its current
    table = all_tables["nfet_01v8_lvt", "tt", 27]
    lower, upper = law(table, *N_PAIR[0]), law(table, *N_PAIR[1])
    target = np.array([2.5e-7])
    tops = [float(laws.diode(lower, upper, target, drop).voltage[0]) for drop in (0.0, 0.1, 0.2)]
    assert tops[0] < tops[1] < tops[2]
    assert tops[2] - tops[0] < 0.05


@pytest.mark.parametrize("w, l, vds, current", [(32, 0.35, 0.12, 2.5e-7), (4, 4, 0.95, 1e-8), (8, 1.0, 0.03, 7e-7),
                                                (64, 0.5, 0.3, 3e-9)])
def test_curve_values_are_the_single_lookups(all_tables, w, l, vds, current):
    table = all_tables["nfet_01v8_lvt", "ff", 125]
    # two devices of different L in one call, in both orders
    for order in (1, -1):
        sizes = [(w, l, vds, current), (16.0, 2.0, 0.2, 1e-7)][::order]
        found = laws.curve_values(table, *(np.array(column) for column in zip(*sizes)), "gds")
        expected = [laws.drain_conductance(table, *size) for size in sizes]
        assert found == pytest.approx(expected, rel=1e-9)


# STACKS

def stacks(table, pair, gate, forward=0.0, cascode=None):
    cascode = cascode or (pair[1][0], pair[1][1])
    plain = sizing.stack_figures(table, [pair], CURRENTS, sizing.UNITS, {}, every_current=True, forward=forward)
    cascoded = sizing.stack_figures(table, [pair], CURRENTS, sizing.UNITS, {}, every_current=True, forward=forward,
                                    cascodes=[(*cascode, gate)])
    return plain, cascoded


@pytest.mark.parametrize("corner, temperature", [("tt", 27), ("ss", -40), ("ff", 125)])
def test_a_cascode_raises_the_stack_gain(all_tables, corner, temperature):
    plain, cascoded = stacks(all_tables["nfet_01v8_lvt", corner, temperature], N_PAIR, 5.0)
    gain = lambda stack: stack.gm[0, AT] / stack.g_out[0, AT]
    assert gain(cascoded) > 3 * gain(plain)
    assert cascoded.middle[0, AT] < cascoded.cascode_source[0, AT] < cascoded.voltage[0, AT]


def test_the_gate_law_sets_the_saturated_device_vds(all_tables):
    # a cascode of the saturated device's size leaves that device about the gate offset, less the body effect
    table = all_tables["nfet_01v8_lvt", "tt", 27]
    ut = devices.thermal_voltage(27)
    found = {}
    for gate in (3.0, 6.0):
        _, cascoded = stacks(table, N_PAIR, gate)
        found[gate] = cascoded.cascode_source[0, AT] - cascoded.middle[0, AT]
        assert 0.5 * gate * ut < found[gate] <= gate * ut
    assert found[6.0] > found[3.0] + 2 * ut


def test_cascode_pole_slows_the_admittance(all_tables):
    table = all_tables["nfet_01v8_lvt", "tt", 27]
    plain, cascoded = stacks(table, N_PAIR, 5.0)
    omega = 2 * math.pi * 1e6
    assert np.angle(cascoded.admittance(omega, AT)[0]) < np.angle(plain.admittance(omega, AT)[0])
    # far below the pole the two agree
    assert cascoded.admittance(1.0, AT)[0].real == pytest.approx(plain.admittance(1.0, AT)[0].real, rel=0.01)


def test_p_stack_with_reverse_well_bias_gains_voltage(all_tables):
    table = all_tables["pfet_01v8_lvt", "ff", 125]
    _, plain_well = stacks(table, P_PAIR, 4.0, 0.0, (8.0, 1.0))
    _, reverse = stacks(table, P_PAIR, 4.0, -0.4, (8.0, 1.0))
    assert reverse.voltage[0, AT] > plain_well.voltage[0, AT] + 0.05


# CHOICES

def test_pick_cascodes_takes_the_greatest_fast_gain_in_both_orders():
    limit = sizing.CASCODE_POLE_RATIO
    gain = np.array([[100.0, 300.0], [300.0, 100.0]])
    ratio = np.full((2, 2), limit)
    assert list(sizing.pick_cascodes(gain, ratio)) == [1, 0]


def test_pick_cascodes_leaves_a_pole_just_under_the_ratio():
    limit = sizing.CASCODE_POLE_RATIO
    gain = np.array([[100.0], [300.0]])
    assert list(sizing.pick_cascodes(gain, np.array([[limit], [limit * 0.999]]))) == [0]
    assert list(sizing.pick_cascodes(gain, np.array([[limit], [limit]]))) == [1]


def test_pick_cascodes_with_none_fast_takes_the_greatest_ratio_in_both_orders():
    gain = np.array([[300.0, 100.0], [100.0, 300.0]])
    ratio = np.array([[10.0, 20.0], [20.0, 10.0]])
    assert list(sizing.pick_cascodes(gain, ratio)) == [1, 0]


def test_vcp_must_stay_above_vss():
    n_voltage = np.array([[0.12, 0.30], [0.20, 0.40]])      # two N candidates at two currents
    offsets = np.array([0.12, 0.1201, 0.2])
    assert sizing.above_vss(n_voltage, offsets).tolist() == [[True, False, False], [True, True, True]]


def test_pass_device_leaks_under_its_limit(all_tables):
    cold, hot = all_tables["pfet_01v8_lvt", "ss", -40], all_tables["pfet_01v8_lvt", "ff", 125]
    w, l, drop, leak = sizing.pass_device(cold, hot, 3.3e-6, 1e-8)
    assert leak <= 1e-8
    # a limit exactly at the chosen device's leakage keeps it
    assert sizing.pass_device(cold, hot, 3.3e-6, leak)[:2] == (w, l)
    # the limit just under the chosen device's leakage takes another, with more drop
    w2, l2, drop2, leak2 = sizing.pass_device(cold, hot, 3.3e-6, leak * 0.999)
    assert (w2, l2) != (w, l) and leak2 < leak and drop2 >= drop


def test_pass_device_that_none_meets_fails(all_tables):
    cold, hot = all_tables["pfet_01v8_lvt", "ss", -40], all_tables["pfet_01v8_lvt", "ff", 125]
    with pytest.raises(sizing.SizingError, match="leaks under"):
        sizing.pass_device(cold, hot, 3.3e-6, 1e-13)


# STRUCTURE AND RECORD

def test_cascode_gate_law_needs_positive_offsets():
    with pytest.raises(sizing.SizingError, match="cascode gate law"):
        sizing.Structure("cascode", (0.5, 0.2, -0.2), (5.0, 0.0))
    structure = sizing.Structure("cascode", (0.5, 0.2, -0.2), (5.0, 4.0))
    above, below = structure.cascode_offsets(27)
    assert above == pytest.approx(5 * devices.thermal_voltage(27)) and below == pytest.approx(4 * devices.thermal_voltage(27))
    with pytest.raises(sizing.SizingError, match="not at 0 C"):
        structure.cascode_offsets(0)


def test_cascode_supply_holds_every_budget_line():
    branches = sizing.supply_branches(sizing.Structure("cascode", (0.5, 0.2, -0.2), (5.0, 4.0)))
    assert branches["cascode bias"] == 1 / 16 and branches["MP9 cascode bias"] == 1 / 32
    assert sum(branches.values()) == pytest.approx(2.0625)
    assert "cascode bias" not in sizing.supply_branches(sizing.Structure("body", (0.5, 0.2, -0.2)))


def test_result_of_a_garbled_or_short_record_fails(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[structure\nname = 'cascode'")
    with pytest.raises(sizing.SizingError, match="can't read"):
        sizing.result_of(garbled)
    short = tmp_path / "short.toml"
    short.write_text('[structure]\nname = "cascode"\nforward_m40c_v = 0.5\nforward_27c_v = 0.2\nforward_125c_v = -0.2\n')
    with pytest.raises(sizing.SizingError, match="cascode_n_ut"):
        sizing.result_of(short)


def test_result_of_the_committed_record(record):
    result = sizing.result_of(record.path)
    assert (result.lower_n, result.upper_n) == ((record["MN1"].w, record["MN1"].l), (record["MN2"].w, record["MN2"].l))
    assert result.cascode_n is None


# OUTPUT RANGE

def test_range_row_takes_the_least_in_both_orders():
    figures = [{"corner": "tt", "temperature": 27, "width_v": 0.8, "range_pct_1.2v": 66.7, "range_pct_1.8v": 44.4},
               {"corner": "ff", "temperature": 125, "width_v": 0.6, "range_pct_1.2v": 50.0, "range_pct_1.8v": 33.3}]
    for order in (1, -1):
        row = sizing.range_row(figures[::order])
        assert row["value"] == 33.3 and row["corner"] == "ff, 1.8 V, 125 C" and not row["meets"]


def test_range_row_just_past_its_limit():
    figure = lambda value: [{"corner": "tt", "temperature": 27, "width_v": 0.7, "range_pct_1.2v": value}]
    assert sizing.range_row(figure(60.0))["meets"] and not sizing.range_row(figure(59.99))["meets"]
    with pytest.raises(sizing.SizingError, match="no output range"):
        sizing.range_row([])


def test_output_range_lies_inside_the_stacks(all_tables, record):
    ranges = sizing.output_range(all_tables, sizing.result_of(record.path), corners=("tt",))
    for figure in ranges:
        assert 0 < figure["width_v"] < figure["vrep"]
        assert figure["range_pct_1.8v"] < figure["range_pct_1.2v"]


def test_the_command_offers_every_structure():
    from altogm import cli
    assert set(cli.STRUCTURES) == set(sizing.STRUCTURES)


def test_output_range_against_an_ngspice_sweep(all_tables, record, tmp_path):
    # the record's core at tt, 27 C, Ibias 1 uA: gm read by an AC run at each output voltage, the replica on an
    # ideal current and vpos on an ideal copy of vrep, a second reading of the tool's range
    from altogm import attempt, kit, netlists, prediction
    structure = attempt.bias_of(record).structure
    outs = [round(0.01 * step, 3) for step in range(1, 121)]
    lines = [f"* output range of {record.path}", f".lib {kit.model_library()} tt", ".include transconductor.spice",
             devices.ITERATION_LIMITS, "vsup sup 0 3", f"ir sup vrep dc {sizing.GAIN_IBIAS * sizing.REPLICA_SHARE:.6g}",
             *prediction.replica_lines(record, structure), "evpos vpos 0 vrep 0 1",
             "evbn vbn 0 vm 0 1", "evbp vbp 0 vm 0 1", "ein ind 0 vm 0 1", "vin in ind dc 0 ac 1",
             "vout out 0 dc 0.5 ac 0", prediction.instance("x1", record, "in", "out", "vpos", "0"),
             ".control", "set num_threads=1", "option temp=27", *prediction.law_lines(structure, 27), "op",
             "echo altogm bias $&v(vm) $&v(vrep)"]
    for out in outs:
        lines += [f"alter vout dc = {out}", "ac lin 1 1 1", "let gm = real(i(vout))", f"echo altogm gm {out} $&gm",
                  "destroy all"]
    lines += ["echo altogm range finished", ".endc", ".end"]
    devices.run_ngspice("\n".join(lines) + "\n", tmp_path, [], "altogm range finished",
                        files={"transconductor.spice": netlists.render_transconductor(record)})
    text = (tmp_path / "run.log").read_text()
    vm, vrep = (float(value) for value in next(line for line in text.splitlines()
                                               if line.startswith("altogm bias")).split()[2:4])
    gm = {float(line.split()[2]): abs(float(line.split()[3])) for line in text.splitlines()
          if line.startswith("altogm gm")}
    assert len(gm) == len(outs)
    voltages = np.array(sorted(gm))
    values = np.array([gm[out] for out in voltages])
    inside = np.abs(values / np.interp(vm, voltages, values) - 1) <= sizing.RANGE_GM_SHARE
    middle = int(np.argmin(np.abs(voltages - vm)))
    first = last = middle
    while first > 0 and inside[first - 1]:
        first -= 1
    while last < len(voltages) - 1 and inside[last + 1] and voltages[last + 1] < vrep:
        last += 1
    simulated = voltages[last] - voltages[first]
    tool = next(figure for figure in sizing.output_range(all_tables, sizing.result_of(record.path), corners=("tt",))
                if figure["temperature"] == 27)
    assert tool["vm"] == pytest.approx(vm, abs=0.01)
    assert tool["width_v"] == pytest.approx(simulated, rel=0.15)
