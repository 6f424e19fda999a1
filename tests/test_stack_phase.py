import math

import numpy as np
import pytest

from altogm import devices, kit, prediction, sizing

# MN1 4/0.5 um under MN2 4/4 um, where the triode device's gd (10.4 uS) is close to the source conductance
# (6.7 uS), so the source charge moves the middle node. Under the record's MN1 of 32/0.35 um (gd 68 uS) the
# middle node is stiff, and a source charge of the wrong sign moved the phase by only 0.45 degree there.
MODEL = "nfet_01v8_lvt"
LOWER, UPPER = (4.0, 0.5), (4.0, 4.0)      # w, l in um
CORNER, TEMPERATURE = "tt", 27
IBIAS = 1e-6                                # A, of which the stack carries sizing.REPLICA_SHARE
FREQUENCY = 1.5e6                           # Hz, near the integrator's unity-gain frequency at Ibias 1 uA
SUPPLY = 3.0                                # V behind the ideal diode current
MARKER = "altogm stack phase finished"

# The phase must land within the greater of 0.5 degree and 15% of ngspice's. At 1.5 MHz the tool gave
# -3.50 degrees and ngspice -3.27, so a phase twice or half as large, or of the other sign, misses by 1.6
# degrees or more.
PHASE_LIMIT_DEG = 0.5
PHASE_LIMIT_SHARE = 0.15
MAGNITUDE_LIMIT = 0.10                      # relative


# BENCH

def stack_deck(library):
    current = IBIAS * sizing.REPLICA_SHARE
    (w_lower, l_lower), (w_upper, l_upper) = LOWER, UPPER
    lines = [
        f"* altogm stack phase, {MODEL} {w_lower:g}/{l_lower:g} um under {w_upper:g}/{l_upper:g} um, "
        f"{CORNER}, {TEMPERATURE} C",
        f".lib {library} {CORNER}",
        devices.ITERATION_LIMITS,
        f"vsup sup 0 {SUPPLY}",

        # composite diode at the stack's current
        f"idiode sup vm dc {current:.6g}",
        prediction._device("MS1", MODEL, "xs", "vm", "0", "0", w_lower, l_lower),
        prediction._device("MS2", MODEL, "vm", "vm", "xs", "0", w_upper, l_upper),

        # one stack, its saturated gate driven and its drain held at vm
        "ein ind 0 vm 0 1", "vin in ind dc 0 ac 1",
        "eout outd 0 vm 0 1", "vout out outd dc 0 ac 0",
        prediction._device("MT1", MODEL, "xt", "vm", "0", "0", w_lower, l_lower),
        prediction._device("MT2", MODEL, "out", "in", "xt", "0", w_upper, l_upper),

        ".control", "set num_threads=1", "set noaskquit",
        f"option temp={TEMPERATURE}",
        "op",
        "echo altogm op $&v(vm) $&v(xt)",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        # ngspice's current runs into vout's positive node, which is out of the drain
        "let y_real = -real(i(vout))",
        "let y_imag = -imag(i(vout))",
        "echo altogm ac $&y_real $&y_imag",
        f"echo {MARKER}",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def read_run(text):
    """vm, the middle node and Y(j omega) from the run's log; a missing, doubled or garbled echo raises."""
    found = prediction.read_echoes(text, {"op": ("vm", "middle"), "ac": ("real", "imag")}, ())
    point = found.get((), {})
    if set(point) != {"op", "ac"}:
        missing = " and ".join(sorted({"op", "ac"} - set(point)))
        raise prediction.PredictionError(f"no {missing} echo in the stack phase run")
    return point["op"]["vm"], point["op"]["middle"], complex(point["ac"]["real"], point["ac"]["imag"])


# COMPARISON

def phase_limit(simulated_deg):
    return max(PHASE_LIMIT_DEG, PHASE_LIMIT_SHARE * abs(simulated_deg))


def misses(tool, simulated):
    """The figures of Y in which the tool misses ngspice, each with both values."""
    found = []
    tool_deg, simulated_deg = (math.degrees(np.angle(value)) for value in (tool, simulated))
    if abs(tool_deg - simulated_deg) > phase_limit(simulated_deg):
        found.append(f"phase {tool_deg:+.3f} deg against ngspice's {simulated_deg:+.3f}, "
                     f"limit {phase_limit(simulated_deg):.3f}")
    if simulated == 0:
        raise prediction.PredictionError("ngspice's admittance is zero")
    ratio = abs(tool) / abs(simulated) - 1
    if abs(ratio) > MAGNITUDE_LIMIT:
        found.append(f"|Y| {abs(tool) * 1e6:.4f} uS against ngspice's {abs(simulated) * 1e6:.4f}, "
                     f"{100 * ratio:+.1f} %")
    return found


def at_phase(degrees, magnitude=3.4e-6):
    return magnitude * np.exp(1j * math.radians(degrees))


@pytest.mark.parametrize("tool, simulated, missed", [
    (-2.49, -2.0, False), (-2.51, -2.0, True), (-1.51, -2.0, False), (-1.49, -2.0, True),
    # 15% of 10 degrees is the greater limit
    (-11.49, -10.0, False), (-11.51, -10.0, True), (-8.51, -10.0, False), (-8.49, -10.0, True),
    (3.27, -3.27, True), (-6.54, -3.27, True), (-1.64, -3.27, True),
])
def test_phase_limit(tool, simulated, missed):
    assert bool(misses(at_phase(tool), at_phase(simulated))) == missed


@pytest.mark.parametrize("factor, missed", [(1.099, False), (1.101, True), (0.901, False), (0.899, True)])
def test_magnitude_limit(factor, missed):
    assert bool(misses(at_phase(-3.0, 3.4e-6 * factor), at_phase(-3.0))) == missed


def test_zero_admittance_fails():
    with pytest.raises(prediction.PredictionError, match="zero"):
        misses(at_phase(-3.0), 0j)


# LOG

GOOD = ["ngspice banner", "altogm op 0.458951 0.0179351", "altogm ac 3.40718E-06 -1.94624E-07", MARKER]


def test_log_parses():
    vm, middle, admittance = read_run("\n".join(GOOD))
    assert (vm, middle) == (0.458951, 0.0179351)
    assert admittance == complex(3.40718e-6, -1.94624e-7)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: [line for line in lines if " ac " not in line], "no ac echo"),
    (lambda lines: [line for line in lines if " op " not in line], "no op echo"),
    (lambda lines: [], "no ac and op echo"),
    (lambda lines: [line.replace("-1.94624E-07", "-1.94624E-07x") for line in lines], "unparsed"),
    (lambda lines: [line.replace("-1.94624E-07", "nan") for line in lines], "not finite"),
    (lambda lines: [line.replace(" -1.94624E-07", "") for line in lines], "1 figures where 2"),
    (lambda lines: lines + [lines[2]], "printed twice"),
])
def test_missing_or_garbled_log_fails(edit, message):
    with pytest.raises(prediction.PredictionError, match=message):
        read_run("\n".join(edit(GOOD)))


def test_deck_holds_the_stack():
    deck = stack_deck("LIB")
    assert deck.startswith("* altogm stack phase")
    assert f".lib LIB {CORNER}" in deck
    assert deck.count(f"w={LOWER[0]} l={LOWER[1]} nf=1 {kit.diffusion_text(LOWER[0])}") == 2
    assert deck.count(f"w={UPPER[0]} l={UPPER[1]} nf=1 {kit.diffusion_text(UPPER[0])}") == 2
    assert "ac lin 1 1.5e+06 1.5e+06" in deck
    assert " m=" not in deck


# THE TOOL AGAINST NGSPICE

def test_stack_phase_against_ngspice(tables_27, tmp_path):
    currents = sizing.ibias_points(*sizing.IBIAS_LIMITS)
    column = int(np.argmin(np.abs(currents - IBIAS)))
    assert currents[column] == pytest.approx(IBIAS)
    stack = sizing.stack_figures(tables_27[MODEL], [(LOWER, UPPER)], currents, sizing.UNITS, {}, every_current=True)
    tool = complex(stack.admittance(2 * math.pi * FREQUENCY, column)[0])

    devices.run_ngspice(stack_deck(kit.model_library()), tmp_path, [], MARKER)
    vm, middle, simulated = read_run((tmp_path / "run.log").read_text())

    print(f"stack {LOWER[0]:g}/{LOWER[1]:g} under {UPPER[0]:g}/{UPPER[1]:g} um at {FREQUENCY / 1e6:g} MHz: "
          f"phase {math.degrees(np.angle(tool)):+.3f} deg (tool), {math.degrees(np.angle(simulated)):+.3f} "
          f"(ngspice); |Y| {abs(tool) * 1e6:.4f} and {abs(simulated) * 1e6:.4f} uS; vm {stack.voltage[0, column]:.4f} "
          f"and {vm:.4f} V; middle {stack.middle[0, column] * 1e3:.2f} and {middle * 1e3:.2f} mV")
    assert math.degrees(abs(np.angle(simulated))) >= 2.0, "the stack's phase is too small to tell the faults apart"
    found = misses(tool, simulated)
    assert not found, "; ".join(found)
