#!/usr/bin/env python3
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow/config.mk"
WORK = ROOT / "build/flow"
RUN = "ihp-sg13g2/quorx_ready/base"
CORNERS = ("slow", "fast")
CORES = 2
MINUTES = 20  # the whole flow takes about a minute on two cores
TOLERANCE = 0.001  # ns, between the corner reports (four digits) and the metrics (six)

SLACK = re.compile(r"^\s*(-?\d+\.(\d+))\s+slack \((MET|VIOLATED)\)\s*$")
CORNER = re.compile(r"^Corner: (\S+)\s*$")
MAKE_ERROR = re.compile(r"\*\*\* \[\S+: (\S+)\] Error")


class FlowError(Exception):
    pass


# FLOW RUN
def failure(log):
    """The first make target that failed, with the first tool error in the log."""
    lines = log.read_text(errors="replace").splitlines() if log.is_file() else []
    steps = [match.group(1) for line in lines if (match := MAKE_ERROR.search(line))]
    errors = [line for line in lines if "[ERROR" in line] or [line for line in lines if line.startswith("Error")]
    step = steps[0] if steps else "an unknown step"
    return f"{step}: {errors[0].strip()[:200]}" if errors else step


def run_flow(work, minutes):
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts")

    # A make above this script would hand its job server and flags to the flow.
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    environment["TMPDIR"] = "/tmp"
    runtime = work / "runtime"  # for the images that the final report draws
    runtime.mkdir(mode=0o700)
    environment["XDG_RUNTIME_DIR"] = str(runtime)
    command = ["make", f"--file={flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={CORES}", "all", "drc"]

    log = work / "flow.log"
    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=work, env=environment, stdout=output, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, start_new_session=True)
        try:
            code = process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            try:
                process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
            raise FlowError(f"the flow ran past {minutes} minutes (log {log})")
    if code:
        raise FlowError(f"make failed with exit {code} in {failure(log)} (log {log})")


# TIMING
def corner_slack(report, corner):
    """Worst slack over the path groups of one corner's report_checks output."""
    if not report.is_file():
        raise FlowError(f"{report} is missing")
    slacks, corners = [], set()
    for line in report.read_text(errors="replace").splitlines():
        if match := CORNER.match(line):
            corners.add(match.group(1))
        elif "slack" in line:
            match = SLACK.match(line)
            if not match:
                raise FlowError(f"{report}: unparsed slack line: {line.strip()}")
            text, digits, status = match.groups()
            if text.startswith("-") != (status == "VIOLATED"):
                raise FlowError(f"{report}: slack {text} marked {status}")
            # A violation below the last printed digit reads -0.0000, so it is held one digit below zero.
            value = min(float(text), -10.0 ** -len(digits)) if status == "VIOLATED" else float(text)
            slacks.append(value)
    if not slacks:
        raise FlowError(f"{report} holds no slack")
    if corners != {corner}:
        raise FlowError(f"{report} holds corners {sorted(corners)}, expected {corner}")
    return min(slacks)


def worst_slack(reports, check):
    """Worst slack of one check over both corners, and each corner's own."""
    slacks = {corner: corner_slack(reports / f"6_{check}_{corner}.rpt", corner) for corner in CORNERS}
    return min(slacks.values()), slacks


# METRICS
def read_metrics(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}")
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} holds no metrics")
    return metrics


def metric(metrics, name, path, kind=float, signed=False):
    value = metrics.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path}: {name} is {value!r}")
    if kind is int and value != int(value):
        raise FlowError(f"{path}: {name} is {value}, not a count")
    if value < 0 and not signed:
        raise FlowError(f"{path}: {name} is {value}")
    return kind(value)


# GDS CHECK
def gds_drc(path):
    """KLayout's markers on the final GDS, as layout rules and global density rules.

    The block carries no metal fill, so the density rules are left to the chip and counted apart.
    """
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    try:
        database = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise FlowError(f"{path}: {error}")
    categories, items = database.find("categories"), database.find("items")
    if categories is None or items is None:
        raise FlowError(f"{path} has no categories or items")
    density = {category.findtext("name") for category in categories
               if re.search(r"density|coverage", category.findtext("description") or "", re.IGNORECASE)}

    rules = misses = 0
    for item in items:
        name = (item.findtext("category") or "").strip("'")
        if not name:
            raise FlowError(f"{path}: marker without a category")
        if name in density:
            misses += 1
        else:
            rules += 1
    return rules, misses


# FIGURES
def figures(work):
    reports, logs = work / "reports" / RUN, work / "logs" / RUN
    setup, setup_corners = worst_slack(reports, "setup")
    hold, hold_corners = worst_slack(reports, "hold")
    route_path, finish_path = logs / "5_2_route.json", logs / "6_report.json"
    route, finish = read_metrics(route_path), read_metrics(finish_path)
    rules, misses = gds_drc(reports / "6_drc.lyrdb")

    # The corner reports come from this flow's own hook, so they are held to the flow's worst slack.
    for check, worst in (("setup", setup), ("hold", hold)):
        overall = metric(finish, f"finish__timing__{check}__ws", finish_path, signed=True)
        if abs(worst - overall) > TOLERANCE:
            raise FlowError(f"worst {check} slack {worst} of the corner reports is not {overall} of {finish_path}")

    result = {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "drc_violations": metric(route, "detailedroute__route__drc_errors", route_path, int),
        "antenna_violations": metric(route, "detailedroute__antenna__violating__nets", route_path, int),
        "antenna_pins": metric(route, "detailedroute__antenna__violating__pins", route_path, int),
        "gds_drc_violations": rules,
        "gds_density_misses": misses,
        "core_area_um2": metric(finish, "finish__design__core__area", finish_path),
        "cell_area_um2": metric(finish, "finish__design__instance__area__stdcell", finish_path),
        "cell_count": metric(finish, "finish__design__instance__count__stdcell", finish_path, int),
    }
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = setup_corners[corner]
        result[f"hold_slack_{corner}_ns"] = hold_corners[corner]
    return result


def main():
    start = time.monotonic()
    try:
        run_flow(WORK, MINUTES)
        result = figures(WORK)
    except (FlowError, OSError) as error:
        sys.exit(f"flow: {error}")
    result["wall_s"] = round(time.monotonic() - start, 1)
    for name, value in result.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
