import os
import subprocess
import sys
from pathlib import Path
from string import Template

import numpy as np

from meas.drift import box_drift
from meas.wrdata import MeasurementError, Record, read, write

from . import fit

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCE = ROOT / "model" / "ztc_ref.va"

DEVICE_TEMPS = (-40, 0, 27, 60, 90, 125)
DEVICE_CURRENTS = (4e-6, 18e-6, 1e-6)   # start, stop, step; the corners run 8 to 13 uA
GAIN_TEMPS = (-40, 0, 27, 60, 90, 125)
PG_SPAN = (1.2, 0.3, 0.01)             # V below the supply: from, to, step
OUTPUTS = range(4)
RANGES = (("10", 1), ("1", 0))          # name, range_level of benches/ranges.spice
COLUMNS = [f"{k}_{name}" for name, _ in RANGES for k in OUTPUTS]


# RUNS

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"environment: {', '.join(missing)} not set (run it from signoff)")
    return {name: os.environ[name] for name in names}


def simulate(folder, name, text, products):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    for product in products:
        (folder / product).unlink(missing_ok=True)

    log_path = folder / f"{name}.log"
    try:
        with open(log_path, "w") as log:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                    env=dict(os.environ, ROOT=str(ROOT)),
                                    stdout=log, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise MeasurementError("ngspice is not installed") from None
    if result.returncode != 0:
        raise MeasurementError(f"{deck}: ngspice exited with {result.returncode}, see {log_path}")

    # ngspice -b exits 0 after a failed analysis, so its log is searched too
    for line in log_path.read_text(errors="replace").splitlines():
        if line.lstrip().lower().startswith("error"):
            raise MeasurementError(f"{deck}: {line.strip()} (see {log_path})")
    for product in products:
        if not (folder / product).is_file():
            raise MeasurementError(f"{deck}: wrote no {product} (see {log_path})")


def build_model(folder):
    target = folder / "ztc_ref.osdi"
    target.unlink(missing_ok=True)
    try:
        result = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(target)],
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise MeasurementError("openvaf is not installed") from None
    if result.returncode != 0 or not target.is_file():
        raise MeasurementError(f"openvaf failed on {MODEL_SOURCE}:\n{result.stdout}{result.stderr}")
    return target


def template(name, **fields):
    return Template((ROOT / "benches" / name).read_text()).substitute(**fields)


def rows_at(record, column, temp):
    picked = np.abs(record.column(column) - temp) < 1e-6
    if not picked.any():
        raise MeasurementError(f"{record.path}: no rows at {temp:g} C")
    return picked


# BLOCK SIMULATIONS

def device_and_resistor(folder, env):
    start, stop, step = DEVICE_CURRENTS
    sweeps = []
    for temp in DEVICE_TEMPS:
        sweeps += [f"option temp={temp}",
                   f"dc Iz {start} {stop} {step}",
                   f"let temp_c = v(z) * 0 + {temp}",
                   "wrdata device.txt temp_c v(z) i(er)",
                   "set appendwrite"]
    text = template("model_blocks.sp", header=env["SIGNOFF_HEADER"],
                    netlist=env["SIGNOFF_NETLIST"], device_sweeps="\n".join(sweeps))
    simulate(folder, "model_blocks", text, ["device.txt", "resistor.txt"])

    points = int(round((stop - start) / step)) + 1
    device = read(folder / "device.txt", required=("temp_c", "v(z)", "i(er)"))
    for temp in DEVICE_TEMPS:
        if rows_at(device, "temp_c", temp).sum() != points:
            raise MeasurementError(f"{device.path}: expected {points} currents at {temp} C")
    leakage = device.column("i(er)")
    if np.any(leakage < 0) or np.any(leakage > 0.05 * device.scale):
        raise MeasurementError(f"{device.path}: the off mirror units leak {leakage.max():g} A, "
                               "outside 0 to 5% of the forced current")
    device_fit = fit.fit_device(device.scale + leakage, device.column("temp_c"),
                                device.column("v(z)"))

    resistor = read(folder / "resistor.txt", required=("resistance",))
    resistor_fit = fit.fit_resistor(resistor.scale, resistor.column("resistance"))
    return device_fit, resistor_fit


def gains(folder, env, device_fit, resistor_fit):
    temps = np.array(GAIN_TEMPS, dtype=float)
    target = fit.core_current(device_fit, resistor_fit, temps)
    vz = target * resistor_fit.resistance(temps)
    vdd = float(env["SIGNOFF_VDD"])
    high, low, step = PG_SPAN

    sweeps = []
    for name, level in RANGES:
        sweeps += [f"alterparam range_level={level}", "reset"]
        for temp, hold in zip(temps, vz):
            sweeps += [f"option temp={temp:g}",
                       f"alter vz dc={hold:.6f}",
                       f"alter vr dc={hold:.6f}",
                       f"dc vpg {vdd - high:.4f} {vdd - low:.4f} {step}",
                       f"let temp_c = i(vr) * 0 + {temp:g}",
                       f"wrdata gain{name}.txt temp_c i(vr) i(vam0) i(vam1) i(vam2) i(vam3)",
                       "set appendwrite"]
        sweeps.append("unset appendwrite")
    text = template("model_gain.sp", header=env["SIGNOFF_HEADER"],
                    netlist=env["SIGNOFF_NETLIST"],
                    gain_sweeps="\n".join(sweeps))
    simulate(folder, "model_gain", text, [f"gain{name}.txt" for name, _ in RANGES])

    fits = {}
    for name, _ in RANGES:
        record = read(folder / f"gain{name}.txt", required=("temp_c", "i(vr)"))
        for k in OUTPUTS:
            ratios = []
            for temp, current in zip(temps, target):
                rows = rows_at(record, "temp_c", temp)
                ratios.append(fit.ratio_at(record.column("i(vr)")[rows],
                                           record.column(f"i(vam{k})")[rows], current))
            fits[f"{k}_{name}"] = fit.fit_gain(temps, ratios)
    return fits


# MODEL AND CIRCUIT

def model_run(folder, device_fit, resistor_fit, gain_fits):
    osdi = build_model(folder)
    models, instances = [], []
    for column in COLUMNS:
        gain = gain_fits[column]
        models.append(
            f".model ztc{column} ztc_ref vgsf={device_fit.vgsf:.9g} alpha={device_fit.alpha:.9g}"
            f" idf={device_fit.idf:.9g} m={device_fit.m:.9g} r0={resistor_fit.r0:.9g}"
            f" tc1={resistor_fit.tc1:.9g} tc2={resistor_fit.tc2:.9g}"
            f" g0={gain.g0:.9g} g1={gain.g1:.9g} g2={gain.g2:.9g}")
        instances += [f"Vam{column} HOLD OUT{column} 0", f"N{column} OUT{column} 0 ztc{column}"]
    text = template("model_va.sp", models="\n".join(models), instances="\n".join(instances),
                    osdi=str(osdi), currents=" ".join(f"i(vam{c})" for c in COLUMNS))
    simulate(folder, "model_va", text, ["model_va.txt"])
    record = read(folder / "model_va.txt", required=[f"i(vam{c})" for c in COLUMNS])
    return record.scale, {c: record.column(f"i(vam{c})") for c in COLUMNS}


def circuit_run(folder, env):
    lines = (ROOT / "benches" / "drift.sp").read_text().splitlines()
    at = lines.index(".control") + 1
    lines[at:at] = ["set num_threads=1"]
    lines[1:1] = [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    simulate(folder, "model_circuit", "\n".join(lines) + "\n", ["drift10.txt", "drift1.txt"])

    currents = {}
    for name, _ in RANGES:
        record = read(folder / f"drift{name}.txt", required=[f"i{k}" for k in OUTPUTS])
        order = np.argsort(record.scale, kind="stable")
        temps = record.scale[order]
        for k in OUTPUTS:
            currents[f"{k}_{name}"] = record.column(f"i{k}")[order]
    return temps, currents


def model_at(model_temps, model, temps):
    index = np.searchsorted(model_temps, temps)
    inside = index < len(model_temps)
    if not inside.all() or np.any(np.abs(model_temps[index] - temps) > 1e-6):
        raise MeasurementError("comparison: the model's grid misses a temperature of the circuit")
    return {column: values[index] for column, values in model.items()}


def main():
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        device_fit, resistor_fit = device_and_resistor(folder, env)
        gain_fits = gains(folder, env, device_fit, resistor_fit)
        model_temps, model = model_run(folder, device_fit, resistor_fit, gain_fits)
        temps, circuit = circuit_run(folder, env)

        matched = model_at(model_temps, model, temps)
        errors = {c: fit.largest_error(circuit[c], matched[c]) for c in COLUMNS}

        write(folder / "model_fine.txt", "temp", model_temps,
              {f"i{c}": model[c] for c in COLUMNS})
        check = {}
        for c in COLUMNS:
            check[f"circuit{c}"] = circuit[c]
            check[f"model{c}"] = matched[c]
        write(folder / "model_check.txt", "temp", temps, check)

        room = model_at(model_temps, model, np.array([27.0]))
        drifts = {}
        for name, _ in RANGES:
            record = Record(path="model", scale_name="temp", scale=model_temps,
                            columns={f"i{k}": model[f"{k}_{name}"] for k in OUTPUTS})
            drifts[name] = box_drift(record)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # FIGURES
    for c in COLUMNS:
        print(f"model_error_pct = {errors[c]:.6g}")
    for c in COLUMNS:
        print(f"model_iout27_ua = {room[c][0] * 1e6:.6g}")
    for name, _ in RANGES:
        for drift in drifts[name]:
            print(f"model_drift{name}_ppm = {drift:.6g}")
    print(f"vgs_fit_mv = {device_fit.residual * 1e3:.6g}")
    print(f"vgsf_v = {device_fit.vgsf:.6g}")
    print(f"alpha_uv_per_k = {device_fit.alpha * 1e6:.6g}")
    print(f"idf_ua = {device_fit.idf * 1e6:.6g}")
    print(f"mobility_exponent = {device_fit.m:.6g}")
    print(f"r0_kohm = {resistor_fit.r0 / 1e3:.6g}")
    print(f"tc1_ppm_per_k = {resistor_fit.tc1 * 1e6:.6g}")
    print(f"tc2_ppm_per_k2 = {resistor_fit.tc2 * 1e6:.6g}")
    for c in COLUMNS:
        print(f"gain{c.split('_')[1]} = {gain_fits[c].g0:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
