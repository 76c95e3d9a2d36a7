#!/usr/bin/env python3
import argparse
import dataclasses
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "crossings/ztcbias.toml"
BENCHES = ["outputs", "drift", "line", "loop", "startup", "margins", "release", "psrr", "noise", "pd", "cycle", "trim"]
DOC = Path("doc/crossings.md")
HEADER = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---" * 8 + "|"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"(\w+)=({NUMBER}(?:\.\.{NUMBER}(?:\(sigma [^)]*\))?)?)")


class Garbled(ValueError):
    pass


@dataclasses.dataclass
class Run:
    bench: str
    corner: str
    figures: dict = dataclasses.field(default_factory=dict)  # (point, figure): text as printed
    rows: list = dataclasses.field(default_factory=list)
    view: str = ""
    reason: str = ""


# READING SIGNOFF'S OUTPUT

def read_run(bench, corner, printed, table):
    run, statuses = Run(bench, corner), []
    for line in printed.splitlines():
        if match := re.fullmatch(rf"{bench} {corner}((?: [\w.+-]+=\S+)*): (.*)", line):
            words = [FIGURE.fullmatch(word) for word in match[2].split(", ")]
            if not all(words):
                raise Garbled(f"figures not read: {match[2]}")
            run.figures |= {(match[1].strip(), word[1]): word[2] for word in words}
        elif match := re.fullmatch(r"row ([\w.+-]+), ([^:]+): .*", line):
            statuses.append(match.groups())
        elif match := re.fullmatch(r"Not a sign-off\. (.+); runs in \S+", line):
            kind, _, cells = match[1].partition(" of ")
            run.view = kind + (" of " + ", ".join(sorted(cells.split(", "))) if cells else "")
        else:
            raise Garbled(f"line not read: {line}")
    if not run.figures or not run.view:
        raise Garbled("no figures or no netlist line printed")

    lines = table.splitlines()
    if lines[:2] != HEADER or len(lines) - 2 != len(statuses):
        raise Garbled("spec/table.md does not match the rows printed")
    for line, (name, status) in zip(lines[2:], statuses):
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != 8 or not cells[7].startswith(status):
            raise Garbled(f"table row not read: {line}")
        run.rows.append(dict(name=name, limit=cells[1], worst=cells[2], unit=cells[3], where=cells[4], status=cells[7]))
    return run


def simulate(bench, corner):
    out = Path(f"build/x_{bench}_{corner}")
    # One core for each signoff, so that the pool alone sets how many ngspice runs share the machine.
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out), "-j", "1"]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        return Run(bench, corner, reason=f"signoff did not start: {error}")
    out.mkdir(parents=True, exist_ok=True)
    (out / "crossings.log").write_text(done.stdout + done.stderr)
    if done.returncode not in (0, 1):
        last = (done.stderr.strip() or done.stdout.strip() or "no output").splitlines()[-1]
        return Run(bench, corner, reason=f"exit {done.returncode}: {last}")
    try:
        run = read_run(bench, corner, done.stdout, (out / "spec" / "table.md").read_text())
    except (Garbled, OSError) as error:
        return Run(bench, corner, reason=str(error))

    # signoff sim exits 1 for a missed binding row as well as for a failed run.
    missed = [row for row in run.rows if row["status"].startswith("missed") and "(stretch)" not in row["status"]]
    if unmeasured := [row["name"] for row in run.rows if row["status"].startswith("not measured")]:
        run.reason = f"not measured: {', '.join(unmeasured)}"
    elif (done.returncode == 1) != bool(missed):
        run.reason = f"exit {done.returncode} with {len(missed)} binding rows missed"
    return run


# DOCUMENT

def spec_rows(path):
    settings = tomllib.loads(Path(path).read_text())
    included = settings.get("include", [])
    return [row for other in ([included] if isinstance(included, str) else included)
            for row in spec_rows(other)] + settings.get("spec", [])


def misses(run):
    return [] if run.reason else [row for row in run.rows if row["status"].startswith("missed")]


def figure_table(runs, figure_of):
    corners = list(dict.fromkeys(run.corner for run in runs))
    found = {(run.bench, run.corner): run for run in runs}
    lines = ["| Figure | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for bench in dict.fromkeys(run.bench for run in runs):
        keys = dict.fromkeys(key for run in runs if run.bench == bench for key in run.figures)
        for point, figure in keys or [("", "(no figure)")]:
            cells = []
            for run in (found[bench, corner] for corner in corners):
                marks = [f"{row['name']} {row['status']}" for row in misses(run) if figure_of.get(row["name"]) ==
                         f"{bench}.{figure}" and row["where"] == f"{run.corner} {point}".strip()]
                text = f"failed: {run.reason}" if run.reason else run.figures.get((point, figure), "not printed")
                cells.append(", ".join([text, *marks]).replace("|", r"\|"))
            lines.append(f"| {bench} {figure}" + f" ({point})" * bool(point) + " | " + " | ".join(cells) + " |")
    return lines


def view_table(runs, corners):
    lines = ["| Netlists, as signoff printed them | Bench | Crossings |", "|---|---|---|"]
    for view in sorted({run.view for run in runs if run.view}):
        for bench in dict.fromkeys(run.bench for run in runs):
            used = [run.corner for run in runs if (run.bench, run.view) == (bench, view)]
            if used:
                lines.append(f"| {view} | {bench} | {'every crossing' if len(used) == len(corners) else ', '.join(used)} |")
    return lines


def document(runs, corners, figure_of, own_corners, jobs, minutes, kept=()):
    held = (f" signoff sim judges a row at the corner it is given in place of the row's own corners, so the rows "
            f"held to fewer corners ({own_corners}) are judged at every crossing as well.") * bool(own_corners)
    lines = [
        "This file is generated by scripts/crossings.py (`make crossings`).", "",
        "# Crossings of process, supply, temperature and passives", "",
        "The sign-off corners leave out crossings that the specification's ranges allow, so the shortest benches "
        f"of every block are run at them once, outside CI. We ran the benches {', '.join(BENCHES[:-1])} and "
        f"{BENCHES[-1]} of {CONFIG} (which includes signoff/ztcbias.toml) at the crossings below, one `signoff sim` "
        f"run for each bench and corner in build/x_BENCH_CORNER. The {len(runs)} runs took {minutes:.1f} minutes "
        f"of wall time on {jobs} workers. Crossings that are kept as corners of signoff/ztcbias.toml "
        f"({', '.join(kept) or 'none'}) run there with every row in CI, and are not repeated here.", "",
        "| Corner | Process | Temperature (C) | Supply (V) | R and C |", "|---|---|---|---|---|",
        *[f"| {c['name']} | {c['process']} | {c['temp']} | {c['vdd']} | {c.get('res', 'typical')} |" for c in corners],
        "", "signoff names the cells that it simulated from their schematics, and takes every other cell from "
        "its extracted layout.", "", *view_table(runs, corners),
        "", "## Figures", "", "Every verdict below is the status that signoff gave the row." + held, "",
        *figure_table(runs, figure_of), "", "## Misses", "",
        *([f"- {row['name']} at {row['where']}: {' '.join(filter(None, [row['worst'], row['unit']]))} "
           f"({row['limit']}), {row['status']}" for run in runs for row in misses(run)] or ["None."]),
    ]
    if failed := [run for run in runs if run.reason]:
        lines += ["", "## Failed runs", ""]
        lines += [f"- {run.bench} at {run.corner}: {run.reason} (build/x_{run.bench}_{run.corner}/crossings.log)"
                  for run in failed]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Run the shortest benches at the crossings of " + CONFIG)
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="parallel signoff runs")
    args = parser.parse_args()
    jobs = max(1, min(args.jobs, os.cpu_count()))

    corners = tomllib.loads(Path(CONFIG).read_text())["corner"]
    rows = spec_rows(CONFIG)
    figure_of = {row["name"]: row["figure"] for row in rows}
    own_corners = ", ".join(f"{row['name']} at {', '.join(row['corners'])}" for row in rows
                            if row.get("corners") and row["figure"].split(".")[0] in BENCHES)

    start = time.monotonic()
    with ThreadPoolExecutor(jobs) as pool:
        runs = list(pool.map(simulate, *zip(*[(bench, corner["name"]) for bench in BENCHES for corner in corners])))
    minutes = (time.monotonic() - start) / 60

    kept = [corner["name"] for corner in tomllib.loads(Path("signoff/ztcbias.toml").read_text()).get("corner", [])]
    DOC.write_text(document(runs, corners, figure_of, own_corners, jobs, minutes, kept))
    failed = [run for run in runs if run.reason]
    sys.stderr.write("".join(f"failed: {run.bench} at {run.corner}: {run.reason}\n" for run in failed))
    print(f"{len(runs)} runs, {len(failed)} failed, {sum(len(misses(run)) for run in runs)} rows missed, "
          f"{minutes:.1f} min; wrote {DOC}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
