import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from altogm import devices, kit, laws

IBIAS_LIMITS = (0.1e-6, 3e-6)        # A, what the bias generator serves
GAIN_IBIAS = 1e-6                    # A, where dc_gain, phase, offset, drift and supply are held
FLATNESS_POINTS = 8                  # evenly in log(Ibias), as the gm_flatness row
UNITS = 4                            # core units per replica unit
VDD_MIN = 1.2                        # V
GAIN_DB = 40.0
SPREAD_PCT = 15.0
GAIN_TIE_DB = 0.5                    # candidates this close to the best gain are ranked by flatness
SPREAD_MARGIN_PCT = 2.0
PHASE_BUDGET_DEG = 2.0               # net error of the integrator's phase, every part but layout
OFFSET_BUDGET_MV = 8.0               # 3 sigma
LENGTHS = (0.35, 0.5, 1.0, 2.0, 4.0)  # um, each core device
WIDTHS = (1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0)  # um, one unit
LOAD_F = 2e-12                       # the integrator's capacitor
WIDE_WIDTHS = WIDTHS + (128.0, 256.0)  # um, one unit, where the stacks are cascoded
TRUST_COUPLING = 1.2                 # greatest n / n_body of an N triode device (MN1 4/4 um at 1.36 was 62% off)

# BIAS GENERATOR
MIRROR_N = ("nfet_01v8_lvt", 4.0, 4.0)      # model, w, l of one unit of MN7, MN8, MN9 and MN9's cascode
# One unit of MP8 and MP9, L of 8 um or more (D1). The letter's structure needs MP9 wide for its room under
# vrep, but an 80/8 unit passes more than MP8's 12.5 nA at VSG = 0 at ff, 125 C, so MP8's diode falls into
# triode and MP9 gave 2.6 times its share at Ibias 0.1 uA. Where MP9 feeds the reference diode it has room to
# spare, and 4/8 keeps MP8's VSG at 0.13 V there and at 0.82 V at ss, -40 C, 3 uA.
MIRROR_P = ("pfet_01v8_lvt", 80.0, 8.0)
MIRROR_P_REGULATED = ("pfet_01v8_lvt", 4.0, 8.0)
MIRROR_UNITS = {"MN7": 8, "MN8": 3, "MN9": 1, "MN10": 1, "MP8": 1, "MP9": 2}
REPLICA_SHARE = MIRROR_UNITS["MN9"] / MIRROR_UNITS["MN7"] * MIRROR_UNITS["MP9"] / MIRROR_UNITS["MP8"]   # of Ibias
FOLLOWER_L = 1.0                     # um, MP7 (R3)
FOLLOWER_WIDTHS = (5.0, 10.0, 20.0, 40.0, 80.0)
DRIVER_FLOOR = 0.15                  # V above vss that the follower's driver pulls MP7's gate to
FOLLOWER_DROP = 0.08                 # V across MP7 at ss, -40 C, Ibias 3 uA
LEAKAGE_SHARE = 0.5                  # of the core current at the least Ibias, MP7 off at ff, 125 C
FULL_DRIVE_DROP = 0.03               # V across MP7 and MP10 at ss, -40 C, Ibias 3 uA, their gates at vss
PASS_L = 1.0                         # um, MP10, the replica's pass device
PASS_LENGTHS = (1.0, 2.0, 4.0)       # um, MP7 and MP10 where each must leak under a tenth of its least current
PASS_WIDTHS = (0.5, 1.0, 2.0, 3.0, 4.0, 6.0, 8.0, 12.0, 16.0, 24.0, 32.0)
PASS_LEAKAGE_SHARE = 0.1             # of the least current a pass device carries, off at ff, 125 C (W4)
LEAKAGE_VDS = 1.6                    # V, 1.8 V less vrep of about 0.2 V at ff, 125 C, Ibias 0.1 uA
REGULATOR_SHARE = 1 / 16             # of Ibias, budget of the replica loop's amplifier
WELL_DRIVER_SHARE = 1 / 32           # of Ibias, budget of the n-well bias driver
CASCODE_BIAS_SHARE = 1 / 16          # of Ibias, budget of the branch that makes vcn and vcp
MP9_CASCODE_SHARE = 1 / 32           # of Ibias, budget of the gate bias of MP9's cascode and of MN10
FOLDING_BIAS_SHARE = 1 / 32          # of Ibias, budget of the loop amplifier's folding-cascode bias
MP9_CASCODE_DROP = 0.35              # V, MP9's cascode gate below the mirror's gate g8, which leaves MP9 about that VSD
WELL_COLD = (0.3, 0.4, 0.5)          # V, forward bias of the P stacks' n-well at -40 C
WELL_HOT = (-0.2, -0.4, -0.6)        # V at 125 C, reverse
WELL_STEP = 0.1                      # V, the tables' VSB step, which every value of the law lies on
CASCODE_GATES = (3.0, 4.0, 5.0, 6.0)  # UT, vcn less vm and vm less vcp, that the search tries
CASCODE_LENGTHS = (0.35, 1.0)        # um, a cascode unit's L; its W is the saturated device's
CASCODE_POLE_RATIO = 100.0           # the cascode's source pole over the stack's own gm / load, at least
CASCODE_PASSES = 3                   # between the cascode's source and the diode's top
MIRROR_SATURATION = 0.05             # MP9's current may fall this far below its value on the saturated curve
FILTER = ("pfet_01v8_lvt", 1.0, 4.0)        # one filter device (D3, R1)
FILTER_C = 2e-12

# ATTEMPT 5: LEAD CAPACITORS ON THE REPLICA'S OWN VPOS
LEAD_NODES = {"na": "vss", "pa": "vpos"}   # degeneration node of each core unit, and the rail its capacitor returns to
LEAD_SIDES = (4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0, 11.0, 12.0, 13.0, 14.0)   # um, one square cap_mim_m3_1 a unit
VPOS_CP = (40.0, 40.0, 5)            # w, l in um and units of the vpos capacitor, as the first generator step drew it
SHARED_PASS_LENGTHS = (2.0, 4.0, 8.0)   # um, MP10 where it feeds the replica and the core
SHARED_PASS_WIDTHS = (2.0, 3.0, 4.0, 6.0, 8.0, 12.0, 16.0, 24.0, 32.0, 48.0, 64.0)
SHARED_LEAKAGE_VDS = 1.6             # V, MP10 off at ff, 125 C, 1.8 V with vpos near 0.2 V, in the sizing's screen
# composite (self-cascoded) mirrors: a narrow lower unit under a wide upper unit, both gates on the diode node (X1)
COMPOSITE_N = ((4.0, 4.0), (64.0, 4.0))   # MN7/MN16 and MN9/MN10, lower and upper unit
# MP8/MP14 and MP9/MP13. At ff, 125 C, 0.1 uA the diode's upper unit sits at its own VSG, two UT, while MP9's is
# saturated, so the upper unit's DIBL and the lower unit's four UT set MP9's error: 1/8 under 4/2 um gave +2.5 and
# +3.0% at 1.2 and 1.8 V, 1/12 under 16/8 um gives +0.9 and +1.2% with 1.05 V of VSG at ss, -40 C, 3 uA (X7)
COMPOSITE_P = ((1.0, 12.0), (16.0, 8.0))
RANK_COUNT = 12                      # sizings, each another pair of stacks, that the tool puts forward for the bench
INSIDE_OFFSET_MV = 10.0              # offset_3sigma's limit, where the pool for the lead search is cut
DRIFT_LOOP_PCT = 1.0                 # the replica loop's own error over supply, where no follower is left

# BUDGETS OF THE PLAN
PHASE_VPOS_DEG = 1.0                 # lead of vpos with its capacitor
FOLLOWER_SIGMA_MV = 1.5
FILTER_ERROR_MV = 0.3
DRIFT_MN9_PCT = 0.5
DRIFT_FOLLOWER_PCT = 1.0


class SizingError(ValueError):
    """A request the sizing can't serve, with the input that is wrong."""


# STRUCTURES

STRUCTURES = {
    "letter": "the letter's bias generator: MP9 feeds the replica, MP7's driver reaches 0.15 V above vss",
    "regulated": "replica-regulated vpos: MP9 feeds a reference N diode, a loop drives the replica's pass device MP10, "
                 "MP7 and MP10 at full gate drive",
    "body": "the regulated structure with the P stacks' n-well (vnw) at vrep less a bias that falls with temperature",
    "cascode": "the body structure with a cascode in each stack between the saturated device and out, its gate at vm "
               "plus (vcn) or less (vcp) a multiple of UT, the replica and the reference cascoded alike, MP9 cascoded",
    "lead": "the cascode structure with a lead capacitor on a degeneration node of every core unit, the core on the "
            "replica's own vpos fed by MP10 alone, with no follower and no MP7, and composite MP8 and MP9",
}


@dataclass(frozen=True)
class Structure:
    name: str = "letter"
    well: tuple = (0.0, 0.0, 0.0)     # V of forward bias of the P stacks' n-well at each of devices.TEMPERATURES
    gate: tuple = (0.0, 0.0)          # the cascode gates' offsets from vm in UT: vcn = vm + a UT, vcp = vm - b UT
    lead: tuple = ("", 0.0)           # node (na or pa) and side in um of the lead capacitor of each core unit

    def __post_init__(self):
        if self.name not in STRUCTURES:
            raise SizingError(f"structure '{self.name}' is not one of {', '.join(STRUCTURES)}")
        if len(self.well) != len(devices.TEMPERATURES):
            raise SizingError(f"the well law {self.well} needs one value at each of {devices.TEMPERATURES} C")
        if len(self.gate) != 2 or (self.cascoded and not all(value > 0 for value in self.gate)):
            raise SizingError(f"the cascode gate law {self.gate} needs a positive number of UT for vcn and for vcp")
        if self.shared and (len(self.lead) != 2 or self.lead[0] not in LEAD_NODES
                            or not self.lead[1] >= kit.MIM_MIN_SIDE):
            raise SizingError(f"the lead capacitor {self.lead} needs a node of {', '.join(LEAD_NODES)} and a side of "
                              f"{kit.MIM_MIN_SIDE:g} um or more")

    @property
    def regulated(self):
        return self.name != "letter"

    @property
    def mirror(self):
        return MIRROR_P_REGULATED if self.regulated else MIRROR_P

    @property
    def mn8_units(self):
        # the replica's own branch through MP10 is paid for from the follower's tail, since the vpos capacitor,
        # not the follower's current, sets |Z_vpos| at the unity-gain frequency (R3)
        return MIRROR_UNITS["MN8"] - 1 if self.regulated else MIRROR_UNITS["MN8"]

    @property
    def p_well(self):
        return "vnw" if self.name in ("body", "cascode", "lead") else "vpos"

    @property
    def cascoded(self):
        return self.name in ("cascode", "lead")

    @property
    def shared(self):
        """The core sits on the replica's own top, vpos, which MP10 alone feeds."""
        return self.name == "lead"

    @property
    def lead_farads(self):
        """The lead capacitor of one core unit, or 0 where the structure has none."""
        return kit.mim_capacitance(self.lead[1], self.lead[1]) if self.shared else 0.0

    def cascode_offsets(self, temperature):
        """vcn less vm and vm less vcp, in V, at `temperature`."""
        self.forward(temperature)
        ut = devices.thermal_voltage(temperature)
        return self.gate[0] * ut, self.gate[1] * ut

    def forward(self, temperature):
        if temperature not in devices.TEMPERATURES:
            raise SizingError(f"the well law is set at {devices.TEMPERATURES} C, not at {temperature} C")
        return self.well[devices.TEMPERATURES.index(temperature)]


def well_laws(name):
    """The laws the search tries: each forward bias at -40 C with each reverse bias at 125 C, and at 27 C the
    straight line between them on the tables' VSB step."""
    if name not in ("body", "cascode", "lead"):
        return [Structure(name)]
    # a cascoded structure's gate law is chosen stack by stack after the well's, so it starts at the least tried,
    # and the lead capacitor likewise after the stacks
    gate = (CASCODE_GATES[0],) * 2 if name in ("cascode", "lead") else (0.0, 0.0)
    lead = ("na", LEAD_SIDES[0]) if name == "lead" else ("", 0.0)
    least, room, most = devices.TEMPERATURES
    found = []
    for cold in WELL_COLD:
        for hot in WELL_HOT:
            middle = cold + (hot - cold) * (room - least) / (most - least)
            found.append(Structure(name, (cold, round(round(middle / WELL_STEP) * WELL_STEP, 6), hot), gate, lead))
    return found


def check_request(low, high):
    least, most = IBIAS_LIMITS
    if low is None or high is None or not all(isinstance(x, (int, float)) and math.isfinite(x) for x in (low, high)):
        raise SizingError(f"Ibias range {low}, {high} is not two numbers in A")
    if low >= high:
        raise SizingError(f"Ibias range {low * 1e6:g} to {high * 1e6:g} uA is reversed or empty")
    if low < least * (1 - 1e-9) or high > most * (1 + 1e-9):
        raise SizingError(f"Ibias range {low * 1e6:g} to {high * 1e6:g} uA lies outside the "
                          f"{least * 1e6:g} to {most * 1e6:g} uA that the bias generator serves")


def flatness_points(low, high):
    """The Ibias values that the gm_flatness row spans."""
    return np.geomspace(low, high, FLATNESS_POINTS)


def ibias_points(low, high):
    points = flatness_points(low, high)
    return np.unique(np.concatenate([points, [GAIN_IBIAS]] if low <= GAIN_IBIAS <= high else [points]))


def flat_columns(currents, low, high):
    """Indices of `currents` that are flatness points; each point must be there."""
    columns = [int(np.argmin(np.abs(np.log(np.asarray(currents) / point)))) for point in flatness_points(low, high)]
    if len(set(columns)) != FLATNESS_POINTS or not np.allclose(np.asarray(currents)[columns],
                                                               flatness_points(low, high), rtol=1e-3):
        raise SizingError(f"the currents {currents} lack some of the {FLATNESS_POINTS} flatness points")
    return columns


def spread_pct(gm_per_ibias, axis=-1):
    """100 (greatest / least - 1) of gm/Ibias along `axis`."""
    values = np.asarray(gm_per_ibias, dtype=float)
    if values.shape[axis] < 2:
        raise SizingError("a spread needs gm/Ibias at two currents or more")
    return 100 * (values.max(axis=axis) / values.min(axis=axis) - 1)


def flat_spread(per_ibias, currents, low, high, axis=-1):
    """The gm_flatness row's spread of gm/Ibias (`per_ibias`, along `axis` at `currents`) over its flatness points."""
    return spread_pct(np.take(np.asarray(per_ibias, dtype=float), flat_columns(currents, low, high), axis=axis),
                      axis=axis)


def finite_gain_lead(gain):
    """Phase lead in degrees that a DC gain `gain` (V/V) gives the integrator at its unity-gain frequency."""
    return np.degrees(np.arctan(1 / np.asarray(gain, dtype=float)))


# STACK CANDIDATES

@dataclass
class Stack:
    """Figures of many stack candidates at one corner and temperature, one row per candidate."""
    voltage: np.ndarray       # V, [candidate, Ibias]
    middle: np.ndarray
    gm: np.ndarray            # S per unit, input on the saturated device
    gm_triode: np.ndarray     # S per unit, input on the triode device
    gs: np.ndarray
    gd: np.ndarray
    g_out: np.ndarray         # S per unit, at GAIN_IBIAS only unless asked for at every current
    gm_upper: np.ndarray      # S per unit, the saturated device's own gate transconductance
    c_middle: np.ndarray      # F per unit, on the middle node, where g_out is
    c_source: np.ndarray      # F per unit, the saturated device's source-to-gate transcapacitance, where g_out is
    c_drain: np.ndarray       # F per unit, its drain-to-gate transcapacitance
    g_below: np.ndarray = None      # S per unit, into the saturated device's drain, where g_out is
    gs_cascode: np.ndarray = None   # S per unit, the cascode's source transconductance, where g_out is
    c_cascode: np.ndarray = None    # F per unit, on the cascode's source node
    cascode_source: np.ndarray = None   # V, at every current

    def admittance(self, omega, column, axis=0, lead=0.0, cascode=True, rows=None):
        """Y(j omega) of one unit with the input on the saturated device, the candidates along `axis` of omega, or
        those of `rows` (an index for each entry of omega); `lead` is more capacitance on the middle node, and
        without `cascode` the cascode's source pole is left out.

        The input moves the middle node through the saturated device's source charge, against the triode
        device's drain conductance and the source conductance, and reaches the output through its drain charge.
        """
        if rows is None:
            shape = [1] * max(np.ndim(omega), 1)
            shape[axis] = -1
            take = lambda values: values[:, column].reshape(shape)
        else:
            take = lambda values: values[rows, column]
        gm, gd, gs, cx, cs, cd = (take(values) for values in (self.gm_upper, self.gd, self.gs, self.c_middle,
                                                               self.c_source, self.c_drain))
        # the saturated device's channel charge, like its current, follows the gate less gs/gm times the source
        coupling = gs / gm
        middle = (gm + 1j * omega * cs) / (gd + gs + 1j * omega * (cx + lead + coupling * cs))
        admittance = gm - gs * middle - 1j * omega * cd * (1 - coupling * middle)
        if self.gs_cascode is None or not cascode:
            return admittance
        # the cascode passes the saturated device's drain current against its own source node
        below, gsc, cc = (take(values) for values in (self.g_below, self.gs_cascode, self.c_cascode))
        return admittance * gsc / (gsc + below + 1j * omega * cc)


def _law_array(table, sizes, span, fits, forward=0.0):
    """One Law whose fields are columns, a row for each (w, l); each size is fitted once at each well bias."""
    for w, l in set(sizes):
        if (table.path, w, l, span, forward) not in fits:
            fits[table.path, w, l, span, forward] = laws.fit(table, w, l, span, vsb=-forward)
    fitted = [fits[table.path, w, l, span, forward] for w, l in sizes]
    column = lambda name: np.array([[getattr(law, name)] for law in fitted])
    first = fitted[0]
    return laws.Law(first.model, first.corner, first.temperature, column("w"), column("l"), column("ispec"),
                    column("vt0"), column("dibl"), column("n"), column("n_body"))


def _row(law, row):
    return replace(law, **{name: float(np.ravel(getattr(law, name))[row])
                           for name in ("w", "l", "ispec", "vt0", "dibl", "n", "n_body")})


def stack_figures(table, candidates, currents, units, fits, every_current=False, forward=0.0, cascodes=None,
                  span=None):
    """candidates: ((w_lower, l_lower), (w_upper, l_upper)) per row; currents: Ibias points; forward: the well's
    forward bias from the triode device's source; cascodes: (w, l, gate offset in UT) per row, or none; span: the
    per-unit currents that the laws are fitted over, by default those of `currents`."""
    per_unit = np.asarray(currents) * REPLICA_SHARE

    span = span or (per_unit.min(), per_unit.max())
    lower = _law_array(table, [candidate[0] for candidate in candidates], span, fits, forward)
    upper = _law_array(table, [candidate[1] for candidate in candidates], span, fits, forward)
    columns = range(len(per_unit)) if every_current else [int(np.argmin(np.abs(np.asarray(currents) - GAIN_IBIAS)))]
    if cascodes is not None:
        return _cascoded_figures(table, candidates, per_unit, columns, lower, upper, fits, span, forward, cascodes)
    point = laws.diode(lower, upper, per_unit[None, :])
    g_out = np.full(point.voltage.shape, np.nan)
    c_middle = np.full(point.voltage.shape, np.nan)
    c_source = np.full(point.voltage.shape, np.nan)
    c_drain = np.full(point.voltage.shape, np.nan)
    # the table's gds holds what the law leaves out (channel-length modulation), but its sweep
    # starts at VDS = 0.05 V, where a collapsed stack's saturated device may already be in triode
    lowest = devices.VDS[0]
    for row, ((w_lower, l_lower), (w, l)) in enumerate(candidates):
        upper_row = _row(upper, row)
        for at in columns:
            voltage, middle = point.voltage[row, at], point.middle[row, at]
            vds = voltage - middle
            swept = max(vds, lowest)
            law_there = float(laws.terminal_slope(upper_row, voltage, middle, middle + swept, 2))
            excess = max(laws.drain_conductance(table, w, l, swept, per_unit[at]) - law_there, 0.0)
            gds = point.gd_upper[row, at] + excess
            g_out[row, at] = gds * point.gd[row, at] / (point.gd[row, at] + point.gs[row, at])
            # the saturated device's source side counts as a second drain of its geometry
            c_middle[row, at] = (laws.drain_capacitance(table, w_lower, l_lower, max(middle, lowest), per_unit[at])
                                 + laws.drain_capacitance(table, w, l, swept, per_unit[at]))
            c_source[row, at] = laws.transcapacitance(table, w, l, swept, per_unit[at], "csg")
            c_drain[row, at] = laws.transcapacitance(table, w, l, swept, per_unit[at], "cdg")
    return Stack(point.voltage, point.middle, point.gm_saturated, point.gm_triode, point.gs, point.gd, g_out,
                 point.gm_upper, c_middle, c_source, c_drain)


def _cascoded_figures(table, candidates, per_unit, columns, lower, upper, fits, span, forward, cascodes):
    """Stack figures with a cascode between the saturated device and out, its gate `offset` above the top.

    The cascode's source and the diode's top are solved in turn, since the saturated device loses DIBL as the
    cascode takes part of its VDS and the top rises to keep the current.
    """
    cascode = _law_array(table, [(w, l) for w, l, _ in cascodes], span, fits, forward)
    offset = np.array([[gate] for *_, gate in cascodes]) * upper.ut
    target = np.broadcast_to(per_unit[None, :], (len(candidates), len(per_unit)))
    point, source = cascoded_diode(lower, upper, cascode, target, offset)

    columns = list(columns)
    take = lambda values: np.asarray(values)[:, columns]
    current = target[:, columns]
    top, middle, node = take(point.voltage), take(point.middle), take(source)
    size = lambda index, part: np.array([[candidate[index][part]] for candidate in candidates], dtype=float)
    w_lower, l_lower, w, l = size(0, 0), size(0, 1), size(1, 0), size(1, 1)
    w_cascode = np.array([[entry[0]] for entry in cascodes], dtype=float)
    l_cascode = np.array([[entry[1]] for entry in cascodes], dtype=float)
    lowest = devices.VDS[0]

    # the saturated device, its drain on the cascode's source
    swept = np.maximum(node - middle, lowest)
    law_there = laws.terminal_slope(upper, top, middle, middle + swept, 2)
    excess = np.maximum(laws.curve_values(table, w, l, swept, current, "gds") - law_there, 0.0)
    gd, gs = take(point.gd), take(point.gs)
    below = (take(point.gd_upper) + excess) * gd / (gd + gs)

    # the cascode
    gate = top + offset
    gs_cascode = -laws.terminal_slope(cascode, gate, node, top, 1)
    swept_cascode = np.maximum(top - node, lowest)
    law_cascode = laws.terminal_slope(cascode, gate, node, node + swept_cascode, 2)
    excess_cascode = np.maximum(laws.curve_values(table, w_cascode, l_cascode, swept_cascode, current, "gds")
                                - law_cascode, 0.0)
    gd_cascode = laws.terminal_slope(cascode, gate, node, top, 2) + excess_cascode

    shape = point.voltage.shape
    spread = lambda values: _in_columns(values, columns, shape)
    drain = laws.curve_values(table, w, l, swept, current, "cdd")
    # the cascode's source node holds the saturated device's drain, the cascode's own junction and overlap, and its
    # source-to-gate charge; without that last term the lead structure's stacks lagged the attempt bench by 1.5 to
    # 2 degrees more than the tool said
    return Stack(point.voltage, point.middle, point.gm_saturated, point.gm_triode, point.gs, point.gd,
                 spread(below * gd_cascode / (below + gs_cascode)), point.gm_upper,
                 spread(laws.curve_values(table, w_lower, l_lower, np.maximum(middle, lowest), current, "cdd") + drain),
                 spread(laws.curve_values(table, w, l, swept, current, "csg")),
                 spread(laws.curve_values(table, w, l, swept, current, "cdg")),
                 g_below=spread(below), gs_cascode=spread(gs_cascode),
                 c_cascode=spread(drain + laws.curve_values(table, w_cascode, l_cascode, swept_cascode, current, "cdd")
                                  + laws.curve_values(table, w_cascode, l_cascode, swept_cascode, current, "csg")),
                 cascode_source=source)


def cascoded_diode(lower, upper, cascode, target, offset):
    """The replica's stack with a cascode whose gate sits `offset` above the top: the diode's point and the
    cascode's source, solved in turn."""
    drop = 0.0
    for _ in range(CASCODE_PASSES):
        point = laws.diode(lower, upper, target, drop)
        source = np.clip(laws.source_for(cascode, point.voltage + offset, point.voltage, target),
                         point.middle, point.voltage)
        drop = point.voltage - source
    return point, source


def _in_columns(values, columns, shape):
    found = np.full(shape, np.nan)
    found[:, columns] = values
    return found


def candidates(widths=WIDTHS):
    return [((w1, l1), (w2, l2)) for l1 in LENGTHS for l2 in LENGTHS if l2 >= l1
            for w1 in widths for w2 in widths]


# BIAS GENERATOR

def _mp9_room(tables, corners, high, structure):
    """VDS at which MP9's current falls MIRROR_SATURATION below its saturated value, the greatest over the corners."""
    model, w_unit, l = structure.mirror
    mp9_w = w_unit * MIRROR_UNITS["MP9"]
    replica = high * REPLICA_SHARE
    room_mp9 = 0.0
    for corner in corners:
        for temperature in devices.TEMPERATURES:
            table = tables[model, corner, temperature]
            vgs = _gate_for(table, mp9_w, l, replica)
            # the saturated current as triode_drop interpolates it, so both ends of the 5% share one reading
            full = float(np.interp(vgs, table.curve(l, laws.FIT_VDS, 0.0)["vgs"], table.curve(l, laws.FIT_VDS, 0.0)["id"]))
            room = laws.triode_drop(table, mp9_w, l, vgs, full * mp9_w / devices.WIDTH * (1 - MIRROR_SATURATION))
            room_mp9 = max(room_mp9, room)
    return room_mp9


def follower_and_mirror(tables, corners, low, high, units, structure=Structure(), leak=None):
    """MP7's width and drop, its leakage, MP9's room and, in a regulated structure, the replica's pass device MP10;
    where the core shares the replica's vpos, MP10 alone (shared_pass)."""
    if structure.shared:
        return shared_pass(tables, corners, low, high, units, structure, leak)
    cold = tables["pfet_01v8_lvt", "ss", -40]
    hot = tables["pfet_01v8_lvt", "ff", 125]
    core = high * REPLICA_SHARE * units * 1.1     # the core, with 10% to spare
    gate_drive, most = (VDD_MIN, FULL_DRIVE_DROP) if structure.regulated else (VDD_MIN - DRIVER_FLOOR, FOLLOWER_DROP)
    chosen = None
    for w in FOLLOWER_WIDTHS:
        try:
            drop = laws.triode_drop(cold, w, FOLLOWER_L, gate_drive, core)
        except laws.LawError:
            continue
        if drop <= most:
            chosen = (w, drop)
            break
    if chosen is None:
        raise SizingError(f"no MP7 of L {FOLLOWER_L} um up to {FOLLOWER_WIDTHS[-1]} um passes {core * 1e6:.3g} uA "
                          f"within {most} V at ss, -40 C")
    w, drop = chosen
    least_core = low * REPLICA_SHARE * units
    model, w_unit, l_unit = structure.mirror
    found = {"mp8_vsg_hot": _gate_for(hot, w_unit * MIRROR_UNITS["MP8"], l_unit, low * MIRROR_UNITS["MN9"] / MIRROR_UNITS["MN7"]),
             "mp8_vsg_cold": _gate_for(cold, w_unit * MIRROR_UNITS["MP8"], l_unit,
                                       high * MIRROR_UNITS["MN9"] / MIRROR_UNITS["MN7"]),
             "mp7_w": w, "mp7_drop": drop, "mp7_leak_limit": LEAKAGE_SHARE * least_core, "mp9_room": _mp9_room(tables, corners, high, structure),
             "mp7_gate_v": VDD_MIN - gate_drive}
    found["mp7_l"] = FOLLOWER_L
    if structure.regulated:
        pass_w = w / units
        found.update({"mp10_w": pass_w, "mp10_l": PASS_L,
                      "mp10_drop": laws.triode_drop(cold, pass_w, PASS_L, VDD_MIN, core / units),
                      "mp10_leak_limit": LEAKAGE_SHARE * least_core / units})
        found["room"] = max(drop, found["mp10_drop"])
    else:
        found["room"] = max(drop, found["mp9_room"])
    if structure.cascoded:
        # each pass device leaks under a tenth of its least current with its gate at vdd (W4)
        for name, most, least in (("mp7", core, least_core), ("mp10", core / units, least_core / units)):
            w, l, drop, leak = pass_device(cold, hot, most, PASS_LEAKAGE_SHARE * least)
            found.update({f"{name}_w": w, f"{name}_l": l, f"{name}_drop": drop,
                          f"{name}_leak_limit": PASS_LEAKAGE_SHARE * least, f"{name}_leak_table": leak})
        found["room"] = max(found["mp7_drop"], found["mp10_drop"])
    return found


def pass_device(cold, hot, current, limit, lengths=PASS_LENGTHS, widths=PASS_WIDTHS, leak=None):
    """The pass device of least drop at ss, -40 C with its gate at vss whose leakage at ff, 125 C with its gate at
    vdd stays within `limit`: (w, l, drop, leakage). The leakage is the table's at LEAKAGE_VDS, or where `leak` is
    given, what it returns for {name: (w, l)} as {name: A}, an ngspice run at the device's own size."""
    sizes = [(w, l) for l in lengths for w in widths]
    if leak is None:
        leaks = [_current_at_vds(hot, w, l, 0.0, LEAKAGE_VDS) for w, l in sizes]
    else:
        names = [f"MP10_{index}" for index in range(len(sizes))]
        measured = leak(dict(zip(names, sizes)))
        missing = [name for name in names if name not in measured]
        if missing:
            raise SizingError(f"the leakage run gave no figure for {', '.join(missing)}")
        leaks = [measured[name] for name in names]
    found = []
    for (w, l), current_off in zip(sizes, leaks):
        if not current_off <= limit:
            continue
        try:
            found.append((laws.triode_drop(cold, w, l, VDD_MIN, current), w, l, current_off))
        except laws.LawError:
            continue
    if not found:
        raise SizingError(f"no pass device of L {lengths} um and W {widths} um leaks under "
                          f"{limit * 1e9:.3g} nA and passes {current * 1e6:.3g} uA at ss, -40 C")
    drop, w, l, current_off = min(found)
    return w, l, drop, current_off


def shared_pass(tables, corners, low, high, units, structure, leak=None):
    """MP10 where it feeds the replica and the core together at vpos: the least drop at ss, -40 C, 1.2 V with its
    gate at vss, carrying both at the greatest Ibias with 10% to spare, among the devices that leak under a tenth of
    their least current at ff, 125 C (W4); and MP9's room under the reference."""
    cold = tables["pfet_01v8_lvt", "ss", -40]
    hot = tables["pfet_01v8_lvt", "ff", 125]
    share = REPLICA_SHARE * (units + 1)
    limit = PASS_LEAKAGE_SHARE * low * share
    w, l, drop, current_off = pass_device(cold, hot, high * share * 1.1, limit, SHARED_PASS_LENGTHS,
                                          SHARED_PASS_WIDTHS, leak)
    return {"mp10_w": w, "mp10_l": l, "mp10_drop": drop, "mp10_leak_limit": limit, "mp10_leak_screen": current_off,
            "mp10_screen": "ngspice" if leak is not None else "table", "room": drop,
            "mp9_room": _mp9_room(tables, corners, high, structure)}


# CASCODES

def cascode_options():
    """(L, gate offset in UT) of each cascode the search tries on a stack; the cascode's W is its saturated device's."""
    return [(l, gate) for l in CASCODE_LENGTHS for gate in CASCODE_GATES]


def choose_cascodes(tables, model, options, currents, units, fits, points, forward=lambda temperature: 0.0):
    """The cascode of each stack candidate: among those whose source pole lies CASCODE_POLE_RATIO above the stack's
    own gm over the load at every corner, the one with the greatest least gain of the stack alone, else the one
    with the greatest least pole ratio. Returns (w, l, gate) per candidate."""
    per_unit = np.asarray(currents) * REPLICA_SHARE
    span = (per_unit.min(), per_unit.max())
    tried = cascode_options()
    # every option of every candidate in one array, option by option
    every = [option for _ in tried for option in options]
    cascodes = [(upper[0], l, gate) for l, gate in tried for _, upper in options]
    gain = np.full(len(every), np.inf)
    ratio = np.full(len(every), np.inf)
    for corner, temperature in points:
        stack = stack_figures(tables[model, corner, temperature], every, [GAIN_IBIAS], units, fits,
                              forward=forward(temperature), cascodes=cascodes, span=span)
        gain = np.minimum(gain, stack.gm[:, 0] / stack.g_out[:, 0])
        pole = stack.gs_cascode[:, 0] / stack.c_cascode[:, 0]
        ratio = np.minimum(ratio, pole / (units * stack.gm[:, 0] / LOAD_F))
    pick = pick_cascodes(gain.reshape(len(tried), len(options)), ratio.reshape(len(tried), len(options)))
    return [(options[row][1][0], *tried[index]) for row, index in enumerate(pick)]


def pick_cascodes(gain, ratio):
    """Index of the cascode option (rows) for each candidate (columns): the greatest gain among those whose pole
    ratio reaches CASCODE_POLE_RATIO, else the greatest ratio; the first wins a tie."""
    fast = ratio >= CASCODE_POLE_RATIO
    return np.where(fast.any(axis=0), np.argmax(np.where(fast, gain, -np.inf), axis=0), np.argmax(ratio, axis=0))


def above_vss(n_voltage, offsets):
    """[N candidate, P candidate]: vcp, vm less the P cascode's offset, stays at or above vss at every current, vm
    being the N stack's voltage (`n_voltage`, [candidate, current])."""
    return np.asarray(n_voltage).min(axis=1)[:, None] >= np.asarray(offsets)[None, :]


# SEARCH

@dataclass
class Result:
    lower_n: tuple
    upper_n: tuple
    lower_p: tuple
    upper_p: tuple
    units: int
    structure: Structure = Structure()
    window: dict = field(default_factory=dict)
    cascode_n: tuple = None      # (w, l) in um, where the structure is cascoded
    cascode_p: tuple = None
    ranked: list = field(default_factory=list)   # the search's sizings in the priority's order, this one among them


def _corner_points(corners):
    return [(corner, temperature) for corner in corners for temperature in devices.TEMPERATURES]


def choose(works, chain, spread):
    """The plan's priority over an array of sizings: among those that work, each row of `chain` (name, badness,
    limits, tie band) is held at its first limit that some sizing reaches, else at the best figure within its tie
    band, and the least spread then picks. Returns the index of the pick and the rows it falls short of."""
    if not works.any():
        raise SizingError("no sizing works, so the priority has nothing to choose from")
    chosen = works.copy()
    short = []
    for name, badness, limits, tie in chain:
        for limit in limits:
            if (chosen & (badness <= limit)).any():
                chosen &= badness <= limit
                break
        else:
            best = np.where(chosen, badness, np.inf).min()
            chosen &= badness <= best + tie
            short.append(name)
    pick = np.unravel_index(np.argmin(np.where(chosen, spread, np.inf)), chosen.shape)
    return tuple(int(index) for index in pick), short


def search(tables, low, high, avt, corners=devices.CORNERS, units=UNITS, report=print, structure="letter",
           options=None, leak=None, rank=1):
    """Every stack candidate (`options`, by default candidates()) at every corner, then the pair of N and P stacks,
    and in the body structure the n-well's law, by the plan's priority. The result is the sizing of `rank` in the
    priority's order, with the ranked ones in its `ranked` (RANK_COUNT of them where the core shares vpos);
    `leak` measures the shared MP10's candidates off (pass_device)."""
    check_request(low, high)
    currents = ibias_points(low, high)
    top = int(np.argmax(currents))
    at = int(np.argmin(np.abs(currents - GAIN_IBIAS)))
    laws_of_well = well_laws(structure)
    cascoded = laws_of_well[0].cascoded
    if options is None:
        options = candidates(WIDE_WIDTHS if cascoded else WIDTHS)
    options = list(options)
    if not options:
        raise SizingError("no stack candidates to search")
    count = len(options)
    if not isinstance(rank, int) or isinstance(rank, bool) or rank < 1:
        raise SizingError(f"rank {rank!r} is not a whole number of 1 or more")
    bias = follower_and_mirror(tables, corners, low, high, units, laws_of_well[0], leak)
    room = bias["room"]
    shared = laws_of_well[0].shared
    points = _corner_points(corners)
    fits = {}
    stacks = {}
    cascodes = {}
    if cascoded:
        cascodes["n"] = choose_cascodes(tables, "nfet_01v8_lvt", options, currents, units, fits, points)
        report(f"sizing: a cascode for each of {count} N stack candidates")
        for law in laws_of_well:
            cascodes["p", law.well] = choose_cascodes(tables, "pfet_01v8_lvt", options, currents, units, fits, points,
                                                      law.forward)
            report(f"sizing: a cascode for each of {count} P stack candidates under the well law {law.well}")
    for number, (corner, temperature) in enumerate(points, 1):
        stacks["n", corner, temperature] = stack_figures(tables["nfet_01v8_lvt", corner, temperature], options,
                                                         currents, units, fits, cascodes=cascodes.get("n"))
        for law in laws_of_well:
            stacks["p", law.well, corner, temperature] = stack_figures(
                tables["pfet_01v8_lvt", corner, temperature], options, currents, units, fits,
                forward=law.forward(temperature), cascodes=cascodes.get(("p", law.well)))
        report(f"sizing: {count} stack candidates of each kind at {corner}, {temperature} C "
               f"({number} of {len(points)})")

    # offset in mV: each device's sigma(VT) weighted by its share of gm, a replica unit counted whole and the
    # core's units averaged
    def mismatch(kind, lower, upper):
        model = "nfet_01v8_lvt" if kind == "n" else "pfet_01v8_lvt"
        lower_area = np.array([pair[0][0] * pair[0][1] for pair in options])
        upper_area = np.array([pair[1][0] * pair[1][1] for pair in options])
        return avt[model] ** 2 * (1 + 1 / units) * (lower ** 2 / lower_area + upper ** 2 / upper_area)

    shape = (len(laws_of_well), count, count)
    vrep_high = np.full(shape, -np.inf)
    vrep_where = np.zeros(shape, dtype=int)
    gain_low = np.full(shape, np.inf)
    spread_high = np.full(shape, -np.inf)
    phase_high = np.full(shape, -np.inf)
    offset_high = np.full(shape, -np.inf)
    vm_high = np.full(count, -np.inf)
    gate_room = np.ones(shape, dtype=bool)
    for index, law in enumerate(laws_of_well):
        for place, (corner, temperature) in enumerate(points):
            n, p = stacks["n", corner, temperature], stacks["p", law.well, corner, temperature]
            vm_high = np.maximum(vm_high, n.voltage[:, top])
            if cascoded:
                offsets = np.array([gate for *_, gate in cascodes["p", law.well]]) * devices.thermal_voltage(temperature)
                gate_room[index] &= above_vss(n.voltage, offsets)
            vrep = n.voltage[:, top][:, None] + p.voltage[:, top][None, :]
            vrep_where[index] = np.where(vrep > vrep_high[index], place, vrep_where[index])
            vrep_high[index] = np.maximum(vrep_high[index], vrep)
            gm_unit = n.gm[:, at][:, None] + p.gm[:, at][None, :]
            gain = gm_unit / (n.g_out[:, at][:, None] + p.g_out[:, at][None, :])
            gain_low[index] = np.minimum(gain_low[index], 20 * np.log10(gain))
            per_ibias = (n.gm[:, None, :] + p.gm[None, :, :]) / currents
            spread_high[index] = np.maximum(spread_high[index], flat_spread(per_ibias, currents, low, high, axis=2))
            if not shared:
                # the lead search takes the phase later, on the sizings inside the other rows only
                omega = units * gm_unit / LOAD_F
                admittance = n.admittance(omega, at, axis=0) + p.admittance(omega, at, axis=1)
                error = np.degrees(np.angle(admittance)) + finite_gain_lead(gain) + PHASE_VPOS_DEG
                phase_high[index] = np.maximum(phase_high[index], np.abs(error))
            variance = (mismatch("n", n.gm_triode[:, at], n.gm[:, at])[:, None]
                        + mismatch("p", p.gm_triode[:, at], p.gm[:, at])[None, :]) / gm_unit ** 2
            # with the core on the replica's own top no follower's offset is left
            offset = 3 * np.sqrt(variance + (0.0 if shared else FOLLOWER_SIGMA_MV ** 2)) + FILTER_ERROR_MV
            offset_high[index] = np.maximum(offset_high[index], offset)

    headroom = VDD_MIN - room - vrep_high
    works = (headroom >= 0) & gate_room
    # the law's triode conductance follows n_body / n, which it takes from one fit over the whole span; where the
    # two couplings part by more than TRUST_COUPLING the N triode device's conductance was seen 60% off ngspice
    per_unit = currents * REPLICA_SHARE
    span = (per_unit.min(), per_unit.max())
    trusted = np.ones(count, dtype=bool)
    for corner, temperature in points:
        table = tables["nfet_01v8_lvt", corner, temperature]
        for row, ((w, l), _) in enumerate(options):
            law = fits[table.path, w, l, span, 0.0]
            trusted[row] &= law.n / law.n_body <= TRUST_COUPLING
    works &= trusted[None, :, None]
    if laws_of_well[0].regulated:
        # MP9 feeds the reference N diode, whose top is vm, and its cascode needs as much room again
        works &= (vm_high + bias["mp9_room"] * (2 if cascoded else 1) <= VDD_MIN)[None, :, None]
    choice = None
    if shared:
        pool = works.copy()
        for badness, limit in ((-gain_low, -GAIN_DB), (offset_high, INSIDE_OFFSET_MV), (spread_high, SPREAD_PCT)):
            if (pool & (badness <= limit)).any():
                pool &= badness <= limit
        report(f"sizing: the phase of {int(pool.sum())} sizings with each of {len(lead_options())} lead capacitors")
        phase_high, choice = lead_phase(stacks, laws_of_well, points, pool, at, units)
    # the plan's priority: works everywhere, then dc_gain, then gm_flatness. The phase joins the gain, since both
    # set the filter's Q, and the offset comes before flatness, since the tuning loop absorbs a gm/Ibias that is
    # not flat but nothing absorbs an offset
    chain = (("dc_gain", -gain_low, (-GAIN_DB,), GAIN_TIE_DB),
             ("phase_at_ugf", phase_high, (PHASE_BUDGET_DEG, 3.0), 0.2),
             ("offset_3sigma", offset_high, (OFFSET_BUDGET_MV, 10.0), 0.2),
             ("gm_flatness", spread_high, (SPREAD_PCT - SPREAD_MARGIN_PCT, SPREAD_PCT), 0.5))
    picks = []
    if works.any():
        remaining = works.copy()
        while remaining.any() and len(picks) < max(rank, RANK_COUNT if shared else 1):
            pick, short = choose(remaining, chain, spread_high)
            picks.append((pick, short))
            # the next is another pair of stacks, not the same devices under another well law
            remaining[:, pick[1], pick[2]] = False
    else:
        short = ["headroom"] + [name for name, *_ in chain]
        picks.append((tuple(int(index) for index in np.unravel_index(np.argmax(headroom), headroom.shape)), short))
    if rank > len(picks):
        raise SizingError(f"the search ranks {len(picks)} sizings, so it has none at rank {rank}")
    with_gain = works & (gain_low >= GAIN_DB)
    in_phase = works & (phase_high <= 3.0)
    inside = with_gain & in_phase & (offset_high <= INSIDE_OFFSET_MV) & (spread_high <= SPREAD_PCT)

    def least(values, mask):
        return float(np.where(mask, values, np.inf).min()) if mask.any() else None

    def result_at(number, pick, short):
        law, row, column = pick
        (lower_n, upper_n), (lower_p, upper_p) = options[row], options[column]
        result = Result(lower_n, upper_n, lower_p, upper_p, units, structure=laws_of_well[law])
        if cascoded:
            *cascode_n, gate_n = cascodes["n"][row]
            *cascode_p, gate_p = cascodes["p", laws_of_well[law].well][column]
            result.cascode_n, result.cascode_p = tuple(cascode_n), tuple(cascode_p)
            result.structure = replace(result.structure, gate=(gate_n, gate_p))
        if shared:
            result.structure = replace(result.structure, lead=lead_options()[int(choice[pick])])
        high_corner, high_temperature = points[vrep_where[pick]]
        result.window = {
            "vrep_high": float(vrep_high[pick]), "vrep_high_at": f"{high_corner}, {high_temperature} C",
            "room": room, "headroom": float(headroom[pick]),
            "gain_low_db": float(gain_low[pick]), "spread_pct": float(spread_high[pick]),
            "candidates": int(works.size), "working": int(works.sum()),
            "best_gain_working_db": float(np.where(works, gain_low, -np.inf).max()) if works.any() else None,
            "best_spread_working_pct": float(np.where(works, spread_high, np.inf).min()) if works.any() else None,
            "best_spread_with_gain_pct": least(spread_high, with_gain),
            "best_phase_with_gain_deg": least(phase_high, with_gain),
            "best_gain_in_phase_db": -least(-gain_low, in_phase) if in_phase.any() else None,
            "best_spread_with_gain_in_phase_pct": least(spread_high, with_gain & in_phase),
            "well_laws": len(laws_of_well), "phase_error_deg": float(phase_high[pick]),
            "offset_3sigma_mv": float(offset_high[pick]), "short_of": short,
        }
        if shared:
            result.window.update({"rank": number, "ranked": len(picks), "inside": int(inside.sum())})
        result.window.update(bias)
        return result

    results = [result_at(number, pick, short) for number, (pick, short) in enumerate(picks, 1)]
    chosen = results[rank - 1]
    chosen.ranked = results
    return chosen


def lead_options():
    """(node, side in um) of every lead capacitor that the search tries on a core unit."""
    return [(node, side) for node in LEAD_NODES for side in LEAD_SIDES]


def vpos_capacitance():
    w, l, units = VPOS_CP
    return units * kit.mim_capacitance(w, l)


def vpos_turn(n, p, rows, columns, column, units, omega):
    """1 / (1 + g_core Z_vpos): what vpos leaves of the P stacks' signal current at omega. The core's P stack sees
    vpos through its diode conductance (its well follows vpos), and Z_vpos is CP beside the replica, with the loop
    crossed over far below f_u."""
    gp = p.gm[columns, column] + p.gm_triode[columns, column]
    gn = n.gm[rows, column] + n.gm_triode[rows, column]
    replica = gp * gn / (gp + gn)
    impedance = 1 / (replica + 1j * omega * vpos_capacitance())
    return 1 / (1 + units * gp * impedance)


def lead_errors(n, p, rows, columns, column, units, options=None):
    """The integrator's phase error in degrees at f_u, [option, sizing], for the N candidates `rows` beside the P
    candidates `columns` at Ibias column `column`, each lead capacitor of `options` in turn."""
    options = lead_options() if options is None else options
    gm_unit = n.gm[rows, column] + p.gm[columns, column]
    gain = gm_unit / (n.g_out[rows, column] + p.g_out[columns, column])
    omega = units * gm_unit / LOAD_F
    turn = vpos_turn(n, p, rows, columns, column, units, omega)
    plain = {"na": n.admittance(omega, column, rows=rows), "pa": p.admittance(omega, column, rows=columns)}
    found = []
    for node, side in options:
        farads = kit.mim_capacitance(side, side)
        yn = n.admittance(omega, column, lead=farads, rows=rows) if node == "na" else plain["na"]
        yp = p.admittance(omega, column, lead=farads, rows=columns) if node == "pa" else plain["pa"]
        found.append(np.degrees(np.angle(yn + yp * turn)) + finite_gain_lead(gain))
    return np.array(found)


def lead_phase(stacks, laws_of_well, points, pool, column, units):
    """The least worst phase error over the corners of each sizing in `pool` ([law, N, P]) and the lead capacitor
    that gives it, as an index of lead_options(); inf and -1 outside the pool."""
    phase = np.full(pool.shape, np.inf)
    choice = np.full(pool.shape, -1, dtype=int)
    for index, law in enumerate(laws_of_well):
        rows, columns = np.nonzero(pool[index])
        if not rows.size:
            continue
        worst = np.zeros((len(lead_options()), rows.size))
        for corner, temperature in points:
            errors = lead_errors(stacks["n", corner, temperature], stacks["p", law.well, corner, temperature], rows,
                                 columns, column, units)
            worst = np.maximum(worst, np.abs(errors))
        best = np.argmin(worst, axis=0)
        phase[index, rows, columns] = worst[best, np.arange(rows.size)]
        choice[index, rows, columns] = best
    return phase, choice


# THE CHOSEN DESIGN

def _stack_at(tables, kind, corner, temperature, result, currents, fits):
    model = "nfet_01v8_lvt" if kind == "n" else "pfet_01v8_lvt"
    pair = (result.lower_n, result.upper_n) if kind == "n" else (result.lower_p, result.upper_p)
    forward = result.structure.forward(temperature) if kind == "p" else 0.0
    cascodes = None
    if result.structure.cascoded:
        size = result.cascode_n if kind == "n" else result.cascode_p
        cascodes = [(*size, result.structure.gate[0 if kind == "n" else 1])]
    return stack_figures(tables[model, corner, temperature], [pair], currents, result.units, fits, every_current=True,
                         forward=forward, cascodes=cascodes)


def supply_branches(structure, units=UNITS):
    """Each branch's current from vdd as a share of Ibias; MN7 takes Ibias from its own source."""
    if structure.shared:
        # MP10 feeds the replica and the core; the plan's budget lines for the parts not designed yet
        return {"MP8": MIRROR_UNITS["MN9"] / MIRROR_UNITS["MN7"], "MP9": REPLICA_SHARE,
                "MP10": (units + 1) * REPLICA_SHARE, "regulator": REGULATOR_SHARE,
                "folding bias": FOLDING_BIAS_SHARE, "cascode bias": CASCODE_BIAS_SHARE,
                "well driver": WELL_DRIVER_SHARE}
    branches = {"MP8": MIRROR_UNITS["MN9"] / MIRROR_UNITS["MN7"], "MP9": REPLICA_SHARE,
                "follower": structure.mn8_units / MIRROR_UNITS["MN7"], "core": units * REPLICA_SHARE}
    if structure.regulated:
        branches["MP10"] = REPLICA_SHARE
        branches["regulator"] = REGULATOR_SHARE
    if structure.p_well == "vnw":
        branches["well driver"] = WELL_DRIVER_SHARE
    if structure.cascoded:
        branches["cascode bias"] = CASCODE_BIAS_SHARE
        branches["MP9 cascode bias"] = MP9_CASCODE_SHARE
    return branches


def mismatch_sigma(folder, model, corner="tt"):
    path = Path(folder) / f"mismatch_{model}_{corner}.tsv"
    if not path.is_file():
        raise devices.TableError(f"no mismatch table {path}; run `altogm tables` without --no-mismatch first")
    _, rows = devices.load_mismatch(path, f"{corner}_mm", model)
    return devices.pelgrom(rows)


def phase_parts(n, p, column, units, structure):
    """The parts of the integrator's phase error at f_u, each a lead where positive, for one sizing (row 0 of n and
    p) at Ibias column `column`: the finite gain, the stacks' own middle nodes and gates, the cascode nodes' poles,
    the lead capacitor, and vpos with CP. They add up to the whole error."""
    rows = np.array([0])
    gm_unit = n.gm[0, column] + p.gm[0, column]
    gain = gm_unit / (n.g_out[0, column] + p.g_out[0, column])
    omega = np.array([units * gm_unit / LOAD_F])
    node, _ = structure.lead
    farads = structure.lead_farads
    angle = lambda admittance: float(np.degrees(np.angle(admittance))[0])
    plain = n.admittance(omega, column, cascode=False, rows=rows) + p.admittance(omega, column, cascode=False,
                                                                                   rows=rows)
    cascoded = n.admittance(omega, column, rows=rows) + p.admittance(omega, column, rows=rows)
    yn = n.admittance(omega, column, lead=farads if node == "na" else 0.0, rows=rows)
    yp = p.admittance(omega, column, lead=farads if node == "pa" else 0.0, rows=rows)
    turn = vpos_turn(n, p, rows, rows, column, units, omega)
    return {"finite_gain": float(finite_gain_lead(gain)), "stacks": angle(plain),
            "cascode": angle(cascoded) - angle(plain), "lead": angle(yn + yp) - angle(cascoded),
            "vpos": angle(yn + yp * turn) - angle(yn + yp)}


def composite_drift(table, temperature, vmref, ibias=GAIN_IBIAS):
    """MP9's current from 1.2 to 1.8 V in percent where it is a composite, at its real drain voltage vmref. The
    upper unit holds the lower unit's drain at about n UT ln(1 + m), m the ratio of their W/L, and passes the supply
    step to it through its own gain."""
    (lower_w, lower_l), (upper_w, upper_l) = COMPOSITE_P
    units = MIRROR_UNITS["MP9"]
    current = ibias * REPLICA_SHARE / units
    ut = devices.thermal_voltage(temperature)
    span = tuple(limit * REPLICA_SHARE / units for limit in IBIAS_LIMITS)
    longest = max(devices.LENGTHS)
    # past the tables' longest L the slope factor is read at that L with W/L kept
    fitted_w, fitted_l = (lower_w * longest / lower_l, longest) if lower_l > longest else (lower_w, lower_l)
    slope = float(np.ravel(laws.fit(table, fitted_w, fitted_l, span).n)[0])
    ratio = (upper_w / upper_l) / (lower_w / lower_l)
    inner = slope * ut * math.log(1 + ratio)
    lower = current * math.exp(-inner / ut) / (ut * (1 - math.exp(-inner / ut)))
    shifts = []
    for vdd in (VDD_MIN, 1.8):
        w, l = upper_w, upper_l
        if l > max(devices.LENGTHS):
            w, l = w * max(devices.LENGTHS) / l, max(devices.LENGTHS)
        values = {column: float(laws.curve_values(table, w, l, abs(vdd - vmref - inner), current, column))
                  for column in ("gm", "gds")}
        shifts.append(values["gds"] / (values["gm"] + values["gds"] + lower))
    return 100 * lower / current * 0.6 * sum(shifts) / 2


def evaluate(tables, result, low, high, avt, corners=devices.CORNERS):
    """Every predicted figure of the chosen sizing, with its corner, and the budget lines."""
    currents = ibias_points(low, high)
    top, bottom = int(np.argmax(currents)), int(np.argmin(currents))
    at = int(np.argmin(np.abs(currents - GAIN_IBIAS)))
    omega_of = lambda gm: gm / LOAD_F
    figures = []
    fits = {}
    mp9_model, mp9_unit, mp9_l = result.structure.mirror
    mp9_w = mp9_unit * MIRROR_UNITS["MP9"]
    for corner, temperature in _corner_points(corners):
        n = _stack_at(tables, "n", corner, temperature, result, currents, fits)
        p = _stack_at(tables, "p", corner, temperature, result, currents, fits)
        gm_unit = n.gm[0] + p.gm[0]
        gm = result.units * gm_unit
        spread = flat_spread(gm / currents, currents, low, high)
        gain = gm_unit[at] / (n.g_out[0, at] + p.g_out[0, at])
        share_p = p.gm[0, at] / gm_unit[at]
        omega = omega_of(gm[at])
        if result.structure.shared:
            leads = phase_parts(n, p, at, result.units, result.structure)
            ends = {f"phase_error_{name}_deg": float(sum(phase_parts(n, p, column, result.units,
                                                                        result.structure).values()))
                    for name, column in (("low", bottom), ("high", top))}
        else:
            yn, yp = n.admittance(omega, at)[0], p.admittance(omega, at)[0]
            leads = {
                "finite_gain": float(finite_gain_lead(gain)),
                "stack_n": (1 - share_p) * math.degrees(np.angle(yn)),
                "stack_p": share_p * math.degrees(np.angle(yp)),
                "vpos": PHASE_VPOS_DEG if share_p > 0 else 0.0,
            }
            ends = {}
        # the vpos capacitor that holds the P share times atan(gs |Z_vpos|) to its budget
        gs_p = result.units * p.gs[0, at]
        capacitor = gs_p / (omega * math.tan(math.radians(PHASE_VPOS_DEG) / share_p)) if share_p > 0 else 0.0
        if result.structure.shared:
            capacitor = vpos_capacitance()

        # offset: each core device's units average, a replica unit counts whole
        sigma = {}
        for name, model, size, weight in (
                ("MN1", "nfet_01v8_lvt", result.lower_n, n.gm_triode[0, at]),
                ("MN2", "nfet_01v8_lvt", result.upper_n, n.gm[0, at]),
                ("MP1", "pfet_01v8_lvt", result.lower_p, p.gm_triode[0, at]),
                ("MP2", "pfet_01v8_lvt", result.upper_p, p.gm[0, at])):
            w, l = size
            unit_sigma = avt[model] / math.sqrt(w * l)
            sigma["core_" + name] = float(unit_sigma / math.sqrt(result.units) * weight / gm_unit[at])
            sigma["replica_" + name] = float(unit_sigma * weight / gm_unit[at])
        if not result.structure.shared:
            sigma["follower"] = FOLLOWER_SIGMA_MV
        offset = 3 * math.sqrt(sum(value ** 2 for value in sigma.values())) + FILTER_ERROR_MV

        # supply drift: MP9 at its real drain voltage at both supply ends, vrep or the reference diode's vm
        vrep = n.voltage[0, at] + p.voltage[0, at]
        mp9_drain = n.voltage[0, at] if result.structure.regulated else vrep
        vgs = _gate_for(tables[mp9_model, corner, temperature], mp9_w, mp9_l, currents[at] * REPLICA_SHARE)
        mp9 = [_current_at_vds(tables[mp9_model, corner, temperature], mp9_w, mp9_l, vgs, vdd - mp9_drain)
               for vdd in (VDD_MIN, 1.8)]
        drift_mp9 = 100 * (mp9[1] / mp9[0] - 1)
        if result.structure.shared:
            drift_mp9 = composite_drift(tables["pfet_01v8_lvt", corner, temperature], temperature, n.voltage[0, at])
        elif result.structure.cascoded:
            # the cascode MP13 holds MP9's drain, so the supply reaches MP9 through the cascode's own gain
            table = tables[mp9_model, corner, temperature]
            current = np.array([currents[at] * REPLICA_SHARE])
            gain_mp13 = (laws.curve_values(table, mp9_w, mp9_l, 0.4, current, "gm")
                         / laws.curve_values(table, mp9_w, mp9_l, 0.4, current, "gds"))[0]
            drift_mp9 /= 1 + gain_mp13
        drift = abs(drift_mp9) + DRIFT_MN9_PCT + (DRIFT_LOOP_PCT if result.structure.shared else DRIFT_FOLLOWER_PCT)

        figures.append({
            "corner": corner, "temperature": temperature,
            "vrep_top": float(n.voltage[0, top] + p.voltage[0, top]),
            "vrep_bottom": float(n.voltage[0, bottom] + p.voltage[0, bottom]),
            "vm": float(n.voltage[0, at]), "vrep": float(vrep),
            "stack_n": float(n.voltage[0, at]), "stack_p": float(p.voltage[0, at]),
            "gm_per_ibias": float(gm[at] / currents[at]), "spread_pct": float(spread),
            "gain_db": float(20 * math.log10(gain)), "share_p": float(share_p),
            "phase_leads": {key: float(value) for key, value in leads.items()},
            "phase_error_deg": float(sum(leads.values())), "vpos_capacitor": float(capacitor),
            "offset_sigma_mv": sigma, "offset_3sigma_mv": float(offset),
            "drift_mp9_pct": float(drift_mp9), "drift_pct": float(drift),
            "ugf_hz": float(gm[at] / (2 * math.pi * LOAD_F)), **ends,
        })

    return figures, rows_of(figures, result.structure, result.units)


# OUTPUT RANGE

RANGE_GM_SHARE = 0.10                # gm may move this far from its value at vm across the output range
RANGE_POINTS = 241                   # output voltages from vss to vrep
RANGE_STEP = 1e-4                    # V, the input step of gm's central difference


def _stack_out_current(lower, upper, cascode, top, gate, offset, out):
    """Current of a stack (laws in its own frame, triode source at 0) with the triode gate at `top`, the saturated
    gate at `gate` and its output at `out`, through a cascode whose gate is `offset` above `top` where there is one."""
    if cascode is None:
        current, _ = laws.stack_current(lower, upper, top, gate, out)
        return current
    # the cascode's source node, where the stack below and the cascode carry the same current
    low = np.zeros_like(out)
    high = out.copy()
    for _ in range(laws.BISECTIONS):
        node = (low + high) / 2
        below, _ = laws.stack_current(lower, upper, top, gate, node)
        excess = below - laws.current(cascode, top + offset, node, out)
        high = np.where(excess > 0, node, high)
        low = np.where(excess > 0, low, node)
    below, _ = laws.stack_current(lower, upper, top, gate, (low + high) / 2)
    return below


def output_range(tables, result, supplies=(1.2, 1.5, 1.8), corners=devices.CORNERS):
    """Width of the output range over which gm stays within RANGE_GM_SHARE of its value at vm, at Ibias 1 uA, at
    each corner and temperature, and its share of each supply, from the laws."""
    currents = ibias_points(*IBIAS_LIMITS)
    per_unit = currents * REPLICA_SHARE
    span = (per_unit.min(), per_unit.max())
    current = GAIN_IBIAS * REPLICA_SHARE
    fits = {}
    found = []
    for corner, temperature in _corner_points(corners):
        stacks = {}
        for kind, model, pair, forward in (
                ("n", "nfet_01v8_lvt", (result.lower_n, result.upper_n, result.cascode_n), 0.0),
                ("p", "pfet_01v8_lvt", (result.lower_p, result.upper_p, result.cascode_p),
                 result.structure.forward(temperature))):
            table = tables[model, corner, temperature]
            lower, upper = (_law_array(table, [size], span, fits, forward) for size in pair[:2])
            cascode = _law_array(table, [pair[2]], span, fits, forward) if result.structure.cascoded else None
            offset = (result.structure.cascode_offsets(temperature)[0 if kind == "n" else 1]
                      if result.structure.cascoded else 0.0)
            if cascode is None:
                point = laws.diode(lower, upper, np.array([[current]]))
            else:
                point, _ = cascoded_diode(lower, upper, cascode, np.array([[current]]), offset)
            stacks[kind] = (lower, upper, cascode, float(point.voltage[0, 0]), offset)
        vm = stacks["n"][3]
        vrep = vm + stacks["p"][3]
        out = np.linspace(0.0, vrep, RANGE_POINTS)[1:-1]

        def gm(kind, voltage):
            lower, upper, cascode, top, offset = stacks[kind]
            plus = _stack_out_current(lower, upper, cascode, top, top + RANGE_STEP, offset, voltage)
            minus = _stack_out_current(lower, upper, cascode, top, top - RANGE_STEP, offset, voltage)
            return (plus - minus) / (2 * RANGE_STEP)

        total = np.ravel(gm("n", out) + gm("p", vrep - out))
        centre = float(np.ravel(gm("n", np.array([vm])) + gm("p", np.array([vrep - vm])))[0])
        inside = np.abs(total / centre - 1) <= RANGE_GM_SHARE
        middle = int(np.argmin(np.abs(out - vm)))
        if not inside[middle]:
            width = 0.0
        else:
            first = middle
            while first > 0 and inside[first - 1]:
                first -= 1
            last = middle
            while last < len(out) - 1 and inside[last + 1]:
                last += 1
            width = float(out[last] - out[first])
        found.append({"corner": corner, "temperature": temperature, "vm": vm, "vrep": float(vrep),
                      "width_v": width, **{f"range_pct_{vdd:g}v": 100 * width / vdd for vdd in supplies}})
    return found


def range_row(ranges):
    """The stretch row output_range at its worst corner, temperature and supply."""
    if not ranges:
        raise SizingError("no output range figures")
    keys = [key for key in ranges[0] if key.startswith("range_pct_")]
    value, key, chosen = min((figure[key], key, figure) for figure in ranges for key in keys)
    supply = key.removeprefix("range_pct_").removesuffix("v")
    return {"value": value, "unit": "%", "corner": f"{chosen['corner']}, {supply} V, {chosen['temperature']} C",
            "min": 60.0, "stretch": True, "width_v": chosen["width_v"], "meets": bool(value >= 60.0),
            "note": f"from the laws, gm within {100 * RANGE_GM_SHARE:g} % of its value at vm, Ibias 1 uA"}


def result_of(path):
    """The sizing of a design record, without its window, for evaluate()."""
    import tomllib
    source = Path(path)
    try:
        data = tomllib.loads(source.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{source}: can't read the design record ({error})") from None

    def field(*keys):
        value = data
        for key in keys:
            if not isinstance(value, dict) or key not in value:
                raise SizingError(f"{source}: missing key '{'.'.join(keys)}'")
            value = value[key]
        return value

    name = field("structure", "name")
    well = (0.0,) * len(devices.TEMPERATURES)
    gate = (0.0, 0.0)
    lead = ("", 0.0)
    if name in ("body", "cascode", "lead"):
        well = tuple(float(field("structure", f"forward_{temperature_key(t)}_v")) for t in devices.TEMPERATURES)
    if name in ("cascode", "lead"):
        gate = (float(field("structure", "cascode_n_ut")), float(field("structure", "cascode_p_ut")))
    if name == "lead":
        side = float(field("transconductor", "CL", "w"))
        if float(field("transconductor", "CL", "l")) != side:
            raise SizingError(f"{source}: transconductor.CL is {side:g} um wide but not as long; the search draws "
                              f"square lead capacitors")
        lead = (field("transconductor", "lead"), side)
    try:
        structure = Structure(name, well, gate, lead)
    except SizingError as error:
        raise SizingError(f"{source}: {error}") from None
    size = lambda device: (float(field("transconductor", device, "w")), float(field("transconductor", device, "l")))
    result = Result(size("MN1"), size("MN2"), size("MP1"), size("MP2"), int(field("transconductor", "units")),
                    structure)
    if structure.cascoded:
        result.cascode_n, result.cascode_p = size("MN13"), size("MP11")
    return result


def worst_figure(figures, key, least=False, value=None):
    """The figure at which `key` (or value(figure)) is greatest, or least; the first of a tie wins."""
    if not figures:
        raise SizingError(f"no figures to take the worst {key} of")
    value = value or (lambda figure: figure[key])
    return (min if least else max)(figures, key=value)


def rows_of(figures, structure, units=UNITS):
    """Each binding row's predicted figure at its worst corner."""
    rows = {}

    def worst(key, least=False, value=None):
        chosen = worst_figure(figures, key, least, value)
        return float(chosen[key]), f"{chosen['corner']}, {chosen['temperature']} C"

    branches = supply_branches(structure, units)
    supply = GAIN_IBIAS * sum(branches.values())
    rows["supply_current"] = {"value": supply * 1e6, "unit": "uA", "corner": "every corner", "max": 2.2,
                              "note": "mirror ratios and budgets at Ibias 1 uA: " + ", ".join(
                                  f"{name} {share * GAIN_IBIAS * 1e6:.3g} uA" for name, share in branches.items())}
    value, where = worst("spread_pct")
    rows["gm_flatness"] = {"value": value, "unit": "%", "corner": where, "max": SPREAD_PCT}
    value, where = worst("gain_db", least=True)
    rows["dc_gain"] = {"value": value, "unit": "dB", "corner": where, "min": GAIN_DB}
    signed, where = worst("phase_error_deg", value=lambda figure: abs(figure["phase_error_deg"]))
    rows["phase_at_ugf"] = {"value": -90 + signed, "unit": "deg", "corner": where, "min": -93, "max": -87,
                            "note": ("finite gain, the stacks' middle nodes and gates, the cascode nodes, the lead "
                                     "capacitor and vpos with CP; layout not counted" if structure.shared else
                                     "finite gain, the stacks' middle nodes and gates, and the vpos budget; layout not counted")}
    value, where = worst("drift_pct")
    rows["ugf_supply_drift"] = {"value": value, "unit": "%", "corner": where, "max": 5,
                                "note": (f"MN9 {DRIFT_MN9_PCT} % and the replica loop {DRIFT_LOOP_PCT} % are budgets"
                                         if structure.shared else
                                         f"MN9 {DRIFT_MN9_PCT} % and follower {DRIFT_FOLLOWER_PCT} % are budgets")}
    value, where = worst("offset_3sigma_mv")
    rows["offset_3sigma"] = {"value": value, "unit": "mV", "corner": where, "max": 10,
                             "note": (f"the core and the replica, with the filters' {FILTER_ERROR_MV} mV as a budget"
                                      if structure.shared else
                                      f"follower {FOLLOWER_SIGMA_MV} mV sigma and filters {FILTER_ERROR_MV} mV are budgets")}
    for row in rows.values():
        row["meets"] = bool(row.get("min", -math.inf) <= row["value"] <= row.get("max", math.inf))
    return rows


def _gate_for(table, w, l, current):
    """VGS at which a w/l device carries `current` on the saturated curve."""
    curve = table.curve(l, laws.FIT_VDS, 0.0)
    return float(np.interp(np.log(current), np.log(curve["id"] * w / devices.WIDTH), curve["vgs"]))


def _current_at_vds(table, w, l, vgs, vds):
    """A device's current at `vgs` and `vds`, log-interpolated in VDS over the sweep and straight beyond it."""
    steps = np.array(devices.VDS)
    logs = np.array([np.log(np.interp(vgs, table.curve(l, step, 0.0)["vgs"], table.curve(l, step, 0.0)["id"]))
                     for step in steps])
    if vds > steps[-1]:
        slope = (logs[-1] - logs[-2]) / (steps[-1] - steps[-2])
        value = logs[-1] + slope * (vds - steps[-1])
    else:
        value = np.interp(vds, steps, logs)
    return float(np.exp(value)) * w / devices.WIDTH


def filter_corners(tables, corners=devices.CORNERS):
    """Corner frequency of one bias filter (two anti-parallel diode-connected devices and FILTER_C) at zero bias."""
    model, w, l = FILTER
    found = {}
    for corner in corners:
        for temperature in devices.TEMPERATURES:
            table = tables[model, corner, temperature]
            curve = table.curve(l, devices.VDS[0], 0.0)
            ut = devices.thermal_voltage(temperature)
            at_zero = float(np.exp(np.interp(0.0, curve["vgs"], np.log(curve["id"])))) * w / devices.WIDTH
            # in weak inversion I = I0 (1 - exp(-VDS/UT)), so the conductance at zero bias is I0 / UT
            conductance = 2 * at_zero / (1 - math.exp(-devices.VDS[0] / ut)) / ut
            found[corner, temperature] = conductance / (2 * math.pi * FILTER_C)
    return found


# DESIGN RECORD

def _number(value):
    return f"{value:.4g}" if abs(value) >= 1e-3 or value == 0 else f"{value:.4e}"


def _table(name, entries):
    lines = [f"[{name}]"]
    for key, value in entries.items():
        if isinstance(value, str):
            lines.append(f'{key} = "{value}"')
        elif isinstance(value, bool):
            lines.append(f"{key} = {'true' if value else 'false'}")
        elif isinstance(value, int):
            lines.append(f"{key} = {value}")
        elif isinstance(value, (list, tuple)):
            lines.append(f"{key} = [{', '.join(_number(item) for item in value)}]")
        else:
            lines.append(f"{key} = {_number(value)}")
    return "\n".join(lines) + "\n"


def _gate_law(structure):
    entries = {"cascode_n_ut": structure.gate[0], "cascode_p_ut": structure.gate[1]}
    for temperature in devices.TEMPERATURES:
        above, below = structure.cascode_offsets(temperature)
        entries[f"vcn_above_vm_{temperature_key(temperature)}_v"] = above
        entries[f"vcp_below_vm_{temperature_key(temperature)}_v"] = below
    return entries


def temperature_key(temperature):
    return f"{'m' if temperature < 0 else ''}{abs(temperature)}c"


def pass_devices(result):
    """The supply devices that must stay off at ff, 125 C, with their W and L in um."""
    if result.structure.shared:
        return {"MP10": (result.window["mp10_w"], result.window["mp10_l"])}
    sizes = {"MP7": (result.window["mp7_w"], result.window.get("mp7_l", FOLLOWER_L))}
    if result.structure.regulated:
        sizes["MP10"] = (result.window["mp10_w"], result.window.get("mp10_l", PASS_L))
    return sizes


def leakage_rows(result, leaks):
    """Each pass device's greatest leakage at ff, 125 C against its limit; `leaks` maps a name to (current, vdd,
    vds) from altogm.leakage.measure."""
    rows = {}
    for name in pass_devices(result):
        if name not in leaks:
            raise SizingError(f"no leakage figure of {name}")
        current, vdd, vds = leaks[name]
        limit = result.window[f"{name.lower()}_leak_limit"]
        rows[name] = {"leakage_ff_125c_a": current, "leakage_vdd_v": vdd, "leakage_vds_v": vds,
                      "leakage_limit_a": limit, "leakage_meets": bool(current <= limit)}
    return rows


def record_text(result, figures, rows, filters, leaks, low, high, kit, tables_name, ranges=None, generator=None):
    """The design record; `generator` is the list of [bias_generator.*] tables that altogm.generator writes, which
    take the place of the mirror and pass-device tables."""
    window = result.window
    worst_gain = worst_figure(figures, "gain_db", least=True)
    leaking = leakage_rows(result, leaks)
    parts = [
        f"# Written by `altogm size` from the device tables in {tables_name}; do not edit.\n"
        "# The netlists, schematics and layouts are built from this record.\n"
        f'kit = "{kit}"\n',
        _table("request", {"ibias_ua": [low * 1e6, high * 1e6]}),
        _table("window", {
            "vrep_high_v": window["vrep_high"], "vrep_high_at": f"{window['vrep_high_at']}, Ibias {high * 1e6:g} uA",
            "room_v": window["room"], **({} if result.structure.shared else {"mp7_drop_v": window["mp7_drop"]}),
            "mp9_room_v": window["mp9_room"],
            **({"mp10_drop_v": window["mp10_drop"]} if result.structure.regulated else {}),
            "headroom_v": window["headroom"], "vdd_v": VDD_MIN,
            "gain_low_db": window["gain_low_db"],
            "gain_low_at": f"{worst_gain['corner']}, {worst_gain['temperature']} C, Ibias 1 uA",
            "stack_n_v": worst_gain["stack_n"], "stack_p_v": worst_gain["stack_p"], "gain_needed_db": GAIN_DB,
            "spread_pct": window["spread_pct"],
            "candidates": window["candidates"], "working": window["working"],
            "best_gain_working_db": window["best_gain_working_db"] if window["best_gain_working_db"] is not None else -1.0,
            "best_spread_working_pct": (window["best_spread_working_pct"]
                                        if window["best_spread_working_pct"] is not None else -1.0),
            **{key: (window[key] if window[key] is not None else -1.0) for key in (
                "best_spread_with_gain_pct", "best_phase_with_gain_deg", "best_gain_in_phase_db",
                "best_spread_with_gain_in_phase_pct")},
            "phase_error_deg": window["phase_error_deg"], "offset_3sigma_mv": window["offset_3sigma_mv"],
            "short_of": ", ".join(window["short_of"]) or "none",
            "empty": not (window["working"] and window["gain_low_db"] >= GAIN_DB and window["spread_pct"] <= SPREAD_PCT),
        }),
        _table("structure", {"name": result.structure.name, "about": STRUCTURES[result.structure.name],
                             "p_well": result.structure.p_well,
                             **({f"forward_{temperature_key(t)}_v": result.structure.forward(t)
                                 for t in devices.TEMPERATURES} if result.structure.p_well == "vnw" else {}),
                             **(_gate_law(result.structure) if result.structure.cascoded else {}),
                             **({"lead_node": result.structure.lead[0]} if result.structure.shared else {})}),
        _table("transconductor", {"units": result.units, "p_well": result.structure.p_well,
                                  **({"cascodes": True} if result.structure.cascoded else {}),
                                  **({"lead": result.structure.lead[0]} if result.structure.shared else {})}),
    ]
    if result.structure.shared:
        parts.insert(1, _table("ranking", {
            "rank": window["rank"], "ranked": window["ranked"], "inside": window["inside"],
            "note": "this sizing's place in the search's order by the priority, among the sizings it ranks; inside "
                    "counts those it puts inside dc_gain, phase_at_ugf, offset_3sigma and gm_flatness"}))
    core = [("MN1", "nfet_01v8_lvt", result.lower_n, "triode, gate vbn"),
            ("MN2", "nfet_01v8_lvt", result.upper_n, "saturated, gate in"),
            ("MP1", "pfet_01v8_lvt", result.lower_p, "triode, gate vbp"),
            ("MP2", "pfet_01v8_lvt", result.upper_p, "saturated, gate in")]
    if result.structure.cascoded:
        core += [("MN13", "nfet_01v8_lvt", result.cascode_n, "cascode of MN2, gate vcn"),
                 ("MP11", "pfet_01v8_lvt", result.cascode_p, "cascode of MP2, gate vcp")]
    for name, model, (w, l), role in core:
        parts.append(_table(f"transconductor.{name}", {"model": model, "w": w, "l": l, "role": role}))
    if result.structure.shared:
        node, side = result.structure.lead
        parts.append(_table("transconductor.CL", {
            "model": "cap_mim_m3_1", "w": side, "l": side, "node": node,
            "capacitance_f": result.structure.lead_farads,
            "role": f"lead capacitor from {node} to {LEAD_NODES[node]}, one a unit"}))
    parts.append(_table("replica", {"units": 1, "share_of_ibias": REPLICA_SHARE, "devices": (
        "MN3, MN4, MN14, MP3, MP4 and MP12, one unit of MN1, MN2, MN13, MP1, MP2 and MP11"
        if result.structure.cascoded else "MN3, MN4, MP3 and MP4, one unit of MN1, MN2, MP1 and MP2")}))
    if result.structure.shared:
        parts += shared_tables(result, leaking)
    elif generator is not None:
        for title, entries in generator:
            name = title.split(".")[-1]
            parts.append(_table(title, {**entries, **leaking.get(name, {})}))
        parts.append(_table("bias_generator.reference", {
            "devices": "MN11 and MN12, one unit of MN1 and MN2 as a composite diode", "share_of_ibias": REPLICA_SHARE}))
    mirror = {} if generator is not None or result.structure.shared else {"MN7": MIRROR_N, "MN8": MIRROR_N, "MN9": MIRROR_N, "MN10": MIRROR_N, "MP8": result.structure.mirror, "MP9": result.structure.mirror}
    roles = {"MN7": "diode, takes Ibias", "MN8": "the follower's tail", "MN9": "mirror into MP8",
             "MN10": "MN9's cascode", "MP8": "diode", "MP9": "feeds the replica"}
    if result.structure.regulated:
        roles["MP9"] = "feeds the reference diode MN11/MN12"
    for name, (model, w, l) in mirror.items():
        units = result.structure.mn8_units if name == "MN8" else MIRROR_UNITS[name]
        entries = {"model": model, "w": w, "l": l, "units": units, "role": roles[name]}
        if name == "MP8":
            entries.update({"vsg_ff_125c_least_v": window["mp8_vsg_hot"], "vsg_ss_m40c_greatest_v": window["mp8_vsg_cold"]})
        parts.append(_table(f"bias_generator.{name}", entries))
    if result.structure.cascoded and generator is None and not result.structure.shared:
        model, w, l = result.structure.mirror
        parts.append(_table("bias_generator.MP13", {
            "model": model, "w": w, "l": l, "units": MIRROR_UNITS["MP9"],
            "role": f"MP9's cascode, gate at the mirror's gate less {MP9_CASCODE_DROP:g} V"}))
    if result.structure.regulated and generator is None and not result.structure.shared:
        parts.append(_table("bias_generator.reference", {
            "devices": ("MN11, MN12 and MN15, one unit of MN1, MN2 and MN13, MN15's gate on vcn"
                        if result.structure.cascoded else "MN11 and MN12, one unit of MN1 and MN2 as a composite diode"),
            "share_of_ibias": REPLICA_SHARE}))
        parts.append(_table("bias_generator.MP10", {
            "model": "pfet_01v8_lvt", "w": window["mp10_w"], "l": window.get("mp10_l", PASS_L), "units": 1,
            "role": "the replica's pass device, its gate driven so that the replica's vm equals the reference's",
            "drop_v": window["mp10_drop"], **leaking["MP10"]}))
    if generator is None and not result.structure.shared:
        parts.append(_table("bias_generator.MP7", {
            "model": "pfet_01v8_lvt", "w": window["mp7_w"], "l": window.get("mp7_l", FOLLOWER_L), "units": 1,
            "role": "follower output", "drop_v": window["mp7_drop"], **leaking["MP7"]}))
    model, w, l = FILTER
    cold = filters["ss", -40]
    hot = filters["ff", 125]
    parts.append(_table("bias_generator.filter", {
        "model": model, "w": w, "l": l, "devices": 4, "capacitor_f": FILTER_C,
        "corner_ss_m40c_hz": cold, "corner_ff_125c_hz": hot}))
    capacitor = max(figure["vpos_capacitor"] for figure in figures)
    if generator is None and not result.structure.shared:
        parts.append(_table("bias_generator.vpos", {"capacitor_f": capacitor, "lead_deg": PHASE_VPOS_DEG,
                                                "note": "the greatest over the corners at Ibias 1 uA",
                                                "loop": "not computed until the follower's driver is chosen"}))
    for name, row in rows.items():
        parts.append(_table(f"predicted.{name}", row))
    if ranges is not None:
        parts.append(_table("stretch.output_range", range_row(ranges)))
    for figure in figures:
        key = f"{figure['corner']}_{temperature_key(figure['temperature'])}"
        entries = {name: value for name, value in figure.items()
                   if name not in ("corner", "temperature", "phase_leads", "offset_sigma_mv")}
        entries.update({f"lead_{name}_deg": value for name, value in figure["phase_leads"].items()})
        entries.update({f"sigma_{name}_mv": value for name, value in figure["offset_sigma_mv"].items()})
        parts.append(_table(f"budget.{key}", entries))
    return "\n".join(parts)


SHARED_PARTS = {   # name: model, unit size, units, role
    "MN7": ("nfet_01v8_lvt", COMPOSITE_N[0], 8, "diode, takes Ibias, lower unit"),
    "MN16": ("nfet_01v8_lvt", COMPOSITE_N[1], 8, "upper unit of MN7's composite diode"),
    "MN9": ("nfet_01v8_lvt", COMPOSITE_N[0], 1, "mirrors Ibias/8 into MP8, lower unit"),
    "MN10": ("nfet_01v8_lvt", COMPOSITE_N[1], 1, "MN9's cascode, the upper unit of its composite"),
    "MP8": ("pfet_01v8_lvt", COMPOSITE_P[0], 1, "diode, lower unit"),
    "MP14": ("pfet_01v8_lvt", COMPOSITE_P[1], 1, "MP8's cascode, the upper unit of its composite"),
    "MP9": ("pfet_01v8_lvt", COMPOSITE_P[0], 2, "feeds the reference, lower unit"),
    "MP13": ("pfet_01v8_lvt", COMPOSITE_P[1], 2, "MP9's cascode, the upper unit of its composite"),
}


def shared_tables(result, leaking):
    """The bias generator's tables where the core shares the replica's vpos: the composite mirrors, the reference,
    MP10 and the vpos capacitor."""
    window = result.window
    tables = [_table(f"bias_generator.{name}", {"model": model, "w": w, "l": l, "units": units, "role": role})
              for name, (model, (w, l), units, role) in SHARED_PARTS.items()]
    tables.append(_table("bias_generator.reference", {
        "devices": "MN11, MN12 and MN15, one unit of MN1, MN2 and MN13, MN15's gate on vcn",
        "share_of_ibias": REPLICA_SHARE}))
    tables.append(_table("bias_generator.MP10", {
        "model": "pfet_01v8_lvt", "w": window["mp10_w"], "l": window["mp10_l"], "units": 1,
        "role": "feeds vpos, the replica's and the core's top, its gate driven so that the replica's vm equals the "
                "reference's", "drop_v": window["mp10_drop"], "leakage_screen_a": window["mp10_leak_screen"],
        "leakage_screen": f"{window['mp10_screen']} at VDS {SHARED_LEAKAGE_VDS:g} V", **leaking["MP10"]}))
    w, l, units = VPOS_CP
    tables.append(_table("bias_generator.CP", {
        "model": "cap_mim_m3_1", "w": w, "l": l, "units": units, "capacitance_f": vpos_capacitance(),
        "role": "vpos decoupling, as the first generator step drew it"}))
    return tables


def report_lines(result, figures, rows, filters, leaks=None, ranges=None):
    window = result.window
    structure = result.structure
    if structure.shared:
        rooms = f"MP10 at full gate drive ({window['mp10_drop']:.3f})"
    elif structure.regulated:
        rooms = f"MP7 and MP10 at full gate drive (MP7 {window['mp7_drop']:.3f}, MP10 {window['mp10_drop']:.3f})"
    else:
        rooms = f"MP9 and MP7 (MP9 {window['mp9_room']:.3f}, MP7 {window['mp7_drop']:.3f})"
    yield f"structure {structure.name}: {STRUCTURES[structure.name]}"
    if structure.p_well == "vnw":
        yield ("n-well forward bias: " + ", ".join(f"{structure.forward(t):+.3f} V at {t} C" for t in devices.TEMPERATURES)
               + f" (best of {window['well_laws']} laws)")
    yield (f"window, high end: vrep {window['vrep_high']:.3f} V at {window['vrep_high_at']}, the greatest Ibias, plus "
           f"{window['room']:.3f} V "
           f"for {rooms} against {VDD_MIN} V: {window['headroom'] * 1e3:+.0f} mV to spare")
    worst_gain = min(figures, key=lambda figure: figure["gain_db"])
    yield (f"window, low end: stacks of {worst_gain['stack_n']:.3f} V (N) and {worst_gain['stack_p']:.3f} V (P) at "
           f"{worst_gain['corner']}, {worst_gain['temperature']} C, Ibias 1 uA give {worst_gain['gain_db']:.1f} dB "
           f"against {GAIN_DB:g} dB")
    def figure(value, unit):
        return "none" if value is None else f"{value:.1f} {unit}"
    yield (f"window: {window['working']} of {window['candidates']} sizings hold the headroom; among them the best "
           f"gain is {figure(window['best_gain_working_db'], 'dB')} and the least spread "
           f"{figure(window['best_spread_working_pct'], '%')}, and with {GAIN_DB:g} dB the least spread is "
           f"{figure(window['best_spread_with_gain_pct'], '%')}")
    yield (f"window: with {GAIN_DB:g} dB the least phase error is {figure(window['best_phase_with_gain_deg'], 'deg')}; "
           f"within 3 deg the best gain is {figure(window['best_gain_in_phase_db'], 'dB')}; with both the least "
           f"spread is {figure(window['best_spread_with_gain_in_phase_pct'], '%')}")
    yield ("by the priority (headroom, dc_gain, phase_at_ugf, offset_3sigma, gm_flatness) the search falls short of: "
           + (", ".join(window["short_of"]) or "nothing"))
    yield (f"sized: MN1 {result.lower_n[0]:g}/{result.lower_n[1]:g} um, MN2 {result.upper_n[0]:g}/{result.upper_n[1]:g} um, "
           f"MP1 {result.lower_p[0]:g}/{result.lower_p[1]:g} um, MP2 {result.upper_p[0]:g}/{result.upper_p[1]:g} um, "
           f"{result.units} units each")
    if structure.cascoded:
        yield (f"cascodes: MN13 {result.cascode_n[0]:g}/{result.cascode_n[1]:g} um with vcn = vm + "
               f"{structure.gate[0]:g} UT, MP11 {result.cascode_p[0]:g}/{result.cascode_p[1]:g} um with vcp = vm - "
               f"{structure.gate[1]:g} UT (" + ", ".join(
                   f"{1e3 * structure.cascode_offsets(t)[0]:.0f} and {1e3 * structure.cascode_offsets(t)[1]:.0f} mV at "
                   f"{t} C" for t in devices.TEMPERATURES) + ")")
    if structure.shared:
        node, side = structure.lead
        yield (f"lead capacitor: a {side:g} x {side:g} um cap_mim_m3_1 ({1e15 * structure.lead_farads:.0f} fF) from "
               f"{node} to {LEAD_NODES[node]} in each unit; vpos: {VPOS_CP[2]} units of {VPOS_CP[0]:g} x "
               f"{VPOS_CP[1]:g} um ({1e12 * vpos_capacitance():.1f} pF)")
        yield (f"rank {window['rank']} of the {window['ranked']} sizings ranked; {window['inside']} sizings lie inside "
               f"dc_gain, phase_at_ugf, offset_3sigma and gm_flatness by the tool")
    yield "row                 predicted     limit        worst at            "
    for name, row in rows.items():
        limit = " to ".join(f"{row[key]:g}" for key in ("min", "max") if key in row)
        state = "meets" if row["meets"] else "CAN'T MEET"
        yield f"{name:20}{row['value']:9.3g} {row['unit']:4}{limit:>12}   {row['corner']:20}{state}"
    if ranges is not None:
        row = range_row(ranges)
        state = "meets" if row["meets"] else "CAN'T MEET"
        yield (f"output_range (stretch) {row['value']:9.3g} %   min {row['min']:g}   {row['corner']:20}"
               f"{state}, {row['width_v']:.3f} V wide")
    yield ("bias_settle: not predicted until the bias filters are drawn; vpos_step: "
           + ("the loops' least margins below stand for it (60 deg or more for under 25% overshoot)"
              if structure.name == "body" else "not predicted for this structure"))
    if structure.shared:
        yield (f"budget at each corner, Ibias 1 uA: vrep, gain, P share of gm, phase error's parts (finite gain, "
               f"stacks, cascode nodes, lead capacitor, vpos; a lead is positive) and the error at 0.1 and 3 uA, "
               f"3 sigma offset, supply drift")
        for figure in figures:
            leads = figure["phase_leads"]
            yield (f"  {figure['corner']} {figure['temperature']:4} C  vrep {figure['vrep']:.3f} V  gain "
                   f"{figure['gain_db']:5.1f} dB  spread {figure['spread_pct']:5.1f} %  P share {figure['share_p']:.2f}"
                   f"  phase {leads['finite_gain']:+.2f} {leads['stacks']:+.2f} {leads['cascode']:+.2f} "
                   f"{leads['lead']:+.2f} {leads['vpos']:+.2f} = {figure['phase_error_deg']:+.2f} deg (0.1 uA "
                   f"{figure['phase_error_low_deg']:+.2f}, 3 uA {figure['phase_error_high_deg']:+.2f})  offset "
                   f"{figure['offset_3sigma_mv']:.2f} mV  drift {figure['drift_pct']:.2f} % (MP9 "
                   f"{figure['drift_mp9_pct']:+.2f} %)")
    else:
        yield (f"budget at each corner, Ibias 1 uA: vrep, gain, P share of gm, phase error's parts (finite gain, N and "
               f"P stacks, vpos; a lead is positive), 3 sigma offset, supply drift")
    for figure in (figures if not structure.shared else []):
        leads = figure["phase_leads"]
        yield (f"  {figure['corner']} {figure['temperature']:4} C  vrep {figure['vrep']:.3f} V  gain "
               f"{figure['gain_db']:5.1f} dB  spread {figure['spread_pct']:5.1f} %  P share {figure['share_p']:.2f}  "
               f"phase {leads['finite_gain']:+.2f} {leads['stack_n']:+.2f} {leads['stack_p']:+.2f} "
               f"{leads['vpos']:+.2f} deg  offset {figure['offset_3sigma_mv']:.2f} mV  drift {figure['drift_pct']:.2f} % "
               f"(MP9 {figure['drift_mp9_pct']:+.2f} %)")
    for name, row in (leakage_rows(result, leaks) if leaks is not None else {}).items():
        state = "meets" if row["leakage_meets"] else "CAN'T MEET"
        yield (f"{name} off leaks {row['leakage_ff_125c_a'] * 1e9:.3g} nA at ff, 125 C, {row['leakage_vdd_v']:g} V "
               f"(VDS {row['leakage_vds_v']:.2f} V), against {row['leakage_limit_a'] * 1e9:.3g} nA: {state}")
    yield (f"bias filters ({FILTER[1]:g}/{FILTER[2]:g} um pairs, {FILTER_C * 1e12:g} pF): corner "
           f"{filters['ss', -40]:.3g} Hz at ss, -40 C and {filters['ff', 125]:.3g} Hz at ff, 125 C")
