"""Measurements on ngspice results."""

import math
import numbers
import os
import re
from collections.abc import Mapping
from pathlib import Path

import numpy as np

# Conducting window of the whole reference
VREF_WINDOW = (0.3, 0.7)
IDD_WINDOW = (50e-9, 600e-9)
STRING_WINDOW = (-0.05, 0.8)
# Largest VREF movement over the last 4 ms of a supply ramp that solves a DC point again
RAMP_SETTLED = 5e-6

TC_CODES = 128
TC_DEFAULT_CODE = 64
BIAS_CODES = 16

# Relative slack on the record end
END_TOLERANCE = 1e-9

_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")

# A figure line is "name = value", optionally followed by meas fields such as
# "at= ..." or "from= ... to= ...". Anything else on the line means prose.
_FIGURE = re.compile(
    r"^\s*(?P<name>[A-Za-z_@][\w.()\[\]@#]*)\s*=\s*(?P<value>\S*)"
    r"(?:\s+\w+\s*=.*)?\s*$"
)


class MeasureError(ValueError):
    """Simulator output that cannot be measured."""


def read_figures(text):
    """Return the ``name = value`` figures of an ngspice log, names in lower case.

    A name printed twice must carry the same value both times.
    """
    if not isinstance(text, str):
        raise MeasureError(f"simulator output must be text, got {type(text).__name__}")

    # Collect the figures line by line
    figures = {}
    for line_number, line in enumerate(text.splitlines(), start=1):
        match = _FIGURE.match(line)
        if match is None:
            continue
        name = match["name"].lower()
        value = _parse_number(match["value"], f"figure {name!r} on line {line_number}")
        if name in figures and figures[name] != value:
            raise MeasureError(
                f"figure {name!r} printed as {figures[name]!r} and again as {value!r}"
            )
        figures[name] = value

    if not figures:
        raise MeasureError("no figures found in the simulator output")
    return figures


def _shared_axis(table, stride, vectors, file, label):
    """The axis column that ngspice repeats in front of every vector, checked equal."""
    axis = table[:, 0]
    for vector in range(1, vectors):
        if not np.array_equal(table[:, stride * vector], axis):
            raise MeasureError(f"{file}: {label} column of vector {vector + 1} differs from the first")
    return axis


def read_wrdata(path, columns):
    """Return an ngspice wrdata table as rows of x followed by each vector.

    ``columns`` is the number of vectors written; the file then holds 2 * columns
    fields per row because ngspice repeats x in front of every vector. The file
    must be written without ``wr_vecnames``.
    """
    if isinstance(columns, bool) or not isinstance(columns, numbers.Integral) or columns < 1:
        raise MeasureError(f"vector count must be a positive integer, got {columns!r}")
    if not isinstance(path, (str, os.PathLike)):
        raise MeasureError(f"wrdata path must be a path, got {type(path).__name__}")

    # Read the rows
    file = Path(path)
    table = _read_rows(file, 2 * columns)

    x = _shared_axis(table, 2, columns, file, "x")
    _check_not_decreasing(x, str(file))

    return np.column_stack([x, table[:, 1::2]])


def read_wrdata_complex(path, vectors):
    """Return an ngspice AC wrdata table as frequency and one complex column per vector.

    ngspice writes frequency, real and imaginary part for every complex vector, so
    the file holds 3 * vectors fields per row.
    """
    if isinstance(vectors, bool) or not isinstance(vectors, numbers.Integral) or vectors < 1:
        raise MeasureError(f"vector count must be a positive integer, got {vectors!r}")
    # Read the rows
    file = Path(path)
    table = _read_rows(file, 3 * vectors)

    frequency = _shared_axis(table, 3, vectors, file, "frequency")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{file}: frequency is not positive and increasing")
    columns = [table[:, 3 * vector + 1] + 1j * table[:, 3 * vector + 2] for vector in range(vectors)]
    return frequency, np.column_stack(columns)


def double_injection_gain(voltage_return, voltage_forward, current_return):
    """Loop gain from series voltage and unit shunt current injection at one break.

    Tv = -v_return / v_forward from the voltage run, Ti = i_return / (1 - i_return)
    from the current run with 1 A injected at the forward node, and
    T = (Tv * Ti - 1) / (Tv + Ti + 2).
    """
    voltage_return = np.asarray(voltage_return, dtype=complex)
    voltage_forward = np.asarray(voltage_forward, dtype=complex)
    current_return = np.asarray(current_return, dtype=complex)
    if not (voltage_return.shape == voltage_forward.shape == current_return.shape) or voltage_return.ndim != 1:
        raise MeasureError("injection records differ in length")
    if voltage_return.size == 0 or not np.all(np.isfinite(voltage_return * voltage_forward * current_return)):
        raise MeasureError("injection records are empty or not finite")
    if np.any(voltage_forward == 0) or np.any(current_return == 1):
        raise MeasureError("injection record divides by zero")
    gain_voltage = -voltage_return / voltage_forward
    gain_current = current_return / (1 - current_return)
    return (gain_voltage * gain_current - 1) / (gain_voltage + gain_current + 2)


def loop_margins(frequency, gain):
    """Phase margin in degrees and gain margin in dB of a loop gain T(f).

    The phase is unwrapped from the lowest frequency, where T must be above 1 and
    near 0 degrees. The gain margin is taken where the phase first reaches -180
    degrees; it is returned as infinity when the phase never gets there.
    """
    frequency = _vector("frequency", frequency)
    gain = np.asarray(gain, dtype=complex)
    if gain.shape != frequency.shape or not np.all(np.isfinite(gain)):
        raise MeasureError("loop gain and frequency differ in length or are not finite")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency is not increasing")
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} at the lowest frequency is not above 1")
    if abs(phase[0]) > 45:
        raise MeasureError(f"loop phase {phase[0]:.1f} deg at the lowest frequency: not a negative-feedback loop")

    # Find the unity-gain crossing
    below = np.flatnonzero(magnitude <= 1)
    if below.size == 0:
        raise MeasureError("loop gain never falls to 1 inside the sweep")
    k = below[0]
    fraction = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    phase_unity = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    phase_margin = 180.0 + phase_unity

    # Find the -180 degree crossing
    past = np.flatnonzero(phase <= -180.0)
    if past.size == 0:
        return phase_margin, math.inf
    k = past[0]
    fraction = (phase[k - 1] + 180.0) / (phase[k - 1] - phase[k])
    log_magnitude = np.log10(magnitude[k - 1]) + fraction * (np.log10(magnitude[k]) - np.log10(magnitude[k - 1]))
    return phase_margin, -20.0 * log_magnitude

def box_tc_ppm(temperatures, values):
    """Return the box-method temperature coefficient in ppm/degC."""
    temperature = _vector("temperatures", temperatures)
    value = _vector("values", values, length=temperature.size)
    if temperature.size < 3:
        raise MeasureError(f"box TC needs at least 3 points, got {temperature.size}")
    if np.unique(temperature).size != temperature.size:
        raise MeasureError("box TC needs distinct temperatures")

    mean = value.mean()
    if mean <= 0:
        raise MeasureError(f"box TC needs a positive mean value, got {mean!r}")

    spread = value.max() - value.min()
    temperature_span = temperature.max() - temperature.min()
    return float(spread / (mean * temperature_span) * 1e6)


def settled_value(time, value, t_end, window):
    """Return the time average of value over [t_end - window, t_end]."""
    t_end = _scalar("t_end", t_end)
    window = _scalar("window", window)
    t, v = _window(time, value, t_end - window, t_end)
    return _mean(t, v)


def drift_fraction(time, value, t_end, window):
    """Return (max - min) over [t_end - window, t_end] as a share of the settled value."""
    t_end = _scalar("t_end", t_end)
    window = _scalar("window", window)
    t, v = _window(time, value, t_end - window, t_end)

    settled = _mean(t, v)
    if settled == 0:
        raise MeasureError("settled value is zero, drift has no scale")
    return float((v.max() - v.min()) / abs(settled))


def largest_step(time, t_start, t_end):
    """Return the largest time step of a record that must span [t_start, t_end]."""
    time, _ = _record(time, time)
    t_start = _scalar("t_start", t_start)
    t_end = _scalar("t_end", t_end)
    if time[0] > t_start or time[-1] < t_end:
        raise MeasureError(f"the record [{time[0]!r}, {time[-1]!r}] does not span [{t_start!r}, {t_end!r}]")
    return float(np.diff(time).max())


def value_at(time, value, t):
    """Return value linearly interpolated at time t."""
    time, value = _record(time, value)
    t = _scalar("t", t)
    if not time[0] <= t <= time[-1]:
        raise MeasureError(f"t = {t!r} lies outside the record [{time[0]!r}, {time[-1]!r}]")
    return float(np.interp(t, time, value))


def error_pct(measured, reference):
    """Return 100 * |measured - reference| / |reference|."""
    measured = _scalar("measured", measured)
    reference = _scalar("reference", reference)
    if reference == 0:
        raise MeasureError("reference is zero")
    return 100 * abs(measured - reference) / abs(reference)


def tc_trim_figures(vref):
    """Return step and span figures of the TC trim, in mV, from VREF per code."""
    v = _vector("vref", vref, length=TC_CODES)
    step = np.diff(v)
    last = TC_CODES - 1
    default = TC_DEFAULT_CODE
    return {
        "step_max_mv": float(np.abs(step).max() * 1e3),
        "step_mean_mv": float((v[last] - v[0]) / last * 1e3),
        "span_down_mv": float((v[default] - v[0]) * 1e3),
        "span_up_mv": float((v[last] - v[default]) * 1e3),
        "carry_step_mv": float(abs(v[default] - v[default - 1]) * 1e3),
        "monotonic": bool(np.all(step > 0)),
    }


def bias_trim_figures(ibias, target=20e-9, default_code=7):
    """Return the selected code and the step and range figures of the bias trim."""
    # Check the table and its reference points
    current = _vector("ibias", ibias, length=BIAS_CODES)
    if np.any(current <= 0):
        raise MeasureError("bias currents must all be positive")
    target = _scalar("target", target)
    if target <= 0:
        raise MeasureError(f"target current must be positive, got {target!r}")
    default_code = _code("default_code", default_code)
    if not 0 <= default_code < BIAS_CODES:
        raise MeasureError(f"default_code {default_code} is not a bias code")

    # Pick the code and scale by the default
    code = nearest_code(range(BIAS_CODES), current, target)
    default = current[default_code]
    return {
        "code": code,
        "error_pct": error_pct(current[code], target),
        "step_max_pct": float(np.abs(np.diff(current)).max() / default * 100),
        "range_low": float(current[0] / default),
        "range_high": float(current[-1] / default),
    }


def nearest_code(codes, values, target):
    """Return the code whose value is nearest target, the lower code on a tie."""
    codes = _codes(codes)
    values = _vector("values", values, length=len(codes))
    target = _scalar("target", target)

    distance = np.abs(values - target)
    return min(zip(distance, codes))[1]


def least_tc_code(tc_by_code):
    """Return the code with the least TC, the lower code on a tie."""
    if not isinstance(tc_by_code, Mapping):
        raise MeasureError(f"TC table must be a mapping, got {type(tc_by_code).__name__}")
    if not tc_by_code:
        raise MeasureError("TC table is empty")

    ranked = []
    for code, tc in tc_by_code.items():
        code = _code("TC table code", code)
        tc = _scalar(f"TC of code {code}", tc)
        if tc < 0:
            raise MeasureError(f"TC of code {code} is negative: {tc!r}")
        ranked.append((tc, code))
    return min(ranked)[1]


def ripple_shift_mv(time, vref, t_start, t_end, reference):
    """Return |mean(vref) - reference| over [t_start, t_end], in mV."""
    t_start = _scalar("t_start", t_start)
    t_end = _scalar("t_end", t_end)
    reference = _scalar("reference", reference)
    t, v = _window(time, vref, t_start, t_end)
    return abs(_mean(t, v) * 1e3 - reference * 1e3)


def _read_rows(file, width):
    try:
        text = file.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {file}: {error}") from error
    rows = []
    for line_number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise MeasureError(f"{file}:{line_number}: {len(fields)} fields, expected {width}")
        rows.append([_parse_number(field, f"{file}:{line_number}") for field in fields])
    if not rows:
        raise MeasureError(f"{file} holds no data rows")
    return np.array(rows)


def _parse_number(token, where):
    # Match the token first: float() also takes "nan", "inf" and "1_000".
    if not _NUMBER.fullmatch(token):
        raise MeasureError(f"{where}: {token!r} is not a number")
    number = float(token)
    if not math.isfinite(number):
        raise MeasureError(f"{where}: {token!r} overflows")
    return number


def _scalar(name, x):
    if isinstance(x, bool) or not isinstance(x, numbers.Real):
        raise MeasureError(f"{name} must be a real number, got {x!r}")
    x = float(x)
    if not math.isfinite(x):
        raise MeasureError(f"{name} is not finite: {x!r}")
    return x


def _code(name, code):
    if isinstance(code, bool) or not isinstance(code, numbers.Integral):
        raise MeasureError(f"{name} must be an integer, got {code!r}")
    return int(code)


def _codes(codes):
    try:
        codes = [_code("code", code) for code in codes]
    except TypeError as error:
        raise MeasureError(f"codes must be a sequence of integers, got {codes!r}") from error
    if len(set(codes)) != len(codes):
        raise MeasureError(f"codes repeat: {codes!r}")
    return codes


def _vector(name, data, length=None):
    try:
        array = np.asarray(data)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not a sequence of numbers") from error
    if array.ndim != 1 or array.dtype.kind not in "iuf":
        raise MeasureError(f"{name} must be a one-dimensional sequence of numbers")
    array = array.astype(float)

    if array.size == 0:
        raise MeasureError(f"{name} is empty")
    if length is not None and array.size != length:
        raise MeasureError(f"{name} holds {array.size} values, expected {length}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds non-finite values")
    return array


def _check_not_decreasing(x, name):
    # Allow repeated x: a transient record repeats the time point at each breakpoint.
    backward = np.flatnonzero(np.diff(x) < 0)
    if backward.size:
        row = backward[0] + 1
        raise MeasureError(f"{name}: x steps back at row {row + 1}, {x[row - 1]!r} to {x[row]!r}")


def _record(time, value):
    time = _vector("time", time)
    value = _vector("value", value, length=time.size)
    _check_not_decreasing(time, "time")
    return time, value


def _window(time, value, start, stop):
    time, value = _record(time, value)
    if not start < stop:
        raise MeasureError(f"empty window [{start!r}, {stop!r}]")

    # Check the record covers the window
    slack = END_TOLERANCE * abs(stop)
    if time[-1] < stop - slack:
        raise MeasureError(f"record ends at {time[-1]!r}, before {stop!r}")
    if time[0] > start + slack:
        raise MeasureError(f"record starts at {time[0]!r}, after {start!r}")
    start = max(start, time[0])
    stop = min(stop, time[-1])
    if not start < stop:
        raise MeasureError(f"window [{start!r}, {stop!r}] is too short for the record")

    # Cut the window with interpolated edges
    inside = (time > start) & (time < stop)
    edge_start, edge_stop = np.interp([start, stop], time, value)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([edge_start], value[inside], [edge_stop]))
    return t, v


def _mean(t, v):
    area = np.sum((v[1:] + v[:-1]) / 2 * np.diff(t))
    return float(area / (t[-1] - t[0]))
