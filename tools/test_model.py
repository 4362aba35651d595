import math
import shutil
import subprocess

import numpy as np
import pytest

import model

FLO = 2.4e9


def tone(amplitude, phase_deg, frequency, end=20e-9, points=4001, offset=0.0):
    times = np.linspace(0, end, points)
    return times, offset + amplitude * np.cos(2 * np.pi * frequency * times + math.radians(phase_deg))


def test_phasor_reads_amplitude_and_phase():
    times, values = tone(0.124, -30, FLO)
    found = model.phasor(times, values, FLO, 5e-9, 5e-9 + 24 / FLO)
    assert abs(found) == pytest.approx(0.124, rel=1e-4)
    assert math.degrees(np.angle(found)) == pytest.approx(-30, abs=0.05)


def test_phasor_refuses_a_window_of_part_periods():
    times, values = tone(0.1, 0, FLO)
    with pytest.raises(ValueError):
        model.phasor(times, values, FLO, 5e-9, 5e-9 + 2.5 / FLO)


@pytest.mark.parametrize("broken", [([0.0, 1e-9], [0.0, 1.0]), ([0.0, 1e-9, 2e-9], [0.0, math.nan, 1.0]),
                                    ([0.0, 2e-9, 1e-9], [0.0, 1.0, 2.0]), ([0.0, 1e-9, 2e-9], [0.0, 1.0])])
def test_phasor_refuses_garbled_waves(broken):
    with pytest.raises(ValueError):
        model.phasor(*broken, 1e9, 0.0, 1e-9)


def test_beat_amplitude_ignores_offset_and_lo_ripple():
    times = np.linspace(0, 130e-9, 130 * 34 + 1)
    values = (0.003 + 0.0223 * np.sin(2 * np.pi * 10e6 * times + 0.4) + 0.0005 * np.cos(2 * np.pi * FLO * times))
    assert model.beat_amplitude(times, values) == pytest.approx(0.0223, rel=1e-3)
    assert model.beat_amplitude(times, 2 * values) == pytest.approx(0.0446, rel=1e-3)


def test_beat_amplitude_needs_the_whole_window():
    times = np.linspace(0, 100e-9, 2001)
    with pytest.raises(ValueError):
        model.beat_amplitude(times, np.sin(2 * np.pi * 10e6 * times))


def test_error_has_the_sign_of_the_model_against_the_transistors():
    assert model.error_db(0.044, 0.022) == pytest.approx(6.0206, abs=1e-3)
    assert model.error_db(0.022, 0.044) == pytest.approx(-6.0206, abs=1e-3)


@pytest.mark.parametrize("pair", [(0.0, 0.02), (0.02, 0.0), (math.nan, 0.02), (-0.01, 0.02)])
def test_error_refuses_an_amplitude_that_is_not_positive(pair):
    with pytest.raises(ValueError):
        model.error_db(*pair)


LAW = (7.4e-4, -1.1e-3, 2.5e-3)


def law_points():
    envelopes = np.array([0.084, 0.094, 0.112, 0.114, 0.124, 0.135, 0.137, 0.179, 0.182])
    return envelopes, model.rectified(LAW, envelopes)


def test_detector_law_is_recovered():
    envelopes, currents = law_points()
    pairs = [(0.137, model.rectified(LAW, 0.137), 0.112, model.rectified(LAW, 0.112))]
    found = model.detector_law(envelopes, currents, pairs)
    assert found == pytest.approx(LAW, rel=1e-6)


def test_detector_law_follows_the_sign_of_the_current():
    envelopes, currents = law_points()
    found = model.detector_law(envelopes, -currents)
    assert found == pytest.approx(tuple(-value for value in LAW), rel=1e-6)


@pytest.mark.parametrize("envelopes, currents", [([0.1, 0.2], [1e-6, 4e-6]), ([0.1, 0.1, 0.1], [1e-6] * 3),
                                                 ([0.1, -0.2, 0.3], [1e-6] * 3), ([0.1, 0.2, 0.3], [1e-6, math.nan, 1e-6]),
                                                 ([0.1, 0.2, 0.3], [1e-6, 2e-6])])
def test_detector_law_refuses_too_few_or_garbled_points(envelopes, currents):
    with pytest.raises(ValueError):
        model.detector_law(envelopes, currents)


def test_amplifier_fit_recovers_its_own_shape():
    frequencies = np.geomspace(1e6, 1e9, 61)
    response = 7855 * model.low_pass(frequencies, 28e6, 0.67, 170e6)
    dc, pole, q, real_pole = model.amplifier_fit(frequencies, response)
    assert dc == pytest.approx(7855, rel=2e-3)
    assert pole == pytest.approx(28e6, rel=0.02)
    assert q == pytest.approx(0.67, rel=0.02)
    assert real_pole == pytest.approx(170e6, rel=0.1)
    # an inverting amplifier keeps its sign
    assert model.amplifier_fit(frequencies, -response)[0] == pytest.approx(-7855, rel=2e-3)


@pytest.mark.parametrize("cut", [slice(0, 4), slice(25, 61)])
def test_amplifier_fit_refuses_a_short_or_late_response(cut):
    frequencies = np.geomspace(1e6, 1e9, 61)
    response = 7855 * model.low_pass(frequencies, 28e6, 0.67, 170e6)
    with pytest.raises(ValueError):
        model.amplifier_fit(frequencies[cut], response[cut])


def test_rf_gain_separates_direct_and_mirrored_parts():
    lo = 0.124 * np.exp(1j * math.radians(-170))
    direct, mirror = 1.38 - 1.18j, -0.05 + 0.02j
    turn = (lo / abs(lo)) ** 2
    offsets = []
    for phase in (0, 90, 180, 270):
        rf = 0.01 * np.exp(1j * math.radians(phase))
        offsets.append((rf, lo + direct * rf + mirror * turn * np.conj(rf)))
    found = model.rf_gain(offsets, lo)
    assert found[0] == pytest.approx(direct, abs=1e-9)
    assert found[1] == pytest.approx(mirror, abs=1e-9)
    # the order of the phases does not matter
    assert model.rf_gain(offsets[::-1], lo)[0] == pytest.approx(direct, abs=1e-9)


def test_rf_gain_needs_pairs_of_phases():
    with pytest.raises(ValueError):
        model.rf_gain([(0.01, 0.1), (0.01j, 0.1)], 0.1)


def test_lobuf_terms_put_every_code_on_its_gain():
    direct, lagged, bow = model.lobuf_terms(0.93 - 0.28j, 0.76 - 0.46j, 0.57 - 0.63j)
    x = model.MID_CODE / 127
    assert direct * (1 - x) + lagged * x + bow * x * (1 - x) == pytest.approx(0.76 - 0.46j)
    assert (direct, lagged) == (0.93 - 0.28j, 0.57 - 0.63j)


def test_noise_current_gives_back_the_density():
    frequencies = np.geomspace(1e6, 1e9, 61)
    density = 2e-11 * 3927 * np.abs(model.low_pass(frequencies, 28e6, 0.67, 170e6))
    assert model.noise_current(frequencies, density, 3927, 28e6, 0.67, 170e6) == pytest.approx(2e-11, rel=1e-9)
    with pytest.raises(ValueError):
        model.noise_current(frequencies, -density, 3927, 28e6, 0.67, 170e6)


def full_parameters():
    return {name: 1.0 for name in model.PARAMETER_NAMES}


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "p.params"
    model.write_parameters(path, full_parameters(), "generated by a test")
    assert path.read_text().startswith("# generated by a test\n")
    assert model.read_parameters(path) == full_parameters()


def test_parameter_file_refuses_a_missing_or_bad_value(tmp_path):
    parameters = full_parameters()
    del parameters["offset_v"]
    with pytest.raises(ValueError):
        model.write_parameters(tmp_path / "p.params", parameters, "test")
    parameters = full_parameters()
    parameters["amp_q"] = math.nan
    with pytest.raises(ValueError):
        model.write_parameters(tmp_path / "p.params", parameters, "test")


def test_model_samples_refuse_garbled_output():
    with pytest.raises(ValueError):
        model.model_samples("sample 1e-9 0.1\nsample 2e-9\n")
    with pytest.raises(ValueError):
        model.model_samples("nothing printed\n")


def test_front_cell_swaps_the_amplifier_for_pins():
    top = ".subckt sixport_i VDD VSS LO RF OUTP OUTN P0\nXCORE a b core\nXAMP VDD VSS vga vgb OUTP OUTN ib diffamp\n.ends sixport_i"
    cell = model.front_cell(top)
    assert cell.startswith(".subckt sixport_i_front VDD VSS LO RF vga vgb P0")
    assert "XAMP" not in cell and cell.endswith(".ends sixport_i_front")
    with pytest.raises(ValueError):
        model.front_cell(top.replace("XAMP", "XOTHER"))


@pytest.fixture(scope="module")
def icarus_model(tmp_path_factory):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not installed, and the model's file checks need it")
    folder = tmp_path_factory.mktemp("icarus")
    binary = folder / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, model.MODEL_SOURCES)], check=True)
    return binary


def run_icarus(binary, params):
    result = subprocess.run(["vvp", "-n", str(binary), f"+model_params={params}", "+run_s=2e-9"], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def test_model_runs_on_the_committed_parameters(icarus_model):
    status, text = run_icarus(icarus_model, model.ROOT / "tests" / "cases" / "model_typ_2p4.params")
    assert status == 0 and "FATAL" not in text and text.count("sample ") == 8


@pytest.mark.parametrize("change", ["missing", "unknown", "garbled", "absent"])
def test_model_stops_on_a_bad_parameter_file(icarus_model, tmp_path, change):
    lines = (model.ROOT / "tests" / "cases" / "model_typ_2p4.params").read_text().splitlines()
    if change == "missing":
        lines = [line for line in lines if not line.startswith("amp_q ")]
    elif change == "unknown":
        lines.append("amp_gain 2")
    elif change == "garbled":
        lines = [line.replace("amp_q ", "amp_q x") if line.startswith("amp_q ") else line for line in lines]
    path = tmp_path / "broken.params"
    if change != "absent":
        path.write_text("\n".join(lines) + "\n")
    status, text = run_icarus(icarus_model, path)
    assert "FATAL" in text and "sample " not in text


def test_compression_point_is_interpolated_in_db():
    powers = [-40, -30, -20, -10]
    assert model.compression_point(powers, [20.0, 20.0, 19.5, 18.5]) == pytest.approx(-15.0)
    assert model.compression_point(powers, [20.0, 20.1, 20.0, 19.2]) is None


def test_compression_point_refuses_falling_powers_or_gaps():
    with pytest.raises(ValueError):
        model.compression_point([-10, -20, -30], [20.0, 19.0, 18.0])
    with pytest.raises(ValueError):
        model.compression_point([-30, -20], [20.0, math.nan])


def test_power_and_amplitude_agree():
    assert model.amplitude_at(-30) == pytest.approx(0.01)
    assert model.dbm(0.1) == pytest.approx(-10)


def test_beat_window_holds_whole_periods():
    start, end = model.beat_window(1e6)
    assert (start, end) == (pytest.approx(30e-9), pytest.approx(30e-9 + 1e-6))
    start, end = model.beat_window(10e6)
    assert end - start == pytest.approx(100e-9)


def test_unsettled_is_the_move_as_a_fraction_of_the_reading():
    assert model.unsettled(1.0e-3, 1.02e-3, 0.01e-3) == pytest.approx(0.02)
    assert model.unsettled(1.02e-3, 1.0e-3, 0.01e-3) == pytest.approx(0.02 / 1.02)
    assert model.unsettled(0.05e-3 + 0.02e-3j, 0.04e-3, 0.1e-3) == 0.0
    assert model.unsettled(0.3e-3, 0.1e-3, 0.1e-3) == pytest.approx(2 / 3)
    with pytest.raises(ValueError):
        model.unsettled(math.nan, 1.0, 0.1)


def test_first_harmonic_of_three_phases_leaves_out_the_third():
    phases = (0, 120, 240)
    values = [0.4 + 2.0 * math.cos(math.radians(phase - 35)) + 0.3 * math.cos(3 * math.radians(phase)) for phase in phases]
    found = model.first_harmonic(phases, values)
    assert abs(found) == pytest.approx(2.0, rel=1e-12)
    assert math.degrees(np.angle(found)) == pytest.approx(-35, abs=1e-9)


@pytest.mark.parametrize("phases, values", [((0, 180), (1.0, -1.0)), ((0, 90, 270), (1.0, 0.0, 0.0)),
                                            ((0, 120, 240), (1.0, math.nan, 0.0)), ((0, 120, 240), (1.0, 0.0))])
def test_first_harmonic_refuses_uneven_or_garbled_readings(phases, values):
    with pytest.raises(ValueError):
        model.first_harmonic(phases, values)


def test_matched_gain_finds_the_first_crossing():
    assert model.matched_gain(lambda gain: math.sin(2 * gain), math.sin(1.4)) == pytest.approx(0.7, abs=1e-12)
    with pytest.raises(ValueError):
        model.matched_gain(lambda gain: gain, 2.0)
    with pytest.raises(ValueError):
        model.matched_gain(lambda gain: gain, math.nan)
    with pytest.raises(ValueError):
        model.matched_gain(lambda gain: math.nan, 0.5)


def test_compression_terms_pass_through_both_levels():
    powers = [model.RF_LARGE_V ** 2, model.RF_COMPRESSION_V ** 2]
    gains = [1 - power * (2.3 + 41.0 * power) for power in powers]
    assert model.compression_terms(powers, gains) == pytest.approx((2.3, 41.0), rel=1e-9)


@pytest.mark.parametrize("powers, gains", [([0.002], [0.99]), ([0.002, 0.02], [0.99]), ([0.002, 0.002], [0.99, 0.98]),
                                           ([0.002, 0.02], [0.99, math.nan]), ([0.002, 0.02], [0.99, -0.1])])
def test_compression_terms_refuse_a_missing_or_garbled_level(powers, gains):
    with pytest.raises(ValueError):
        model.compression_terms(powers, gains)


@pytest.fixture(scope="module")
def typical_parameters():
    return model.read_parameters(model.ROOT / "tests" / "cases" / "model_typ_2p4.params")


def test_matched_gain_recovers_the_compression_of_the_model_itself(typical_parameters):
    phases = model.RF_COMPRESSION_PHASES_DEG
    target = model.model_difference_harmonic(typical_parameters, model.RF_COMPRESSION_V, phases, 0.83)
    found = model.matched_gain(lambda gain: abs(model.model_difference_harmonic(typical_parameters, model.RF_COMPRESSION_V,
                                                                                 phases, gain)), abs(target))
    assert found == pytest.approx(0.83, abs=1e-9)


def model_output(parameters, rf):
    current_a, current_b = model.model_currents(parameters, rf)
    return (parameters["amp_transimpedance_ohm"] * (current_a - current_b + parameters["detector_offset_a"])
            + parameters["amp_offset_v"])


def test_model_compression_law_matches_its_python_copy(icarus_model, typical_parameters, tmp_path):
    parameters = dict(typical_parameters)
    parameters["combiner_rf_compression_per_v2"], parameters["combiner_rf_compression_per_v4"] = 2.1, 35.0
    parameters["detector_law_limit_v"] = 0.1
    path = tmp_path / "law.params"
    model.write_parameters(path, parameters, "compression law check")
    rf = model.RF_COMPRESSION_V * complex(math.cos(math.radians(30)), math.sin(math.radians(30)))
    result = subprocess.run(["vvp", "-n", str(icarus_model), f"+model_params={path}", "+run_s=2e-9", "+model_noise=0",
                             "+rf_offset_hz=0", "+rf_phase_deg=30", f"+rf_amp={model.RF_COMPRESSION_V:.12g}"],
                            capture_output=True, text=True)
    assert result.returncode == 0 and "FATAL" not in result.stdout
    expected = model_output(parameters, rf)
    assert model.model_samples(result.stdout)[1][-1] == pytest.approx(expected, rel=1e-6)

    # the quartic term and the square-law continuation each move the output well beyond that tolerance
    for name, value in (("combiner_rf_compression_per_v4", 0.0), ("detector_law_limit_v", 1.0)):
        changed = {**parameters, name: value}
        assert abs(model_output(changed, rf) - expected) > 1e-3 * abs(expected)


def test_rectified_goes_on_as_a_square_law_above_its_limit():
    limit, step = 0.15, 1e-6
    assert model.rectified(LAW, 0.12, limit) == pytest.approx(model.rectified(LAW, 0.12))
    assert model.rectified(LAW, limit + step, limit) == pytest.approx(model.rectified(LAW, limit), rel=1e-4)
    slope_below = (model.rectified(LAW, limit) - model.rectified(LAW, limit - step)) / step
    slope_above = (model.rectified(LAW, limit + step, limit) - model.rectified(LAW, limit, limit)) / step
    assert slope_above == pytest.approx(slope_below, rel=1e-4)
    rise = [model.rectified(LAW, envelope, limit) - model.rectified(LAW, limit) for envelope in (0.2, 0.3)]
    assert rise[1] / rise[0] == pytest.approx((0.3 ** 2 - limit ** 2) / (0.2 ** 2 - limit ** 2), rel=1e-12)
    envelopes = np.array([0.1, 0.2, 0.3])
    assert model.rectified(LAW, envelopes, limit) == pytest.approx([model.rectified(LAW, value, limit) for value in envelopes])
