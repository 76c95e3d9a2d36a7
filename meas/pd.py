import argparse
import re
import sys

import numpy as np

from . import MeasurementError, live_dc, positive_float, read, run, settle_from


def dc_values(operating_point, names, nominal, floor):
    """Live DC value of every output, which must be the running state."""
    return {name: live_dc(operating_point, name, nominal, floor) for name in names}


def check_time(record):
    time = record.scale
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{record.path}: time runs backwards")
    return time


def wake_time(record, dc, fall, band):
    """Time from fall until every output stays within band % of its DC value."""
    return settle_from(record, dc, fall, band, "PD falls", "power-down")


def end_deviation(record, dc, tail):
    """Largest deviation in % of any output from its DC value over the last tail seconds."""
    time = check_time(record)
    if time[-1] - time[0] <= tail:
        raise MeasurementError(
            f"{record.path}: record of {time[-1] - time[0]:g} s is not longer than the tail "
            f"{tail:g} s")
    inside = time >= time[-1] - tail
    worst = 0.0
    for name, current in record.real_columns().items():
        if name not in dc:
            raise MeasurementError(f"{record.path}: column {name!r} has no DC value")
        deviation = float(np.max(np.abs(current[inside] - dc[name]))) / dc[name] * 100
        worst = max(worst, deviation)
    return worst


def case(text):
    name, separator, path = text.partition("=")
    if not separator or not re.fullmatch(r"[a-z][a-z0-9_]*", name) or not path:
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=FILE")
    return name, path


def measure(arguments):
    operating_point = read(arguments.opfile)
    wake = read(arguments.wake)
    dc = dc_values(operating_point, wake.real_columns(), arguments.nominal, arguments.floor)
    figures = [("pd_wake_us", wake_time(wake, dc, arguments.fall, arguments.band) * 1e6)]

    failed = 0
    for name, path in arguments.case:
        deviation = end_deviation(read(path), dc, arguments.tail)
        figures.append((f"pd_{name}_end_pct", deviation))
        failed += deviation > arguments.band
    figures.append(("pd_modes_failed", failed))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m meas.pd",
        description="Wake-up time after PD falls, and whether each mode change ends with every "
                    "output within the band of its live DC value.")
    parser.add_argument("opfile", help="op of the live state, same circuit, corner and supply")
    parser.add_argument("--wake", required=True, help="transient through power-down and back")
    parser.add_argument("--fall", type=positive_float, required=True,
                        help="time in s at which PD falls in the wake record")
    parser.add_argument("--case", type=case, action="append", required=True,
                        metavar="NAME=FILE", help="transient of one mode change")
    parser.add_argument("--band", type=positive_float, required=True, help="band in %%")
    parser.add_argument("--tail", type=positive_float, required=True,
                        help="end of each case's record, in s, that must stay in the band")
    parser.add_argument("--nominal", type=positive_float, required=True,
                        help="nominal output current in A")
    parser.add_argument("--floor", type=positive_float, required=True,
                        help="lowest DC value accepted, as a fraction of the nominal current")
    arguments = parser.parse_args(argv)
    names = [name for name, _ in arguments.case]
    if len(set(names)) != len(names):
        parser.error("case names must differ")
    return run(parser, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
