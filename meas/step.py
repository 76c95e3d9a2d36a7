import argparse
import math
import sys

import numpy as np

from . import MeasurementError, positive_float, read, run, value_at


def signal_column(record):
    columns = record.real_columns()
    if len(columns) != 1:
        raise MeasurementError(f"{record.path}: {len(columns)} signal columns, expected one")
    return next(iter(columns.values()))


def overshoot(record, at):
    """Largest excursion beyond the final value after the step at time at, in % of the step."""
    signal = signal_column(record)
    before = value_at(record, signal, at)
    later = record.scale > at
    if later.sum() < 2:
        raise MeasurementError(f"{record.path}: the record ends at the step")

    final = signal[-1]
    step = final - before
    if abs(step) <= 1e-9 * np.max(np.abs(signal)):
        raise MeasurementError(
            f"{record.path}: no step at {at:g} s (the value before it equals the final value)")
    excursion = (signal[later] - final) * np.sign(step)
    return max(0.0, float(excursion.max())) / abs(step) * 100


def second_order_margin(overshoot_pct):
    """Phase margin of the loop wn^2 / (s (s + 2 zeta wn)) whose closed loop has this overshoot.

    The closed loop is taken as a pure pole pair, so a zero or a third pole near the crossover
    makes the figure approximate. A response without overshoot only bounds the damping
    (zeta >= 1), and the margin returned for it, 76.3 degrees, is a lower bound.
    """
    if overshoot_pct <= 0:
        zeta = 1.0
    elif overshoot_pct >= 100:
        zeta = 0.0
    else:
        logarithm = math.log(overshoot_pct / 100)
        zeta = -logarithm / math.sqrt(math.pi ** 2 + logarithm ** 2)
    crossover = math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)  # over wn
    return math.degrees(math.atan2(2 * zeta, crossover))


def measure(arguments):
    percent = overshoot(read(arguments.file), arguments.at)
    return [("overshoot_pct", percent), ("step_pm_deg", second_order_margin(percent))]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m meas.step",
        description="Overshoot of a closed-loop step response and its second-order phase margin.")
    parser.add_argument("file", help="wrdata file, time as scale, one signal column")
    parser.add_argument("--at", type=positive_float, required=True, help="time of the step in s")
    return run(parser, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
