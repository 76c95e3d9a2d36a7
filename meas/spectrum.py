import math

import numpy as np

from .wrdata import MeasurementError

TOLERANCE = 1e-6  # relative, on frequencies


def band_check(record, low, high, points_per_decade):
    """The frequency sweep must rise, reach both band ends and be at least as dense as
    points_per_decade wherever it overlaps the band."""
    if record.scale_name != "frequency":
        raise MeasurementError(
            f"{record.path}: scale is {record.scale_name!r}, an AC or noise run writes 'frequency'")
    frequency = record.scale
    if len(frequency) < 2:
        raise MeasurementError(f"{record.path}: {len(frequency)} frequency point, a band needs two")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{record.path}: frequency must be positive and rising")
    if frequency[0] > low * (1 + TOLERANCE) or frequency[-1] < high * (1 - TOLERANCE):
        raise MeasurementError(
            f"{record.path}: sweep runs from {frequency[0]:g} to {frequency[-1]:g} Hz "
            f"and does not reach both {low:g} and {high:g} Hz")

    # every step that touches the band counts
    ratios = frequency[1:] / frequency[:-1]
    touching = (frequency[1:] > low * (1 + TOLERANCE)) & (frequency[:-1] < high * (1 - TOLERANCE))
    limit = 10 ** (1 / points_per_decade) * (1 + TOLERANCE)
    coarse = np.flatnonzero(touching & (ratios > limit))
    if len(coarse):
        k = int(coarse[0])
        raise MeasurementError(
            f"{record.path}: step from {frequency[k]:g} to {frequency[k + 1]:g} Hz is coarser "
            f"than {points_per_decade} points a decade")


def in_band(frequency, low, high):
    return (frequency >= low * (1 - TOLERANCE)) & (frequency <= high * (1 + TOLERANCE))


def band_power(frequency, density, low, high):
    """Integral of density squared from exactly low to high, taking the power density as a
    power law of frequency between neighbouring points (the rule of ngspice's own totals)."""
    power = np.asarray(density, dtype=float) ** 2
    logf, logp = np.log(frequency), np.log(power)

    # band ends, interpolated on log scales where they fall between points
    inside = (frequency > low * (1 + TOLERANCE)) & (frequency < high * (1 - TOLERANCE))
    ends = [math.log(low), math.log(high)]
    logf_band = np.concatenate([[ends[0]], logf[inside], [ends[1]]])
    logp_band = np.concatenate([[np.interp(ends[0], logf, logp)], logp[inside],
                                [np.interp(ends[1], logf, logp)]])

    total = 0.0
    for k in range(len(logf_band) - 1):
        width = logf_band[k + 1] - logf_band[k]
        slope = (logp_band[k + 1] - logp_band[k]) / width
        start = math.exp(logf_band[k] + logp_band[k])  # f * S at the segment's start
        if abs(slope + 1) < 1e-9:
            total += start * width
        else:
            total += start * math.expm1((slope + 1) * width) / (slope + 1)
    return total
