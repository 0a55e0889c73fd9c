# Stock-flow figures of the sequencer

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
SLACK = re.compile(r"^(setup|hold)_slack = (\S+)$", re.MULTILINE)


class FlowError(RuntimeError):
    pass


def route_violations(route_json):
    path = Path(route_json)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    try:
        metrics = json.loads(path.read_text())
        return int(metrics["detailedroute__route__drc_errors"])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise FlowError(f"{path}: no detailed-route violation count ({error})") from None


def parse_slack(text):
    """Worst setup and hold slack printed by flow/slack.tcl, in ns."""
    found = {kind: value for kind, value in SLACK.findall(text)}
    if set(found) != {"setup", "hold"}:
        raise FlowError("the timing report lacks a setup or hold slack")
    try:
        return {kind: float(value) for kind, value in found.items()}
    except ValueError as error:
        raise FlowError(f"unreadable slack ({error})") from None


def corner_slack(results, liberty):
    environment = dict(os.environ, CORNER_LIB=str(liberty), FLOW_RESULTS=str(results))
    done = subprocess.run(["sta", "-no_init", "-exit", "flow/slack.tcl"], capture_output=True, text=True,
                          env=environment)
    if done.returncode != 0:
        raise FlowError(f"sta failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return parse_slack(done.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description="route violations and slack of the flow's sequencer")
    parser.add_argument("--work", default="build/flow")
    args = parser.parse_args(argv)
    base = Path(args.work)
    results = base / "results/ihp-sg13g2/sequencer/base"
    liberty_folder = Path(os.environ.get("FLOW_HOME", "/nonexistent")) / "platforms/ihp-sg13g2/lib"
    try:
        figures = {"route_violations": route_violations(base / "logs/ihp-sg13g2/sequencer/base/5_2_route.json")}
        for corner, liberty in CORNERS.items():
            if not (liberty_folder / liberty).is_file():
                raise FlowError(f"{liberty_folder / liberty} is missing")
            slack = corner_slack(results, liberty_folder / liberty)
            figures[f"setup_slack_{corner}_ns"] = slack["setup"]
            figures[f"hold_slack_{corner}_ns"] = slack["hold"]
    except FlowError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
