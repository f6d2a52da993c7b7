"""Devices by block: python3 doc/tables/area.py [SPICE_DIR]

Counts each block's transistors, fins, capacitors and resistors through its subcircuits, at nominal
rfac and cfac. The wire loads (cwire) are left out, since they stand for wiring, not for devices."""

import ast
import operator
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

SPICE = Path(__file__).resolve().parents[2] / "spice"
TRANSISTORS = {"nmos_lvt", "pmos_lvt"}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def number(text, names):
    """A SPICE value: 2p, 5.8k, 400, or {expression} of numbers and .param names."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        return evaluate(ast.parse(text[1:-1], mode="eval").body, names)
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"{text!r} is not a value")
    return float(match[1]) * SUFFIX.get((match[2] or "").lower(), 1.0)


def evaluate(node, names):
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](evaluate(node.left, names), evaluate(node.right, names))
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return float(node.value)
    if isinstance(node, ast.Name):
        if node.id not in names:
            raise ValueError(f"{node.id} is not a parameter")
        return names[node.id]
    raise ValueError(f"{ast.unparse(node)} is not arithmetic on numbers and parameters")


def scaled(expression):
    """Rewrites 2p or 5.8k inside an expression as plain numbers."""
    return re.sub(r"(?<![\w.])(\d+(?:\.\d*)?)(meg|[fpnumkg])\b",
                  lambda match: repr(float(match[1]) * SUFFIX[match[2].lower()]), expression, flags=re.IGNORECASE)


@dataclass
class Block:
    transistors: int = 0
    fins: int = 0
    capacitance: float = 0.0
    resistance: float = 0.0
    capacitors: int = 0
    resistors: int = 0
    longest_gate: float = 0.0
    instances: list = field(default_factory=list)

    def add(self, other):
        self.transistors += other.transistors
        self.fins += other.fins
        self.capacitance += other.capacitance
        self.resistance += other.resistance
        self.capacitors += other.capacitors
        self.resistors += other.resistors
        self.longest_gate = max(self.longest_gate, other.longest_gate)


def lines(text):
    """Logical lines with continuations joined and comments cut."""
    joined = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line.strip())
    return joined


def subcircuits(folder=SPICE):
    """{name: Block} of every subcircuit in the folder's .sp files, with its own devices only."""
    found = {}
    for path in sorted(Path(folder).glob("*.sp")):
        name, block, params = None, None, {"rfac": 1.0, "cfac": 1.0}
        for line in lines(path.read_text()):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                name, block, params = words[1], Block(), {"rfac": 1.0, "cfac": 1.0}
            elif keyword == ".ends":
                found[name], name = block, None
            elif name is None:
                continue
            elif keyword == ".param":
                for assignment in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                    params[assignment[0]] = number(scaled(assignment[1]), params)
            elif keyword[0] == "n":
                model = words[5] if len(words) > 5 else ""
                if model not in TRANSISTORS:
                    raise ValueError(f"{path.name}: {line!r} is not a transistor of the kit")
                settings = dict(re.findall(r"(\w+)=(\S+)", line))
                if "nfin" not in settings or "l" not in settings:
                    raise ValueError(f"{path.name}: {line!r} gives no nfin or no l")
                block.transistors += 1
                block.fins += int(number(settings["nfin"], params))
                block.longest_gate = max(block.longest_gate, number(settings["l"], params))
            elif keyword[0] in "cr":
                if "cwire" in words[3]:
                    continue
                value = number(scaled(words[3]), params)
                if keyword[0] == "c":
                    block.capacitors += 1
                    block.capacitance += value
                else:
                    block.resistors += 1
                    block.resistance += value
            elif keyword[0] == "x":
                block.instances.append(words[-1])
            else:
                raise ValueError(f"{path.name}: {line!r} is not a device that the count knows")
    return found


def flattened(name, cells):
    if name not in cells:
        raise ValueError(f"subcircuit {name} is not in the netlists")
    total = Block()
    total.add(cells[name])
    for child in cells[name].instances:
        if child in cells:
            total.add(flattened(child, cells))
        elif not child.endswith("_ASAP7_75t_L"):
            raise ValueError(f"subcircuit {child} of {name} is not in the netlists")
    return total


# the loop's analog blocks, as pll_core places them
BLOCKS = (("vco", "Oscillator"), ("cml2cmos", "Output buffer"), ("mmd", "Divider"), ("pfd", "Phase detector"),
          ("cp", "Charge pump"), ("vset", "Tap source"), ("bias", "Bias"), ("lpf", "Loop filter"))


def table(folder=SPICE):
    cells = subcircuits(folder)
    rows = ["| Block | Transistors | Fins | Longest gate | Capacitors | Resistors |", "|---|---|---|---|---|---|"]
    total = Block()
    for name, title in BLOCKS:
        block = flattened(name, cells)
        total.add(block)
        rows.append(f"| {title} (`{name}`) | {block.transistors} | {block.fins} | "
                    + (f"{block.longest_gate * 1e9:.0f} nm" if block.transistors else "")
                    + f" | {picofarads(block)} | {kilohms(block)} |")
    rows.append(f"| All | {total.transistors} | {total.fins} | {total.longest_gate * 1e9:.0f} nm | "
                f"{picofarads(total)} | {kilohms(total)} |")
    return rows


def picofarads(block):
    return f"{block.capacitance * 1e12:.3g} pF in {block.capacitors}" if block.capacitors else ""


def kilohms(block):
    return f"{block.resistance / 1e3:.3g} kΩ in {block.resistors}" if block.resistors else ""


if __name__ == "__main__":
    print("\n".join(table(*sys.argv[1:])))
