import math

import pytest

import drift


def test_drift_of_a_known_slope():
    offsets = {27: 0.0002, -20: 0.0002 - 47 * 10e-6, 85: 0.0002 + 58 * 10e-6}
    assert drift.drift_uv_per_c(offsets, 27) == pytest.approx(10.0)


def test_drift_takes_the_worse_end_in_both_orders():
    cold = {27: 0.0, -20: -47 * 30e-6, 85: 58 * 5e-6}
    hot = {27: 0.0, -20: 47 * 5e-6, 85: -58 * 30e-6}
    assert drift.drift_uv_per_c(cold, 27) == pytest.approx(30.0)
    assert drift.drift_uv_per_c(hot, 27) == pytest.approx(30.0)


def test_drift_is_in_microvolts_and_unsigned():
    assert drift.drift_uv_per_c({27: 1e-3, 85: 1e-3 - 58e-6}, 27) == pytest.approx(1.0)


@pytest.mark.parametrize("offsets", [{27: 0.0}, {-20: 0.0, 85: 1e-3}, {27: 0.0, 85: math.nan}, {27: 0.0, 85: "1e-3"}])
def test_drift_refuses_missing_or_garbled_offsets(offsets):
    with pytest.raises(ValueError):
        drift.drift_uv_per_c(offsets, 27)


def test_analysis_temperature_is_the_last_reported():
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "x",
             "Doing analysis at TEMP = -20.000000 and TNOM = 27.000000"]
    assert drift.analysis_temperature(lines) == -20.0
    with pytest.raises(ValueError):
        drift.analysis_temperature(["Initial Transient Solution"])


def test_figure_names_mark_negative_temperatures():
    assert [drift.figure_name(temp) for temp in (-20, 27, 85)] == ["offset_m20_mv", "offset_27_mv", "offset_85_mv"]
