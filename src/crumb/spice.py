"""ngspice runs and netlist reading"""

import ast
import math
import operator
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from crumb import tech as kit

SI = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class SpiceError(Exception):
    pass


def parse_value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise SpiceError(f"{text!r} is not a SPICE number")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SI.get(suffix, 1.0)


def number(text, line_number, error=SpiceError, name=None):
    """A finite float printed on a numbered line of a run's output."""
    shown = text if name is None else f"{name} = {text}"
    # Python's float() takes digit separators, which no simulator prints
    try:
        value = float(text) if "_" not in text else None
    except ValueError:
        value = None
    if value is None:
        raise error(f"line {line_number}: {shown} is not a number") from None
    if not math.isfinite(value):
        raise error(f"line {line_number}: {shown} is not a finite number")
    return value


def logical_lines(text):
    """Join continuation lines and drop comments."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SpiceError(f"continuation with nothing to continue: {raw}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


@dataclass
class Device:
    name: str
    nodes: dict
    model: str
    params: dict


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)

    def nets(self):
        found = set(self.ports)
        for device in self.devices:
            found.update(device.nodes.values())
        for _, a, b, _ in self.capacitors:
            found.update((a, b))
        return found


def read_subcircuit(path, name=None):
    """Read one .subckt of MOS instances and capacitors, such as an extracted cell."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpiceError(f"{path}: {error.strerror}") from None
    current = None
    for line in logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if len(tokens) < 2:
                raise SpiceError(f"{path}: .subckt without a name")
            if current is None and (name is None or tokens[1] == name):
                current = Subcircuit(tokens[1], [t for t in tokens[2:] if "=" not in t])
            continue
        if current is None:
            continue
        if keyword == ".ends":
            return current
        if keyword.startswith("x") or keyword.startswith("m"):
            positional = [t for t in tokens[1:] if "=" not in t]
            if len(positional) != 5:
                raise SpiceError(f"{path}: MOS line not understood: {line}")
            params = {}
            for token in tokens[1:]:
                if "=" in token:
                    key, value = token.split("=", 1)
                    params[key.lower()] = value
            nodes = dict(zip("dgsb", positional[:4]))
            current.devices.append(Device(tokens[0], nodes, positional[4], params))
        elif keyword.startswith("c"):
            if len(tokens) < 4:
                raise SpiceError(f"{path}: capacitor line not understood: {line}")
            current.capacitors.append((tokens[0], tokens[1], tokens[2], parse_value(tokens[3])))
        elif not keyword.startswith("."):
            raise SpiceError(f"{path}: element not understood: {line}")
    if current is None:
        raise SpiceError(f"{path}: no subcircuit {name or ''} found".replace("  ", " "))
    raise SpiceError(f"{path}: subcircuit {current.name} has no .ends")


# model parameters
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.USub: operator.neg, ast.UAdd: operator.pos}


def evaluate(expression, names):
    """Evaluate a model expression of numbers, names and + - * /."""

    def visit(node):
        if isinstance(node, ast.Expression):
            return visit(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in names:
                raise SpiceError(f"unknown parameter {node.id} in {expression!r}")
            return names[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](visit(node.left), visit(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](visit(node.operand))
        raise SpiceError(f"expression not understood: {expression!r}")

    try:
        tree = ast.parse(expression.strip().strip("'\""), mode="eval")
    except SyntaxError:
        raise SpiceError(f"expression not understood: {expression!r}") from None
    return visit(tree)


def library_section(path, section):
    """Return the .param values of one .LIB section of a corner file."""
    names = {}
    inside = False
    for line in logical_lines(Path(path).read_text()):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".lib" and len(tokens) == 2:
            inside = tokens[1].lower() == section.lower()
            continue
        if keyword == ".endl":
            if inside:
                return names
            continue
        if inside and keyword == ".param":
            body = line[len(tokens[0]):]
            for key, value in re.findall(r"(\w+)\s*=\s*([^\s=]+)", body):
                names[key.lower()] = parse_value(value)
    raise SpiceError(f"{path}: section {section} not found")


def model_parameters(path, model, names, keys):
    """Return the named parameters of one .model card, expressions evaluated with names."""
    for line in logical_lines(Path(path).read_text()):
        tokens = line.split()
        if tokens[0].lower() == ".model" and len(tokens) > 1 and tokens[1].lower() == model.lower():
            raw = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", " ".join(tokens[3:]))}
            params = {}
            for key in keys:
                if key not in raw:
                    raise SpiceError(f"{path}: parameter {key} missing from model {model}")
                value = raw[key]
                params[key] = evaluate(value, names) if value.startswith("'") else parse_value(value)
            return params
    raise SpiceError(f"{path}: model {model} not found")


# bench runs outside signoff
def models_dir():
    return kit.kit_root() / "libs.tech" / "ngspice" / "models"


def own_lines(lines, supplied):
    """Drop the lines that a deck carries for running alone: models, netlists, temperature and the supplied parameters."""
    kept = []
    dropped = False
    for line in lines:
        tokens = line.split()
        keyword = tokens[0].lower() if tokens else ""
        if line.lstrip().startswith("+"):
            if dropped:
                raise SpiceError(f"continuation of a dropped line: {line}")
            kept.append(line)
            continue
        dropped = False
        if keyword in (".lib", ".include", ".inc", ".temp") and len(tokens) > 1:
            dropped = True
            continue
        if keyword == ".param":
            names = [name.lower() for name in re.findall(r"(\w+)\s*=", line[len(tokens[0]):])]
            ours = [name for name in names if name in supplied]
            if ours and len(ours) != len(names):
                raise SpiceError(f"set {', '.join(ours)} on a .param line of its own: {line}")
            if ours:
                dropped = True
                continue
        kept.append(line)
    return kept


def run_deck(deck, includes, folder, process="tt", vdd=3.3, temp=27, res=None):
    """Run a bench deck on the given netlists at one corner and return ngspice's output.

    The deck's own .lib, .include, .temp and vdd lines are replaced by this corner's.
    With res (typ, bcs or wcs), the kit's resistor corner is loaded too.
    """
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SpiceError("ngspice not found on PATH")
    deck = Path(deck)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        lines = deck.read_text().splitlines()
    except OSError as error:
        raise SpiceError(f"{deck}: {error.strerror}") from None
    if not lines:
        raise SpiceError(f"{deck}: empty deck")
    for path in includes:
        if not Path(path).is_file():
            raise SpiceError(f"{path}: netlist missing")

    header = [f".lib cornerMOSlv.lib mos_{process}"]
    if res:
        header.append(f".lib cornerRES.lib res_{res}")
    header += [f".include {Path(path).resolve()}" for path in includes]
    header += [f".param vdd={vdd}", f".temp {temp}"]
    body = own_lines(lines[1:], {"vdd"})
    (folder / "run.sp").write_text("\n".join([lines[0], *header, *body]) + "\n")
    shutil.copy(kit.kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")

    environment = dict(os.environ, PDK=kit.KIT, OMP_NUM_THREADS="1")
    result = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    if result.returncode != 0 or re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE):
        raise SpiceError(f"ngspice failed on {deck} (see {folder / 'run.log'})")
    return output


def figures(output):
    """Every 'name = number' line of a run; a value that is no number, or a name printed twice, fails."""
    found = {}
    for line_number, line in enumerate(output.splitlines(), 1):
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        value = number(text, line_number, name=name)
        if name in found:
            raise SpiceError(f"line {line_number}: {name} printed twice")
        found[name] = value
    return found


def figure(output, name):
    """The one 'name = number' line of a run's output."""
    found = figures(output)
    if name not in found:
        raise SpiceError(f"no {name} line")
    return found[name]
