import math
import shutil

import numpy as np
import pytest

from altogm import devices, kit, netlists, sizing
from altogm import record as records
from conftest import CASES

LEAD_RECORD = CASES / "lead_record.toml"
CURRENTS = sizing.ibias_points(0.1e-6, 3e-6)
AT = int(np.argmin(np.abs(CURRENTS - sizing.GAIN_IBIAS)))
TOP, BOTTOM = int(np.argmax(CURRENTS)), int(np.argmin(CURRENTS))
# the flat cascoded stacks of attempt 4's offset study (design-review X2)
N_PAIR = ((32.0, 0.5), (32.0, 0.5))
P_PAIR = ((8.0, 4.0), (64.0, 4.0))
N_CASCODE = (32.0, 0.35, 6.0)
P_CASCODE = (64.0, 1.0, 3.0)
SMALL_OPTIONS = [((w1, l1), (w2, l2)) for (l1, l2) in ((0.5, 0.5), (4.0, 4.0)) for w1 in (8.0, 32.0)
                 for w2 in (32.0, 64.0)]


def stacks(all_tables, corner, temperature, forward=0.0):
    fits = {}
    n = sizing.stack_figures(all_tables["nfet_01v8_lvt", corner, temperature], [N_PAIR], CURRENTS, 4, fits,
                             every_current=True, cascodes=[N_CASCODE])
    p = sizing.stack_figures(all_tables["pfet_01v8_lvt", corner, temperature], [P_PAIR], CURRENTS, 4, fits,
                             every_current=True, forward=forward, cascodes=[P_CASCODE])
    return n, p


def structure(node="na", side=10.0):
    return sizing.Structure("lead", (0.4, 0.0, -0.6), (6.0, 3.0), (node, side))


# KIT CAPACITOR

def test_mim_capacitance_by_hand():
    # 10 x 10 um drawn, 9.975 um after the model's bias: 2 fF/um2 on the area and 0.19 fF/um on the edge
    # in fF, since pytest.approx's default absolute tolerance of 1e-12 would pass any femtofarad figure
    femtofarads = kit.mim_capacitance(10.0, 10.0) * 1e15
    assert femtofarads == pytest.approx(2 * 9.975 ** 2 + 0.19 * 4 * 9.975, rel=1e-12)
    assert femtofarads == pytest.approx(206.6, rel=1e-3)


@pytest.mark.parametrize("w, l", [(0.99, 5.0), (5.0, 0.99), (0.0, 0.0), (float("nan"), 4.0)])
def test_mim_capacitance_refuses_a_side_under_the_rule(w, l):
    with pytest.raises(ValueError, match="cap_mim_m3_1"):
        kit.mim_capacitance(w, l)


def test_vpos_capacitor_is_five_40_um_units():
    assert sizing.vpos_capacitance() * 1e15 == pytest.approx(5 * (2 * 39.975 ** 2 + 0.19 * 4 * 39.975), rel=1e-12)


# STRUCTURE

def test_lead_structure_is_cascoded_shared_and_on_vnw():
    found = structure()
    assert found.cascoded and found.shared and found.regulated and found.p_well == "vnw"
    assert found.lead_farads == pytest.approx(kit.mim_capacitance(10.0, 10.0), rel=1e-12, abs=0)
    assert not sizing.Structure("cascode", (0.4, 0.0, -0.6), (6.0, 3.0)).shared
    assert sizing.Structure("cascode", (0.4, 0.0, -0.6), (6.0, 3.0)).lead_farads == 0.0


@pytest.mark.parametrize("lead", [("nb", 10.0), ("na", 0.5), ("na",), ("", 0.0)])
def test_lead_structure_refuses_a_bad_capacitor(lead):
    with pytest.raises(sizing.SizingError, match="lead capacitor"):
        sizing.Structure("lead", (0.4, 0.0, -0.6), (6.0, 3.0), lead)


def test_lead_options_cover_both_nodes_and_every_side():
    options = sizing.lead_options()
    assert len(options) == len(sizing.LEAD_NODES) * len(sizing.LEAD_SIDES)
    assert {node for node, _ in options} == {"na", "pa"}
    assert sorted({side for _, side in options}) == sorted(sizing.LEAD_SIDES)


def test_shared_supply_branches_add_to_the_plan():
    branches = sizing.supply_branches(structure())
    # 0.125 + 0.25 + 1.25 + 0.0625 + 0.03125 + 0.0625 + 0.03125 uA at 1 uA (architecture, Supply current)
    assert sum(branches.values()) == pytest.approx(1.8125, rel=1e-12)
    assert branches["MP10"] == pytest.approx(1.25) and "core" not in branches and "follower" not in branches


# PHASE

def test_phase_parts_add_up_with_their_signs(all_tables):
    n, p = stacks(all_tables, "tt", 27)
    parts = sizing.phase_parts(n, p, AT, 4, structure("na", 10.0))
    assert set(parts) == {"finite_gain", "stacks", "cascode", "lead", "vpos"}
    assert parts["finite_gain"] > 0 and parts["cascode"] < 0 and parts["lead"] > 0 and parts["vpos"] > 0
    # the whole, from one admittance, against the sum of the parts
    rows = np.array([0])
    gm_unit = n.gm[0, AT] + p.gm[0, AT]
    omega = np.array([4 * gm_unit / sizing.LOAD_F])
    farads = kit.mim_capacitance(10.0, 10.0)
    whole = (n.admittance(omega, AT, lead=farads, rows=rows)
             + p.admittance(omega, AT, rows=rows) * sizing.vpos_turn(n, p, rows, rows, AT, 4, omega))
    gain = gm_unit / (n.g_out[0, AT] + p.g_out[0, AT])
    assert sum(parts.values()) == pytest.approx(math.degrees(np.angle(whole[0])) + math.degrees(math.atan(1 / gain)),
                                                abs=1e-9)


@pytest.mark.parametrize("node", ["na", "pa"])
def test_more_lead_capacitance_gives_more_lead(all_tables, node):
    n, p = stacks(all_tables, "ss", -40)
    leads = [sizing.phase_parts(n, p, AT, 4, structure(node, side))["lead"] for side in (4.0, 8.0, 14.0)]
    assert 0 < leads[0] < leads[1] < leads[2]


def test_lead_errors_order_the_options_by_capacitance(all_tables):
    n, p = stacks(all_tables, "tt", 27)
    rows = np.array([0])
    options = [("na", 4.0), ("na", 12.0), ("pa", 4.0), ("pa", 12.0)]
    errors = sizing.lead_errors(n, p, rows, rows, AT, 4, options)[:, 0]
    assert errors[1] > errors[0] and errors[3] > errors[2]
    # the same figure as phase_parts' sum
    for option, error in zip(options, errors):
        assert error == pytest.approx(sum(sizing.phase_parts(n, p, AT, 4, structure(*option)).values()), abs=1e-9)


def test_vpos_lead_by_hand(all_tables):
    # P share times atan(g |Z|), |Z| = 1 / (omega CP), g the four P units' diode conductance
    n, p = stacks(all_tables, "tt", 27)
    part = sizing.phase_parts(n, p, AT, 4, structure())["vpos"]
    gm_unit = n.gm[0, AT] + p.gm[0, AT]
    share = p.gm[0, AT] / gm_unit
    omega = 4 * gm_unit / sizing.LOAD_F
    conductance = 4 * (p.gm[0, AT] + p.gm_triode[0, AT])
    hand = share * math.degrees(math.atan(conductance / (omega * sizing.vpos_capacitance())))
    assert part == pytest.approx(hand, rel=0.25)


@pytest.mark.parametrize("omega", [1e5, 1.2e7])
def test_vpos_turn_by_hand(all_tables, omega):
    # CP beside the replica's series diodes: at 1e5 rad/s the replica's conductance sets most of Z
    n, p = stacks(all_tables, "tt", 27)
    rows = np.array([0])
    gp = p.gm[0, AT] + p.gm_triode[0, AT]
    gn = n.gm[0, AT] + n.gm_triode[0, AT]
    impedance = 1 / (gp * gn / (gp + gn) + 1j * omega * 5 * kit.mim_capacitance(40.0, 40.0))
    turn = sizing.vpos_turn(n, p, rows, rows, AT, 4, np.array([omega]))[0]
    assert turn.real == pytest.approx((1 / (1 + 4 * gp * impedance)).real, rel=1e-9)
    assert turn.imag == pytest.approx((1 / (1 + 4 * gp * impedance)).imag, rel=1e-9)
    assert turn.imag > 0


def test_cascode_node_holds_the_cascodes_source_charge(all_tables):
    table = all_tables["nfet_01v8_lvt", "tt", 27]
    n, _ = stacks(all_tables, "tt", 27)
    top, middle, node = n.voltage[0, AT], n.middle[0, AT], n.cascode_source[0, AT]
    current = np.array([[CURRENTS[AT] * sizing.REPLICA_SHARE]])
    low = devices.VDS[0]
    at = lambda w, l, vds, column: float(sizing.laws.curve_values(table, np.array([[w]]), np.array([[l]]),
                                                                  np.array([[max(vds, low)]]), current, column)[0, 0])
    (w, l), (wc, lc, _) = N_PAIR[1], N_CASCODE
    by_hand = at(w, l, node - middle, "cdd") + at(wc, lc, top - node, "cdd") + at(wc, lc, top - node, "csg")
    assert n.c_cascode[0, AT] == pytest.approx(by_hand, rel=1e-9, abs=0)


def test_vpos_turn_leaves_the_current_whole_without_impedance(all_tables, monkeypatch):
    n, p = stacks(all_tables, "tt", 27)
    rows = np.array([0])
    monkeypatch.setattr(sizing, "VPOS_CP", (40.0, 40.0, 10 ** 6))
    turn = sizing.vpos_turn(n, p, rows, rows, AT, 4, np.array([1e7]))
    assert abs(turn[0] - 1) < 1e-4


def test_lead_phase_takes_the_option_of_least_worst_error(all_tables):
    # two sizings (the same N stack, two P candidates) at two points; the pick is the least of the worst
    fits = {}
    points = [("tt", 27), ("ff", 125)]
    law = structure()
    found = {}
    for corner, temperature in points:
        found["n", corner, temperature] = sizing.stack_figures(
            all_tables["nfet_01v8_lvt", corner, temperature], [N_PAIR], CURRENTS, 4, fits, every_current=True,
            cascodes=[N_CASCODE])
        found["p", law.well, corner, temperature] = sizing.stack_figures(
            all_tables["pfet_01v8_lvt", corner, temperature], [P_PAIR, ((8.0, 4.0), (32.0, 4.0))], CURRENTS, 4,
            fits, every_current=True, forward=law.forward(temperature), cascodes=[P_CASCODE, (32.0, 1.0, 3.0)])
    pool = np.ones((1, 1, 2), dtype=bool)
    phase, choice = sizing.lead_phase(found, [law], points, pool, AT, 4)
    for column in (0, 1):
        worst = np.max([np.abs(sizing.lead_errors(found["n", c, t], found["p", law.well, c, t], np.array([0]),
                                                  np.array([column]), AT, 4)[:, 0]) for c, t in points], axis=0)
        assert choice[0, 0, column] == int(np.argmin(worst))
        assert phase[0, 0, column] == pytest.approx(worst.min())
    outside = np.zeros((1, 1, 2), dtype=bool)
    phase, choice = sizing.lead_phase(found, [law], points, outside, AT, 4)
    assert np.all(np.isinf(phase)) and np.all(choice == -1)


# PASS DEVICE

def test_pass_device_takes_the_ngspice_leakage(all_tables):
    cold, hot = all_tables["pfet_01v8_lvt", "ss", -40], all_tables["pfet_01v8_lvt", "ff", 125]
    lengths, widths = (4.0, 8.0), (8.0, 16.0)
    sizes = [(w, l) for l in lengths for w in widths]
    limit = 12.5e-9
    # the widest, shortest device leaks just past the limit, the next just inside it
    leaks = {(8.0, 4.0): 0.9 * limit, (16.0, 4.0): limit * 1.0001, (8.0, 8.0): 0.5 * limit, (16.0, 8.0): limit}
    given = {}

    def leak(named):
        given.update(named)
        return {name: leaks[size] for name, size in named.items()}

    w, l, drop, current = sizing.pass_device(cold, hot, 4e-6, limit, lengths, widths, leak)
    assert sorted(given.values()) == sorted(sizes)
    assert (w, l) != (16.0, 4.0)
    kept = [size for size in sizes if leaks[size] <= limit]
    drops = {size: sizing.laws.triode_drop(cold, *size, sizing.VDD_MIN, 4e-6) for size in kept}
    assert (w, l) == min(drops, key=drops.get) and drop == pytest.approx(drops[w, l]) and current == leaks[w, l]


@pytest.mark.parametrize("spoil", ["missing", "nan"])
def test_pass_device_refuses_a_leakage_it_cannot_read(all_tables, spoil):
    cold, hot = all_tables["pfet_01v8_lvt", "ss", -40], all_tables["pfet_01v8_lvt", "ff", 125]

    def leak(named):
        found = {name: 1e-12 for name in named}
        first = next(iter(named))
        if spoil == "missing":
            del found[first]
        else:
            found = {name: float("nan") for name in named}
        return found

    with pytest.raises(sizing.SizingError):
        sizing.pass_device(cold, hot, 4e-6, 12.5e-9, (4.0,), (8.0, 16.0), leak)


# SEARCH

@pytest.fixture(scope="module")
def small_search(all_tables, avt):
    return sizing.search(all_tables, 0.1e-6, 3e-6, avt, structure="lead", options=SMALL_OPTIONS, report=lambda _: None)


def test_search_ranks_distinct_sizings_in_order(small_search):
    ranked = small_search.ranked
    assert small_search is ranked[0] and [one.window["rank"] for one in ranked] == list(range(1, len(ranked) + 1))
    assert 1 < len(ranked) <= sizing.RANK_COUNT
    # each another pair of stacks, not the same devices under another well law
    keys = {(one.lower_n, one.upper_n, one.lower_p, one.upper_p) for one in ranked}
    assert len(keys) == len(ranked)
    for one in ranked:
        assert one.structure.shared and one.structure.lead[0] in sizing.LEAD_NODES
        assert one.window["mp10_leak_screen"] <= one.window["mp10_leak_limit"]
        assert "mp7_w" not in one.window


def test_search_refuses_a_rank_past_its_list(all_tables, avt):
    with pytest.raises(sizing.SizingError, match="rank"):
        sizing.search(all_tables, 0.1e-6, 3e-6, avt, structure="lead", options=SMALL_OPTIONS[:2], rank=99,
                      report=lambda _: None)


@pytest.mark.parametrize("rank", [0, -1, 1.5, True])
def test_search_refuses_a_bad_rank(all_tables, avt, rank):
    with pytest.raises(sizing.SizingError, match="rank"):
        sizing.search(all_tables, 0.1e-6, 3e-6, avt, structure="lead", options=SMALL_OPTIONS[:2], rank=rank,
                      report=lambda _: None)


def test_evaluate_has_no_follower_and_prints_both_ends(all_tables, avt, small_search):
    figures, rows = sizing.evaluate(all_tables, small_search, 0.1e-6, 3e-6, avt)
    for figure in figures:
        assert "sigma_follower" not in figure and "follower" not in figure["offset_sigma_mv"]
        assert figure["phase_error_deg"] == pytest.approx(sum(figure["phase_leads"].values()))
        assert math.isfinite(figure["phase_error_low_deg"]) and math.isfinite(figure["phase_error_high_deg"])
        sigma = figure["offset_sigma_mv"]
        assert figure["offset_3sigma_mv"] == pytest.approx(
            3 * math.sqrt(sum(value ** 2 for value in sigma.values())) + sizing.FILTER_ERROR_MV)
    assert rows["supply_current"]["value"] == pytest.approx(1.8125)
    assert "loop" in rows["ugf_supply_drift"]["note"]
    # the search's offset, from its arrays, is the evaluation's at the worst corner
    assert small_search.window["offset_3sigma_mv"] == pytest.approx(rows["offset_3sigma"]["value"], rel=1e-9)


# COMPOSITE MP9

def test_composite_drift_is_the_generators_at_its_sizes(all_tables, monkeypatch):
    from altogm import generator
    monkeypatch.setattr(sizing, "COMPOSITE_P", (generator.MIRROR_P_LOWER, generator.MIRROR_P_UPPER))
    for corner, temperature, vmref in (("ss", -40, 0.45), ("ff", 125, 0.25)):
        ours = sizing.composite_drift(all_tables["pfet_01v8_lvt", corner, temperature], temperature, vmref)
        theirs = generator.mp9_drift(all_tables, corner, temperature, vmref)
        assert ours == pytest.approx(theirs, rel=1e-9)


# RECORD

def test_lead_record_loads_with_its_capacitor():
    design = records.load(LEAD_RECORD)
    assert design.cascodes and design.lead == records.Lead("na", 7.0, 7.0, 4)
    assert design.lead.net == "nn" and design.lead.rail == "vss"
    result = sizing.result_of(LEAD_RECORD)
    assert result.structure.lead == ("na", 7.0) and result.cascode_n == (32.0, 0.35)


@pytest.mark.parametrize("old, new, message", [
    ('lead = "na"', 'lead = "nb"', "transconductor.lead must be one of"),
    ('l = 7\nnode = "na"', 'l = 7\nnode = "pa"', "transconductor.CL.node"),
    ('model = "cap_mim_m3_1"\nw = 7', 'model = "cap_mim_m3_2"\nw = 7', "transconductor.CL.model"),
    ("w = 7\nl = 7\nnode", "w = 0.5\nl = 7\nnode", "transconductor.CL.w"),
    ("[transconductor.CL]", "[transconductor.CX]", "missing key 'transconductor.CL'"),
    ("cascodes = true\n", "", "needs the cascodes"),
    ('lead = "na"\n', "", "does not name its node"),
])
def test_spoilt_lead_record_fails(tmp_path, old, new, message):
    text = LEAD_RECORD.read_text()
    assert old in text
    path = tmp_path / "gm_cell.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(records.RecordError, match=message):
        records.load(path)


def test_result_of_refuses_an_oblong_lead_capacitor(tmp_path):
    path = tmp_path / "gm_cell.toml"
    path.write_text(LEAD_RECORD.read_text().replace("w = 7\nl = 7\nnode", "w = 7\nl = 8\nnode", 1))
    with pytest.raises(sizing.SizingError, match="square"):
        sizing.result_of(path)


def test_record_text_round_trip(all_tables, avt, small_search, tmp_path):
    result = small_search
    figures, rows = sizing.evaluate(all_tables, result, 0.1e-6, 3e-6, avt)
    w, l = result.window["mp10_w"], result.window["mp10_l"]
    leaks = {"MP10": (1e-9, 1.8, 1.5)}
    text = sizing.record_text(result, figures, rows, sizing.filter_corners(all_tables), leaks, 0.1e-6, 3e-6,
                              "sky130A", "build/tables")
    path = tmp_path / "gm_cell.toml"
    path.write_text(text)
    design = records.load(path)
    node, side = result.structure.lead
    assert design.lead == records.Lead(node, side, side, result.units)
    again = sizing.result_of(path)
    assert again.structure == result.structure
    assert (again.lower_n, again.upper_n, again.lower_p, again.upper_p) == (result.lower_n, result.upper_n,
                                                                           result.lower_p, result.upper_p)
    data = records.read_toml(path, RuntimeError)
    assert data["bias_generator"]["MP10"]["w"] == w and data["bias_generator"]["MP10"]["l"] == l
    assert "MP7" not in data["bias_generator"] and "MN8" not in data["bias_generator"]
    assert data["bias_generator"]["MP9"]["units"] == 2 and data["bias_generator"]["MP13"]["units"] == 2
    assert data["ranking"]["rank"] == 1


# NETLIST

@pytest.mark.parametrize("node, net, rail", [("na", "nn", "vss"), ("pa", "np", "vpos")])
def test_netlist_draws_a_lead_capacitor_per_unit(tmp_path, node, net, rail):
    text = (LEAD_RECORD.read_text().replace('\nlead = "na"', f'\nlead = "{node}"')
            .replace('l = 7\nnode = "na"', f'l = 7\nnode = "{node}"'))
    path = tmp_path / "gm_cell.toml"
    path.write_text(text)
    netlist = netlists.render_transconductor(records.load(path))
    lines = [line for line in netlist.splitlines() if line.startswith("XCL_")]
    assert lines == [f"XCL_{unit} {net} {rail} sky130_fd_pr__cap_mim_m3_1 w=7.0 l=7.0" for unit in range(4)]
    assert "m=" not in " ".join(lines)


def test_netlist_of_a_record_without_lead_is_unchanged(record):
    assert "XCL_" not in netlists.render_transconductor(record)


# VIEWS NOT DRAWN YET

def test_schematic_refuses_a_cascoded_record():
    from altogm import schematics
    with pytest.raises(schematics.SchematicError, match="cascodes"):
        schematics.render_schematic(records.load(LEAD_RECORD))


def test_layout_refuses_a_cascoded_record():
    from altogm.layout import transconductor
    with pytest.raises(transconductor.LayoutError, match="cascodes"):
        transconductor.build(records.load(CASES / "cascode_record.toml"))
