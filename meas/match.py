import argparse
import sys

from . import MeasurementError, read, require_positive, run

OUTPUTS = 4


def deviations(record):
    """Signed deviation of each output from the four-output mean in %, in column order."""
    columns = record.real_columns()
    if len(columns) != OUTPUTS:
        raise MeasurementError(f"{record.path}: {len(columns)} output columns, expected {OUTPUTS}")
    if len(record) != 1:
        raise MeasurementError(f"{record.path}: {len(record)} rows, expected the one row of an op")

    currents = []
    for name, current in columns.items():
        require_positive(record, name, current[0])
        currents.append(float(current[0]))
    mean = sum(currents) / OUTPUTS
    return [(current - mean) / mean * 100 for current in currents]


def measure(arguments):
    return [(f"dev{index}_pct", value)
            for index, value in enumerate(deviations(read(arguments.file)))]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m meas.match",
        description="Deviation of each of four outputs from their mean, from one operating point.")
    parser.add_argument("file", help="wrdata file written after an op, four output columns")
    return run(parser, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
