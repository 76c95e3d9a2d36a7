import argparse
import math
import re
import sys

import numpy as np

from .wrdata import MeasurementError, read  # noqa: F401


# COMMAND LINE

def run(parser, measure, argv=None):
    """Parse the arguments, measure, and print every figure only once all are known."""
    arguments = parser.parse_args(argv)
    try:
        figures = measure(arguments)
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasurementError(f"{name} came out as {value}")
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


def positive_float(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"{text!r} must be a positive number")
    return value



def figure_name(text):
    if not re.fullmatch(r"[A-Za-z_]\w*", text):
        raise argparse.ArgumentTypeError(f"{text!r} is not a figure name")
    return text


# SWEEP CHECKS

def point_index(record, target, tolerance, unit):
    """Index of the one scale point at target."""
    hits = np.flatnonzero(np.abs(record.scale - target) <= tolerance)
    if len(hits) == 0:
        raise MeasurementError(f"{record.path}: no point at {target:g} {unit} in the sweep")
    if len(hits) > 1:
        raise MeasurementError(
            f"{record.path}: {len(hits)} points at {target:g} {unit} in the sweep, expected one")
    return int(hits[0])


def span_check(record, low, high, tolerance, unit):
    """The sweep must reach both ends of its range and stay inside it."""
    scale = record.scale
    if scale.min() < low - tolerance or scale.max() > high + tolerance:
        raise MeasurementError(
            f"{record.path}: sweep runs from {scale.min():g} to {scale.max():g} {unit}, "
            f"outside {low:g} to {high:g} {unit}")
    if scale.min() > low + tolerance or scale.max() < high - tolerance:
        raise MeasurementError(
            f"{record.path}: sweep runs from {scale.min():g} to {scale.max():g} {unit} "
            f"and does not reach both {low:g} and {high:g} {unit}")


def relative_spreads(record, low, high, reference, tolerance, unit):
    """(max - min) / value at the reference point of every output over a sweep from low to high,
    in column order."""
    span_check(record, low, high, tolerance, unit)
    index = point_index(record, reference, tolerance, unit)
    spreads = []
    for name, current in record.real_columns().items():
        require_positive(record, name, current[index])
        spreads.append((current.max() - current.min()) / current[index])
    return spreads


def require_positive(record, name, values):
    values = np.atleast_1d(values)
    if np.any(values <= 0):
        worst = values[np.argmin(values)]
        raise MeasurementError(
            f"{record.path}: output {name!r} reads {worst:g} A where a positive current is "
            "expected (check the ammeter's orientation in the testbench)")


# TIME RECORDS

def value_at(record, values, time):
    scale = record.scale
    if np.any(np.diff(scale) < 0):
        raise MeasurementError(f"{record.path}: time runs backwards")
    if time < scale[0] or time > scale[-1]:
        raise MeasurementError(
            f"{record.path}: time {time:g} s is outside the record "
            f"({scale[0]:g} s to {scale[-1]:g} s)")
    return float(np.interp(time, scale, values))


def entry_time(time, values, reference, tolerance):
    """Time from which values stay within reference +- tolerance, None if the last is outside.

    The crossing into the band is interpolated linearly between the last sample outside and the
    first one inside.
    """
    outside = np.abs(values - reference) > tolerance
    if outside[-1]:
        return None
    if not outside.any():
        return float(time[0])

    last = int(np.flatnonzero(outside)[-1])
    before, after = values[last], values[last + 1]
    edge = reference + tolerance if before > reference else reference - tolerance
    fraction = (edge - before) / (after - before)
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def live_dc(operating_point, name, nominal, floor):
    """DC value of one output from a one-row op, which must be the running state."""
    if len(operating_point) != 1:
        raise MeasurementError(
            f"{operating_point.path}: {len(operating_point)} rows, expected the one row of an op")
    value = float(operating_point.column(name)[0])
    require_positive(operating_point, name, value)
    if value < floor * nominal:
        raise MeasurementError(
            f"{operating_point.path}: DC value of {name!r} is {value:g} A, below "
            f"{floor:g} x {nominal:g} A, so the op is not the live state")
    return value


def settle_from(record, dc, start, band, event, cause):
    """Time from start until every output stays within band % of its DC value. Each output must
    be outside that band at start, otherwise the cause named did not turn it off."""
    time = record.scale
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{record.path}: time runs backwards")
    if not time[0] < start < time[-1]:
        raise MeasurementError(
            f"{record.path}: {event} at {start:g} s, outside the record ({time[0]:g} s to "
            f"{time[-1]:g} s)")
    later = time > start
    settled = []
    for name, current in record.real_columns().items():
        if name not in dc:
            raise MeasurementError(f"{record.path}: column {name!r} has no DC value")
        tolerance = band / 100 * dc[name]
        before = float(np.interp(start, time, current))
        if abs(before - dc[name]) <= tolerance:
            raise MeasurementError(
                f"{record.path}: {name!r} reads {before:g} A when {event}, within {band:g} % of "
                f"its DC value {dc[name]:g} A, so {cause} did not turn it off")
        window_time = np.concatenate(([start], time[later]))
        window = np.concatenate(([before], current[later]))
        entry = entry_time(window_time, window, dc[name], tolerance)
        if entry is None:
            raise MeasurementError(
                f"{record.path}: last sample of {name!r} is {current[-1]:g} A, more than "
                f"{band:g} % from its DC value {dc[name]:g} A, so the IP did not wake")
        settled.append(entry - start)
    return max(settled)
