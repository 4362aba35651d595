import math

import pytest

import bpsk


def test_trim_code_cancels_the_offset_with_either_sign_of_step():
    assert bpsk.trim_code(6.1e-3, 1.22e-3) == 64 - 5
    assert bpsk.trim_code(6.1e-3, -1.22e-3) == 64 + 5
    assert bpsk.trim_code(-6.1e-3, 1.22e-3) == 64 + 5
    assert bpsk.trim_code(0.2e-3, 1.22e-3) == 64


def test_trim_code_stays_in_range():
    assert bpsk.trim_code(1.0, 1.22e-3) == 0
    assert bpsk.trim_code(-1.0, 1.22e-3) == 127


@pytest.mark.parametrize("pair", [(math.nan, 1e-3), (1e-3, 0.0), (1e-3, math.inf)])
def test_trim_code_refuses_a_missing_figure(pair):
    with pytest.raises(ValueError):
        bpsk.trim_code(*pair)


def test_aligned_phase_turns_the_carrier_onto_the_output():
    assert bpsk.aligned_phase(0.02, 0.0) == pytest.approx(0.0)
    assert bpsk.aligned_phase(0.0, 0.02) == pytest.approx(90.0)
    assert bpsk.aligned_phase(-0.02, 0.0) == pytest.approx(180.0)
    assert bpsk.aligned_phase(0.01, -0.01) == pytest.approx(-45.0)
    with pytest.raises(ValueError):
        bpsk.aligned_phase(0.0, 0.0)


def test_eye_and_errors_in_either_order():
    rows = [(1, 0.020), (0, -0.018), (1, 0.012), (0, -0.009)]
    assert bpsk.errors_and_eye(rows) == (0, pytest.approx(0.021))
    assert bpsk.errors_and_eye(rows[::-1]) == (0, pytest.approx(0.021))


def test_a_wrong_bit_is_counted_and_closes_the_eye():
    rows = [(1, 0.020), (0, 0.003), (1, -0.001), (0, -0.009)]
    errors, eye = bpsk.errors_and_eye(rows)
    assert errors == 2 and eye == pytest.approx(-0.004)


def test_garbled_or_missing_bits_fail():
    with pytest.raises(ValueError):
        bpsk.decided(["bit 0 1"])
    with pytest.raises(ValueError):
        bpsk.decided(["bit 0 2 0.01"])
    with pytest.raises(ValueError):
        bpsk.decided(["nothing"])
    with pytest.raises(ValueError):
        bpsk.errors_and_eye([(1, 0.02), (1, 0.01)])
    assert bpsk.decided(["bit 0 1 1.5e-02", "sample x"]) == [(1, 0.015)]


def test_group_delay_of_the_amplifier():
    assert bpsk.group_delay(25e6, 0.7, 200e6) == pytest.approx(1 / (2 * math.pi * 25e6 * 0.7) + 1 / (2 * math.pi * 200e6))
    with pytest.raises(ValueError):
        bpsk.group_delay(25e6, 0.0, 200e6)
