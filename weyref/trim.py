"""Trim procedure: TC and bias codes from 27 C pin readings."""

import argparse
import json
import math
import numbers
import re
import sys
from pathlib import Path

import numpy as np

CONSTANTS_FILE = Path(__file__).resolve().parent / "trim_constants.json"
FORMAT = "weyref trim constants 1"
KELVIN = 273.15
BOLTZMANN_OVER_Q = 8.617333262e-5
TRIM_TEMPERATURE = 27
TC_CODES = 128
BIAS_CODES = 16
READ_CODES = (0, 64, 127)
TARGET_IBIAS = 20e-9

# readings a part can give at all; anything outside is a broken contact or a wrong select
RANGES = {
    "vref_0": (0.3, 0.7),
    "vref_64": (0.3, 0.7),
    "vref_127": (0.3, 0.7),
    "vref_a_0": (0.1, 0.45),
    "vbe": (0.35, 0.85),
    "vptat": (0.02, 0.15),
    "vsub": (0.002, 0.04),
}
# largest disagreements the part's readings may show before the procedure stops
VSUB_TOLERANCE = 3e-3
SPLIT_TOLERANCE = 0.10
NEIGHBOUR_TOLERANCE = 3e-3


class TrimError(ValueError):
    """Readings or constants that the procedure can't use."""


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise TrimError(f"{where} is not a finite number: {value!r}")
    return float(value)


class Constants:
    """Design constants of the procedure, from the model at typical."""

    LISTS = ("temperatures", "dv_shape", "x_minus_vbe", "a0_shape", "trim_shape", "b_shape")
    SCALARS = ("vg0", "eta", "r1_units", "r3_units", "r2_units", "rout_units", "tap_ohm", "vref_source_ohm",
               "meter_ohm", "resolution_v", "dv_prior_v", "dv_prior_sigma_v", "dv_fixed_fraction", "a0_over_b",
               "a0_nominal", "b_nominal", "trim_64_nominal", "vref_load")

    def __init__(self, data):
        if not isinstance(data, dict) or data.get("format") != FORMAT:
            raise TrimError(f"the constants are not of the format '{FORMAT}'")
        for key in self.LISTS:
            values = data.get(key)
            if not isinstance(values, list) or len(values) != len(data.get("temperatures") or []):
                raise TrimError(f"constant '{key}' must be a list, one value a temperature")
            setattr(self, key, [_number(v, f"{key}[{k}]") for k, v in enumerate(values)])
        for key in self.SCALARS:
            if key not in data:
                raise TrimError(f"constant '{key}' is missing")
            setattr(self, key, _number(data[key], key))
        if TRIM_TEMPERATURE not in self.temperatures or len(self.temperatures) < 3:
            raise TrimError("the constants need 27 C and at least three temperatures")
        if not 1.0 < self.vg0 < 1.4 or not 0 < self.eta < 8:
            raise TrimError(f"VBE constants out of range: VG0 {self.vg0}, eta {self.eta}")
        self.index = self.temperatures.index(TRIM_TEMPERATURE)

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.exists():
            raise TrimError(f"no trim constants {path}")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise TrimError(f"garbled trim constants {path}: {error}") from None
        return cls(data)


def constants_from_parameters(parameters, source, corners=(), meter_ohm=10e9, resolution_v=0.2e-3):
    """Constants of the procedure from the typical model parameters.

    The other corners' parameters give the process spread of dV, which the procedure
    weighs against the mismatch offset of the pair and the core mirror.
    """
    from weyref.model import BENCH_TEMPERATURES as TEMPERATURES
    from weyref.model import PAIR_UNITS, R1_UNITS, R2_UNITS, R3_UNITS, ROUT_UNITS, Reference

    model = Reference(parameters)
    points = [model.solve(64, temperature) for temperature in TEMPERATURES]
    here = points[TEMPERATURES.index(TRIM_TEMPERATURE)]
    kelvin = np.array(TEMPERATURES) + KELVIN
    ratio = kelvin / (TRIM_TEMPERATURE + KELVIN)
    vt = BOLTZMANN_OVER_Q * kelvin

    # VBE = VG0 - (VG0 - VBE27) T/T0 - eta VT ln(T/T0), least squares on the model's VBE
    vbe = np.array([point["vbe"] for point in points])
    matrix = np.column_stack([1 - ratio, -vt * np.log(ratio)])
    (vg0, eta), *_ = np.linalg.lstsq(matrix, vbe - here["vbe"] * ratio, rcond=None)

    def shape(key):
        values = [parameters.at(key, t) for t in TEMPERATURES]
        return [v / values[TEMPERATURES.index(TRIM_TEMPERATURE)] for v in values]

    # a mismatch offset of dV stays fixed over temperature, a process departure scales with it
    sigma = parameters.mismatch
    fixed = math.sqrt(sigma["nmos_pair_v"] ** 2 * (1 + 1 / PAIR_UNITS) + 2 * sigma["pmos_mirror_v"] ** 2)
    if not corners:
        raise TrimError("the process spread of dV needs the parameters of the other corners")
    process = max(abs(Reference(corner).solve(64, TRIM_TEMPERATURE)["dv"] / here["dv"] - 1) for corner in corners)
    process *= here["dv"]
    rout_ohm = ROUT_UNITS * parameters.at("unit_ohm", TRIM_TEMPERATURE)
    return {
        "format": FORMAT,
        "generated_by": f"weyref/trim.py --from-parameters, from {source}; do not edit by hand",
        "temperatures": TEMPERATURES,
        "dv_shape": [point["dv"] / here["dv"] for point in points],
        "x_minus_vbe": [point["x"] - point["vbe"] for point in points],
        "a0_shape": shape("a0"),
        "trim_shape": shape("trim_scale"),
        "b_shape": shape("b"),
        "vg0": float(vg0),
        "eta": float(eta),
        "r1_units": R1_UNITS,
        "r3_units": R3_UNITS,
        "r2_units": R2_UNITS,
        "rout_units": ROUT_UNITS,
        "tap_ohm": parameters.tap_ohm,
        "vref_source_ohm": ROUT_UNITS * parameters.at("unit_ohm", 27),
        "meter_ohm": meter_ohm,
        "resolution_v": resolution_v,
        "dv_prior_v": here["dv"],
        "dv_prior_sigma_v": 0.05 * here["dv"],
        "dv_fixed_fraction": fixed**2 / (fixed**2 + process**2),
        "a0_over_b": parameters.at("a0", 27) / parameters.at("b", 27),
        "a0_nominal": parameters.at("a0", 27),
        "b_nominal": parameters.at("b", 27),
        "trim_64_nominal": (parameters.trim[64] - parameters.trim[0]) * parameters.at("trim_scale", 27),
        # the load on VREF that the simulations carry, ngspice's gmin across the trim array's drains
        "vref_load": 1 / (1 + rout_ohm * parameters.vref_conductance_s),
    }


# Readings

def parse_readings(text):
    """Readings from a tester file of 'name = value' lines, in volts or amperes."""
    readings = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        match = re.fullmatch(r"([a-z_0-9]+)\s*=\s*(\S+)", line)
        if match is None:
            raise TrimError(f"unparsed reading on line {number}: {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise TrimError(f"garbled value on line {number}: {line!r}") from None
        if match.group(1) in readings:
            raise TrimError(f"reading {match.group(1)} given twice")
        readings[match.group(1)] = _number(value, match.group(1))
    return readings


def check_readings(readings):
    for name, (low, high) in RANGES.items():
        if name not in readings:
            raise TrimError(f"reading {name} is missing")
        value = _number(readings[name], name)
        if not low <= value <= high:
            raise TrimError(f"reading {name} = {value!r} V lies outside the possible {low} to {high} V")


# TC code

class Estimate:
    """A part's currents and output split, from its 27 C readings."""

    def __init__(self, readings, constants):
        check_readings(readings)
        c = constants
        self.c = c
        load = 1 + (c.tap_ohm + c.vref_source_ohm) / c.meter_ohm
        tap = 1 + c.tap_ohm / c.meter_ohm
        self.vref = {code: readings[f"vref_{code}"] * load for code in READ_CODES}
        vref_a = readings["vref_a_0"] * load
        self.vbe = readings["vbe"] * tap
        vptat = readings["vptat"] * tap
        vsub = readings["vsub"] * tap

        # the b IC part of VREF, and the a IP part at the three codes; b IC is read at code 0,
        # where the trim units, which have no cascode, carry no current that moves with VREF
        self.q = self.vref[0] - vref_a
        self.p = {code: value - self.q for code, value in self.vref.items()}
        if not self.vref[0] < self.vref[64] < self.vref[127]:
            raise TrimError(f"VREF does not rise with the TC code: {self.vref}")
        step = (self.vref[127] - self.vref[0]) / (TC_CODES - 1)
        if not 0.4e-3 < step < 1.2e-3:
            raise TrimError(f"mean TC-trim step of {step * 1e3:.3f} mV is not possible")
        if not 0.1 < self.q < 0.4 or self.p[0] <= 0:
            raise TrimError(f"VREF with b IC switched out ({vref_a:.4f} V) contradicts VREF ({self.vref[0]:.4f} V)")

        # dV from VPTAT, weighed against the design value by what the tester resolves
        weight_read = 1 / c.resolution_v**2
        weight_prior = 1 / c.dv_prior_sigma_v**2
        self.dv = (vptat * weight_read + c.dv_prior_v * weight_prior) / (weight_read + weight_prior)

        # VSUB and the a IP : b IC split must agree with dV and VBE
        ip, ic = self.currents(self.dv, self.vbe + c.x_minus_vbe[c.index])
        vsub_expected = c.r3_units * (ip + ic)
        if abs(vsub - vsub_expected) > VSUB_TOLERANCE:
            raise TrimError(f"VSUB reads {vsub * 1e3:.2f} mV where dV and VBE give {vsub_expected * 1e3:.2f} mV")
        split = (self.p[0] / self.q) / (c.a0_over_b * ip / ic)
        if abs(split - 1) > SPLIT_TOLERANCE:
            raise TrimError(f"the a IP : b IC split read is {split:.3f} times the one dV and VBE give")
        self.ip27, self.ic27 = ip, ic

        # copy gains against the design: a threshold offset's gain error falls as 1/T
        self.b_gain = self.q / (c.rout_units * ic * c.b_nominal * c.vref_load)
        self.a0_gain = self.p[0] / (c.rout_units * ip * c.a0_nominal * c.vref_load)
        self.trim_gain = (self.p[64] - self.p[0]) / (c.rout_units * ip * c.trim_64_nominal * c.vref_load)

    def currents(self, dv, x):
        """IP and IC as volts across one unit segment, from dV = IP (R1 + R3) + IC R3, X = IC (R2 + R3) + IP R3."""
        c = self.c
        r1, r3, r2 = c.r1_units, c.r3_units, c.r2_units
        det = (r1 + r3) * (r2 + r3) - r3 * r3
        return (dv * (r2 + r3) - x * r3) / det, (x * (r1 + r3) - dv * r3) / det

    def p_at(self, code):
        """The a IP part at 27 C, drawn linearly between the codes read."""
        lower, upper = (0, 64) if code <= 64 else (64, 127)
        fraction = (code - lower) / (upper - lower)
        return self.p[lower] + (self.p[upper] - self.p[lower]) * fraction

    def curves(self):
        """VREF over temperature at every code, as rows."""
        c = self.c
        kelvin = np.array(c.temperatures) + KELVIN
        ratio = kelvin / (TRIM_TEMPERATURE + KELVIN)
        vt = BOLTZMANN_OVER_Q * kelvin
        vbe = c.vg0 - (c.vg0 - self.vbe) * ratio - c.eta * vt * np.log(ratio)
        x = vbe + np.array(c.x_minus_vbe)
        # the departure from the design's dV: the fixed share as a mismatch offset, the rest PTAT
        shape = np.array(c.dv_shape)
        departure = self.dv - c.dv_prior_v
        dv = c.dv_prior_v * shape + departure * (c.dv_fixed_fraction + (1 - c.dv_fixed_fraction) * shape)
        ip, ic = self.currents(dv, x)
        ip_shape, ic_shape = ip / ip[c.index], ic / ic[c.index]
        inverse = (TRIM_TEMPERATURE + KELVIN) / kelvin - 1
        a0 = np.array(c.a0_shape) * self.a0_gain**inverse
        b = np.array(c.b_shape) * self.b_gain**inverse
        trim = np.array(c.trim_shape) * self.trim_gain**inverse
        rows = []
        for code in range(TC_CODES):
            p = self.p[0] * a0 + (self.p_at(code) - self.p[0]) * trim
            rows.append(p * ip_shape + self.q * b * ic_shape)
        return np.array(rows)


def box_tc(temperatures, rows):
    spread = rows.max(axis=1) - rows.min(axis=1)
    return spread / (rows.mean(axis=1) * (max(temperatures) - min(temperatures))) * 1e6


def tc_code(readings, constants):
    """The TC code with the least box TC that the readings predict, and that TC."""
    estimate = Estimate(readings, constants)
    tcs = box_tc(constants.temperatures, estimate.curves())
    code = int(np.argmin(tcs))
    return code, float(tcs[code]), estimate


def confirm(code, neighbours, estimate):
    """Check the readings at the code and its neighbours against the three read codes."""
    c = estimate.c
    load = 1 + (c.tap_ohm + c.vref_source_ohm) / c.meter_ohm
    # a reading's own error may hide a step, so the bounds widen with it
    tolerance = max(NEIGHBOUR_TOLERANCE, 6 * c.resolution_v)
    spread = 4 * c.resolution_v
    codes = [k for k in (code - 1, code, code + 1) if 0 <= k < TC_CODES]
    values = []
    for k in codes:
        if k not in neighbours:
            raise TrimError(f"no VREF reading at code {k}")
        value = _number(neighbours[k], f"VREF at code {k}") * load
        expected = estimate.p_at(k) + estimate.q
        if abs(value - expected) > tolerance:
            raise TrimError(f"VREF at code {k} reads {value:.5f} V where the codes read give {expected:.5f} V")
        values.append(value)
    steps = np.diff(values)
    if np.any(steps <= -spread) or np.any(steps > 2e-3 + spread):
        raise TrimError(f"VREF steps around code {code} are not possible: {steps * 1e3} mV")


# Bias code

def bias_code(current_0, current_15, target=TARGET_IBIAS):
    """The bias code whose IBIAS lies nearest the target, from IBIAS read at codes 0 and 15.

    IBIAS is (14 + code)/21 of the code-7 current, so it rises linearly with the code.
    """
    low = _number(current_0, "IBIAS at bias code 0")
    high = _number(current_15, "IBIAS at bias code 15")
    if not 3e-9 < low < 60e-9 or not 3e-9 < high < 90e-9:
        raise TrimError(f"IBIAS readings {low!r} A and {high!r} A are not possible")
    if not 0.85 * 29 / 14 < high / low < 1.15 * 29 / 14:
        raise TrimError(f"IBIAS at code 15 over code 0 is {high / low:.3f}, where the array gives {29 / 14:.3f}")
    step = (high - low) / (BIAS_CODES - 1)
    code = round((target - low) / step)
    return min(max(code, 0), BIAS_CODES - 1)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("readings", nargs="?", help="tester readings, 'name = value' lines")
    parser.add_argument("--constants", type=Path, default=CONSTANTS_FILE)
    parser.add_argument("--from-parameters", type=Path, nargs="+", metavar="FILE",
                        help="write constants from the typical model parameter file, then those of the other corners")
    arguments = parser.parse_args()
    try:
        if arguments.from_parameters:
            from weyref.model import Parameters

            parameters, *corners = [Parameters.load(path) for path in arguments.from_parameters]
            names = ", ".join(p.corner for p in [parameters, *corners])
            data = constants_from_parameters(parameters, f"the model parameters at {names}", corners)
            arguments.constants.write_text(json.dumps(data, indent=1) + "\n")
            print(f"wrote {arguments.constants}")
            return 0
        if not arguments.readings:
            raise TrimError("no readings given")
        constants = Constants.load(arguments.constants)
        readings = parse_readings(Path(arguments.readings).read_text())
        code, tc, estimate = tc_code(readings, constants)
        print(f"tc_code = {code}")
        print(f"predicted_tc_ppm = {tc:.2f}")

        # confirm against VREF read at the code and its neighbours, once they are in the file
        neighbours = {int(name[len("vref_at_"):]): value for name, value in readings.items() if name.startswith("vref_at_")}
        if neighbours:
            confirm(code, neighbours, estimate)
            print("neighbours = confirmed")
        else:
            print(f"read VREF at codes {code - 1} to {code + 1} and give them as vref_at_CODE lines to confirm")
        if "ibias_0" in readings and "ibias_15" in readings:
            print(f"bias_code = {bias_code(readings['ibias_0'], readings['ibias_15'])}")
    except (TrimError, OSError) as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
