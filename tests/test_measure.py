"""Tests for the weyref measurement helpers."""

import math
from pathlib import Path

import numpy as np
import pytest

from weyref.measure import (
    MeasureError,
    bias_trim_figures,
    box_tc_ppm,
    drift_fraction,
    error_pct,
    largest_step,
    least_tc_code,
    nearest_code,
    read_figures,
    read_wrdata,
    ripple_shift_mv,
    settled_value,
    tc_trim_figures,
    value_at,
)

CASES = Path(__file__).parent / "cases"


def tc_staircase(step_mv=0.8, extra_mv=0.0, extra_at=64):
    # Build VREF per code with one step widened by extra_mv
    vref = [0.45 + code * step_mv * 1e-3 for code in range(128)]
    return [v + (extra_mv * 1e-3 if code >= extra_at else 0.0) for code, v in enumerate(vref)]


# read_figures

def test_read_figures_from_log():
    figures = read_figures((CASES / "ngspice_meas_output.txt").read_text())
    assert figures == {
        "vref_avg": 4.987650e-01,
        "ibias_avg": 2.003400e-08,
        "vref_max": 4.991200e-01,
        "vref_min": 4.984100e-01,
        "t_start": 1.250000e-03,
        "v(vref)": 4.988000e-01,
    }


def test_read_figures_takes_first_number_of_meas_line():
    figures = read_figures("vpk = -1.5e-03 at= 2.0e-03\n")
    assert figures == {"vpk": -1.5e-03}


def test_read_figures_folds_case():
    assert read_figures("IBIAS_Nom = 2e-8") == {"ibias_nom": 2e-8}


def test_read_figures_failed_meas_raises():
    with pytest.raises(MeasureError, match="t_start"):
        read_figures((CASES / "ngspice_failed_output.txt").read_text())


@pytest.mark.parametrize(
    "text",
    [
        "vref = nan",
        "vref = inf",
        "vref = -inf",
        "vref = 1.2.3",
        "vref = 1_000",
        "vref = ",
        "vref = 1e999",
        "vref = 0.5\nvref = 0.6",
        "",
        "no figures in this log\n",
    ],
)
def test_read_figures_bad_text_raises(text):
    with pytest.raises(MeasureError):
        read_figures(text)


def test_read_figures_rejects_non_text():
    with pytest.raises(MeasureError):
        read_figures(None)


# read_wrdata

def test_read_wrdata_two_vectors():
    table = read_wrdata(CASES / "tran_vref.wrdata", 2)
    assert table.shape == (6, 3)
    np.testing.assert_array_equal(table[:, 0], [0.0, 1e-3, 2e-3, 2e-3, 6e-3, 10e-3])
    np.testing.assert_array_equal(table[:, 1], [0.0, 0.45, 0.495, 0.495, 0.499, 0.501])
    np.testing.assert_array_equal(table[:, 2], [0.0, 1.8e-8, 1.98e-8, 1.98e-8, 1.996e-8, 2.004e-8])


def test_read_wrdata_feeds_the_transient_figures():
    table = read_wrdata(str(CASES / "tran_vref.wrdata"), 2)
    time, vref = table[:, 0], table[:, 1]
    assert settled_value(time, vref, 10e-3, 4e-3) == pytest.approx(0.500, rel=1e-12)
    assert drift_fraction(time, vref, 10e-3, 4e-3) == pytest.approx(0.004, rel=1e-9)
    assert value_at(time, vref, 4e-3) == pytest.approx(0.497, rel=1e-12)


@pytest.mark.parametrize(
    "name, columns",
    [
        ("missing.wrdata", 2),
        ("empty.wrdata", 1),
        ("blank.wrdata", 1),
        ("tran_truncated.wrdata", 2),
        ("tran_nan.wrdata", 2),
        ("tran_garbled.wrdata", 2),
        ("tran_backwards.wrdata", 2),
        ("tran_x_mismatch.wrdata", 2),
        ("tran_vref.wrdata", 1),
        ("tran_vref.wrdata", 3),
        ("tran_vref.wrdata", 0),
        ("tran_vref.wrdata", 2.0),
    ],
)
def test_read_wrdata_bad_file_raises(name, columns):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / name, columns)


def test_read_wrdata_rejects_no_path():
    with pytest.raises(MeasureError):
        read_wrdata(None, 1)


# box_tc_ppm

@pytest.mark.parametrize("slope_sign", [1, -1])
def test_box_tc_of_linear_ramp(slope_sign):
    temperatures = np.arange(0.0, 71.0, 10.0)
    values = 0.5 * (1 + slope_sign * 75e-6 * (temperatures - 35))
    assert box_tc_ppm(temperatures, values) == pytest.approx(75.0, rel=1e-9)


def test_box_tc_of_curved_values_in_any_order():
    # Spread 0.2 V around a 1.1 V mean over 70 degC
    expected = 0.2 / (1.1 * 70) * 1e6
    assert box_tc_ppm([0, 35, 70], [1.0, 1.2, 1.1]) == pytest.approx(expected, rel=1e-12)
    assert box_tc_ppm([70, 0, 35], [1.1, 1.0, 1.2]) == pytest.approx(expected, rel=1e-12)


def test_box_tc_of_flat_values_is_zero():
    assert box_tc_ppm([0, 27, 70], [0.5, 0.5, 0.5]) == 0.0


@pytest.mark.parametrize(
    "temperatures, values",
    [
        ([0, 70], [0.5, 0.51]),
        ([0, 35, 70], [0.5, 0.51]),
        ([0, 35, 35], [0.5, 0.51, 0.52]),
        ([0, 35, 70], [-0.5, -0.51, -0.52]),
        ([0, 35, 70], [0.5, math.nan, 0.52]),
        ([0, 35, math.inf], [0.5, 0.51, 0.52]),
        ([], []),
        (None, [0.5, 0.51, 0.52]),
        ([0, 35, 70], ["0.5", "0.51", "0.52"]),
    ],
)
def test_box_tc_bad_input_raises(temperatures, values):
    with pytest.raises(MeasureError):
        box_tc_ppm(temperatures, values)


# settled_value

TIME = [0.0, 0.25, 0.5, 0.75, 1.0]


def test_settled_value_of_ramp_with_edges_between_samples():
    assert settled_value(TIME, TIME, 1.0, 0.3) == pytest.approx(0.85, rel=1e-12)
    assert settled_value(TIME, [-t for t in TIME], 1.0, 0.3) == pytest.approx(-0.85, rel=1e-12)
    assert settled_value(TIME, TIME, 0.6, 0.2) == pytest.approx(0.5, rel=1e-12)


def test_settled_value_over_a_breakpoint_step():
    time = [0.0, 0.5, 0.5, 1.0]
    value = [0.0, 0.0, 1.0, 1.0]
    assert settled_value(time, value, 0.6, 0.2) == pytest.approx(0.5, rel=1e-12)
    assert settled_value(time, value, 1.0, 0.8) == pytest.approx(0.625, rel=1e-12)


def test_settled_value_accepts_end_within_tolerance():
    assert settled_value(TIME, TIME, 1.0 + 5e-10, 0.5) == pytest.approx(0.75, rel=1e-8)


@pytest.mark.parametrize(
    "time, value, t_end, window",
    [
        (TIME, TIME, 1.1, 0.5),
        (TIME, TIME, 1.0 + 1e-8, 0.5),
        (TIME, TIME, 1.0, 1.5),
        (TIME, TIME, 1.0, 0.0),
        (TIME, TIME, 1.0, -0.2),
        (TIME, TIME, 1.0, math.nan),
        (TIME, TIME[:-1], 1.0, 0.5),
        ([0.0, 0.5, 0.25, 0.75, 1.0], TIME, 1.0, 0.5),
        (TIME, [0.0, 0.25, math.nan, 0.75, 1.0], 1.0, 0.5),
        ([], [], 1.0, 0.5),
        (TIME, TIME, None, 0.5),
    ],
)
def test_settled_value_bad_input_raises(time, value, t_end, window):
    with pytest.raises(MeasureError):
        settled_value(time, value, t_end, window)


# drift_fraction

def test_drift_fraction_of_slow_ramp():
    time = np.linspace(0.0, 0.1, 101)
    value = 0.5 * (1 + 0.01 * time)
    # Last 10 ms move 0.5 * 0.01 * 0.01 V around a 0.5 * (1 + 0.01 * 0.095) V mean
    expected = 0.01 * 0.01 / (1 + 0.01 * 0.095)
    assert drift_fraction(time, value, 0.1, 0.01) == pytest.approx(expected, rel=1e-9)
    assert drift_fraction(time, -value, 0.1, 0.01) == pytest.approx(expected, rel=1e-9)
    assert drift_fraction(time, value, 0.1, 0.01) < 1e-3


def test_drift_fraction_catches_a_late_glitch():
    time = np.linspace(0.0, 0.1, 101)
    value = np.full(time.size, 0.5)
    value[-3] = 0.501
    assert drift_fraction(time, value, 0.1, 0.01) == pytest.approx(0.001 / 0.5, rel=1e-2)
    assert drift_fraction(time, value, 0.1, 0.01) > 1e-3


def test_drift_fraction_of_zero_signal_raises():
    with pytest.raises(MeasureError):
        drift_fraction(TIME, [0.0] * 5, 1.0, 0.5)


def test_drift_fraction_short_record_raises():
    with pytest.raises(MeasureError):
        drift_fraction(TIME, TIME, 1.2, 0.1)


# value_at

@pytest.mark.parametrize(
    "t, expected",
    [(0.0, 1.0), (0.3, 1.6), (0.75, 2.5), (1.0, 3.0)],
)
def test_value_at_interpolates(t, expected):
    assert value_at(TIME, [2 * x + 1 for x in TIME], t) == pytest.approx(expected, rel=1e-12)
    assert value_at(TIME, [-(2 * x + 1) for x in TIME], t) == pytest.approx(-expected, rel=1e-12)


@pytest.mark.parametrize("t", [-0.1, 1.0001, math.nan, "0.5"])
def test_value_at_outside_record_raises(t):
    with pytest.raises(MeasureError):
        value_at(TIME, TIME, t)


# error_pct

@pytest.mark.parametrize(
    "measured, reference, expected",
    [(0.51, 0.5, 2.0), (0.49, 0.5, 2.0), (-0.51, -0.5, 2.0), (21e-9, 20e-9, 5.0), (0.5, 0.5, 0.0)],
)
def test_error_pct(measured, reference, expected):
    assert error_pct(measured, reference) == pytest.approx(expected, rel=1e-9, abs=1e-12)


@pytest.mark.parametrize(
    "measured, reference",
    [(0.5, 0.0), (0.5, math.nan), (0.5, math.inf), (math.nan, 0.5), (None, 0.5), ("0.5", 0.5)],
)
def test_error_pct_bad_input_raises(measured, reference):
    with pytest.raises(MeasureError):
        error_pct(measured, reference)


# tc_trim_figures

def test_tc_trim_with_wide_carry_step():
    figures = tc_trim_figures(tc_staircase(step_mv=0.8, extra_mv=1.6, extra_at=64))
    assert figures["step_max_mv"] == pytest.approx(2.4, rel=1e-9)
    assert figures["step_mean_mv"] == pytest.approx(0.8 + 1.6 / 127, rel=1e-9)
    assert figures["span_down_mv"] == pytest.approx(64 * 0.8 + 1.6, rel=1e-9)
    assert figures["span_up_mv"] == pytest.approx(63 * 0.8, rel=1e-9)
    assert figures["carry_step_mv"] == pytest.approx(2.4, rel=1e-9)
    assert figures["monotonic"] is True


@pytest.mark.parametrize("extra_at", [1, 127])
def test_tc_trim_finds_largest_step_at_either_end(extra_at):
    figures = tc_trim_figures(tc_staircase(step_mv=0.8, extra_mv=0.5, extra_at=extra_at))
    assert figures["step_max_mv"] == pytest.approx(1.3, rel=1e-9)
    assert figures["carry_step_mv"] == pytest.approx(0.8, rel=1e-9)


def test_tc_trim_falling_step_breaks_monotonic():
    figures = tc_trim_figures(tc_staircase(step_mv=0.8, extra_mv=-3.8, extra_at=64))
    assert figures["step_max_mv"] == pytest.approx(3.0, rel=1e-9)
    assert figures["carry_step_mv"] == pytest.approx(3.0, rel=1e-9)
    assert figures["span_down_mv"] == pytest.approx(64 * 0.8 - 3.8, rel=1e-9)
    assert figures["monotonic"] is False


def test_tc_trim_flat_step_breaks_monotonic():
    vref = tc_staircase()
    vref[100] = vref[99]
    assert tc_trim_figures(vref)["monotonic"] is False


def test_tc_trim_falling_staircase():
    figures = tc_trim_figures(tc_staircase(step_mv=-0.8))
    assert figures["step_mean_mv"] == pytest.approx(-0.8, rel=1e-9)
    assert figures["span_down_mv"] == pytest.approx(-64 * 0.8, rel=1e-9)
    assert figures["span_up_mv"] == pytest.approx(-63 * 0.8, rel=1e-9)
    assert figures["step_max_mv"] == pytest.approx(0.8, rel=1e-9)
    assert figures["monotonic"] is False


@pytest.mark.parametrize(
    "vref",
    [tc_staircase()[:127], tc_staircase() + [0.6], [], tc_staircase()[:-1] + [math.nan]],
)
def test_tc_trim_bad_table_raises(vref):
    with pytest.raises(MeasureError):
        tc_trim_figures(vref)


# bias_trim_figures

BIAS_NA = [6.0, 7.5, 9.0, 10.5, 13.0, 14.5, 16.0, 17.5, 19.0, 20.5, 22.0, 23.5, 25.0, 26.5, 28.0, 29.5]


def test_bias_trim_figures():
    figures = bias_trim_figures([i * 1e-9 for i in BIAS_NA])
    assert figures["code"] == 9
    assert figures["error_pct"] == pytest.approx(2.5, rel=1e-9)
    assert figures["step_max_pct"] == pytest.approx(2.5 / 17.5 * 100, rel=1e-9)
    assert figures["range_low"] == pytest.approx(6.0 / 17.5, rel=1e-9)
    assert figures["range_high"] == pytest.approx(29.5 / 17.5, rel=1e-9)


def test_bias_trim_other_default_code():
    figures = bias_trim_figures([i * 1e-9 for i in BIAS_NA], default_code=9)
    assert figures["code"] == 9
    assert figures["step_max_pct"] == pytest.approx(2.5 / 20.5 * 100, rel=1e-9)
    assert figures["range_low"] == pytest.approx(6.0 / 20.5, rel=1e-9)


@pytest.mark.parametrize("wide_step", [0, 14])
def test_bias_trim_finds_largest_step_at_either_end(wide_step):
    current = [10.0 + code for code in range(16)]
    current = [i + (3.0 if code > wide_step else 0.0) for code, i in enumerate(current)]
    figures = bias_trim_figures(current, target=current[7], default_code=7)
    assert figures["code"] == 7
    assert figures["error_pct"] == 0.0
    assert figures["step_max_pct"] == pytest.approx(4.0 / current[7] * 100, rel=1e-12)


@pytest.mark.parametrize(
    "current, expected",
    [([code + 1.0 for code in range(16)], 7), ([16.0 - code for code in range(16)], 7)],
)
def test_bias_trim_tie_takes_lower_code(current, expected):
    assert bias_trim_figures(current, target=8.5)["code"] == expected


@pytest.mark.parametrize(
    "current, kwargs",
    [
        (BIAS_NA[:15], {}),
        (BIAS_NA + [31.0], {}),
        ([0.0] + BIAS_NA[1:], {}),
        ([-6.0] + BIAS_NA[1:], {}),
        ([math.nan] + BIAS_NA[1:], {}),
        (BIAS_NA, {"target": 0.0}),
        (BIAS_NA, {"default_code": 16}),
        (BIAS_NA, {"default_code": 7.0}),
    ],
)
def test_bias_trim_bad_table_raises(current, kwargs):
    with pytest.raises(MeasureError):
        bias_trim_figures(current, **kwargs)


# nearest_code

@pytest.mark.parametrize(
    "codes, values, expected",
    [
        ([3, 5], [1.0, 2.5], 5),
        ([5, 3], [2.5, 1.0], 5),
        ([3, 5], [1.5, 3.0], 3),
        ([5, 3], [3.0, 1.5], 3),
        ([3, 5], [1.0, 3.0], 3),
        ([5, 3], [3.0, 1.0], 3),
        ([0, 1, 2], [-2.0, 0.0, 2.5], 2),
        ([4], [100.0], 4),
    ],
)
def test_nearest_code(codes, values, expected):
    assert nearest_code(codes, values, 2.0) == expected


@pytest.mark.parametrize(
    "codes, values, target",
    [
        ([], [], 2.0),
        ([1, 2], [1.0], 2.0),
        ([1, 1], [1.0, 2.0], 2.0),
        ([1, 2], [1.0, math.nan], 2.0),
        ([1, 2], [1.0, 2.0], math.nan),
        ([1.5, 2], [1.0, 2.0], 2.0),
        (None, [1.0], 2.0),
    ],
)
def test_nearest_code_bad_input_raises(codes, values, target):
    with pytest.raises(MeasureError):
        nearest_code(codes, values, target)


# least_tc_code

@pytest.mark.parametrize(
    "tc_by_code, expected",
    [
        ({0: 80.0, 1: 45.5, 2: 60.0}, 1),
        ({0: 10.0, 1: 20.0, 2: 30.0}, 0),
        ({0: 30.0, 1: 20.0, 2: 10.0}, 2),
        ({4: 30.0, 2: 30.0, 9: 50.0}, 2),
        ({7: 12.0}, 7),
    ],
)
def test_least_tc_code(tc_by_code, expected):
    assert least_tc_code(tc_by_code) == expected


@pytest.mark.parametrize(
    "tc_by_code",
    [{}, {0: math.nan}, {0: -5.0, 1: 10.0}, {"0": 10.0}, {0: None}, [(0, 10.0)]],
)
def test_least_tc_code_bad_input_raises(tc_by_code):
    with pytest.raises(MeasureError):
        least_tc_code(tc_by_code)


# ripple_shift_mv

def test_ripple_shift_of_offset_sine():
    time = np.linspace(0.0, 0.01, 1001)
    ripple = 0.002 * np.sin(2 * np.pi * 1e3 * time)
    assert ripple_shift_mv(time, 0.501 + ripple, 0.0, 0.01, 0.5) == pytest.approx(1.0, abs=1e-9)
    assert ripple_shift_mv(time, 0.4985 + ripple, 0.0, 0.01, 0.5) == pytest.approx(1.5, abs=1e-9)


def test_ripple_shift_of_triangle_between_samples():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    vref = [0.5, 0.502, 0.5, 0.502, 0.5]
    assert ripple_shift_mv(time, vref, 0.0, 4.0, 0.5) == pytest.approx(1.0, rel=1e-9)
    # Edges at 0.5 and 3.5 sit halfway up the ramps
    expected = (0.25075 + 0.501 + 0.501 + 0.25075) / 3 * 1e3 - 500.0
    assert ripple_shift_mv(time, vref, 0.5, 3.5, 0.5) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize(
    "t_start, t_end, reference",
    [(0.5, 0.5, 0.5), (0.8, 0.2, 0.5), (-0.1, 1.0, 0.5), (0.0, 1.5, 0.5), (0.0, 1.0, math.nan)],
)
def test_ripple_shift_bad_input_raises(t_start, t_end, reference):
    with pytest.raises(MeasureError):
        ripple_shift_mv(TIME, TIME, t_start, t_end, reference)


# largest_step

def test_largest_step_picks_the_widest_gap_in_either_order():
    assert largest_step([0.0, 1.0, 4.0, 5.0], 0.0, 5.0) == pytest.approx(3.0)
    assert largest_step([0.0, 3.0, 4.0, 5.0], 0.0, 5.0) == pytest.approx(3.0)


@pytest.mark.parametrize(
    "time, t_start, t_end",
    [([0.0, 1.0, 2.0], 0.0, 3.0), ([0.5, 1.0, 2.0], 0.0, 2.0), ([0.0, 2.0, 1.0], 0.0, 1.0), ([0.0, math.nan, 2.0], 0.0, 2.0)],
)
def test_largest_step_bad_record_raises(time, t_start, t_end):
    with pytest.raises(MeasureError):
        largest_step(time, t_start, t_end)
