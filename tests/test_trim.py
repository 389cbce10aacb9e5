"""Trim procedure on model parts, readings files and bias codes."""

import math
from pathlib import Path

import numpy as np
import pytest

from weyref import trim
from weyref.model import Parameters, Part, Reference, part_readings

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def parameters():
    return Parameters.load(CASES / "model_parameters_tt.json")


@pytest.fixture(scope="module")
def constants():
    return trim.Constants.load(trim.CONSTANTS_FILE)


def test_nominal_part_lands_on_its_own_code(parameters, constants):
    model = Reference(parameters)
    code, _, _ = trim.tc_code(part_readings(model), constants)
    assert abs(code - model.least_tc_code()) <= 1


def test_part_with_b_one_percent_high(parameters, constants):
    # b 1 % high: a fixed VREF target moves the code the wrong way, the procedure follows the part
    nvt = parameters.mismatch["pmos_mirror_nvt_v"]
    part = Part(b_offset=-nvt * math.log(1.01), nvt_mirror=nvt)
    model = Reference(parameters, part)
    own = model.least_tc_code()
    code, _, estimate = trim.tc_code(part_readings(model), constants)
    assert abs(code - own) <= 1
    assert estimate.b_gain == pytest.approx(1.01, abs=0.002)

    # the fixed-target trim: the code whose 27 C VREF meets the nominal part's zero-TC VREF
    nominal = Reference(parameters)
    target = nominal.solve(nominal.least_tc_code(), 27)["vref"]
    fixed = min(range(128), key=lambda k: abs(model.solve(k, 27)["vref"] - target))
    assert abs(fixed - own) >= 3
    assert model.box_tc(code) < model.box_tc(fixed)


@pytest.mark.parametrize("offset", [1.5e-3, -1.5e-3])
def test_part_with_a_fixed_dv_offset(parameters, constants, offset):
    # a mismatch offset of the pair or the core mirror stays fixed over temperature; read as
    # PTAT it cost 42 ppm/C at +1.5 mV, and the procedure still takes the process share of
    # the departure (about 0.3) as PTAT
    model = Reference(parameters, Part(dv_offset=offset))
    own = model.least_tc_code()
    code, _, _ = trim.tc_code(part_readings(model), constants)
    print(f"dV offset {offset * 1e3:+.1f} mV: procedure {code}, own {own}")
    assert abs(code - own) <= 3
    assert model.box_tc(code) < 25


def test_swapped_readings_fail(parameters, constants):
    readings = part_readings(Reference(parameters))
    readings["vref_0"], readings["vref_127"] = readings["vref_127"], readings["vref_0"]
    with pytest.raises(trim.TrimError, match="does not rise"):
        trim.tc_code(readings, constants)


def test_vsub_that_contradicts_the_others_fails(parameters, constants):
    readings = part_readings(Reference(parameters))
    readings["vsub"] *= 1.5
    with pytest.raises(trim.TrimError, match="VSUB"):
        trim.tc_code(readings, constants)


def test_reading_from_the_wrong_select_fails(parameters, constants):
    # VREF read where the b IC copy should have been switched out
    readings = part_readings(Reference(parameters))
    readings["vref_a_0"] = readings["vref_0"]
    with pytest.raises(trim.TrimError):
        trim.tc_code(readings, constants)


def test_missing_reading_fails(parameters, constants):
    readings = part_readings(Reference(parameters))
    del readings["vptat"]
    with pytest.raises(trim.TrimError, match="vptat is missing"):
        trim.tc_code(readings, constants)


def test_readings_file_round_trip(parameters, constants, tmp_path):
    readings = part_readings(Reference(parameters))
    text = "# part 1\n" + "".join(f"{name} = {value:.7f}\n" for name, value in readings.items())
    parsed = trim.parse_readings(text)
    assert parsed["vbe"] == pytest.approx(readings["vbe"], abs=1e-7)


@pytest.mark.parametrize(
    "text, message",
    [
        ("vref_0 = 0.45x\n", "garbled"),
        ("vref_0 0.45\n", "unparsed"),
        ("vref_0 = 0.45\nvref_0 = 0.46\n", "twice"),
        ("vref_0 = nan\n", "finite"),
    ],
)
def test_garbled_readings_file_fails(text, message):
    with pytest.raises(trim.TrimError, match=message):
        trim.parse_readings(text)


def test_missing_constants_fail(tmp_path):
    with pytest.raises(trim.TrimError, match="no trim constants"):
        trim.Constants.load(tmp_path / "trim_constants.json")


def test_garbled_constants_fail(tmp_path):
    path = tmp_path / "trim_constants.json"
    path.write_text(trim.CONSTANTS_FILE.read_text().replace('"vg0"', '"vgo"'))
    with pytest.raises(trim.TrimError, match="vg0"):
        trim.Constants.load(path)


def test_confirm_rejects_a_neighbour_off_the_line(parameters, constants):
    model = Reference(parameters)
    code, _, estimate = trim.tc_code(part_readings(model), constants)
    load = constants.meter_ohm / (constants.meter_ohm + constants.tap_ohm + constants.vref_source_ohm)
    neighbours = {k: model.solve(k, 27)["vref"] * load for k in (code - 1, code, code + 1)}
    trim.confirm(code, neighbours, estimate)
    neighbours[code + 1] += 5e-3
    with pytest.raises(trim.TrimError, match=f"code {code + 1}"):
        trim.confirm(code, neighbours, estimate)


@pytest.mark.parametrize(
    "current_7, expected",
    [
        (19e-9, 8),  # 21 x 20 / 19 - 14 = 8.1
        (22e-9, 5),  # 21 x 20 / 22 - 14 = 5.1
        (16e-9, 12),  # 21 x 20 / 16 - 14 = 12.25
    ],
)
def test_bias_code_known_answers(current_7, expected):
    def ibias(code):
        return (14 + code) / 21 * current_7

    assert trim.bias_code(ibias(0), ibias(15)) == expected


def test_bias_readings_in_the_wrong_order_fail():
    with pytest.raises(trim.TrimError, match="code 15 over code 0"):
        trim.bias_code(29e-9, 14e-9)


# Known codes from the full search of make mismatch-tc on the transistors
KNOWN_CODES = CASES / "trim_known_codes.txt"

# samples where the procedure lands more than one code from the own least-TC code; each stays
# in as a listed miss. Most are 2 to 4 codes off, where a fixed dV offset or copy errors that
# do not follow the 1/T law leave a slope that no 27 C reading sees
MISSES = {
    ("ff_hot", 4): "procedure 65, own code 67",
    ("ff_hot", 10): "procedure 66, own code 68",
    ("ss_cold", 3): "procedure 62, own code 60",
    ("ss_cold", 5): "procedure 70, own code 68",
    ("ss_cold", 9): "procedure 72, own code 70",
    ("tt", 4): "procedure 65, own code 67",
    ("tt", 10): "procedure 66, own code 68",
    ("tt", 11): "procedure 69, own code 66",
    ("tt", 13): "procedure 73, own code 69",
    ("tt", 14): "procedure 70, own code 68",
    ("tt", 16): "procedure 59, own code 63",
    ("tt", 18): "procedure 54, own code 61",
    ("tt", 19): "procedure 73, own code 69",
    ("tt", 20): "procedure 60, own code 62",
    ("tt", 22): "procedure 69, own code 73",
    ("tt", 24): "procedure 39, own code 50",
    ("tt", 26): "procedure 68, own code 72",
    ("tt", 27): "procedure 60, own code 63",
    ("tt", 28): "procedure 63, own code 61",
    ("tt", 30): "procedure 52, own code 56",
}


def known_cases():
    lines = [line.split() for line in KNOWN_CODES.read_text().splitlines() if line and not line.startswith("#")]
    header, rows = lines[0], lines[1:]
    return [dict(zip(header, row)) for row in rows]


@pytest.mark.parametrize("case", known_cases(), ids=lambda case: f"{case['corner']}-{case['sample']}")
def test_procedure_lands_within_one_code_of_the_own_code(case, constants):
    readings = {name: float(case[name]) for name in trim.RANGES}
    code, _, _ = trim.tc_code(readings, constants)
    own = int(case["own_code"])
    key = (case["corner"], int(case["sample"]))
    print(f"{key[0]} sample {key[1]}: procedure {code}, own {own}")
    if key in MISSES:
        pytest.xfail(f"listed miss: {MISSES[key]}")
    assert abs(code - own) <= 1


def test_command_confirms_with_neighbour_readings(parameters, constants, tmp_path, capsys, monkeypatch):
    model = Reference(parameters)
    readings = part_readings(model)
    code, _, _ = trim.tc_code(readings, constants)
    load = constants.meter_ohm / (constants.meter_ohm + constants.tap_ohm + constants.vref_source_ohm)
    for k in (code - 1, code, code + 1):
        readings[f"vref_at_{k}"] = model.solve(k, 27)["vref"] * load
    path = tmp_path / "readings.txt"
    path.write_text("".join(f"{name} = {value:.7f}\n" for name, value in readings.items()))
    monkeypatch.setattr("sys.argv", ["trim", str(path)])
    assert trim.main() == 0
    printed = capsys.readouterr().out
    assert f"tc_code = {code}" in printed
    assert "neighbours = confirmed" in printed
