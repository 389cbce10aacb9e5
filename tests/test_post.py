"""Start-up bench figures from synthetic records."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import post  # noqa: E402
from weyref.measure import MeasureError  # noqa: E402


def write_record(path, time, vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))


def ramp_run(time, t_ramp, final, error_at=None):
    """VREF that rises with the supply ramp and then holds final, with an optional error."""
    vref = np.where(time < t_ramp, final * time / t_ramp, final)
    if error_at is not None:
        t_error, fraction = error_at
        vref = np.where(np.abs(time - t_error) < 1e-9, final * (1 + fraction), vref)
    return vref


@pytest.fixture
def records(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def make(slow_final=0.5, fast_final=0.5, fast_end=30.01e-3, slow_error=None, supply=200e-9,
             fast_vref=None, slow_vref=None, fast_supply=None):
        slow_time = np.linspace(0, 40e-3, 4001)
        fast_time = np.linspace(0, fast_end, 3002)
        if slow_vref is None:
            slow_vref = ramp_run(slow_time, 10e-3, slow_final, slow_error)
        else:
            slow_vref = slow_vref(slow_time)
        fast_vref = ramp_run(fast_time, 10e-6, fast_final) if fast_vref is None else fast_vref(fast_time)
        flat = np.ones_like(slow_time)
        fast_flat = np.ones_like(fast_time)
        fast_supply = supply * fast_flat if fast_supply is None else fast_supply(fast_time)
        write_record(tmp_path / "startup_10ms.txt", slow_time, [slow_vref, 20e-9 * flat, -supply * flat, 1e-13 * flat, 0.3e-9 * flat])
        write_record(tmp_path / "startup_10us.txt", fast_time, [fast_vref, 20e-9 * fast_flat, -fast_supply])

    return make


def figures(capsys):
    return post.read_figures(capsys.readouterr().out)


def exponential_start(t_ramp, tau, final=0.5):
    """VREF that starts to rise at the ramp end and settles with time constant tau."""
    return lambda time: np.where(time < t_ramp, 0.0, final * (1 - np.exp(-(time - t_ramp) / tau)))


def with_bumps(base, bumps):
    """Add rectangular bumps (start, stop, height) to a VREF record."""
    def vref(time):
        value = base(time)
        for start, stop, height in bumps:
            value = np.where((time >= start) & (time < stop), height, value)
        return value
    return vref


def test_settled_start(records, capsys):
    records()
    post.startup()
    result = figures(capsys)
    assert result["vref_v"] == pytest.approx(0.5)
    assert result["ibias_na"] == pytest.approx(20.0)
    assert result["error_10ms_pct"] == pytest.approx(0.0, abs=1e-6)
    assert result["startup_off_pa"] == pytest.approx(0.1)
    assert result["release_na"] == pytest.approx(0.3)
    assert result["vref_peak_10us_v"] == pytest.approx(0.5)
    assert result["vref_peak_10ms_v"] == pytest.approx(0.5)


def test_error_ten_ms_after_ramp(records, capsys):
    # VREF 1 % low exactly 10 ms after the 10 ms ramp
    records(slow_error=(20e-3, -0.01))
    post.startup()
    assert figures(capsys)["error_10ms_pct"] == pytest.approx(1.0, rel=1e-3)


def test_false_state_after_fast_ramp(records, capsys):
    # the 10 us run settles at 0.2 V: outside the conducting window, never 0 %
    records(fast_final=0.2)
    post.startup()
    result = figures(capsys)
    assert result["error_10us_pct"] == pytest.approx(60.0, rel=1e-3)
    assert result["settle_10us_ms"] == pytest.approx(30.0, rel=1e-3)


def test_fast_ramp_against_slow_settled_value(records, capsys):
    # a fast run that settles 2 % off the slow run reads 2 %, not its own 0 %
    records(fast_final=0.51)
    post.startup()
    assert figures(capsys)["error_10us_pct"] == pytest.approx(2.0, rel=1e-3)


def test_cut_short_second_run(records):
    records(fast_end=20e-3)
    with pytest.raises(MeasureError):
        post.startup()


def test_zero_current_state(records, capsys):
    # both runs draw 1 nA: no settled reference, so both errors read 100 %
    records(supply=1e-9)
    post.startup()
    result = figures(capsys)
    assert result["error_10ms_pct"] == 100.0
    assert result["error_10us_pct"] == 100.0
    assert result["settle_10ms_ms"] == pytest.approx(30.0, rel=1e-3)
    assert result["settle_10us_ms"] == pytest.approx(30.0, rel=1e-3)


def test_dead_core(records, capsys):
    # VREF stays at 2 mV and the supply at 0.5 nA after both ramps
    dead = lambda time: 2e-3 * np.ones_like(time)
    records(slow_vref=dead, fast_vref=dead, supply=0.5e-9)
    post.startup()
    result = figures(capsys)
    assert result["vref_v"] == pytest.approx(2e-3)
    assert result["error_10us_pct"] == 100.0
    assert result["settle_10us_ms"] == pytest.approx(30.0, rel=1e-3)
    assert result["vref_peak_10us_v"] == pytest.approx(2e-3)


def test_missing_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        post.startup()


def test_garbled_record(records, tmp_path):
    records()
    path = tmp_path / "startup_10us.txt"
    lines = path.read_text().splitlines()
    lines[1500] = lines[1500].replace(lines[1500].split()[1], "nan", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        post.startup()


def test_settle_time_of_exponential_start(records, capsys):
    # tau 1 ms after the 10 us ramp enters the 1 % band at ln(100) ms
    records(fast_vref=exponential_start(10e-6, 1e-3))
    post.startup()
    assert figures(capsys)["settle_10us_ms"] == pytest.approx(np.log(100), rel=2e-3)


def test_settle_time_of_the_slow_ramp(records, capsys):
    # tau 2 ms from the end of the 10 ms ramp
    records(slow_vref=exponential_start(10e-3, 2e-3))
    post.startup()
    assert figures(capsys)["settle_10ms_ms"] == pytest.approx(2 * np.log(100), rel=2e-3)


def test_settle_time_takes_the_last_excursion(records, capsys):
    # a settled record leaves the band at 2 ms and at 5 ms, in both orders of size
    settled = lambda time: ramp_run(time, 10e-6, 0.5)
    for bumps in ([(2e-3, 2.5e-3, 0.3), (5e-3, 5.5e-3, 0.52)], [(2e-3, 2.5e-3, 0.52), (5e-3, 5.5e-3, 0.3)]):
        records(fast_vref=with_bumps(settled, bumps))
        post.startup()
        assert figures(capsys)["settle_10us_ms"] == pytest.approx(5.5 - 0.01, abs=0.02)


def test_peak_picks_the_larger_bump(records, capsys):
    # bumps of 1.6 V and 0.55 V, in both orders
    settled = lambda time: ramp_run(time, 10e-6, 0.5)
    for bumps in ([(50e-6, 80e-6, 1.6), (1e-3, 1.1e-3, 0.55)], [(50e-6, 80e-6, 0.55), (1e-3, 1.1e-3, 1.6)]):
        records(fast_vref=with_bumps(settled, bumps))
        post.startup()
        result = figures(capsys)
        assert result["vref_peak_10us_v"] == pytest.approx(1.6)
        assert result["vref_peak_10ms_v"] == pytest.approx(0.5)


def test_peak_of_the_slow_ramp(records, capsys):
    settled = lambda time: ramp_run(time, 10e-3, 0.5)
    records(slow_vref=with_bumps(settled, [(12e-3, 13e-3, 0.7)]))
    post.startup()
    result = figures(capsys)
    assert result["vref_peak_10ms_v"] == pytest.approx(0.7)
    assert result["vref_peak_10us_v"] == pytest.approx(0.5)


def alternating(amplitude, start=20e-3):
    """A settled value of 200 nA that alternates by +-amplitude from one sample to the next after start."""
    def current(time):
        sign = np.where(np.arange(time.size) % 2 == 0, 1.0, -1.0)
        return 200e-9 + np.where(time >= start, amplitude * sign, 0.0)
    return current


def test_alternating_supply_current_fails(records):
    # +-77 nA on 200 nA from step to step in the settled window
    records(fast_supply=alternating(77e-9))
    with pytest.raises(MeasureError, match="alternates"):
        post.startup()


def test_alternating_vref_fails(records):
    # +-0.1 mV on VREF from step to step over the last 10 ms, inside the drift limit
    def vref(time):
        sign = np.where(np.arange(time.size) % 2 == 0, 1.0, -1.0)
        return ramp_run(time, 10e-6, 0.5) + np.where(time >= 20e-3, 1e-4 * sign, 0.0)
    records(fast_vref=vref)
    with pytest.raises(MeasureError, match="alternates"):
        post.startup()


def test_clean_record_passes_alternation(records, capsys):
    # a slow 0.05 % settling tail and no step-to-step swing
    def vref(time):
        return ramp_run(time, 10e-6, 0.5) * (1 - 5e-4 * np.exp(-time / 5e-3))
    records(fast_vref=vref)
    post.startup()
    assert figures(capsys)["error_10us_pct"] < 0.1


def test_alternation_reads_twice_the_amplitude():
    time = np.linspace(0, 10e-3, 501)
    sign = np.where(np.arange(time.size) % 2 == 0, 1.0, -1.0)
    assert post.alternation(time, 0.5 + 1e-3 * sign, 10e-3, 5e-3) == pytest.approx(4e-3, rel=1e-2)
    assert post.alternation(time, 0.5 + 0 * time, 10e-3, 5e-3) == pytest.approx(0.0, abs=1e-12)


def test_alternation_needs_samples():
    time = np.array([0.0, 5e-3, 10e-3])
    with pytest.raises(MeasureError):
        post.alternation(time, np.array([0.5, 0.5, 0.5]), 10e-3, 1e-3)


def test_ramp_settle_time_needs_a_record_past_the_ramp():
    time = np.linspace(0, 5e-6, 11)
    with pytest.raises(MeasureError):
        post.ramp_settle_time(time, 0.5 * np.ones_like(time), 10e-6, 0.5)


def write_ripple(folder, time, vref, drop, copy):
    # MPC's current appears as the drop across R2, from X at 0.5125 V to VSUB at 12.5 mV
    write_record(folder / "ripple.txt", time, [vref, 0.0125 + drop, 0.0125 * np.ones_like(time), copy])
    np.savetxt(folder / "ripple_dc.txt", [[0.0, 0.5, 0.0, 0.5125, 0.0, 0.0125, 0.0, 2e-9]])


def test_ripple_shift_and_copy_ratio(tmp_path, monkeypatch, capsys):
    # VREF 1 mV low and the copy 0.5 % down over MPC in the last 100 us
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    time = np.linspace(0, 500e-6, 5001)
    late = time >= 400e-6
    vref = np.where(late, 0.499, 0.5)
    drop = np.where(late, 0.5 * 1.02, 0.5)
    copy = np.where(late, 2e-9 * 1.02 * 0.995, 2e-9)
    write_ripple(tmp_path, time, vref, drop, copy)
    post.ripple()
    result = figures(capsys)
    assert result["shift_mv"] == pytest.approx(1.0, rel=1e-3)
    assert result["ic_ratio_shift_pct"] == pytest.approx(0.5, rel=1e-3)


def test_ripple_step_over_the_maximum(tmp_path, monkeypatch):
    # one 400 ns gap in a 100 ns grid: the deck's 250 ns maximum step was not kept
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    time = np.linspace(0, 500e-6, 5001)
    time = np.delete(time, [2000, 2001, 2002])
    flat = np.ones_like(time)
    write_ripple(tmp_path, time, 0.5 * flat, 0.5 * flat, 2e-9 * flat)
    with pytest.raises(MeasureError):
        post.ripple()


def test_ripple_cut_short(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    time = np.linspace(0, 300e-6, 3001)
    flat = np.ones_like(time)
    write_ripple(tmp_path, time, 0.5 * flat, 0.5 * flat, 2e-9 * flat)
    with pytest.raises(MeasureError):
        post.ripple()


def write_compliance(folder, currents, reference=20e-9, vdd=1.8, load_voltage=0.47, vref=0.5, load_level=None):
    """Load point and staircase record of the compliance deck, one IBIAS value a level."""
    (folder / "compliance_load.txt").write_text(
        f"load_vref = {vref}\nload_idd = 2e-07\nload_ibias = {reference}\n"
        f"load_voltage = {load_voltage}\nresolved = 0\n"
    )
    levels = post.COMPLIANCE_LEVELS
    ends = post.COMPLIANCE_SETTLED + post.COMPLIANCE_HOLD * np.arange(levels + 1)
    held = np.concatenate([[load_voltage], np.linspace(0.2, vdd - 0.5, levels)])
    current = np.concatenate([[reference if load_level is None else load_level], currents])
    time = np.linspace(0, ends[-1], int(round(ends[-1] / 1e-6)) + 1)
    index = np.minimum(np.searchsorted(ends, time - 1e-12), levels)
    flat = np.ones_like(time)
    write_record(
        folder / "compliance.txt",
        time,
        [held[index], vref * flat, -2e-7 * flat, current[index], held[index], vdd * flat],
    )


@pytest.fixture
def compliance_dir(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


TAP_NODES = {"vbe": 0.58, "vsub": 0.0125, "vptat": 0.063}
# VREF at 110 and with the b copy held out of ROUT by the probe
B_OUT_VREF = 0.25


def write_testmode(folder, vref_kicks=None, skip=None, end=None, start_offset=0.0, residue=0.05e-3,
                   probe_offset=0.0, shifts=None):
    """DC points of every code and select runs that decay to them with a 1 ms time constant."""
    # write the DC point of each code, each tap 0.5 mV from TEST
    nodes = {1: "vbe", 2: "vsub", 3: "vptat", 4: "vref", 6: "vref"}
    finals = {code: (B_OUT_VREF if code == 6 else 0.5) + (shifts or {}).get(code, 0.0) for code in range(8)}
    for code in range(8):
        vref = finals[code]
        test = {1: TAP_NODES["vbe"], 2: TAP_NODES["vsub"], 3: TAP_NODES["vptat"], 4: vref, 6: vref}.get(code, 0.0) - 0.5e-3
        ibias, tester = (1e-12, 20.04e-9) if code == 5 else (20e-9, 0.0)
        row = [vref, test, ibias, tester, TAP_NODES["vbe"], TAP_NODES["vsub"], TAP_NODES["vptat"]]
        write_record(folder / f"testmode_code{code}", np.zeros(1), [np.array([value]) for value in row])

    # write the probe points, ROUT*a*IP at 100 and that plus the residue at 110
    for code, vref in ((4, B_OUT_VREF), (6, B_OUT_VREF - residue)):
        write_record(folder / f"testmode_probe{code}", np.zeros(1), [np.array([vref]), np.array([vref + probe_offset])])

    # write each select run, VREF kicked by 10 mV unless given
    # code 110 first falls to its own level in 20 us and is kicked 1 ms later, when its tap closes
    stop = end if end is not None else post.SELECT_TIME + post.SELECT_RUN
    time = np.linspace(0, stop, 6001)
    after = time - post.SELECT_TIME
    decay = np.where(after < 0, 0.0, np.exp(-after / 1e-3))
    late = np.where(after < 1e-3, 0.0, np.exp(-(after - 1e-3) / 1e-3))
    fall = np.where(after < 0, 1.0, np.exp(-after / 20e-6))
    for code in range(8):
        for level in (0, 1):
            if skip == (code, level):
                continue
            kick = (vref_kicks or {}).get((code, level), 10e-3)
            if code == 6:
                vref = finals[6] + (finals[0] - finals[6]) * fall + kick * late
            else:
                vref = finals[code] + kick * decay
            vref = np.where(time < post.SELECT_TIME, finals[0] + start_offset, vref)
            node = finals[code] if nodes.get(code) == "vref" else TAP_NODES.get(nodes.get(code), 0.5)
            test = node + 0.1 * decay if code in nodes else 0.0 * time
            tester = 20e-9 * (1 + 0.5 * decay) if code == 5 else 0.0 * time
            switch = np.where(after < 1e-3, 0.0, 1.8) if code in nodes else 0.0 * time
            flat = np.ones_like(time)
            write_record(folder / f"testmode_select{code}_{level}", time,
                         [vref, test, tester, TAP_NODES["vbe"] * flat, TAP_NODES["vsub"] * flat, TAP_NODES["vptat"] * flat,
                          switch])


@pytest.fixture
def testmode_dir(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def test_compliance_known_change(compliance_dir, capsys):
    # IBIAS falls evenly to 1 % under its load value at VDD - 0.5 V
    currents = 20e-9 * (1 - 0.01 * np.linspace(0, 1, post.COMPLIANCE_LEVELS))
    write_compliance(compliance_dir, currents)
    post.compliance()
    assert figures(capsys)["ibias_change_pct"] == pytest.approx(1.0, rel=1e-3)


def test_compliance_worst_at_the_low_end(compliance_dir, capsys):
    # 2 % high at 0.2 V and 1 % low at the top: the magnitude at 0.2 V wins
    currents = 20e-9 * np.full(post.COMPLIANCE_LEVELS, 1.0)
    currents[0] = 20e-9 * 1.02
    currents[-1] = 20e-9 * 0.99
    write_compliance(compliance_dir, currents)
    post.compliance()
    assert figures(capsys)["ibias_change_pct"] == pytest.approx(2.0, rel=1e-3)


def test_compliance_worst_at_the_high_end(compliance_dir, capsys):
    # 1 % high at 0.2 V and 3 % low at the top: the top wins
    currents = 20e-9 * np.full(post.COMPLIANCE_LEVELS, 1.0)
    currents[0] = 20e-9 * 1.01
    currents[-1] = 20e-9 * 0.97
    write_compliance(compliance_dir, currents)
    post.compliance()
    assert figures(capsys)["ibias_change_pct"] == pytest.approx(3.0, rel=1e-3)


def test_compliance_against_the_load_point(compliance_dir, capsys):
    # the held levels sit 0.5 % over the DC point into the load, and so does the load level
    currents = 20e-9 * np.full(post.COMPLIANCE_LEVELS, 1.005)
    write_compliance(compliance_dir, currents, load_level=20e-9 * 1.0005)
    post.compliance()
    assert figures(capsys)["ibias_change_pct"] == pytest.approx(0.5, rel=1e-3)


def test_compliance_load_level_off_the_dc_point(compliance_dir):
    # a settled load level 1 % off the DC point means the staircase did not settle
    write_compliance(compliance_dir, 20e-9 * np.ones(post.COMPLIANCE_LEVELS), load_level=20.2e-9)
    with pytest.raises(MeasureError):
        post.compliance()


def test_compliance_false_load_point(compliance_dir):
    write_compliance(compliance_dir, 20e-9 * np.ones(post.COMPLIANCE_LEVELS), vref=1.5)
    with pytest.raises(MeasureError):
        post.compliance()


def test_compliance_wrong_range(compliance_dir):
    # levels that stop at VDD - 0.6 V do not cover the stated range
    write_compliance(compliance_dir, 20e-9 * np.ones(post.COMPLIANCE_LEVELS), vdd=1.7)
    record = np.loadtxt(compliance_dir / "compliance.txt")
    record[:, 11] = 1.8
    np.savetxt(compliance_dir / "compliance.txt", record)
    with pytest.raises(MeasureError):
        post.compliance()


def test_compliance_missing_record(compliance_dir):
    write_compliance(compliance_dir, 20e-9 * np.ones(post.COMPLIANCE_LEVELS))
    (compliance_dir / "compliance.txt").unlink()
    with pytest.raises(MeasureError):
        post.compliance()


def test_compliance_missing_load_point(compliance_dir):
    write_compliance(compliance_dir, 20e-9 * np.ones(post.COMPLIANCE_LEVELS))
    (compliance_dir / "compliance_load.txt").unlink()
    with pytest.raises(MeasureError):
        post.compliance()


def test_compliance_garbled_load_point(compliance_dir):
    write_compliance(compliance_dir, 20e-9 * np.ones(post.COMPLIANCE_LEVELS))
    (compliance_dir / "compliance_load.txt").write_text("load_vref = 0.5\nload_ibias = 2e-08\nload_voltage = 0.4x7\n")
    with pytest.raises(MeasureError):
        post.compliance()


def test_compliance_garbled_record(compliance_dir):
    write_compliance(compliance_dir, 20e-9 * np.ones(post.COMPLIANCE_LEVELS))
    lines = (compliance_dir / "compliance.txt").read_text().splitlines()
    lines[5000] = lines[5000].replace("e", "x", 1)
    (compliance_dir / "compliance.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        post.compliance()


def test_compliance_cut_short(compliance_dir):
    write_compliance(compliance_dir, 20e-9 * np.ones(post.COMPLIANCE_LEVELS))
    lines = (compliance_dir / "compliance.txt").read_text().splitlines()
    (compliance_dir / "compliance.txt").write_text("\n".join(lines[:20500]) + "\n")
    with pytest.raises(MeasureError):
        post.compliance()


def test_compliance_load_point_from_a_ramp(compliance_dir, capsys):
    write_compliance(compliance_dir, 20e-9 * np.ones(post.COMPLIANCE_LEVELS))
    path = compliance_dir / "compliance_load.txt"
    path.write_text(path.read_text().replace("resolved = 0", "resolved = 1") + "load_vref_drift = 1e-06\n")
    post.compliance()
    assert figures(capsys)["ibias_change_pct"] == pytest.approx(0.0, abs=1e-6)


def test_compliance_ramp_still_moving(compliance_dir):
    # a load point from a supply ramp that still moves 50 uV is not settled
    write_compliance(compliance_dir, 20e-9 * np.ones(post.COMPLIANCE_LEVELS))
    path = compliance_dir / "compliance_load.txt"
    path.write_text(path.read_text().replace("resolved = 0", "resolved = 1") + "load_vref_drift = -5e-05\n")
    with pytest.raises(MeasureError):
        post.compliance()


def test_compliance_level_still_moving(compliance_dir):
    # IBIAS 0.1 % off 10 us before the end of the top level has not settled
    write_compliance(compliance_dir, 20e-9 * np.ones(post.COMPLIANCE_LEVELS))
    record = np.loadtxt(compliance_dir / "compliance.txt")
    end = post.COMPLIANCE_SETTLED + post.COMPLIANCE_LEVELS * post.COMPLIANCE_HOLD
    early = (record[:, 0] > end - 12e-6) & (record[:, 0] < end - 8e-6)
    record[early, 7] *= 1.001
    np.savetxt(compliance_dir / "compliance.txt", record)
    with pytest.raises(MeasureError):
        post.compliance()


def test_control_parse_error_fails(tmp_path):
    print("a deck log with a control expression that did not parse")
    log = tmp_path / "run.log"
    log.write_text("No. of Data Rows : 128\nPPerror: syntax error in line segment\n   code==42 or vref < 0.3\n")
    with pytest.raises(post.MeasureError, match="line 2"):
        post.check_deck_log(log)


def test_control_parse_clean_log_passes(tmp_path):
    print("a clean deck log")
    log = tmp_path / "run.log"
    log.write_text("No. of Data Rows : 128\nNote: Simulation executed from .control section\n")
    post.check_deck_log(log)


def test_control_parse_missing_log_fails(tmp_path):
    print("no deck log")
    with pytest.raises(post.MeasureError, match="no ngspice log"):
        post.check_deck_log(tmp_path / "run.log")


def test_settle_time_of_a_decay():
    # 100 mV decaying with 1 ms stays inside 1 mV after ln(100) ms
    print("settle time of a known decay")
    time = np.linspace(0, 10e-3, 10001)
    value = 0.5 - 0.1 * np.exp(-time / 1e-3)
    assert post.settle_time(time, value, 0.5, 1e-3, 0.0) == pytest.approx(1e-3 * np.log(100), rel=1e-3)


def test_settle_time_from_a_later_start():
    # the same decay counted from 2 ms in: the wait is 2 ms shorter
    time = np.linspace(0, 10e-3, 10001)
    value = 0.5 + 0.1 * np.exp(-time / 1e-3)
    assert post.settle_time(time, value, 0.5, 1e-3, 2e-3) == pytest.approx(1e-3 * np.log(100) - 2e-3, rel=1e-3)


def test_settle_time_already_settled():
    time = np.linspace(0, 1e-3, 101)
    assert post.settle_time(time, 0.5 + 1e-4 * np.ones_like(time), 0.5, 1e-3, 0.0) == 0.0


def test_settle_time_never_settled():
    # a swapped target leaves the record 1 V off at its end
    print("unsettled record must fail")
    time = np.linspace(0, 10e-3, 1001)
    value = 0.5 - 0.1 * np.exp(-time / 1e-3)
    with pytest.raises(MeasureError):
        post.settle_time(time, value, -0.5, 1e-3, 0.0)


def test_settle_time_garbled():
    time = np.linspace(0, 10e-3, 1001)
    value = np.ones_like(time)
    value[500] = np.nan
    with pytest.raises(MeasureError):
        post.settle_time(time, value, 1.0, 1e-3, 0.0)
    with pytest.raises(MeasureError):
        post.settle_time(time, np.ones(10), 1.0, 1e-3, 0.0)
    with pytest.raises(MeasureError):
        post.settle_time(time, np.ones_like(time), 1.0, 1e-3, 20e-3)


def test_worst_case_both_orders():
    print("worst case in both orders")
    assert post.worst_case({(1, 0): 1e-4, (4, 1): 3e-4}) == ((4, 1), 3e-4)
    assert post.worst_case({(1, 0): 3e-4, (4, 1): 1e-4}) == ((1, 0), 3e-4)
    with pytest.raises(MeasureError):
        post.worst_case({})


def test_testmode_select_error(testmode_dir, capsys):
    # 100 mV kick on code 100 from VDD: 0.674 mV left at 5 ms, inside 1 mV after 4.6 ms
    print("testmode figures from synthetic select runs")
    write_testmode(testmode_dir, vref_kicks={(4, 1): 0.1})
    post.testmode()
    out = capsys.readouterr().out
    result = post.read_figures(out)
    assert result["select_error_5ms_mv"] == pytest.approx(100 * np.exp(-5), rel=1e-3)
    assert "worst select: code 100 from the pad at VDD" in out
    assert result["vref_wait_code4_ms"] == pytest.approx(np.log(100), rel=1e-3)
    assert result["vref_wait_code1_ms"] == pytest.approx(np.log(10), rel=1e-3)
    assert result["read_wait_code2_ms"] == pytest.approx(np.log(100), rel=1e-3)
    assert result["read_wait_code5_ms"] == pytest.approx(np.log(50), rel=1e-3)
    assert result["read_error_vbe_mv"] == pytest.approx(0.5, rel=1e-3)
    assert result["vptat_select_error_5ms_mv"] == pytest.approx(10 * np.exp(-5), rel=1e-3)


def test_testmode_select_worst_other_order(testmode_dir, capsys):
    # the larger kick now on code 001 from 0 V, code 100 from VDD smaller
    write_testmode(testmode_dir, vref_kicks={(1, 0): 0.1, (4, 1): 0.05})
    post.testmode()
    out = capsys.readouterr().out
    assert post.read_figures(out)["select_error_5ms_mv"] == pytest.approx(100 * np.exp(-5), rel=1e-3)
    assert "worst select: code 001 from the pad at 0 V" in out


def test_testmode_missing_select_run(testmode_dir):
    write_testmode(testmode_dir, skip=(6, 1))
    with pytest.raises(MeasureError):
        post.testmode()


def test_testmode_unsettled_start(testmode_dir):
    # every run starts 1 mV off its DC point: its error would not be the select's own
    write_testmode(testmode_dir, start_offset=1e-3)
    with pytest.raises(MeasureError):
        post.testmode()


def test_testmode_cut_short_select_run(testmode_dir):
    write_testmode(testmode_dir, end=4e-3)
    with pytest.raises(MeasureError):
        post.testmode()


def test_testmode_garbled_select_run(testmode_dir):
    write_testmode(testmode_dir)
    path = testmode_dir / "testmode_select3_0"
    lines = path.read_text().splitlines()
    lines[100] = "1.0e-4 garbled"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        post.testmode()


def test_testmode_false_solution(testmode_dir):
    # VSUB at kV for one point: a false solution of the behavioural resistors, never a figure
    write_testmode(testmode_dir)
    path = testmode_dir / "testmode_select1_1"
    table = np.loadtxt(path)
    table[3000, 9] = 4377.0
    np.savetxt(path, table)
    with pytest.raises(MeasureError):
        post.testmode()


def test_testmode_b_out_figures(testmode_dir, capsys):
    # 0.05 mV of a 0.25 V b share left in ROUT is 0.02 %; TEST reads 0.5 mV low at 110
    print("code 110 figures from synthetic DC and probe points")
    write_testmode(testmode_dir)
    post.testmode()
    result = figures(capsys)
    assert result["b_out_residue_pct"] == pytest.approx(0.02, rel=1e-6)
    assert result["read_error_vref_b_out_mv"] == pytest.approx(0.5, rel=1e-6)
    assert result["read_error_a_share_mv"] == pytest.approx(0.5, rel=1e-6)
    assert result["read_wait_code6_ms"] == pytest.approx(np.log(100), rel=1e-3)


def test_testmode_b_out_residue_either_sign(testmode_dir, capsys):
    print("b copy residue that pulls VREF up")
    write_testmode(testmode_dir, residue=-0.1e-3)
    post.testmode()
    assert figures(capsys)["b_out_residue_pct"] == pytest.approx(0.04, rel=1e-6)


def test_testmode_vref_shift_leaves_out_b_out(testmode_dir, capsys):
    # 110 sits 250 mV under 000 by design; the 0.3 mV of code 011 is the shift
    print("VREF shift with code 110 far from code 000")
    write_testmode(testmode_dir, shifts={3: 0.3e-3})
    post.testmode()
    assert figures(capsys)["vref_shift_mv"] == pytest.approx(0.3, rel=1e-6)


def test_testmode_probe_not_holding_s4(testmode_dir):
    print("probe run with S4 1 mV off VREF")
    write_testmode(testmode_dir, probe_offset=1e-3)
    with pytest.raises(MeasureError, match="not held"):
        post.testmode()


def test_testmode_missing_probe(testmode_dir):
    write_testmode(testmode_dir)
    (testmode_dir / "testmode_probe6").unlink()
    with pytest.raises(MeasureError):
        post.testmode()


def test_b_out_residue_known_answer():
    print("b copy residue against its share at 100")
    assert post.b_out_residue(0.5, 0.2501, 0.25, 0.25) == pytest.approx(0.04)
    assert post.b_out_residue(0.5, 0.2499, 0.25, 0.25) == pytest.approx(0.04)
    # a probe that left the b copy in, or VREF values swapped, must not read as a small residue
    with pytest.raises(MeasureError, match="did not act"):
        post.b_out_residue(0.5, 0.25, 0.5, 0.25)
    with pytest.raises(MeasureError, match="did not act"):
        post.b_out_residue(0.25, 0.5, 0.5, 0.25)


def test_excursion_from_a_later_start():
    # VREF falls 250 mV in 20 us, then a 3 mV kick 1 ms later: counted from 1 ms, the kick is the excursion
    print("excursion of a code that moves VREF by design")
    time = np.linspace(0, 6e-3, 60001)
    value = 0.25 + 0.25 * np.exp(-time / 20e-6) + 3e-3 * np.where(time < 1e-3, 0.0, np.exp(-(time - 1e-3) / 1e-3))
    assert post.excursion(time, value, 0.25, 1e-3) == pytest.approx(3e-3, rel=1e-6)
    assert post.excursion(time, value, 0.25, 0.0) == pytest.approx(0.25, rel=1e-6)
    with pytest.raises(MeasureError):
        post.excursion(time, value[:-1], 0.25, 0.0)
    with pytest.raises(MeasureError):
        post.excursion(time, value, 0.25, 7e-3)


def test_closing_time_of_a_switch_drive():
    print("tap switch closing time from its drive")
    time = np.linspace(0, 2e-3, 2001)
    drive = np.clip((time - 0.8e-3) / 10e-6, 0.0, 1.0) * 1.8
    assert post.closing_time(time, drive, 0.0) == pytest.approx(0.805e-3, abs=1.01e-6)
    # a drive that never reaches a logic high, or is high already at the select
    with pytest.raises(MeasureError, match="never closes"):
        post.closing_time(time, drive / 2, 0.0)
    with pytest.raises(MeasureError, match="already"):
        post.closing_time(time, drive, 1e-3)


def test_testmode_b_out_tap_never_closes(testmode_dir):
    write_testmode(testmode_dir)
    path = testmode_dir / "testmode_select6_1"
    table = np.loadtxt(path)
    table[:, 13] = 0.0
    np.savetxt(path, table)
    with pytest.raises(MeasureError, match="never closes"):
        post.testmode()


def test_charged_pad_excess_at_b_out(testmode_dir, capsys):
    # 3 mV kick from a pad at VDD against 1 mV from 0 V, both after the designed fall
    print("charged pad at code 110")
    write_testmode(testmode_dir, vref_kicks={(6, 1): 3e-3, (6, 0): 1e-3})
    post.testmode()
    out = capsys.readouterr().out
    assert post.read_figures(out)["charged_pad_excess_mv"] == pytest.approx(2.0, rel=1e-3)
    assert "largest excess over a discharged pad: code 110" in out


def test_operating_point_fallback_fails(tmp_path):
    print("a deck log with an operating point that fell back to a transient one")
    log = tmp_path / "run.log"
    log.write_text("Using SPARSE 1.3 as Direct Linear Solver\nNote: Transient op started\nNote: Transient op finished successfully\n")
    with pytest.raises(post.MeasureError, match="fell back"):
        post.check_deck_log(log)


def select_runs(excursions):
    return {(code, level): {"excursion": value} for (code, level), value in excursions.items()}


def test_charged_pad_excess_known_answer():
    print("a charged pad that moves VREF 63 mV further on code 100")
    runs = select_runs({(1, 0): 0.1e-3, (1, 1): 0.15e-3, (4, 0): 4e-3, (4, 1): 67e-3})
    code, excess = post.charged_pad_excess(runs)
    assert code == 4
    assert excess == pytest.approx(63e-3)


def test_charged_pad_excess_worst_in_both_orders():
    print("the larger excess first, then last")
    first = select_runs({(1, 0): 1e-3, (1, 1): 3e-3, (4, 0): 1e-3, (4, 1): 1.5e-3})
    last = select_runs({(1, 0): 1e-3, (1, 1): 1.5e-3, (4, 0): 1e-3, (4, 1): 3e-3})
    assert post.charged_pad_excess(first) == (1, pytest.approx(2e-3))
    assert post.charged_pad_excess(last) == (4, pytest.approx(2e-3))


def test_charged_pad_excess_under_zero_reads_zero():
    print("a charged pad that disturbs less than a discharged one")
    assert post.charged_pad_excess(select_runs({(4, 0): 4e-3, (4, 1): 3e-3})) == (4, 0.0)


def test_charged_pad_excess_missing_level_fails():
    print("a code selected only from the pad at 0 V")
    with pytest.raises(post.MeasureError, match="lacks"):
        post.charged_pad_excess(select_runs({(4, 0): 4e-3, (1, 0): 1e-3, (1, 1): 1e-3}))


def test_mismatch_deck_with_fallen_back_point_fails(tmp_path, monkeypatch, capsys):
    print("the mismatch bench's post step on a log whose operating point fell back")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text("Note: Transient op started\nvref_v = 0.4971\n")
    assert post.main(["post.py", "mismatch"]) == 1
    assert "fell back" in capsys.readouterr().out


def test_mismatch_deck_with_clean_log_passes(tmp_path, monkeypatch):
    print("the mismatch bench's post step on a clean log")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text("ramp_idd_na = 223.1\nvref_v = 0.4971\n")
    assert post.main(["post.py", "mismatch"]) == 0
