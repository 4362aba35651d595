#!/usr/bin/env python3
"""The trim register's self-checking testbench around the channel model in Verilator, and its reset test in Icarus,
run by the sign-off tool as the command bench logic."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
REGISTER = ROOT / "logic" / "trim_register.sv"
BENCH = ROOT / "logic" / "trim_register_tb.sv"
RESET_TEST = ROOT / "logic" / "trim_register_reset.sv"
MODEL = ROOT / "model" / "sixport_i.sv"
PARAMETERS = ROOT / "tests" / "cases" / "model_typ_2p4.params"
BENCH_RESULT = re.compile(r"failures = (\d+) checks = (\d+)")
RESET_RESULT = re.compile(r"unknowns = (\d+) bits = (\d+)")
SECONDS = 600


class LogicError(RuntimeError):
    pass


def result(text, pattern, what):
    """The two counts of the one result line of a run. A missing, repeated or garbled line is an error, because a
    run that died before its end must never read as a pass."""
    lines = [line.strip() for line in text.splitlines()]
    found = [match for match in map(pattern.fullmatch, lines) if match]
    if len(found) != 1:
        raise LogicError(f"{what} printed {len(found)} result lines, not one")
    missed, total = int(found[0][1]), int(found[0][2])
    if total == 0 or missed > total:
        raise LogicError(f"{what} counted {missed} of {total}, which no complete run gives")
    return missed, total


def run(command, log, what):
    """Run a command with its output in log, and return that output. A non-zero exit or a time-out is an error."""
    try:
        done = subprocess.run([str(part) for part in command], cwd=ROOT, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, errors="replace", timeout=SECONDS)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{what} did not end within {SECONDS} s") from None
    except OSError as error:
        raise LogicError(f"{what} could not start: {error}") from None
    Path(log).write_text(done.stdout)
    if done.returncode != 0:
        raise LogicError(f"{what} exited with {done.returncode}; see {log}")
    return done.stdout


def register_bench(folder):
    for path in (REGISTER, BENCH, MODEL, PARAMETERS):
        if not path.is_file():
            raise LogicError(f"{path} is missing")
    build = folder / "verilator"
    # one build job, and no -march=native, as on every machine of the project
    run(["verilator", "--binary", "--timing", "-j", "1", "--Mdir", build, "-o", "trim_register_tb",
         "--top-module", "trim_register_tb", BENCH, REGISTER, MODEL], folder / "verilator_build.log", "the Verilator build")
    text = run([build / "trim_register_tb", f"+model_params={PARAMETERS}", "+model_noise=0", "+model_seed=1"],
               folder / "trim_register_tb.log", "the Verilator testbench")
    return result(text, BENCH_RESULT, "the Verilator testbench")


def reset_test(folder):
    for path in (REGISTER, RESET_TEST):
        if not path.is_file():
            raise LogicError(f"{path} is missing")
    compiled = folder / "trim_register_reset.vvp"
    run(["iverilog", "-g2012", "-o", compiled, RESET_TEST, REGISTER], folder / "iverilog.log", "the Icarus build")
    text = run(["vvp", "-n", compiled], folder / "trim_register_reset.log", "the Icarus reset test")
    return result(text, RESET_RESULT, "the Icarus reset test")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        sys.exit("logic: SIGNOFF_DIR is not set to a folder")
    folder = Path(folder)

    # both runs, so that one that fails does not hide the other's log
    counts, errors = {}, []
    for name, step in (("bench", register_bench), ("reset", reset_test)):
        try:
            counts[name] = step(folder)
        except LogicError as error:
            errors.append(str(error))
    if errors:
        sys.exit("logic: " + "; ".join(errors))

    (failures, checks), (unknowns, bits) = counts["bench"], counts["reset"]
    print(f"failures = {failures}")
    print(f"checks = {checks}")
    print(f"reset_unknowns = {unknowns}")
    print(f"reset_bits = {bits}")


if __name__ == "__main__":
    main()
