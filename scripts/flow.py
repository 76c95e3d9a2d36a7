#!/usr/bin/env python3
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "ztc_trim"
PLATFORM = "sky130hd"

# Liberty judged one at a time, the flow's own two corners first
JUDGED = {
    "slow_cold": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast_cold": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
    "slow_hot": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast_hot": "sky130_fd_sc_hd__ff_100C_1v95.lib",
}
ROUTE_METRICS = (
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
    "detailedroute__antenna__violating__pins",
)
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class FlowError(Exception):
    pass


def parse_judge(text):
    """Slack in ns, clock count and total leakage in W from one run of flow/judge.tcl."""
    figures = {}
    for key in ("setup_slack", "hold_slack", "clocks"):
        found = re.findall(rf"^judge {key} {NUMBER}\s*$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"judge printed {len(found)} values of {key}")
        figures[key] = float(found[0])
    if figures["clocks"] != 1:
        raise FlowError(f"the SDC defines {figures['clocks']:g} clocks, not SCK alone")
    total = re.findall(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}", text, re.M)
    if len(total) != 1:
        raise FlowError("report_power printed no single Total row")
    figures["leakage"] = float(total[0][2])
    return figures


def parse_route(metrics):
    """Routing DRC and antenna violations from the flow's route metrics."""
    counts = {}
    for key in ROUTE_METRICS:
        if key not in metrics:
            raise FlowError(f"the route metrics have no {key}")
        counts[key] = int(metrics[key])
        if counts[key] < 0:
            raise FlowError(f"{key} is {counts[key]}, which the flow uses for a check it skipped")
    return counts


def run_flow(work, log):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"PROJECT_HOME={ROOT}", f"WORK_HOME={work}"]
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow exited {result.returncode}, see {log}")


def judge(results, liberty, log):
    environment = dict(os.environ,
                       JUDGE_ODB=str(results / "6_final.odb"), JUDGE_SDC=str(results / "6_final.sdc"),
                       JUDGE_SPEF=str(results / "6_final.spef"), JUDGE_LIB=str(liberty))
    for name in ("JUDGE_ODB", "JUDGE_SDC", "JUDGE_SPEF", "JUDGE_LIB"):
        if not Path(environment[name]).is_file():
            raise FlowError(f"{environment[name]} is missing")
    result = subprocess.run(["openroad", "-exit", "-no_init", str(ROOT / "flow" / "judge.tcl")],
                            env=environment, capture_output=True, text=True)
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\[?ERROR|^Error", result.stdout + result.stderr, re.M):
        raise FlowError(f"openroad failed on {liberty.name}, see {log}")
    return parse_judge(result.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description="stock OpenROAD flow on ztc_trim and its timing")
    default = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    parser.add_argument("--work", default=str(default))
    args = parser.parse_args(argv)

    work = Path(args.work).resolve()
    pdk = os.environ.get("PDK_ROOT", "")
    liberty = Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    try:
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)
        run_flow(work, work / "flow.log")

        results = work / "results" / PLATFORM / DESIGN / "base"
        metrics_file = work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.json"
        if not metrics_file.is_file():
            raise FlowError(f"{metrics_file} is missing")
        route = parse_route(json.loads(metrics_file.read_text()))

        setup, hold = [], []
        for corner, name in JUDGED.items():
            figures = judge(results, liberty / name, work / f"judge_{corner}.log")
            print(f"{corner} ({name}): setup {figures['setup_slack']:.3f} ns, hold {figures['hold_slack']:.3f} ns")
            print(f"flow_leakage_nw_{corner} = {figures['leakage'] * 1e9:.3f}")
            setup.append(figures["setup_slack"])
            hold.append(figures["hold_slack"])
    except (FlowError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"routing DRC {route[ROUTE_METRICS[0]]}, antenna nets {route[ROUTE_METRICS[1]]}, "
          f"antenna pins {route[ROUTE_METRICS[2]]}")
    print(f"flow_setup_slack = {min(setup):.4f}")
    print(f"flow_hold_slack = {min(hold):.4f}")
    print(f"flow_violations = {sum(route.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
