"""Model of the reference: errors, trim yield and noise."""

import json
import math
import numbers
from pathlib import Path

import numpy as np

from weyref.measure import box_tc_ppm

# string in unit segments: R1, R3 (two units in parallel), R2, ROUT
R1_UNITS = 5
R3_UNITS = 0.5
R2_UNITS = 38
ROUT_UNITS = 18
PAIR_UNITS = 8

TC_CODES = 128
TC_BITS = 7
BIAS_CODES = 16
TEMPERATURES = list(range(0, 71, 5))
# block benches add the trim temperature
BENCH_TEMPERATURES = sorted(set(TEMPERATURES) | {27})
TRIM_TEMPERATURE = 27
KELVIN = 273.15
BOLTZMANN_OVER_Q = 8.617333262e-5

# units of each switched bias-trim bit on top of the 14 fixed ones, and the TC-trim bit units
BIAS_FIXED_UNITS = 14
TRIM_FOLD_UNITS = 4

FORMAT = "weyref model parameters 1"


class ModelError(ValueError):
    """Model parameters that are missing, garbled or out of range."""


def thermal_voltage(temperature):
    return BOLTZMANN_OVER_Q * (temperature + KELVIN)


# Parameter file

PER_TEMPERATURE = ("unit_ohm", "dv_at_ref", "dv_per_ln_ip", "a0", "b", "x_at_ref", "x_per_ln_ip", "vbe_at_ref", "vbe_per_ln_ip", "trim_scale")
SCALARS = ("vdd", "ip_ref_a", "ip_ref_v", "tap_ohm", "vref_source_units", "vref_conductance_s")
MISMATCH = ("pmos_mirror_v", "nmos_pair_v", "amp_input_v", "amp_load_v", "trim_unit_v", "fold_unit_v", "bias_unit_v", "string_unit", "pnp_v", "pmos_mirror_nvt_v", "trim_unit_nvt_v", "fold_unit_nvt_v", "bias_unit_nvt_v")


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ModelError(f"{where} is not a finite number: {value!r}")
    return float(value)


def _numbers(values, where, length):
    if not isinstance(values, list) or len(values) != length:
        raise ModelError(f"{where} must be a list of {length} numbers")
    return [_number(value, f"{where}[{k}]") for k, value in enumerate(values)]


class Parameters:
    """Block-bench figures of one corner, as the model's equations use them.

    Currents of the string are carried in volts across one unit segment (ip = IP * Ru),
    so that the string's ratios, not its sheet resistance, set VREF.
    """

    def __init__(self, data):
        if not isinstance(data, dict):
            raise ModelError("the parameter file holds no table")
        if data.get("format") != FORMAT:
            raise ModelError(f"the parameter file is not of the format '{FORMAT}'")
        for key in ("corner", "source"):
            if not isinstance(data.get(key), str):
                raise ModelError(f"parameter '{key}' is missing")
        self.corner = data["corner"]
        self.source = data["source"]
        self.temperatures = _numbers(data.get("temperatures"), "temperatures", len(data.get("temperatures") or []))
        if len(self.temperatures) < 3 or TRIM_TEMPERATURE not in self.temperatures:
            raise ModelError("the parameters need at least three temperatures, 27 C among them")
        if sorted(self.temperatures) != self.temperatures:
            raise ModelError("temperatures must rise")
        count = len(self.temperatures)
        for key in PER_TEMPERATURE:
            setattr(self, key, _numbers(data.get(key), key, count))
        for key in SCALARS:
            if key not in data:
                raise ModelError(f"parameter '{key}' is missing")
            setattr(self, key, _number(data[key], key))
        self.trim = _numbers(data.get("trim"), "trim", TC_CODES)
        self.bias_ip = _numbers(data.get("bias_ip"), "bias_ip", BIAS_CODES)
        self.bias_ic = _numbers(data.get("bias_ic"), "bias_ic", BIAS_CODES)
        mismatch = data.get("mismatch")
        if not isinstance(mismatch, dict):
            raise ModelError("parameter 'mismatch' is missing")
        self.mismatch = {key: _number(mismatch.get(key), f"mismatch.{key}") for key in MISMATCH}

        # physical ranges, so that a unit slip in a file is caught
        checks = [
            ("unit_ohm", 1e5, 5e6),
            ("dv_at_ref", 0.02, 0.15),
            ("a0", 0.8, 1.2),
            ("b", 0.8, 1.2),
            ("x_at_ref", 0.3, 0.9),
            ("vbe_at_ref", 0.3, 0.9),
            ("trim_scale", 0.8, 1.2),
        ]
        for key, low, high in checks:
            for value in getattr(self, key):
                if not low <= value <= high:
                    raise ModelError(f"{key} = {value!r} lies outside {low} to {high}")
        if not 1e-9 <= self.ip_ref_a <= 1e-7 or not 1e-3 <= self.ip_ref_v <= 0.1:
            raise ModelError("reference current out of range")
        if not 0 <= self.vref_conductance_s < 1e-9:
            raise ModelError(f"VREF load conductance {self.vref_conductance_s!r} S is out of range")
        if abs(self.trim[0]) > 0.01:
            raise ModelError(f"trim ratio at code 0 = {self.trim[0]!r} is more than leakage")
        if not 0.1 < self.trim[-1] < 1.0:
            raise ModelError(f"trim ratio at code 127 = {self.trim[-1]!r} is out of range")

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.exists():
            raise ModelError(f"no parameter file {path}")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ModelError(f"garbled parameter file {path}: {error}") from None
        return cls(data)

    def at(self, key, temperature):
        """A per-temperature parameter, interpolated linearly between bench temperatures."""
        values = getattr(self, key)
        if not self.temperatures[0] <= temperature <= self.temperatures[-1]:
            raise ModelError(f"{temperature} C lies outside the bench temperatures")
        return float(np.interp(temperature, self.temperatures, values))


# Errors of one part

class Part:
    """Errors of one part, each as the model's equations take it.

    Copy errors are threshold offsets (V); in weak inversion a current copy moves by
    exp(offset / (n VT)), so its error falls as 1/T.
    """

    def __init__(self, dv_offset=0.0, x_offset=0.0, pnp_offset=0.0, a0_offset=0.0, b_offset=0.0,
                 trim_units=None, fold_offset=0.0, bias_units=None, string=None, nvt_mirror=None, nvt_trim=None,
                 nvt_fold=None, nvt_bias=None):
        self.dv_offset = dv_offset
        self.x_offset = x_offset
        self.pnp_offset = pnp_offset
        self.a0_offset = a0_offset
        self.b_offset = b_offset
        self.trim_units = trim_units
        self.fold_offset = fold_offset
        self.bias_units = bias_units
        self.string = string or {"r1": R1_UNITS, "r3": R3_UNITS, "r2": R2_UNITS, "rout": ROUT_UNITS}
        self.nvt_mirror = nvt_mirror
        self.nvt_trim = nvt_trim
        self.nvt_fold = nvt_fold
        self.nvt_bias = nvt_bias


NOMINAL = Part()


def copy_gain(offset, nvt_27, temperature):
    """Current gain of a copy whose threshold is offset, n VT scaled from 27 C."""
    if offset == 0.0:
        return 1.0
    nvt = nvt_27 * (temperature + KELVIN) / (TRIM_TEMPERATURE + KELVIN)
    return math.exp(-offset / nvt)


# Equations of the reference

class Reference:
    """The architecture's equations with one corner's parameters:

        dV   = IP (R1 + R3) + IC R3
        X    = IC (R2 + R3) + IP R3,     X = VBE + offset
        VREF = ROUT (a IP + b IC)
    """

    def __init__(self, parameters, part=NOMINAL):
        self.p = parameters
        self.part = part
        self._trim = {}
        self._currents = {}

    def trim_ratios(self, temperature):
        """Trim-array current over IP at every TC code."""
        cached = self._trim.get(temperature)
        if cached is not None:
            return cached
        p, part = self.p, self.part
        scale = p.at("trim_scale", temperature)
        if part.trim_units is None:
            ratios = np.array(p.trim) * scale
        else:
            bits = []
            for bit in range(TC_BITS):
                gains = [copy_gain(offset, part.nvt_trim, temperature) for offset in part.trim_units[bit]]
                bits.append((p.trim[1 << bit] - p.trim[0]) * sum(gains) / len(gains))
            codes = np.arange(TC_CODES)
            ratios = sum(bits[bit] * ((codes >> bit) & 1) for bit in range(TC_BITS))
            ratios = (p.trim[0] + ratios) * scale * copy_gain(part.fold_offset, part.nvt_fold, temperature)
        self._trim[temperature] = ratios
        return ratios

    def currents(self, temperature):
        """IP and IC (as volts across one unit segment) and the loop's voltages at a temperature."""
        cached = self._currents.get(temperature)
        if cached is not None:
            return cached
        p, part = self.p, self.part
        string = part.string
        unit_ohm = p.at("unit_ohm", temperature)
        dv_ref = p.at("dv_at_ref", temperature) + part.dv_offset
        dv_slope = p.at("dv_per_ln_ip", temperature)
        x_ref = p.at("x_at_ref", temperature) + part.x_offset + part.pnp_offset
        x_slope = p.at("x_per_ln_ip", temperature)

        # pair and forcing loop, solved by fixed point on the weak log terms
        r1, r3, r2 = string["r1"], string["r3"], string["r2"]
        det = (r1 + r3) * (r2 + r3) - r3 * r3
        ip, ic = p.ip_ref_v, p.ip_ref_v
        for _ in range(60):
            dv = dv_ref + dv_slope * math.log(ip / p.ip_ref_v)
            x = x_ref + x_slope * math.log(ip / unit_ohm / p.ip_ref_a)
            ip_new = (dv * (r2 + r3) - x * r3) / det
            ic_new = (x * (r1 + r3) - dv * r3) / det
            if ip_new <= 0 or ic_new <= 0:
                raise ModelError(f"no conducting solution at {temperature} C")
            done = abs(ip_new - ip) < 1e-13 and abs(ic_new - ic) < 1e-13
            ip, ic = ip_new, ic_new
            if done:
                break
        else:
            raise ModelError(f"the equations did not converge at {temperature} C")
        vbe = p.at("vbe_at_ref", temperature) + part.pnp_offset + p.at("vbe_per_ln_ip", temperature) * math.log(
            ip / unit_ohm / p.ip_ref_a
        )
        result = {
            "ip_v": ip,
            "ic_v": ic,
            "unit_ohm": unit_ohm,
            "dv": dv,
            "x": x,
            "vbe": vbe,
            "a0": p.at("a0", temperature) * copy_gain(part.a0_offset, part.nvt_mirror, temperature),
            "b": p.at("b", temperature) * copy_gain(part.b_offset, part.nvt_mirror, temperature),
        }
        self._currents[temperature] = result
        return result

    def solve(self, code, temperature, bias_code=7):
        if not 0 <= code < TC_CODES or int(code) != code:
            raise ModelError(f"TC code {code!r} is not a code")
        point = self.currents(temperature)
        string = self.part.string
        ip, ic, unit_ohm = point["ip_v"], point["ic_v"], point["unit_ohm"]
        a = point["a0"] + self.trim_ratios(temperature)[code]
        # the conductance on VREF draws its share of the output current
        divider = 1 + string["rout"] * unit_ohm * self.p.vref_conductance_s
        return {
            "ip": ip / unit_ohm,
            "ic": ic / unit_ohm,
            "dv": point["dv"],
            "x": point["x"],
            "vbe": point["vbe"],
            "vsub": string["r3"] * (ip + ic),
            "vptat": string["r3"] * (ip + ic) + string["r1"] * ip,
            "vref": string["rout"] * (a * ip + point["b"] * ic) / divider,
            "vref_a": string["rout"] * a * ip / divider,
            "ibias": self.ibias(bias_code, ip / unit_ohm, ic / unit_ohm, temperature),
            "source_ohm": string["rout"] * unit_ohm,
        }

    def vref_table(self, temperatures=TEMPERATURES):
        """VREF at every code (rows) and temperature (columns)."""
        columns = []
        for temperature in temperatures:
            point = self.currents(temperature)
            a = point["a0"] + self.trim_ratios(temperature)
            divider = 1 + self.part.string["rout"] * point["unit_ohm"] * self.p.vref_conductance_s
            columns.append(self.part.string["rout"] * (a * point["ip_v"] + point["b"] * point["ic_v"]) / divider)
        return np.column_stack(columns)

    def ibias(self, bias_code, ip, ic, temperature):
        if not 0 <= bias_code < BIAS_CODES or int(bias_code) != bias_code:
            raise ModelError(f"bias code {bias_code!r} is not a code")
        p, part = self.p, self.part
        nominal = p.bias_ip[bias_code] * ip + p.bias_ic[bias_code] * ic
        if part.bias_units is None:
            return nominal
        units = [u for bit in range(4) if bias_code >> bit & 1 for u in part.bias_units[bit]]
        units += part.bias_units[4]
        gains = [copy_gain(offset, part.nvt_bias, temperature) for offset in units]
        return nominal * sum(gains) / len(gains)

    def vref_curve(self, code, temperatures=TEMPERATURES):
        return [self.solve(code, temperature)["vref"] for temperature in temperatures]

    def box_tc(self, code, temperatures=TEMPERATURES):
        return box_tc_ppm(temperatures, self.vref_curve(code, temperatures))

    def box_tcs(self, temperatures=TEMPERATURES):
        """Box TC of every code."""
        table = self.vref_table(temperatures)
        spread = table.max(axis=1) - table.min(axis=1)
        return spread / (table.mean(axis=1) * (max(temperatures) - min(temperatures))) * 1e6

    def least_tc_code(self, temperatures=TEMPERATURES):
        """The code with the least box TC, by a full search."""
        return int(np.argmin(self.box_tcs(temperatures)))

    def trim_steps(self):
        """VREF at every TC code at 27 C, with the largest step and the 63 to 64 carry."""
        vref = self.vref_table([TRIM_TEMPERATURE])[:, 0]
        steps = np.diff(vref)
        return {
            "vref": list(vref),
            "step_max_mv": float(np.abs(steps).max() * 1e3),
            "carry_step_mv": float(abs(steps[63]) * 1e3),
            "span_down_mv": float((vref[64] - vref[0]) * 1e3),
            "span_up_mv": float((vref[127] - vref[64]) * 1e3),
        }


# Tester readings of a part

def part_readings(reference, rng=None, resolution_v=0.0, meter_ohm=10e9, codes=(0, 64, 127)):
    """27 C readings of a part on TEST, through the tap strings and the meter.

    A reading is the node voltage divided down by the meter against the tap and the
    node's own source resistance, plus the tester's reading error.
    """
    p = reference.p

    def read(value, source_ohm):
        loaded = value * meter_ohm / (meter_ohm + p.tap_ohm + source_ohm)
        if rng is not None and resolution_v > 0:
            loaded += rng.normal(0.0, resolution_v)
        return loaded

    readings = {}
    for code in codes:
        point = reference.solve(code, TRIM_TEMPERATURE)
        readings[f"vref_{code}"] = read(point["vref"], point["source_ohm"])
    point = reference.solve(0, TRIM_TEMPERATURE)
    readings["vref_a_0"] = read(point["vref_a"], point["source_ohm"])
    point = reference.solve(64, TRIM_TEMPERATURE)
    readings["vbe"] = read(point["vbe"], 0.0)
    readings["vptat"] = read(point["vptat"], 0.0)
    readings["vsub"] = read(point["vsub"], 0.0)
    return readings


# Monte Carlo

def draw_part(parameters, rng):
    """One part with every copy, pair, amplifier, trim and string error drawn."""
    sigma = parameters.mismatch
    vt_27 = thermal_voltage(TRIM_TEMPERATURE)

    def offset(name, units_a=1, units_b=1):
        # difference of two devices of units_a and units_b unit areas
        return rng.normal(0.0, sigma[name] * math.sqrt(1 / units_a + 1 / units_b))

    string_units = 1 + rng.normal(0.0, sigma["string_unit"], size=R1_UNITS + 2 + R2_UNITS + ROUT_UNITS)
    r1 = float(string_units[:R1_UNITS].sum())
    r3a, r3b = string_units[R1_UNITS : R1_UNITS + 2]
    r3 = float(1 / (1 / r3a + 1 / r3b))
    r2 = float(string_units[R1_UNITS + 2 : R1_UNITS + 2 + R2_UNITS].sum())
    rout = float(string_units[R1_UNITS + 2 + R2_UNITS :].sum())

    trim_units = [list(rng.normal(0.0, sigma["trim_unit_v"], size=1 << bit)) for bit in range(TC_BITS)]
    bias_units = [list(rng.normal(0.0, sigma["bias_unit_v"], size=1 << bit)) for bit in range(4)]
    bias_units.append(list(rng.normal(0.0, sigma["bias_unit_v"], size=BIAS_FIXED_UNITS)))
    return Part(
        # pair (one unit against eight) and the core mirror that sets their current ratio
        dv_offset=offset("nmos_pair_v", 1, PAIR_UNITS) + offset("pmos_mirror_v"),
        x_offset=offset("amp_input_v") + offset("amp_load_v"),
        # a bias copy error moves VBE by VT ln(gain), the copy's offset over n
        pnp_offset=rng.normal(0.0, sigma["pnp_v"]) + offset("pmos_mirror_v") * vt_27 / sigma["pmos_mirror_nvt_v"],
        a0_offset=offset("pmos_mirror_v"),
        b_offset=offset("pmos_mirror_v"),
        trim_units=trim_units,
        fold_offset=offset("fold_unit_v", TRIM_FOLD_UNITS, 1) + offset("pmos_mirror_v"),
        bias_units=bias_units,
        string={"r1": r1, "r3": r3, "r2": r2, "rout": rout},
        nvt_mirror=sigma["pmos_mirror_nvt_v"],
        nvt_trim=sigma["trim_unit_nvt_v"],
        nvt_fold=sigma["fold_unit_nvt_v"],
        nvt_bias=sigma["bias_unit_nvt_v"],
    )


def trim_yield(parameters, constants, parts, seed, resolution_v=None, current_resolution=0.002):
    """Trim every drawn part with the procedure and collect its TC, steps and IBIAS error."""
    from weyref import trim

    if resolution_v is None:
        resolution_v = constants.resolution_v
    rng = np.random.default_rng(seed)
    tcs, own_tcs, code_errors, step_max, carry, ibias_error, failed = [], [], [], [], [], [], []
    for index in range(parts):
        part = draw_part(parameters, rng)
        reference = Reference(parameters, part)

        # 27 C readings through TEST, the procedure's pick and its check on the neighbours
        readings = part_readings(reference, rng, resolution_v, constants.meter_ohm)
        try:
            code, _, estimate = trim.tc_code(readings, constants)
            neighbours = {}
            for k in (code - 1, code, code + 1):
                if 0 <= k < TC_CODES:
                    point = reference.solve(k, TRIM_TEMPERATURE)
                    loaded = point["vref"] * constants.meter_ohm / (constants.meter_ohm + parameters.tap_ohm + point["source_ohm"])
                    neighbours[k] = loaded + rng.normal(0.0, resolution_v)
            trim.confirm(code, neighbours, estimate)
        except trim.TrimError as error:
            failed.append(f"part {index}: {error}")
            continue

        # TC at the picked code against the part's own least-TC code
        table_tcs = reference.box_tcs()
        own = int(np.argmin(table_tcs))
        tcs.append(float(table_tcs[code]))
        own_tcs.append(float(table_tcs[own]))
        code_errors.append(abs(code - own))
        steps = reference.trim_steps()
        step_max.append(steps["step_max_mv"])
        carry.append(steps["carry_step_mv"])

        # bias code from IBIAS read at codes 0 and 15
        low = reference.solve(code, TRIM_TEMPERATURE, 0)["ibias"] * (1 + rng.normal(0.0, current_resolution))
        high = reference.solve(code, TRIM_TEMPERATURE, 15)["ibias"] * (1 + rng.normal(0.0, current_resolution))
        bias = trim.bias_code(low, high)
        ibias = reference.solve(code, TRIM_TEMPERATURE, bias)["ibias"]
        ibias_error.append(abs(ibias / trim.TARGET_IBIAS - 1) * 100)

    tcs = np.array(tcs)
    lines = [f"trim yield on {parts} model parts, seed {seed}, reading error {resolution_v * 1e3:g} mV rms"]
    lines += [f"procedure stopped: {message}" for message in failed]
    if len(tcs) == 0:
        raise ModelError("the procedure trimmed no part")
    figures = {
        "yield_75_pct": 100 * float(np.sum(tcs <= 75)) / parts,
        "yield_40_pct": 100 * float(np.sum(tcs <= 40)) / parts,
        "trimmed_parts": float(len(tcs)),
        "tc_median_ppm": float(np.median(tcs)),
        "tc_p95_ppm": float(np.percentile(tcs, 95)),
        "tc_max_ppm": float(tcs.max()),
        "own_tc_max_ppm": float(max(own_tcs)),
        "code_error_max": float(max(code_errors)),
        "code_error_mean": float(np.mean(code_errors)),
        "ibias_error_max_pct": float(max(ibias_error)),
        "step_max_median_mv": float(np.median(step_max)),
        "step_max_p95_mv": float(np.percentile(step_max, 95)),
        "step_max_max_mv": float(max(step_max)),
        "step_over_0p8_pct": 100 * float(np.sum(np.array(step_max) > 0.8)) / len(step_max),
        "carry_p95_mv": float(np.percentile(carry, 95)),
        "carry_max_mv": float(max(carry)),
    }
    return {"figures": figures, "lines": lines}
