"""Output noise of the whole reference, an estimate from .noise."""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import ac  # noqa: E402
import post  # noqa: E402
from tc import (  # noqa: E402
    RAMP_ATTEMPTS,
    RAMP_SEGMENTS,
    RAMP_STOP,
    UNIT_LENGTH,
    UNIT_WIDTH,
    Point,
    Simulator,
    check_conducting,
    leaf_cells,
    point_report,
    restore_coefficient,
)
from weyref.measure import MeasureError, read_figures  # noqa: E402
from weyref.resistor import kit_coefficients  # noqa: E402

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# Sweep, band and spot frequencies
POINTS_PER_DECADE = 20
SWEEP = (0.1, 1e3)
BAND = (0.1, 10.0)
SPOTS = (1.0, 10.0)

# Default codes; the test select stays at the fixture's 000
TC_CODE = 64
BIAS_CODE = 7

# Lone-segment check
SEGMENT_CURRENT = 100e-9
SEGMENT_TOLERANCE = 0.01

# The noise analysis solves its own operating point, so the drain current of the IBIAS
# load, which keeps its operating state, is held to the checked point's IBIAS. The supply
# current can't serve: after an AC or noise analysis @vsup[i] reads a small-signal value.
IBIAS_LOAD = "@m.xibiasload.msky130_fd_pr__nfet_01v8[id]"
OPERATING_POINT_AGREEMENT = 1e-3

STRING_PREFIX = "rstring_"
SPECTRUM_RAW = "noise_spectrum.raw"
SPECTRUM_CSV = "noise_spectrum.csv"

# One summary a point keeps every generator's contribution in the noise1 plot
SWEEP_CARD = f"dec {POINTS_PER_DECADE} {SWEEP[0]:g} {SWEEP[1]:g} 1"
WRITE_SPECTRUM = f"setplot noise1\nset filetype=ascii\nwrite {SPECTRUM_RAW}"


class NodeWindow(ac.Bench):
    """Nodes that judge the end of a re-solve ramp."""

    name = "noise"
    strings = {"vsub": "xdut.vsub", "vptat": "xdut.vptat", "x": "xdut.x"}


class NoiseSimulator(Simulator):
    """The tc bench's simulator, with the supply given by the caller."""

    def __init__(self, folder, header, netlist, coefficients, vdd):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.coefficients = coefficients
        self.vdd = vdd
        self.hints = {}
        self.resolved = []
        self.tester = ""


def corner_temperature(header):
    """The temperature that a simulation header sets with .temp, in degrees C."""
    found = re.findall(r"^\s*\.temp\s+(\S+)\s*$", header, re.I | re.M)
    if len(found) != 1:
        raise MeasureError(f"the header sets {len(found)} temperatures, expected one .temp line")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"unparsed temperature {found[0]!r} in the header") from None


def segment_width(model, parameters, line):
    if "w" in parameters:
        return parameters["w"]
    match = re.fullmatch(r"sky130_fd_pr__res_xhigh_po_(\d+)p(\d+)", model)
    if match is None:
        raise MeasureError(f"no width on resistor line: {line}")
    return float(f"{match.group(1)}.{match.group(2)}")


def add_string_noise(netlist, coefficients, temperature):
    """A copy of the netlist with the thermal noise of every res_xhigh_po body added.

    The kit's body is a behavioural resistor and is silent in .noise, while its heads
    are not. Each body's 4kT·Rbody is therefore added as a Norton current across its
    whole segment: a private resistor of Rbody to ground drives a VCCS of 1/Rseg, which
    injects 4kT·Rbody/Rseg² and loads no node. Segments whose ends are shorted are left out.
    """
    lines = netlist.splitlines()
    out = []
    count = 0
    for number, line in enumerate(lines):
        out.append(line)
        fields = line.split()
        if len(fields) < 5 or line.lstrip().startswith(("*", ".", "+")):
            continue
        model = fields[4].lower()
        if not model.startswith("sky130_fd_pr__res_xhigh_po"):
            continue
        if number + 1 < len(lines) and lines[number + 1].lstrip().startswith("+"):
            raise MeasureError(f"resistor line continued on the next line: {line}")

        # read the segment's size
        name, first, second = fields[0].lower(), fields[1], fields[2]
        parameters = {}
        for field in fields[5:]:
            match = re.fullmatch(r"(\w+)=([0-9.eE+-]+)", field)
            if match is None:
                raise MeasureError(f"unparsed field {field!r} on resistor line: {line}")
            parameters[match.group(1).lower()] = float(match.group(2))
        unknown = set(parameters) - {"w", "l", "mult"}
        if unknown or "l" not in parameters:
            raise MeasureError(f"resistor line needs l= and holds only w=, l= and mult=: {line}")
        if first.lower() == second.lower():
            continue
        width = segment_width(model, parameters, line)
        length = parameters["l"]
        mult = parameters.get("mult", 1.0)

        # split the kit's resistance into heads and body; a zero-length body leaves the heads
        segment = coefficients.segment_resistance(width, length, temperature) / mult
        heads = coefficients.segment_resistance(width, coefficients.length_offset, temperature) / mult
        body = segment - heads
        if not segment > heads > 0:
            raise MeasureError(f"no body resistance on resistor line: {line}")
        out.append(f"{STRING_PREFIX}{name} string_{name} 0 {body:.9g}")
        out.append(f"gstring_{name} {first} {second} string_{name} 0 {1 / segment:.9g}")
        count += 1
    if count == 0:
        raise MeasureError("the netlist holds no res_xhigh_po segment")
    return "\n".join(out) + "\n", count


def band_rms(frequency, density, low=BAND[0], high=BAND[1]):
    """Root of the integrated power of a density in V/rtHz from low to high.

    The power times frequency is integrated by trapezoids over ln f, which is exact for
    a 1/f density and reads a white one about 0.1 % high at 20 points a decade.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape:
        raise MeasureError("frequency and density differ in length")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(density)):
        raise MeasureError("frequency or density is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency is not positive and increasing")
    if np.any(density < 0):
        raise MeasureError("negative noise density")
    inside = (frequency >= low * (1 - 1e-6)) & (frequency <= high * (1 + 1e-6))
    band = frequency[inside]
    if band.size < 2 or abs(band[0] / low - 1) > 1e-6 or abs(band[-1] / high - 1) > 1e-6:
        raise MeasureError(f"the sweep does not cover {low:g} to {high:g} Hz with points at both ends")
    power = density[inside] ** 2 * band
    logarithm = np.log(band)
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) * np.diff(logarithm)) / 2))


def spot_density(frequency, density, at):
    """A density at one frequency, interpolated log-log between sweep points."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if not frequency[0] * (1 - 1e-6) <= at <= frequency[-1] * (1 + 1e-6):
        raise MeasureError(f"{at:g} Hz lies outside the sweep")
    if np.any(density <= 0):
        raise MeasureError("noise density is not positive")
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(density))))


def read_spectrum(path):
    """Frequency, total density and added string density of a .noise record, in V/rtHz.

    The record is the ASCII raw file of ngspice's noise1 plot written with one summary a
    point, so that it holds the contribution of every noise generator.
    """
    names, rows = ac.read_raw(path)
    if names[0] != "frequency":
        raise MeasureError(f"{path}: the first variable is {names[0]!r}, not frequency")
    if "onoise_spectrum" not in names:
        raise MeasureError(f"{path}: no onoise_spectrum")
    frequency = rows[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency is not positive and increasing")
    total = rows[:, names.index("onoise_spectrum")]

    # sum the powers of the added string sources
    pattern = re.compile(rf"onoise_(?:r\.\S+\.)?{STRING_PREFIX}\S+_thermal")
    columns = [k for k, name in enumerate(names) if pattern.fullmatch(name)]
    if not columns:
        raise MeasureError(f"{path}: no contribution of the added string sources")
    string = np.sqrt(np.sum(rows[:, columns] ** 2, axis=1))
    if np.any(total <= 0) or np.any(string > total * (1 + 1e-9)):
        raise MeasureError(f"{path}: the string sources give more noise than the total")
    return frequency, total, string, len(columns)


def write_spectrum_csv(path, frequency, total, mos):
    lines = ["frequency_hz,total_nv_rthz,mos_nv_rthz"]
    lines += [f"{f:.6g},{t * 1e9:.6g},{m * 1e9:.6g}" for f, t, m in zip(frequency, total, mos, strict=True)]
    Path(path).write_text("\n".join(lines) + "\n")


def run_deck(folder, name, text):
    """Run one deck of this bench and return its output, failing on an ngspice error."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    print(f"running {deck.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=900)
    output = result.stdout + result.stderr
    log.write_text(output)
    post.check_deck_log(log)
    if result.returncode != 0 or re.search(r"^\s*error", output, re.I | re.M):
        raise MeasureError(f"ngspice failed on {deck.name}; see {log}")
    return output


def segment_check(simulator, temperature):
    """A lone unit segment with its added source, against 4kTR of the kit's resistance.

    Returns the errors of the simulated resistance and of the noise power, in percent.
    """
    coefficients = simulator.coefficients
    folder = simulator.folder
    line = f"xseg a 0 0 sky130_fd_pr__res_xhigh_po w={UNIT_WIDTH} l={UNIT_LENGTH}"
    noisy, _ = add_string_noise(line, coefficients, temperature)
    netlist, _ = restore_coefficient(noisy, coefficients.length_offset)
    text = (
        "* lone res_xhigh_po unit segment with its added body noise\n"
        f".include {simulator.header}\n.param rfactor=1\n{netlist}"
        f"iseg 0 a dc {SEGMENT_CURRENT:g} ac 1\n.options sparse num_threads=1\n"
        ".control\n"
        f"alterparam rfactor = {coefficients.body_factor(temperature):.9f}\nreset\noption temp = {temperature:g}\n"
        "op\n"
        'echo "segment_v = $&v(a)"\n'
        f"noise v(a) iseg {SWEEP_CARD}\n{WRITE_SPECTRUM}\n"
        ".endc\n.end\n"
    )
    (folder / SPECTRUM_RAW).unlink(missing_ok=True)
    figures = read_figures(run_deck(folder, "segment_noise", text))
    if "segment_v" not in figures:
        raise MeasureError("the lone segment printed no voltage")
    frequency, total, string, count = read_spectrum(folder / SPECTRUM_RAW)
    if count != 1:
        raise MeasureError(f"the lone segment shows {count} added sources, expected one")

    resistance = coefficients.segment_resistance(UNIT_WIDTH, UNIT_LENGTH, temperature)
    simulated = figures["segment_v"] / SEGMENT_CURRENT
    expected = 4 * BOLTZMANN * (temperature + ZERO_CELSIUS) * resistance
    power = total**2
    heads = float(np.mean(power - string**2))
    resistance_error = 100 * abs(simulated / resistance - 1)
    noise_error = 100 * float(np.max(np.abs(power / expected - 1)))
    power = float(np.mean(power))
    print(
        f"lone segment at {temperature:g} C: {simulated / 1e3:.3f} kOhm simulated, {resistance / 1e3:.3f} kOhm from the kit, "
        f"{math.sqrt(power) * 1e9:.3f} nV/rtHz with the added source, {math.sqrt(expected) * 1e9:.3f} from 4kTR, "
        f"{math.sqrt(heads) * 1e9:.3f} from its heads alone"
    )
    if resistance_error > 100 * SEGMENT_TOLERANCE:
        raise MeasureError(f"the lone segment's resistance is {resistance_error:.3f} % off the kit's")
    if noise_error > 100 * SEGMENT_TOLERANCE:
        raise MeasureError(f"the lone segment's noise power is {noise_error:.3f} % off 4kTR")
    return resistance_error, noise_error


def noise_body(point):
    return (
        f"{point.setup()}\nop\n{point_report(point.key, True)}\n"
        f"noise v(vref) vsup {SWEEP_CARD}\n"
        f'echo "noise_ibias_{point.key} = $&{IBIAS_LOAD}"\n'
        f"{WRITE_SPECTRUM}"
    )


def run_noise(simulator, name, point):
    """Figures of one noise deck, its operating point checked for conduction.

    The noise analysis solves its operating point again, so it must carry the same
    IBIAS as the checked one.
    """
    (simulator.folder / SPECTRUM_RAW).unlink(missing_ok=True)
    figures = simulator.run(name, noise_body(point), supply_line(simulator.vdd))
    post.check_deck_log(simulator.folder / f"{name}.log")
    vref = check_conducting(figures, point.key)
    ibias = figures[f"ibias_{point.key}"]
    noise_ibias = figures.get(f"noise_ibias_{point.key}", math.nan)
    if not abs(noise_ibias / ibias - 1) <= OPERATING_POINT_AGREEMENT:
        raise MeasureError(
            f"{name}: the noise analysis solved another point, IBIAS {noise_ibias * 1e9:.4f} nA against {ibias * 1e9:.4f} nA"
        )
    return vref, figures


def supply_line(vdd):
    # name the solver, because KLU stops .noise
    return f"vsup vsup 0 dc {vdd:g} ac 1\n.options sparse"


def hinted_noise(simulator, point):
    """VREF of the noise deck solved from the node hints, or None on a false point."""
    try:
        vref, _ = run_noise(simulator, "noise", point)
        return vref
    except MeasureError as error:
        print(f"false DC point ({error}); solving it from a supply ramp")
        return None


def resolved_noise(simulator, point):
    """VREF of the noise deck solved from the settled end of a supply ramp from zero.

    Every node voltage at the ramp's end becomes a hint. The ramps of the tc bench are
    tried in turn, and the point fails when none gives a conducting noise deck.
    """
    folder = simulator.folder
    raw = folder / "noise_ramp.raw"
    hints = simulator.hints
    errors = []
    for attempt, (ramp_time, step) in enumerate(RAMP_ATTEMPTS, start=1):
        raw.unlink(missing_ok=True)
        simulator.hints = hints
        corners = " ".join(
            f"{ramp_time * k / RAMP_SEGMENTS:g} {simulator.vdd * k / RAMP_SEGMENTS:g}" for k in range(1, RAMP_SEGMENTS + 1)
        )
        kept = RAMP_STOP - ac.RAMP_WINDOW - 0.1e-3
        body = (
            f"save allv i(vsup)\n{point.setup()}\n"
            f"tran 10u {RAMP_STOP:g} {kept:g} {step:g}\nmeas tran ramp_vref find v(vref) at={RAMP_STOP:g}\n"
            f"set filetype=ascii\nwrite {raw.name}"
        )
        try:
            simulator.run(f"noise_ramp{attempt}", body, f"vsup vsup 0 dc 0 pwl(0 0 {corners})")
            ramp_vref, voltages = ac.ramp_end(raw, NodeWindow())
            simulator.hints = voltages
            vref, _ = run_noise(simulator, f"noise_resolved{attempt}", point)
            ac.check_agreement([point.key], [(vref, None)], ramp_vref)
            simulator.resolved.append(f"noise:{point.key}")
            return vref
        except MeasureError as error:
            errors.append(f"{ramp_time * 1e6:g} us ramp, {step * 1e6:g} us steps: {error}")
            print(f"noise ramp {attempt}: {error}")
    raise MeasureError(f"no supply ramp gave a conducting noise deck ({'; '.join(errors)})")


def estimate(folder, header, netlist, vdd):
    """The 0.1 to 10 Hz output noise of VREF at the corner of a run folder, default codes.

    Returns the figures in uV rms and nV/rtHz, and writes the spectrum as a CSV file
    in the folder.
    """
    started = time.monotonic()
    folder = Path(folder)
    header_text = Path(header).read_text()
    temperature = corner_temperature(header_text)
    coefficients = kit_coefficients(os.environ.get("PDK_ROOT", "/opt/pdk"), header_text)
    print(f"kit res_xhigh_po at this corner: {coefficients.describe()}")

    # take every leaf block as given
    text = leaf_cells(Path(netlist).read_text())

    # add the body noise, then restore the coefficient as the tc bench does
    noisy, count = add_string_noise(text, coefficients, temperature)
    restored, _ = restore_coefficient(noisy, coefficients.length_offset)
    copy = folder / "cells_noise.spice"
    copy.write_text(restored)
    print(f"added the body noise of {count} res_xhigh_po segments at {temperature:g} C")
    simulator = NoiseSimulator(folder, header, copy, coefficients, float(vdd))

    # check the added source on a lone segment
    resistance_error, noise_error = segment_check(simulator, temperature)

    # solve the noise deck, from a supply ramp if its point is false
    simulator.take_hints()
    point = Point("noise", temperature, coefficients.body_factor(temperature), TC_CODE, BIAS_CODE)
    vref = hinted_noise(simulator, point)
    if vref is None:
        vref = resolved_noise(simulator, point)

    # split and integrate the spectrum
    frequency, total, string, sources = read_spectrum(folder / SPECTRUM_RAW)
    if sources != count:
        raise MeasureError(f"the noise record holds {sources} added string sources, expected {count}")
    mos = np.sqrt(np.maximum(total**2 - string**2, 0.0))
    write_spectrum_csv(folder / SPECTRUM_CSV, frequency, total, mos)
    result = {
        "noise_uv_rms": band_rms(frequency, total) * 1e6,
        "noise_mos_uv_rms": band_rms(frequency, mos) * 1e6,
        "noise_string_uv_rms": band_rms(frequency, string) * 1e6,
        "noise_density_1hz_nv": spot_density(frequency, total, SPOTS[0]) * 1e9,
        "noise_density_10hz_nv": spot_density(frequency, total, SPOTS[1]) * 1e9,
        "noise_vref_v": vref,
        "noise_segment_resistance_error_pct": resistance_error,
        "noise_segment_error_pct": noise_error,
    }
    print(f"points solved again from a supply ramp: {', '.join(simulator.resolved) or 'none'}")
    print(f"noise estimate took {time.monotonic() - started:.1f} s")
    return result


def main():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not os.environ.get(name)]
    if missing:
        print(f"error: not run by signoff: {', '.join(missing)} unset")
        return 1
    try:
        result = estimate(
            os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_VDD"]
        )
    except (MeasureError, OSError, ValueError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}")
        return 1
    print("0.1 to 10 Hz output noise of VREF, an estimate from .noise with the string's body noise added")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
