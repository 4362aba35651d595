import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
KNOWN = Path(__file__).resolve().parent / "known"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def run_deck(name, tmp_path, folder=KNOWN):
    """The figures that one known-answer deck prints, run in batch with the measure scripts of the project."""
    deck = tmp_path / name
    deck.write_text((folder / name).read_text().replace("$ROOT", str(ROOT)))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    errors = [line for line in output.splitlines() if re.match(r"\s*(error|warning from checkvalid)", line, re.I)]
    assert result.returncode == 0 and not errors, f"{name} did not run cleanly: {errors[:3]}"
    figures = {}
    for line in output.splitlines():
        found = FIGURE.match(line.strip())
        if found:
            figures[found[1]] = float(found[2])
    return figures


def loop_gain(frequency, gain, poles):
    return gain / np.prod([1 + 1j * frequency / pole for pole in poles], axis=0)


def expected_margin(gain, poles):
    """Crossover and phase margin of an ideal loop, from its own formula on a fine grid."""
    frequency = np.logspace(2, 9, 700001)
    magnitude = np.abs(loop_gain(frequency, gain, poles))
    crossing = np.argmax(magnitude < 1)
    lag = -sum(math.degrees(math.atan(frequency[crossing] / pole)) for pole in poles)
    return frequency[crossing], 180 + lag


def test_tone_amplitude_of_beat_and_ripple(tmp_path):
    figures = run_deck("tone.sp", tmp_path)
    assert figures["beat_mv"] == pytest.approx(3.0, rel=0.005)
    assert figures["ripple_mv"] == pytest.approx(1.0, rel=0.005)


def test_isolation_of_a_known_leak(tmp_path):
    assert run_deck("tone.sp", tmp_path)["lo_rf_db"] == pytest.approx(40.0, abs=0.1)


def test_phase_of_whole_periods_and_its_sign(tmp_path):
    figures = run_deck("tone.sp", tmp_path)
    assert figures["phase_amp_mv"] == pytest.approx(2.0, rel=0.005)
    assert figures["phase_deg"] == pytest.approx(30.0, abs=0.2)
    assert figures["wrap_phase_deg"] == pytest.approx(math.degrees(-2.9), abs=0.2)
    assert figures["step_deg"] == pytest.approx(360 - (30.0 - math.degrees(-2.9)), abs=0.3)


def test_phase_step_takes_the_short_way_round(tmp_path):
    figures = run_deck("phase_step.sp", tmp_path)
    assert figures["straddle_deg"] == pytest.approx(2.0)
    assert figures["straddle_back_deg"] == pytest.approx(2.0)
    assert figures["rising_deg"] == pytest.approx(2.5)
    assert figures["falling_deg"] == pytest.approx(2.5)
    assert figures["half_turn_deg"] == pytest.approx(180.0)


def test_p1db_interpolation(tmp_path):
    figures = run_deck("p1db.sp", tmp_path)
    assert figures["between_22_and_17_dbm"] == pytest.approx(-22 + 5 * 0.5 / 1.0)
    assert figures["below_22_dbm"] == pytest.approx(-30 + 8 / 2)
    assert figures["not_reached_dbm"] == pytest.approx(-17)
    assert figures["expanding_first_dbm"] == pytest.approx(-22 + 5 * 1.2 / 2.0)


def test_p1db_over_a_sweep(tmp_path):
    figures = run_deck("p1db.sp", tmp_path)
    assert figures["sweep_dbm"] == pytest.approx(-26 + 2 * 0.8 / 1.2, abs=1e-3)
    assert figures["sweep_reached"] == 1
    assert figures["short_sweep_dbm"] == pytest.approx(-22)
    assert figures["short_sweep_reached"] == 0


def test_loop_margin_of_ideal_loops(tmp_path):
    figures = run_deck("margin.sp", tmp_path)
    output = 10e3 * 90e3 / 100e3
    crossover, margin = expected_margin(100 * 1e-3 * output, [10e3, 1 / (2 * math.pi * output * 1.59155e-12)])
    assert figures["two_pole_dc_db"] == pytest.approx(20 * math.log10(abs(loop_gain(1e3, 100 * 1e-3 * output, [10e3]))), abs=0.05)
    assert figures["two_pole_fu_mhz"] * 1e6 == pytest.approx(crossover, rel=0.01)
    assert figures["two_pole_pm_deg"] == pytest.approx(margin, abs=0.3)
    output3 = 1e3 * 9e3 / 10e3
    _, margin3 = expected_margin(100 * 10 * 1e-3 * output3, [10e3, 3e6, 1 / (2 * math.pi * output3 * 53.0516e-12)])
    assert margin3 < 0
    assert figures["three_pole_pm_deg"] == pytest.approx(margin3, abs=0.3)


def test_eye_and_errors(tmp_path):
    figures = run_deck("eye.sp", tmp_path)
    assert figures["open_eye_mv"] == pytest.approx(4.0 - (-3.0))
    assert figures["open_errors"] == 0
    assert figures["closed_eye_mv"] == pytest.approx(0.2 - 0.7)
    assert figures["closed_errors"] == 2


def test_a_deck_without_its_figure_fails(tmp_path):
    (tmp_path / "broken").mkdir()
    deck = KNOWN / "p1db.sp"
    with pytest.raises(KeyError):
        run_deck(deck.name, tmp_path / "broken")["no_such_figure"]


def test_a_deck_with_an_error_fails(tmp_path):
    broken = tmp_path / "known"
    broken.mkdir()
    (broken / "bad.sp").write_text("bad deck\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nlet x = no_such_vector*2\necho \"x = $&x\"\n.endc\n.end\n")
    with pytest.raises(AssertionError):
        run_deck("bad.sp", tmp_path, broken)


def test_settling_check_in_both_orders(tmp_path):
    figures = run_deck("settled.sp", tmp_path)
    assert figures["close_moved"] == pytest.approx(0.02)
    assert (figures["close_ok"], figures["close_back_ok"]) == (1, 1)
    assert (figures["far_ok"], figures["far_back_ok"]) == (0, 0)


def test_headroom_is_the_least_margin_in_the_window(tmp_path):
    figures = run_deck("headroom.sp", tmp_path)
    assert figures["dip_mv"] == pytest.approx(50.0, abs=0.1)
    assert figures["after_dip_mv"] == pytest.approx(150.0 - 100 * math.exp(-36), abs=0.1)


def test_code_levels_and_ac_phase(tmp_path):
    figures = run_deck("code_levels.sp", tmp_path)
    assert figures["code_77"] == pytest.approx(1.2 * 77)
    assert figures["code_64"] == pytest.approx(1.2 * 64)
    assert figures["second_quadrant_deg"] == pytest.approx(135.0)
    assert figures["fourth_quadrant_deg"] == pytest.approx(math.degrees(math.atan2(-2, 1)))


def test_side_current_is_the_lesser_side_in_both_orders(tmp_path):
    figures = run_deck("side_current.sp", tmp_path)
    assert figures["least_ratio"] == pytest.approx(0.3, abs=1e-3)
    assert figures["swapped_ratio"] == pytest.approx(0.3, abs=1e-3)


def test_drift_under_a_beat_keeps_its_sign(tmp_path):
    figures = run_deck("tone_drift.sp", tmp_path)
    assert figures["ramp_uv"] == pytest.approx(400, abs=8)
    assert abs(figures["flat_uv"]) < 8
    assert figures["falling_uv"] == pytest.approx(-400, abs=8)


def test_beat_gain_and_its_settling(tmp_path):
    figures = run_deck("beat_gain.sp", tmp_path)
    assert figures["gain_db_flat"] == pytest.approx(20 * math.log10(3e-3 / 0.02), abs=0.02)
    assert figures["ok_flat"] == 1
    assert figures["ok_grow"] == 0
