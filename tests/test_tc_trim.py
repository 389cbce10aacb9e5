"""TC-trim sweep figures with false DC points."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import post  # noqa: E402
from weyref.measure import MeasureError  # noqa: E402

STEP = 0.75e-3


def write_sweep(folder, vref, idd=None):
    codes = np.arange(128, dtype=float)
    idd = np.full(128, 215e-9) if idd is None else idd
    vsub = np.full(128, 0.0125)
    vptat = np.full(128, 0.063)
    np.savetxt(folder / "tc_trim.txt", np.column_stack([codes, vref, codes, idd, codes, vsub, codes, vptat]))


def write_ramps(folder, lines):
    (folder / "tc_trim_ramps.txt").write_text("\n".join(["swept"] + lines) + "\n")


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def figures(capsys):
    post.tc_trim()
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


def test_clean_sweep(folder, capsys):
    print("checking a sweep of equal 0.75 mV steps")
    write_sweep(folder, 0.45 + STEP * np.arange(128))
    write_ramps(folder, [])
    result = figures(capsys)
    assert result["step_max_mv"] == pytest.approx(0.75)
    assert result["span_down_mv"] == pytest.approx(48.0)
    assert result["span_up_mv"] == pytest.approx(47.25)


def test_false_point_without_ramp_fails(folder):
    print("checking that one false point with no supply-ramp solution fails")
    vref = 0.45 + STEP * np.arange(128)
    idd = np.full(128, 215e-9)
    vref[40], idd[40] = 1.62, 2.2e-3
    write_sweep(folder, vref, idd)
    write_ramps(folder, [])
    with pytest.raises(MeasureError, match="code 40: false DC point"):
        post.tc_trim()


def test_false_point_in_window_but_string_at_kilovolts_fails(folder):
    print("checking that a point with VREF in its window but VSUB at -2314 V fails")
    write_sweep(folder, 0.45 + STEP * np.arange(128))
    table = np.loadtxt(folder / "tc_trim.txt")
    table[77, 5] = -2314.0
    np.savetxt(folder / "tc_trim.txt", table)
    write_ramps(folder, [])
    with pytest.raises(MeasureError, match="code 77"):
        post.tc_trim()


def test_false_point_takes_ramp_value(folder, capsys):
    print("checking that a false point takes its supply-ramp value")
    vref = 0.45 + STEP * np.arange(128)
    idd = np.full(128, 215e-9)
    vref[40], idd[40] = 1.62, 2.2e-3
    write_sweep(folder, vref, idd)
    write_ramps(folder, [f"40 {0.45 + 40 * STEP} {0.45 + 40 * STEP + 1e-6} -2.15e-07 0.0125 0.063"])
    result = figures(capsys)
    assert result["step_max_mv"] == pytest.approx(0.75)


def test_ramp_value_still_moving_fails(folder):
    print("checking that a supply ramp that has not settled fails")
    vref = 0.45 + STEP * np.arange(128)
    idd = np.full(128, 215e-9)
    vref[40], idd[40] = 1.62, 2.2e-3
    write_sweep(folder, vref, idd)
    write_ramps(folder, [f"40 {0.45 + 40 * STEP} {0.45 + 40 * STEP - 50e-6} -2.15e-07 0.0125 0.063"])
    with pytest.raises(MeasureError, match="still moves"):
        post.tc_trim()


def test_ramp_value_outside_window_fails(folder):
    print("checking that a supply ramp ending on a dead reference fails")
    vref = 0.45 + STEP * np.arange(128)
    idd = np.full(128, 215e-9)
    vref[40], idd[40] = 1.62, 2.2e-3
    write_sweep(folder, vref, idd)
    write_ramps(folder, ["40 0.0 0.0 -1e-12 0.0 0.0"])
    with pytest.raises(MeasureError, match="also ends outside"):
        post.tc_trim()


@pytest.mark.parametrize("lines", [["40 0.48 0.48"], ["40 0.48 0.48 x 0.0125 0.063"]])
def test_garbled_ramp_record_fails(folder, lines):
    print("checking that a garbled ramp record fails")
    write_sweep(folder, 0.45 + STEP * np.arange(128))
    write_ramps(folder, lines)
    with pytest.raises(MeasureError, match="unparsed"):
        post.tc_trim()


def test_missing_ramp_record_fails(folder):
    print("checking that a sweep with no ramp record fails")
    write_sweep(folder, 0.45 + STEP * np.arange(128))
    with pytest.raises(MeasureError, match="no record"):
        post.tc_trim()
