"""Fits of the bridge model's parameters to block runs over temperature."""

import math

import numpy as np

from . import MeasurementError, sweep

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
TNOM = 27.0


def thermal_voltage(celsius):
    return BOLTZMANN * (np.asarray(celsius, dtype=float) + KELVIN) / CHARGE


def quadratic(celsius, values, tnom=TNOM):
    """Return (c0, c1, c2) of values = c0 + c1 dT + c2 dT^2, dT from tnom."""
    celsius, values = sweep(celsius, values, "temperature", "value")
    if len(celsius) < 3:
        raise MeasurementError("a quadratic needs at least three temperatures")
    c2, c1, c0 = np.polyfit(celsius - tnom, values, 2)
    return float(c0), float(c1), float(c2)


def resistor(celsius, ohms, tnom=TNOM):
    """Return (r0, tc1, tc2) of R = r0 (1 + tc1 dT + tc2 dT^2)."""
    ohms = np.asarray(ohms, dtype=float)
    if np.any(ohms <= 0):
        raise MeasurementError("a resistance is not positive")
    r0, c1, c2 = quadratic(celsius, ohms, tnom)
    return r0, c1 / r0, c2 / r0


def emission(celsius, delta_vbe, current_ratio, units):
    """Return the emission coefficient from Vbe(1 unit) - Vbe(units) at current_ratio = I1 / I(units)."""
    ideal, delta_vbe = _emission_terms(celsius, delta_vbe, current_ratio, units)
    return float(np.dot(ideal, delta_vbe) / np.dot(ideal, ideal))


def _emission_terms(celsius, delta_vbe, current_ratio, units):
    celsius, delta_vbe = sweep(celsius, delta_vbe, "temperature", "delta Vbe")
    current_ratio = np.asarray(current_ratio, dtype=float)
    if current_ratio.shape != delta_vbe.shape or np.any(current_ratio <= 0):
        raise MeasurementError("the current ratios must be positive, one a temperature")
    ideal = thermal_voltage(celsius) * np.log(units * current_ratio)
    if np.any(ideal <= 0):
        raise MeasurementError("the pair gives no positive delta Vbe")
    return ideal, delta_vbe


def emission_over_temperature(celsius, delta_vbe, current_ratio, units, tnom=TNOM):
    """Return (n0, n1, n2) of nf(T) = n0 + n1 dT + n2 dT^2 from the pair's delta Vbe at each temperature."""
    ideal, delta_vbe = _emission_terms(celsius, delta_vbe, current_ratio, units)
    return quadratic(celsius, delta_vbe / ideal, tnom)


def polynomial(celsius, coefficients, tnom=TNOM):
    dt = np.asarray(celsius, dtype=float) - tnom
    return sum(value * dt ** order for order, value in enumerate(coefficients))


def saturation(celsius, current, vbe, nf, tnom=TNOM):
    """Return (is0, xti, eg) of Is(T) = is0 (T/T0)^(xti/nf) exp(eg/(nf Vt) (T/T0 - 1)).

    Vbe = nf Vt ln(I / Is) makes ln(I) - Vbe / (nf Vt) linear in ln(is0), xti and eg. nf may be
    one value or one a temperature.
    """
    celsius, vbe = sweep(celsius, vbe, "temperature", "Vbe")
    current = np.asarray(current, dtype=float)
    if current.shape != vbe.shape or np.any(current <= 0):
        raise MeasurementError("the currents must be positive, one a temperature")
    nf = np.broadcast_to(np.asarray(nf, dtype=float), vbe.shape)
    if not np.all(nf > 0):
        raise MeasurementError("the emission coefficient must be positive")
    if len(celsius) < 4:
        raise MeasurementError("a saturation current fit needs at least four temperatures")
    kelvin = celsius + KELVIN
    ratio = kelvin / (tnom + KELVIN)
    vt = thermal_voltage(celsius)
    target = np.log(current) - vbe / (nf * vt)
    terms = np.column_stack([np.ones_like(ratio), np.log(ratio) / nf, (ratio - 1) / (nf * vt)])
    (log_is0, xti, eg), *_ = np.linalg.lstsq(terms, target, rcond=None)
    return math.exp(log_is0), float(xti), float(eg)


def vbe(celsius, current, is0, xti, eg, nf, tnom=TNOM):
    """Vbe of the fitted junction, as the model computes it; nf may be one value or one a temperature."""
    celsius = np.asarray(celsius, dtype=float)
    nf = np.asarray(nf, dtype=float)
    ratio = (celsius + KELVIN) / (tnom + KELVIN)
    vt = thermal_voltage(celsius)
    saturation_current = is0 * ratio ** (xti / nf) * np.exp(eg / (nf * vt) * (ratio - 1))
    return nf * vt * np.log(np.asarray(current, dtype=float) / saturation_current)


def largest_difference(scale, first, second):
    """Largest |first - second| over a shared scale; both must hold the same points."""
    scale, first = sweep(scale, first, "scale", "first curve")
    second = np.asarray(second, dtype=float)
    if second.shape != first.shape or not np.all(np.isfinite(second)):
        raise MeasurementError("the two curves differ in length or hold a value that is not finite")
    return float(np.max(np.abs(first - second)))


def white_flicker(low_hz, low_density, high_hz, high_density):
    """Return (white, flicker) of S(f) = white + flicker / f from two spot densities in V^2/Hz."""
    if not 0 < low_hz < high_hz:
        raise MeasurementError("the two frequencies must be positive and in order")
    if not (low_density > 0 and high_density > 0 and math.isfinite(low_density) and math.isfinite(high_density)):
        raise MeasurementError("a noise density is not positive and finite")
    flicker = max((low_density - high_density) / (1 / low_hz - 1 / high_hz), 0.0)
    white = max(high_density - flicker / high_hz, 0.0)
    return white, flicker


def device_density(printed_lines, instance):
    """Sum of squares of the leaf noise generators under one instance, from ngspice's 'print all' of a noise plot."""
    values = {}
    for name, text in printed_lines:
        if name.startswith("onoise.") and f".{instance}." in name:
            values[name] = float(text)
    if not values:
        raise MeasurementError(f"no noise generator of {instance} was printed")
    leaves = [name for name in values if not any(other.startswith(name + ".") for other in values)]
    total = sum(values[name] ** 2 for name in leaves)
    if not math.isfinite(total):
        raise MeasurementError(f"the noise of {instance} is not finite")
    return total


def instance_densities(printed_lines, instance):
    """Density of each device under one instance in V^2/Hz, keyed by the device's name beneath it.

    Unlike device_density this reads resistor and bipolar generators too, which ngspice prints as
    onoise_r.PATH and onoise_q.PATH with their parts joined by underscores.
    """
    values = {}
    for name, text in printed_lines:
        if not name.startswith(("onoise.", "onoise_r.", "onoise_q.")):
            continue
        parts = name.split(".")
        if instance in parts[1:-1]:
            values[name] = (parts[parts.index(instance) + 1], float(text))
    if not values:
        raise MeasurementError(f"no noise generator of {instance} was printed")
    devices = {}
    for name, (device, value) in values.items():
        if not any(other.startswith((name + ".", name + "_")) for other in values):
            devices[device] = devices.get(device, 0.0) + value ** 2
    if not all(math.isfinite(value) for value in devices.values()):
        raise MeasurementError(f"the noise of {instance} is not finite")
    return devices


def two_poles(frequency, response, high_hz=1e6):
    """Return (gain, pole1, pole2) of T(f) = gain / ((1 + jf/pole1)(1 + jf/pole2)), poles in Hz, pole1 <= pole2.

    1/T is fitted as a quadratic in jf with real coefficients up to high_hz, each point weighted by |T|
    so that every frequency counts by its relative error. A response of negative sign at low frequency
    is turned over first.
    """
    frequency, response = sweep(frequency, response, "frequency", "response")
    if not np.iscomplexobj(response):
        raise MeasurementError("the loop's response must be complex")
    band = frequency <= high_hz
    if np.count_nonzero(band) < 3:
        raise MeasurementError("fewer than three points of the loop's response lie below high_hz")
    response = response[band] * (1 if response[0].real > 0 else -1)
    jf = 1j * frequency[band]
    weight = np.abs(response)
    terms = np.column_stack([np.ones_like(jf), jf, jf ** 2]) * weight[:, None]
    target = weight / response
    (inverse, first, second), *_ = np.linalg.lstsq(np.vstack([terms.real, terms.imag]),
                                                   np.concatenate([target.real, target.imag]), rcond=None)
    first, second = first / inverse, second / inverse
    if not (inverse > 0 and first > 0 and second > 0) or first ** 2 < 4 * second:
        raise MeasurementError("the loop's response is not that of two real poles")
    root = math.sqrt(first ** 2 - 4 * second)
    return float(1 / inverse), float(2 / (first + root)), float(2 / (first - root))


def crossing(scale, values, target):
    """Scale at which values pass target, by linear interpolation; they must pass it exactly once."""
    scale, values = sweep(scale, values, "scale", "values")
    above = values > target
    changes = np.flatnonzero(above[1:] != above[:-1])
    if len(changes) != 1:
        raise MeasurementError(f"the sweep passes {target:.6g} {len(changes)} times, not once")
    index = changes[0]
    fraction = (target - values[index]) / (values[index + 1] - values[index])
    return float(scale[index] + fraction * (scale[index + 1] - scale[index]))


def slope_at(scale, values, point):
    """Slope of values over the scale at point, from the two samples around it."""
    scale, values = sweep(scale, values, "scale", "values")
    index = int(np.clip(np.searchsorted(scale, point), 1, len(scale) - 1))
    return float((values[index] - values[index - 1]) / (scale[index] - scale[index - 1]))
