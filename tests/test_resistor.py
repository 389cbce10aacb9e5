"""Resistor coefficients read from the kit's model text."""

from pathlib import Path

import pytest

from weyref.measure import MeasureError
from weyref.resistor import Coefficients, evaluate, read_model, read_var_mult, rescap_corner

CASES = Path(__file__).resolve().parent / "cases"


def coefficients(var_mult):
    return Coefficients(read_model(CASES / "res_xhigh_po_model.txt"), var_mult)


@pytest.mark.parametrize("var_mult, tc1", [(0.0, -1.47e-3), (0.15, -1.62e-3), (-0.15, -1.32e-3)])
def test_body_tc1_follows_sheet_corner(var_mult, tc1):
    print(f"checking body tc1 at var_mult {var_mult}")
    assert coefficients(var_mult).body_tc1 == pytest.approx(tc1, rel=1e-9)


def test_model_fields():
    print("checking the head, tc2 and length offset fields")
    model = read_model(CASES / "res_xhigh_po_model.txt")
    assert model["body_tc2"] == pytest.approx(2.7e-6)
    assert model["head_tc1"] == pytest.approx(-4.3e-4)
    assert model["head_tc2"] == pytest.approx(-1.3e-5)
    assert model["length_offset"] == pytest.approx(0.0592)
    assert model["tnom"] == 25.0


def test_body_factor_known_answer():
    print("checking the body factor at 70 C, typical sheet")
    # 1 - 1.47e-3 * 45 + 2.7e-6 * 45^2
    assert coefficients(0.0).body_factor(70) == pytest.approx(0.939317, abs=1e-6)
    assert coefficients(0.0).body_factor(25) == 1.0


def test_segment_ratio_is_mostly_body():
    print("checking that the unit segment follows its body within 0.1 %")
    kit = coefficients(0.15)
    ratio = kit.segment_resistance(0.35, 68, 70) / kit.segment_resistance(0.35, 68, 0)
    body = kit.body_factor(70) / kit.body_factor(0)
    assert ratio == pytest.approx(body, rel=1e-3)
    assert ratio < 0.9


def test_var_mult_read():
    print("checking var_mult from a corner file")
    assert read_var_mult(CASES / "res_high_corner.txt") == pytest.approx(0.15)


def test_rescap_corner_of_header():
    print("checking the resistor corner named by a header")
    header = ".include /kit/rescap/res_high__cap_high.spice\n.include /kit/rescap/res_high__cap_high__lin.spice\n"
    assert rescap_corner(header) == ("high", "high")


def test_header_with_two_corners_fails():
    print("checking that a header with two resistor corners fails")
    with pytest.raises(MeasureError, match="2 resistor corners"):
        rescap_corner("res_high__cap_high\nres_low__cap_low\n")


def test_missing_model_fails(tmp_path):
    print("checking that a missing model file fails")
    with pytest.raises(MeasureError, match="no resistor model"):
        read_model(tmp_path / "nokit.spice")


def test_model_without_resbody_fails(tmp_path):
    print("checking that a model without its body coefficients fails")
    path = tmp_path / "model.spice"
    text = (CASES / "res_xhigh_po_model.txt").read_text()
    path.write_text("\n".join(line for line in text.splitlines() if "resbody" not in line))
    with pytest.raises(MeasureError, match="resbody"):
        read_model(path)


def test_garbled_coefficient_fails(tmp_path):
    print("checking that a garbled coefficient fails")
    path = tmp_path / "model.spice"
    path.write_text((CASES / "res_xhigh_po_model.txt").read_text().replace("tc2 = 2.7e-6", "tc2 = 2.7e-6x"))
    with pytest.raises(MeasureError):
        read_model(path)


def test_corner_file_without_var_mult_fails(tmp_path):
    print("checking that a corner file without var_mult fails")
    path = tmp_path / "corner.spice"
    path.write_text(".param\n+ camimc = 2.231e-15\n")
    with pytest.raises(MeasureError, match="var_mult"):
        read_var_mult(path)


def test_expression_rejects_calls():
    print("checking that the expression reader takes arithmetic only")
    with pytest.raises(MeasureError):
        evaluate("{__import__('os')}", {})
    assert evaluate("{-1.47e-3-5e-7*a*b}", {"a": 0.15, "b": 2000}) == pytest.approx(-1.62e-3)
