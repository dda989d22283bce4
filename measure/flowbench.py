"""Flow bench: the search logic through the kit's stock OpenROAD flow, and the figures of its reports."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

PLATFORM = "ihp-sg13g2"
DESIGN = "threshold_search"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

HEADING = re.compile(r"^corner (\S+) (\S+)\s*$")
SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
CHECK_LINE = re.compile(r"^(placement|antenna) violations (\d+)\s*$")


class FlowError(RuntimeError):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"can't read {path}: {error.strerror}") from None


def corner_slacks(text):
    """Worst slack in ns of each (corner, check) section of the corner report."""
    found = {}
    section = None
    for line in text.splitlines():
        heading = HEADING.match(line)
        if heading:
            section = (heading[1], heading[2])
            if section[0] not in CORNERS or section[1] not in CHECKS:
                raise FlowError(f"unknown section '{line.strip()}'")
            if section in found:
                raise FlowError(f"section '{line.strip()}' appears twice")
            found[section] = []
            continue
        slack = SLACK.match(line)
        if not slack:
            continue
        if section is None:
            raise FlowError("a slack ahead of the first section")
        try:
            value = float(slack[1])
        except ValueError:
            raise FlowError(f"unreadable slack '{line.strip()}'") from None
        violated = slack[2] == "VIOLATED"
        if violated and value > 0 or not violated and value < 0:
            raise FlowError(f"slack and verdict disagree in '{line.strip()}'")
        # a violation that rounds to zero is still one
        found[section].append(-1e-4 if violated and value == 0 else value)
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if not found.get((corner, check))]
    if missing:
        raise FlowError(f"no slack for {', '.join(missing)}")
    return {section: min(values) for section, values in found.items()}


def router_violations(report, log):
    """Markers in the router's report, which must match the count of its last iteration."""
    markers = sum(line.startswith("violation type:") for line in report.splitlines())
    if report.strip() and not markers:
        raise FlowError("the router's report holds no violation it can name")
    counts = ROUTER_COUNT.findall(log)
    if not counts:
        raise FlowError("the router's log has no violation count")
    if int(counts[-1]) != markers:
        raise FlowError(f"the router's log counts {counts[-1]} violations and its report {markers}")
    return markers


def check_counts(text):
    """Placement and antenna violations of the final layout."""
    counts = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = CHECK_LINE.match(line)
        if not match or match[1] in counts:
            raise FlowError(f"unexpected line '{line.strip()}' in the checks report")
        counts[match[1]] = int(match[2])
    missing = {"placement", "antenna"} - counts.keys()
    if missing:
        raise FlowError(f"no {' or '.join(sorted(missing))} count in the checks report")
    return counts


def antenna_violations(report, counted):
    """Nets in the antenna report, which must match the checker's own count."""
    nets = sum(line.startswith("Net:") for line in report.splitlines())
    if report.strip() and not nets:
        raise FlowError("the antenna report holds no net")
    if nets != counted:
        raise FlowError(f"the antenna checker counts {counted} nets and its report {nets}")
    return nets


def metrics(text):
    try:
        values = json.loads(text)
        return int(values["finish__design__instance__count__stdcell"]), float(values["finish__design__core__area"])
    except (ValueError, TypeError, KeyError) as error:
        raise FlowError(f"flow metrics: {error!r}") from None


def figures(run):
    """Every figure of a finished flow run in folder run."""
    tail = Path(PLATFORM) / DESIGN / "base"
    reports = Path(run) / "reports" / tail
    logs = Path(run) / "logs" / tail

    routed = router_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))
    checks = check_counts(read(reports / "6_checks.rpt"))
    antenna = antenna_violations(read(reports / "6_antennas.rpt"), checks["antenna"])
    slacks = corner_slacks(read(reports / "6_corners.rpt"))
    cells, core = metrics(read(logs / "6_report.json"))

    values = {
        "violations": routed + antenna + checks["placement"],
        "route_violations": routed,
        "antenna_violations": antenna,
        "placement_violations": checks["placement"],
        "setup_slack_ns": min(slacks[(corner, "setup")] for corner in CORNERS),
        "hold_slack_ns": min(slacks[(corner, "hold")] for corner in CORNERS),
    }
    for corner in CORNERS:
        for check in CHECKS:
            values[f"{check}_slack_{corner}_ns"] = slacks[(corner, check)]
    values["cells"] = cells
    values["core_area_um2"] = core
    return values


def show(values):
    for name, value in values.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["--read"] and len(argv) == 2:
        run = Path(argv[1])
    elif not argv:
        run = Path(os.environ["SIGNOFF_DIR"]) / "orfs"
        with open(run.parent / "flow.log", "w") as log:
            result = subprocess.run(["flow/run.sh", str(run)], stdout=log, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            raise FlowError(f"flow/run.sh exited with {result.returncode}, see flow.log")
    else:
        raise FlowError("usage: python3 -m measure.flowbench [--read RUN_FOLDER]")
    show(figures(run))


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, FlowError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
