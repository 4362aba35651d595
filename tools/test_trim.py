import math

import pytest

import trim


def linear_sweep(lsb, offset=0.0):
    return [offset + lsb * (code - trim.MID_CODE) for code in range(trim.CODES)]


def test_cycle_mean_removes_whole_lo_periods():
    period = 1 / 2.4e9
    times = [index * period / 50 for index in range(50 * 400)]
    values = [0.003 + 0.05 * math.sin(2 * math.pi * time / period) for time in times]
    assert trim.cycle_mean(times, values, period, times[-1]) == pytest.approx(0.003, abs=2e-6)


def test_cycle_mean_of_a_ramp_is_its_window_centre():
    times = [index * 1e-10 for index in range(1001)]
    values = [time * 1e6 for time in times]
    period = 1e-9
    end = times[-1]
    centre = end - trim.AVERAGE_NS * 1e-9 / 2
    assert trim.cycle_mean(times, values, period, end) == pytest.approx(centre * 1e6, rel=1e-9)


@pytest.mark.parametrize("broken", [([0.0], [1.0]), ([0.0, 1e-9, 2e-9], [0.0, 1.0]), ([0.0, 1e-9], [0.0, math.nan])])
def test_cycle_mean_refuses_broken_input(broken):
    with pytest.raises(ValueError):
        trim.cycle_mean(*broken, 1e-10, 1e-9)


def test_cycle_mean_refuses_a_window_outside_the_run():
    times = [index * 1e-9 for index in range(5)]
    with pytest.raises(ValueError):
        trim.cycle_mean(times, [0.0] * 5, 1e-9, 4e-9)


def test_code_cancels_a_positive_offset_with_a_rising_trim():
    sweep = linear_sweep(1.2e-3)
    assert trim.chosen_code(6.0e-3, sweep) == trim.MID_CODE - 5


def test_code_follows_the_sign_of_the_trim():
    sweep = linear_sweep(-1.2e-3)
    assert trim.chosen_code(6.0e-3, sweep) == trim.MID_CODE + 5
    assert trim.chosen_code(-6.0e-3, sweep) == trim.MID_CODE - 5


def test_code_scales_with_the_lsb():
    assert trim.chosen_code(12.0e-3, linear_sweep(2.4e-3)) == trim.MID_CODE - 5
    assert trim.chosen_code(12.0e-3, linear_sweep(1.2e-3)) == trim.MID_CODE - 10


def test_code_ignores_a_common_shift_of_the_sweep():
    assert trim.chosen_code(6.0e-3, linear_sweep(1.2e-3, offset=0.4)) == trim.MID_CODE - 5


def test_code_stays_at_the_end_when_the_offset_is_out_of_reach():
    assert trim.chosen_code(1.0, linear_sweep(1.2e-3)) == 0
    assert trim.chosen_code(-1.0, linear_sweep(1.2e-3)) == trim.CODES - 1


def test_range_is_the_weaker_side_in_both_orders():
    lopsided = [value * (2 if value > 0 else 1) for value in linear_sweep(1e-3)]
    assert trim.trim_range(lopsided) == pytest.approx(64e-3)
    flipped = [-value for value in lopsided]
    assert trim.trim_range(flipped) == pytest.approx(64e-3)


def test_range_of_a_plain_sweep():
    assert trim.trim_range(linear_sweep(1.2e-3)) == pytest.approx(63 * 1.2e-3)


def test_largest_step_is_found_at_either_end():
    sweep = linear_sweep(1e-3)
    early = list(sweep)
    early[1] += 2e-3
    assert trim.largest_step(early) == pytest.approx(3e-3)
    late = list(sweep)
    late[-1] += 2e-3
    assert trim.largest_step(late) == pytest.approx(3e-3)


def test_largest_step_counts_a_falling_step():
    sweep = linear_sweep(-1e-3)
    sweep[40] -= 4e-3
    assert trim.largest_step(sweep) == pytest.approx(5e-3)


@pytest.mark.parametrize("sweep", [[0.0] * 127, [0.0] * 129, [0.0] * 127 + [math.nan], [0.0] * 127 + ["0.1"], []])
def test_a_garbled_sweep_fails(sweep):
    for function in (trim.trim_range, trim.largest_step):
        with pytest.raises(ValueError):
            function(sweep)
    with pytest.raises(ValueError):
        trim.chosen_code(0.0, sweep)


def test_a_missing_offset_fails():
    with pytest.raises(ValueError):
        trim.chosen_code(math.nan, linear_sweep(1e-3))


def test_code_bits_are_binary_with_bit_0_first():
    assert trim.code_bits(64) == [0, 0, 0, 0, 0, 0, 1]
    assert trim.code_bits(5) == [1, 0, 1, 0, 0, 0, 0]
    with pytest.raises(ValueError):
        trim.code_bits(128)


def test_top_cell_is_taken_alone(tmp_path):
    netlist = tmp_path / "top.spice"
    netlist.write_text(".include bias.spice\n.subckt sixport_i VDD VSS\nXB VDD VSS bias\n.ends sixport_i\n.subckt other A\n.ends\n")
    assert trim.top_cell(netlist) == ".subckt sixport_i VDD VSS\nXB VDD VSS bias\n.ends sixport_i"
    netlist.write_text(".subckt other A\n.ends\n")
    with pytest.raises(ValueError):
        trim.top_cell(netlist)


def settling_staircase(levels, holds, tau, points_per_hold=400):
    times, values, previous, start = [], [], 0.0, 0.0
    for level, hold in zip(levels, holds):
        for point in range(points_per_hold):
            local = point * hold / points_per_hold
            times.append(start + local)
            values.append(level + (previous - level) * math.exp(-local / tau))
        previous, start = level, start + hold
    times.append(start)
    values.append(levels[-1] + (levels[-2] - levels[-1]) * math.exp(-holds[-1] / tau))
    return times, values


def test_staircase_levels_read_each_settled_step():
    levels = [0.0012 * index for index in range(8)]
    holds = [40e-9] * 8
    times, values = settling_staircase(levels, holds, 4e-9)
    found = trim.staircase_levels(times, values, holds)
    assert found == pytest.approx(levels, abs=2e-6)


def test_staircase_levels_keep_the_order_of_unequal_steps():
    levels = [0.003, -0.002, 0.001, 0.0]
    holds = [40e-9] * 4
    times, values = settling_staircase(levels, holds, 3e-9)
    assert trim.staircase_levels(times, values, holds) == pytest.approx(levels, abs=2e-6)


def test_staircase_levels_follow_unequal_holds():
    levels = [0.0, 0.0012, 0.0024, -0.0012]
    holds = [12e-9, 36e-9, 48e-9, 38e-9]
    times, values = settling_staircase(levels, holds, 3e-9)
    assert trim.staircase_levels(times, values, holds) == pytest.approx(levels, abs=2e-6)
    swapped = trim.staircase_levels(times, values, [36e-9, 12e-9, 48e-9, 38e-9])
    assert swapped[0] == pytest.approx(0.0012, abs=2e-6)


def test_staircase_levels_refuse_an_unsettled_step():
    holds = [40e-9] * 3
    times, values = settling_staircase([0.0, 0.05, 0.1], holds, 20e-9)
    with pytest.raises(ValueError):
        trim.staircase_levels(times, values, holds)


def test_staircase_levels_refuse_a_short_run():
    times, values = settling_staircase([0.0, 0.001], [40e-9] * 2, 3e-9)
    with pytest.raises(ValueError):
        trim.staircase_levels(times, values, [40e-9] * 3)


@pytest.mark.parametrize("holds", [[], [40e-9, 5e-9], [40e-9, math.nan], [40e-9, "40n"]])
def test_staircase_levels_refuse_garbled_holds(holds):
    times, values = settling_staircase([0.0, 0.001], [40e-9] * 2, 3e-9)
    with pytest.raises(ValueError):
        trim.staircase_levels(times, values, holds)


def test_holds_grow_with_the_bits_that_switch():
    holds = trim.hold_times()
    assert len(holds) == trim.CODES
    assert holds[0] == pytest.approx(trim.FIRST_HOLD_NS * 1e-9)
    assert holds[1] == pytest.approx(trim.HOLD_NS * 1e-9)
    assert holds[2] == pytest.approx((trim.HOLD_NS + trim.HOLD_PER_BIT_NS) * 1e-9)
    assert holds[64] == pytest.approx((trim.HOLD_NS + 6 * trim.HOLD_PER_BIT_NS) * 1e-9)
    assert holds[65] == holds[1]
    assert max(holds) == holds[64]


def test_staircase_holds_each_code_for_its_step():
    holds = trim.hold_times()
    starts = [sum(holds[:code]) for code in range(trim.CODES)]
    points = trim.staircase(0, 1.2, holds)
    pairs = list(zip(points[::2], points[1::2]))
    assert pairs[0] == (0.0, 0.0)
    assert all(later[0] > earlier[0] for earlier, later in zip(pairs, pairs[1:]))

    def level(pairs, time):
        for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]):
            if t0 <= time <= t1:
                return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
        return pairs[-1][1]

    for code in (0, 1, 2, 63, 64, 77, 127):
        assert level(pairs, starts[code] + holds[code] / 2) == 1.2 * (code & 1)
    top = list(zip(trim.staircase(6, 1.2, holds)[::2], trim.staircase(6, 1.2, holds)[1::2]))
    assert [time for time, value in top if value == 1.2][0] == pytest.approx(starts[64] + trim.EDGE_NS * 1e-9)
    assert level(top, starts[63] + holds[63] / 2) == 0.0
    with pytest.raises(ValueError):
        trim.staircase(0, 1.2, holds[:-1])


class FakeSpice:
    def __init__(self, answers):
        self.answers, self.lines, self.commands = list(answers), [], []

    def command(self, text):
        self.commands.append(text)
        if text.startswith("tran"):
            self.lines += self.answers.pop(0)


def test_analysis_repeats_a_fallback_with_gmin_stepping():
    spice = FakeSpice([["Note: Starting source stepping", "Note: Transient op started"], ["Note: Starting dynamic gmin stepping"]])
    trim.analysis(spice, "tran 1n 10n")
    assert spice.commands == ["option gminsteps=0", "tran 1n 10n", "option gminsteps=1", "tran 1n 10n"]


def test_analysis_runs_once_without_a_fallback():
    spice = FakeSpice([["Note: Starting source stepping", "Note: Source stepping completed"]])
    trim.analysis(spice, "tran 1n 10n")
    assert spice.commands == ["option gminsteps=0", "tran 1n 10n"]


def test_window_mean_of_a_known_signal():
    times = [index * 1e-10 for index in range(101)]
    values = [2.0 if time < 5e-9 else 4.0 for time in times]
    assert trim.window_mean(times, values, 6e-9, 10e-9) == pytest.approx(4.0)
    assert trim.window_mean(times, values, 0.0, 4e-9) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        trim.window_mean(times, values, 4e-9, 4e-9)


def test_pwl_text_keeps_every_point_across_lines():
    points = trim.staircase(0, 1.2, trim.hold_times())
    text = trim.pwl_text(points)
    assert text.startswith("pwl(") and text.endswith(")")
    words = text[4:-1].replace("\n+", " ").split()
    assert [float(word) for word in words] == pytest.approx(points, rel=1e-5, abs=1e-15)
    assert max(len(line) for line in text.split("\n")) < 200


def exponential(level, start, tau, end, points=20000):
    times = [end * index / points for index in range(points + 1)]
    return times, [level + (start - level) * math.exp(-time / tau) for time in times]


def test_window_levels_step_back_by_half_the_gap():
    period = 1 / 0.9e9
    times, values = exponential(0.0, 1e-3, 1e-6, 100e-9)
    levels = trim.window_levels(times, values, period, 100e-9)
    assert len(levels) == 3 and levels[0] < levels[1] < levels[2]
    for level, end in zip(levels, (100e-9, 90e-9, 80e-9)):
        centre = end - math.floor(trim.AVERAGE_NS * 1e-9 / period) * period / 2
        assert level == pytest.approx(1e-3 * math.exp(-centre / 1e-6), rel=1e-4)


def test_residual_of_an_exponential_tail():
    tail = [1e-3 + 3e-3 * math.exp(-time / 50e-9) for time in (180e-9, 170e-9, 160e-9)]
    assert trim.residual(tail) == pytest.approx(3e-3 * math.exp(-180 / 50), rel=1e-6)
    falling = [1e-3 - (value - 1e-3) for value in tail]
    assert trim.residual(falling) == pytest.approx(trim.residual(tail))


def test_a_read_that_still_moves_is_not_settled():
    assert trim.settled([1.000e-3, 1.010e-3, 1.019e-3]) is None
    assert trim.settled([1.000e-3, 1.001e-3, 1.003e-3]) == pytest.approx(1.000e-3)
    assert trim.settled([1.000e-3, 1.060e-3, 1.000e-3]) is None
    assert trim.settled([1.000e-3, 1.020e-3, 1.000e-3]) == pytest.approx(1.000e-3)
    assert trim.settled([1.000e-3, 0.990e-3, 0.985e-3]) is None
    assert trim.settled([1.000e-3, 1.000e-3, 1.000e-3]) == pytest.approx(1.000e-3)
    assert trim.settled([1.000e-3, 1.000e-3, 0.800e-3]) is None


class PausedSpice:
    """Stands in for ngspice: a run that follows an exponential towards a level set by the code."""

    def __init__(self, levels, tau):
        self.levels, self.tau, self.lines, self.commands, self.code = levels, tau, [], [], None
        self.log = open("/dev/null", "w")
        self.points, self.last, self.value = [], 0.0, 0.0

    def command(self, text, paused=False):
        self.commands.append(text)
        if text.startswith("alter vc6"):
            self.code = "high" if text.endswith(" 0") is False and float(text.split("=")[1]) > 0 else "low"
        if text.startswith("stop when time >"):
            self.stop = float(text.split(">")[1])
        if text.startswith("tran") or text == "resume":
            target, end = self.levels[self.code], self.stop
            step = (end - self.last) / 2000
            times = [self.last + step * index for index in range(1, 2001)]
            start = self.value
            self.points += [(time, target + (start - target) * math.exp(-(time - self.last) / self.tau)) for time in times]
            self.last, self.value = end, self.points[-1][1]
            if not self.points or self.points[0][0] != 0.0:
                self.points.insert(0, (0.0, start))

    def vector(self, name):
        if name == "time":
            return [time for time, _ in self.points]
        return [value if name == "v(outp)" else 0.0 for _, value in self.points]


def test_trimmed_offsets_read_both_codes_in_one_run():
    spice = PausedSpice({"high": 4e-3, "low": -0.2e-3}, 1.5e-9)
    raw, code, trimmed, lasted = trim.trimmed_offsets(spice, 0.9e9, 1.2, lambda raw: trim.MID_CODE - 3)
    assert raw == pytest.approx(4e-3, abs=1e-6)
    assert (code, trimmed) == (trim.MID_CODE - 3, pytest.approx(-0.2e-3, abs=1e-6))
    assert lasted == pytest.approx((trim.RAW_WAIT_NS + trim.TRIM_WAIT_NS) * 1e-9)
    assert sum(text.startswith("tran") for text in spice.commands) == 1
    assert spice.commands.count("resume") == 1


def test_trimmed_offsets_stop_at_mid_code():
    spice = PausedSpice({"high": 4e-3, "low": -0.2e-3}, 1.5e-9)
    assert trim.trimmed_offsets(spice, 0.9e9, 1.2, lambda raw: trim.MID_CODE)[1:3] == (trim.MID_CODE, pytest.approx(4e-3, abs=1e-6))
    assert "resume" not in spice.commands


def test_a_read_that_has_not_settled_fails_the_run():
    spice = PausedSpice({"high": 4e-3, "low": 0.0}, 80e-9)
    with pytest.raises(ValueError, match="from where it settles"):
        trim.trimmed_offsets(spice, 0.9e9, 1.2, lambda raw: trim.MID_CODE - 3)
