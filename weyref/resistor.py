"""Temperature coefficient of the kit's res_xhigh_po."""

import ast
import operator
import re
from pathlib import Path

from weyref.measure import MeasureError

MODEL_FILE = "sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_xhigh_po.model.spice"
CORNER_FILE = "sky130A/libs.tech/ngspice/r+c/res_{res}__cap_{cap}__lin.spice"
VAR_MULT = "sky130_fd_pr__res_xhigh_po__var_mult"

_OPERATORS = {
    ast.Add: operator.add,
    ast.Sub: operator.sub,
    ast.Mult: operator.mul,
    ast.Div: operator.truediv,
    ast.USub: operator.neg,
    ast.UAdd: operator.pos,
}


def evaluate(expression, names):
    """Value of a SPICE parameter expression made of numbers, names and + - * /."""
    text = expression.strip().strip("{}").strip()
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise MeasureError(f"unparsed expression {expression!r}") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in names:
                raise MeasureError(f"unknown name {node.id!r} in {expression!r}")
            return names[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.operand))
        raise MeasureError(f"unsupported term in {expression!r}")

    return walk(tree)


def _joined(text):
    """Model text with SPICE continuation lines joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def _model_field(line, field):
    match = re.search(rf"\b{field}\s*=\s*(\{{[^}}]*\}}|\S+)", line, re.I)
    if match is None:
        raise MeasureError(f"no {field} in {line!r}")
    return match.group(1)


def read_model(path):
    """Body and head coefficients of res_xhigh_po from the kit's model file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no resistor model at {path}")
    lines = _joined(path.read_text())
    models = {}
    params = {}
    for line in lines:
        match = re.match(r"\.model\s+(\w+)\s+r\b(.*)$", line, re.I)
        if match:
            models[match.group(1).lower()] = match.group(2)
        elif line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[6:]):
                params[name.lower()] = value
    for name in ("resbody", "reshead"):
        if name not in models:
            raise MeasureError(f"no .model {name} in {path}")
    for name in ("rsheet", "leff"):
        if name not in params:
            raise MeasureError(f"no parameter {name} in {path}")
    offset = re.fullmatch(r"\{\s*l\s*-\s*([0-9.eE+-]+)\s*\}", params["leff"])
    if offset is None:
        raise MeasureError(f"unparsed effective length {params['leff']!r} in {path}")
    return {
        "body_tc1": _model_field(models["resbody"], "tc1"),
        "body_tc2": evaluate(_model_field(models["resbody"], "tc2"), {}),
        "head_tc1": evaluate(_model_field(models["reshead"], "tc1"), {}),
        "head_tc2": evaluate(_model_field(models["reshead"], "tc2"), {}),
        "tnom": evaluate(_model_field(models["resbody"], "tnom"), {}),
        "rsheet": evaluate(params["rsheet"], {}),
        "length_offset": float(offset.group(1)),
    }


def read_var_mult(path):
    """The res_xhigh_po sheet variation of one resistor corner file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no resistor corner file at {path}")
    for line in _joined(path.read_text()):
        match = re.search(rf"\b{VAR_MULT}\s*=\s*([^\s;]+)", line, re.I)
        if match:
            return evaluate(match.group(1), {})
    raise MeasureError(f"no {VAR_MULT} in {path}")


def rescap_corner(header):
    """The resistor and capacitor corner that a simulation header includes."""
    found = set(re.findall(r"res_(typical|high|low)__cap_(typical|high|low)", header))
    if len(found) != 1:
        raise MeasureError(f"the header names {len(found)} resistor corners, expected one")
    return found.pop()


class Coefficients:
    """Body and head coefficients at one resistor corner."""

    def __init__(self, model, var_mult):
        names = {"rsheet": model["rsheet"], VAR_MULT: var_mult}
        self.body_tc1 = evaluate(model["body_tc1"], names)
        self.body_tc2 = model["body_tc2"]
        self.head_tc1 = model["head_tc1"]
        self.head_tc2 = model["head_tc2"]
        self.tnom = model["tnom"]
        self.rsheet = model["rsheet"]
        self.var_mult = var_mult
        self.length_offset = model["length_offset"]

    def body_factor(self, temperature):
        delta = temperature - self.tnom
        return 1.0 + self.body_tc1 * delta + self.body_tc2 * delta * delta

    def head_factor(self, temperature):
        delta = temperature - self.tnom
        return 1.0 + self.head_tc1 * delta + self.head_tc2 * delta * delta

    def segment_resistance(self, width, length, temperature):
        """Low-field resistance of one segment, both heads and the body, in Ohm.

        The head and body equations are the kit model's, for widths under 0.69 um
        with the current-crowding term.
        """
        effective_width = width - 0.056 - 0.0672 * max(0.69 - width, 0.0)
        head = 188.2 / (effective_width + 1.41) * (1 + self.var_mult)
        body = self.rsheet * (length - self.length_offset) / effective_width * (1 + self.var_mult)
        return 2 * head * self.head_factor(temperature) + body * self.body_factor(temperature)

    def describe(self):
        return (
            f"body tc1 {self.body_tc1:.4e} tc2 {self.body_tc2:.3e}, heads tc1 {self.head_tc1:.3e} "
            f"tc2 {self.head_tc2:.3e}, var_mult {self.var_mult:+.3f}, rsheet {self.rsheet:g}, tnom {self.tnom:g}"
        )


def kit_coefficients(pdk_root, header):
    """Coefficients of the corner that the simulation header includes, read from the kit."""
    res, cap = rescap_corner(header)
    model = read_model(Path(pdk_root) / MODEL_FILE)
    var_mult = read_var_mult(Path(pdk_root) / CORNER_FILE.format(res=res, cap=cap))
    return Coefficients(model, var_mult)
