import argparse
import sys

import numpy as np

from . import (MeasurementError, point_index, read, relative_spreads, require_positive, run,
               span_check)

LOW, HIGH, NOMINAL = 1.62, 1.98, 1.8
TOLERANCE = 1e-3  # V
STEP = 0.01  # V, the coarsest sweep step accepted
ROUNDING = 1e-6  # V


def line_regulation(record):
    """Line regulation of every output in %/V, in column order."""
    return [spread / (HIGH - LOW) * 100
            for spread in relative_spreads(record, LOW, HIGH, NOMINAL, TOLERANCE, "V")]


def sweep_steps(record):
    """Supply steps of a sweep that rises at every point in steps of at most STEP."""
    supply = record.scale
    steps = np.diff(supply)
    if len(steps) == 0:
        raise MeasurementError(f"{record.path}: one supply point, a slope needs at least two")

    # a near-repeat would pass for a huge slope
    backwards = np.flatnonzero(steps <= ROUNDING)
    if len(backwards):
        k = int(backwards[0])
        raise MeasurementError(
            f"{record.path}: supply goes from {supply[k]:.6g} V to {supply[k + 1]:.6g} V, "
            "where the sweep must rise")
    coarse = np.flatnonzero(steps > STEP + ROUNDING)
    if len(coarse):
        k = int(coarse[0])
        raise MeasurementError(
            f"{record.path}: step of {steps[k] * 1e3:.6g} mV after {supply[k]:.6g} V, "
            f"coarser than {STEP * 1e3:g} mV")
    return steps


def steepest_slopes(record):
    """Largest local slope between neighbouring points of every output over its current at
    1.8 V, in %/V and column order."""
    steps = sweep_steps(record)
    span_check(record, LOW, HIGH, TOLERANCE, "V")
    index = point_index(record, NOMINAL, TOLERANCE, "V")
    slopes = []
    for name, current in record.real_columns().items():
        require_positive(record, name, current[index])
        slopes.append(float(np.max(np.abs(np.diff(current)) / steps)) / current[index] * 100)
    return slopes


def measure(arguments):
    record = read(arguments.file)
    slopes = steepest_slopes(record)
    return ([("line_pct_per_v", value) for value in line_regulation(record)]
            + [("line_slope_pct_per_v", value) for value in slopes])


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m meas.line",
        description="Line regulation and steepest local slope over a 1.62 V to 1.98 V supply "
                    "sweep that contains 1.8 V and rises in steps of at most 10 mV.")
    parser.add_argument("file", help="wrdata file, supply voltage as scale, one column per output")
    return run(parser, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
