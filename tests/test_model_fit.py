import math

import numpy as np
import pytest

from pawl import MeasurementError
from pawl import model_fit

CELSIUS = np.arange(-40.0, 86.0, 5.0)

# a junction with known parameters, biased with a current that rises with temperature
IS0, XTI, EG, NF = 3.1e-17, 4.2, 1.13, 1.012
CURRENT = 4e-6 * (CELSIUS + 273.15) / 300.15


def junction(celsius=CELSIUS, current=CURRENT, is0=IS0, xti=XTI, eg=EG, nf=NF):
    return model_fit.vbe(celsius, current, is0, xti, eg, nf)


def test_saturation_current_fit_returns_the_known_junction():
    is0, xti, eg = model_fit.saturation(CELSIUS, CURRENT, junction(), NF)
    assert is0 == pytest.approx(IS0, rel=1e-6)
    assert xti == pytest.approx(XTI, abs=1e-6)
    assert eg == pytest.approx(EG, abs=1e-8)


def test_saturation_current_fit_tells_apart_twice_the_gap_and_half_the_current():
    is0, _, eg = model_fit.saturation(CELSIUS, CURRENT, junction(eg=2 * EG), NF)
    assert eg == pytest.approx(2 * EG, abs=1e-8)
    is0, _, _ = model_fit.saturation(CELSIUS, CURRENT / 2, junction(), NF)
    assert is0 == pytest.approx(IS0 / 2, rel=1e-6)


def test_saturation_current_fit_needs_positive_currents():
    with pytest.raises(MeasurementError):
        model_fit.saturation(CELSIUS, -CURRENT, junction(), NF)


def test_emission_coefficient_of_a_one_to_24_pair():
    ratio = np.full_like(CELSIUS, 0.9)
    delta = NF * model_fit.thermal_voltage(CELSIUS) * np.log(24 * ratio)
    assert model_fit.emission(CELSIUS, delta, ratio, 24) == pytest.approx(NF, abs=1e-9)


def test_emission_coefficient_refuses_a_swapped_pair():
    ratio = np.ones_like(CELSIUS)
    delta = -model_fit.thermal_voltage(CELSIUS) * math.log(24)
    with pytest.raises(MeasurementError):
        model_fit.emission(CELSIUS, delta, ratio, 1 / 24)
    assert model_fit.emission(CELSIUS, delta, ratio, 24) == pytest.approx(-1.0, abs=1e-9)


def test_resistor_fit_returns_the_known_coefficients():
    ohms = 10.6e3 * (1 + 1.2e-3 * (CELSIUS - 27) - 3e-6 * (CELSIUS - 27) ** 2)
    r0, tc1, tc2 = model_fit.resistor(CELSIUS, ohms)
    assert r0 == pytest.approx(10.6e3, rel=1e-9)
    assert tc1 == pytest.approx(1.2e-3, rel=1e-6)
    assert tc2 == pytest.approx(-3e-6, rel=1e-6)


def test_resistor_fit_keeps_the_sign_of_a_falling_resistance():
    ohms = 10.6e3 * (1 - 2.4e-3 * (CELSIUS - 27))
    _, tc1, _ = model_fit.resistor(CELSIUS, ohms)
    assert tc1 == pytest.approx(-2.4e-3, rel=1e-6)


@pytest.mark.parametrize("ohms", [np.zeros_like(CELSIUS), np.full_like(CELSIUS, np.nan)])
def test_resistor_fit_refuses_a_garbled_run(ohms):
    with pytest.raises(MeasurementError):
        model_fit.resistor(CELSIUS, ohms)


def test_quadratic_needs_three_temperatures_in_order():
    with pytest.raises(MeasurementError):
        model_fit.quadratic([27.0, 85.0], [1.0, 2.0])
    with pytest.raises(MeasurementError):
        model_fit.quadratic([85.0, 27.0, -40.0], [1.0, 2.0, 3.0])


def test_white_and_flicker_from_two_spots():
    white, flicker = 4e-16, 2e-11
    low, high = white + flicker / 1e4, white + flicker / 1e5
    fitted = model_fit.white_flicker(1e4, low, 1e5, high)
    assert fitted == pytest.approx((white, flicker), rel=1e-9)


def test_white_and_flicker_refuse_frequencies_out_of_order():
    with pytest.raises(MeasurementError):
        model_fit.white_flicker(1e5, 1e-15, 1e4, 2e-15)


def test_device_density_sums_the_leaves_of_one_instance():
    printed = [
        ("onoise.m.xbuffer.xm1.msky", "5e-9"),
        ("onoise.m.xbuffer.xm1.msky.id", "3e-9"),
        ("onoise.m.xbuffer.xm1.msky.1overf", "4e-9"),
        ("onoise.r.xbuffer.xr1.rbody", "1e-9"),
        ("onoise.m.xtail.xm1.msky", "7e-9"),
    ]
    assert model_fit.device_density(printed, "xbuffer") == pytest.approx(26e-18, rel=1e-12)


def test_device_density_fails_when_the_instance_is_missing():
    with pytest.raises(MeasurementError):
        model_fit.device_density([("onoise.m.xtail.xm1.msky", "7e-9")], "xbuffer")


def test_largest_difference_in_both_orders():
    scale = np.array([-40.0, 27.0, 85.0])
    first = np.array([1.000, 1.001, 0.999])
    second = np.array([1.0005, 1.000, 1.002])
    assert model_fit.largest_difference(scale, first, second) == pytest.approx(0.003)
    assert model_fit.largest_difference(scale, second, first) == pytest.approx(0.003)
    with pytest.raises(MeasurementError):
        model_fit.largest_difference(scale, first, second[:2])


def test_emission_coefficient_that_follows_temperature():
    coefficients = (1.012, -2.1e-5, 1.3e-7)
    nf = model_fit.polynomial(CELSIUS, coefficients)
    ratio = np.full_like(CELSIUS, 0.93)
    delta = nf * model_fit.thermal_voltage(CELSIUS) * np.log(24 * ratio)
    fitted = model_fit.emission_over_temperature(CELSIUS, delta, ratio, 24)
    assert fitted == pytest.approx(coefficients, rel=1e-6)


def test_saturation_current_fit_with_an_emission_coefficient_over_temperature():
    nf = model_fit.polynomial(CELSIUS, (1.012, -2.1e-5, 1.3e-7))
    is0, xti, eg = model_fit.saturation(CELSIUS, CURRENT, junction(nf=nf), nf)
    assert is0 == pytest.approx(IS0, rel=1e-6)
    assert xti == pytest.approx(XTI, abs=1e-6)
    assert eg == pytest.approx(EG, abs=1e-8)


def test_crossing_of_a_falling_sweep():
    scale = np.linspace(0.0, 1.0, 11)
    assert model_fit.crossing(scale, 2.0 - 2.0 * scale, 0.5) == pytest.approx(0.75)
    with pytest.raises(MeasurementError):
        model_fit.crossing(scale, 2.0 - 2.0 * scale, 3.0)
    with pytest.raises(MeasurementError):
        model_fit.crossing(scale, np.abs(scale - 0.5), 0.2)


def test_arm_solution_meets_each_node_of_the_core():
    from pawl import model_bench
    parameters = {"is0": IS0, "xti": XTI, "eg": EG, "nf": NF, "nf1": 2e-5, "nf2": 0.0,
                  "r1_units": 2, "rd_units": 9, "rb_units": 26, "rma_units": 10, "rmb_units": 122, "q2_units": 24,
                  "steps": 15, "bottom_segments": 4}
    for name, ohms in (("unit", 10.6e3), ("step", 89.5e3), ("top", 480e3), ("bottom", 3.63e6)):
        parameters.update({f"{name}_r0": ohms, f"{name}_tc1": 1e-3, f"{name}_tc2": 0.0})
    arm = model_bench.arms(parameters, CELSIUS)
    unit = 10.6e3 * (1 + 1e-3 * (CELSIUS - 27))
    string = 4 * 3.63e6 * (1 + 1e-3 * (CELSIUS - 27)) + 15 * 89.5e3 * (1 + 1e-3 * (CELSIUS - 27)) \
        + 480e3 * (1 + 1e-3 * (CELSIUS - 27))
    nf = NF + 2e-5 * (CELSIUS - 27)
    current = arm["current"]
    assert current == pytest.approx(nf * model_fit.thermal_voltage(CELSIUS) * math.log(24) / (2 * unit), rel=1e-9)
    assert arm["x"] == pytest.approx(junction(current=current, nf=nf), abs=1e-9)
    b = arm["b"]
    middle = b / (26 * unit) - current
    p = b + middle * 122 * unit
    into_p = (arm["a"] - p) / (10 * unit)
    assert into_p == pytest.approx(middle + p / string, rel=1e-6)
    emitter = arm["a"] - (current - into_p) * 9 * unit
    assert emitter == pytest.approx(junction(current=current - into_p, nf=nf), abs=1e-6)


def test_instance_densities_group_each_device_with_its_resistors():
    printed = [
        ("onoise.m.xmirror.xmpx.msky130_fd_pr__pfet_01v8_lvt", "5e-9"),
        ("onoise.m.xmirror.xmpx.msky130_fd_pr__pfet_01v8_lvt.id", "3e-9"),
        ("onoise.m.xmirror.xmpx.msky130_fd_pr__pfet_01v8_lvt.1overf", "4e-9"),
        ("onoise_r.xmirror.xrs.rbody", "2e-9"),
        ("onoise_r.xmirror.xrs.rbody_thermal", "2e-9"),
        ("onoise_r.xmirror.xrs.rbody_1overf", "0"),
        ("onoise_rngate", "6e-9"),
        ("onoise_rngate_thermal", "6e-9"),
        ("onoise.m.xota.xm1.msky130_fd_pr__nfet_01v8", "7e-9"),
    ]
    densities = model_fit.instance_densities(printed, "xmirror")
    assert densities == pytest.approx({"xmpx": 25e-18, "xrs": 4e-18}, rel=1e-12)
    with pytest.raises(MeasurementError):
        model_fit.instance_densities(printed, "xbuffer")


def test_two_poles_of_a_known_loop():
    frequency = np.logspace(1, 7, 121)
    gain, pole1, pole2 = 460.0, 320.0, 540e3
    response = -gain / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))
    assert model_fit.two_poles(frequency, response) == pytest.approx((gain, pole1, pole2), rel=1e-6)
    with pytest.raises(MeasurementError):
        model_fit.two_poles(frequency, np.abs(response))
