"""Figures of the weyref benches from their wrdata records."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from weyref.measure import (  # noqa: E402
    IDD_WINDOW,
    RAMP_SETTLED,
    STRING_WINDOW,
    VREF_WINDOW,
    read_figures,
    MeasureError,
    drift_fraction,
    error_pct,
    largest_step,
    double_injection_gain,
    loop_margins,
    read_wrdata,
    read_wrdata_complex,
    settled_value,
    tc_trim_figures,
    value_at,
)

SETTLED_DRIFT = 1e-3
DRIFT_WINDOW = 10e-3
# Largest median step-to-step swing in a settled start-up window, as a share of the settled value
ALTERNATION_LIMIT = 1e-4
SETTLE_BAND = 0.01
# Maximum step of the ripple deck's tran line
RIPPLE_MAX_STEP = 250e-9


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def check_conducting(label, vref, idd):
    if not VREF_WINDOW[0] <= vref <= VREF_WINDOW[1]:
        raise MeasureError(f"{label}: VREF {vref:.4f} V is outside the conducting window")
    if not IDD_WINDOW[0] <= idd <= IDD_WINDOW[1]:
        raise MeasureError(f"{label}: supply current {idd * 1e9:.1f} nA is outside the conducting window")


def settled_run(label, table, t_end, drift_window=10e-3):
    """Settled VREF and supply current of a ramp run, checked for drift and conduction."""
    time, vref, idd = table[:, 0], table[:, 1], -table[:, 3]
    vref_settled = settled_value(time, vref, t_end, 1e-3)
    idd_settled = settled_value(time, idd, t_end, 1e-3)
    drift = drift_fraction(time, vref, t_end, drift_window)
    print(f"{label}: settled VREF {vref_settled:.6f} V, supply {idd_settled * 1e9:.2f} nA, drift {drift * 100:.4f} % over the last {drift_window * 1e3:g} ms")
    if drift >= SETTLED_DRIFT:
        raise MeasureError(f"{label}: VREF still moves {drift * 100:.3f} % in the last {drift_window * 1e3:g} ms")
    check_conducting(label, vref_settled, idd_settled)
    return vref_settled


def conducting(vref, idd):
    return VREF_WINDOW[0] <= vref <= VREF_WINDOW[1] and IDD_WINDOW[0] <= idd <= IDD_WINDOW[1]


def alternation(time, value, t_end, window):
    """Median step-to-step swing over [t_end - window, t_end], as a share of the settled value.

    The swing of a sample is its distance from the mean of its two neighbours, so a
    record that alternates by +-a about its mean reads 2a. A smooth record reads near zero.
    """
    settled = settled_value(time, value, t_end, window)
    if settled == 0:
        raise MeasureError("settled value is zero, alternation has no scale")
    inside = (time >= t_end - window) & (time <= t_end)
    samples = value[inside]
    if samples.size < 3:
        raise MeasureError(f"{samples.size} samples in the settled window, too few to check alternation")
    swing = samples[1:-1] - (samples[:-2] + samples[2:]) / 2
    return float(np.median(np.abs(swing)) / abs(settled))


def ramp_settle_time(time, value, t_ramp, settled, band=SETTLE_BAND):
    """Time from t_ramp until value enters and then stays within band of settled.

    The crossing is interpolated between the last sample outside the band and the
    next one. A record that ends outside the band reads its whole length after t_ramp.
    """
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.size < 2 or time[0] > t_ramp or time[-1] <= t_ramp:
        raise MeasureError(f"the record [{time[0]!r}, {time[-1]!r}] does not run past the ramp end {t_ramp!r}")
    if settled == 0:
        raise MeasureError("settled value is zero, the settling band has no width")
    error = np.abs(value - settled) - band * abs(settled)
    outside = np.flatnonzero(error > 0)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        return float(time[-1] - t_ramp)
    # interpolate where the error falls to the band edge
    fraction = error[last] / (error[last] - error[last + 1])
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return float(max(crossing - t_ramp, 0.0))


def ramp_figures(label, table, t_ramp, t_end):
    """Settled values, peak and settling time of one supply ramp run."""
    time, vref, idd = table[:, 0], table[:, 1], -table[:, 3]
    vref_settled = settled_value(time, vref, t_end, 1e-3)
    idd_settled = settled_value(time, idd, t_end, 1e-3)
    peak = float(vref.max())
    figures = {"vref": vref_settled, "idd": idd_settled, "peak": peak, "conducting": conducting(vref_settled, idd_settled)}
    print(f"{label}: settled VREF {vref_settled:.6f} V, supply {idd_settled * 1e9:.2f} nA, peak VREF {peak:.4f} V at {time[vref.argmax()] * 1e3:.4g} ms")

    # a dead core gives failing figures, not an error
    if not figures["conducting"]:
        print(f"{label}: the reference does not conduct at the end of the run")
        figures["settle"] = float(time[-1] - t_ramp)
        return figures

    # check the settled window for drift and step-to-step alternation
    for name, column in (("VREF", vref), ("supply current", idd)):
        swing = alternation(time, column, t_end, DRIFT_WINDOW)
        print(f"{label}: {name} alternates by {swing * 100:.5f} % from step to step")
        if swing > ALTERNATION_LIMIT:
            raise MeasureError(f"{label}: {name} alternates from step to step by {swing * 100:.4f} % of its settled value")
    drift = drift_fraction(time, vref, t_end, DRIFT_WINDOW)
    print(f"{label}: drift {drift * 100:.4f} % over the last {DRIFT_WINDOW * 1e3:g} ms")
    if drift >= SETTLED_DRIFT:
        raise MeasureError(f"{label}: VREF still moves {drift * 100:.3f} % in the last {DRIFT_WINDOW * 1e3:g} ms")
    figures["settle"] = ramp_settle_time(time, vref, t_ramp, vref_settled)
    return figures


def startup():
    folder = run_dir()
    slow = read_wrdata(folder / "startup_10ms.txt", 5)
    fast = read_wrdata(folder / "startup_10us.txt", 3)
    slow_run = ramp_figures("10 ms ramp", slow, 10e-3, 40e-3)
    fast_run = ramp_figures("10 us ramp", fast, 10e-6, 30.01e-3)

    # take the settled values of the 10 ms ramp
    time = slow[:, 0]
    vref = slow_run["vref"]
    ibias = settled_value(time, slow[:, 2], 40e-3, 1e-3)
    injector = settled_value(time, slow[:, 4], 40e-3, 1e-3)
    release = settled_value(time, slow[:, 5], 40e-3, 1e-3)
    print(f"vref_v = {vref:.6f}")
    print(f"ibias_na = {ibias * 1e9:.4f}")

    # errors 10 ms after each ramp against the settled 10 ms run
    if slow_run["conducting"]:
        error_10ms = error_pct(value_at(time, slow[:, 1], 20e-3), vref)
        error_10us = error_pct(value_at(fast[:, 0], fast[:, 1], 10.01e-3), vref)
    else:
        print("no settled reference: both errors read 100 %")
        error_10ms = error_10us = 100.0
    print(f"error_10ms_pct = {error_10ms:.5f}")
    print(f"error_10us_pct = {error_10us:.5f}")
    print(f"startup_off_pa = {abs(injector) * 1e12:.4f}")
    print(f"release_na = {abs(release) * 1e9:.5f}")
    print(f"vref_peak_10us_v = {fast_run['peak']:.5f}")
    print(f"vref_peak_10ms_v = {slow_run['peak']:.5f}")
    print(f"settle_10us_ms = {fast_run['settle'] * 1e3:.4f}")
    print(f"settle_10ms_ms = {slow_run['settle'] * 1e3:.4f}")


def supply():
    table = read_wrdata(run_dir() / "supply.txt", 3)
    settled_run("ramp", table, 12e-3, drift_window=2e-3)
    idd = settled_value(table[:, 0], -table[:, 3], 12e-3, 1e-3)
    print(f"idd_na = {idd * 1e9:.3f}")


def ripple():
    folder = run_dir()

    # take the DC point at the mean supply
    dc = read_wrdata(folder / "ripple_dc.txt", 4)
    if dc.shape[0] != 1:
        raise MeasureError(f"ripple_dc.txt holds {dc.shape[0]} rows, expected one operating point")
    vref_dc, x_dc, vsub_dc, copy_dc = dc[0, 1:]

    # average the last 100 us of 500 us
    table = read_wrdata(folder / "ripple.txt", 4)
    time = table[:, 0]
    step = largest_step(time, 0.0, 500e-6)
    if step > RIPPLE_MAX_STEP * 1.01:
        raise MeasureError(f"a step of {step * 1e9:.1f} ns exceeds the deck's maximum step of {RIPPLE_MAX_STEP * 1e9:g} ns")
    print(f"ripple: {len(time)} time points, largest step {step * 1e9:.1f} ns")
    vref = settled_value(time, table[:, 1], 500e-6, 100e-6)

    # MPC's mean current is the mean drop across R2 over its DC resistance
    drop = settled_value(time, table[:, 2] - table[:, 3], 500e-6, 100e-6)
    copy = settled_value(time, table[:, 4], 500e-6, 100e-6)
    if drop <= 0 or x_dc - vsub_dc <= 0:
        raise MeasureError("no CTAT current flows through R2")
    ratio_shift = (copy / drop) / (copy_dc / (x_dc - vsub_dc)) - 1
    print(f"shift_mv = {abs(vref - vref_dc) * 1e3:.6f}")
    print(f"ic_ratio_shift_pct = {abs(ratio_shift) * 100:.6f}")


def conducting_point(vref, idd, vsub, vptat):
    """True where a DC point of the whole reference lies in the conducting window."""
    return (
        VREF_WINDOW[0] <= vref <= VREF_WINDOW[1]
        and IDD_WINDOW[0] <= idd <= IDD_WINDOW[1]
        and STRING_WINDOW[0] <= vsub <= STRING_WINDOW[1]
        and STRING_WINDOW[0] <= vptat <= STRING_WINDOW[1]
    )


def read_ramp_points(path):
    """Points solved again from a supply ramp: code, VREF, VREF 4 ms earlier, supply current, VSUB, VPTAT."""
    if not path.exists():
        raise MeasureError(f"no record of solved points in {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != "swept":
        raise MeasureError(f"{path} does not start with the end of the sweep")
    points = {}
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != 6:
            raise MeasureError(f"unparsed line in {path}: {line!r}")
        try:
            code = int(fields[0])
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise MeasureError(f"unparsed line in {path}: {line!r}") from None
        points[code] = values
    return points


def tc_trim_curve(folder):
    """VREF at every TC code, each false DC point taken from its supply ramp, and the codes so taken."""
    table = read_wrdata(folder / "tc_trim.txt", 4)
    codes = table[:, 0]
    if codes.size != 128 or not (codes == range(128)).all():
        raise MeasureError("the code sweep did not cover 0 to 127 in steps of one")
    vref = table[:, 1].copy()

    # take each false point from its supply ramp
    ramps = read_ramp_points(folder / "tc_trim_ramps.txt")
    solved = []
    for code in range(128):
        if conducting_point(*table[code, 1:]):
            continue
        if code not in ramps:
            raise MeasureError(f"code {code}: false DC point (VREF {table[code, 1]:.4g} V) with no supply-ramp solution")
        late, early, current, vsub, vptat = ramps[code]
        if not conducting_point(late, -current, vsub, vptat):
            raise MeasureError(f"code {code}: the supply ramp also ends outside the conducting window (VREF {late:.4g} V)")
        if abs(late - early) > RAMP_SETTLED:
            raise MeasureError(f"code {code}: VREF still moves {abs(late - early) * 1e6:.1f} uV at the end of the supply ramp")
        vref[code] = late
        solved.append(code)
    return vref, solved


def tc_trim():
    vref, solved = tc_trim_curve(run_dir())
    print(f"codes solved again from a supply ramp: {solved or 'none'}")

    figures = tc_trim_figures(vref)
    print(f"mean step {figures['step_mean_mv']:.4f} mV, monotonic {figures['monotonic']}")
    for name in ("step_max_mv", "span_down_mv", "span_up_mv", "carry_step_mv"):
        print(f"{name} = {figures[name]:.4f}")


def loop():
    folder = run_dir()
    frequency, voltage = read_wrdata_complex(folder / "loop_voltage.txt", 2)
    frequency_current, current = read_wrdata_complex(folder / "loop_current.txt", 1)
    if not (frequency == frequency_current).all():
        raise MeasureError("the two injection runs have different frequencies")
    gain = double_injection_gain(voltage[:, 0], voltage[:, 1], current[:, 0])
    phase_margin, gain_margin = loop_margins(frequency, gain)
    print(f"loop gain at {frequency[0]:g} Hz: {20 * __import__('math').log10(abs(gain[0])):.1f} dB")
    print(f"phase_margin_deg = {phase_margin:.3f}")
    if gain_margin != float("inf"):
        print(f"gain_margin_db = {gain_margin:.3f}")
    else:
        print("gain margin: the phase never reaches -180 deg inside the sweep")


# Select runs of the testmode deck: the code edge starts 11 us in, each run lasts 6 ms after it
SELECT_TIME = 11e-6
SELECT_RUN = 6e-3
PAD_LEVELS = {0: "0 V", 1: "VDD"}
# Settling bounds: VREF within 1 mV, TEST within its read-error row
VREF_BOUND = 1e-3
READ_BOUND = 1e-3
IBIAS_READ_BOUND_PCT = 1.0
# Largest VREF offset from the start code's DC point at a select, so that each run starts settled
START_BOUND = 0.1e-3
TAPS = {1: "vbe", 2: "vsub", 3: "vptat", 4: "vref", 6: "vref"}
# Figure name of each tap reading; 110 reads VREF with the b copy out of ROUT
READINGS = {1: "vbe", 2: "vsub", 3: "vptat", 4: "vref", 6: "vref_b_out"}
# Code that moves VREF by design, and the code it is measured against
B_OUT = 6
B_IN = 4
# Least high level of the VREF tap switch drive, a logic level from the 1.62 to 1.98 V supply
SWITCH_HIGH = 1.4
# Least share of VREF at 100 that the b copy carries, under which the probe runs are void
B_SHARE_LOW = 0.2
# Largest distance of S4 from VREF while the probe holds it there
PROBE_BOUND = 1e-6
# Largest node voltage magnitude of a physical select record
PHYSICAL_LIMIT = 2.2


def checked_record(time, value, what):
    """Time and value as arrays of equal length and finite values, or an error naming the measure."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError(f"{what} needs time and value records of equal length")
    if not (np.isfinite(time).all() and np.isfinite(value).all()):
        raise MeasureError(f"{what} record holds a value that is not finite")
    return time, value


def settle_time(time, value, target, bound, start):
    """Time from start until value stays within bound of target to the end of the record."""
    time, value = checked_record(time, value, "settling")
    if (np.diff(time) < 0).any():
        raise MeasureError("settling record steps back in time")
    if not bound > 0:
        raise MeasureError(f"settling bound must be positive, got {bound!r}")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start!r} lies outside the record [{time[0]!r}, {time[-1]!r}]")

    # find the last point outside the bound
    excess = np.abs(value - target) - bound
    if excess[-1] > 0:
        raise MeasureError(f"still {abs(value[-1] - target):.4g} off at the end of the record, bound {bound:.4g}")
    outside = np.flatnonzero((excess > 0) & (time >= start))
    if outside.size == 0:
        return 0.0

    # interpolate its crossing into the bound
    last = outside[-1]
    t0, t1 = time[last], time[last + 1]
    e0, e1 = excess[last], excess[last + 1]
    return float(t0 + (t1 - t0) * e0 / (e0 - e1) - start)


def excursion(time, value, target, start):
    """Largest distance of value from target from start to the end of the record."""
    time, value = checked_record(time, value, "excursion")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start!r} lies outside the record [{time[0]!r}, {time[-1]!r}]")
    return float(np.abs(value[time >= start] - target).max())


def closing_time(time, switch, start):
    """First time after start at which a switch drive rises through half of its high level."""
    time = np.asarray(time, dtype=float)
    switch = np.asarray(switch, dtype=float)
    if time.shape != switch.shape or not np.isfinite(switch).all():
        raise MeasureError("switch drive record is garbled")
    if switch.max() < SWITCH_HIGH:
        raise MeasureError(f"the switch drive peaks at {switch.max():.3f} V, so the switch never closes")
    after = np.flatnonzero(time >= start)
    if after.size == 0 or switch[after[0]] > switch.max() / 2:
        raise MeasureError("the switch is closed already at the select")
    above = after[switch[after] > switch.max() / 2]
    return float(time[above[0]])


def b_out_residue(vref_in, vref_out, probe_in, probe_out):
    """Share in % of the b copy that still reaches ROUT at code 110.

    With S4 held at VREF the b cascode has no VDS, so the probe runs give ROUT*a*IP at
    each code. The b copy adds vref_in - probe_in to VREF at 100, and what is left of it
    adds vref_out - probe_out at 110.
    """
    share = vref_in - probe_in
    if not share > B_SHARE_LOW * abs(vref_in):
        raise MeasureError(f"the b copy carries {share * 1e3:.4f} mV of VREF {vref_in:.6f} V at 100, so the probe did not act")
    return 100 * abs(vref_out - probe_out) / share


def read_probes(folder):
    """VREF of the probe runs at 100 and 110, checked that S4 was held at VREF."""
    probes = {}
    for code in (B_IN, B_OUT):
        table = read_wrdata(folder / f"testmode_probe{code}", 2)
        if table.shape[0] != 1:
            raise MeasureError(f"probe at code {code:03b}: expected one operating point")
        vref, s4 = table[0, 1:]
        if abs(s4 - vref) > PROBE_BOUND:
            raise MeasureError(f"probe at code {code:03b}: S4 at {s4:.6f} V is not held at VREF {vref:.6f} V")
        probes[code] = vref
    return probes


def worst_case(figures):
    """Key and value of the largest figure in a mapping of cases."""
    if not figures:
        raise MeasureError("no cases to pick the worst from")
    key = max(figures, key=lambda case: figures[case])
    return key, figures[key]


def read_select_runs(folder, codes):
    """VREF error, excursion and waits of every select run, by (code, pad level)."""
    runs = {}
    for code in range(8):
        for level in PAD_LEVELS:
            label = f"code {code:03b} from the pad at {PAD_LEVELS[level]}"
            table = read_wrdata(folder / f"testmode_select{code}_{level}", 7)
            time, vref, test, tester = table[:, 0], table[:, 1], table[:, 2], table[:, 3]
            if time[-1] < (SELECT_TIME + SELECT_RUN) * (1 - 1e-9):
                raise MeasureError(f"{label}: the run ends at {time[-1]:.4g} s")
            if np.abs(table[:, [1, 2, 4, 5, 6]]).max() > PHYSICAL_LIMIT:
                raise MeasureError(f"{label}: a node voltage leaves +-{PHYSICAL_LIMIT} V, a false solution")
            before = codes[7 if code == 0 else 0]["vref"]
            if abs(vref[0] - before) > START_BOUND:
                raise MeasureError(f"{label}: VREF {vref[0]:.6f} V at the start, {before:.6f} V at DC")

            # measure VREF against the new code's DC point
            # 110 moves VREF by design, and a pad can act on it only once the tap switch closes
            final = codes[code]["vref"]
            start = closing_time(time, table[:, 7], SELECT_TIME) if code == B_OUT else SELECT_TIME
            run = dict(
                table=table,
                error=abs(value_at(time, vref, SELECT_TIME + 5e-3) - final),
                excursion=excursion(time, vref, final, start),
                vref_wait=settle_time(time, vref, final, VREF_BOUND, SELECT_TIME),
            )
            if code in TAPS:
                run["read_wait"] = settle_time(time, test, codes[code][TAPS[code]], READ_BOUND, SELECT_TIME)
            elif code == 5:
                ibias = codes[0]["ibias"]
                run["read_wait"] = settle_time(time, tester, ibias, ibias * IBIAS_READ_BOUND_PCT / 100, SELECT_TIME)
            runs[code, level] = run
    return runs


def charged_pad_excess(runs):
    """Code and amount by which a select from a pad at VDD moves VREF further than from 0 V.

    A discharged pad is the reference case; an excess under zero reads zero.
    """
    excess = {}
    for code in sorted({code for code, _ in runs}):
        if (code, 0) not in runs or (code, 1) not in runs:
            raise MeasureError(f"code {code:03b} lacks a select from the pad at 0 V or at VDD")
        excess[code] = runs[code, 1]["excursion"] - runs[code, 0]["excursion"]
    code, worst = worst_case(excess)
    return code, max(worst, 0.0)


def testmode():
    folder = run_dir()
    codes = {}
    for code in range(8):
        table = read_wrdata(folder / f"testmode_code{code}", 7)
        if table.shape[0] != 1:
            raise MeasureError(f"code {code}: expected one operating point")
        vref, test, ibias, tester, vbe, vsub, vptat = table[0, 1:]
        codes[code] = dict(vref=vref, test=test, ibias=ibias, tester=tester, vbe=vbe, vsub=vsub, vptat=vptat)
    off = codes[0]
    if off["ibias"] <= 0:
        raise MeasureError("IBIAS flows the wrong way with the test mode off")

    # readings of the voltage taps through the 10 MOhm string units
    for code, name in READINGS.items():
        print(f"read_error_{name}_mv = {abs(codes[code]['test'] - codes[code][TAPS[code]]) * 1e3:.4f}")

    # b copy left in ROUT at 110, against its share of VREF at 100
    probes = read_probes(folder)
    print(f"VREF {codes[B_IN]['vref']:.6f} V at 100 and {codes[B_OUT]['vref']:.6f} V at 110; "
          f"with S4 held at VREF {probes[B_IN]:.6f} V and {probes[B_OUT]:.6f} V")
    residue = b_out_residue(codes[B_IN]["vref"], codes[B_OUT]["vref"], probes[B_IN], probes[B_OUT])
    print(f"b_out_residue_pct = {residue:.3g}")
    print(f"read_error_a_share_mv = {abs(codes[B_OUT]['test'] - probes[B_IN]) * 1e3:.4f}")

    # IBIAS steered to TEST
    print(f"ibias_read_error_pct = {error_pct(codes[5]['tester'], off['ibias']):.4f}")

    # disturbance of the outputs by each code, 110 apart since it moves VREF by design
    vref_shift = max(abs(codes[code]["vref"] - off["vref"]) for code in range(1, 8) if code != B_OUT)
    ibias_shift = max(error_pct(codes[code]["ibias"], off["ibias"]) for code in range(1, 8) if code != 5)
    print(f"vref_shift_mv = {vref_shift * 1e3:.4f}")
    print(f"ibias_shift_pct = {ibias_shift:.4f}")

    # selects onto a pad left at 0 V and at VDD
    runs = read_select_runs(folder, codes)
    for (code, level), run in runs.items():
        read = f", reading settled after {run['read_wait'] * 1e3:.3f} ms" if "read_wait" in run else ""
        print(f"code {code:03b} from the pad at {PAD_LEVELS[level]}: VREF {run['error'] * 1e3:.4f} mV off at 5 ms, "
              f"{run['excursion'] * 1e3:.3f} mV at most, within 1 mV after {run['vref_wait'] * 1e3:.3f} ms{read}")
    (code, level), error = worst_case({case: run["error"] for case, run in runs.items()})
    print(f"worst select: code {code:03b} from the pad at {PAD_LEVELS[level]}")
    print(f"select_error_5ms_mv = {error * 1e3:.4f}")
    _, excursion = worst_case({case: run["excursion"] for case, run in runs.items()})
    print(f"select_excursion_mv = {excursion * 1e3:.4f}")
    code, excess = charged_pad_excess(runs)
    print(f"largest excess over a discharged pad: code {code:03b}")
    print(f"charged_pad_excess_mv = {excess * 1e3:.4f}")
    for code in range(8):
        _, wait = worst_case({level: runs[code, level]["vref_wait"] for level in PAD_LEVELS})
        print(f"vref_wait_code{code}_ms = {wait * 1e3:.4f}")
    for code in sorted({*TAPS, 5}):
        _, wait = worst_case({level: runs[code, level]["read_wait"] for level in PAD_LEVELS})
        print(f"read_wait_code{code}_ms = {wait * 1e3:.4f}")

    # recovery after selecting VPTAT onto a discharged pad
    vptat = runs[3, 0]
    step = vptat["table"]
    ripple = drift_fraction(step[:, 0], step[:, 1], SELECT_TIME + SELECT_RUN, 1e-3) * abs(codes[3]["vref"])
    print(f"vptat_select_excursion_mv = {vptat['excursion'] * 1e3:.4f}")
    print(f"vptat_select_error_5ms_mv = {vptat['error'] * 1e3:.4f}")
    print(f"vptat_select_ripple_mv = {ripple * 1e3:.4f}")


# IBIAS output range, from 0.2 V to VDD less the headroom
COMPLIANCE_LOW = 0.2
COMPLIANCE_HEADROOM = 0.5
COMPLIANCE_LEVELS = 23
# Staircase of the compliance deck: settled at the load voltage, then each level held
COMPLIANCE_SETTLED = 20e-3
COMPLIANCE_HOLD = 50e-6
# Largest IBIAS movement over the last 5 ms of settling and the last 10 us of a level
COMPLIANCE_DRIFT_PCT = 0.02
# Largest difference between the settled load level and the DC point into the load
COMPLIANCE_AGREEMENT_PCT = 0.1
HOLD_FOLLOW = 1e-3


def read_load_point(path):
    """The DC point with IBIAS in its own load: VREF, supply current, IBIAS and load voltage."""
    if not path.exists():
        raise MeasureError(f"no load point in {path}")
    figures = read_figures(path.read_text())
    names = ("load_vref", "load_idd", "load_ibias", "load_voltage", "resolved")
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    vref, idd, ibias, voltage, resolved = (figures[name] for name in names)
    check_conducting("load point", vref, idd)

    # check a point solved again from a supply ramp for settling
    if resolved not in (0, 1):
        raise MeasureError(f"{path}: resolved is {resolved}, expected 0 or 1")
    if resolved:
        if "load_vref_drift" not in figures:
            raise MeasureError(f"{path}: the supply ramp left no VREF drift")
        drift = abs(figures["load_vref_drift"])
        if drift > RAMP_SETTLED:
            raise MeasureError(f"load point: VREF still moves {drift * 1e6:.1f} uV at the end of the supply ramp")
        print("load point solved again from a supply ramp")
    if ibias <= 0:
        raise MeasureError(f"IBIAS flows the wrong way into its load ({ibias:.3e} A)")
    return ibias, voltage


def compliance():
    folder = run_dir()

    # take the reference point with IBIAS in its own load
    reference, load_voltage = read_load_point(folder / "compliance_load.txt")
    print(f"IBIAS {reference * 1e9:.4f} nA into its load at {load_voltage:.4f} V")

    # read the staircase record
    table = read_wrdata(folder / "compliance.txt", 6)
    time, held, vref, supply, current, node, vdd = (table[:, k] for k in range(7))
    end = COMPLIANCE_SETTLED + COMPLIANCE_LEVELS * COMPLIANCE_HOLD
    if time[-1] < end * (1 - 1e-9):
        raise MeasureError(f"the staircase stops at {time[-1] * 1e3:.4f} ms, before {end * 1e3:.4f} ms")
    high = vdd[-1] - COMPLIANCE_HEADROOM

    # sample the settled load level and the end of every level
    ends = COMPLIANCE_SETTLED + COMPLIANCE_HOLD * np.arange(COMPLIANCE_LEVELS + 1) - 0.5e-6
    earlier = ends - np.concatenate([[5e-3], np.full(COMPLIANCE_LEVELS, 10e-6)])
    planned = np.concatenate([[load_voltage], np.linspace(COMPLIANCE_LOW, high, COMPLIANCE_LEVELS)])
    levels = []
    for k, (t, t_early, level) in enumerate(zip(ends, earlier, planned)):
        label = "load level" if k == 0 else f"IBIAS held at {level:.3f} V"
        if abs(value_at(time, held, t) - level) > HOLD_FOLLOW:
            raise MeasureError(f"{label}: the holding source reads {value_at(time, held, t):.4f} V")
        if abs(value_at(time, node, t) - level) > HOLD_FOLLOW:
            raise MeasureError(f"{label}: the IBIAS node did not follow the holding source")
        check_conducting(label, value_at(time, vref, t), -value_at(time, supply, t))
        value = value_at(time, current, t)
        if value <= 0:
            raise MeasureError(f"{label}: IBIAS flows the wrong way ({value:.3e} A)")
        drift = error_pct(value_at(time, current, t_early), value)
        if drift > COMPLIANCE_DRIFT_PCT:
            raise MeasureError(f"{label}: IBIAS still moves {drift:.4f} % at the end of its hold")
        levels.append(value)

    # check the settled load level against the DC point
    agreement = error_pct(levels[0], reference)
    print(f"settled load level against the DC point: {agreement:.4f} %")
    if agreement > COMPLIANCE_AGREEMENT_PCT:
        raise MeasureError(f"the settled load level is {agreement:.4f} % off the DC point into the load")

    # take the largest change against the load point
    currents = levels[1:]
    change = [error_pct(value, reference) for value in currents]
    worst = max(range(COMPLIANCE_LEVELS), key=lambda k: change[k])
    print("IBIAS by level (nA): " + " ".join(f"{value * 1e9:.4f}" for value in currents))
    print(f"IBIAS from {min(currents) * 1e9:.4f} to {max(currents) * 1e9:.4f} nA over {COMPLIANCE_LOW} to {high:.3f} V, largest change at {planned[worst + 1]:.3f} V")
    print(f"ibias_change_pct = {change[worst]:.4f}")


def mismatch():
    print("mismatch deck: its log holds no parse error and no operating point that fell back")


BENCHES = {"testmode": testmode, "mismatch": mismatch, "startup": startup, "supply": supply, "ripple": ripple, "tc_trim": tc_trim, "compliance": compliance}


def check_deck_log(log):
    """Fail a deck whose control section did not parse or whose operating point fell back.

    ngspice reads a malformed expression as false and goes on, and the sign-off does not
    void such a run, so a skipped branch would pass unseen. An operating point that falls
    back to a transient one can land inside the conducting window on a false state.
    """
    if not log.is_file():
        raise MeasureError(f"no ngspice log at {log}")
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
        if line.startswith("PPerror"):
            raise MeasureError(f"{log.name} line {number}: ngspice could not parse a control expression: {line}")
        if "Transient op started" in line:
            raise MeasureError(f"{log.name} line {number}: an operating point fell back to a transient one")


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: post.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        check_deck_log(run_dir() / "run.log")
        BENCHES[argv[1]]()
    except MeasureError as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
