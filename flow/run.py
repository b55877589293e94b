"""goose_tx_logic through the stock OpenROAD flow on sky130hd, judged on its own reports."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "goose_tx_logic.sdc"
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"missing report {path}") from error


def metric(path, key):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON") from error
    if key not in metrics:
        raise FlowError(f"{path} has no {key}")
    value = metrics[key]
    if not isinstance(value, (int, float)) or isinstance(value, bool) or value < 0:
        raise FlowError(f"{path}: {key} = {value!r}")
    return int(value)


def route_violations(report, metrics):
    listed = len(re.findall(r"^\s*violation type", read_text(report), re.MULTILINE))
    return max(listed, metric(metrics, "detailedroute__route__drc_errors"))


def antenna_violations(metrics):
    return metric(metrics, "detailedroute__antenna__violating__nets")


def drc_count(report):
    text = read_text(report).strip()
    if not text.isdigit():
        raise FlowError(f"{report} holds {text!r}, not a count")
    return int(text)


def worst_slacks(log):
    text = read_text(log)
    found = {}
    for kind in ("max", "min"):
        match = re.findall(rf"^worst slack {kind} (\S+)$", text, re.MULTILINE)
        if len(match) != 1:
            raise FlowError(f"{log} gives {len(match)} worst {kind} slacks")
        try:
            found[kind] = float(match[0])
        except ValueError:
            found[kind] = math.nan
        if not math.isfinite(found[kind]):
            raise FlowError(f"{log}: worst {kind} slack {match[0]!r}")
    return found["max"], found["min"]


def judge(reports, logs, sta_logs):
    violations = (
        drc_count(reports / "6_drc_count.rpt")
        + route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.json")
        + antenna_violations(logs / "5_2_route.json")
    )
    slacks = [worst_slacks(log) for log in sta_logs]
    setup = min(slack[0] for slack in slacks)
    hold = min(slack[1] for slack in slacks)
    return violations, setup, hold


def make(environment, *targets, log):
    command = ["make", "-f", f"{environment['FLOW_HOME']}/Makefile", *targets]
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=WORK, env=environment, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"{' '.join(targets)} failed, see {log}")


def flow_variables(environment, *names):
    command = ["make", "-s", "-f", f"{environment['FLOW_HOME']}/Makefile", *[f"print-{name}" for name in names]]
    done = subprocess.run(command, cwd=WORK, env=environment, capture_output=True, text=True)
    values = dict(re.findall(r"^(\w+): (.*)$", done.stdout, re.MULTILINE))
    if done.returncode != 0 or any(not values.get(name) for name in names):
        raise FlowError(f"the flow does not give {', '.join(names)}")
    return values


def run():
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    environment = dict(os.environ)
    environment.update(
        FLOW_HOME=os.environ.get("FLOW_HOME", "/opt/orfs/flow"),
        DESIGN_CONFIG=str(CONFIG),
        WORK_HOME=str(WORK),
        TMPDIR="/tmp",
        NUM_CORES="2",
    )
    variables = flow_variables(
        environment, "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "KLAYOUT_DRC_FILE", "SLOW_LIB_FILES", "FAST_LIB_FILES"
    )

    make(environment, "finish", log=WORK / "finish.log")

    # the kit's deck asks for four threads, and the machine is shared
    deck = WORK / "sky130hd.lydrc"
    text = read_text(variables["KLAYOUT_DRC_FILE"])
    if not re.search(r"^threads\(\d+\)$", text, re.MULTILINE):
        raise FlowError("the DRC deck sets no thread count")
    deck.write_text(re.sub(r"^threads\(\d+\)$", "threads(2)", text, flags=re.MULTILINE))
    environment["KLAYOUT_DRC_FILE"] = str(deck)
    make(environment, "drc", log=WORK / "drc.log")

    sta_logs = []
    for corner in CORNERS:
        log = WORK / f"sta_{corner}.log"
        sta = dict(
            environment,
            RESULTS_DIR=variables["RESULTS_DIR"],
            GOOSE_LIB_FILES=variables[f"{corner.upper()}_LIB_FILES"],
            GOOSE_SDC=str(SDC),
        )
        with open(log, "w") as stream:
            done = subprocess.run(
                ["openroad", "-no_init", "-exit", str(ROOT / "flow" / "slack.tcl")],
                cwd=WORK, env=sta, stdout=stream, stderr=subprocess.STDOUT,
            )
        if done.returncode != 0:
            raise FlowError(f"timing at the {corner} corner failed, see {log}")
        sta_logs.append(log)

    return judge(Path(variables["REPORTS_DIR"]), Path(variables["LOG_DIR"]), sta_logs)


def main():
    try:
        violations, setup, hold = run()
    except FlowError as error:
        print(f"encoder flow: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    main()
