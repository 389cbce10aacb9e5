"""Figures of the weyref benches from their wrdata records."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from weyref.measure import (  # noqa: E402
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

# Conducting window of the whole reference
VREF_WINDOW = (0.3, 0.7)
IDD_WINDOW = (50e-9, 600e-9)
STRING_WINDOW = (-0.05, 0.8)
# Largest VREF movement in the last 4 ms of a supply ramp that re-solves a DC point
RAMP_SETTLED = 5e-6
SETTLED_DRIFT = 1e-3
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


def startup():
    folder = run_dir()

    # settle the 10 ms ramp, the reference for both errors
    slow = read_wrdata(folder / "startup_10ms.txt", 4)
    vref = settled_run("10 ms ramp", slow, 40e-3)
    time = slow[:, 0]
    ibias = settled_value(time, slow[:, 2], 40e-3, 1e-3)
    injector = settled_value(time, slow[:, 4], 40e-3, 1e-3)
    if ibias <= 0:
        raise MeasureError(f"IBIAS flows the wrong way ({ibias:.3e} A)")

    # check the fast ramp against the slow one's settled value
    fast = read_wrdata(folder / "startup_10us.txt", 3)
    settled_run("10 us ramp", fast, 30.01e-3)

    print(f"vref_v = {vref:.6f}")
    print(f"ibias_na = {ibias * 1e9:.4f}")
    print(f"error_10ms_pct = {error_pct(value_at(time, slow[:, 1], 20e-3), vref):.5f}")
    print(f"error_10us_pct = {error_pct(value_at(fast[:, 0], fast[:, 1], 10.01e-3), vref):.5f}")
    print(f"startup_off_pa = {abs(injector) * 1e12:.4f}")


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


def tc_trim():
    folder = run_dir()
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
TAPS = {1: "vbe", 2: "vsub", 3: "vptat", 4: "vref"}
# Largest node voltage magnitude of a physical select record
PHYSICAL_LIMIT = 2.2


def settle_time(time, value, target, bound, start):
    """Time from start until value stays within bound of target to the end of the record."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("settling needs time and value records of equal length")
    if not (np.isfinite(time).all() and np.isfinite(value).all()):
        raise MeasureError("settling record holds a value that is not finite")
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
            table = read_wrdata(folder / f"testmode_select{code}_{level}", 6)
            time, vref, test, tester = table[:, 0], table[:, 1], table[:, 2], table[:, 3]
            if time[-1] < (SELECT_TIME + SELECT_RUN) * (1 - 1e-9):
                raise MeasureError(f"{label}: the run ends at {time[-1]:.4g} s")
            if np.abs(table[:, [1, 2, 4, 5, 6]]).max() > PHYSICAL_LIMIT:
                raise MeasureError(f"{label}: a node voltage leaves +-{PHYSICAL_LIMIT} V, a false solution")
            before = codes[7 if code == 0 else 0]["vref"]
            if abs(vref[0] - before) > START_BOUND:
                raise MeasureError(f"{label}: VREF {vref[0]:.6f} V at the start, {before:.6f} V at DC")

            # measure VREF against the new code's DC point
            final = codes[code]["vref"]
            run = dict(
                table=table,
                error=abs(value_at(time, vref, SELECT_TIME + 5e-3) - final),
                excursion=float(np.abs(vref[time >= SELECT_TIME] - final).max()),
                vref_wait=settle_time(time, vref, final, VREF_BOUND, SELECT_TIME),
            )
            if code in TAPS:
                run["read_wait"] = settle_time(time, test, codes[code][TAPS[code]], READ_BOUND, SELECT_TIME)
            elif code == 5:
                ibias = codes[0]["ibias"]
                run["read_wait"] = settle_time(time, tester, ibias, ibias * IBIAS_READ_BOUND_PCT / 100, SELECT_TIME)
            runs[code, level] = run
    return runs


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
    for code, node in TAPS.items():
        print(f"read_error_{node}_mv = {abs(codes[code]['test'] - codes[code][node]) * 1e3:.4f}")

    # IBIAS steered to TEST
    print(f"ibias_read_error_pct = {error_pct(codes[5]['tester'], off['ibias']):.4f}")

    # disturbance of the outputs by each code
    vref_shift = max(abs(codes[code]["vref"] - off["vref"]) for code in range(1, 8))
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
    for code in range(8):
        _, wait = worst_case({level: runs[code, level]["vref_wait"] for level in PAD_LEVELS})
        print(f"vref_wait_code{code}_ms = {wait * 1e3:.4f}")
    for code in range(1, 6):
        _, wait = worst_case({level: runs[code, level]["read_wait"] for level in PAD_LEVELS})
        print(f"read_wait_code{code}_ms = {wait * 1e3:.4f}")

    # recovery after selecting VPTAT onto a discharged pad
    vptat = runs[3, 0]
    step = vptat["table"]
    ripple = drift_fraction(step[:, 0], step[:, 1], SELECT_TIME + SELECT_RUN, 1e-3) * abs(codes[3]["vref"])
    print(f"vptat_select_excursion_mv = {vptat['excursion'] * 1e3:.4f}")
    print(f"vptat_select_error_5ms_mv = {vptat['error'] * 1e3:.4f}")
    print(f"vptat_select_ripple_mv = {ripple * 1e3:.4f}")


BENCHES = {"testmode": testmode, "startup": startup, "supply": supply, "ripple": ripple, "tc_trim": tc_trim, "loop": loop}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: post.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]]()
    except MeasureError as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
