"""AC benches about a conducting operating point."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import post  # noqa: E402
from tc import leaf_cells  # noqa: E402
from weyref.measure import (  # noqa: E402
    IDD_WINDOW,
    RAMP_SETTLED,
    STRING_WINDOW,
    VREF_WINDOW,
    MeasureError,
    read_figures,
    read_wrdata_complex,
)


# Supply ramp that re-solves a false DC point
RAMP_STOP = 40e-3
RAMP_STEP = 10e-6  # as in the start-up bench; 20 us steps ended on false states under mismatch
RAMP_KEPT = 35.9e-3
RAMP_WINDOW = 4e-3
RAMP_TOLERANCE = 1e-9

# Largest VREF difference between the re-solved operating point and the ramp's end
AGREEMENT = 1e-3

PSRR_FREQUENCY = 10.0
# Rejection curve for the datasheet, ten points a decade
PSRR_SWEEP = (1.0, 10e6)


class Bench:
    """One AC bench: its circuit, the nodes that judge conduction and its analyses."""

    name = ""
    vref = "vref"
    strings = {}
    saves = ()
    keys = ["op"]
    records = []

    @property
    def circuit(self):
        return ROOT / "benches" / f"{self.name}.sp"

    def report(self, key):
        lines = [
            "let idd = -i(vsup)",
            f'echo "{key}_vref = $&v({self.vref})"',
            f'echo "{key}_idd = $&idd"',
        ]
        lines += [f'echo "{key}_{label} = $&v({node})"' for label, node in self.strings.items()]
        return "\n".join(lines)

    def save(self):
        return "save " + " ".join([self.vref, "i(vsup)", *self.strings.values(), *self.saves])


class Psrr(Bench):
    name = "psrr"
    strings = {"vsub": "xdut.vsub", "vptat": "xdut.vptat", "x": "xdut.x"}
    records = ["psrr_ac.txt", "psrr_sweep.txt"]

    def body(self):
        return (
            f"{self.save()}\n"
            f"op\n{self.report('op')}\n"
            f"ac lin 1 {PSRR_FREQUENCY:g} {PSRR_FREQUENCY:g}\n"
            "wrdata psrr_ac.txt v(vref)\n"
            f"ac dec 10 {PSRR_SWEEP[0]:g} {PSRR_SWEEP[1]:g}\n"
            "wrdata psrr_sweep.txt v(vref)"
        )

    def figures(self, folder, points):
        vref, idd = points[0]
        print(f"op_vref = {vref:.6f}")
        print(f"op_idd_na = {idd:.6g}")
        print(f"psrr_10hz_db = {psrr_db(folder / 'psrr_ac.txt'):.4f}")


class Loop(Bench):
    name = "loop"
    strings = {"vsub": "vsub", "vptat": "vptat", "x": "xcore"}
    saves = ("xamp", "i(vinj)")
    keys = ["op1", "op2"]
    records = ["loop_voltage.txt", "loop_current.txt"]

    def body(self):
        # reset re-parses the circuit for the current run, so its operating point is checked again
        return (
            f"{self.save()}\n"
            f"op\n{self.report('op1')}\n"
            "destroy all\n"
            "ac dec 20 1 100meg\n"
            "wrdata loop_voltage.txt v(xcore) v(xamp)\n"
            "destroy all\n"
            "alterparam vac=0\n"
            "alterparam iac=1\n"
            "reset\n"
            f"op\n{self.report('op2')}\n"
            "destroy all\n"
            "ac dec 20 1 100meg\n"
            "wrdata loop_current.txt i(vinj)"
        )

    def figures(self, folder, points):
        print(f"op_idd_na = {points[0][1]:.6g}")
        post.loop()


BENCHES = {"psrr": Psrr, "loop": Loop}


def inline_circuit(path):
    """The circuit of a bench file with its project includes read in, title and .end dropped."""
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise MeasureError(f"{path} has no title line")
    out = []
    for line in lines[1:]:
        match = re.match(r"^\s*\.include\s+(\S+)\s*$", line, re.I)
        if match and not os.path.isabs(match.group(1)):
            out.append(f"* from {match.group(1)}")
            out.append((ROOT / match.group(1)).read_text())
            continue
        if re.match(r"^\s*\.end\s*$", line, re.I):
            continue
        if re.match(r"^\s*\.control\b", line, re.I):
            raise MeasureError(f"{path} holds a control section; the bench writes its own")
        out.append(line)
    return "\n".join(out) + "\n"


def strip_nodesets(text):
    """Drop every .nodeset card and its continuation lines."""
    out = []
    inside = False
    for line in text.splitlines():
        if re.match(r"^\s*\.nodeset\b", line, re.I):
            inside = True
            continue
        if inside and line.lstrip().startswith("+"):
            continue
        inside = False
        out.append(line)
    return "\n".join(out) + "\n"


def nodeset_cards(voltages):
    pairs = [f"v({node})={value:.12g}" for node, value in voltages.items()]
    if not pairs:
        raise MeasureError("no node voltages to set")
    rows = [" ".join(pairs[i : i + 6]) for i in range(0, len(pairs), 6)]
    return ".nodeset\n" + "\n".join(f"+ {row}" for row in rows) + "\n"


def read_raw(path):
    """Names and rows of an ngspice ASCII raw file with one real plot."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no raw file at {path}")
    lines = path.read_text(errors="replace").splitlines()
    header = {}
    k = 0
    while k < len(lines) and lines[k].strip() != "Variables:":
        if ":" in lines[k]:
            key, value = lines[k].split(":", 1)
            header[key.strip()] = value.strip()
        k += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count in the header") from None
    if header.get("Flags", "").split() != ["real"]:
        raise MeasureError(f"{path}: flags {header.get('Flags')!r}, expected real")

    # read the variable names
    names = []
    for line in lines[k + 1 : k + 1 + count]:
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise MeasureError(f"{path}: unparsed variable line {line!r}")
        names.append(fields[1].lower())
    start = k + 1 + count
    if len(names) != count or start >= len(lines) or lines[start].strip() != "Values:":
        raise MeasureError(f"{path}: the variable list is cut short")

    # read the values, point by point
    numbers = []
    for line in lines[start + 1 :]:
        fields = line.split()
        if not fields:
            continue
        if len(numbers) % count == 0:
            if len(fields) != 2 or fields[0] != str(len(numbers) // count):
                raise MeasureError(f"{path}: unparsed point line {line!r}")
            fields = fields[1:]
        if len(fields) != 1:
            raise MeasureError(f"{path}: unparsed value line {line!r}")
        try:
            value = float(fields[0])
        except ValueError:
            raise MeasureError(f"{path}: unparsed value {fields[0]!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: value {fields[0]!r} is not finite")
        numbers.append(value)
    if points < 2 or len(numbers) != count * points:
        raise MeasureError(f"{path}: {len(numbers)} values, expected {count} x {points}")
    return names, np.array(numbers).reshape(points, count)


def check_conducting(label, vref, idd, strings):
    if not VREF_WINDOW[0] <= vref <= VREF_WINDOW[1]:
        raise MeasureError(f"{label}: VREF {vref:.6g} V is outside the conducting window")
    if not IDD_WINDOW[0] <= idd <= IDD_WINDOW[1]:
        raise MeasureError(f"{label}: supply current {idd * 1e9:.6g} nA is outside the conducting window")
    for node, value in strings.items():
        if not STRING_WINDOW[0] <= value <= STRING_WINDOW[1]:
            raise MeasureError(f"{label}: {node.upper()} {value:.6g} V is outside the conducting window")


def operating_point(figures, key, bench):
    """VREF, supply current and string nodes that a deck printed for one operating point."""
    names = [f"{key}_vref", f"{key}_idd"] + [f"{key}_{label}" for label in bench.strings]
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"no operating point printed for {key}: {', '.join(missing)} missing")
    strings = {label: figures[f"{key}_{label}"] for label in bench.strings}
    return figures[f"{key}_vref"], figures[f"{key}_idd"], strings


def ramp_end(path, bench):
    """Every node voltage at the settled end of a supply ramp, checked for settling and conduction."""
    names, rows = read_raw(path)
    if names[0] != "time":
        raise MeasureError(f"{path}: the first variable is {names[0]!r}, not time")
    time = rows[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    if abs(time[-1] - RAMP_STOP) > RAMP_TOLERANCE * RAMP_STOP + 1e-12:
        raise MeasureError(f"{path}: the ramp stops at {time[-1] * 1e3:.6g} ms, not {RAMP_STOP * 1e3:g} ms")
    early = RAMP_STOP - RAMP_WINDOW
    if time[0] > early:
        raise MeasureError(f"{path}: the record starts at {time[0] * 1e3:.6g} ms, after {early * 1e3:g} ms")

    column = {name: k for k, name in enumerate(names)}

    def trace(name):
        if name not in column:
            raise MeasureError(f"{path}: no {name} in the record")
        return rows[:, column[name]]

    vref = trace(f"v({bench.vref})")
    idd = -trace("i(vsup)")[-1]
    strings = {label: trace(f"v({node})")[-1] for label, node in bench.strings.items()}
    drift = abs(vref[-1] - float(np.interp(early, time, vref)))
    print(
        f"{bench.name}: ramp ends at VREF {vref[-1]:.6f} V, supply {idd * 1e9:.2f} nA, "
        f"VREF moved {drift * 1e6:.4f} uV over the last {RAMP_WINDOW * 1e3:g} ms"
    )
    check_conducting(f"{bench.name} supply ramp", vref[-1], idd, strings)
    if drift > RAMP_SETTLED:
        raise MeasureError(f"{bench.name}: VREF still moves {drift * 1e6:.2f} uV at the end of the supply ramp")

    # keep node voltages only, device-internal nodes have no nodeset
    voltages = {}
    for name, k in column.items():
        match = re.fullmatch(r"v\((.+)\)", name)
        if match and "#" not in match.group(1):
            voltages[match.group(1)] = rows[-1, k]
    return vref[-1], voltages


def check_agreement(keys, points, ramp_vref):
    for key, (vref, _) in zip(keys, points, strict=True):
        difference = abs(vref - ramp_vref)
        if difference > AGREEMENT:
            raise MeasureError(
                f"{key}: the re-solved VREF {vref:.6f} V is {difference * 1e3:.3f} mV off the ramp's {ramp_vref:.6f} V"
            )


class Runner:
    """Writes decks in the run folder and runs ngspice on them."""

    def __init__(self, bench, folder, header, netlist):
        self.bench = bench
        self.folder = folder
        self.header = header
        self.netlist = netlist

    def run(self, name, circuit, body):
        deck = self.folder / f"{name}.sp"
        deck.write_text(
            f"* weyref {self.bench.name} bench, {name}\n"
            f".include {self.header}\n"
            f".include {self.netlist}\n"
            f"{circuit}"
            f".control\n{body}\n.endc\n.end\n"
        )
        log = self.folder / f"{name}.log"
        print(f"running {deck.name}", flush=True)
        result = subprocess.run(
            ["ngspice", "-b", str(deck)], cwd=self.folder, capture_output=True, text=True, timeout=900
        )
        output = result.stdout + result.stderr
        log.write_text(output)
        post.check_deck_log(log)
        if result.returncode != 0 or re.search(r"^\s*error", output, re.I | re.M):
            raise MeasureError(f"ngspice failed on {deck.name}; see {log}")
        return output

    def clear_records(self):
        for record in self.bench.records:
            (self.folder / record).unlink(missing_ok=True)

    def points(self, output, label):
        """Operating points of a deck, each checked for conduction and against a transient fallback."""
        if "Transient op started" in output:
            raise MeasureError(f"{label}: the operating point fell back to a transient one")
        figures = read_figures(output)
        points = []
        for key in self.bench.keys:
            vref, idd, strings = operating_point(figures, key, self.bench)
            check_conducting(f"{label} {key}", vref, idd, strings)
            points.append((vref, idd))
        return points

    def hinted(self):
        """The analyses about the operating point that the node hints give, or None if it is false."""
        self.clear_records()
        circuit = inline_circuit(self.bench.circuit)
        try:
            output = self.run(f"{self.bench.name}_hinted", circuit, self.bench.body())
            return self.points(output, "hinted operating point")
        except MeasureError as error:
            print(f"{self.bench.name}: false DC point ({error}); solving it from a supply ramp")
            return None

    def resolved(self):
        """The analyses about the settled end of a supply ramp from zero, node hints dropped."""
        self.clear_records()
        circuit = strip_nodesets(inline_circuit(self.bench.circuit))
        raw = self.folder / f"{self.bench.name}_ramp.raw"
        raw.unlink(missing_ok=True)
        ramp_body = (
            "save allv i(vsup)\n"
            "alter vsup dc = 0\n"
            f"tran 10u {RAMP_STOP:g} {RAMP_KEPT:g} {RAMP_STEP:g}\n"
            "set filetype=ascii\n"
            f"write {raw.name}"
        )
        self.run(f"{self.bench.name}_ramp", circuit, ramp_body)
        ramp_vref, voltages = ramp_end(raw, self.bench)
        print(f"{self.bench.name}: {len(voltages)} node voltages from the ramp's end set as nodesets")

        output = self.run(f"{self.bench.name}_resolved", circuit + nodeset_cards(voltages), self.bench.body())
        points = self.points(output, "re-solved operating point")
        check_agreement(self.bench.keys, points, ramp_vref)
        return points


def psrr_db(path, frequency=PSRR_FREQUENCY):
    """Rejection from a unit AC supply to VREF at one frequency, in dB."""
    frequencies, data = read_wrdata_complex(path, 1)
    if frequencies.size != 1 or abs(frequencies[0] / frequency - 1) > 1e-9:
        raise MeasureError(f"{path}: expected one point at {frequency:g} Hz, got {frequencies.tolist()}")
    magnitude = abs(data[0, 0])
    if magnitude == 0:
        raise MeasureError(f"{path}: VREF does not move with the supply")
    return -20 * math.log10(magnitude)


def environment():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not run by signoff: {', '.join(missing)} unset")
    folder = Path(os.environ["SIGNOFF_DIR"])

    # take every leaf block as signoff gives it
    text = leaf_cells(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    netlist = folder / "cells_all.spice"
    netlist.write_text(text)
    return folder, os.environ["SIGNOFF_HEADER"], netlist


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: ac.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = BENCHES[argv[1]]()
    try:
        folder, header, netlist = environment()
        runner = Runner(bench, folder, header, netlist)

        # solve from the hints, and again from a supply ramp if the point is false
        points = runner.hinted()
        resolved = points is None
        if resolved:
            points = runner.resolved()
        print(f"points solved again from a supply ramp: {bench.name if resolved else 'none'}")

        bench.figures(folder, points)
    except (MeasureError, OSError, ValueError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
