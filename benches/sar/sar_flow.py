#!/usr/bin/env python3
"""The SAR through the stock ORFS flow, then timed with one corner loaded at a time."""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

CORNERS = ("slow", "fast")
TOOLS = ("make", "yosys", "openroad", "klayout")
RESULTS = Path("results/ihp-sg13g2/sar/base")
ROUTE_METRICS = Path("logs/ihp-sg13g2/sar/base/5_2_route.json")
FINAL_METRICS = Path("logs/ihp-sg13g2/sar/base/6_report.json")

GROUP = re.compile(r"(max_delay/setup|min_delay/hold) group (\S.*)")
ENDPOINT = re.compile(r"(\S.*?)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)")


class FlowError(Exception):
    pass


def metrics(text, name):
    try:
        found = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{name} is not JSON: {error}") from None
    if not isinstance(found, dict):
        raise FlowError(f"{name} holds no metrics")
    return found


def metric(found, key, name):
    value = found.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{name} has no number under {key}")
    return value


def route_violations(text):
    value = metric(metrics(text, "the route metrics"), "detailedroute__route__drc_errors", "the route metrics")
    if not isinstance(value, int) or value < 0:
        raise FlowError(f"the route metrics give {value} violations")
    return value


def printed_variable(text, name):
    """The words of NAME in the output of ORFS's print-NAME target."""
    for line in text.splitlines():
        if line.startswith(f"{name}:"):
            words = line[len(name) + 1:].split()
            if words:
                return words
    raise FlowError(f"the flow printed no {name}")


def section(log, name):
    """The lines between '== NAME' and the next '== ' marker of corner_timing.tcl."""
    lines = log.splitlines()
    if f"== {name}" not in lines:
        raise FlowError(f"the timing log has no {name} section")
    start = lines.index(f"== {name}") + 1
    end = next((index for index in range(start, len(lines)) if lines[index].startswith("== ")), None)
    if end is None:
        raise FlowError(f"the timing log's {name} section is cut off")
    return "\n".join(lines[start:end])


def setup_problems(text):
    return [line.strip() for line in text.splitlines() if line.strip()]


def worst_slacks(text):
    """Worst setup and hold slack over the path groups of a 'report_checks -format end'."""
    found = {"setup": [], "hold": []}
    kind = group = None
    rows = 0
    for line in text.splitlines():
        line = line.strip()
        if not line or set(line) == {"-"} or line.startswith(("Required", "Endpoint")):
            continue

        if match := GROUP.fullmatch(line):
            if kind and not rows:
                raise FlowError(f"group {group} lists no endpoint")
            kind = "setup" if match[1] == "max_delay/setup" else "hold"
            group, rows = match[2], 0
            continue

        match = ENDPOINT.fullmatch(line)
        if not match or not kind:
            raise FlowError(f"unread line in the slack report: {line}")
        required, actual, slack = (float(value) for value in match.group(2, 3, 4))
        margin = required - actual if kind == "setup" else actual - required
        if abs(margin - slack) > 1e-3 or (slack < 0) != (match[5] == "VIOLATED"):
            raise FlowError(f"slack does not follow from its times: {line}")
        found[kind].append(slack)
        rows += 1

    if kind and not rows:
        raise FlowError(f"group {group} lists no endpoint")
    for kind, slacks in found.items():
        if not slacks:
            raise FlowError(f"the slack report has no {kind} path")
    return {kind: min(slacks) for kind, slacks in found.items()}


def run_flow(root, work, environment):
    config = root / "flow/sar/config.mk"
    make = ["make", "-f", f"{environment['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={config}", f"WORK_HOME={work}"]
    with open(work.parent / "flow.log", "w") as log:
        if subprocess.run([*make, "finish"], cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT).returncode:
            raise FlowError(f"the flow stopped, see {work.parent / 'flow.log'}")
    for name in ("6_final.odb", "6_final.gds", "6_final.spef"):
        if not (work / RESULTS / name).is_file():
            raise FlowError(f"the flow left no {name}")

    printed = subprocess.run([*make, "-s", *(f"print-{corner.upper()}_LIB_FILES" for corner in CORNERS)],
                             cwd=work, env=environment, capture_output=True, text=True)
    if printed.returncode:
        raise FlowError(f"make could not print the corners' Liberty: {printed.stderr.strip()}")
    return {corner: printed_variable(printed.stdout, f"{corner.upper()}_LIB_FILES") for corner in CORNERS}


def time_corner(root, work, folder, liberty, environment):
    folder.mkdir(parents=True, exist_ok=True)
    names = {"SAR_LIBERTY": " ".join(liberty), "SAR_ODB": str(work / RESULTS / "6_final.odb"),
             "SAR_SPEF": str(work / RESULTS / "6_final.spef"), "SAR_SDC": str(root / "flow/sar/constraint.sdc")}
    command = ["openroad", "-no_init", "-exit", "-threads", "1", str(root / "flow/sar/corner_timing.tcl")]
    result = subprocess.run(command, cwd=folder, env=environment | names, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "openroad.log").write_text(log)
    if result.returncode:
        raise FlowError(f"openroad failed, see {folder / 'openroad.log'}")
    # A name that the SDC misses only warns, and its constraint is gone.
    if warnings := re.findall(r"^(?:\[WARNING|\[ERROR|Warning:|Error:).*", log, re.M):
        raise FlowError(f"openroad in {folder.name}: " + "; ".join(warnings))

    problems = setup_problems(section(log, "check_setup"))
    if problems:
        raise FlowError(f"check_setup in {folder.name}: " + "; ".join(problems))
    return worst_slacks(section(log, "slack"))


def main():
    root = Path.cwd()
    run = Path(os.environ.get("SIGNOFF_DIR") or root / "build/sar_flow").resolve()
    work = run / "flow"
    missing = [tool for tool in TOOLS if not shutil.which(tool)]
    if not os.path.isfile(f"{os.environ.get('FLOW_HOME', '')}/Makefile"):
        missing.append("$FLOW_HOME/Makefile")
    if missing:
        raise FlowError(f"missing: {' '.join(missing)}")

    # yosys-abc hangs where TMPDIR is long
    environment = os.environ | {"TMPDIR": "/tmp"}
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    start = time.monotonic()
    liberty = run_flow(root, work, environment)
    minutes = (time.monotonic() - start) / 60

    violations = route_violations((work / ROUTE_METRICS).read_text())
    final = metrics((work / FINAL_METRICS).read_text(), "the final metrics")
    slacks = {corner: time_corner(root, work, run / f"timing_{corner}", liberty[corner], environment)
              for corner in CORNERS}

    print(f"# cells = {metric(final, 'finish__design__instance__count__stdcell', 'the final metrics')}")
    print(f"# area_um2 = {metric(final, 'finish__design__instance__area__stdcell', 'the final metrics'):.1f}")
    print(f"# flow_minutes = {minutes:.1f}")
    print(f"route_violations = {violations}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[corner]['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner]['hold']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        sys.exit(f"sar_flow: {error}")
