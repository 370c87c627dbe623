# ------------------------------------------------------------------
# flow.py
# Routing violations and slack of the sequencer flow
# ------------------------------------------------------------------

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

CORNERS     = ("slow", "fast")
DESIGN_PATH = Path("sky130hd/thrum_seq/base")
ROUTE_DRC   = Path("reports") / DESIGN_PATH / "5_route_drc.rpt"
ROUTE_LOG   = Path("logs") / DESIGN_PATH / "5_2_route.log"

# STA gives a huge slack where no path is timed
LARGEST_SLACK_NS = 1e6


class FlowError(RuntimeError):
    pass


@dataclass(frozen=True)
class Slack:
    corner: str
    setup_ns: float
    hold_ns: float


# ------------------------------------------------------------------
# Detailed routing
# ------------------------------------------------------------------

VIOLATION   = re.compile(r"violation type: \S.*")
SOURCES     = re.compile(r"srcs:( \S+)*")
NUMBER      = r"-?\d+(?:\.\d+)?"
BOX         = re.compile(rf"bbox = \( ?{NUMBER}, {NUMBER} ?\) - \( ?{NUMBER}, {NUMBER} ?\) on Layer \S+")
LOGGED      = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTED      = "[INFO DRT-0198] Complete detail routing."


def report_violations(text):
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if VIOLATION.fullmatch(line):
            count += 1
        elif not line or SOURCES.fullmatch(line) or BOX.fullmatch(line):
            continue
        else:
            raise FlowError(f"route report line {number}: cannot read {line!r}")
    return count


def logged_violations(text):
    if ROUTED not in text:
        raise FlowError("the route log does not say that detailed routing completed")
    counts = LOGGED.findall(text[:text.index(ROUTED)])
    if not counts:
        raise FlowError("the route log gives no violation count")
    return int(counts[-1])


def route_violations(report_text, log_text):
    return max(report_violations(report_text), logged_violations(log_text))


# ------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------

def read_slack(text, corner):
    fields = {}
    for line in text.splitlines():
        if line.strip():
            key, _, value = line.strip().partition(" ")
            fields[key] = value.strip()

    if fields.get("corner") != corner:
        raise FlowError(f"slack report of corner {fields.get('corner')!r}, expected {corner!r}")

    values = []
    for key in ("setup_ns", "hold_ns"):
        if key not in fields:
            raise FlowError(f"{corner}: no {key} in the slack report")
        try:
            value = float(fields[key])
        except ValueError:
            raise FlowError(f"{corner}: cannot read {key} {fields[key]!r}") from None
        if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
            raise FlowError(f"{corner}: {key} of {fields[key]} means that no path was timed")
        values.append(value)
    return Slack(corner, *values)


def worst(slacks):
    corners = sorted(slack.corner for slack in slacks)
    if corners != sorted(CORNERS):
        raise FlowError(f"slack at corners {corners}, expected {sorted(CORNERS)}")
    return (min(slack.setup_ns for slack in slacks),
            min(slack.hold_ns for slack in slacks))


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

def read_work(work):
    work = Path(work)
    violations = route_violations((work / ROUTE_DRC).read_text(), (work / ROUTE_LOG).read_text())
    slacks = [read_slack((work / f"slack_{corner}.rpt").read_text(), corner) for corner in CORNERS]
    return violations, slacks


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m thrum.flow WORK_HOME", file=sys.stderr)
        return 2

    try:
        violations, slacks = read_work(argv[0])
        setup, hold = worst(slacks)
    except (FlowError, OSError) as error:
        # signoff reads every name=value pair it is given as a figure
        print(f"flow: {str(error).replace('=', ' ')}", file=sys.stderr)
        return 1

    for slack in slacks:
        print(f"{slack.corner}: setup slack {slack.setup_ns:.4f} ns, hold slack {slack.hold_ns:.4f} ns")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns   = {setup:.4f}")
    print(f"hold_slack_ns    = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
