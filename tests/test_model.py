"""Equations, parameter file and trim yield of the model."""

import copy
import json
import math
from pathlib import Path

import pytest

from weyref import trim
from weyref.model import BENCH_TEMPERATURES, FORMAT, ModelError, Parameters, Part, Reference, trim_yield

CASES = Path(__file__).resolve().parent / "cases"


def flat_parameters():
    """Parameters with no log terms and exact ratios, so that VREF can be worked by hand."""
    count = len(BENCH_TEMPERATURES)
    return {
        "format": FORMAT,
        "corner": "hand",
        "source": "worked by hand",
        "temperatures": BENCH_TEMPERATURES,
        "vdd": 1.8,
        "unit_ohm": [0.5e6] * count,
        "ip_ref_a": 20e-9,
        "ip_ref_v": 0.01,
        "tap_ohm": 10e6,
        "vref_source_units": 18,
        "vref_conductance_s": 0.0,
        "dv_at_ref": [0.0635] * count,
        "dv_per_ln_ip": [0.0] * count,
        "a0": [1.0] * count,
        "b": [1.0] * count,
        "x_at_ref": [0.58] * count,
        "x_per_ln_ip": [0.0] * count,
        "vbe_at_ref": [0.581] * count,
        "vbe_per_ln_ip": [0.0] * count,
        "trim_scale": [1.0] * count,
        "trim": [code / 244 for code in range(128)],
        "bias_ip": [(14 + code) / 21 * 0.5 for code in range(16)],
        "bias_ic": [(14 + code) / 21 * 0.5 for code in range(16)],
        "mismatch": {key: 0.001 for key in (
            "pmos_mirror_v", "nmos_pair_v", "amp_input_v", "amp_load_v", "trim_unit_v", "fold_unit_v",
            "bias_unit_v", "string_unit", "pnp_v")} | {key: 0.05 for key in (
            "pmos_mirror_nvt_v", "trim_unit_nvt_v", "fold_unit_nvt_v", "bias_unit_nvt_v")},
    }


def test_vref_worked_by_hand():
    model = Reference(Parameters(flat_parameters()))
    point = model.solve(64, 27)

    # dV = 5.5 ip + 0.5 ic, X = 0.5 ip + 38.5 ic, in volts across one unit
    det = 5.5 * 38.5 - 0.25
    ip = (0.0635 * 38.5 - 0.58 * 0.5) / det
    ic = (0.58 * 5.5 - 0.0635 * 0.5) / det
    assert point["vref"] == pytest.approx(18 * ((1 + 64 / 244) * ip + ic), rel=1e-9)
    assert point["vref_a"] == pytest.approx(18 * (1 + 64 / 244) * ip, rel=1e-9)
    assert point["vsub"] == pytest.approx(0.5 * (ip + ic), rel=1e-9)
    assert point["ip"] == pytest.approx(ip / 0.5e6, rel=1e-9)
    # IBIAS = half of IP and half of IC at code 7
    assert point["ibias"] == pytest.approx(0.5 * (ip + ic) / 0.5e6, rel=1e-9)


def test_copy_offset_lowers_the_copy_and_its_error_falls_with_temperature():
    parameters = Parameters(flat_parameters())
    nominal = Reference(parameters)
    part = Part(b_offset=0.5e-3, nvt_mirror=0.05)
    offset = Reference(parameters, part)

    # a positive threshold offset on a PMOS copy gives it less current
    loss_0 = 1 - offset.currents(0)["b"]
    loss_70 = 1 - offset.currents(70)["b"]
    assert loss_0 == pytest.approx(1 - math.exp(-0.5e-3 / (0.05 * 273.15 / 300.15)), rel=1e-9)
    assert loss_0 > loss_70 > 0
    assert offset.solve(64, 27)["vref"] < nominal.solve(64, 27)["vref"]


def test_tc_of_a_flat_reference_is_zero_and_the_own_code_is_found():
    model = Reference(Parameters(flat_parameters()))
    assert model.box_tc(64) == pytest.approx(0.0, abs=1e-9)
    assert model.trim_steps()["step_max_mv"] == pytest.approx(18 * 1 / 244 * model.currents(27)["ip_v"] * 1e3, rel=1e-9)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError, match="no parameter file"):
        Parameters.load(tmp_path / "model_parameters.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text((CASES / "model_parameters_tt.json").read_text()[:-200])
    with pytest.raises(ModelError, match="garbled"):
        Parameters.load(path)


@pytest.mark.parametrize(
    "key, value, message",
    [
        ("a0", None, "a0"),
        ("unit_ohm", "scale", "unit_ohm"),
        ("dv_at_ref", "nan", "dv_at_ref"),
        ("format", "weyref model parameters 0", "format"),
    ],
)
def test_broken_parameter_fails(key, value, message):
    data = copy.deepcopy(json.loads((CASES / "model_parameters_tt.json").read_text()))
    if value is None:
        del data[key]
    elif value == "scale":
        # a unit slip: MOhm written as Ohm
        data[key] = [v / 1e6 for v in data[key]]
    elif value == "nan":
        data[key][0] = float("nan")
    else:
        data[key] = value
    with pytest.raises(ModelError, match=message):
        Parameters(data)


def test_trim_yield_runs_on_the_corner_parameters():
    parameters = Parameters.load(CASES / "model_parameters_tt.json")
    constants = trim.Constants.load(trim.CONSTANTS_FILE)
    print("trimming 20 model parts")
    result = trim_yield(parameters, constants, 20, 3)
    figures = result["figures"]
    assert 0 <= figures["yield_75_pct"] <= 100
    assert figures["own_tc_max_ppm"] <= figures["tc_max_ppm"]
    assert figures["step_max_median_mv"] > 0.7


def test_vref_load_conductance_divides_the_output():
    data = flat_parameters()
    data["vref_conductance_s"] = 1e-10
    loaded = Reference(Parameters(data)).solve(64, 27)
    free = Reference(Parameters(flat_parameters())).solve(64, 27)
    # ROUT is 18 units of 0.5 MOhm, 9 MOhm against 10 GOhm
    assert loaded["vref"] == pytest.approx(free["vref"] / (1 + 9e6 * 1e-10), rel=1e-9)
    assert loaded["vref"] < free["vref"]
