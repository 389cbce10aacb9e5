"""TC of the trimmed reference with the kit's resistor coefficient restored."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from weyref.measure import MeasureError, box_tc_ppm, least_tc_code, read_figures  # noqa: E402

# res_xhigh_po body coefficients as the kit gives them, tnom 25 C
SHEET_RS = 2000.0
TC1 = -1.47e-3 - 5e-7 * SHEET_RS
TC2 = 2.7e-6
TNOM = 25.0
LENGTH_OFFSET = 0.0592

TEMPERATURES = list(range(0, 71, 5))
BLOCKS = ["weyref_core", "weyref_ctat", "weyref_tctrim", "weyref_biastrim", "weyref_startup", "weyref_testmux"]
TARGET_FILE = ROOT / "benches" / "tc_target.txt"
VREF_WINDOW = (0.3, 0.7)


def body_factor(temperature):
    delta = temperature - TNOM
    return 1.0 + TC1 * delta + TC2 * delta * delta


def restore_coefficient(netlist):
    """Scale every res_xhigh_po body length by the parameter rfactor.

    ngspice evaluates the kit's body resistance as a behavioural element and drops
    its tc1 and tc2, so each temperature point sets rfactor to the kit's body
    factor and re-parses the circuit.
    """
    pattern = re.compile(r"(\bl\s*=\s*)([0-9.eE+-]+)")
    lines = []
    count = 0
    for line in netlist.splitlines():
        if "sky130_fd_pr__res_xhigh_po" in line and not line.lstrip().startswith(("*", ".")):
            match = pattern.search(line)
            if match is None:
                raise MeasureError(f"no length on resistor line: {line}")
            length = float(match.group(2))
            body = f"{{{LENGTH_OFFSET}+{length - LENGTH_OFFSET:.6g}*rfactor}}"
            line = line[: match.start(2)] + body + line[match.end(2):]
            count += 1
        lines.append(line)
    if count == 0:
        raise MeasureError("the netlist holds no res_xhigh_po")
    return "\n".join(lines) + "\n", count


class Simulator:
    """Writes decks in the run folder and runs ngspice on them."""

    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.hints = {}

    def run(self, name, body):
        deck = self.folder / f"{name}.sp"
        pairs = [f"v({node})={value:.9g}" for node, value in self.hints.items()]
        hints = "\n+ ".join(" ".join(pairs[i : i + 6]) for i in range(0, len(pairs), 6))
        deck.write_text(
            f"* weyref tc bench, {name}\n"
            f".include {self.header}\n"
            f".param rfactor=1\n"
            f".include {self.netlist}\n"
            f".include {ROOT}/spice/weyref.spice\n"
            f".include {ROOT}/benches/dut.spi\n"
            + (f".nodeset\n+ {hints}\n" if hints else "")
            + f".options num_threads=1\n"
            f"vsup vsup 0 {self.vdd}\n"
            f".control\n{body}\n.endc\n.end\n"
        )
        log = self.folder / f"{name}.log"
        result = subprocess.run(
            ["ngspice", "-b", str(deck)], cwd=self.folder, capture_output=True, text=True, timeout=900
        )
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr, re.I | re.M):
            raise MeasureError(f"ngspice failed on {deck.name}; see {log}")
        return read_figures(result.stdout)

    def take_hints(self):
        """Every node voltage of the reference at this corner and 27 C, as DC starting points.

        The fixture's starting points are typical values and cover only the core; with
        them, at ss or 0 C and at single points of a sweep, the solver landed on a false
        point with the string at kilovolts. A nodeset on every node of a conducting
        point keeps each later solve near it (failure notes, tc bench).
        """
        body = (
            "save all\nop\nlet idd = -i(vsup)\necho \"vref_hint = $&v(vref)\"\necho \"idd_hint = $&idd\"\n"
            "print all > hints_all.txt"
        )
        figures = self.run("hints", body)
        check_conducting(figures, "hint")
        self.hints = read_node_voltages(self.folder / "hints_all.txt")

    def restored_sweep(self, code):
        """VREF at every temperature, each point re-parsed with its resistor factor."""
        steps = []
        for temperature in TEMPERATURES:
            steps.append(
                f"alterparam rfactor = {body_factor(temperature):.9f}\n"
                f"reset\noption temp = {temperature}\nop\n"
                f"let idd = -i(vsup)\n"
                f"echo \"vref_{temperature} = $&v(vref)\"\n"
                f"echo \"idd_{temperature} = $&idd\""
            )
        figures = self.run(f"restored_{code}", f"save vref i(vsup)\nalterparam tc_code = {code}\n" + "\n".join(steps))
        return [check_conducting(figures, temperature) for temperature in TEMPERATURES]

    def plain_sweep(self, code):
        """VREF over temperature as ngspice gives it, the resistor coefficient dropped.

        Each point is solved afresh from the corner's hints, as in the restored sweep: a
        solve that starts from the last temperature's point once landed on a false point
        with the string at kilovolts (failure notes, tc bench).
        """
        body = f"save vref i(vsup)\nalterparam tc_code = {code}\nalterparam rfactor = 1\n" + "\n".join(
            f"reset\noption temp = {temperature}\nop\nlet idd = -i(vsup)\necho \"vref_{temperature} = $&v(vref)\"\necho \"idd_{temperature} = $&idd\""
            for temperature in TEMPERATURES
        )
        figures = self.run(f"plain_{code}", body)
        return [check_conducting(figures, temperature) for temperature in TEMPERATURES]

    def vref_at_codes(self, name, codes):
        """VREF at 27 C, restored, for the given TC codes."""
        body = [f"save vref i(vsup)\nalterparam rfactor = {body_factor(27):.9f}"]
        for code in codes:
            body.append(
                f"alterparam tc_code = {code}\nreset\noption temp = 27\nop\nlet idd = -i(vsup)\n"
                f"echo \"vref_{code} = $&v(vref)\"\necho \"idd_{code} = $&idd\""
            )
        figures = self.run(name, "\n".join(body))
        return {code: check_conducting(figures, code) for code in codes}


def read_node_voltages(path):
    """Node voltages of the reference (under xdut, and VREF) from an ngspice `print all` file."""
    if not path.exists():
        raise MeasureError(f"no node voltages in {path}")
    voltages = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if match is None:
            continue
        name = match.group(1).lower()
        if "#" in name or not (name.startswith("xdut.") or name == "vref"):
            continue
        try:
            voltages[name] = float(match.group(2))
        except ValueError:
            raise MeasureError(f"unparsed node voltage in {path}: {line}") from None
    for node in ("vref", "xdut.gp", "xdut.ng", "xdut.x", "xdut.vsub", "xdut.vptat"):
        if node not in voltages:
            raise MeasureError(f"node {node} missing from {path}")
    return voltages


def check_conducting(figures, key):
    vref = figures.get(f"vref_{key}")
    idd = figures.get(f"idd_{key}")
    if vref is None or idd is None:
        raise MeasureError(f"no operating point printed for {key}")
    if not VREF_WINDOW[0] <= vref <= VREF_WINDOW[1] or not 50e-9 <= idd <= 600e-9:
        raise MeasureError(f"operating point at {key} outside the conducting window: VREF {vref} V, {idd * 1e9:.1f} nA")
    return vref


def segment_check(simulator):
    """A lone unit segment must follow the kit's tc1 and tc2 once restored."""
    deck = (
        "save i(vseg)\n"
        + "\n".join(
            f"alterparam rfactor = {body_factor(temperature):.9f}\nreset\noption temp = {temperature}\nop\n"
            f"echo \"iseg_{temperature} = $&i(vseg)\""
            for temperature in (0, 70)
        )
    )
    folder = simulator.folder
    text = (
        "* lone res_xhigh_po unit segment\n"
        f".include {simulator.header}\n.param rfactor=1\n"
        "vseg a 0 1\n"
        f"xseg a 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={{{LENGTH_OFFSET}+{68 - LENGTH_OFFSET}*rfactor}}\n"
        f".control\n{deck}\n.endc\n.end\n"
    )
    path = folder / "segment.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=300)
    (folder / "segment.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError("ngspice failed on the lone segment")
    figures = read_figures(result.stdout)
    simulated = figures["iseg_0"] / figures["iseg_70"]
    expected = body_factor(70) / body_factor(0)
    return 100 * abs(simulated / expected - 1), simulated


def pick_code(simulator, target):
    """Pick the code whose 27 C VREF lands nearest the target, from codes 0, 64 and 127."""
    readings = simulator.vref_at_codes("read_27c", [0, 64, 127])
    step = (readings[127] - readings[0]) / 127
    if step <= 0:
        raise MeasureError(f"VREF falls with the TC code ({readings})")
    estimate = round(64 + (target - readings[64]) / step)
    estimate = min(max(estimate, 1), 126)
    neighbours = simulator.vref_at_codes("confirm_27c", [estimate - 1, estimate, estimate + 1])
    code = min(neighbours, key=lambda c: (abs(neighbours[c] - target), c))
    print(f"readings at 27 C: {readings}, estimate {estimate}, picked {code}")
    return code, neighbours[code]


def environment():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not run by signoff: {', '.join(missing)} unset")
    folder = Path(os.environ["SIGNOFF_DIR"])

    # take the core as signoff gives it and the schematic blocks from spice/
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    for block in BLOCKS:
        if not re.search(rf"^\.subckt\s+{block}\b", text, re.M | re.I):
            text += (ROOT / "spice" / f"{block}.spice").read_text()
    netlist, count = restore_coefficient(text)
    restored = folder / "cells_restored.spice"
    restored.write_text(netlist)
    print(f"restored the coefficient on {count} res_xhigh_po segments")
    simulator = Simulator(folder, os.environ["SIGNOFF_HEADER"], restored)
    simulator.take_hints()
    return simulator


def find_target():
    """At typical, the 27 C VREF of the code with the least box TC, from sweeps at codes 0 and 127."""
    simulator = environment()
    low = simulator.restored_sweep(0)
    high = simulator.restored_sweep(127)
    best = None
    for tenth in range(0, 1271):
        code = tenth / 10
        curve = [a + (b - a) * code / 127 for a, b in zip(low, high)]
        tc = box_tc_ppm(TEMPERATURES, curve)
        if best is None or tc < best[0]:
            best = (tc, code)
    tc, code = best
    simulator_27 = simulator.vref_at_codes("target_27c", [0, 127])
    target = simulator_27[0] + (simulator_27[127] - simulator_27[0]) * code / 127
    print(f"zero-TC code {code:.1f}, box TC {tc:.2f} ppm/C, VREF at 27 C {target:.6f} V")
    return target


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--find-target", action="store_true", help="print the typical zero-TC VREF and write it")
    arguments = parser.parse_args()
    try:
        if arguments.find_target:
            target = find_target()
            TARGET_FILE.write_text(
                "# VREF at 27 C of the zero-TC code at tt, 1.8 V, restored resistor coefficient\n"
                "# written by python3 benches/tc.py --find-target under signoff at tt\n"
                f"{target:.6f}\n"
            )
            print(f"wrote {TARGET_FILE}")
            return 0

        simulator = environment()

        # check the restored coefficient on a lone segment
        error, ratio = segment_check(simulator)
        print(f"lone segment current 0 C / 70 C: {ratio:.5f}")
        print(f"segment_tc_error_pct = {error:.4f}")
        if error > 1:
            raise MeasureError(f"the restored segment misses the kit's coefficient by {error:.2f} %")

        # pick the code from 27 C readings
        lines = [line for line in TARGET_FILE.read_text().splitlines() if line and not line.startswith("#")]
        if len(lines) != 1:
            raise MeasureError(f"{TARGET_FILE} holds no single target")
        target = float(lines[0])
        code, vref27 = pick_code(simulator, target)

        # sweep temperature at the code and its upper neighbour
        centre = simulator.restored_sweep(code)
        upper = simulator.restored_sweep(code + 1)
        lower = [2 * c - u for c, u in zip(centre, upper)]
        plain = simulator.plain_sweep(code)
        tc = {code - 1: box_tc_ppm(TEMPERATURES, lower), code: box_tc_ppm(TEMPERATURES, centre), code + 1: box_tc_ppm(TEMPERATURES, upper)}
        for temperature, restored_value, plain_value in zip(TEMPERATURES, centre, plain):
            print(f"{temperature:3d} C  VREF {restored_value:.6f} V restored, {plain_value:.6f} V plain")
        print(f"neighbour TC, lower one extrapolated from the two swept codes: {tc}")
        print(f"code = {code}")
        print(f"best_code = {least_tc_code(tc)}")
        print(f"vref_trimmed_v = {vref27:.6f}")
        print(f"restored_shift_70c_mv = {(centre[-1] - plain[-1]) * 1e3:.4f}")
        print(f"tc_plain_ppm = {box_tc_ppm(TEMPERATURES, plain):.3f}")
        print(f"tc_ppm = {tc[code]:.3f}")
    except (MeasureError, OSError, ValueError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
