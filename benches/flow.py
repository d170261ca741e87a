#!/usr/bin/env python3
"""sar_logic through the stock ORFS flow, its routing and slack figures, and the project's rule check on its GDS."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = ("ihp-sg13g2", "sar_logic", "base")
CORNERS = {"slow", "fast"}
FLOW_SECONDS = 540


class Unread(Exception):
    pass


def route_violations(log):
    """The detailed router's final violation count."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise Unread("the route log has no final violation count (DRT-0199)")
    return int(counts[-1])


def section(report, title):
    match = re.search(rf"^finish {re.escape(title)}\n-+\n(.*?)(?=^=+$|\Z)", report, re.MULTILINE | re.DOTALL)
    if not match:
        raise Unread(f"the finish report has no section '{title}'")
    return match.group(1)


def paths(text):
    """(slack, corner, startpoint, endpoint, kind) of every path in a report_checks listing."""
    found = []
    for block in re.split(r"^(?=Startpoint: )", text, flags=re.MULTILINE)[1:]:
        start = re.search(r"^Startpoint: (\S+)", block, re.MULTILINE)
        end = re.search(r"^Endpoint: (\S+)(?:\s+\((.*?)\))?", block, re.MULTILINE)
        corner = re.search(r"^Corner: (\S+)", block, re.MULTILINE)
        slack = re.search(r"^\s+(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)", block, re.MULTILINE)
        if not (start and end and corner and slack):
            raise Unread(f"a path that cannot be read: {block.strip().splitlines()[0]}")
        value = float(slack.group(1))
        if (value < 0) != (slack.group(2) == "VIOLATED"):
            raise Unread(f"slack {value} marked {slack.group(2)}")
        found.append((value, corner.group(1), start.group(1), end.group(1), end.group(2) or ""))
    return found


def worst(report, delay):
    """The worst path of a finish report's report_checks -path_delay min or max, over every corner it names."""
    found = paths(section(report, f"report_checks -path_delay {delay}"))
    if not found:
        raise Unread(f"no path under report_checks -path_delay {delay}")
    strange = {path[1] for path in found} - CORNERS
    if strange:
        raise Unread(f"paths at corners {sorted(strange)}, not slow and fast")
    return min(found)


def corners_loaded(log):
    """The final report's session must have read Liberty for the slow and the fast corner."""
    loaded = set(re.findall(r"^read_liberty -corner (\S+) ", log, re.MULTILINE))
    if loaded != CORNERS:
        raise Unread(f"the final report was made with corners {sorted(loaded)}, not slow and fast")


def setup_agrees(report, setup):
    """report_worst_slack's figure must match the worst setup path read."""
    match = re.search(r"^worst slack max (-?\d+\.\d+)$", section(report, "report_worst_slack"), re.MULTILINE)
    if not match:
        raise Unread("report_worst_slack has no 'worst slack max'")
    if abs(float(match.group(1)) - setup) > 0.005:
        raise Unread(f"worst slack max {match.group(1)} against {setup} from the worst path")


def rule_counts(output):
    """LU.b and the summed wide-metal spacing counts from layout/rules.py's output."""
    counts = dict(re.findall(r"^(\S+) = (\d+)$", output, re.MULTILINE))
    if "LU.b" not in counts or len(counts) < 2:
        raise Unread("the rule check printed no counts")
    lu_b = int(counts.pop("LU.b"))
    return lu_b, sum(int(value) for value in counts.values())


def run_flow(work):
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / kind / DESIGN[0] / DESIGN[1], ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise Unread(f"no ORFS flow at FLOW_HOME={flow_home}")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=1"]
    with open(work / "flow.log", "w") as log:
        try:
            done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, timeout=FLOW_SECONDS)
        except subprocess.TimeoutExpired:
            raise Unread(f"the flow took over {FLOW_SECONDS} s") from None
    if done.returncode != 0:
        raise Unread(f"the flow failed (exit {done.returncode}), see {work / 'flow.log'}")


def read_file(path):
    if not path.is_file():
        raise Unread(f"no report {path}")
    return path.read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow")
    parser.add_argument("--reuse", action="store_true", help="read the reports of the last run")
    args = parser.parse_args(argv)
    work = args.work.resolve()
    logs, reports, results = (work / kind / Path(*DESIGN) for kind in ("logs", "reports", "results"))

    try:
        if not args.reuse:
            run_flow(work)
        violations = route_violations(read_file(logs / "5_2_route.log"))
        corners_loaded(read_file(logs / "6_report.log"))
        report = read_file(reports / "6_finish.rpt")
        setup = worst(report, "max")
        hold = worst(report, "min")
        setup_agrees(report, setup[0])
        if not re.search(r"^set_timing_derate -early 0\.95", read_file(results / "6_final.sdc"), re.MULTILINE):
            raise Unread("the final SDC has no 5 % early derate")

        python = os.environ.get("PYTHON_EXE") or sys.executable
        gds = results / "6_final.gds"
        if not gds.is_file():
            raise Unread(f"no GDS {gds}")
        checked = subprocess.run([python, str(ROOT / "layout" / "rules.py"), str(gds)], capture_output=True, text=True)
        (work / "rules.log").write_text(checked.stdout + checked.stderr)
        if checked.returncode not in (0, 1):
            raise Unread(f"the rule check failed: {checked.stderr.strip()}")
        lu_b, spacing = rule_counts(checked.stdout)
    except Unread as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, path in (("setup", setup), ("hold", hold)):
        print(f"worst {name} path: {path[2]} to {path[3]} ({path[4] or 'data'}), {path[1]} corner, slack {path[0]:.2f} ns")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup[0]:.3f}")
    print(f"hold_slack_ns = {hold[0]:.3f}")
    print(f"lu_b_violations = {lu_b}")
    print(f"spacing_violations = {spacing}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
