"""The trim logic through the stock OpenROAD flow: worst slack over the slow and fast corners, route violations."""

import argparse
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
FOLDER = Path("sky130hd") / "trim_sar" / "base"
TIMEOUT = 900
CORES = 2
NUMBER = r"-?(?:\d+\.\d*|\.\d+|\d+)"


class FlowError(Exception):
    pass


# reading the flow's reports

def corner_slacks(text):
    """{(corner, check): worst slack} from the report of flow/final.tcl, one section per corner and check."""
    parts = re.split(r"(?m)^corner (\S+) (\S+)$", text)
    if parts[0].strip():
        raise FlowError("the slack report starts with text outside any section")

    slacks = {}
    for corner, check, body in zip(parts[1::3], parts[2::3], parts[3::3]):
        if check not in CHECKS:
            raise FlowError(f"the slack report has a section for '{check}'")
        if (corner, check) in slacks:
            raise FlowError(f"the slack report has two sections for {corner} {check}")
        corners = set(re.findall(r"(?m)^Corner: (\S+)$", body))
        if corners != {corner}:
            named = ", ".join(sorted(corners)) or "no named corner"
            raise FlowError(f"the {corner} {check} section holds paths at {named}")
        lines = [line for line in body.splitlines() if re.search(r"\bslack\b", line)]
        values = []
        for line in lines:
            found = re.fullmatch(rf"\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*", line)
            if not found:
                raise FlowError(f"unread slack line for {corner} {check}: {line.strip()}")
            values.append(float(found.group(1)))
        if not values:
            raise FlowError(f"no path in the slack report for {corner} {check}")
        slacks[(corner, check)] = min(values)
    return slacks


def worst(slacks, check):
    missing = [corner for corner in CORNERS if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"no {check} slack at the {', '.join(missing)} corner")
    return min(slacks[(corner, check)] for corner in CORNERS)


def route_violations(metrics_text, drc_text):
    """Detailed-route DRC count from the route step's metrics, which must agree with its DRC report."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"unread route metrics: {error}") from None
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError("the route metrics hold no DRC count")

    listed = len(re.findall(r"(?m)^\s*violation type:", drc_text))
    if listed != count:
        raise FlowError(f"the route metrics count {count} violations and the DRC report lists {listed}")
    return count


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


# running the flow

def run_flow(work, timeout, cores):
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    makefile = flow_home / "Makefile"
    for needed in (makefile, CONFIG):
        if not needed.is_file():
            raise FlowError(f"{needed} is missing")
    if "PDK_ROOT" not in os.environ:
        raise FlowError("PDK_ROOT is not set")
    for tool in ("make", "yosys", "openroad"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not on PATH")

    for stage in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / stage, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    environment = dict(os.environ, LEOPIX_ROOT=str(ROOT), FLOW_HOME=str(flow_home), TMPDIR="/tmp")
    command = ["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"FLOW_HOME={flow_home}", f"NUM_CORES={cores}"]
    log_path = work / "flow.log"
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            status = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"the flow took more than {timeout} s; {log_path}") from None
    if status != 0:
        tail = "".join(log_path.read_text().splitlines(keepends=True)[-30:])
        raise FlowError(f"the flow exited {status}; {log_path}\n{tail}")


def figures(work):
    reports = work / "reports" / FOLDER
    slacks = corner_slacks(read(reports / "6_corner_slack.rpt"))
    violations = route_violations(read(work / "logs" / FOLDER / "5_2_route.json"), read(reports / "5_route_drc.rpt"))

    found = {}
    for corner in CORNERS:
        for check in CHECKS:
            found[f"{check}_slack_{corner}_ns"] = slacks[(corner, check)]
    found["setup_slack_ns"] = worst(slacks, "setup")
    found["hold_slack_ns"] = worst(slacks, "hold")
    found["route_violations"] = violations
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=WORK)
    parser.add_argument("--timeout", type=int, default=TIMEOUT, help="seconds for the whole flow")
    parser.add_argument("--cores", type=int, default=CORES)
    parser.add_argument("--reports-only", action="store_true", help="read the reports of an earlier run in --work")
    arguments = parser.parse_args(argv)

    started = time.time()
    work = arguments.work.resolve()
    try:
        if not arguments.reports_only:
            run_flow(work, arguments.timeout, arguments.cores)
        found = figures(work)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value:g}")
    print(f"flow: {'reports of ' if arguments.reports_only else ''}{work}, {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
