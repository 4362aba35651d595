#!/usr/bin/env python3
"""Runs the trim register's OpenROAD flow in $SIGNOFF_DIR and prints its worst slacks and its violations."""

import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
STAGE = Path("ihp-sg13g2") / "trim_register" / "base"
SLACK_LINE = re.compile(r"^(\S+) (\S+) (\S+)$")
DRC_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)


def corner_slacks(text):
    """{(corner, check): slack in ns} from the flow's 6_corner_slack.rpt, with every corner and check present."""
    slacks = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = SLACK_LINE.match(line.strip())
        if not match or match[1] not in CORNERS or match[2] not in CHECKS:
            raise ValueError(f"unreadable slack line: {line!r}")
        try:
            value = float(match[3])
        except ValueError:
            raise ValueError(f"unreadable slack: {line!r}") from None
        # OpenSTA reports an untimed corner as a huge slack
        if not math.isfinite(value) or abs(value) > 1e6:
            raise ValueError(f"no timed path behind {line!r}")
        if (match[1], match[2]) in slacks:
            raise ValueError(f"slack given twice: {line!r}")
        slacks[match[1], match[2]] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise ValueError(f"the slack report lacks {', '.join(missing)}")
    return slacks


def worst_slack(slacks, check):
    return min(slacks[corner, check] for corner in CORNERS)


def last_count(pattern, text, what):
    found = pattern.findall(text)
    if not found:
        raise ValueError(f"the route log gives no {what}")
    return int(found[-1])


def violations(route_log, drc_report):
    """The router's last DRC count, or the DRC report's entries where more, plus the last antenna check's nets."""
    drc = max(last_count(DRC_COUNT, route_log, "DRC count"), len(DRC_ENTRY.findall(drc_report)))
    return drc + last_count(ANTENNA_COUNT, route_log, "antenna check")


def read(path):
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    return path.read_text(errors="replace")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("flow: SIGNOFF_DIR is not set")
    work = Path(folder).resolve() / "flow"
    script = Path(__file__).resolve().parent.parent / "flow" / "run.sh"

    start = time.monotonic()
    with open(Path(folder) / "flow.log", "w") as log:
        status = subprocess.run([str(script), str(work)], stdout=log, stderr=subprocess.STDOUT).returncode
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    if status != 0:
        sys.exit(f"flow: the flow stopped with status {status}, see {folder}/flow.log")

    try:
        results = work / "results" / STAGE
        for name in ("6_final.odb", "6_final.gds"):
            if not (results / name).is_file() or (results / name).stat().st_size == 0:
                raise ValueError(f"{results / name} is missing or empty")
        slacks = corner_slacks(read(work / "reports" / STAGE / "6_corner_slack.rpt"))
        route_log = read(work / "logs" / STAGE / "5_2_route.log")
        read(work / "reports" / STAGE / "drt_antennas.log")
        count = violations(route_log, read(work / "reports" / STAGE / "5_route_drc.rpt"))
    except ValueError as error:
        sys.exit(f"flow: {error}")

    for (corner, check), value in sorted(slacks.items()):
        print(f"{check}_slack_{corner}_ns = {value:.4f}")
    print(f"setup_slack_ns = {worst_slack(slacks, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst_slack(slacks, 'hold'):.4f}")
    print(f"violations = {count}")
    print(f"wall_s = {wall:.0f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    main()
