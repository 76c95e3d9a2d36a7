import argparse
import sys

from . import read, relative_spreads, run

LOW, HIGH, NOMINAL = 1.62, 1.98, 1.8
TOLERANCE = 1e-3  # V


def line_regulation(record):
    """Line regulation of every output in %/V, in column order."""
    return [spread / (HIGH - LOW) * 100
            for spread in relative_spreads(record, LOW, HIGH, NOMINAL, TOLERANCE, "V")]


def measure(arguments):
    return [("line_pct_per_v", value) for value in line_regulation(read(arguments.file))]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m meas.line",
        description="Line regulation over a 1.62 V to 1.98 V supply sweep that contains 1.8 V.")
    parser.add_argument("file", help="wrdata file, supply voltage as scale, one column per output")
    return run(parser, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
