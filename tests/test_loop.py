"""Loop-gain measurements."""

import math

import numpy as np
import pytest

from weyref.measure import MeasureError, double_injection_gain, loop_margins, read_wrdata_complex

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def two_pole(frequency, dc_gain, pole1, pole2):
    s = 1j * frequency
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def test_two_pole_phase_margin():
    # unity crossing placed where the second pole gives exactly 45 degrees more lag
    frequency = np.logspace(0, 7, 2000)
    pole2 = 1e4
    dc_gain = 1e3
    pole1 = pole2 * math.sqrt(2) / dc_gain
    margin, gain_margin = loop_margins(frequency, two_pole(frequency, dc_gain, pole1, pole2))
    expected = 180 - math.degrees(math.atan(1e4 / pole1)) - 45
    assert margin == pytest.approx(expected, abs=0.3)
    assert gain_margin == math.inf


def test_three_pole_gain_margin():
    # three equal poles reach -180 degrees at sqrt(3) times the pole, where |T| = A / 8
    frequency = np.logspace(0, 6, 4000)
    s = 1j * frequency / 1e3
    gain = 4.0 / (1 + s) ** 3
    margin, gain_margin = loop_margins(frequency, gain)
    assert gain_margin == pytest.approx(20 * math.log10(2), abs=0.05)
    assert 0 < margin < 60


def test_unstable_loop_has_negative_margin():
    frequency = np.logspace(0, 6, 4000)
    s = 1j * frequency / 1e3
    margin, gain_margin = loop_margins(frequency, 20.0 / (1 + s) ** 3)
    assert margin < 0
    assert gain_margin < 0


def test_positive_feedback_refused():
    frequency = np.logspace(0, 6, 100)
    with pytest.raises(MeasureError):
        loop_margins(frequency, -two_pole(frequency, 100, 10, 1e4))


def test_gain_never_reaching_one_refused():
    frequency = np.logspace(0, 3, 100)
    with pytest.raises(MeasureError):
        loop_margins(frequency, two_pole(frequency, 100, 1e6, 1e7))


def test_double_injection_known_loop():
    # return side -A v(forward) behind Rs = 3 kOhm, forward load 1 kOhm: T = 10 / 4
    gain = double_injection_gain([-13 / 14], [1 / 14], [11 / 14])
    assert gain[0] == pytest.approx(2.5)


def test_double_injection_swapped_sides():
    # swapping the voltage readings gives a different answer, not the same
    gain = double_injection_gain([1 / 14], [-13 / 14], [11 / 14])
    assert gain[0] != pytest.approx(2.5)


def test_double_injection_garbled():
    with pytest.raises(MeasureError):
        double_injection_gain([1.0, 2.0], [1.0], [0.5])
    with pytest.raises(MeasureError):
        double_injection_gain([1.0], [0.0], [0.5])


def test_read_complex_wrdata():
    frequency, data = read_wrdata_complex(CASES / "ac_two_vectors.wrdata", 2)
    assert frequency.tolist() == [1.0, 10.0, 100.0]
    assert data[2, 0] == pytest.approx(0.7169568 - 0.45047724j)
    assert data[0, 1] == pytest.approx(1.0)


def test_read_complex_wrdata_refuses_real_file():
    with pytest.raises(MeasureError):
        read_wrdata_complex(CASES / "tran_vref.wrdata", 2)


def test_read_complex_wrdata_missing():
    with pytest.raises(MeasureError):
        read_wrdata_complex(CASES / "no_such_file.wrdata", 1)
