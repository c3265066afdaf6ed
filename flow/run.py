#!/usr/bin/env python3
"""OpenROAD flow of the nervetap logic."""

import argparse
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
STAGE = Path("sky130hd") / "nt_logic" / "base"


class FlowError(RuntimeError):
    """A flow run or report that cannot give the figures."""


# Run the stock flow from synthesis to the final report
def run_flow(work, flow_home):
    """The flow's own lvs target fails as installed, so the run stops at finish."""
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", "finish"]
    # Give abc its scratch folder in /tmp
    env = dict(os.environ, TMPDIR="/tmp")
    log_path = work / "flow.log"
    rtl = hashlib.sha1((ROOT / "rtl" / "nt_logic.sv").read_bytes()).hexdigest()
    print(f"flow: running {flow_home} on rtl/nt_logic.sv (sha1 {rtl[:12]}), log in {log_path}", flush=True)
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=work, env=env, stdout=log, stderr=subprocess.STDOUT,
                                check=False)
    if result.returncode != 0:
        tail = "".join(log_path.read_text().splitlines(keepends=True)[-15:])
        raise FlowError(f"the flow exited with {result.returncode}; the end of {log_path}:\n{tail}")


# Read named metrics from one of the flow's JSON logs
def metrics(path, names):
    if not path.is_file():
        raise FlowError(f"no report at {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None
    values = {}
    for name in names:
        value = data.get(name)
        if not isinstance(value, (int, float)):
            raise FlowError(f"{path} has no number under {name}")
        values[name] = value
    return values


# Read the hook's figures, one name and value a line
def hook_figures(path):
    if not path.is_file():
        raise FlowError(f"no report at {path}")
    figures = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 2:
            raise FlowError(f"{path}: cannot read '{line}'")
        try:
            figures[words[0]] = float(words[1])
        except ValueError:
            raise FlowError(f"{path}: {words[1]} is not a number") from None
    return figures


# Count the violations in the detailed router's DRC report
def drc_violations(path):
    if not path.is_file():
        raise FlowError(f"no report at {path}")
    return sum(1 for line in path.read_text().splitlines() if line.startswith("violation type:"))


# Read the on-chip-variation derate that the final timing ran with
def derate_pct(sdc_path):
    if not sdc_path.is_file():
        raise FlowError(f"no constraints at {sdc_path}")
    derates = {}
    for line in sdc_path.read_text().splitlines():
        match = re.fullmatch(r"set_timing_derate\s+-(early|late)\s+([0-9.]+)", line.strip())
        if match:
            derates[match.group(1)] = float(match.group(2))
    if set(derates) != {"early", "late"}:
        raise FlowError(f"{sdc_path} does not set both an early and a late derate")
    return round(100 * min(1 - derates["early"], derates["late"] - 1), 3)


def figures(work):
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE
    results = work / "results" / STAGE

    # Check the slack of the flow's own final report against the hook's
    final = metrics(logs / "6_report.json", ["finish__timing__setup__ws", "finish__timing__hold__ws"])
    hook = hook_figures(reports / "nt_figures.txt")
    setup = final["finish__timing__setup__ws"]
    hold = final["finish__timing__hold__ws"]
    for check, worst in (("setup", setup), ("hold", hold)):
        corners = [hook.get(f"{check}_slack_{corner}") for corner in ("slow", "fast")]
        if None in corners:
            raise FlowError(f"the hook did not record the {check} slack of both corners")
        print(f"flow: {check} slack {corners[0]:.3f} ns at slow, {corners[1]:.3f} ns at fast")
        if abs(min(corners) - worst) > 0.002:
            raise FlowError(f"the final report's {check} slack {worst:.4f} ns is not the worse corner's")

    # Count routing and antenna violations of the routed design
    route = metrics(logs / "5_2_route.json", ["detailedroute__route__drc_errors",
                                              "detailedroute__antenna__violating__nets"])
    drc = drc_violations(reports / "5_route_drc.rpt")
    if drc != route["detailedroute__route__drc_errors"]:
        raise FlowError(f"the DRC report lists {drc} violations, the route log "
                        f"{route['detailedroute__route__drc_errors']}")
    print(f"flow: {drc} routing and {route['detailedroute__antenna__violating__nets']} antenna violations")

    values = {
        "setup_slack_ns": round(setup, 4),
        "hold_slack_ns": round(hold, 4),
        "route_violations": int(drc + route["detailedroute__antenna__violating__nets"]),
        "derate_pct": derate_pct(results / "6_final.sdc"),
    }
    for name in ("clock_insertion_min_fast", "clock_insertion_max_fast", "ph_path_fast", "q_path_fast"):
        if name not in hook:
            raise FlowError(f"the hook did not record {name}")
        values[f"{name}_ns"] = hook[name]
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=str(ROOT / "build" / "flow"), help="run folder")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        flow_home = Path(os.environ.get("FLOW_HOME", ""))
        if not (flow_home / "Makefile").is_file():
            raise FlowError(f"FLOW_HOME ({flow_home}) holds no flow Makefile")
        work = Path(args.work).resolve()
        run_flow(work, flow_home)
        print(f"flow: finished in {time.monotonic() - started:.0f} s")
        values = figures(work)
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
