"""TC of the trimmed reference with the kit's resistor coefficient restored."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from weyref.measure import (  # noqa: E402
    IDD_WINDOW,
    RAMP_SETTLED,
    STRING_WINDOW,
    VREF_WINDOW,
    MeasureError,
    box_tc_ppm,
    least_tc_code,
    read_figures,
)
from weyref import trim  # noqa: E402
from weyref.resistor import kit_coefficients  # noqa: E402

TEMPERATURES = list(range(0, 71, 5))
BLOCKS = ["weyref_core", "weyref_ctat", "weyref_tctrim", "weyref_biastrim", "weyref_startup", "weyref_testmux"]
CONFIGURATION = ROOT / "signoff" / "weyref.toml"
TARGET_FILE = ROOT / "benches" / "tc_target.txt"
UNIT_WIDTH, UNIT_LENGTH = 0.35, 68.0

# Supply ramps that re-solve a false DC point, tried in turn: (ramp time, maximum step). Each
# rises in ten segments, as in the start-up bench, since one 100 us segment with 20 us steps
# ended on false states under mismatch; a 100 us ramp with 10 us steps still ran away to VSUB
# at -2 kV on one sample, where a 1 ms ramp settled.
RAMP_ATTEMPTS = ((100e-6, 10e-6), (1e-3, 10e-6), (1e-3, 2.5e-6))
RAMP_SEGMENTS = 10
RAMP_STOP = 40e-3

# TEST_SEL codes of the trim readings
TEST_VBE, TEST_VSUB, TEST_VPTAT, TEST_VREF, TEST_IBIAS, TEST_VREF_A = 1, 2, 3, 4, 5, 6
VREF_A_WINDOW = (0.15, 0.45)


class Point:
    """One DC point of the reference: codes, temperature and resistor factor."""

    def __init__(self, key, temperature, rfactor, code, bias_code=7, test_code=0):
        self.key = key
        self.temperature = temperature
        self.rfactor = rfactor
        self.code = code
        self.bias_code = bias_code
        self.test_code = test_code
        # VREF is ROUT a IP alone, about half its value, while TEST reads it with b IC out
        self.vref_window = VREF_A_WINDOW if test_code == TEST_VREF_A else VREF_WINDOW

    def setup(self):
        # reset re-parses the circuit for the new factor and drops earlier alters,
        # so the temperature and the bias code are set after it
        return (
            f"alterparam rfactor = {self.rfactor:.9f}\nalterparam tc_code = {self.code}\n"
            f"alterparam bias_code = {self.bias_code}\nalterparam test_code = {self.test_code}\n"
            f"reset\noption temp = {self.temperature}"
        )


def restore_coefficient(netlist, length_offset):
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
            body = f"{{{length_offset}+{length - length_offset:.6g}*rfactor}}"
            line = line[: match.start(2)] + body + line[match.end(2):]
            count += 1
        lines.append(line)
    if count == 0:
        raise MeasureError("the netlist holds no res_xhigh_po")
    return "\n".join(lines) + "\n", count


def check_conducting(figures, key, vref_window=VREF_WINDOW):
    """VREF of a DC point, or an error when it lies outside the conducting window."""
    vref = figures.get(f"vref_{key}")
    idd = figures.get(f"idd_{key}")
    if vref is None or idd is None:
        raise MeasureError(f"no operating point printed for {key}")
    if not vref_window[0] <= vref <= vref_window[1] or not IDD_WINDOW[0] <= idd <= IDD_WINDOW[1]:
        raise MeasureError(f"operating point at {key} outside the conducting window: VREF {vref} V, {idd * 1e9:.1f} nA")
    for node in ("vsub", "vptat", "x"):
        value = figures.get(f"{node}_{key}")
        if value is not None and not STRING_WINDOW[0] <= value <= STRING_WINDOW[1]:
            raise MeasureError(f"operating point at {key} outside the conducting window: {node.upper()} {value} V")
    return vref


def conducts(figures, key, vref_window=VREF_WINDOW):
    try:
        check_conducting(figures, key, vref_window)
    except MeasureError:
        return False
    return True


def point_report(key, with_ibias):
    lines = [
        "let idd = -i(vsup)",
        f'echo "vref_{key} = $&v(vref)"',
        f'echo "idd_{key} = $&idd"',
        f'echo "vsub_{key} = $&v(xdut.vsub)"',
        f'echo "vptat_{key} = $&v(xdut.vptat)"',
        f'echo "x_{key} = $&v(xdut.x)"',
        f'echo "test_{key} = $&v(test)"',
        f'echo "vibias_{key} = $&v(ibias)"',
    ]
    if with_ibias:
        lines.append(f'echo "ibias_{key} = $&i(vibias)"')
    return "\n".join(lines)


class Simulator:
    """Writes decks in the run folder and runs ngspice on them."""

    def __init__(self, folder, header, netlist, coefficients):
        self.tester = ""
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.coefficients = coefficients
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.hints = {}
        self.resolved = []

    def deck(self, name, body, supply):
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
            + f".options num_threads=1 method=gear\n"
            f"{supply}\n{self.tester}\n"
            f".control\n{body}\n.endc\n.end\n"
        )
        return deck

    def run(self, name, body, supply=None):
        return self.run_deck(self.deck(name, body, supply or f"vsup vsup 0 {self.vdd}"))

    def run_deck(self, deck):
        log = deck.with_suffix(".log")
        print(f"running {deck.name}", flush=True)
        result = subprocess.run(
            ["ngspice", "-b", str(deck)], cwd=self.folder, capture_output=True, text=True, timeout=900
        )
        output = result.stdout + result.stderr
        log.write_text(output)
        if result.returncode != 0 or re.search(r"^\s*error", output, re.I | re.M):
            raise MeasureError(f"ngspice failed on {deck.name}; see {log}")
        # ngspice takes a control expression it can't parse as false and goes on
        if re.search(r"^PPerror", output, re.M):
            raise MeasureError(f"ngspice could not parse a control expression of {deck.name}; see {log}")
        # an operating point that fell back to a transient one may sit on a false state
        if "Transient op started" in output:
            raise MeasureError(f"an operating point of {deck.name} fell back to a transient one; see {log}")
        return read_figures(result.stdout)

    @property
    def tester_save(self):
        return "i(vhold)" if self.tester else ""

    def take_hints(self):
        """Every node voltage of the reference at this corner and 27 C, as DC starting points.

        The hints only speed up the later solves. Every point is still checked for
        conduction, and a false one is solved again from a supply ramp.
        """
        point = Point("hint", 27, self.coefficients.body_factor(27), 64)
        body = f"save all\n{point.setup()}\nop\n{point_report('hint', False)}\nprint all > hints_all.txt"
        try:
            figures = self.run("hints", body)
        except MeasureError as error:
            print(f"hint solve failed ({error}); taking no hints")
            return
        if not conducts(figures, "hint"):
            print("hint solve landed on a false point; taking no hints")
            return
        self.hints = read_node_voltages(self.folder / "hints_all.txt")

    def ramp_solve(self, name, point, with_ibias):
        """A DC point taken from the settled end of a supply ramp from zero.

        The ramps of RAMP_ATTEMPTS are tried in turn; the first that ends settled in the
        conducting window gives the point, and if none does the point fails.
        """
        errors = []
        for attempt, (ramp_time, step) in enumerate(RAMP_ATTEMPTS, start=1):
            deck = name if attempt == 1 else f"{name}_try{attempt}"
            try:
                return self.ramp_point(deck, point, with_ibias, ramp_time, step)
            except MeasureError as error:
                errors.append(f"{ramp_time * 1e6:g} us ramp, {step * 1e6:g} us steps: {error}")
                print(f"{deck}: {error}")
        raise MeasureError(f"{name}: no supply ramp settled ({'; '.join(errors)})")

    def ramp_point(self, name, point, with_ibias, ramp_time, step):
        """The settled end of one supply ramp from zero, checked for conduction."""
        stop = RAMP_STOP
        body = (
            f"save vref i(vsup) i(vibias) xdut.vsub xdut.vptat xdut.x test ibias {self.tester_save}\n{point.setup()}\n"
            f"tran 10u {stop:g} 0 {step:g}\n"
            f"meas tran vref_early find v(vref) at={stop - 4e-3:g}\n"
            f"meas tran vref_late find v(vref) at={stop:g}\n"
            f"meas tran idd_late find i(vsup) at={stop:g}\n"
            f"meas tran ibias_late find i(vibias) at={stop:g}\n"
            f"meas tran vsub_late find v(xdut.vsub) at={stop:g}\n"
            f"meas tran vptat_late find v(xdut.vptat) at={stop:g}\n"
            f"meas tran x_late find v(xdut.x) at={stop:g}\n"
            f"meas tran test_late find v(test) at={stop:g}\n"
            f"meas tran vibias_late find v(ibias) at={stop:g}"
            + (f"\nmeas tran held_late find i(vhold) at={stop:g}" if self.tester else "")
        )
        corners = " ".join(
            f"{ramp_time * k / RAMP_SEGMENTS:g} {self.vdd * k / RAMP_SEGMENTS:g}" for k in range(1, RAMP_SEGMENTS + 1)
        )
        figures = self.run(name, body, f"vsup vsup 0 dc 0 pwl(0 0 {corners})")
        fields = ["vref_early", "vref_late", "idd_late", "ibias_late", "vsub_late", "vptat_late", "x_late", "test_late", "vibias_late"]
        for field in fields + (["held_late"] if self.tester else []):
            if field not in figures:
                raise MeasureError(f"{name}: measure {field} found no value")
        key = point.key
        solved = {
            f"vref_{key}": figures["vref_late"],
            f"idd_{key}": -figures["idd_late"],
            f"vsub_{key}": figures["vsub_late"],
            f"vptat_{key}": figures["vptat_late"],
            f"x_{key}": figures["x_late"],
            f"test_{key}": figures["test_late"],
            f"vibias_{key}": figures["vibias_late"],
        }
        if self.tester:
            solved[f"held_{key}"] = figures["held_late"]
        if with_ibias:
            solved[f"ibias_{key}"] = figures["ibias_late"]
        drift = abs(figures["vref_late"] - figures["vref_early"])
        check_conducting(solved, key, point.vref_window)
        if drift > RAMP_SETTLED:
            raise MeasureError(f"{name}: VREF still moves {drift * 1e6:.1f} uV in the last 4 ms of the ramp")
        return solved

    def solve(self, name, points, with_ibias=False):
        """Figures of every point, each checked for conduction.

        The points are solved from the hints in one deck. A point that lands outside
        the conducting window, or a deck that ngspice stops on, is solved again from a
        supply ramp, point by point.
        """
        body = [f"save vref i(vsup) i(vibias) xdut.vsub xdut.vptat xdut.x test ibias {self.tester_save}"]
        for point in points:
            held = f'\necho "held_{point.key} = $&i(vhold)"' if self.tester else ""
            body.append(f"{point.setup()}\nop\n{point_report(point.key, with_ibias)}{held}")
        try:
            figures = self.run(name, "\n".join(body))
        except MeasureError as error:
            print(f"{name}: {error}; solving each point from a supply ramp")
            figures = {}
        for point in points:
            if conducts(figures, point.key, point.vref_window):
                continue
            vref = figures.get(f"vref_{point.key}")
            idd = figures.get(f"idd_{point.key}")
            print(f"{name}: false DC point at {point.key} (VREF {vref}, supply {idd}); solving it from a supply ramp")
            figures.update(self.ramp_solve(f"{name}_ramp_{point.key}", point, with_ibias))
            self.resolved.append(f"{name}:{point.key}")
        return figures

    def restored_sweep(self, code, with_ibias=False):
        """VREF at every temperature, each point re-parsed with its resistor factor."""
        points = [Point(f"t{t}", t, self.coefficients.body_factor(t), code) for t in TEMPERATURES]
        figures = self.solve(f"restored_{code}", points, with_ibias)
        vref = [check_conducting(figures, point.key) for point in points]
        ibias = [figures[f"ibias_{point.key}"] for point in points] if with_ibias else None
        return vref, ibias

    def plain_sweep(self, code):
        """VREF over temperature as ngspice gives it, the resistor coefficient dropped."""
        points = [Point(f"t{t}", t, 1.0, code) for t in TEMPERATURES]
        figures = self.solve(f"plain_{code}", points)
        return [check_conducting(figures, point.key) for point in points]

    def vref_at_codes(self, name, codes):
        """VREF at 27 C, restored, for the given TC codes."""
        points = [Point(f"c{code}", 27, self.coefficients.body_factor(27), code) for code in codes]
        figures = self.solve(name, points)
        return {code: check_conducting(figures, f"c{code}") for code in codes}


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


def segment_check(simulator):
    """A lone unit segment, restored, against the kit's coefficients computed apart.

    The expected ratio is the kit's head and body resistance at 0 and 70 C from the
    parsed coefficients, not the factor that the restore applies.
    """
    coefficients = simulator.coefficients
    offset = coefficients.length_offset
    deck = "save i(vseg)\n" + "\n".join(
        f"alterparam rfactor = {coefficients.body_factor(temperature):.9f}\nreset\noption temp = {temperature}\nop\n"
        f"echo \"iseg_{temperature} = $&i(vseg)\""
        for temperature in (0, 70)
    )
    folder = simulator.folder
    text = (
        "* lone res_xhigh_po unit segment\n"
        f".include {simulator.header}\n.param rfactor=1\n"
        "vseg a 0 0.1\n"
        f"xseg a 0 0 sky130_fd_pr__res_xhigh_po w={UNIT_WIDTH} l={{{offset}+{UNIT_LENGTH - offset}*rfactor}}\n"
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
    expected = coefficients.segment_resistance(UNIT_WIDTH, UNIT_LENGTH, 70) / coefficients.segment_resistance(
        UNIT_WIDTH, UNIT_LENGTH, 0
    )
    return 100 * abs(simulated / expected - 1), simulated, expected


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


def read_part(simulator, code=64):
    """The procedure's 27 C readings on TEST, through the meter on the bench's TEST pin."""
    factor = simulator.coefficients.body_factor(27)
    selects = {
        "vref_0": (0, TEST_VREF),
        "vref_64": (64, TEST_VREF),
        "vref_127": (127, TEST_VREF),
        "vref_a_0": (0, TEST_VREF_A),
        "vbe": (code, TEST_VBE),
        "vsub": (code, TEST_VSUB),
        "vptat": (code, TEST_VPTAT),
    }
    points = {name: Point(name, 27, factor, tc_code, test_code=test) for name, (tc_code, test) in selects.items()}
    figures = simulator.solve("read_27c", list(points.values()))
    readings = {}
    for name, point in points.items():
        check_conducting(figures, point.key, point.vref_window)
        readings[name] = figures[f"test_{point.key}"]
    # the b IC-out reading at code 0 against its node, as the testmode bench does at code 64
    error = abs(readings["vref_a_0"] - figures["vref_vref_a_0"]) * 1e3
    print(f"TEST at 110 and TC code 0 reads {readings['vref_a_0']:.6f} V, VREF {figures['vref_vref_a_0']:.6f} V")
    print(f"read_error_vref_b_out_0_mv = {error:.4f}")
    return readings


def read_neighbours(simulator, code):
    """VREF on TEST at the picked code and its neighbours."""
    factor = simulator.coefficients.body_factor(27)
    codes = [k for k in (code - 1, code, code + 1) if 0 <= k < 128]
    points = [Point(f"n{k}", 27, factor, k, test_code=TEST_VREF) for k in codes]
    figures = simulator.solve("confirm_27c", points)
    nodes = {k: check_conducting(figures, f"n{k}") for k in codes}
    return {k: figures[f"test_n{k}"] for k in codes}, nodes


def procedure_code(simulator):
    """The TC code that the trim procedure picks from the part's TEST readings."""
    constants = trim.Constants.load(trim.CONSTANTS_FILE)
    readings = read_part(simulator)
    print("TEST readings at 27 C: " + ", ".join(f"{name} {value:.6f} V" for name, value in readings.items()))
    code, predicted, estimate = trim.tc_code(readings, constants)
    neighbours, nodes = read_neighbours(simulator, code)
    trim.confirm(code, neighbours, estimate)
    print(f"procedure: code {code}, predicted box TC {predicted:.2f} ppm/C, b IC gain {estimate.b_gain:.4f}, a0 IP gain {estimate.a0_gain:.4f}")
    return code, nodes[code], readings


def read_ibias(simulator, code, bias_codes):
    """IBIAS steered to TEST, with TEST held at the voltage of IBIAS's own load."""
    factor = simulator.coefficients.body_factor(27)
    load = simulator.solve("ibias_load", [Point("load", 27, factor, code)])
    check_conducting(load, "load")
    voltage = load["vibias_load"]
    simulator.tester = f"vhold test 0 {voltage:.6f}"
    try:
        points = [Point(f"i{bias}", 27, factor, code, bias, TEST_IBIAS) for bias in bias_codes]
        figures = simulator.solve("ibias_27c", points)
    finally:
        simulator.tester = ""
    currents = {}
    for bias, point in zip(bias_codes, points):
        check_conducting(figures, point.key)
        currents[bias] = figures[f"held_{point.key}"]
    print(f"IBIAS on TEST held at {voltage:.4f} V: " + ", ".join(f"code {b} {i * 1e9:.3f} nA" for b, i in currents.items()))
    return currents


def read_target():
    lines = [line for line in TARGET_FILE.read_text().splitlines() if line and not line.startswith("#")]
    if len(lines) != 1:
        raise MeasureError(f"{TARGET_FILE} holds no single target")
    return float(lines[0])


def drawn_blocks(configuration=CONFIGURATION):
    """Leaf blocks that have a layout key in the whole reference's configuration."""
    with open(configuration, "rb") as file:
        cells = tomllib.load(file).get("cell", [])
    return {cell["name"] for cell in cells if cell.get("layout")}


def leaf_cells(text, drawn=None):
    """Check that signoff gave every leaf block, and every drawn one as extracted.

    WEYREF_SCHEMATIC_RUN=1, set only by make schematic-run, accepts schematics in place of
    the drawn blocks for the run that compares the two.
    """
    drawn = drawn_blocks() if drawn is None else drawn
    schematic_run = os.environ.get("WEYREF_SCHEMATIC_RUN") == "1"
    for block in BLOCKS:
        if not re.search(rf"^\.subckt\s+{block}\b", text, re.M | re.I):
            raise MeasureError(f"{block} is not among the cells signoff gave this bench: name it in the bench's cell")
        extracted = re.search(rf"^\*\s*{block}, extracted by Magic", text, re.M)
        if block in drawn and not extracted and not schematic_run:
            raise MeasureError(f"{block} has a layout key in {CONFIGURATION.name} but reached this bench as a schematic")
    return text


def environment():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not run by signoff: {', '.join(missing)} unset")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")

    # read the kit's coefficients for the corner's resistors
    coefficients = kit_coefficients(pdk_root, Path(header).read_text())
    print(f"kit res_xhigh_po at this corner: {coefficients.describe()}")

    # take every leaf block as signoff gives it
    text = leaf_cells(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    netlist, count = restore_coefficient(text, coefficients.length_offset)
    restored = folder / "cells_restored.spice"
    restored.write_text(netlist)
    print(f"restored the coefficient on {count} res_xhigh_po segments")
    simulator = Simulator(folder, header, restored, coefficients)
    simulator.take_hints()
    return simulator


def find_target():
    """At typical, the 27 C VREF of the code with the least box TC, from sweeps at codes 0 and 127."""
    simulator = environment()
    low, _ = simulator.restored_sweep(0)
    high, _ = simulator.restored_sweep(127)
    best = None
    for tenth in range(0, 1271):
        code = tenth / 10
        curve = [a + (b - a) * code / 127 for a, b in zip(low, high)]
        tc = box_tc_ppm(TEMPERATURES, curve)
        if best is None or tc < best[0]:
            best = (tc, code)
    tc, code = best
    readings = simulator.vref_at_codes("target_27c", [0, 127])
    target = readings[0] + (readings[127] - readings[0]) * code / 127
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
                "# written by python3 benches/tc.py --find-target under signoff at tt (make tc-target)\n"
                f"{target:.6f}\n"
            )
            print(f"wrote {TARGET_FILE}")
            return 0

        simulator = environment()

        # check the restored coefficient on a lone segment
        error, ratio, expected = segment_check(simulator)
        print(f"lone segment current 0 C / 70 C: {ratio:.5f} simulated, {expected:.5f} from the kit's coefficients")
        print(f"segment_tc_error_pct = {error:.4f}")

        # pick the code with the trim procedure from 27 C readings on TEST
        code, vref27, _ = procedure_code(simulator)

        # sweep temperature at the code and its upper neighbour
        centre, ibias = simulator.restored_sweep(code, with_ibias=True)
        upper, _ = simulator.restored_sweep(code + 1)
        lower = [2 * c - u for c, u in zip(centre, upper)]
        plain = simulator.plain_sweep(code)
        tc = {code - 1: box_tc_ppm(TEMPERATURES, lower), code: box_tc_ppm(TEMPERATURES, centre), code + 1: box_tc_ppm(TEMPERATURES, upper)}
        for temperature, restored_value, plain_value, current in zip(TEMPERATURES, centre, plain, ibias):
            print(f"{temperature:3d} C  VREF {restored_value:.6f} V restored, {plain_value:.6f} V plain, IBIAS {current * 1e9:.3f} nA")
        print(f"neighbour TC, lower one extrapolated from the two swept codes: {tc}")
        print(f"points solved again from a supply ramp: {', '.join(simulator.resolved) or 'none'}")
        print(f"code = {code}")
        print(f"best_code = {least_tc_code(tc)}")
        print(f"vref_trimmed_v = {vref27:.6f}")
        print(f"vref_0c_v = {centre[0]:.6f}")
        print(f"vref_70c_v = {centre[-1]:.6f}")
        print(f"ibias_0c_na = {ibias[0] * 1e9:.4f}")
        print(f"ibias_70c_na = {ibias[-1] * 1e9:.4f}")
        print(f"restored_shift_70c_mv = {(centre[-1] - plain[-1]) * 1e3:.4f}")
        print(f"tc_plain_ppm = {box_tc_ppm(TEMPERATURES, plain):.3f}")
        print(f"tc_ppm = {tc[code]:.3f}")
    except (MeasureError, trim.TrimError, OSError, ValueError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
