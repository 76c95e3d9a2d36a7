import argparse
import sys

import numpy as np

from . import (MeasurementError, entry_time, positive_float, read, require_positive, run,
               value_at)

SETTLE_BAND = 0.01


def disturbances(record, at):
    """Peak deviation in % and 1 % settling time in s after time at, for each output."""
    results = []
    for name, current in record.real_columns().items():
        reference = value_at(record, current, at)
        require_positive(record, name, reference)

        # window from the disturbance on, starting with the interpolated value at that time
        later = record.scale > at
        if not later.any():
            raise MeasurementError(f"{record.path}: the record ends at {at:g} s")
        time = np.concatenate(([at], record.scale[later]))
        window = np.concatenate(([reference], current[later]))

        peak = float(np.max(np.abs(window - reference))) / reference * 100
        entry = entry_time(time, window, reference, SETTLE_BAND * reference)
        if entry is None:
            raise MeasurementError(
                f"{record.path}: {name!r} ends at {window[-1]:g} A, more than "
                f"{SETTLE_BAND * 100:g} % from its value {reference:g} A at {at:g} s")
        results.append((peak, entry - at))
    return results


def measure(arguments):
    figures = []
    for peak, settle in disturbances(read(arguments.file), arguments.at):
        figures += [("disturb_pct", peak), ("settle1_ns", settle * 1e9)]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m meas.disturb",
        description="Peak disturbance and 1 % settling of output currents after an event.")
    parser.add_argument("file", help="wrdata file, time as scale, one column per output")
    parser.add_argument("--at", type=positive_float, required=True, help="time of the event in s")
    return run(parser, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
