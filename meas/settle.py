import argparse
import sys

import numpy as np

from . import (MeasurementError, entry_time, figure_name, live_dc, positive_float, read, run,
               settle_from)


def settle_time(transient, operating_point, band, nominal, floor, again=None):
    """Time from t = 0 after which every output stays within +-band % of its DC value, or from
    again, when the supply ramps up for the second time, after which every output must be off."""
    outputs = transient.real_columns()
    if set(operating_point.real_columns()) != set(outputs):
        raise MeasurementError(
            f"{operating_point.path} has columns {', '.join(operating_point.names)} but "
            f"{transient.path} has {', '.join(transient.names)}")
    time = transient.scale
    if time[0] != 0:
        raise MeasurementError(f"{transient.path}: record starts at {time[0]:g} s, not at 0")
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{transient.path}: time runs backwards")

    if again is not None:
        dc = {name: live_dc(operating_point, name, nominal, floor) for name in outputs}
        return settle_from(transient, dc, again, band, "the supply ramps up again",
                           "the supply cycle")

    settled = []
    for name, current in outputs.items():
        dc_value = live_dc(operating_point, name, nominal, floor)

        tolerance = band / 100 * dc_value
        if np.all(np.abs(current - dc_value) > tolerance):
            raise MeasurementError(
                f"{transient.path}: {name!r} never comes within {band:g} % of its DC value "
                f"{dc_value:g} A (it ends at {current[-1]:g} A)")
        entry = entry_time(time, current, dc_value, tolerance)
        if entry is None:
            raise MeasurementError(
                f"{transient.path}: last sample of {name!r} is {current[-1]:g} A, more than "
                f"{band:g} % from its DC value {dc_value:g} A, so the loop did not reach the live "
                "state")
        settled.append(entry)
    return max(settled)


def hold_rise(transient, operating_point, start, end, factor):
    """Every output must reach factor times its DC value between start and end."""
    time = transient.scale
    if not start < end:
        raise MeasurementError(f"{transient.path}: hold window {start:g} s to {end:g} s is empty")
    if start < time[0] or end > time[-1]:
        raise MeasurementError(
            f"{transient.path}: hold window {start:g} s to {end:g} s is outside the record "
            f"({time[0]:g} s to {time[-1]:g} s)")
    inside = (time >= start) & (time <= end)
    if not inside.any():
        raise MeasurementError(
            f"{transient.path}: no sample between {start:g} s and {end:g} s")

    for name, current in transient.real_columns().items():
        dc_value = float(operating_point.column(name)[0])
        peak = float(current[inside].max())
        if peak < factor * dc_value:
            raise MeasurementError(
                f"{transient.path}: {name!r} peaks at {peak:g} A between {start:g} s and "
                f"{end:g} s, below {factor:g} x its DC value {dc_value:g} A, so the hold did "
                "not disturb it")


def measure(arguments):
    transient, operating_point = read(arguments.tranfile), read(arguments.opfile)
    seconds = settle_time(transient, operating_point,
                          arguments.band, arguments.nominal, arguments.floor, arguments.again)
    if arguments.hold is not None:
        hold_rise(transient, operating_point, *arguments.hold, arguments.rise)
    return [(arguments.figure, seconds * 1e6)]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m meas.settle",
        description="Settling time of every output against the live DC solution, after start-up, "
                    "after a second supply ramp, or after a hold that must have disturbed every "
                    "output.")
    parser.add_argument("tranfile", help="transient from the start of the supply ramp at t = 0")
    parser.add_argument("opfile", help="op of the same circuit, corner and supply")
    parser.add_argument("--band", type=positive_float, required=True,
                        help="settling band in %%")
    parser.add_argument("--nominal", type=positive_float, required=True,
                        help="nominal output current in A")
    parser.add_argument("--floor", type=positive_float, required=True,
                        help="lowest DC value accepted, as a fraction of the nominal current")
    parser.add_argument("--hold", type=positive_float, nargs=2, metavar=("START", "END"),
                        help="window in s in which a disturbance holds the outputs off their DC "
                             "value")
    parser.add_argument("--rise", type=positive_float, metavar="FACTOR",
                        help="each output must reach FACTOR times its DC value inside the hold "
                             "window")
    parser.add_argument("--again", type=positive_float, metavar="TIME",
                        help="time in s at which the supply starts its second ramp; the figure is "
                             "counted from there")
    parser.add_argument("--figure", type=figure_name, default="settle_us",
                        help="name of the printed figure")
    arguments = parser.parse_args(argv)
    if (arguments.hold is None) != (arguments.rise is None):
        parser.error("--hold and --rise go together")
    return run(parser, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
