import argparse
import sys

import numpy as np

from . import (MeasurementError, point_index, positive_float, read, require_positive, run,
               span_check)

LOW, BIAS = 0.5, 0.9
TOLERANCE = 1e-3  # V
RANGES = ((10e-6, 1.0), (1e-6, 0.1))  # nominal current, share of the 10 uA current


def sweep_currents(record, vdd):
    """Each output's current over the sweep and at 0.9 V."""
    span_check(record, LOW, vdd, TOLERANCE, "V")
    bias = point_index(record, BIAS, TOLERANCE, "V")
    columns = record.real_columns()
    for name, current in columns.items():
        require_positive(record, name, current[bias])
    return list(columns.values()), bias


def output_figures(record10, record1, vdd):
    if vdd < BIAS + TOLERANCE:
        raise MeasurementError(f"supply {vdd:g} V is below the {BIAS:g} V bias point")
    sweeps10, bias10 = sweep_currents(record10, vdd)
    sweeps1, bias1 = sweep_currents(record1, vdd)
    if len(sweeps10) != len(sweeps1):
        raise MeasurementError(
            f"{record10.path} has {len(sweeps10)} outputs but {record1.path} has {len(sweeps1)}")

    reference = [current[bias10] for current in sweeps10]
    norms, errors = [], []
    for (nominal, share), sweeps, bias in zip(RANGES, (sweeps10, sweeps1), (bias10, bias1)):
        for current, full in zip(sweeps, reference):
            target = full * share
            norms.append(current[bias] / nominal)
            errors.append(float(np.max(np.abs(current - target))) / target * 100)

    figures = [("iout_norm", value) for value in norms]
    figures += [("sink_error_pct", value) for value in errors]
    figures += [("iout_ua", value * 1e6) for value in reference]
    return figures


def measure(arguments):
    return output_figures(read(arguments.file10), read(arguments.file1), arguments.vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m meas.outputs",
        description="Output current at 0.9 V and sink error from 0.5 V to the supply, both ranges.")
    parser.add_argument("file10", help="output-voltage sweep in the 10 uA range")
    parser.add_argument("file1", help="output-voltage sweep in the 1 uA range")
    parser.add_argument("--vdd", required=True, type=positive_float,
                        help="supply voltage, top of the sweep")
    return run(parser, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
