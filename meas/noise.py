import argparse
import math
import sys

import numpy as np

from . import MeasurementError, figure_name, read, run
from .spectrum import band_check, band_power

OUTPUTS = 4
LOW, HIGH = 1e3, 10e6  # Hz
POINTS_PER_DECADE = 20
DC_SPREAD = 1e-6  # relative, noise over relative noise must give one DC current
SHARE_ROUNDING = 1e-6


def load(path):
    names = [f"{kind}{index}" for kind in ("noise", "rel", "units") for index in range(OUTPUTS)]
    record = read(path, required=names)
    band_check(record, LOW, HIGH, POINTS_PER_DECADE)
    for name, values in record.real_columns().items():
        if np.any(values <= 0):
            raise MeasurementError(
                f"{path}: column {name!r} is not positive where a noise density is expected "
                "(check the ammeter's orientation in the testbench)")
    return record


def dc_current(record, index):
    """The output's DC current, which the deck divided out of relK."""
    ratio = record.column(f"noise{index}") / record.column(f"rel{index}")
    spread = (ratio.max() - ratio.min()) / ratio.mean()
    if spread > DC_SPREAD:
        raise MeasurementError(
            f"{record.path}: noise{index} over rel{index} varies by {spread:.3g} across the "
            "sweep where one DC current is expected")
    return float(ratio.mean())


def output_noise(record):
    """rms noise over the band in ppm of the DC current and the own units' share of the noise
    power in %, for every output in order."""
    figures = []
    for index in range(OUTPUTS):
        dc_current(record, index)
        relative = math.sqrt(band_power(record.scale, record.column(f"rel{index}"), LOW, HIGH))
        total = band_power(record.scale, record.column(f"noise{index}"), LOW, HIGH)
        units = band_power(record.scale, record.column(f"units{index}"), LOW, HIGH)
        share = units / total * 100
        if share > 100 * (1 + SHARE_ROUNDING):
            raise MeasurementError(
                f"{record.path}: units{index} carries {share:.4g}% of the noise power of "
                f"output {index}, more than the whole")
        figures.append((relative * 1e6, share))
    return figures


def measure(arguments):
    figures = output_noise(load(arguments.file))
    return ([(f"{arguments.name}_ppm", ppm) for ppm, _ in figures]
            + [(f"{arguments.name}_units_pct", share) for _, share in figures])


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m meas.noise",
        description="rms current noise of every output over 1 kHz to 10 MHz relative to its DC "
                    "current, and the share of the output's own units, from .noise densities.")
    parser.add_argument("file", help="wrdata file: frequency, noise0 to noise3 in A/sqrt(Hz), "
                                     "rel0 to rel3 over the DC current, units0 to units3")
    parser.add_argument("--name", required=True, type=figure_name,
                        help="stem of the printed figures, e.g. noise10 for noise10_ppm and "
                             "noise10_units_pct")
    return run(parser, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
