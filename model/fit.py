import math
from dataclasses import dataclass

import numpy as np

from meas.wrdata import MeasurementError

TNOM = 300.15   # K, 27 C
KELVIN = 273.15

# the law of equation 6 holds near the device's operating current; a fit that misses
# by more than this is a wrong sweep or a wrong device, not a model to use
VGS_FIT_LIMIT = 0.01   # V


def _finite(name, *arrays):
    for values in arrays:
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"{name}: the data hold NaN or infinite values")


def _distinct(name, temps, least):
    count = len(np.unique(np.round(temps, 6)))
    if count < least:
        raise MeasurementError(f"{name}: {count} temperatures, at least {least} are needed")


# ZTC DEVICE

@dataclass
class DeviceFit:
    vgsf: float      # V
    alpha: float     # V/K
    idf: float       # A
    m: float
    residual: float  # V, largest misfit

    def vgs(self, current, temp_c):
        tk = np.asarray(temp_c, dtype=float) + KELVIN
        ratio = np.asarray(current, dtype=float) / self.idf / (tk / TNOM) ** (2 - self.m)
        return self.vgsf + self.alpha * tk * (1 - np.sqrt(ratio))


def _vgs_columns(current, tk, m):
    # equation 6 is linear in vgsf, alpha and alpha / sqrt(idf) once m is fixed
    return np.column_stack([np.ones_like(tk), tk,
                            -tk * np.sqrt(current) * (tk / TNOM) ** ((m - 2) / 2)])


def _vgs_solve(current, tk, vgs, m):
    columns = _vgs_columns(current, tk, m)
    coefficients = np.linalg.lstsq(columns, vgs, rcond=None)[0]
    return coefficients, float(np.max(np.abs(columns @ coefficients - vgs)))


def fit_device(current, temp_c, vgs):
    """Fit V_GS(I, T) of the diode-connected device to equation 6 of Filanovsky and
    Najafizadeh, by least squares in vgsf, alpha and idf and a search over m."""
    current, temp_c, vgs = (np.asarray(values, dtype=float) for values in (current, temp_c, vgs))
    if not (len(current) == len(temp_c) == len(vgs)):
        raise MeasurementError("device fit: current, temperature and V_GS differ in length")
    _finite("device fit", current, temp_c, vgs)
    _distinct("device fit", temp_c, 3)
    if np.any(current <= 0):
        raise MeasurementError("device fit: a forced current is not positive")
    if len(current) < 9:
        raise MeasurementError(f"device fit: {len(current)} points, at least 9 are needed")
    tk = temp_c + KELVIN

    # coarse grid over m, then a golden-section search around the best point
    grid = np.arange(0.5, 3.501, 0.05)
    errors = [_vgs_solve(current, tk, vgs, m)[1] for m in grid]
    best = int(np.argmin(errors))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(40):
        left, right = high - golden * (high - low), low + golden * (high - low)
        if _vgs_solve(current, tk, vgs, left)[1] < _vgs_solve(current, tk, vgs, right)[1]:
            high = right
        else:
            low = left
    m = (low + high) / 2
    (vgsf, alpha, slope), residual = _vgs_solve(current, tk, vgs, m)

    if not (alpha < 0 and slope < 0):
        raise MeasurementError(
            f"device fit: alpha = {alpha:g} V/K and alpha/sqrt(idf) = {slope:g}, "
            "a threshold that falls with temperature gives both negative")
    if residual > VGS_FIT_LIMIT:
        raise MeasurementError(
            f"device fit: equation 6 misses the simulated V_GS by {residual * 1e3:.1f} mV")
    return DeviceFit(vgsf=float(vgsf), alpha=float(alpha), idf=float((alpha / slope) ** 2),
                     m=float(m), residual=residual)


# RESISTOR PAIR

@dataclass
class ResistorFit:
    r0: float    # Ohm at TNOM
    tc1: float   # 1/K
    tc2: float   # 1/K^2
    residual: float  # relative, largest misfit

    def resistance(self, temp_c):
        dt = np.asarray(temp_c, dtype=float) + KELVIN - TNOM
        return self.r0 * (1 + self.tc1 * dt + self.tc2 * dt * dt)


def _quadratic(name, temp_c, values):
    temp_c, values = np.asarray(temp_c, dtype=float), np.asarray(values, dtype=float)
    if len(temp_c) != len(values):
        raise MeasurementError(f"{name}: temperature and values differ in length")
    _finite(name, temp_c, values)
    _distinct(name, temp_c, 4)
    if np.any(values <= 0):
        raise MeasurementError(f"{name}: a value is not positive")
    dt = temp_c + KELVIN - TNOM
    columns = np.column_stack([np.ones_like(dt), dt, dt * dt])
    a0, a1, a2 = np.linalg.lstsq(columns, values, rcond=None)[0]
    residual = float(np.max(np.abs(columns @ (a0, a1, a2) / values - 1)))
    return float(a0), float(a1 / a0), float(a2 / a0), residual


def fit_resistor(temp_c, resistance):
    """R(T) = r0 (1 + tc1 dT + tc2 dT^2) about 27 C."""
    return ResistorFit(*_quadratic("resistor fit", temp_c, resistance))


# CORE CURRENT

def core_current(device, resistor, temp_c):
    """Positive root of I R(T) = V_GS(I, T), the same equation as model/ztc_ref.va."""
    tk = np.asarray(temp_c, dtype=float) + KELVIN
    r = resistor.resistance(temp_c)
    idft = device.idf * (tk / TNOM) ** (2 - device.m)
    b = -device.alpha * tk / np.sqrt(idft)
    c = device.vgsf + device.alpha * tk
    if np.any(c <= 0):
        raise MeasurementError("core current: the fitted threshold vgsf + alpha T is not positive")
    root = (b + np.sqrt(b * b + 4 * r * c)) / (2 * r)
    return root * root


# GAIN

@dataclass
class GainFit:
    g0: float
    g1: float    # 1/K
    g2: float    # 1/K^2
    residual: float

    def gain(self, temp_c):
        dt = np.asarray(temp_c, dtype=float) + KELVIN - TNOM
        return self.g0 * (1 + self.g1 * dt + self.g2 * dt * dt)


def ratio_at(leg, output, target):
    """Output over leg current where the leg current of a sweep crosses target.

    The ratio, not the output, is interpolated, because it moves little along the sweep.
    """
    leg, output = np.asarray(leg, dtype=float), np.asarray(output, dtype=float)
    if leg.shape != output.shape or leg.size < 2:
        raise MeasurementError("gain sweep: leg and output records differ in length or are empty")
    _finite("gain sweep", leg, output)
    order = np.argsort(leg)
    leg, output = leg[order], output[order]
    if leg[0] <= 0 or np.any(np.diff(leg) <= 0):
        raise MeasurementError("gain sweep: the leg current is not positive and monotonic")
    if not leg[0] <= target <= leg[-1]:
        raise MeasurementError(
            f"gain sweep: the leg current runs from {leg[0]:g} A to {leg[-1]:g} A "
            f"and does not reach {target:g} A")
    return float(np.interp(target, leg, output / leg))


def fit_gain(temp_c, ratio):
    """Gain from the core current to one output, quadratic in temperature about 27 C."""
    return GainFit(*_quadratic("gain fit", temp_c, ratio))


# COMPARISON

def largest_error(circuit, model):
    """Largest |model / circuit - 1| in percent over a record."""
    circuit, model = np.asarray(circuit, dtype=float), np.asarray(model, dtype=float)
    if circuit.shape != model.shape or circuit.size == 0:
        raise MeasurementError("comparison: circuit and model records differ in shape")
    _finite("comparison", circuit, model)
    if np.any(circuit <= 0):
        raise MeasurementError("comparison: a circuit current is not positive")
    return float(np.max(np.abs(model / circuit - 1)) * 100)
