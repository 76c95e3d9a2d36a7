import argparse
import sys

import numpy as np

from . import MeasurementError, read, run

COLUMNS = ("v(pga)", "v(pgb)", "i(vinj)")
INJECTION_TOLERANCE = 1e-6  # relative to the node voltages


def load_run(path):
    record = read(path, required=COLUMNS)
    for name in COLUMNS:
        if not np.iscomplexobj(record.column(name)):
            raise MeasurementError(f"{path}: column {name!r} is real, an AC run writes it complex")
    if np.any(record.scale <= 0) or np.any(np.diff(record.scale) <= 0):
        raise MeasurementError(f"{path}: frequency must be positive and rising")
    return record


# RETURN RATIOS

def voltage_return_ratio(pga, pgb):
    """Tv = -v(pga)/v(pgb) with Vinj (pgb to pga, ac 1) setting v(pgb) - v(pga) = 1."""
    return -pga / pgb


def current_return_ratio(vinj_current):
    """Ti from i(vinj) with Iinj putting 1 A into pgb.

    i(vinj) flows from pgb to pga, so the driver delivers -i(vinj) to pgb and the loads take
    1 - i(vinj). Ti is the driver's current over the loads' current, negated.
    """
    return vinj_current / (1 - vinj_current)


def combine(voltage_ratio, current_ratio):
    """Loop gain from both return ratios by Middlebrook's general feedback theorem, as in
    Tian et al., "Striving for Small-Signal Stability"."""
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def loop_gain(voltage_run, current_run):
    if len(voltage_run) != len(current_run) or not np.allclose(
            voltage_run.scale, current_run.scale, rtol=1e-6, atol=0):
        raise MeasurementError(
            f"{voltage_run.path} and {current_run.path} have different frequency points")

    # injection checks
    pga, pgb = voltage_run.column("v(pga)"), voltage_run.column("v(pgb)")
    deviation = np.abs(pgb - pga - 1) / (1 + np.abs(pga) + np.abs(pgb))
    if np.any(deviation > INJECTION_TOLERANCE):
        bad = int(np.argmax(deviation))
        raise MeasurementError(
            f"{voltage_run.path}: v(pgb) - v(pga) is {complex(pgb[bad] - pga[bad]):.4g} at "
            f"{voltage_run.scale[bad]:g} Hz where the voltage-injection run has 1 "
            "(are the two files swapped, or Vinj reversed?)")
    across = current_run.column("v(pgb)") - current_run.column("v(pga)")
    size = np.abs(current_run.column("v(pga)")) + np.abs(current_run.column("v(pgb)")) + 1e-15
    if np.any(np.abs(across) / size > INJECTION_TOLERANCE):
        raise MeasurementError(
            f"{current_run.path}: v(pgb) differs from v(pga) in the current-injection run "
            "(are the two files swapped, or Vinj left at ac 1?)")

    with np.errstate(divide="ignore", invalid="ignore"):
        gain = combine(voltage_return_ratio(pga, pgb),
                       current_return_ratio(current_run.column("i(vinj)")))
    if not np.all(np.isfinite(gain)):
        bad = int(np.flatnonzero(~np.isfinite(gain))[0])
        raise MeasurementError(f"loop gain is not finite at {voltage_run.scale[bad]:g} Hz")
    return gain


# MARGIN

def phase_margin(frequency, gain):
    """Worst phase margin over every unity crossing of |T|, and its frequency."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasurementError(
            f"|T| is {magnitude[0]:.4g} at {frequency[0]:g} Hz, the lowest frequency, not above 1")
    start = np.degrees(np.angle(gain[0]))
    if abs(start) >= 90:
        raise MeasurementError(
            f"phase of T is {start:.1f} deg at {frequency[0]:g} Hz: positive feedback, or a sweep "
            "that starts above the loop's first poles")

    # The phase is unwrapped from the lowest frequency, so the sweep must be dense enough
    # that it never moves by 180 degrees between two points.
    phase = np.degrees(np.unwrap(np.angle(gain)))
    above = magnitude > 1
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if len(crossings) == 0:
        raise MeasurementError(
            f"|T| never falls below 1 up to {frequency[-1]:g} Hz (it ends at {magnitude[-1]:.4g})")

    results = []
    log_frequency, log_magnitude = np.log(frequency), np.log(magnitude)
    for k in crossings:
        fraction = -log_magnitude[k] / (log_magnitude[k + 1] - log_magnitude[k])
        crossover = np.exp(log_frequency[k] + fraction * (log_frequency[k + 1] - log_frequency[k]))
        margin = 180 + phase[k] + fraction * (phase[k + 1] - phase[k])
        results.append((float(margin), float(crossover)))
    return min(results)


def measure(arguments):
    voltage_run, current_run = load_run(arguments.vfile), load_run(arguments.ifile)
    margin, crossover = phase_margin(voltage_run.scale, loop_gain(voltage_run, current_run))
    return [("phase_margin_deg", margin), ("crossover_hz", crossover)]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m meas.loop",
        description="Phase margin by Tian's method from a voltage-injection and a "
                    "current-injection AC run at the split node pga/pgb.")
    parser.add_argument("vfile", help="run with Vinj at ac 1 and Iinj at ac 0")
    parser.add_argument("ifile", help="run with Iinj at ac 1 and Vinj at ac 0")
    return run(parser, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
