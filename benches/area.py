#!/usr/bin/env python3
import ast
import math
import operator
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"
TOP = "rasvel_core"
EXTRA_BLOCKS = ("dcc",)  # driven by outbuf, outside the core

# ESTIMATE
FIN_PITCH_NM = 27
GATE_PITCH_NM = 54
DEFAULT_LENGTH_NM = 21  # l of the kit's model cards when a device gives none
FINGER_FINS = 8
BREAK_PITCHES = 1
ALLOWANCE = 2.0  # wells, taps, n-to-p spacing and local routing
CAP_DENSITY_FF_PER_UM2 = 2.0  # metal finger capacitor, assumed
RESISTOR_KOHM_PER_UM2 = 10.0  # assumed

# Every local net carries the wire estimate, which is routing, not a drawn capacitor
WIRE_PARAMS = {"cwire"}
SPREAD_PARAMS = {"cscale": 1.0, "rscale": 1.0}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|[tgkmunpfa])?[a-z]*", re.IGNORECASE)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}
MOSFET = re.compile(r"^[np]mos_\w+$", re.IGNORECASE)


class AreaError(ValueError):
    pass


# VALUES
def evaluate(text, params):
    """A SPICE value or {expression} in SI units."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    if not text:
        raise AreaError("empty value")

    def number(match):
        mantissa, exponent, suffix = match.groups()
        value = float(mantissa + (exponent or ""))
        if suffix:
            value *= SUFFIXES[suffix.lower()]
        return repr(value)

    try:
        tree = ast.parse(NUMBER.sub(number, text), mode="eval")
    except SyntaxError as error:
        raise AreaError(f"cannot read the value {text!r}") from error
    return _walk(tree.body, params, text)


def _walk(node, params, text):
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return float(node.value)
    if isinstance(node, ast.Name):
        name = node.id.lower()
        if name not in params:
            raise AreaError(f"unknown parameter {node.id} in {text!r}")
        return params[name]
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        try:
            return OPERATORS[type(node.op)](_walk(node.left, params, text), _walk(node.right, params, text))
        except (ZeroDivisionError, OverflowError) as error:
            raise AreaError(f"cannot evaluate {text!r}") from error
    if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](_walk(node.operand, params, text))
    raise AreaError(f"cannot read the value {text!r}")


# NETLISTS
def logical_lines(text):
    """Lines with comments cut and continuations joined, each with the line number it starts on."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"[$;]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise AreaError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line.lstrip()[1:])
            continue
        lines.append((number, line.strip()))
    return lines


def read_params(line, params, where):
    body = re.sub(r"\s*=\s*", "=", line.split(None, 1)[1] if " " in line else "")
    if not body:
        raise AreaError(f"{where}: .param with no assignment")
    for item in body.split():
        name, _, value = item.partition("=")
        if not value:
            raise AreaError(f"{where}: cannot read {item!r}")
        params[name.lower()] = evaluate(value, params)


def device_size(tokens, params, where):
    if len(tokens) < 7:
        raise AreaError(f"{where}: a transistor needs four nodes, a model and nfin")
    model = tokens[5]
    if not MOSFET.match(model):
        raise AreaError(f"{where}: unknown transistor model {model!r}")
    settings = {}
    for item in tokens[6:]:
        name, equal, value = item.partition("=")
        if not equal or not value:
            raise AreaError(f"{where}: cannot read {item!r}")
        settings[name.lower()] = value
    if "m" in settings:
        raise AreaError(f"{where}: m= is not counted, repeat the device instead")
    if "nfin" not in settings:
        raise AreaError(f"{where}: no nfin")
    fins = evaluate(settings["nfin"], params)
    if fins < 1 or fins != int(fins):
        raise AreaError(f"{where}: nfin {settings['nfin']!r} is not a whole number of fins")
    length_nm = evaluate(settings["l"], params) * 1e9 if "l" in settings else DEFAULT_LENGTH_NM
    if not DEFAULT_LENGTH_NM - 1e-6 <= length_nm < 10000:
        raise AreaError(f"{where}: gate length {length_nm:g} nm is out of range")
    return int(fins), length_nm


def read_cells(paths):
    """Subcircuits of the given files: their own transistors, capacitors, resistors and instances."""
    cells, params = {}, dict(SPREAD_PARAMS)
    for path in paths:
        cell = None
        for number, line in logical_lines(Path(path).read_text()):
            where = f"{Path(path).name}:{number}"
            tokens = line.split()
            keyword = tokens[0].lower()
            if keyword == ".subckt":
                if len(tokens) < 2:
                    raise AreaError(f"{where}: .subckt with no name")
                cell = {"name": tokens[1].lower(), "transistors": [], "capacitors": [], "resistors": [],
                        "instances": []}
                cells[cell["name"]] = cell
            elif keyword == ".ends":
                cell = None
            elif keyword == ".param":
                read_params(line, params, where)
            elif keyword in (".end", ".global"):
                continue
            elif keyword.startswith("."):
                raise AreaError(f"{where}: {tokens[0]} is not read, so the count would be incomplete")
            elif cell is None:
                raise AreaError(f"{where}: element outside a subcircuit")
            elif keyword[0] == "n":
                cell["transistors"].append(device_size(tokens, params, where))
            elif keyword[0] in "cr":
                if len(tokens) != 4:
                    raise AreaError(f"{where}: a capacitor or resistor needs two nodes and a value")
                if WIRE_PARAMS & set(re.findall(r"[a-z_]\w*", tokens[3].lower())):
                    continue
                value = evaluate(tokens[3], params)
                if value <= 0:
                    raise AreaError(f"{where}: value {tokens[3]!r} is not positive")
                cell["capacitors" if keyword[0] == "c" else "resistors"].append(value)
            elif keyword[0] == "x":
                names = [token for token in tokens[1:] if "=" not in token]
                if not names:
                    raise AreaError(f"{where}: instance with no subcircuit")
                cell["instances"].append(names[-1].lower())
            else:
                raise AreaError(f"{where}: element {tokens[0]!r} is not counted")
    return cells


# AREA
def transistor_area_um2(fins, length_nm):
    """Drawn area of one device, folded into fingers of at most FINGER_FINS fins, with its diffusion break."""
    fingers = math.ceil(fins / FINGER_FINS)
    height_nm = math.ceil(fins / fingers) * FIN_PITCH_NM
    pitch_nm = GATE_PITCH_NM + length_nm - DEFAULT_LENGTH_NM
    return height_nm * (fingers + BREAK_PITCHES) * pitch_nm * 1e-6


def block(cells, name, path=()):
    if name not in cells:
        raise AreaError(f"subcircuit {name} is not defined")
    if name in path:
        raise AreaError(f"subcircuit {name} instantiates itself")
    cell = cells[name]
    total = {"devices": len(cell["transistors"]), "fins": sum(fins for fins, _ in cell["transistors"]),
             "fin_length_nm": sum(fins * length for fins, length in cell["transistors"]),
             "longest_nm": max((length for _, length in cell["transistors"]), default=0.0),
             "transistor_um2": sum(transistor_area_um2(*device) for device in cell["transistors"]),
             "capacitance_ff": sum(cell["capacitors"]) * 1e15, "resistance_kohm": sum(cell["resistors"]) * 1e-3}
    for child in cell["instances"]:
        part = block(cells, child, path + (name,))
        for key in total:
            total[key] = max(total[key], part[key]) if key == "longest_nm" else total[key] + part[key]
    total["capacitor_um2"] = total["capacitance_ff"] / CAP_DENSITY_FF_PER_UM2
    total["resistor_um2"] = total["resistance_kohm"] / RESISTOR_KOHM_PER_UM2
    total["area_um2"] = ALLOWANCE * total["transistor_um2"] + total["capacitor_um2"] + total["resistor_um2"]
    return total


def rows(cells, top=TOP, extra=EXTRA_BLOCKS):
    """One row a distinct block of the top, then the blocks outside it, then the sum."""
    if top not in cells:
        raise AreaError(f"subcircuit {top} is not defined")
    counts = {}
    for child in cells[top]["instances"]:
        counts[child] = counts.get(child, 0) + 1
    table = []
    for name, count in list(counts.items()) + [(name, 1) for name in extra]:
        figures = block(cells, name)
        scaled = {key: value * count for key, value in figures.items() if key != "longest_nm"}
        scaled["longest_nm"] = figures["longest_nm"]
        table.append((name, count, scaled))
    total = {key: sum(row[2][key] for row in table) for key in table[0][2]}
    total["longest_nm"] = max(row[2]["longest_nm"] for row in table)
    table.append(("total", None, total))
    return table


def markdown(table):
    lines = ["| Block | Instances | Devices | Fins | Mean length (nm) | Longest (nm) | Transistors (um2) "
             "| Capacitors (fF) | Capacitors (um2) | Resistors (kohm) | Estimate (um2) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, count, figures in table:
        mean = figures["fin_length_nm"] / figures["fins"] if figures["fins"] else 0.0
        lines.append(f"| {name} | {'' if count is None else count} | {figures['devices']} | {figures['fins']} "
                     f"| {mean:.0f} | {figures['longest_nm']:.0f} | {figures['transistor_um2']:.2f} "
                     f"| {figures['capacitance_ff']:.1f} | {figures['capacitor_um2']:.2f} "
                     f"| {figures['resistance_kohm']:.0f} | {figures['area_um2']:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else SPICE
    paths = sorted(folder.glob("*.sp"))
    if not paths:
        raise AreaError(f"no netlists in {folder}")
    cells = read_cells(paths)
    print(markdown(rows(cells)))


if __name__ == "__main__":
    try:
        main()
    except (AreaError, OSError) as error:
        sys.exit(f"area: {error}")
