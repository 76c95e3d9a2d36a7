#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/ztc_trim.sv"]
BENCHES = {
    "ztc_trim_tb": "benches/logic/ztc_trim_tb.sv",
    "ztc_trim_reset_tb": "benches/logic/ztc_trim_reset_tb.sv",
}
COUNT = re.compile(r"^(\w+) (failures|unknowns) = (\d+)\s*$")


class BenchError(Exception):
    pass


def parse(text, bench):
    """Failures and unknowns that one bench printed; it must print each exactly once and reach $finish."""
    counts = {}
    for line in text.splitlines():
        match = COUNT.match(line.strip())
        if not match or match.group(1) != bench:
            continue
        key = match.group(2)
        if key in counts:
            raise BenchError(f"{bench} printed {key} twice")
        counts[key] = int(match.group(3))
    for key in ("failures", "unknowns"):
        if key not in counts:
            raise BenchError(f"{bench} printed no {key}")
    if "$finish called" not in text:
        raise BenchError(f"{bench} did not reach $finish")
    return counts["failures"], counts["unknowns"]


def run(command, cwd):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited {result.returncode}:\n{output}")
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(description="Icarus testbenches of ztc_trim")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic" / "bench")))
    parser.add_argument("--rtl", nargs="+", default=[str(ROOT / source) for source in SOURCES])
    args = parser.parse_args(argv)

    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    failures = unknowns = 0
    try:
        for bench, source in BENCHES.items():
            image = work / f"{bench}.vvp"
            run(["iverilog", "-g2012", "-Wall", "-o", str(image), *args.rtl, str(ROOT / source)], work)
            output = run(["vvp", "-n", str(image)], work)
            (work / f"{bench}.log").write_text(output)
            bench_failures, bench_unknowns = parse(output, bench)
            print(f"{bench}: {bench_failures} failures, {bench_unknowns} unknown outputs")
            failures += bench_failures
            unknowns += bench_unknowns
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"logic_failures = {failures}")
    print(f"logic_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
