"""Model of the reference from block benches, against the whole circuit."""

import argparse
import json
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

import noise  # noqa: E402
from tc import Point, check_conducting, environment  # noqa: E402
from weyref import trim  # noqa: E402
from weyref.measure import MeasureError  # noqa: E402
from weyref.model import (  # noqa: E402
    FORMAT,
    R1_UNITS,
    R2_UNITS,
    R3_UNITS,
    ROUT_UNITS,
    BENCH_TEMPERATURES,
    TRIM_TEMPERATURE,
    ModelError,
    Parameters,
    Reference,
    trim_yield,
)

UNIT_WIDTH, UNIT_LENGTH = 0.35, 68.0
COMPARED_BENCH_TEMPERATURES = (0, 27, 70)
COMPARED_CODES = (0, 64, 127)
TAP_OHM = 5 * 4 * 0.5e6
MISMATCH_COPIES = 40
YIELD_PARTS = 200
YIELD_SEED = 1
NUDGES = (0.3e-3, -0.7e-3, 1.5e-3)
# a core deck that ngspice stops on ("out of range for ^" in a gmin step) runs again with every
# X target moved, which takes the solver another way
DECK_MOVES = (0.0, 0.37e-3, -0.61e-3)
# VREF of the core alone over that with the TC trim at code 64, for its node hints
CORE_VREF_SHARE = 0.9
# VREF of the core with b IC out of ROUT
VREF_A_WINDOW = (0.12, 0.4)
LOW_VREF = 0.23

# bench devices: the core mirror's diode and cascode, MN1 and MPC, as drawn in the blocks
PMOS_LVT = "sky130_fd_pr__pfet_01v8_lvt"
PMOS = "sky130_fd_pr__pfet_01v8"
NMOS = "sky130_fd_pr__nfet_01v8"
NMOS_LVT = "sky130_fd_pr__nfet_01v8_lvt"


def geometry(width):
    return f"ad={0.29 * width:.4g} as={0.29 * width:.4g} pd={2 * width + 0.58:.4g} ps={2 * width + 0.58:.4g}"


def core_devices(netlist_text, drain, gate, source):
    """The core's own devices between the given ports, as drawn (or as in its schematic)."""
    match = re.search(r"^\.subckt\s+weyref_core\b.*?^\.ends", netlist_text, re.M | re.I | re.S)
    if match is None:
        raise MeasureError("no weyref_core in the netlist")
    devices = []
    for line in match.group(0).splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "xX" and "fet" in fields[5]:
            if [f.upper() for f in fields[1:4]] == [drain, gate, source]:
                devices.append(" ".join(fields[4:]))
    if not devices:
        raise MeasureError(f"no core device from {drain} with its gate on {gate} to {source}")
    return devices


def replica(netlist_text, name, drain, gate, source, nets):
    """A copy of the core's devices between three ports, on bench nets."""
    lines = []
    for k, rest in enumerate(core_devices(netlist_text, drain, gate, source)):
        bulk, model_and_sizes = rest.split(maxsplit=1)
        lines.append(f"x{name}{k} {nets[drain]} {nets[gate]} {nets[source]} {nets.get(bulk.upper(), bulk)} {model_and_sizes}")
    return "\n".join(lines) + "\n"


def mirror_replica(netlist_text, current_name, current):
    """GP and GPC from a copy of the core's diode and cascode, as drawn, carrying IP."""
    nets = {"GP": "gp", "GPC": "gpc", "VDD": "vdd", "VSS": "0"}
    return (
        replica(netlist_text, "rep_d", "GP", "GP", "VDD", nets)
        + replica(netlist_text, "rep_c", "GPC", "GPC", "GP", nets)
        + f"{current_name} gpc 0 {current:.6e}\n"
    )


def ng_replica(netlist_text, current):
    nets = {"NG": "ng", "VSS": "0", "VDD": "vdd"}
    return replica(netlist_text, "rep_n", "NG", "NG", "VSS", nets) + f"ing vdd ng {current:.6e}\n"


def subckt_ports(netlist_text, name):
    match = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)", netlist_text, re.M | re.I)
    if match is None:
        raise MeasureError(f"no subcircuit {name} in the netlist")
    return match.group(1).split()


class Blocks:
    """Block benches at the corner, each a deck of one block with bench sources."""

    def __init__(self, simulator):
        self.sim = simulator
        self.coefficients = simulator.coefficients
        self.text = Path(simulator.netlist).read_text()
        hints = simulator.hints
        for node in ("xdut.vptat", "xdut.vsub", "xdut.x", "xdut.gc", "vref"):
            if node not in hints:
                raise MeasureError(f"no operating point hint for {node}")
        self.hints = hints
        unit = self.unit_ohm(TRIM_TEMPERATURE)
        self.ip27 = (hints["xdut.vptat"] - hints["xdut.vsub"]) / (R1_UNITS * unit)
        self.ic27 = (hints["xdut.x"] - hints["xdut.vsub"]) / (R2_UNITS * unit)
        if not 5e-9 < self.ip27 < 60e-9 or not 5e-9 < self.ic27 < 60e-9:
            raise MeasureError(f"operating point currents out of range: IP {self.ip27}, IC {self.ic27}")

    def core_deck(self, instance, temperature, moved):
        """The core block's deck at one temperature, its X targets moved by the given amount."""
        hints = self.hints
        x_estimate = hints["xdut.x"] - 1.9e-3 * (temperature - TRIM_TEMPERATURE) + moved
        body = (
            f"{instance}\n"
            "* bench amplifier: GC moves until X meets its target\n"
            f"vgcbase gcbase 0 {hints['xdut.gc']:.6f}\n"
            f"vxt xt 0 {x_estimate:.6f}\n"
            "egc gc gcbase x xt 1e4\n"
            "* MPB's drain pulled to VSS, as TEST_SEL 110 does, takes b IC out of ROUT\n"
            "rs4 s4 0 1e15\n"
            + self.core_nodeset(temperature, x_estimate)
        )
        control = [
            "save vptat vsub x vref gc",
            f"alterparam rfactor = {self.coefficients.body_factor(temperature):.9f}\nreset\noption temp = {temperature}",
        ]
        for k, shift in enumerate((-0.01, 0.0, 0.01)):
            key = f"t{temperature}_{k}"
            target = x_estimate + shift
            control.append(
                f"alter vxt dc = {target:.6f}\nop\n"
                + self.nudges(target)
                + "\n".join(f'echo "{node}_{key} = $&v({node})"' for node in ("vptat", "vsub", "x", "vref", "gc"))
                + "\nalter rs4 = 1\nop\n"
                + self.nudges(target, VREF_A_WINDOW)
                + "\n".join(f'echo "{node}_a_{key} = $&v({node})"' for node in ("vptat", "vsub", "x", "vref"))
                + "\nalter rs4 = 1e15"
            )
        return body, "\n".join(control)

    @staticmethod
    def nudges(target, window=(0.2, 0.8)):
        """Solve again with X moved slightly while VREF sits on a false state.

        The behavioural resistor of the ROUT segments can land on a false state at one
        X and not at a neighbouring one; the fits take X as solved, so a nudged point
        serves as well.
        """
        lines = []
        for nudge in NUDGES:
            lines.append(
                f"if v(vref) < {window[0]} or v(vref) > {window[1]}\n"
                f"  echo \"false core point at X {target:.6f}, solved again at X {target + nudge:.6f}\"\n"
                f"  alter vxt dc = {target + nudge:.6f}\n  op\nend\n"
            )
        return "".join(lines)

    def core_nodeset(self, temperature, x_estimate):
        """Node hints of the core alone at a temperature, from the whole circuit's at 27 C.

        String nodes keep their place between the segment's ends. The ROUT nodes are
        lowered by the share of the TC-trim current, which the core alone does not carry.
        """
        hints = self.hints
        vsub, vptat, x = hints["xdut.vsub"], hints["xdut.vptat"], hints["xdut.x"]
        vptat_t = vptat * (temperature + 273.15) / 300.15
        values = {"gp": hints["xdut.gp"], "gpc": hints["xdut.gpc"], "ng": hints["xdut.ng"],
                  "x": x_estimate, "vsub": vsub, "vptat": vptat_t, "vref": CORE_VREF_SHARE * hints["vref"]}
        pairs = [f"v({name})={value:.6g}" for name, value in values.items()]
        for node, value in hints.items():
            if not node.startswith("xdut.xcore."):
                continue
            name = node[len("xdut.xcore."):]
            if re.fullmatch(r"c\d+", name):
                value = vsub + (value - vsub) * (x_estimate - vsub) / (x - vsub)
            elif re.fullmatch(r"p\d+", name):
                value = vsub + (value - vsub) * (vptat_t - vsub) / (vptat - vsub)
            elif re.fullmatch(r"o\d+", name):
                value *= CORE_VREF_SHARE
            elif "." in name:
                continue
            pairs.append(f"v(xcore.{name})={value:.6g}")
        return "".join(".nodeset " + " ".join(pairs[k : k + 6]) + "\n" for k in range(0, len(pairs), 6))

    def unit_ohm(self, temperature):
        return self.coefficients.segment_resistance(UNIT_WIDTH, UNIT_LENGTH, temperature)

    def ip_estimate(self, temperature):
        # PTAT over the string's own coefficient
        return self.ip27 * (temperature + 273.15) / 300.15 * self.unit_ohm(TRIM_TEMPERATURE) / self.unit_ohm(temperature)

    def run(self, name, body, control):
        deck = self.sim.folder / f"{name}.sp"
        deck.write_text(
            f"* weyref model, {name}\n"
            f".include {self.sim.header}\n"
            ".param rfactor=1\n"
            f".include {self.sim.netlist}\n"
            ".options num_threads=1 method=gear\n"
            f"vdd vdd 0 {self.sim.vdd}\n"
            f"{body}\n.control\n{control}\n.endc\n.end\n"
        )
        return self.sim.run_deck(deck)

    # core block with X held by a bench amplifier
    def core(self):
        ports = subckt_ports(self.text, "weyref_core")
        nets = {"VDD": "vdd", "VSS": "0", "GPB": "gpc"}
        instance = "xcore " + " ".join(nets.get(port.upper(), port.lower()) for port in ports) + " weyref_core"
        hints = self.hints
        figures = {}
        for temperature in BENCH_TEMPERATURES:
            # one deck a temperature, its node hints moved to that temperature, since hints
            # far from the solution sent the ROUT segments' behavioural resistor out of range
            errors = []
            for attempt, moved in enumerate(DECK_MOVES, start=1):
                name = f"block_core_{temperature}c" + (f"_try{attempt}" if attempt > 1 else "")
                try:
                    figures.update(self.run(name, *self.core_deck(instance, temperature, moved)))
                    break
                except MeasureError as error:
                    errors.append(str(error))
                    print(f"{name}: {error}")
            else:
                raise MeasureError(f"core block at {temperature} C: no deck ran clean ({'; '.join(errors)})")

        result = {"dv_at_ref": [], "dv_per_ln_ip": [], "a0": [], "b": []}
        ip_ref_v = self.ip27 * self.unit_ohm(TRIM_TEMPERATURE)
        for temperature in BENCH_TEMPERATURES:
            ip, ic, dv, a0, b = [], [], [], [], []
            for k in range(3):
                key = f"t{temperature}_{k}"
                vptat, vsub, x, vref = (figures[f"{node}_{key}"] for node in ("vptat", "vsub", "x", "vref"))
                if not 0.02 < vptat < 0.15 or not 0.2 < vref < 0.8:
                    raise MeasureError(f"core block off its conducting point at {temperature} C: VPTAT {vptat}, VREF {vref}")
                ip.append((vptat - vsub) / R1_UNITS)
                ic.append((x - vsub) / R2_UNITS)
                dv.append(vptat)
                # the a IP part alone, and b IC as the rest
                vptat_a, vsub_a, vref_a = (figures[f"{node}_a_{key}"] for node in ("vptat", "vsub", "vref"))
                if not VREF_A_WINDOW[0] < vref_a < VREF_A_WINDOW[1]:
                    raise MeasureError(f"core block with b IC out off its conducting point at {temperature} C: VREF {vref_a}")
                a0.append(vref_a / ROUT_UNITS / ((vptat_a - vsub_a) / R1_UNITS))
                b.append((vref / ROUT_UNITS - a0[-1] * ip[-1]) / ic[-1])
                # the shared segment must carry both currents
                if abs(vsub - R3_UNITS * (ip[-1] + ic[-1])) > 0.002 * vsub + 20e-6:
                    raise MeasureError(f"core block at {temperature} C: VSUB {vsub} does not match R3 (IP + IC)")
            # dV against ln ip, and the summing copies at the middle point
            slope, intercept = np.polyfit(np.log(np.array(ip) / ip_ref_v), dv, 1)
            result["dv_at_ref"].append(float(intercept))
            result["dv_per_ln_ip"].append(float(slope))
            result["a0"].append(float(a0[1]))
            result["b"].append(float(b[1]))
        result["ip_ref_v"] = ip_ref_v
        return result

    # CTAT stage with its PNP bias from IP, its loop closed through a replica of MPC
    def ctat(self):
        body = (
            "xctat vdd 0 gp gpc ng gc x vbe weyref_ctat\n"
            + mirror_replica(self.text, "iip", self.ip27)
            + ng_replica(self.text, self.ip27)
            + "* replica of MPC and its cascode into a plain resistor for R2 + R3\n"
            f"xrep_pc s2 gc vdd vdd {PMOS_LVT} w=20 l=20 {geometry(20)}\n"
            f"xrep_pcc x gpc s2 vdd {PMOS_LVT} w=20 l=2 {geometry(20)}\n"
            f"rload x 0 {(R2_UNITS + R3_UNITS) * self.unit_ohm(TRIM_TEMPERATURE):.6e}\n"
            f".nodeset v(x)={self.hints['xdut.x']:.6f} v(vbe)={self.hints['xdut.x']:.6f} v(gc)={self.hints['xdut.gc']:.6f}\n"
        )
        control = ["save x vbe gc"]
        for temperature in BENCH_TEMPERATURES:
            control.append(f"option temp = {temperature}")
            control.append(f"alter rload = {(R2_UNITS + R3_UNITS) * self.unit_ohm(temperature):.6e}")
            for k, scale in enumerate((0.8, 1.0, 1.25)):
                current = self.ip_estimate(temperature) * scale
                key = f"t{temperature}_{k}"
                control.append(
                    f"alter iip dc = {current:.6e}\nalter ing dc = {current:.6e}\nop\n"
                    + "\n".join(f'echo "{node}_{key} = $&v({node})"' for node in ("x", "vbe", "gc"))
                    + f'\necho "ip_{key} = {current:.6e}"'
                )
        figures = self.run("block_ctat", body, "\n".join(control))

        result = {"x_at_ref": [], "x_per_ln_ip": [], "vbe_at_ref": [], "vbe_per_ln_ip": []}
        for temperature in BENCH_TEMPERATURES:
            currents, xs, vbes = [], [], []
            for k in range(3):
                key = f"t{temperature}_{k}"
                x, vbe = figures[f"x_{key}"], figures[f"vbe_{key}"]
                if not 0.3 < vbe < 0.9 or abs(x - vbe) > 0.02:
                    raise MeasureError(f"CTAT block not forcing at {temperature} C: X {x}, VBE {vbe}")
                currents.append(figures[f"ip_{key}"])
                xs.append(x)
                vbes.append(vbe)
            logs = np.log(np.array(currents) / self.ip27)
            slope, intercept = np.polyfit(logs, xs, 1)
            result["x_at_ref"].append(float(intercept))
            result["x_per_ln_ip"].append(float(slope))
            slope, intercept = np.polyfit(logs, vbes, 1)
            result["vbe_at_ref"].append(float(intercept))
            result["vbe_per_ln_ip"].append(float(slope))
        result["ip_ref_a"] = self.ip27
        return result

    def pins(self, prefix, bits, code):
        return "\n".join(f"alter v{prefix}{bit} dc = {self.sim.vdd if code >> bit & 1 else 0}" for bit in range(bits))

    # TC-trim array from IP into VREF held at its operating voltage
    def tctrim(self):
        pins = " ".join(f"tc{bit}" for bit in range(6, -1, -1))
        body = (
            f"xtctrim vdd 0 gp gpc vref_held {pins} weyref_tctrim\n"
            + mirror_replica(self.text, "iip", self.ip27)
            + f"vheld vref_held 0 {self.hints['vref']:.6f}\n"
            + "\n".join(f"vtc{bit} tc{bit} 0 0" for bit in range(7))
            + "\n"
        )
        control = ["save i(vheld)", f"option temp = {TRIM_TEMPERATURE}"]
        for code in range(128):
            control.append(f"{self.pins('tc', 7, code)}\nop\necho \"trim_c{code} = $&i(vheld)\"")
        # the array's off drains load VREF as a conductance, read at the level of the b IC-out reading
        control.append(f"{self.pins('tc', 7, 0)}\nalter vheld dc = {LOW_VREF:.4f}\nop\necho \"trim_low = $&i(vheld)\"")
        control.append(f"alter vheld dc = {self.hints['vref']:.6f}")
        for temperature in BENCH_TEMPERATURES:
            control.append(f"option temp = {temperature}\nalter iip dc = {self.ip_estimate(temperature):.6e}")
            control.append(f"{self.pins('tc', 7, 127)}\nop\necho \"trim_t{temperature} = $&i(vheld)\"")
        figures = self.run("block_tctrim", body, "\n".join(control))
        currents = [figures[f"trim_c{code}"] for code in range(128)]
        if any(b <= a for a, b in zip(currents, currents[1:])):
            raise MeasureError("TC-trim block current does not rise with every code")
        held = self.hints["vref"]
        conductance = (figures["trim_low"] - figures["trim_c0"]) / (held - LOW_VREF)
        if not 0 <= conductance < 1e-9:
            raise MeasureError(f"TC-trim array loads VREF with {conductance:.3e} S")
        trim_ratio = [(figures[f"trim_c{code}"] + conductance * held) / self.ip27 for code in range(128)]
        scale = []
        for temperature in BENCH_TEMPERATURES:
            ratio = (figures[f"trim_t{temperature}"] + conductance * held) / self.ip_estimate(temperature)
            scale.append(ratio / trim_ratio[127])
        if trim_ratio[127] <= 0.1:
            raise MeasureError(f"trim array delivers {trim_ratio[127]:.4f} IP at code 127")
        return {"trim": trim_ratio, "trim_scale": scale, "vref_conductance_s": conductance}

    # bias trim from IP and IC into its NMOS diode load
    def biastrim(self):
        pins = " ".join(f"bt{bit}" for bit in range(3, -1, -1))
        body = (
            f"xbiastrim vdd 0 gp gpc gc ibo {pins} weyref_biastrim\n"
            + mirror_replica(self.text, "iip", self.ip27)
            + "* replica of MPC as a diode carrying IC\n"
            f"xrep_pc gc gc vdd vdd {PMOS_LVT} w=20 l=20 {geometry(20)}\n"
            f"iic gc 0 {self.ic27:.6e}\n"
            "vmeter ibo load 0\n"
            f"xload load load 0 0 {NMOS} w=2 l=4 {geometry(2)}\n"
            + "\n".join(f"vbt{bit} bt{bit} 0 0" for bit in range(4))
            + "\n"
        )
        control = ["save i(vmeter)"]
        for k, scale in enumerate((1.0, 1.2)):
            control.append(f"alter iic dc = {self.ic27 * scale:.6e}")
            for code in range(16):
                control.append(f"{self.pins('bt', 4, code)}\nop\necho \"bias_{k}_{code} = $&i(vmeter)\"")
        figures = self.run("block_biastrim", body, "\n".join(control))
        bias_ip, bias_ic = [], []
        for k in range(2):
            currents = [figures[f"bias_{k}_{code}"] for code in range(16)]
            if not all(3e-9 < current < 90e-9 for current in currents) or any(b <= a for a, b in zip(currents, currents[1:])):
                raise MeasureError(f"bias-trim block currents off their working range: {currents}")
        for code in range(16):
            low, high = figures[f"bias_0_{code}"], figures[f"bias_1_{code}"]
            per_ic = (high - low) / (0.2 * self.ic27)
            bias_ic.append(per_ic)
            bias_ip.append((low - per_ic * self.ic27) / self.ip27)
        return {"bias_ip": bias_ip, "bias_ic": bias_ic}

    # unit mismatch: the kit's own draws on repeated unit devices
    def mismatch(self):
        header = Path(self.sim.header).read_text()
        if not re.search(r"^\.param MC_MM_SWITCH=0\s*$", header, re.M):
            raise MeasureError("the header does not set MC_MM_SWITCH=0 on a line of its own")
        mc_header = self.sim.folder / "header_mismatch.spice"
        mc_header.write_text(re.sub(r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", header, flags=re.M))

        # name, device line template, current through each
        kinds = {
            "pmos_mirror": (f"{{d}} {{d}} vdd vdd {PMOS_LVT} w=20 l=20 {geometry(20)}", self.ip27, "p"),
            "nmos_pair": (f"{{d}} {{d}} 0 0 {NMOS} w=20 l=20 {geometry(20)}", self.ip27, "n"),
            "amp_input": (f"{{d}} {{d}} 0 0 {NMOS_LVT} w=5 l=10 {geometry(5)}", 1.3e-9, "n"),
            "amp_load": (f"{{d}} {{d}} vdd vdd {PMOS_LVT} w=10 l=20 {geometry(10)}", 1.3e-9, "p"),
            "trim_unit": (f"{{d}} {{d}} vdd vdd {PMOS} w=2 l=20 {geometry(2)}", self.ip27 / 244, "p"),
            "fold_unit": (f"{{d}} {{d}} 0 0 {NMOS} w=10 l=20 {geometry(10)}", self.ip27 / 4, "n"),
            "bias_unit": (
                f"{{d}}_m {{d}} vdd vdd {PMOS_LVT} w=2 l=20 {geometry(2)}\nx{{d}}b {{d}} {{d}} {{d}}_m vdd {PMOS_LVT} w=2 l=20 {geometry(2)}",
                20e-9 / 21,
                "p",
            ),
            "pnp": ("0 0 {d} sky130_fd_pr__pnp_05v5_W3p40L3p40", self.ip27, "q"),
        }
        body = []
        control = ["save all"]
        for kind, (template, current, polarity) in kinds.items():
            for k in range(MISMATCH_COPIES):
                node = f"{kind}{k}"
                body.append(f"x{node} " + template.format(d=node))
                if polarity in ("n", "q"):
                    body.append(f"i{node} vdd {node} {current:.6e}")
                else:
                    body.append(f"i{node} {node} 0 {current:.6e}")
        strings = []
        for k in range(MISMATCH_COPIES):
            strings.append(f"xr{k} rtop{k} 0 0 sky130_fd_pr__res_xhigh_po w={UNIT_WIDTH} l={UNIT_LENGTH}")
            strings.append(f"vr{k} rsource rtop{k} 0")
        strings.append("vrsource rsource 0 0.01")
        deck_body = "\n".join(body + strings)
        for run, factor in enumerate((1.0, 1.1)):
            lines = ["op"]
            for kind, (_, current, _) in kinds.items():
                for k in range(MISMATCH_COPIES):
                    lines.append(f'echo "v_{run}_{kind}{k} = $&v({kind}{k})"')
            if run == 0:
                for k in range(MISMATCH_COPIES):
                    lines.append(f'echo "ir_{k} = $&i(vr{k})"')
            else:
                # every unit current 10 % up, for n VT from the mean shift
                scale_lines = []
                for kind, (_, current, polarity) in kinds.items():
                    for k in range(MISMATCH_COPIES):
                        scale_lines.append(f"alter i{kind}{k} dc = {current * factor:.6e}")
                lines = scale_lines + lines
            control.append("\n".join(lines))
        deck = self.sim.folder / "block_mismatch.sp"
        deck.write_text(
            "* weyref model, unit mismatch\n"
            f".include {mc_header}\n.param rfactor=1\n"
            ".options num_threads=1\n"
            f"vdd vdd 0 {self.sim.vdd}\n{deck_body}\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"
        )
        figures = self.sim.run_deck(deck)
        result = {}
        for kind in kinds:
            first = np.array([figures[f"v_0_{kind}{k}"] for k in range(MISMATCH_COPIES)])
            second = np.array([figures[f"v_1_{kind}{k}"] for k in range(MISMATCH_COPIES)])
            if not (np.all((first > 0) & (first < self.sim.vdd)) and np.all((second > 0) & (second < self.sim.vdd))):
                raise MeasureError(f"unit mismatch bench: a {kind} copy sits outside the supply")
            result[f"{kind}_v"] = float(np.std(first, ddof=1))
            result[f"{kind}_nvt_v"] = float(abs(np.mean(second - first)) / math.log(1.1))
        currents = np.array([figures[f"ir_{k}"] for k in range(MISMATCH_COPIES)])
        if not np.all(np.abs(currents) > 0.01 / (10 * self.unit_ohm(TRIM_TEMPERATURE))):
            raise MeasureError("unit mismatch bench: a string unit carries almost no current")
        result["string_unit"] = float(np.std(currents, ddof=1) / abs(np.mean(currents)))
        # the bias unit is two devices in series: its offset is taken as the pair's
        mismatch = {
            "pmos_mirror_v": result["pmos_mirror_v"],
            "nmos_pair_v": result["nmos_pair_v"],
            "amp_input_v": result["amp_input_v"],
            "amp_load_v": result["amp_load_v"],
            "trim_unit_v": result["trim_unit_v"],
            "fold_unit_v": result["fold_unit_v"],
            "bias_unit_v": result["bias_unit_v"],
            "string_unit": result["string_unit"],
            "pnp_v": result["pnp_v"],
            "pmos_mirror_nvt_v": result["pmos_mirror_nvt_v"],
            "trim_unit_nvt_v": result["trim_unit_nvt_v"],
            "fold_unit_nvt_v": result["fold_unit_nvt_v"],
            "bias_unit_nvt_v": result["bias_unit_nvt_v"],
        }
        return mismatch


def parameters(blocks, corner):
    """The parameter file of the corner, from every block bench."""
    core = blocks.core()
    print("core block: " + ", ".join(f"{key} {np.mean(core[key]):.5g}" for key in ("dv_at_ref", "dv_per_ln_ip", "a0", "b")))
    ctat = blocks.ctat()
    print("CTAT block: " + ", ".join(f"{key} {ctat[key][BENCH_TEMPERATURES.index(27)]:.5g}" for key in ("x_at_ref", "vbe_at_ref")))
    tctrim = blocks.tctrim()
    print(f"TC-trim block: {tctrim['trim'][127]:.5f} IP at code 127, {tctrim['trim'][1] * 1e3:.4f}e-3 IP at code 1")
    biastrim = blocks.biastrim()
    print(f"bias-trim block: code 7 gives {biastrim['bias_ip'][7]:.4f} IP + {biastrim['bias_ic'][7]:.4f} IC")
    mismatch = blocks.mismatch()
    print("unit mismatch: " + ", ".join(f"{key} {value:.4g}" for key, value in mismatch.items()))
    data = {
        "format": FORMAT,
        "corner": corner,
        "source": "block benches of benches/model.py",
        "temperatures": BENCH_TEMPERATURES,
        "vdd": blocks.sim.vdd,
        "unit_ohm": [blocks.unit_ohm(t) for t in BENCH_TEMPERATURES],
        "ip_ref_a": ctat.pop("ip_ref_a"),
        "ip_ref_v": core.pop("ip_ref_v"),
        "tap_ohm": TAP_OHM,
        "vref_source_units": ROUT_UNITS,
        "mismatch": mismatch,
    }
    data.update(core)
    data.update(ctat)
    data.update(tctrim)
    data.update(biastrim)
    return data


def transistor_points(simulator):
    """VREF of the whole circuit, restored coefficient, at the compared codes and temperatures."""
    vref = {}
    for code in COMPARED_CODES:
        points = [Point(f"t{t}", t, simulator.coefficients.body_factor(t), code) for t in COMPARED_BENCH_TEMPERATURES]
        figures = simulator.solve(f"whole_{code}", points)
        for point, temperature in zip(points, COMPARED_BENCH_TEMPERATURES):
            vref[(code, temperature)] = check_conducting(figures, point.key)
    return vref


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parts", type=int, default=YIELD_PARTS, help="parts in the trim-yield Monte Carlo")
    arguments = parser.parse_args()
    try:
        simulator = environment()
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
        blocks = Blocks(simulator)

        # parameters from the block benches
        data = parameters(blocks, corner)
        path = simulator.folder / "model_parameters.json"
        path.write_text(json.dumps(data, indent=1) + "\n")
        print(f"wrote {path}")
        model = Reference(Parameters.load(path))

        # the model against the whole circuit, like for like
        whole = transistor_points(simulator)
        worst = 0.0
        for (code, temperature), measured in sorted(whole.items()):
            modelled = model.solve(code, temperature)["vref"]
            difference = (modelled - measured) * 1e3
            worst = max(worst, abs(difference))
            print(f"code {code:3d} {temperature:2d} C  VREF {measured:.6f} V transistors, {modelled:.6f} V model, {difference:+.3f} mV")
        print(f"points solved again from a supply ramp: {', '.join(simulator.resolved) or 'none'}")
        print(f"agreement_mv = {worst:.4f}")

        # nominal trim figures of the model
        steps = model.trim_steps()
        print(f"step_max_mv = {steps['step_max_mv']:.4f}")
        print(f"carry_step_mv = {steps['carry_step_mv']:.4f}")
        print(f"span_down_mv = {steps['span_down_mv']:.3f}")
        print(f"span_up_mv = {steps['span_up_mv']:.3f}")
        print(f"least_tc_code = {model.least_tc_code()}")

        # trim yield with the procedure on model parts
        constants = trim.Constants.load(trim.CONSTANTS_FILE)
        result = trim_yield(model.p, constants, arguments.parts, YIELD_SEED)
        for line in result["lines"]:
            print(line)
        for name, value in result["figures"].items():
            print(f"{name} = {value:.4f}")

        # output noise, an estimate from .noise with the string's body noise added
        figures = noise.estimate(simulator.folder, simulator.header, os.environ["SIGNOFF_NETLIST"], simulator.vdd)
        print("0.1 to 10 Hz output noise of VREF, an estimate from .noise with the string's body noise added")
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
    except (MeasureError, ModelError, trim.TrimError, OSError, ValueError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
