#!/usr/bin/env python3
"""tutla_logic through the kit's OpenROAD flow, timed at the slow and fast corners with a 5% derate."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tutla import cost  # noqa: E402

SCRIPT = ROOT / "flow/run.sh"
CORNERS = ("slow", "fast")
SERIAL_PORTS = [f"ser_{stream}[{bit}]" for stream in ("main", "post") for bit in range(8)]
REPORTS = Path("reports/asap7/tutla_logic/base")
LOGS = Path("logs/asap7/tutla_logic/base")
VIOLATION = re.compile(r"^\s*violation type:", re.M)
ROUTE_COUNT = re.compile(r"Number of violations = (\d+)\.")


class FlowError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{where}: {text!r} is not a finite number")
    return value


def parse_timing(text, corner):
    """Setup and hold slack and the earliest and latest arrival at each ser_* port, in ps, from one corner's report."""
    found = {"arrivals": {}}
    for index, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        where = f"{corner} report line {index}"
        if words[0] == "corner" and len(words) == 2:
            found["corner"] = words[1]
        elif words[0] in ("setup_slack", "hold_slack") and len(words) == 2:
            found[words[0]] = number(words[1], where)
        elif words[0] == "arrival" and len(words) == 4:
            early, late = number(words[2], where), number(words[3], where)
            if early > late:
                raise FlowError(f"{where}: earliest arrival {early} is later than latest {late}")
            found["arrivals"][words[1]] = (early, late)
        else:
            raise FlowError(f"{where} not understood: {line!r}")
    if found.get("corner") != corner:
        raise FlowError(f"the {corner} report names corner {found.get('corner')!r}")
    for name in ("setup_slack", "hold_slack"):
        if name not in found:
            raise FlowError(f"the {corner} report has no {name}")
    missing = [port for port in SERIAL_PORTS if port not in found["arrivals"]]
    if missing:
        raise FlowError(f"the {corner} report has no arrival at {', '.join(missing)}")
    return found


def parse_violations(report, log):
    """Violations left by detailed routing: the entries of its DRC report, which must agree with its log."""
    entries = len(VIOLATION.findall(report))
    counts = ROUTE_COUNT.findall(log)
    if not counts:
        raise FlowError("the detailed-route log gives no count of violations")
    if int(counts[-1]) != entries:
        raise FlowError(f"the detailed-route log ends with {counts[-1]} violations and its DRC report lists {entries}")
    return entries


def summarise(timing, violations):
    """Worst slacks over both corners and each corner's ser_* arrival limits, as the bench prints them."""
    figures = {"setup_slack_ps": min(timing[corner]["setup_slack"] for corner in CORNERS),
               "hold_slack_ps": min(timing[corner]["hold_slack"] for corner in CORNERS),
               "route_violations": violations}
    for corner in CORNERS:
        arrivals = timing[corner]["arrivals"].values()
        figures[f"ser_arrival_min_ps_{corner}"] = min(early for early, _ in arrivals)
        figures[f"ser_arrival_max_ps_{corner}"] = max(late for _, late in arrivals)
    return figures


def read(folder):
    def text(path):
        try:
            return (folder / path).read_text()
        except OSError as error:
            raise FlowError(f"cannot read {path}: {error.strerror}") from None

    timing = {corner: parse_timing(text(REPORTS / f"7_timing_{corner}.rpt"), corner) for corner in CORNERS}
    violations = parse_violations(text(REPORTS / "5_route_drc.rpt"), text(LOGS / "5_2_route.log"))
    return summarise(timing, violations)


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the OpenROAD flow on tutla_logic and print its slack")
    parser.add_argument("--cores", type=int, default=1, help="threads for OpenROAD")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/runs/flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    start = time.monotonic()
    with open(folder / "flow.log", "w") as log:
        done = subprocess.run([str(SCRIPT), str(folder)], cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                              env={**os.environ, "NUM_CORES": str(args.cores)})
    wall = time.monotonic() - start
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    if done.returncode != 0:
        print(f"flow failed with exit code {done.returncode}; see {folder / 'flow.log'}", file=sys.stderr)
        return 1
    try:
        figures = read(folder)
    except FlowError as error:
        print(f"flow reports: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.3f}")
    print(f"flow_wall_s = {wall:.0f}")
    print(f"flow_cpu_s = {used.ru_utime + used.ru_stime:.0f}")
    cost.show()
    return 0


if __name__ == "__main__":
    sys.exit(main())
