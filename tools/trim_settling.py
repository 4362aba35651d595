#!/usr/bin/env python3
"""Compares two trim runs of the same mismatch samples, one with the testbench's LO-on reads and one with late reads."""

import re
import sys
from pathlib import Path

FIGURES = ("raw_mv", "code", "trimmed_mv")
SAMPLE = re.compile(r"_sample_(\d+)$")


def read_run(folder):
    """{sample: {figure: value}} from the command logs of one signoff sim run of the trim bench."""
    runs = {}
    for log in sorted(Path(folder).glob("spec/*/*/command.log")):
        found = SAMPLE.search(log.parent.name)
        if not found:
            continue
        values = {}
        for line in log.read_text().splitlines():
            parts = line.split(" = ")
            if len(parts) == 2 and parts[0] in FIGURES:
                values[parts[0]] = float(parts[1])
        missing = [name for name in FIGURES if name not in values]
        if missing:
            raise ValueError(f"{log} has no {', '.join(missing)}")
        runs[int(found[1])] = values
    if not runs:
        raise ValueError(f"{folder} holds no trim samples")
    return runs


def compare(bench, late):
    """Rows of (sample, bench figures, late figures, worst move in mV) and the worst move over all samples."""
    if sorted(bench) != sorted(late):
        raise ValueError("the two runs do not hold the same samples")
    rows = []
    for sample in sorted(bench):
        moved = max(abs(bench[sample][name] - late[sample][name]) for name in ("raw_mv", "trimmed_mv"))
        rows.append((sample, bench[sample], late[sample], moved))
    return rows, max(row[3] for row in rows)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: trim_settling.py BENCH_RUN LATE_RUN")
    rows, worst = compare(read_run(sys.argv[1]), read_run(sys.argv[2]))
    print("sample, raw and trimmed offset (mV) and code of the testbench, the same with reads at 200 ns, largest move (mV)")
    for sample, bench, late, moved in rows:
        print(f"{sample} {bench['raw_mv']:.4f} {bench['trimmed_mv']:.4f} {bench['code']:.0f} "
              f"{late['raw_mv']:.4f} {late['trimmed_mv']:.4f} {late['code']:.0f} {moved:.4f}")
    print(f"codes that differ = {sum(bench['code'] != late['code'] for _, bench, late, _ in rows)}")
    print(f"largest_move_mv = {worst:.4f}")


if __name__ == "__main__":
    main()
