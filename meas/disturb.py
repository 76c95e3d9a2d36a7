import argparse
import sys

import numpy as np

from . import (MeasurementError, entry_time, positive_float, read, require_positive, run,
               value_at)

BANDS = (0.01, 0.005)  # settling bands, relative to the value before the event
GATE_THRESHOLD = 0.5  # bypass gate over the supply


def disturbances(record, at, skip=()):
    """Peak deviation in % and the settling time in s into each of BANDS after time at, for each
    output column not in skip."""
    results = []
    for name, current in record.real_columns().items():
        if name in skip:
            continue
        reference = value_at(record, current, at)
        require_positive(record, name, reference)

        # window from the disturbance on, starting with the interpolated value at that time
        later = record.scale > at
        if not later.any():
            raise MeasurementError(f"{record.path}: the record ends at {at:g} s")
        time = np.concatenate(([at], record.scale[later]))
        window = np.concatenate(([reference], current[later]))

        peak = float(np.max(np.abs(window - reference))) / reference * 100
        settles = []
        for band in BANDS:
            entry = entry_time(time, window, reference, band * reference)
            if entry is None:
                raise MeasurementError(
                    f"{record.path}: {name!r} ends at {window[-1]:g} A, more than "
                    f"{band * 100:g} % from its value {reference:g} A at {at:g} s")
            settles.append(entry - at)
        results.append((peak, *settles))
    return results


def bypass_lead(record, name, at):
    """Time in s from the last opening of the filter's bypass to the event at time at.

    The column holds the bypass gate over the supply, high while the bypass conducts.
    """
    gate = record.column(name.lower())
    time = record.scale
    if value_at(record, gate, at) >= GATE_THRESHOLD or np.any(gate[time > at] >= GATE_THRESHOLD):
        raise MeasurementError(
            f"{record.path}: bypass gate {name!r} is at or above {GATE_THRESHOLD:g} of the supply "
            f"at or after {at:g} s, so the filter is bypassed during the event")
    closed = np.flatnonzero((gate >= GATE_THRESHOLD) & (time < at))
    if len(closed) == 0:
        raise MeasurementError(
            f"{record.path}: bypass gate {name!r} never reaches {GATE_THRESHOLD:g} of the supply "
            "before the event (wrong node or polarity)")
    last = int(closed[-1])
    fraction = (gate[last] - GATE_THRESHOLD) / (gate[last] - gate[last + 1])
    opened = time[last] + fraction * (time[last + 1] - time[last])
    return at - opened


def measure(arguments):
    record = read(arguments.file)
    figures = []
    skip = ()
    if arguments.bypass:
        figures.append(("bypass_lead_us", bypass_lead(record, arguments.bypass, arguments.at) * 1e6))
        skip = (arguments.bypass.lower(),)
    for peak, settle1, settle05 in disturbances(record, arguments.at, skip):
        figures += [("disturb_pct", peak), ("settle1_ns", settle1 * 1e9),
                    ("settle05_us", settle05 * 1e6)]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m meas.disturb",
        description="Peak disturbance and settling into 1 % and 0.5 % of output currents after "
                    "an event.")
    parser.add_argument("file", help="wrdata file, time as scale, one column per output")
    parser.add_argument("--at", type=positive_float, required=True, help="time of the event in s")
    parser.add_argument("--bypass", metavar="COLUMN",
                        help="column of the filter's bypass gate over the supply, which must "
                             "have fallen below 0.5 before the event and stay there")
    return run(parser, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
