import os
import sys
from pathlib import Path

import numpy as np

from meas.drift import box_drift
from meas.line import line_regulation
from meas.wrdata import MeasurementError, Record, read
from model.bench import ROOT, environment, simulate, template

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

# SERIAL LOAD
# the write starts once the filters' bypass has opened at every corner and crossing
LOAD_START = 60.0                      # us, first rising edge of SCK
LOAD_STOP = 250.0                      # us, end of the record
SCK_PERIOD = 1.0                       # us
EDGE = 0.01                            # us
LOAD_RANGES = ("10", "10", "1", "1")   # range of OUT0 to OUT3 in benches/trim_load.sp
SETTLE_WINDOW = 10.0                   # us at the end of the record, averaged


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
    return template("trim.sp", header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], root=str(ROOT),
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

    # DRIFT
    # the 5 C grid misses 27 C, which the box method divides by
    for name, level, _ in RANGES:
        for drift_code in (code, RESET_CODE):
            record = f"drift{drift_code}_{name}.txt"
            analyses += at_corner(env, level) + alter_code(drift_code)
            analyses += [f"dc temp {TEMP_SWEEP}", f"wrdata {record} {CURRENTS}", "set appendwrite",
                         "dc temp 27 27 1", f"wrdata {record} {CURRENTS}", "unset appendwrite"]
            products.append(record)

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


def serial_write(code):
    """PWL lists of SCK, SDI and SLD: seven bits MSB first, then SLD high at the eighth
    rising edge. Data change on the falling edges."""
    bits(code)
    supply = NOMINAL_SUPPLY
    clock, data, load = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)]
    for edge in range(BITS + 1):
        rise = LOAD_START + edge * SCK_PERIOD
        clock += [(rise, 0.0), (rise + EDGE, supply),
                  (rise + SCK_PERIOD / 2, supply), (rise + SCK_PERIOD / 2 + EDGE, 0.0)]
    for index in range(BITS):
        level = supply * ((code >> (BITS - 1 - index)) & 1)
        change = LOAD_START + (index - 0.5) * SCK_PERIOD
        data += [(change, data[-1][1]), (change + EDGE, level)]
    change = LOAD_START + (BITS - 0.5) * SCK_PERIOD
    data += [(change, data[-1][1]), (change + EDGE, 0.0)]
    load += [(change, 0.0), (change + EDGE, supply),
             (change + SCK_PERIOD, supply), (change + SCK_PERIOD + EDGE, 0.0)]
    return [" ".join(f"{time:.4f}u {level:g}" for time, level in points) for points in (clock, data, load)]


def load_deck(env, code):
    clock, data, load = serial_write(code)
    return template("trim_load.sp", header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"],
                    root=str(ROOT), code=code, start=f"{LOAD_START:g}", stop=f"{LOAD_STOP:g}",
                    sck=clock, sdi=data, sld=load)


def loaded_code(record, supply=NOMINAL_SUPPLY):
    """Code on T0 to T6 at the end of the record."""
    code = 0
    for bit in range(BITS):
        level = record.column(f"v(xdut.t{bit})")[-1]
        if supply * 0.1 < level < supply * 0.9:
            raise MeasurementError(f"{record.path}: T{bit} ends at {level:.3g} V, neither low nor high")
        code |= int(level > supply / 2) << bit
    return code


def load_figures(record, load_time, dc_currents, step_pct):
    """Settling error of each output against its DC current at the loaded code, in %, and the
    largest excursion after the load outside the span from the value before it to the settled
    value, in trim steps."""
    time = record.scale * 1e6
    if time[-1] < load_time + 2 * SETTLE_WINDOW or time[0] > load_time:
        raise MeasurementError(f"{record.path}: the record does not span the load and its settling")
    settled = time >= time[-1] - SETTLE_WINDOW
    after = time >= load_time
    settle, glitch = [], []
    for k, dc in enumerate(dc_currents):
        current = record.column(f"i(vam{k})")
        final = float(np.mean(current[settled]))
        before = float(np.interp(load_time, time, current))
        settle.append(abs(final / dc - 1) * 100)
        low, high = min(before, final), max(before, final)
        beyond = np.maximum(current[after] - high, low - current[after])
        glitch.append(max(float(beyond.max()), 0.0) / final * 100 / step_pct)
    return max(settle), max(glitch)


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
        drifts = {(drift_code, name): box_drift(drift_record(folder / f"drift{drift_code}_{name}.txt"))
                  for drift_code in (code, RESET_CODE) for name, _, _ in RANGES}

        # SERIAL LOAD OF THE CODE
        simulate(folder, "trim_load", load_deck(env, code), ["trim_load.txt"])
        record = read(folder / "trim_load.txt", required=["i(vam0)"])
        if loaded_code(record) != code:
            raise MeasurementError(f"the register loaded code {loaded_code(record)}, not {code}")
        room = {name: room_currents(folder, name, code) for name, _, _ in RANGES}
        dc_currents = [room[name][k] for k, name in enumerate(LOAD_RANGES)]
        step_pct = float(np.mean(np.diff(sweep[:, code - 1:code + 2], axis=1) / sweep[:, code - 1:code + 1])) * 100 \
            if 0 < code < CODES - 1 else largest_step
        load_time = LOAD_START + BITS * SCK_PERIOD
        settle, glitch = load_figures(record, load_time, dc_currents, step_pct)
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
    for label, key in (("", (code, "10")), ("71", (RESET_CODE, "10")),
                       ("_1u", (code, "1")), ("71_1u", (RESET_CODE, "1"))):
        for value in drifts[key]:
            print(f"trim_drift{label}_ppm = {value:.6g}")
    print(f"trim_settle_pct = {settle:.6g}")
    print(f"trim_glitch_steps = {glitch:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
