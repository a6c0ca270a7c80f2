#!/usr/bin/env python3
# ---------------------------------------------------------------
# run.py  OpenROAD flow of remxo_ctrl and its three figures
# ---------------------------------------------------------------
import json
import math
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW_DIR  = Path(__file__).resolve().parent
ROOT      = FLOW_DIR.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
CORES     = "2"
PERIOD_NS = 1000.0
PLATFORM  = "ihp-sg13g2"
DESIGN    = "remxo_ctrl"


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    return ROOT / "build" / "flow" / "orfs"


def run_flow(work):
    # The flow's make is incremental, so every run starts from an
    # empty folder to avoid reading a previous run's reports.
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    command = [
        "make", "-f", str(FLOW_HOME / "Makefile"),
        f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
        f"FLOW_HOME={FLOW_HOME}",
        f"WORK_HOME={work}",
        f"NUM_CORES={CORES}",
        "finish",
    ]
    log = work / "flow.log"
    start = time.time()
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=work, stdout=stream,
                                stderr=subprocess.STDOUT)
    usage = os.times()
    cpu = usage.children_user + usage.children_system
    print(f"flow: {time.time() - start:.0f} s wall, {cpu:.0f} s CPU, log {log}",
          file=sys.stderr)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"make finish exited with {result.returncode}")


def metrics(path):
    if not path.is_file():
        fail(f"missing metrics {path}")
    return json.loads(path.read_text())


def metric(table, key):
    if key not in table:
        fail(f"metric {key} missing")
    return table[key]


# The violations are the detailed router's own count after its last
# iteration plus the nets that its final antenna check flags.
def route_violations(logs):
    route = metrics(logs / "5_2_route.json")
    drc = metric(route, "detailedroute__route__drc_errors")
    antenna = metric(route, "detailedroute__antenna__violating__nets")
    if drc < 0 or antenna < 0:
        fail("the router reported no violation count")
    return drc + antenna


# The slacks are the worst of the slow and fast corners, which
# corner_slack.tcl writes in the flow's final report stage from the
# routed design, its extracted parasitics and the SDC's 5 % derate.
def corner_slacks(reports):
    path = reports / "6_corner_slack.rpt"
    if not path.is_file():
        fail(f"missing report {path}")

    slacks = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[1] in ("setup", "hold"):
            try:
                slacks[(words[0], words[1])] = float(words[2])
            except ValueError:
                pass

    figures = {}
    for check in ("setup", "hold"):
        values = []
        for corner in ("slow", "fast"):
            value = slacks.get((corner, check))
            # A slack beyond one period means no path was constrained.
            if value is None or not math.isfinite(value) or abs(value) > PERIOD_NS:
                fail(f"no {check} slack for corner {corner} in {path}")
            values.append(value)
        figures[check] = min(values)
    return figures


def main():
    if not (FLOW_HOME / "Makefile").is_file():
        fail(f"no OpenROAD flow at {FLOW_HOME}")

    work = work_folder()
    run_flow(work)

    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    violations = route_violations(logs)
    slacks = corner_slacks(reports)

    final = metrics(logs / "6_report.json")
    area = metric(final, "finish__design__die__area")
    cells = metric(final, "finish__design__instance__count")
    registers = metric(final, "finish__design__instance__count__class:sequential_cell")
    print(f"flow: die {area:.0f} um2, {cells} cells, {registers} registers",
          file=sys.stderr)

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {slacks['setup']:.4f}")
    print(f"hold_slack_ns = {slacks['hold']:.4f}")


if __name__ == "__main__":
    main()
