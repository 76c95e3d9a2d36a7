import argparse
import sys

import numpy as np

from . import MeasurementError, read, run
from .spectrum import band_check, in_band

OUTPUTS = 4
LOW, HIGH = 10.0, 10e6  # Hz
POINTS_PER_DECADE = 20
LINES = ("nb", "nc")


def load(path):
    record = read(path, required=[f"psrr{index}" for index in range(OUTPUTS)] + list(LINES))
    band_check(record, LOW, HIGH, POINTS_PER_DECADE)
    for name, values in record.real_columns().items():
        if np.any(values < 0):
            raise MeasurementError(
                f"{path}: column {name!r} goes negative where a magnitude is expected")
    return record


def peaks(record):
    """Peak of every output's rejection curve over the band, as (value, frequency), in
    output order."""
    band = in_band(record.scale, LOW, HIGH)
    frequency = record.scale[band]
    found = []
    for index in range(OUTPUTS):
        curve = record.column(f"psrr{index}")[band]
        k = int(np.argmax(curve))
        if curve[k] <= 0:
            raise MeasurementError(
                f"{record.path}: output {index} shows no supply ripple at all "
                "(is the AC source on VDD missing?)")
        found.append((float(curve[k]), float(frequency[k])))
    return found


def line_shares(record, frequency):
    """AC voltage of NB and NC in mV/V at one frequency of the sweep."""
    k = int(np.argmin(np.abs(record.scale - frequency)))
    return [float(record.column(name)[k]) for name in LINES]


def measure(arguments):
    record = load(arguments.file)
    found = peaks(record)
    worst, at = max(found)
    nb, nc = line_shares(record, at)
    return ([("psrr_pct_per_v", value) for value, _ in found]
            + [("psrr_peak_hz", frequency) for _, frequency in found]
            + [("nb_mv_per_v", nb), ("nc_mv_per_v", nc)])


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m meas.psrr",
        description="Peak supply rejection of every output over 10 Hz to 10 MHz, and the AC "
                    "voltage of the sinks' gate lines at the worst output's peak.")
    parser.add_argument("file", help="wrdata file of an AC run: frequency, psrr0 to psrr3 in "
                                     "%%/V, nb and nc in mV/V")
    return run(parser, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
