import sys

import pytest

import logic

BENCH_LOG = """FAIL at 1250 ns: pattern 3: ptrim 0000011, expected 48
failures = 1 checks = 171
- logic/trim_register_tb.sv:290: Verilog $finish
"""


def test_bench_result_of_a_known_log():
    assert logic.result(BENCH_LOG, logic.BENCH_RESULT, "bench") == (1, 171)


def test_reset_result_of_a_known_log():
    text = "unknowns = 0 bits = 61\nlogic/trim_register_reset.sv:54: $finish called at 680000 (1ps)\n"
    assert logic.result(text, logic.RESET_RESULT, "reset") == (0, 61)


@pytest.mark.parametrize("line", ["failures = 0 checks =", "failures = checks = 12", "failures = 0x checks = 12",
                                  "failures = -1 checks = 12", "failures = 0, checks = 12"])
def test_garbled_result_line_fails(line):
    with pytest.raises(logic.LogicError):
        logic.result(f"{line}\n", logic.BENCH_RESULT, "bench")


def test_missing_result_line_fails():
    died = "%Error: model/sixport_i.sv:40: parameter file can't be read\n%Error: $fatal\n"
    with pytest.raises(logic.LogicError):
        logic.result(died, logic.BENCH_RESULT, "bench")
    with pytest.raises(logic.LogicError):
        logic.result("", logic.RESET_RESULT, "reset")


def test_repeated_or_impossible_counts_fail():
    with pytest.raises(logic.LogicError):
        logic.result("failures = 0 checks = 5\nfailures = 0 checks = 5\n", logic.BENCH_RESULT, "bench")
    with pytest.raises(logic.LogicError):
        logic.result("failures = 0 checks = 0\n", logic.BENCH_RESULT, "bench")
    with pytest.raises(logic.LogicError):
        logic.result("unknowns = 9 bits = 4\n", logic.RESET_RESULT, "reset")


def test_failing_command_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.run([sys.executable, "-c", "print('failures = 0 checks = 5'); raise SystemExit(3)"],
                  tmp_path / "run.log", "a simulation")
    assert "failures = 0" in (tmp_path / "run.log").read_text()


def test_missing_program_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.run([tmp_path / "no_such_simulator"], tmp_path / "run.log", "a simulation")
