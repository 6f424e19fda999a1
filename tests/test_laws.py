import math

import numpy as np
import pytest

from altogm import devices, laws

UT = devices.thermal_voltage(27)


def law(ispec=1e-6, vt0=0.45, n=1.35, n_body=1.2, dibl=0.0, w=4.0, l=0.5):
    return laws.Law("nfet_01v8_lvt", "tt", 27.0, w, l, ispec, vt0, dibl, n, n_body)


def test_charge_inverts_its_potential():
    v = np.array([-20.0, -3.0, 0.0, 0.5, 4.0, 30.0])
    assert np.allclose(laws.potential(laws.charge(v)), v, atol=1e-10)


def test_charge_of_current_inverts_the_current():
    q = np.array([1e-6, 0.01, 0.4, 3.0])
    assert np.allclose(laws.charge_of_current(q * q + q), q)


def test_weak_and_strong_currents_are_the_limits_of_the_law():
    device = law()
    deep = device.vt0 - 0.25
    assert math.isclose(laws.current(device, deep, 0.0, 0.4), laws.weak_current(device, deep, 0.0, 0.4), rel_tol=0.02)
    # the ln q of the charge law still lowers the current by 10% at 1.2 V of overdrive
    strong = device.vt0 + 1.2
    assert math.isclose(laws.current(device, strong, 0.0, 1.8), laws.strong_current(device, strong, 0.0, 1.8),
                        rel_tol=0.12)
    assert not math.isclose(laws.current(device, deep, 0.0, 0.4), laws.strong_current(device, deep, 0.0, 0.4),
                            rel_tol=0.5)


def test_stack_in_weak_inversion_is_the_tanh_law():
    device = law()
    bias = device.vt0 - 0.2
    vin = np.linspace(-0.1, 0.1, 9)
    stack, _ = laws.stack_current(device, device, bias, bias + vin, 0.6, law=laws.weak_current)
    zero, _ = laws.stack_current(device, device, bias, bias, 0.6, law=laws.weak_current)
    # the letter's equation 3 for equal devices, Ib/2 (1 + tanh(vin/(2 n UT))) with Ib = 2 I(0)
    assert np.allclose(stack, zero * (1 + np.tanh(vin / (2 * device.n * UT))), rtol=1e-6)


def test_stack_gm_of_equal_devices_by_hand():
    device = law()
    point = laws.diode(device, device, np.array([1e-9]))
    assert float(point.gm_saturated[0]) == pytest.approx(1e-9 / (2 * device.n * UT), rel=0.01)


def test_unequal_devices_weight_gm_by_specific_current():
    # D7: the input on the saturated device gives (Iq/(n UT)) It/(It + Is), whatever the body coupling
    triode, saturated = law(ispec=1e-6, n_body=1.15), law(ispec=3e-6, n_body=1.15)
    point = laws.diode(triode, saturated, np.array([1e-10]))
    assert float(point.gm_saturated[0]) == pytest.approx(1e-10 / (triode.n * UT) * 1 / (1 + 3), rel=0.01)
    swapped = laws.diode(saturated, triode, np.array([1e-10]))
    assert float(swapped.gm_saturated[0]) == pytest.approx(1e-10 / (triode.n * UT) * 3 / (1 + 3), rel=0.01)


def test_stack_in_strong_inversion_is_equation_four():
    device = law(n=1.0, n_body=1.0, ispec=4e-6)
    k = device.ispec / (4 * UT ** 2)
    bias = device.vt0 + 0.4
    vin = np.linspace(-0.15, 0.15, 7)
    stack, _ = laws.stack_current(device, device, bias, bias + vin, 1.8, law=laws.strong_current)
    ibias = 2 * float(laws.stack_current(device, device, bias, bias, 1.8, law=laws.strong_current)[0])
    assert ibias == pytest.approx(k * 0.4 ** 2, rel=1e-6)
    # the letter's equation 4 written out, Ib/2 + (k/2) vin sqrt(2 Ib/k - vin^2), k = (W/L)(beta/2)
    assert np.allclose(stack, ibias / 2 + k / 2 * vin * np.sqrt(2 * ibias / k - vin ** 2), rtol=1e-5)


def test_fit_returns_the_table_slope_factor_and_current(tables_27):
    table = tables_27["nfet_01v8_lvt"]
    fitted = laws.fit(table, 4.0, 0.5, (25e-9, 750e-9))
    assert 1.2 < fitted.n < 1.7 and 1.1 < fitted.n_body < 1.4


def test_fit_refuses_a_span_with_no_swept_points(tables_27):
    with pytest.raises(laws.LawError, match="swept points"):
        laws.fit(tables_27["nfet_01v8_lvt"], 4.0, 0.5, (1.0, 2.0))
    with pytest.raises(laws.LawError, match="can't bound"):
        laws.fit(tables_27["nfet_01v8_lvt"], 4.0, 0.5, (0.0, 1e-6))


# BODY BIAS

@pytest.mark.parametrize("model", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
def test_fit_at_a_well_bias(tables_27, model):
    table = tables_27[model]
    span = (50e-9, 800e-9)
    plain, forward, reverse = (laws.fit(table, 8.0, 1.0, span, vsb) for vsb in (0.0, -0.4, 0.6))
    # forward bias lowers VT, reverse raises it, and the body effect flattens with reverse bias
    assert forward.vt0 < plain.vt0 < reverse.vt0
    assert reverse.n_body < plain.n_body < forward.n_body
    # the top of the sweep takes its body step from below
    assert reverse.n_body > 1


def test_fit_refuses_a_well_bias_off_the_sweep(tables_27):
    with pytest.raises(laws.LawError, match="not one of the swept"):
        laws.fit(tables_27["pfet_01v8_lvt"], 8.0, 1.0, (50e-9, 800e-9), -0.05)


# TABLE LOOKUPS SCALE WITH W

@pytest.mark.parametrize("column", ["gds", "cdd", "cdg", "csg"])
def test_table_figures_scale_with_width(tables_27, column):
    table = tables_27["nfet_01v8_lvt"]
    lookup = {"gds": laws.drain_conductance, "cdd": laws.drain_capacitance,
              "cdg": lambda *a: laws.transcapacitance(*a, "cdg"), "csg": lambda *a: laws.transcapacitance(*a, "csg")}
    # twice the width at twice the current is the same density, so every figure doubles
    single = lookup[column](table, 5.0, 1.0, 0.2, 100e-9)
    double = lookup[column](table, 10.0, 1.0, 0.2, 200e-9)
    assert double == pytest.approx(2 * single, rel=1e-9)
    # and the swept 5 um device's own value is the table's
    curve = table.curve(1.0, 0.2, 0.0)
    at = int(np.argmin(np.abs(np.log(curve["id"]) - np.log(100e-9))))
    assert lookup[column](table, 5.0, 1.0, 0.2, float(curve["id"][at])) == pytest.approx(float(curve[column][at]), rel=1e-6)


# HAND CALCULATIONS AWAY FROM 27 C AND WITH DIBL

def law_at(temperature, dibl=0.0, ispec=1e-6, n=1.35, n_body=1.35):
    return laws.Law("nfet_01v8_lvt", "tt", float(temperature), 4.0, 0.5, ispec, 0.45, dibl, n, n_body)


@pytest.mark.parametrize("temperature, ut", [(-40, 0.0200913), (27, 0.0258648), (125, 0.0343101)])
def test_thermal_voltage_follows_the_law_temperature(temperature, ut):
    # k/q (T + 273.15): 20.09 mV at -40 C, 25.86 mV at 27 C and 34.31 mV at 125 C
    assert law_at(temperature).ut == pytest.approx(ut, rel=1e-5)


@pytest.mark.parametrize("temperature, ratio", [(-40, 1.44581), (125, 1.24104)])
def test_weak_inversion_slope_at_cold_and_hot(temperature, ratio):
    # 10 mV more gate deep in weak inversion multiplies the current by exp(0.01 / (n UT)): 1.4458 at -40 C and
    # 1.2410 at 125 C with n = 1.35
    device = law_at(temperature)
    gate = device.vt0 - 0.3
    assert laws.current(device, gate + 0.01, 0.0, 0.5) / laws.current(device, gate, 0.0, 0.5) == pytest.approx(
        ratio, rel=1e-3)


@pytest.mark.parametrize("temperature", [-40, 125])
def test_equal_stack_gm_at_cold_and_hot(temperature):
    device = law_at(temperature, n_body=1.2)
    point = laws.diode(device, device, np.array([1e-9]))
    assert float(point.gm_saturated[0]) == pytest.approx(1e-9 / (2 * device.n * device.ut), rel=0.01)


def test_dibl_lowers_the_threshold_as_vds_rises():
    device = law_at(27, dibl=0.04)
    # VT falls 40 mV a volt from its value at the triode curve's 0.05 V
    assert float(device.threshold(0.45)) == pytest.approx(0.45 - 0.04 * 0.4)
    assert float(device.threshold(0.05)) == pytest.approx(0.45)
    # in weak-inversion saturation 0.5 V more drain raises the current by exp(0.04 x 0.5 / (n UT)) = 1.7730
    gate = device.vt0 - 0.3
    rise = laws.current(device, gate, 0.0, 0.9) / laws.current(device, gate, 0.0, 0.4)
    assert rise == pytest.approx(math.exp(0.02 / (1.35 * UT)), rel=1e-3)
    assert rise == pytest.approx(1.7730, rel=1e-3)


@pytest.mark.parametrize("temperature", [-40, 125])
def test_dibl_at_cold_and_hot(temperature):
    device = law_at(temperature, dibl=0.04)
    gate = device.vt0 - 0.45
    rise = laws.current(device, gate, 0.0, 0.9) / laws.current(device, gate, 0.0, 0.4)
    assert rise == pytest.approx(math.exp(0.02 / (1.35 * device.ut)), rel=1e-3)


@pytest.mark.parametrize("temperature", [-40, 27, 125])
def test_triode_gm_is_weighted_by_the_saturated_device(temperature):
    # with the input on the triode device, weak inversion gives (Iq / (n UT)) Is / (It + Is), the complement of
    # the saturated input's It / (It + Is); n_body = n keeps the hand calculation exact
    triode, saturated = law_at(temperature, ispec=1e-6), law_at(temperature, ispec=3e-6)
    point = laws.diode(triode, saturated, np.array([1e-10]))
    unit = 1e-10 / (triode.n * triode.ut)
    assert float(point.gm_triode[0]) == pytest.approx(unit * 3 / 4, rel=0.01)
    assert float(point.gm_saturated[0]) == pytest.approx(unit * 1 / 4, rel=0.01)
    swapped = laws.diode(saturated, triode, np.array([1e-10]))
    assert float(swapped.gm_triode[0]) == pytest.approx(unit * 1 / 4, rel=0.01)
