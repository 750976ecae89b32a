"""flow bench: rivel_ctrl through the kit's OpenROAD flow, then one timing run at each of its corners.

Prints the worst setup and hold slack of the slow and fast corners (recovery and removal included) and the
routing violations: DRC markers left after detailed routing, unplaced instances and unrouted nets.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
REPORTS = Path("reports/sky130hd/rivel_ctrl/base")

NUMBER = r"-?\d+(?:\.\d+)?(?:e-?\d+)?"
DRC_RECORD = (
    r"violation type: \S.*",
    r"\tsrcs: .*",
    rf"\tbbox = \({NUMBER}, {NUMBER}\) - \({NUMBER}, {NUMBER}\) on Layer \S+",
)
PLACEMENT_ROUTING = ("instances", "unplaced instances", "nets", "unrouted nets")


class ReportError(Exception):
    """A report that is missing, or holds a line that is not understood."""


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def worst_slacks(text, name="slack report"):
    """Setup and hold slack in ns, from OpenSTA's report_worst_slack -max and -min."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(rf"worst slack (max|min) ({NUMBER})", line.strip())
        if not match or match[1] in found:
            raise ReportError(f"{name}: unexpected line {line!r}")
        found[match[1]] = float(match[2])
    missing = [side for side in ("max", "min") if side not in found]
    if missing:
        raise ReportError(f"{name}: no {' or '.join(missing)} slack")
    return found["max"], found["min"]


def timing_setup_clean(text, name="check_setup report"):
    """check_setup lists unconstrained endpoints, unclocked registers and loops; the slack counts only if none."""
    lines = [line for line in text.splitlines() if line.strip()]
    if lines:
        raise ReportError(f"{name}: {lines[0].strip()}")


def drc_violations(text, name="DRC report"):
    """Markers in the detailed router's DRC report, three lines each; an empty report has none."""
    count, position = 0, 0
    for line in text.splitlines():
        if not re.fullmatch(DRC_RECORD[position], line):
            raise ReportError(f"{name}: unexpected line {line!r}")
        count += position == 0
        position = (position + 1) % len(DRC_RECORD)
    if position:
        raise ReportError(f"{name}: ends inside a violation")
    return count


def unplaced_unrouted(text, name="placement and routing report"):
    """Unplaced instances plus unrouted nets, from flow/check.tcl's report of the final database."""
    lines = text.splitlines()
    if len(lines) != len(PLACEMENT_ROUTING):
        raise ReportError(f"{name}: {len(lines)} lines, expected {len(PLACEMENT_ROUTING)}")
    counts = {}
    for label, line in zip(PLACEMENT_ROUTING, lines):
        match = re.fullmatch(rf"{label} (\d+)", line.strip())
        if not match:
            raise ReportError(f"{name}: unexpected line {line!r}")
        counts[label] = int(match[1])
    if not counts["instances"] or not counts["nets"]:
        raise ReportError(f"{name}: the design is empty")
    return counts["unplaced instances"] + counts["unrouted nets"]


def figures(reports):
    """Each corner's slacks and the violation count, from the reports of one flow run."""
    setup, hold = {}, {}
    for corner in CORNERS:
        timing_setup_clean(read(reports / f"{corner}.check.rpt"), f"{corner}.check.rpt")
        setup[corner], hold[corner] = worst_slacks(read(reports / f"{corner}.slack.rpt"), f"{corner}.slack.rpt")
    violations = drc_violations(read(reports / "5_route_drc.rpt"), "5_route_drc.rpt")
    violations += unplaced_unrouted(read(reports / "placement_routing.rpt"), "placement_routing.rpt")
    return setup, hold, violations


def summary(setup, hold, violations):
    """The printed figures: each corner's slacks, the worst of both corners, and the violations."""
    lines = []
    for corner in CORNERS:
        lines.append(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        lines.append(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    lines.append(f"setup_slack_ns = {min(setup[corner] for corner in CORNERS):.4f}")
    lines.append(f"hold_slack_ns = {min(hold[corner] for corner in CORNERS):.4f}")
    lines.append(f"violations = {violations}")
    return lines


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    work = Path(folder) / "flow" if folder else ROOT / "build" / "flow"
    done = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT)
    if done.returncode:
        sys.exit(f"flow: flow/run.sh failed, see {work}")
    try:
        setup, hold, violations = figures(work / REPORTS)
    except ReportError as error:
        sys.exit(f"flow: {error}")
    print("\n".join(summary(setup, hold, violations)))


if __name__ == "__main__":
    main()
