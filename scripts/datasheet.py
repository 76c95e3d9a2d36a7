#!/usr/bin/env python3
import argparse
import json
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import MeasurementError, read  # noqa: E402
from meas.loop import load_run, loop_gain, phase_margin  # noqa: E402
from meas.spectrum import band_power  # noqa: E402

CONFIG = "signoff/ztcbias.toml"
RUNS = Path("build/datasheet")
PLOTS = Path("doc/plots")
CORNERS = ("tt", "ss_cold", "ff_hot", "ss_cold_lv_low", "ss_hot_lv_low")
CORE = ("ztc_core", "ztc_res", "ztc_opamp")
OUTPUTS = ("i0", "i1", "i2", "i3")
RANGES = ("10", "1")  # file suffixes of the 10 uA and 1 uA ranges
JOBS = 2
DPI = 110
TOLERANCE = 1e-6  # relative, for sweep points
RAMP = 10e-6  # supply ramp of benches/fixture.spice
RECORD = 60e-6  # transient of benches/startup.sp
MODEL_FINE = tuple(f"i{k}_{r}" for r in RANGES for k in range(4))
MODEL_CHECK = tuple(f"{kind}{k}_{r}" for r in RANGES for k in range(4)
                    for kind in ("circuit", "model"))
PSRR_BAND = (10.0, 10e6)  # Hz, benches/psrr.sp
PSRR_COLUMNS = tuple(f"psrr{k}" for k in range(4))
NOISE_BAND = (1e3, 10e6)  # Hz, benches/noise.sp
NOISE_COLUMNS = tuple(f"{kind}{k}" for kind in ("noise", "rel", "units") for k in range(4))
BRANCH_FIGURES = ("total_ua", "pins_ua", "master_ua", "core_rest_ua", "r_leg_ua",
                  "output_leg_ua", "cascode_leg_ua", "opamp_ua", "bias_floor_ua", "bias_ua",
                  "sinks_ua", "startup_na", "bypass_gate")
PINS_AGREE = 1e-3  # relative, sum of the VDD pins against the supply source

PLOT_CORNERS = {
    "drift": CORNERS,
    "line": CORNERS,
    "outputs": ("tt", "ff_hot"),
    "startup": ("tt", "ss_cold", "ff_hot"),
    "loop": ("tt",),
    "layout": (),
    "model": CORNERS,
    "model_check": ("tt",),
    "psrr": CORNERS,
    "noise": CORNERS,
    "branches": ("tt",),
}
PLOT_BENCH = {"model_check": "model"}  # plots named after their bench otherwise

COLOURS = {"tt": "#1f77b4", "ss_cold": "#2ca02c", "ff_hot": "#d62728",
           "ss_cold_lv_low": "#9467bd", "ss_hot_lv_low": "#ff7f0e"}
DASHED = {"ss_hot_lv_low"}  # same circuit as ss_cold_lv_low once a sweep sets the temperature


class DatasheetError(Exception):
    pass


# READERS

@dataclass
class Sweep:
    path: str
    scale: np.ndarray
    currents: dict  # output name -> A

    def at(self, point, name="i0"):
        """Current of one output at a sweep point that must be in the record."""
        hits = np.flatnonzero(np.isclose(self.scale, point, rtol=TOLERANCE, atol=1e-12))
        if len(hits) != 1:
            raise DatasheetError(f"{self.path}: {len(hits)} points at {point:g}, expected one")
        return float(self.currents[name][hits[0]])


def read_sweep(path, scale_name, low, high, columns=OUTPUTS):
    """A wrdata record of real columns, sorted by its scale, that runs from low to high."""
    try:
        record = read(path, required=columns)
        record.real_columns()
    except MeasurementError as error:
        raise DatasheetError(str(error)) from None
    if record.scale_name != scale_name:
        raise DatasheetError(f"{path}: scale is {record.scale_name!r}, expected {scale_name!r}")

    # The drift bench appends its 27 C point after the grid.
    order = np.argsort(record.scale, kind="stable")
    scale = record.scale[order]
    if np.any(np.diff(scale) <= 0):
        raise DatasheetError(f"{path}: the scale repeats a point")
    span = abs(high - low)
    if abs(scale[0] - low) > TOLERANCE * span or abs(scale[-1] - high) > TOLERANCE * span:
        raise DatasheetError(
            f"{path}: scale runs from {scale[0]:g} to {scale[-1]:g}, expected {low:g} to {high:g}")
    return Sweep(str(path), scale, {name: record.column(name)[order] for name in columns})


def read_operating_point(path):
    try:
        record = read(path, required=OUTPUTS)
    except MeasurementError as error:
        raise DatasheetError(str(error)) from None
    if len(record) != 1:
        raise DatasheetError(f"{path}: {len(record)} rows, an op writes one")
    return {name: float(record.column(name)[0]) for name in OUTPUTS}


def read_model_fine(path):
    """model_fine.txt of the model bench: model currents in 1 C steps from -40 C to 125 C."""
    sweep = read_sweep(path, "temp", -40, 125, MODEL_FINE)
    if len(sweep.scale) != 166 or not np.allclose(np.diff(sweep.scale), 1):
        raise DatasheetError(f"{path}: temperatures are not in 1 C steps from -40 C to 125 C")
    return sweep


def read_model_check(path):
    """model_check.txt of the model bench: circuit and model currents on the drift grid."""
    return read_sweep(path, "temp", -40, 125, MODEL_CHECK)


def read_spectrum(path, low, high, columns):
    """A frequency record of positive magnitudes from low to high."""
    sweep = read_sweep(path, "frequency", low, high, columns)
    for name in columns:
        if np.any(sweep.currents[name] <= 0):
            raise DatasheetError(f"{path}: column {name!r} is not positive where a magnitude "
                                 "is expected")
    return sweep


def read_psrr(path):
    """psrr10.txt or psrr1.txt of the psrr bench: |dI/I|/dV of every output in %/V."""
    return read_spectrum(path, *PSRR_BAND, PSRR_COLUMNS)


def read_noise(path):
    """noise10.txt or noise1.txt of the noise bench: densities of every output in A/sqrt(Hz)
    (noiseK), over the DC current (relK) and from the output's own units (unitsK)."""
    return read_spectrum(path, *NOISE_BAND, NOISE_COLUMNS)


def read_figures(path, names):
    """Figures that a deck echoed as "name = number", each exactly once."""
    try:
        text = Path(path).read_text()
    except OSError:
        raise DatasheetError(f"{path}: no log of the run") from None
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", text, re.M):
        if name in names:
            found.setdefault(name, []).append(value)
    figures = {}
    for name in names:
        values = found.get(name, [])
        if len(values) != 1:
            raise DatasheetError(f"{path}: {name} printed {len(values)} times, expected once")
        try:
            figures[name] = float(values[0])
        except ValueError:
            raise DatasheetError(f"{path}: {name} = {values[0]!r} is not a number") from None
        if not np.isfinite(figures[name]):
            raise DatasheetError(f"{path}: {name} is {values[0]}")
    return figures


def read_row_statuses(path):
    """Exit status of a signoff sim run and (row, status) of every row that it printed."""
    try:
        text = Path(path).read_text()
    except OSError:
        raise DatasheetError(f"{path}: no record of the run") from None
    match = re.search(r"^exit (\d+)\n\Z", text, re.M)
    if not match:
        raise DatasheetError(f"{path}: no exit status at the end (the run was cut short)")
    rows = re.findall(r"^row ([\w.+-]+), ([^:]+)(?::|$)", text, re.M)
    return int(match[1]), rows


def read_view(path, cells):
    """Text naming the extracted and schematic cells of one run, from its cells.spice."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot be read ({error.strerror})") from None
    found = dict(re.findall(r"^\* (\w+)(, extracted by Magic)?$", text, re.M))
    if missing := [cell for cell in cells if cell not in found]:
        raise DatasheetError(f"{path}: no netlist of {', '.join(missing)}")
    if schematic := [cell for cell in CORE if not found[cell]]:
        raise DatasheetError(f"{path}: {', '.join(schematic)} simulated from the schematic, "
                             "where the datasheet shows the extracted core")
    bank = [cell for cell in cells if not found[cell]]
    text = f"extracted core ({', '.join(CORE)})"
    extra = [cell for cell in cells if found[cell] and cell not in CORE]
    if extra:
        text += f", extracted {', '.join(extra)}"
    if bank:
        text += f", schematic bank ({', '.join(bank)})"
    return text


# CONFIGURATION

def load_config(path=CONFIG):
    settings = tomllib.loads(Path(path).read_text())
    included = settings.get("include", [])
    merged = {"corner": [], "bench": [], "spec": [],
              "cells": settings.get("library", {}).get("cells", [])}
    for other in [included] if isinstance(included, str) else included:
        child = load_config(other)
        for key in ("corner", "bench", "spec"):
            merged[key] += child[key]
        merged["cells"] = merged["cells"] or child["cells"]
    for key in ("corner", "bench", "spec"):
        merged[key] += settings.get(key, [])
    return merged


def corner_label(corner, swept=None):
    """Corner name and conditions, without the one that a sweep sets (temp or vdd)."""
    words = [f"process {corner['process']}"]
    if swept != "vdd":
        words.append(f"{corner['vdd']:.2f} V")
    if swept != "temp":
        words.append(f"{corner['temp']} °C")
    words.append(f"{corner.get('res', 'typical')} R and C")
    return f"{corner['name']}: {', '.join(words)}"


# RUNS

@dataclass(frozen=True)
class Run:
    bench: str
    corner: str

    @property
    def out(self):
        return RUNS / f"{self.bench}_{self.corner}"

    @property
    def folder(self):
        return self.out / "spec" / self.bench / self.corner

    @property
    def log(self):
        return RUNS / f"{self.bench}_{self.corner}.log"

    def command(self):
        return ["signoff", "sim", CONFIG, self.bench, "--corner", self.corner,
                "--out", str(self.out)]


def simulate(run):
    # One core for each signoff, so that JOBS alone sets how many ngspice runs share the machine.
    command = run.command() + ["-j", "1"]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
        output, status = done.stdout + done.stderr, done.returncode
    except OSError as error:
        output, status = f"signoff did not start: {error}\n", 127
    run.log.write_text(f"$ {' '.join(command)}\n{output}exit {status}\n")
    return run


def check_run(run, stretch):
    """Raise unless the run's data can be plotted, and list the binding rows that it missed."""
    status, rows = read_row_statuses(run.log)
    command = " ".join(run.command())
    if status not in (0, 1):
        raise DatasheetError(f"{command} exited with {status}, see {run.log}")
    if unread := [f"{row} {state}" for row, state in rows
                  if not re.match(r"(met|missed|measured)\b", state)]:
        raise DatasheetError(f"{command}: {', '.join(unread)}, see {run.log}")

    # signoff sim exits 1 for a missed row as well as for a failed run, and a row held at tt
    # misses at the other corners although the data are sound.
    missed = [row for row, state in rows if state.startswith("missed") and row not in stretch]
    if (status == 1) != bool(missed):
        raise DatasheetError(f"{command} exited with {status} and missed "
                             f"{len(missed)} binding rows, see {run.log}")
    return missed


def runs_of(plot):
    return [Run(PLOT_BENCH.get(plot, plot), corner) for corner in PLOT_CORNERS[plot]]


def caption(runs, files, view):
    bench = runs[0].bench
    if len(runs) == 1:
        where = f"--corner {runs[0].corner} --out {runs[0].out}"
    else:
        where = (f"--corner C --out {RUNS}/{bench}_C for C in "
                 + ", ".join(run.corner for run in runs))
    return f"signoff sim {CONFIG} {bench} {where} ({', '.join(files)}); {view}"


def common_view(runs, cells):
    views = {read_view(run.folder / "cells.spice", cells) for run in runs}
    if len(views) != 1:
        raise DatasheetError(f"the runs of {runs[0].bench} used different netlists: {views}")
    return views.pop()


# FIGURES

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7,
                         "axes.grid": True, "grid.linewidth": 0.4, "grid.color": "0.85",
                         "lines.linewidth": 1.2})
    return plt


def save(figure, name, source, plots):
    figure.text(0.01, 0.012, f"Made by scripts/datasheet.py (make datasheet) from {source}",
                fontsize=6, color="0.35", wrap=True)
    path = plots / f"{name}.png"
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    pyplot().close(figure)

    # A palette of 256 colours takes the layout's stipples from about 350 kB to 70 kB and
    # the line plots to about half. Median cut drops the colours of thin lines, octree keeps them.
    from PIL import Image, PngImagePlugin
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", "scripts/datasheet.py")
    with Image.open(path) as image:
        image.convert("RGB").quantize(256, method=Image.Quantize.FASTOCTREE).save(
            path, optimize=True, pnginfo=info)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def range_grid(title, xlabel, reference, entries):
    """Two ranges side by side, current above and change from the reference point below."""
    plt = pyplot()
    figure, axes = plt.subplots(2, 2, figsize=(8, 5.6), sharex="col",
                                gridspec_kw={"height_ratios": [3, 2]})
    bottom = 0.15 + 0.033 * ((entries + 1) // 2)  # room for the legend below
    figure.subplots_adjust(left=0.09, right=0.98, top=0.9, bottom=bottom, hspace=0.08,
                           wspace=0.3)
    figure.suptitle(title, fontsize=10)
    for column, name in enumerate(("10 µA range", "1 µA range")):
        axes[0, column].set_title(name)
        axes[0, column].set_ylabel("OUT0 current (µA)")
        axes[1, column].set_ylabel(f"change from {reference} (%)")
        axes[1, column].set_xlabel(xlabel)
    return figure, axes


def plot_ranges(axes, sweeps, reference, label, style):
    for column, sweep in enumerate(sweeps):
        current = sweep.currents["i0"]
        axes[0, column].plot(sweep.scale, current * 1e6, label=label, **style)
        axes[1, column].plot(sweep.scale, (current / sweep.at(reference) - 1) * 100, **style)


def corner_style(name):
    return {"color": COLOURS.get(name, "0.3"), "linestyle": "--" if name in DASHED else "-"}


def figure_legend(figure, axes):
    handles, labels = axes[0, 0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=2, bbox_to_anchor=(0.5, 0.035),
                  frameon=False)


def coincident(sweeps):
    """Pairs of corners whose records are equal point for point, in corner order."""
    names = list(sweeps)
    return [(first, second) for k, first in enumerate(names) for second in names[k + 1:]
            if all(np.array_equal(a.scale, b.scale) and np.array_equal(a.currents["i0"], b.currents["i0"])
                   for a, b in zip(sweeps[first], sweeps[second]))]


# DRIFT

def drift_plot(config, plots):
    corners = {corner["name"]: corner for corner in config["corner"]}
    runs = runs_of("drift")
    view = common_view(runs, config["cells"])
    figure, axes = range_grid("Output current against temperature", "junction temperature (°C)",
                              "27 °C", len(runs))
    sweeps = {run.corner: [read_sweep(run.folder / f"drift{suffix}.txt", "temp-sweep", -40, 125)
                           for suffix in RANGES] for run in runs}

    # The sweep replaces the corner's temperature, so corners that differ in it alone coincide.
    labels = {name: corner_label(corners[name], "temp") for name in sweeps}
    for first, second in coincident(sweeps):
        labels[second] += f", on {first}"
    for name, pair in sweeps.items():
        plot_ranges(axes, pair, 27, labels[name], corner_style(name))
    figure_legend(figure, axes)
    save(figure, "drift", caption(runs, ["drift10.txt", "drift1.txt", "OUT0"], view), plots)


# LINE AND OUTPUTS

def voltage_sweep_plot(config, plots, bench, title, xlabel, reference, span, swept):
    """One voltage sweep of every corner, both ranges, against its value at reference."""
    corners = {corner["name"]: corner for corner in config["corner"]}
    runs = runs_of(bench)
    view = common_view(runs, config["cells"])
    figure, axes = range_grid(title, xlabel, f"{reference:g} V", len(runs))
    for run in runs:
        corner = corners[run.corner]
        low, high = span(corner)
        sweeps = [read_sweep(run.folder / f"{bench}{suffix}.txt", "v-sweep", low, high)
                  for suffix in RANGES]
        plot_ranges(axes, sweeps, reference, corner_label(corner, swept),
                    {"color": COLOURS[run.corner]})
    figure_legend(figure, axes)
    files = [f"{bench}{suffix}.txt" for suffix in RANGES] + ["OUT0"]
    save(figure, bench, caption(runs, files, view), plots)


def line_plot(config, plots):
    voltage_sweep_plot(config, plots, "line", "Output current against supply",
                       "supply voltage VDD (V)", 1.8, lambda corner: (1.62, 1.98), "vdd")


def outputs_plot(config, plots):
    voltage_sweep_plot(config, plots, "outputs", "Output current against output voltage",
                       "output voltage OUT0 (V)", 0.9, lambda corner: (0.5, corner["vdd"]), None)


# START-UP

def startup_plot(config, plots):
    corners = {corner["name"]: corner for corner in config["corner"]}
    runs = runs_of("startup")
    view = common_view(runs, config["cells"])

    plt = pyplot()
    figure, axes = plt.subplots(2, 1, figsize=(8, 5.4), sharex=True,
                                gridspec_kw={"height_ratios": [3, 2]})
    figure.subplots_adjust(left=0.09, right=0.98, top=0.92, bottom=0.2, hspace=0.08)
    figure.suptitle("Start-up after a 10 µs supply ramp from 0 V, 10 µA range", fontsize=10)
    for run in runs:
        transient = read_sweep(run.folder / "startup_tran.txt", "time", 0, RECORD)
        final = read_operating_point(run.folder / "startup_op.txt")["i0"]
        if final <= 0:
            raise DatasheetError(f"{run.folder / 'startup_op.txt'}: OUT0 reads {final:g} A")
        time = transient.scale * 1e6
        current = transient.currents["i0"]
        colour = COLOURS[run.corner]
        axes[0].plot(time, current * 1e6, color=colour, label=corner_label(corners[run.corner]))
        axes[0].axhline(final * 1e6, color=colour, linewidth=0.7, linestyle=":")
        axes[1].plot(time, (current / final - 1) * 100, color=colour)

    for axis in axes:
        axis.axvspan(0, RAMP * 1e6, color="0.93", zorder=0)
    axes[0].text(RAMP * 0.5e6, 0.3, "supply ramp", ha="center", fontsize=7, color="0.4")
    axes[0].set_ylabel("OUT0 current (µA)")
    axes[0].set_ylim(bottom=0)
    axes[1].axhspan(-5, 5, color="#d9ead3", zorder=0)
    axes[1].set_ylim(-20, 20)
    axes[1].set_ylabel("from DC value (%)")
    axes[1].set_xlabel("time from the start of the ramp (µs)")
    axes[1].set_xlim(0, RECORD * 1e6)
    handles, labels = axes[0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=2, bbox_to_anchor=(0.5, 0.04),
                  frameon=False)
    axes[0].text(0.99, 0.04, "dotted: DC operating point (startup_op.txt); "
                 "shaded band below: ±5 %", transform=axes[0].transAxes, ha="right",
                 fontsize=6.5, color="0.4")
    save(figure, "startup",
         caption(runs, ["startup_tran.txt", "startup_op.txt", "OUT0"], view), plots)


# LOOP

def loop_plot(config, plots):
    run, = runs_of("loop")
    view = common_view([run], config["cells"])
    try:
        voltage_run = load_run(run.folder / "loop_v.txt")
        current_run = load_run(run.folder / "loop_i.txt")
        gain = loop_gain(voltage_run, current_run)
        margin, crossover = phase_margin(voltage_run.scale, gain)
    except MeasurementError as error:
        raise DatasheetError(str(error)) from None
    frequency = voltage_run.scale
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase_at_crossover = margin - 180

    plt = pyplot()
    figure, axes = plt.subplots(2, 1, figsize=(8, 5.4), sharex=True)
    figure.subplots_adjust(left=0.09, right=0.98, top=0.92, bottom=0.16, hspace=0.08)
    figure.suptitle("Loop gain T at PG, typical corner (Tian's method)", fontsize=10)
    axes[0].semilogx(frequency, magnitude, color=COLOURS["tt"])
    axes[0].axhline(0, color="0.5", linewidth=0.7)
    axes[0].set_ylabel("|T| (dB)")
    axes[1].semilogx(frequency, phase, color=COLOURS["tt"])
    axes[1].axhline(-180, color="0.5", linewidth=0.7)
    axes[1].set_ylabel("phase of T (°)")
    axes[1].set_xlabel("frequency (Hz)")
    lowest = 90 * np.floor(min(-180, phase.min()) / 90)
    axes[1].set_yticks(np.arange(lowest, 1, 90))
    axes[1].set_ylim(lowest - 10, max(20, phase.max() + 10))
    axes[1].set_xlim(frequency[0], frequency[-1])

    for axis in axes:
        axis.axvline(crossover, color="0.3", linewidth=0.7, linestyle=":")
    axes[0].plot([crossover], [0], "o", color="k", markersize=4)
    axes[1].plot([crossover], [phase_at_crossover], "o", color="k", markersize=4)
    axes[1].annotate("", xy=(crossover, -180), xytext=(crossover, phase_at_crossover),
                     arrowprops={"arrowstyle": "<->", "color": "k", "linewidth": 0.8})
    axes[1].text(crossover * 1.3, (phase_at_crossover - 180) / 2,
                 f"phase margin {margin:.1f}°", va="center", fontsize=8)
    axes[0].text(crossover * 1.3, 3, f"crossover {crossover / 1e6:.2f} MHz", fontsize=8)
    save(figure, "loop", caption([run], ["loop_v.txt", "loop_i.txt", "combined by meas.loop"],
                                 view), plots)


# LAYOUT

MAGIC_GDS = """\
addpath build/layout
load ztc_ref
select top cell
expand
gds write {gds}
quit -noprompt
"""

KLAYOUT_RENDER = """\
import json
import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.load_layer_props(lyp)
layout = view.cellview(0).layout()
boxes = {}
for name in cells.split(","):
    cell = layout.cell(name)
    if cell is None:
        raise RuntimeError("no cell " + name + " in " + gds)
    box = cell.dbbox()
    view.select_cell(cell.cell_index(), 0)
    view.max_hier()
    width, height = round(box.width() * float(scale)), round(box.height() * float(scale))
    view.save_image_with_options(folder + "/" + name + ".png", width, height, 0, 0, 0, box, False)
    boxes[name] = [box.left, box.bottom, box.right, box.top]
with open(folder + "/cells.json", "w") as stream:
    json.dump(boxes, stream)
"""

PIXELS_PER_UM = 8


def render_layout():
    """Images of the three drawn cells, with their boxes in um, from build/layout."""
    folder = RUNS / "layout"
    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / "ztc_ref.gds"
    boxes = folder / "cells.json"
    for stale in [gds, boxes, *(folder / f"{cell}.png" for cell in CORE)]:
        stale.unlink(missing_ok=True)

    (folder / "gds.tcl").write_text(MAGIC_GDS.format(gds=gds))
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    magic = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc),
                            str(folder / "gds.tcl")], stdin=subprocess.DEVNULL,
                           capture_output=True, text=True)
    (folder / "magic.log").write_text(magic.stdout + magic.stderr)
    problems = re.findall(r"^.*(?:couldn't|can't|not found|[Ee]rror).*$", magic.stdout + magic.stderr,
                          re.M)
    if magic.returncode != 0 or problems or not gds.is_file() or gds.stat().st_size == 0:
        raise DatasheetError(f"Magic did not write {gds} cleanly, see {folder / 'magic.log'}"
                             + (f": {problems[0]}" if problems else ""))

    (folder / "render.py").write_text(KLAYOUT_RENDER)
    lyp = rc.parent.parent / "klayout/tech/sky130A.lyp"
    klayout = subprocess.run(
        ["klayout", "-zz", "-r", str(folder / "render.py"), "-rd", f"gds={gds}",
         "-rd", f"lyp={lyp}", "-rd", f"cells={','.join(CORE)}", "-rd", f"folder={folder}",
         "-rd", f"scale={PIXELS_PER_UM}"], capture_output=True, text=True)
    (folder / "klayout.log").write_text(klayout.stdout + klayout.stderr)
    if klayout.returncode != 0 or not boxes.is_file():
        raise DatasheetError(f"KLayout did not draw the cells, see {folder / 'klayout.log'}")
    found = json.loads(boxes.read_text())
    if sorted(found) != sorted(CORE):
        raise DatasheetError(f"{boxes}: cells {', '.join(found)}, expected {', '.join(CORE)}")
    return {cell: (folder / f"{cell}.png", found[cell]) for cell in CORE}


def layout_plot(config, plots):
    cells = render_layout()
    plt = pyplot()

    # Every cell at one scale: ztc_opamp and ztc_res above, ztc_core below.
    size = {cell: (box[2] - box[0], box[3] - box[1]) for cell, (_, box) in cells.items()}
    gap, left, right = 10.0, 0.55, 0.15  # um between cells, inches of margin
    width_um = size["ztc_opamp"][0] + gap + size["ztc_res"][0]
    figure_width = 8.0
    inch = (figure_width - left - right) / width_um  # inches per um
    top_row = max(size["ztc_opamp"][1], size["ztc_res"][1]) * inch
    bottom_row = size["ztc_core"][1] * inch
    heights = [0.55, top_row, 0.55, bottom_row, 0.75]
    figure_height = sum(heights)
    figure = plt.figure(figsize=(figure_width, figure_height))
    figure.suptitle("Drawn reference core", fontsize=10, y=1 - 0.1 / figure_height)

    places = {
        "ztc_opamp": (left, heights[4] + bottom_row + heights[2]),
        "ztc_res": (left + (size["ztc_opamp"][0] + gap) * inch,
                    heights[4] + bottom_row + heights[2] + top_row - size["ztc_res"][1] * inch),
        "ztc_core": (left, heights[4]),
    }
    for cell, (image_path, box) in cells.items():
        x, y = places[cell]
        axis = figure.add_axes([x / figure_width, y / figure_height,
                                size[cell][0] * inch / figure_width,
                                size[cell][1] * inch / figure_height])
        axis.imshow(plt.imread(image_path), extent=[box[0], box[2], box[1], box[3]],
                    interpolation="antialiased")
        axis.set_title(f"{cell}, {size[cell][0]:.1f} µm × {size[cell][1]:.1f} µm", fontsize=8)
        axis.grid(False)
        axis.tick_params(labelsize=6.5)
        axis.set_xlabel("µm", fontsize=7, labelpad=1)
    save(figure, "layout",
         "make layout (layout/ztc_ref.tcl, cells in build/layout), written to GDS by Magic "
         "(gds write) and drawn by KLayout in the layer colours of the PDK, all three cells at "
         "one scale; every bench simulates these cells from their extracted netlists", plots)


# MODEL
# The model bench fits the Verilog-A model at each corner and writes model_fine.txt and
# model_check.txt in its run folder. Without a bench named model these plots fail.

def model_view(run, cells):
    netlists = run.folder / "cells.spice"
    if not netlists.is_file():
        return f"circuit view not recorded ({netlists} is missing)"
    return "circuit: " + read_view(netlists, cells)


def model_plot(config, plots, path=None):
    corners = {corner["name"]: corner for corner in config["corner"]}
    if path:
        fine = {"tt": read_model_fine(path)}
        source = f"{path} (i0_10), a file given to the script, not a bench run"
    else:
        runs = runs_of("model")
        fine = {run.corner: read_model_fine(run.folder / "model_fine.txt") for run in runs}
        source = caption(runs, ["model_fine.txt", "i0_10"],
                         "Verilog-A model fitted at each corner by the bench")

    plt = pyplot()
    figure, axis = plt.subplots(figsize=(8, 4.2))
    figure.subplots_adjust(left=0.09, right=0.98, top=0.9, bottom=0.3)
    figure.suptitle("Model output current against temperature, OUT0, 10 µA range", fontsize=10)
    for name, sweep in fine.items():
        axis.plot(sweep.scale, sweep.currents["i0_10"] * 1e6,
                  label=corner_label(corners[name], "temp"), **corner_style(name))
    axis.set_xlabel("junction temperature (°C)")
    axis.set_ylabel("OUT0 current (µA)")
    handles, labels = axis.get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=2, bbox_to_anchor=(0.5, 0.05),
                  frameon=False)
    save(figure, "model", source, plots)


def model_check_plot(config, plots, path=None):
    if path:
        check = read_model_check(path)
        source = f"{path}, a file given to the script, not a bench run"
    else:
        run, = runs_of("model_check")
        check = read_model_check(run.folder / "model_check.txt")
        source = caption([run], ["model_check.txt"], model_view(run, config["cells"]))

    figure, axes = range_grid("Model against circuit, typical corner",
                              "junction temperature (°C)", "circuit", 2)
    for column, suffix in enumerate(RANGES):
        axes[0, column].plot(check.scale, check.currents[f"circuit0_{suffix}"] * 1e6, "o",
                             color="0.2", markersize=3, label="circuit")
        axes[0, column].plot(check.scale, check.currents[f"model0_{suffix}"] * 1e6,
                             color=COLOURS["tt"], label="model")
        axes[1, column].set_ylabel("model error (%)")
        for output in range(4):
            circuit = check.currents[f"circuit{output}_{suffix}"]
            model = check.currents[f"model{output}_{suffix}"]
            axes[1, column].plot(check.scale, (model / circuit - 1) * 100, linewidth=0.9,
                                 label=f"OUT{output}")
    axes[0, 0].legend(loc="best")
    handles, labels = axes[1, 0].get_legend_handles_labels()
    figure.legend(handles, [f"model error, {label}" for label in labels], loc="lower center",
                  ncol=4, bbox_to_anchor=(0.5, 0.04), frameon=False)
    save(figure, "model_check", source, plots)


# SUPPLY REJECTION AND NOISE

def tick_text(value, minor):
    """Plain numbers on a log axis, with the minor ticks at 2 and 5 labelled where asked."""
    mantissa = round(value / 10 ** np.floor(np.log10(value)))
    return f"{value:g}" if not minor or mantissa in (2, 5) else ""


def spectrum_grid(title, ylabel, entries, minor_labels=False):
    """Two ranges side by side on log scales."""
    plt = pyplot()
    from matplotlib.ticker import FuncFormatter, NullFormatter
    height = 4.8
    bottom = (1.0 + 0.17 * ((entries + 1) // 2)) / height  # axis label, legend and caption
    figure, axes = plt.subplots(1, 2, figsize=(8, height), sharey=True)
    figure.subplots_adjust(left=0.09, right=0.98, top=0.88, bottom=bottom, wspace=0.08)
    figure.suptitle(title, fontsize=10)
    for axis, name in zip(axes, ("10 µA range", "1 µA range")):
        axis.set_title(name)
        axis.set_xscale("log")
        axis.set_yscale("log")
        axis.yaxis.set_major_formatter(FuncFormatter(lambda value, _: tick_text(value, False)))
        axis.yaxis.set_minor_formatter(FuncFormatter(lambda value, _: tick_text(value, True))
                                       if minor_labels else NullFormatter())
        axis.set_xlabel("frequency (Hz)")
        axis.grid(True, which="minor", linewidth=0.25, color="0.92")
    axes[0].set_ylabel(ylabel)
    return figure, axes


def spectrum_legend(figure, axes):
    handles, labels = axes[0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=2,
                  bbox_to_anchor=(0.5, 0.5 / figure.get_figheight()), frameon=False)


def row_limit(config, name):
    for row in config["spec"]:
        if row["name"] == name:
            return row.get("max")
    return None


def psrr_plot(config, plots):
    corners = {corner["name"]: corner for corner in config["corner"]}
    runs = runs_of("psrr")
    view = common_view(runs, config["cells"])
    figure, axes = spectrum_grid("Supply rejection of OUT0, output at 0.9 V",
                                 "|ΔI/I| / ΔVDD (%/V)", len(runs))
    for run in runs:
        for axis, suffix in zip(axes, RANGES):
            sweep = read_psrr(run.folder / f"psrr{suffix}.txt")
            axis.plot(sweep.scale, sweep.currents["psrr0"], color=COLOURS[run.corner],
                      label=corner_label(corners[run.corner]))

    limit = row_limit(config, "psrr")
    for axis in axes:
        axis.set_xlim(*PSRR_BAND)
        if limit:
            axis.set_ylim(top=max(axis.get_ylim()[1], limit * 3))
            axis.axhline(limit, color="0.3", linewidth=0.8, linestyle="--")
            axis.text(PSRR_BAND[0] * 1.5, limit * 1.12, f"row psrr, {limit:g} %/V", fontsize=7,
                      color="0.3")
    spectrum_legend(figure, axes)
    save(figure, "psrr", caption(runs, ["psrr10.txt", "psrr1.txt", "psrr0"], view), plots)


def rms_ppm(sweep, column):
    return float(np.sqrt(band_power(sweep.scale, sweep.currents[column], *NOISE_BAND))) * 1e6


def noise_plot(config, plots):
    corners = {corner["name"]: corner for corner in config["corner"]}
    runs = runs_of("noise")
    view = common_view(runs, config["cells"])
    figure, axes = spectrum_grid("Current noise of OUT0 over its DC current, output at 0.9 V",
                                 "noise density (ppm/√Hz)", len(runs) + 1, minor_labels=True)
    for run in runs:
        for axis, suffix in zip(axes, RANGES):
            sweep = read_noise(run.folder / f"noise{suffix}.txt")
            label = corner_label(corners[run.corner])
            rms = rms_ppm(sweep, "rel0")
            axis.plot(sweep.scale, sweep.currents["rel0"] * 1e6, color=COLOURS[run.corner],
                      label=label)
            axis.text(0.98, 0.9 - 0.055 * runs.index(run), f"{rms:.0f} ppm",
                      transform=axis.transAxes, ha="right", va="top", fontsize=6.5,
                      color=COLOURS[run.corner])

            # the units' own share, the floor that no filter on NB lowers, at tt alone
            if run.corner == "tt":
                current = sweep.currents["noise0"] / sweep.currents["rel0"]
                axis.plot(sweep.scale, sweep.currents["units0"] / current * 1e6,
                          color=COLOURS["tt"], linestyle=":",
                          label="tt, the output's own selected units with their source resistors" if suffix == "10"
                          else None)
    for axis in axes:
        axis.set_xlim(*NOISE_BAND)
        axis.text(0.98, 0.96, "rms, 1 kHz to 10 MHz", transform=axis.transAxes, ha="right",
                  va="top", fontsize=6.5, color="0.3")
    spectrum_legend(figure, axes)
    save(figure, "noise", caption(runs, ["noise10.txt", "noise1.txt", "rel0", "units0"],
                                  view + "; .noise estimate, because ngspice's devices make no "
                                  "noise in a transient"), plots)


# SUPPLY CURRENT BY BRANCH

BRANCH_ROWS = (
    ("Master on PG, sunk by MN", "PG, ztc_core to ztc_opamp's OUT", "master_ua", 1),
    ("Z leg, with the start-up and leakage (remainder)",
     "ztc_core's VDD less its five outputs", "core_rest_ua", 1),
    ("R leg", "R, ztc_core to ztc_res", "r_leg_ua", 1),
    ("Output leg", "IOUT, ztc_core to ztc_bias", "output_leg_ua", 1),
    ("Cascode bias leg", "ICAS, ztc_core to ztc_bias", "cascode_leg_ua", 1),
    ("Op-amp stages", "ztc_opamp's VDD", "opamp_ua", 1),
    ("Op-amp bias floor", "IAMP, ztc_core to ztc_opamp", "bias_floor_ua", 1),
    ("Start-up, included in the remainder above", "copies of its two devices", "startup_na",
     1e-3),
    ("Filters' bypass and its release delay", "ztc_bias's VDD", "bias_ua", 1),
    ("Four sinks (range decoders, dumps)", "the sinks' VDD", "sinks_ua", 1),
)


def branch_table(figures):
    """Markdown rows of the supply current by branch in uA, checked against the total."""
    total = figures["total_ua"]
    if figures["bypass_gate"] >= 0.5:
        raise DatasheetError(f"the filters' bypass gate sits at {figures['bypass_gate']:g} of the "
                             "supply, so the bypass still conducts where the currents are read")
    if total <= 0:
        raise DatasheetError(f"the supply current reads {total:g} uA")
    if abs(figures["pins_ua"] - total) > PINS_AGREE * total:
        raise DatasheetError(f"the VDD pins carry {figures['pins_ua']:g} uA and the supply "
                             f"{total:g} uA, so a path to VDD misses every ammeter")
    branches = sum(figures[key] * scale for _, _, key, scale in BRANCH_ROWS
                   if key != "startup_na")
    if abs(branches - total) > PINS_AGREE * total:
        raise DatasheetError(f"the branches add up to {branches:g} uA and the supply to "
                             f"{total:g} uA")
    lines = ["| Branch | Ammeter | Current at tt (uA) | Share |", "|---|---|---|---|"]
    for name, ammeter, key, scale in BRANCH_ROWS:
        value = figures[key] * scale
        lines.append(f"| {name} | {ammeter} | {value:.4g} | {value / total * 100:.1f}% |")
    lines.append(f"| Total | the supply source | {total:.4g} | 100% |")
    return lines


def branches_table(config, plots):
    run, = runs_of("branches")
    view = common_view([run], config["cells"])
    figures = read_figures(run.folder / "run.log", BRANCH_FIGURES)
    text = "\n".join(
        [f"Generated by scripts/datasheet.py from {caption([run], ['run.log'], view)}.", ""]
        + branch_table(figures)) + "\n"
    path = RUNS / "branches.md"
    path.write_text(text)
    print(f"wrote {path}\n{text}")


# MAIN

PLOTTERS = {"drift": drift_plot, "line": line_plot, "outputs": outputs_plot,
            "startup": startup_plot, "loop": loop_plot, "layout": layout_plot,
            "model": model_plot, "model_check": model_check_plot, "psrr": psrr_plot,
            "noise": noise_plot, "branches": branches_table}


def main(argv=None):
    global RUNS
    parser = argparse.ArgumentParser(
        description=f"Datasheet plots in {PLOTS} from the benches of {CONFIG}")
    parser.add_argument("--only", help="these plots, with commas between them: "
                        + ", ".join(PLOTTERS))
    parser.add_argument("--model-files", nargs=2, metavar=("FINE", "CHECK"),
                        help="plot these files in place of the model bench's, at tt only "
                             "(needs --plots outside doc/plots)")
    parser.add_argument("--reuse", action="store_true",
                        help="plot the runs already in build/datasheet, without simulating")
    parser.add_argument("--plots", type=Path, default=PLOTS, help="output folder")
    parser.add_argument("--runs", type=Path, default=RUNS,
                        help=f"folder of the signoff sim runs (default {RUNS})")
    arguments = parser.parse_args(argv)
    os.chdir(ROOT)
    RUNS = arguments.runs  # Run and caption read the folder from here

    names = list(PLOTTERS)
    if arguments.only:
        names = arguments.only.split(",")
        if unknown := [name for name in names if name not in PLOTTERS]:
            parser.error(f"no plot {', '.join(unknown)}")
    if arguments.model_files and arguments.plots.resolve() == (ROOT / PLOTS).resolve():
        parser.error("--model-files writes test plots, so give --plots outside doc/plots")

    config = load_config()
    if missing := [name for name in CORNERS if name not in {c["name"] for c in config["corner"]}]:
        print(f"error: {CONFIG} has no corner {', '.join(missing)}", file=sys.stderr)
        return 1
    files = dict(zip(("model", "model_check"), arguments.model_files or ()))
    failures = []
    benches = {bench["name"] for bench in config["bench"]}
    for name in [name for name in names if name not in files]:
        if runs_of(name) and runs_of(name)[0].bench not in benches:
            failures.append(f"{name}: not plotted, because {CONFIG} has no bench named "
                            f"{runs_of(name)[0].bench}")
            names.remove(name)

    runs = list(dict.fromkeys(run for name in names if name not in files
                              for run in runs_of(name)))
    RUNS.mkdir(parents=True, exist_ok=True)
    if not arguments.reuse:
        with ThreadPoolExecutor(JOBS) as pool:
            for done in as_completed([pool.submit(simulate, run) for run in runs]):
                run = done.result()
                print(f"ran {run.bench} at {run.corner}, log in {run.log}", flush=True)

    broken = set()
    stretch = {row["name"] for row in config["spec"] if row.get("stretch")}
    for run in runs:
        try:
            for row in check_run(run, stretch):
                print(f"note: {run.bench} at {run.corner} missed row {row}; its data are plotted")
        except DatasheetError as error:
            failures.append(str(error))
            broken.add(run)

    arguments.plots.mkdir(parents=True, exist_ok=True)
    for name in names:
        if blocked := [run for run in runs_of(name) if run in broken and name not in files]:
            failures.append(f"{name}: not plotted, because "
                            + ", ".join(f"{run.bench} at {run.corner}" for run in blocked)
                            + " failed")
            continue
        try:
            if name in files:
                PLOTTERS[name](config, arguments.plots, files[name])
            else:
                PLOTTERS[name](config, arguments.plots)
        except DatasheetError as error:
            failures.append(f"{name}: {error}")

    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
