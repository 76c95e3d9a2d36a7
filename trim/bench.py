import os
import sys
from pathlib import Path

import numpy as np

from meas.drift import box_drift
from meas.line import line_regulation
from meas.wrdata import MeasurementError, Record, read
from model.bench import environment, simulate, template

BITS = 7
CODES = 1 << BITS
RESET_CODE = 71                        # R0 at tt and 27 C, the register's reset value
ENDS = (0, CODES - 1)
ROOM, NOMINAL_SUPPLY = 27.0, 1.8
SUPPLY_SWEEP = "1.62 1.98 0.01"
TEMP_SWEEP = "-40 125 5"
OUTPUTS = range(4)
RANGES = (("10", 1, 10e-6), ("1", 0, 1e-6))    # name, range_level, ideal current
CURRENTS = " ".join(f"i(vam{k})" for k in OUTPUTS)
NODES = [f"b{bit}" for bit in reversed(range(BITS))]   # B6 down to B0, BOT is ground


# CODE ARITHMETIC

def bits(code):
    """Switch states T0 to T6 of a code, LSB first."""
    if not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise MeasurementError(f"code {code!r} is outside 0 to {CODES - 1}")
    return [(int(code) >> bit) & 1 for bit in range(BITS)]


def sweep_table(record):
    """Currents of every output against code, one row per code from 0 to 127."""
    codes = record.column("code")
    rounded = np.rint(codes)
    if np.any(np.abs(codes - rounded) > 1e-6):
        raise MeasurementError(f"{record.path}: a code is not a whole number")
    order = np.argsort(rounded, kind="stable")
    if not np.array_equal(rounded[order], np.arange(CODES)):
        raise MeasurementError(f"{record.path}: the sweep must hold every code from 0 to {CODES - 1} once")
    currents = np.array([record.column(f"i(vam{k})")[order] for k in OUTPUTS])
    if np.any(currents <= 0):
        raise MeasurementError(f"{record.path}: an output reads zero or a negative current")
    return currents


def closest_code(currents, target):
    """Code whose mean output current is nearest the target."""
    return int(np.argmin(np.abs(currents.mean(axis=0) - target)))


def steps(currents):
    """Count of non-increasing steps over every output, and the largest step in % of the
    current below it."""
    rise = np.diff(currents, axis=1)
    relative = rise / currents[:, :-1] * 100
    return int(np.sum(rise <= 0)), float(relative.max())


def trim_error(currents):
    """Largest |I / I_ideal - 1| in %, over (ideal, currents) pairs."""
    return max(float(np.max(np.abs(np.asarray(values) / ideal - 1))) * 100 for ideal, values in currents)


def on_resistance(open_current, open_nodes, closed_current, closed_nodes):
    """Sum of the switches' on-resistance from the trim nodes at code 0 (every switch open,
    which gives each segment) and at code 127 (every switch closed). Nodes run from B6 to
    B0, and the bottom of bit 0 is ground."""
    open_drops = -np.diff(np.append(open_nodes, 0.0))
    closed_drops = -np.diff(np.append(closed_nodes, 0.0))
    if open_current <= 0 or closed_current <= 0:
        raise MeasurementError("the resistor carries no current")
    if np.any(open_drops <= 0) or np.any(closed_drops <= 0):
        raise MeasurementError("a trim node is not above the node below it")
    segments = open_drops / open_current
    through_switch = closed_current - closed_drops / segments
    if np.any(through_switch <= 0):
        raise MeasurementError("a closed switch carries no current")
    return float(np.sum(closed_drops / through_switch))


# DECKS

def alter_code(code):
    bits(code)
    return [f"alter vcode dc={code}"]


def deck(env, code, analyses):
    bits(code)
    return template("trim.sp", header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"],
                    analyses="\n".join(analyses), code=code)


def at_room(range_level):
    return [f"alterparam supply_level={NOMINAL_SUPPLY}", f"alterparam range_level={range_level}",
            "reset", f"option temp={ROOM:g}"]


def at_corner(env, range_level):
    return [f"alterparam supply_level={env['SIGNOFF_VDD']}", f"alterparam range_level={range_level}",
            "reset", f"option temp={env['SIGNOFF_TEMP']}"]


def one_point(code, name, vectors):
    # a one-point sweep of the hold source gives wrdata a scale
    return alter_code(code) + ["dc vhold 0.9 0.9 0.1", f"let code = i(vam0) * 0 + {code}",
                               f"wrdata {name} code {vectors}", "set appendwrite"]


def code_sweep(folder, env):
    # one DC sweep of the code source, so that each point starts from its neighbour's solution
    analyses = at_room(1) + [f"dc vcode 0 {CODES - 1} 1", f"let code = v(code)",
                             f"wrdata sweep.txt code {CURRENTS}"]
    simulate(folder, "trim_sweep", deck(env, RESET_CODE, analyses), ["sweep.txt"])
    return sweep_table(read(folder / "sweep.txt", required=["code"]))


def checks(folder, env, code):
    # Every analysis starts from a reset, as a plain deck does, so that no sweep
    # inherits the solution of the one before it.
    products = []
    analyses = []

    # ERROR AT ROOM TEMPERATURE
    for name, level, _ in RANGES:
        analyses += at_room(level) + one_point(code, f"error{name}.txt", CURRENTS) + ["unset appendwrite"]
        products.append(f"error{name}.txt")

    # SWITCHES
    nodes = " ".join(f"v(xres.{node})" for node in NODES)
    for end in ENDS:
        analyses += at_corner(env, 1) + one_point(end, f"switches{end}.txt", f"i(vres) {nodes}")
        analyses.append("unset appendwrite")
        products.append(f"switches{end}.txt")

    # LINE
    for name, level, _ in RANGES:
        for line_code in (*ENDS, code):
            analyses += at_corner(env, level) + alter_code(line_code)
            analyses += [f"dc vdd {SUPPLY_SWEEP}", f"wrdata line{line_code}_{name}.txt {CURRENTS}"]
            products.append(f"line{line_code}_{name}.txt")

    # DRIFT, 10 UA RANGE
    # the 5 C grid misses 27 C, which the box method divides by
    for drift_code in (code, RESET_CODE):
        analyses += at_corner(env, 1) + alter_code(drift_code)
        analyses += [f"dc temp {TEMP_SWEEP}", f"wrdata drift{drift_code}.txt {CURRENTS}", "set appendwrite",
                     "dc temp 27 27 1", f"wrdata drift{drift_code}.txt {CURRENTS}", "unset appendwrite"]
        products.append(f"drift{drift_code}.txt")

    simulate(folder, "trim_checks", deck(env, code, analyses), sorted(set(products)))


def room_currents(folder, name, code):
    record = read(folder / f"error{name}.txt", required=["code"] + [f"i(vam{k})" for k in OUTPUTS])
    if len(record) != 1 or abs(record.column("code")[0] - code) > 1e-6:
        raise MeasurementError(f"{record.path}: expected one point at code {code}")
    return [record.column(f"i(vam{k})")[0] for k in OUTPUTS]


def switch_nodes(folder, end):
    record = read(folder / f"switches{end}.txt", required=["i(vres)"] + [f"v(xres.{node})" for node in NODES])
    if len(record) != 1:
        raise MeasurementError(f"{record.path}: expected one point")
    return record.column("i(vres)")[0], np.array([record.column(f"v(xres.{node})")[0] for node in NODES])


def drift_record(path):
    record = read(path, required=[f"i(vam{k})" for k in OUTPUTS])
    order = np.argsort(record.scale, kind="stable")
    return Record(path=record.path, scale_name=record.scale_name, scale=record.scale[order],
                  columns={name: values[order] for name, values in record.columns.items()})


def main():
    try:
        env = environment()
        if not os.environ.get("SIGNOFF_TEMP"):
            raise MeasurementError("environment: SIGNOFF_TEMP not set (run it from signoff)")
        env["SIGNOFF_TEMP"] = os.environ["SIGNOFF_TEMP"]
        folder = Path(env["SIGNOFF_DIR"])

        # SEARCH AND SWEEP
        sweep = code_sweep(folder, env)
        code = closest_code(sweep, RANGES[0][2])
        (folder / "trim_code.txt").write_text(f"{code}\n")
        nonmonotonic, largest_step = steps(sweep)

        checks(folder, env, code)
        error = trim_error([(ideal, room_currents(folder, name, code)) for name, _, ideal in RANGES])
        ron = on_resistance(*switch_nodes(folder, ENDS[0]), *switch_nodes(folder, ENDS[1]))
        lines = {line_code: [value for name, _, _ in RANGES
                             for value in line_regulation(read(folder / f"line{line_code}_{name}.txt"))]
                 for line_code in (*ENDS, code)}
        drifts = {drift_code: box_drift(drift_record(folder / f"drift{drift_code}.txt"))
                  for drift_code in (code, RESET_CODE)}
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # FIGURES
    print(f"trim_code = {code}")
    print(f"trim_error_pct = {error:.6g}")
    print(f"trim_nonmonotonic = {nonmonotonic}")
    print(f"trim_step_pct = {largest_step:.6g}")
    for end in ENDS:
        for value in sweep[:, end]:
            print(f"trim_i{end}_ua = {value * 1e6:.6g}")
    print(f"trim_ron_ohm = {ron:.6g}")
    for label, line_code in (("0", 0), ("127", 127), ("", code)):
        for value in lines[line_code]:
            print(f"trim_line{label}_pct_per_v = {value:.6g}")
    for value in drifts[code]:
        print(f"trim_drift_ppm = {value:.6g}")
    for value in drifts[RESET_CODE]:
        print(f"trim_drift71_ppm = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
