import argparse
import sys

from . import figure_name, read, relative_spreads, run

COLD, HOT, ROOM = -40.0, 125.0, 27.0
TOLERANCE = 1e-3  # C


def box_drift(record):
    """Box drift of every output in ppm/C, in column order."""
    return [spread / (HOT - COLD) * 1e6
            for spread in relative_spreads(record, COLD, HOT, ROOM, TOLERANCE, "C")]


def measure(arguments):
    record = read(arguments.file)
    return [(arguments.figure, drift) for drift in box_drift(record)]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m meas.drift",
        description="Box drift over -40 C to 125 C from a temperature sweep that contains 27 C.")
    parser.add_argument("file", help="wrdata file, temperature as scale, one column per output")
    parser.add_argument("--figure", required=True, type=figure_name,
                        help="name of the printed figure, e.g. drift10_ppm")
    return run(parser, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
