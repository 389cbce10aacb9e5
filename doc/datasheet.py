"""weyref datasheet generator"""

import argparse
import csv
import hashlib
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from post import tc_trim_curve  # noqa: E402
from weyref.measure import MeasureError, read_figures, read_wrdata, read_wrdata_complex  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}

CONFIG = ROOT / "signoff" / "weyref.toml"
TEMPLATE = ROOT / "doc" / "datasheet_template.md"
OUTPUT = ROOT / "doc" / "datasheet.md"

# the tc bench's temperature sweep
TC_TEMPERATURES = list(range(0, 71, 5))
BIAS_CODES = 16
TC_DEFAULT_CODE = 64

# the start-up bench's ramps and stop times
STARTUP_RUNS = {"10us": (10e-6, 30.01e-3, 3), "10ms": (10e-3, 40e-3, 4)}

PSRR_LIMIT_FREQUENCY = 10.0
PSRR_POINTS_PER_DECADE = 10

NOISE_COLUMNS = ["frequency_hz", "total_nv_rthz", "mos_nv_rthz"]
NOISE_BAND = (0.1, 10.0)
NOISE_FIGURES = [
    ("noise_uv_rms", "Output noise, 0.1 to 10 Hz, total (µV rms)"),
    ("noise_mos_uv_rms", "Part that plain .noise gives: transistors, PNP and resistor heads (µV rms)"),
    ("noise_string_uv_rms", "Resistor string thermal part, added (µV rms)"),
    ("noise_density_1hz_nv", "Noise density at 1 Hz (nV/√Hz)"),
    ("noise_density_10hz_nv", "Noise density at 10 Hz (nV/√Hz)"),
]
YIELD_FIGURES = (
    ("yield_75_pct", "Parts at 75 ppm/°C or better after trim (%)"),
    ("yield_40_pct", "Parts at 40 ppm/°C or better after trim (%)"),
    ("tc_median_ppm", "TC after trim, median (ppm/°C)"),
    ("tc_p95_ppm", "TC after trim, 95th percentile (ppm/°C)"),
    ("tc_max_ppm", "TC after trim, worst part (ppm/°C)"),
    ("own_tc_max_ppm", "TC at each part's own least-TC code, worst part (ppm/°C)"),
    ("code_error_mean", "Trimmed code against the own least-TC code, mean distance (codes)"),
    ("code_error_max", "Trimmed code against the own least-TC code, largest distance (codes)"),
    ("ibias_error_max_pct", "IBIAS error after trim, worst part (%)"),
    ("step_max_median_mv", "Largest TC-trim step of a part, median (mV)"),
    ("step_max_p95_mv", "Largest TC-trim step of a part, 95th percentile (mV)"),
    ("step_over_0p8_pct", "Parts with a TC-trim step over 0.8 mV (%)"),
    ("carry_max_mv", "Step from code 63 to 64, worst part (mV)"),
)

UNITS = {"ppm/C": "ppm/°C", "deg": "°"}

PNG_SIZE = (8, 5)
PNG_DPI = 100
PNG_LIMIT = 100_000

# Rows of the results table: label and the specification rows it shows, the first giving the figures
RESULT_ROWS = [
    ("VREF, default codes", ["vref_corners", "vref_typical"]),
    ("IBIAS, default codes", ["ibias_corners", "ibias_typical"]),
    ("Supply current, test mode off", ["supply_current"]),
    ("TC after one 27 °C trim, box 0 to 70 °C", ["tc", "tc_stretch"]),
    ("IBIAS at 0 °C, trimmed, original resistor model's coefficient restored", ["ibias_restored_0c"]),
    ("IBIAS at 70 °C, trimmed, original resistor model's coefficient restored", ["ibias_restored_70c"]),
    ("VREF error 10 ms after a 10 µs supply ramp", ["startup_10us"]),
    ("VREF error 10 ms after a 10 ms supply ramp", ["startup_10ms"]),
    ("VREF peak during a 10 µs supply ramp", ["startup_vref_peak_10us"]),
    ("VREF peak during a 10 ms supply ramp", ["startup_vref_peak_10ms"]),
    ("Time to within 1 % after a 10 µs ramp", ["startup_settle_10us"]),
    ("Time to within 1 % after a 10 ms ramp", ["startup_settle_10ms"]),
    ("Start-up injector current after release", ["startup_off_current"]),
    ("Supply rejection at 10 Hz", ["psrr"]),
    ("Mean VREF shift, 100 mVpp 1 MHz supply ripple", ["ripple", "ripple_stretch"]),
    ("IC copy ratio shift under ripple", ["ripple_copy_ratio"]),
    ("Untrimmed VREF sigma over mean, 30 samples", ["vref_sigma"]),
    ("IBIAS error after trim", ["bias"]),
    ("Largest bias-trim step, of untrimmed", ["bias_trim_step"]),
    ("IBIAS at bias code 0, of untrimmed", ["bias_trim_low"]),
    ("IBIAS at bias code 15, of untrimmed", ["bias_trim_high"]),
    ("IBIAS change from 0.2 V to VDD − 0.5 V", ["ibias_compliance"]),
    ("Largest TC-trim step", ["tc_trim_step"]),
    ("TC-trim step from code 63 to 64", ["tc_trim_carry"]),
    ("TC-trim span down from code 64", ["tc_trim_down"]),
    ("TC-trim span up from code 64", ["tc_trim_up"]),
    ("Forcing loop phase margin", ["loop_phase_margin"]),
    ("Forcing loop gain margin", ["loop_gain_margin"]),
    ("Worst VREF error 5 ms after a TEST_SEL change", ["testmode_select_error"]),
    ("VREF excursion, charged pad less discharged pad", ["testmode_charged_pad"]),
    ("TEST reading error, VBE", ["testmode_read_vbe"]),
    ("TEST reading error, VSUB", ["testmode_read_vsub"]),
    ("TEST reading error, VPTAT", ["testmode_read_vptat"]),
    ("TEST reading error, VREF", ["testmode_read_vref"]),
    ("TEST reading error, IBIAS", ["testmode_read_ibias"]),
    ("Largest VREF shift from a test code", ["testmode_vref_shift"]),
    ("Largest IBIAS shift from a test code", ["testmode_ibias_shift"]),
]

MARKER = re.compile(r"^<!-- datasheet: (?P<name>[a-z_]+)(?: (?P<argument>[^>]*?))? -->$")
FIELD = re.compile(r"\{\{(?P<name>[a-z0-9_]+)\}\}")


class Missing(Exception):
    """An input that the runs do not hold yet."""


class DatasheetError(Exception):
    """A datasheet that can't be written from these inputs."""


# Run files


def need(path):
    path = Path(path)
    if not path.exists():
        raise Missing(f"{shown(path)} is missing")
    return path


def shown(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def read_values(path):
    """Figures of spec/values.csv by row and corner, with their units."""
    text = need(path).read_text()
    rows = list(csv.reader(text.splitlines()))
    if not rows or rows[0] != ["row", "where", "value", "unit", "netlist"]:
        raise MeasureError(f"{path}: unexpected header {rows[0] if rows else 'none'}")
    values = {}
    for line_number, fields in enumerate(rows[1:], start=2):
        if not fields:
            continue
        if len(fields) != 5 or not fields[0] or not fields[1]:
            raise MeasureError(f"{path}:{line_number}: unparsed line {fields!r}")
        row, where, value, unit, _ = fields
        corner = re.split(r"[ ,]", where, maxsplit=1)[0]
        try:
            figure = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{line_number}: {value!r} is not a number") from None
        if not np.isfinite(figure):
            raise MeasureError(f"{path}:{line_number}: {value!r} is not finite")
        if (row, corner) in values:
            raise MeasureError(f"{path}:{line_number}: {row} at {corner} appears twice")
        values[(row, corner)] = (figure, unit)
    return values


TC_LINE = re.compile(
    r"^\s*(?P<temperature>-?\d+) C\s+VREF (?P<restored>\S+) V restored, (?P<plain>\S+) V plain, IBIAS (?P<ibias>\S+) nA\s*$"
)


def read_tc_log(path):
    """Trimmed VREF (restored resistor coefficient), plain VREF and IBIAS against temperature from a tc log."""
    text = need(path).read_text()
    points = {}
    for line_number, line in enumerate(text.splitlines(), start=1):
        if not re.match(r"^\s*-?\d+ C\s", line):
            continue
        match = TC_LINE.match(line)
        if match is None:
            raise MeasureError(f"{path}:{line_number}: unparsed temperature line {line!r}")
        temperature = int(match["temperature"])
        if temperature in points:
            raise MeasureError(f"{path}:{line_number}: {temperature} C appears twice")
        try:
            points[temperature] = [float(match[name]) for name in ("restored", "plain", "ibias")]
        except ValueError:
            raise MeasureError(f"{path}:{line_number}: unparsed number in {line!r}") from None
    if sorted(points) != TC_TEMPERATURES:
        missing = sorted(set(TC_TEMPERATURES) - set(points))
        raise MeasureError(f"{path}: temperatures {missing or sorted(points)} do not make the sweep 0 to 70 C in 5 C steps")
    figures = read_figures(text)
    for name in ("code", "tc_ppm"):
        if name not in figures:
            raise MeasureError(f"{path}: no {name} printed")
    table = np.array([points[temperature] for temperature in TC_TEMPERATURES])
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a temperature line holds a value that is not finite")
    return {
        "temperature": np.array(TC_TEMPERATURES, dtype=float),
        "vref": table[:, 0],
        "vref_plain": table[:, 1],
        "ibias_na": table[:, 2],
        "code": int(figures["code"]),
        "tc_ppm": figures["tc_ppm"],
    }


def read_bias_log(path):
    """IBIAS at every bias code, in nA, and the picked code from a bias_trim log."""
    text = need(path).read_text()
    lines = [line for line in text.splitlines() if line.startswith("IBIAS by code")]
    if len(lines) != 1:
        raise MeasureError(f"{path}: {len(lines)} lines of IBIAS by code, expected one")
    match = re.fullmatch(r"IBIAS by code \(nA\):((?:\s+\S+)+)\s*", lines[0])
    if match is None:
        raise MeasureError(f"{path}: unparsed line {lines[0]!r}")
    fields = match[1].split()
    if len(fields) != BIAS_CODES:
        raise MeasureError(f"{path}: {len(fields)} currents, expected {BIAS_CODES}")
    try:
        currents = np.array([float(field) for field in fields])
    except ValueError:
        raise MeasureError(f"{path}: unparsed current in {lines[0]!r}") from None
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise MeasureError(f"{path}: a current is not finite and positive")
    figures = read_figures(text)
    if "bias_code" not in figures:
        raise MeasureError(f"{path}: no bias_code printed")
    return currents, int(figures["bias_code"])


def read_tc_trim(folder):
    """VREF at the 128 TC codes of one tc_trim run."""
    need(Path(folder) / "tc_trim.txt")
    vref, _ = tc_trim_curve(Path(folder))
    return vref


def read_startup(folder, ramp):
    """Time and VREF of one start-up ramp run, checked to reach the bench's stop time."""
    _, stop, vectors = STARTUP_RUNS[ramp]
    path = need(Path(folder) / f"startup_{ramp}.txt")
    table = read_wrdata(path, vectors)
    time = table[:, 0]
    if time[0] != 0:
        raise MeasureError(f"{path}: the record starts at {time[0]:g} s, not at zero")
    if time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"{path}: the record ends at {time[-1] * 1e3:.6g} ms, before {stop * 1e3:g} ms")
    return time, table[:, 1]


def read_psrr_sweep(path):
    """Frequency and rejection in dB of a psrr sweep, checked for a whole log grid through 10 Hz."""
    frequency, data = read_wrdata_complex(need(path), 1)
    if frequency.size < 2 * PSRR_POINTS_PER_DECADE:
        raise MeasureError(f"{path}: {frequency.size} points, too few for a rejection curve")
    steps = np.diff(np.log10(frequency)) * PSRR_POINTS_PER_DECADE
    if np.any(np.abs(steps - 1) > 1e-6):
        raise MeasureError(f"{path}: the frequencies are not {PSRR_POINTS_PER_DECADE} a decade throughout; a point is missing")
    if not frequency[0] <= PSRR_LIMIT_FREQUENCY <= frequency[-1]:
        raise MeasureError(f"{path}: the sweep does not reach {PSRR_LIMIT_FREQUENCY:g} Hz")
    magnitude = np.abs(data[:, 0])
    if np.any(magnitude == 0):
        raise MeasureError(f"{path}: VREF does not move with the supply at some frequency")
    return frequency, -20 * np.log10(magnitude)


def read_noise_spectrum(path):
    """Frequency, total and MOSFET-only noise density in nV/rtHz from the model bench's spectrum."""
    text = need(path).read_text()
    rows = [fields for fields in csv.reader(text.splitlines()) if fields]
    if not rows or [field.strip() for field in rows[0]] != NOISE_COLUMNS:
        raise MeasureError(f"{path}: header {rows[0] if rows else 'none'}, expected {','.join(NOISE_COLUMNS)}")
    values = []
    for line_number, fields in enumerate(rows[1:], start=2):
        if len(fields) != 3:
            raise MeasureError(f"{path}:{line_number}: {len(fields)} fields, expected 3")
        try:
            values.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{line_number}: unparsed line {fields!r}") from None
    if len(values) < 2:
        raise MeasureError(f"{path}: {len(values)} data rows, too few for a spectrum")
    table = np.array(values)
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise MeasureError(f"{path}: a value is not finite and positive")
    frequency, total, mos = table.T
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: the frequency does not increase")
    if frequency[0] > NOISE_BAND[0] * (1 + 1e-9) or frequency[-1] < NOISE_BAND[1] * (1 - 1e-9):
        raise MeasureError(f"{path}: the spectrum does not cover {NOISE_BAND[0]:g} to {NOISE_BAND[1]:g} Hz")
    # the total holds the MOSFET part, so a smaller total means swapped columns
    if np.any(total < mos * (1 - 1e-6)):
        raise MeasureError(f"{path}: the total density lies under the MOSFET part")
    return frequency, total, mos


def read_log_figures(path):
    return read_figures(need(path).read_text())


# Netlist and commit of a run


def subckt_lines(path, name):
    """Element lines of one subcircuit, comments and blank lines left out."""
    lines = Path(path).read_text().splitlines()
    starts = [k for k, line in enumerate(lines) if re.match(rf"^\.subckt\s+{name}\b", line, re.I)]
    if len(starts) != 1:
        raise MeasureError(f"{path}: {len(starts)} definitions of {name}, expected one")
    body = []
    for line in lines[starts[0] + 1 :]:
        if re.match(r"^\.ends\b", line, re.I):
            return body
        if line.strip() and not line.lstrip().startswith("*"):
            body.append(line.strip())
    raise MeasureError(f"{path}: {name} has no .ends")


def device_signature(lines):
    """Name, model and sizes of each subcircuit instance, node names left out."""
    signature = []
    for line in lines:
        fields = line.split()
        if not fields[0].lower().startswith("x"):
            continue
        models = [k for k, field in enumerate(fields) if field.startswith("sky130_")]
        if not models:
            raise MeasureError(f"no kit model in the instance line {line!r}")
        signature.append((fields[0], *fields[models[0] :]))
    return signature


def core_netlist(folder):
    """'extracted' where every bench ran weyref_core from Magic's flat.spice, 'schematic' where from its schematic."""
    folder = Path(folder)
    netlists = sorted(folder.glob("spec/*/*/cells.spice"))
    if not netlists:
        raise Missing(f"{shown(folder)} holds no bench runs")
    flat = folder / "cells" / "weyref_core" / "flat.spice"
    schematic = folder / "netlists" / "weyref_core.schematic.spice"
    extracted_devices = device_signature(subckt_lines(flat, "flat")) if flat.is_file() else None
    schematic_lines = subckt_lines(schematic, "weyref_core") if schematic.is_file() else None

    kinds = set()
    for netlist in netlists:
        lines = subckt_lines(netlist, "weyref_core")
        if extracted_devices and device_signature(lines) == extracted_devices:
            kinds.add("extracted")
        elif schematic_lines and lines == schematic_lines:
            kinds.add("schematic")
        else:
            raise MeasureError(f"{shown(netlist)}: weyref_core is neither Magic's extraction nor the schematic of this run")
    if len(kinds) != 1:
        raise MeasureError(f"{shown(folder)}: benches ran both the extracted and the schematic core")
    return kinds.pop()


def git(directory, *arguments):
    result = subprocess.run(["git", "-C", str(directory), *arguments], capture_output=True)
    if result.returncode != 0:
        return None
    return result.stdout


def run_commit(folder, given=None):
    """The commit a run was made at, given or written beside the run, checked against signoff's input hashes."""
    folder = Path(folder)
    if given:
        commit = given
    elif (folder / "commit").is_file():
        commit = (folder / "commit").read_text().strip()
    else:
        raise DatasheetError(f"no commit recorded in {shown(folder)}: give it with --extracted-commit or --schematic-commit")
    if not re.fullmatch(r"[0-9a-f]{7,40}(-dirty)?", commit):
        raise MeasureError(f"{shown(folder)}: {commit!r} is not a commit")

    # look the commit up in the checkout that holds the run, else in this one
    checkout = git(folder, "rev-parse", "--show-toplevel")
    checkout = Path(checkout.decode().strip()) if checkout else ROOT
    check_inputs(folder, commit, checkout)
    return commit


def check_inputs(folder, commit, checkout):
    """Check the input hashes that signoff run recorded against the files of the commit."""
    report = folder / "report.json"
    if not report.is_file():
        return
    inputs = json.loads(report.read_text()).get("inputs", {})
    for path, digest in inputs.items():
        if path.startswith("build/"):
            continue
        content = git(checkout, "show", f"{commit.removesuffix('-dirty')}:{path}")
        if content is None or hashlib.sha256(content).hexdigest() != digest:
            raise DatasheetError(f"{shown(folder)} was not run at commit {commit}: {path} differs or is not there")


class Run:
    """One signoff run folder: its figures, netlist and commit."""

    def __init__(self, folder, commit, expected):
        self.folder = Path(folder)
        if not (self.folder / "spec" / "values.csv").is_file():
            raise Missing(f"{shown(self.folder)} holds no signoff run")
        self.kind = core_netlist(self.folder)
        if self.kind != expected:
            raise DatasheetError(f"{shown(self.folder)} ran the {self.kind} core, expected the {expected} one")
        self.commit = run_commit(self.folder, commit)
        self.values = read_values(self.folder / "spec" / "values.csv")
        print(f"{shown(self.folder)}: {self.kind} core, commit {self.commit}, {len(self.values)} figures")

    @property
    def source(self):
        if self.kind == "extracted":
            return f"extracted core (weyref_core extracted by Magic, the other blocks schematic), run at commit {self.commit}"
        return f"schematic (weyref_core and the other blocks from their schematics), run at commit {self.commit}"

    @property
    def sentence(self):
        return self.source[0].upper() + self.source[1:]

    def bench(self, bench, corner):
        folders = [self.folder / "spec" / bench / corner, self.folder / "spec" / bench / f"{corner}_temp_27"]
        for folder in folders:
            if folder.is_dir():
                return folder
        raise Missing(f"{shown(self.folder)} has no {bench} run at {corner}")


# Limits


def read_limits(config=CONFIG):
    """Every specification row of a configuration and the files it includes, by name."""
    rows = {}
    pending = [Path(config)]
    while pending:
        path = pending.pop()
        data = tomllib.loads(path.read_text())
        included = data.get("include", [])
        pending += [ROOT / name for name in ([included] if isinstance(included, str) else included)]
        for row in data.get("spec", []):
            rows[row["name"]] = row
    return rows


def row_corners(row):
    if "corners" in row:
        return list(row["corners"])
    if "samples" in row:
        return ["tt"]
    return list(CORNERS)


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{number(low)} to {number(high)}"
    elif high is not None:
        text = f"at most {number(high)}"
    else:
        text = f"at least {number(low)}"
    if row.get("stretch"):
        text = f"stretch {text}"
    if row_corners(row) == ["tt"] and "samples" not in row:
        text += " at tt"
    return text


def worst(row, values):
    """The figure nearest the row's limit: the largest under a max, the smallest over a min alone."""
    return max(values) if row.get("max") is not None else min(values)


def number(value):
    return f"{value:.4g}"


# Generated parts


class Sheet:
    def __init__(self, extracted, schematic, limits, output, draft):
        self.extracted = extracted
        self.schematic = schematic
        self.limits = limits
        self.output = Path(output)
        self.draft = draft
        self.figures = 0
        self.tables = 0
        self.gaps = []
        self.cache = {}
        self.drawn = set()

    def once(self, key, reading):
        if key not in self.cache:
            self.cache[key] = reading()
        return self.cache[key]

    def tc_trim_curves(self):
        return {
            corner: self.once(("tc_trim", corner), lambda: read_tc_trim(self.extracted.bench("tc_trim", corner)))
            for corner in CORNERS
        }

    def testmode_figures(self):
        return {
            corner: self.once(("testmode", corner), lambda: read_log_figures(self.extracted.bench("testmode", corner) / "post.log"))
            for corner in CORNERS
        }

    def caption_table(self, text):
        self.tables += 1
        return f"*{text}.*"

    def results(self, _):
        header = ["Figure", "Unit"]
        for corner in CORNERS:
            header += [f"{corner} schematic", f"{corner} extracted"]
        lines = ["| " + " | ".join(header + ["Limit"]) + " |", "|" + "---|" * (len(header) + 1)]
        absent = []
        for label, names in RESULT_ROWS:
            missing = [name for name in names if name not in self.limits]
            if missing:
                raise DatasheetError(f"results row {label!r}: no specification row {', '.join(missing)}")
            row = self.limits[names[0]]
            cells = []
            for corner in CORNERS:
                for run in (self.schematic, self.extracted):
                    if corner not in row_corners(row):
                        cells.append("–")
                    elif run is None or (names[0], corner) not in run.values:
                        where = f"{run.kind} run" if run else "schematic run"
                        absent.append(f"{names[0]} at {corner} in the {where}")
                        cells.append("not run")
                    else:
                        cells.append(number(run.values[(names[0], corner)][0]))
            limit = "; ".join(limit_text(self.limits[name]) for name in names)
            unit = row.get("unit", "")
            lines.append("| " + " | ".join([label, UNITS.get(unit, unit), *cells, limit]) + " |")
        if absent:
            gap(self, Missing(f"{len(absent)} results are not in the runs, the first {absent[0]}"))
        schematic = self.schematic.source if self.schematic else "no schematic run"
        caption = self.caption_table(
            f"Results at each corner. Schematic columns: {schematic}. Extracted columns: {self.extracted.source}. "
            "A dash marks a row judged at tt alone"
        )
        return "\n".join(lines) + "\n\n" + caption

    def model_agreement(self, _):
        row = self.limits.get("model_agreement")
        if row is None:
            raise DatasheetError("no specification row model_agreement")
        cells = []
        for corner in CORNERS:
            if ("model_agreement", corner) not in self.extracted.values:
                raise Missing(f"{shown(self.extracted.folder)} has no model_agreement at {corner}")
            cells.append(number(self.extracted.values[("model_agreement", corner)][0]))
        lines = [
            "| Figure | " + " | ".join(CORNERS) + " | Limit |",
            "|---|" + "---|" * (len(CORNERS) + 1),
            f"| Largest model error against the transistors at 0, 27 and 70 °C (mV) | {' | '.join(cells)} | {limit_text(row)} |",
        ]
        return "\n".join(lines) + "\n\n" + self.caption_table(f"Model against the {self.extracted.source}")

    def model_figures(self, names):
        """Figures of the model bench's log at each corner, each name required at all of them."""
        figures = {corner: read_log_figures(self.extracted.bench("model", corner) / "command.log") for corner in CORNERS}
        for corner, printed in figures.items():
            absent = [name for name in names if name not in printed]
            if absent:
                raise Missing(f"the model log at {corner} prints no {', '.join(absent)}")
        return figures

    def model_table(self, rows, caption):
        """A table of the model bench's figures at each corner, one row a figure."""
        figures = self.model_figures([name for name, _ in rows])
        lines = ["| Figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
        for name, label in rows:
            lines.append(f"| {label} | " + " | ".join(number(figures[corner][name]) for corner in CORNERS) + " |")
        return "\n".join(lines) + "\n\n" + self.caption_table(caption)

    def trim_yield(self, _):
        caption = (
            "Trim-yield Monte Carlo of the model, 200 parts a corner, every part trimmed by the trim procedure "
            f"from readings with 0.2 mV rms of error. Model, parameters from the {self.extracted.source}"
        )
        return self.model_table(YIELD_FIGURES, caption)

    def procedure_codes(self, _):
        figures = {corner: read_log_figures(self.extracted.bench("tc", corner) / "command.log") for corner in CORNERS}
        rows = (("code", "TC code picked by the procedure"), ("best_code", "Code of least TC among it and its neighbours"),
                ("tc_ppm", "TC at the picked code (ppm/°C)"))
        lines = ["| Figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
        for name, label in rows:
            for corner in CORNERS:
                if name not in figures[corner]:
                    raise Missing(f"the tc log at {corner} prints no {name}")
            lines.append(f"| {label} | " + " | ".join(number(figures[corner][name]) for corner in CORNERS) + " |")
        caption = f"The procedure on the nominal part at each corner, from simulated TEST readings (tc testbench). {self.extracted.sentence}"
        return "\n".join(lines) + "\n\n" + self.caption_table(caption)

    def noise_estimate(self, _):
        caption = (
            "Output noise of VREF, an estimate from .noise with the resistor string's thermal noise added, "
            f"default codes. Model bench on the {self.extracted.source}"
        )
        return self.model_table(NOISE_FIGURES, caption)

    # Plots

    def figure(self, name, title, drawing):
        figure, axes = plt.subplots(figsize=PNG_SIZE, dpi=PNG_DPI)
        drawing(axes)
        axes.set_title(title)
        axes.grid(True, which="both", alpha=0.3)
        figure.tight_layout()
        path = self.output.parent / f"datasheet_{name}.png"
        figure.savefig(path, dpi=PNG_DPI, metadata={"Software": None})
        plt.close(figure)
        self.drawn.add(path.name)
        size = path.stat().st_size
        if size > PNG_LIMIT:
            raise DatasheetError(f"{shown(path)} is {size / 1000:.0f} kB, over {PNG_LIMIT / 1000:.0f} kB")
        print(f"wrote {shown(path)} ({size / 1000:.0f} kB)")
        return path.name

    def captioned(self, name, title, caption, drawing):
        png = self.figure(name, title, drawing)
        self.figures += 1
        return f"![{title}]({png})\n\n*Figure {self.figures}. {caption}. {self.extracted.sentence}.*"

    def vref_temperature(self, _):
        sweeps = {corner: read_tc_log(self.extracted.bench("tc", corner) / "command.log") for corner in CORNERS}

        def drawing(axes):
            for corner, sweep in sweeps.items():
                reference = sweep["vref"][TC_TEMPERATURES.index(25)]
                label = f"{corner}: code {sweep['code']}, {sweep['tc_ppm']:.1f} ppm/°C, {reference * 1e3:.2f} mV at 25 °C"
                axes.plot(sweep["temperature"], (sweep["vref"] - reference) * 1e3, "o-", color=COLOURS[corner], label=label)
            axes.set_xlabel("Temperature (°C)")
            axes.set_ylabel("VREF − VREF at 25 °C (mV)")
            axes.legend()

        return self.captioned(
            "vref_temperature",
            "VREF against temperature after the 27 °C trim",
            "VREF against temperature at the TC code picked at 27 °C, with the original resistor model's "
            "coefficient restored (tc bench), each corner against its own value at 25 °C",
            drawing,
        )

    def tc_trim(self, _):
        curves = self.tc_trim_curves()

        def drawing(axes):
            for corner, vref in curves.items():
                axes.plot(np.arange(vref.size), vref * 1e3, color=COLOURS[corner], label=corner)
            axes.axvline(TC_DEFAULT_CODE, color="grey", linestyle=":", label=f"default code {TC_DEFAULT_CODE}")
            axes.set_xlabel("TC_TRIM code")
            axes.set_ylabel("VREF (mV)")
            axes.set_xlim(0, 127)
            axes.legend()

        return self.captioned("tc_trim", "VREF at every TC trim code", "VREF at all 128 TC trim codes at 27 °C (tc_trim bench)", drawing)

    def bias_trim(self, _):
        curves = {corner: read_bias_log(self.extracted.bench("bias_trim", corner) / "command.log") for corner in CORNERS}

        def drawing(axes):
            codes = np.arange(BIAS_CODES)
            for corner, (currents, code) in curves.items():
                axes.plot(codes, currents, "o-", color=COLOURS[corner], label=f"{corner}: picked code {code}")
            axes.axhspan(19, 21, color="grey", alpha=0.15, label="20 nA ± 5 %")
            axes.set_xlabel("BIAS_TRIM code")
            axes.set_ylabel("IBIAS (nA)")
            axes.set_xticks(codes)
            axes.legend()

        return self.captioned(
            "bias_trim",
            "IBIAS at every bias trim code",
            "IBIAS at all 16 bias trim codes at 27 °C after the TC trim (bias_trim bench)",
            drawing,
        )

    def startup(self, ramp):
        if ramp not in STARTUP_RUNS:
            raise DatasheetError(f"start-up marker for an unknown ramp {ramp!r}")
        ramp_time, stop, _ = STARTUP_RUNS[ramp]
        records = {corner: read_startup(self.extracted.bench("startup", corner), ramp) for corner in CORNERS}
        spoken = {"10us": "10 µs", "10ms": "10 ms"}[ramp]

        def drawing(axes):
            for corner, (time, vref) in records.items():
                axes.plot(time * 1e3, vref, color=COLOURS[corner], label=corner)
            axes.axvline(ramp_time * 1e3, color="grey", linestyle="--", label="end of the supply ramp")
            axes.axvline((ramp_time + 10e-3) * 1e3, color="grey", linestyle=":", label="10 ms after the ramp, where the error is read")
            axes.set_xlabel("Time from the start of the supply ramp (ms)")
            axes.set_ylabel("VREF (V)")
            axes.set_xlim(-0.02 * stop * 1e3, stop * 1e3)
            axes.legend(loc="lower right")

        return self.captioned(
            f"startup_{ramp}",
            f"Start-up from a {spoken} supply ramp",
            f"VREF after a supply ramp from zero to VDD in {spoken}, default codes, 2 pF gate load (startup bench)",
            drawing,
        )

    def psrr(self, _):
        curves = {corner: read_psrr_sweep(self.extracted.bench("psrr", corner) / "psrr_sweep.txt") for corner in CORNERS}
        limit = self.limits["psrr"]["min"]

        def drawing(axes):
            for corner, (frequency, rejection) in curves.items():
                axes.semilogx(frequency, rejection, color=COLOURS[corner], label=corner)
            axes.plot([PSRR_LIMIT_FREQUENCY], [limit], "kv", markersize=9, label=f"limit, at least {limit:g} dB at 10 Hz")
            axes.set_xlabel("Frequency (Hz)")
            axes.set_ylabel("Supply rejection of VREF (dB)")
            axes.legend()

        return self.captioned(
            "psrr",
            "Supply rejection against frequency",
            "Rejection of a small supply signal at VREF, default codes, 2 pF gate load (psrr bench)",
            drawing,
        )

    def noise(self, _):
        spectra = {corner: read_noise_spectrum(self.extracted.bench("model", corner) / "noise_spectrum.csv") for corner in CORNERS}

        def drawing(axes):
            for corner, (frequency, total, mos) in spectra.items():
                axes.loglog(frequency, total, color=COLOURS[corner], label=f"{corner}, total")
                axes.loglog(frequency, mos, color=COLOURS[corner], linestyle="--", label=f"{corner}, plain .noise")
            axes.axvspan(*NOISE_BAND, color="grey", alpha=0.1, label="0.1 to 10 Hz")
            axes.set_xlabel("Frequency (Hz)")
            axes.set_ylabel("Noise density at VREF (nV/√Hz)")
            axes.legend(fontsize="small")

        return self.captioned(
            "noise",
            "Output noise spectrum of VREF (estimate)",
            "Noise density at VREF, an estimate from .noise with the resistor string's thermal noise added, "
            "default codes (model bench)",
            drawing,
        )

    # Fields in the text

    def field(self, name):
        """One figure named in the template's text, the worst of the three corners of the extracted run."""
        if name == "extracted_source":
            return self.extracted.sentence
        match = re.fullmatch(r"(vref|read)_wait_code[0-7]_ms", name)
        if match:
            figures = self.testmode_figures()
            values = [figures[corner].get(name) for corner in CORNERS]
            if None in values:
                raise Missing(f"the testmode log prints no {name} at every corner")
            return number(max(values))
        if name in ("vref_lowest_v", "vref_highest_v"):
            curves = self.tc_trim_curves().values()
            value = min(curve[0] for curve in curves) if name == "vref_lowest_v" else max(curve[-1] for curve in curves)
            return f"{value:.3f}"
        if name in self.limits:
            values = [self.extracted.values.get((name, corner)) for corner in row_corners(self.limits[name])]
            if None in values:
                raise Missing(f"{shown(self.extracted.folder)} has no {name} at every corner")
            return number(worst(self.limits[name], [value for value, _ in values]))
        raise DatasheetError(f"the template names an unknown figure {{{{{name}}}}}")


BLOCKS = {
    "results": Sheet.results,
    "model_agreement": Sheet.model_agreement,
    "trim_yield": Sheet.trim_yield,
    "procedure_codes": Sheet.procedure_codes,
    "noise_estimate": Sheet.noise_estimate,
    "vref_temperature": Sheet.vref_temperature,
    "tc_trim": Sheet.tc_trim,
    "bias_trim": Sheet.bias_trim,
    "startup": Sheet.startup,
    "psrr": Sheet.psrr,
    "noise": Sheet.noise,
}


def fill(template, sheet):
    """The template with each marker and field replaced; a gap fails unless the sheet is a draft."""
    out = []
    lines = template.splitlines()
    k = 0
    while k < len(lines):
        line = lines[k]
        marker = MARKER.match(line.strip())
        if marker is None:
            out.append(FIELD.sub(lambda match: gap_or(sheet, lambda: sheet.field(match["name"]), "n/a"), line))
            k += 1
            continue

        # keep the line under an unwritten marker in a draft, as the note of what goes there
        name, argument = marker["name"], marker["argument"]
        if name == "unwritten":
            note = lines[k + 1] if k + 1 < len(lines) else ""
            gap(sheet, Missing(f"the section on {argument} is not written yet"))
            out.append(f"*{note.strip()}*")
            k += 2
            continue
        if name not in BLOCKS:
            raise DatasheetError(f"unknown marker {line.strip()!r}")
        out.append(gap_or(sheet, lambda: BLOCKS[name](sheet, argument), f"*Not in these runs yet: {{reason}}.*"))
        k += 1
    return "\n".join(out) + "\n"


def gap(sheet, missing):
    if not sheet.draft:
        raise DatasheetError(f"{missing}; run with --draft to leave it out while the inputs are incomplete")
    sheet.gaps.append(str(missing))
    print(f"left out: {missing}")


def gap_or(sheet, making, placeholder):
    try:
        return making()
    except Missing as missing:
        gap(sheet, missing)
        return placeholder.format(reason=missing)


def header(extracted, schematic, draft):
    runs = f"{shown(extracted.folder)} (extracted core, commit {extracted.commit})"
    if schematic:
        runs += f" and {shown(schematic.folder)} (schematic, commit {schematic.commit})"
    text = (
        f"<!-- Generated by doc/datasheet.py from doc/datasheet_template.md and the signoff runs in {runs}. "
        "Do not edit it by hand: edit the template and run make datasheet."
    )
    if draft:
        text += " Draft: parts that the runs do not hold yet are left out and marked."
    return text + " -->\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md and its plots from signoff runs.")
    parser.add_argument("extracted", nargs="?", default=ROOT / "build" / "signoff" / "weyref", help="run with the extracted core")
    parser.add_argument("schematic", nargs="?", default=ROOT / "build" / "schematic", help="run with the core's schematic")
    parser.add_argument("--extracted-commit", help="commit of the extracted-core run, where the folder does not tell")
    parser.add_argument("--schematic-commit", help="commit of the schematic run, where the folder does not tell")
    parser.add_argument("--draft", action="store_true", help="leave out what the runs do not hold yet, and mark each gap")
    parser.add_argument("--template", default=TEMPLATE)
    parser.add_argument("--output", default=OUTPUT)
    arguments = parser.parse_args(argv)

    try:
        # read both runs
        extracted = Run(arguments.extracted, arguments.extracted_commit, "extracted")
        schematic = None
        try:
            schematic = Run(arguments.schematic, arguments.schematic_commit, "schematic")
        except Missing as missing:
            if not arguments.draft:
                raise DatasheetError(f"{missing}; run make schematic-run, or --draft") from None
            print(f"left out: {missing}")

        # fill the template
        sheet = Sheet(extracted, schematic, read_limits(), arguments.output, arguments.draft)
        text = fill(Path(arguments.template).read_text(), sheet)
        output = Path(arguments.output)
        output.write_text(header(extracted, schematic, arguments.draft) + text)

        # drop the plots of an earlier run that this one did not draw, so that none outlives its data
        for stale in output.parent.glob("datasheet_*.png"):
            if stale.name not in sheet.drawn:
                stale.unlink()
                print(f"removed {shown(stale)}")
        print(f"wrote {shown(arguments.output)}: {sheet.tables} tables, {sheet.figures} figures, {len(sheet.gaps)} gaps")
    except (DatasheetError, MeasureError, Missing, OSError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
