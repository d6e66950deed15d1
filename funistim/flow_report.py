"""Slack, violations and power of the logic flow."""

import re
import sys
from pathlib import Path

from funistim.measure import MeasureError

TIMED_CORNERS = ("slow", "fast")
POWER_CORNER = "typical"
STAGE_FOLDER = "sky130hd/funistim_ctrl/base"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CORNER_LINE = re.compile(r"^corner (\S+)$")
SLACK_LINE = re.compile(rf"^worst slack (max|min) ({NUMBER})$")
POWER_LINE = re.compile(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+({NUMBER})\s+100\.0%$")
ROUTE_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_LINE = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
ELECTRICAL_LINE = re.compile(r"^max (slew|fanout|cap) violation count (\d+)$")


def read_timing(text: str) -> dict[str, dict[str, float]]:
    """Setup and hold slack (ns) and total power (uW) of each corner of the timing report."""
    corners: dict[str, dict[str, float]] = {}
    current = None
    for line in text.splitlines():
        line = line.strip()
        if match := CORNER_LINE.match(line):
            current = match.group(1)
            if current in corners:
                raise MeasureError(f"corner {current} appears twice in the timing report")
            corners[current] = {}
            continue
        match = SLACK_LINE.match(line) or POWER_LINE.match(line)
        if not match:
            if line.startswith(("worst slack", "Total")):
                raise MeasureError(f"unparsed timing line: {line}")
            continue
        if current is None:
            raise MeasureError(f"timing line before any corner: {line}")
        if match.re is SLACK_LINE:
            key = "setup_ns" if match.group(1) == "max" else "hold_ns"
            value = float(match.group(2))
        else:
            key, value = "power_uw", float(match.group(1)) * 1e6
        if key in corners[current]:
            raise MeasureError(f"{key} appears twice at corner {current}")
        corners[current][key] = value
    for name, figures in corners.items():
        for key in ("setup_ns", "hold_ns", "power_uw"):
            if key not in figures:
                raise MeasureError(f"corner {name} has no {key}")
    return corners


def worst_slack(corners: dict[str, dict[str, float]], key: str) -> float:
    """Least slack of the timed corners, each of which must be present."""
    missing = [name for name in TIMED_CORNERS if name not in corners]
    if missing:
        raise MeasureError(f"timing report lacks corner {', '.join(missing)}")
    return min(corners[name][key] for name in TIMED_CORNERS)


def last_count(pattern: re.Pattern, text: str, what: str) -> int:
    """Last count that a log line gives, which is the one after the final repair."""
    counts = pattern.findall(text)
    if not counts:
        raise MeasureError(f"no {what} count in the log")
    return int(counts[-1])


def route_violations(route_log: str, drc_report: str) -> int:
    """Routing DRC and antenna violations after detailed routing."""
    routed = last_count(ROUTE_LINE, route_log, "routing violation")
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    if listed != routed:
        raise MeasureError(f"the DRC report lists {listed} violations where the route log counts {routed}")
    return routed + last_count(ANTENNA_LINE, route_log, "antenna violation")


def electrical_violations(finish_report: str) -> int:
    """Slew, fanout and capacitance violations of the final report."""
    counts = {}
    for line in finish_report.splitlines():
        if match := ELECTRICAL_LINE.match(line.strip()):
            counts[match.group(1)] = int(match.group(2))
    missing = [kind for kind in ("slew", "fanout", "cap") if kind not in counts]
    if missing:
        raise MeasureError(f"final report has no max {', '.join(missing)} violation count")
    return sum(counts.values())


def read(path: Path) -> str:
    if not path.is_file():
        raise MeasureError(f"missing report {path}")
    return path.read_text()


def flow_figures(work: Path) -> list[str]:
    reports = work / "reports" / STAGE_FOLDER
    logs = work / "logs" / STAGE_FOLDER
    corners = read_timing(read(work / "timing.rpt"))
    if POWER_CORNER not in corners:
        raise MeasureError(f"timing report lacks corner {POWER_CORNER}")
    violations = route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))
    violations += electrical_violations(read(reports / "6_finish.rpt"))
    return [
        f"setup_slack_ns = {worst_slack(corners, 'setup_ns'):.4f}",
        f"hold_slack_ns = {worst_slack(corners, 'hold_ns'):.4f}",
        f"violations = {violations}",
        f"power_uw = {corners[POWER_CORNER]['power_uw']:.2f}",
    ]


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print("usage: python3 -m funistim.flow_report WORK_FOLDER", file=sys.stderr)
        return 2
    try:
        lines = flow_figures(Path(argv[1]))
    except (OSError, MeasureError) as error:
        print(f"spi_flow: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
