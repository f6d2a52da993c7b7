"""Frozen instants shared by the noise benches: held nodes, the oscillator record's columns, rawfiles."""

import re
from pathlib import Path

import numpy as np

# The n side's sensitivity is the p side's half a period later.
PAIRS = {"outp": "outn", "xp": "xn", "gp": "gn", "qp": "qn"}
# a kick run's record: the outputs, the oscillator's supply current, then these inner nodes
INNER = [name for pair in PAIRS.items() for name in pair if name not in ("outp", "outn")]


class RawError(RuntimeError):
    pass


def weighted_lines(held, weights):
    """Each node of `held` (top-level name: volts) held at its voltage through 1 H, with its noise current
    read through a 1 F capacitor and a 0 V source and weighted by weights[node] into v(rate), in order."""
    lines, chain = [], "rate"
    for index, (node, volts) in enumerate(held.items()):
        after = "0" if index == len(held) - 1 else f"rate{index}"
        lines += [f"Vh{index} h{index} 0 {volts:.6g}", f"Lh{index} {node} h{index} 1",
                  f"Cs{index} {node} s{index} 1", f"Vs{index} s{index} 0 0",
                  f"Hs{index} {chain} {after} Vs{index} {weights[node]:.6e}"]
        chain = after
    return lines


def shares(values, total):
    """The six largest of `values` (name: part of `total`), as 'name N%' by size."""
    ranked = sorted(values, key=lambda name: -values[name])[:6]
    return ", ".join(f"{name} {100 * values[name] / total:.0f}%" for name in ranked)


def read_raw(path):
    """{vector: array} of an ASCII ngspice rawfile with one plot; a file without values raises."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path} was not written")
    text = path.read_text()
    head, _, body = text.partition("Values:")
    count = re.search(r"No\. Variables:\s*(\d+)", head)
    points = re.search(r"No\. Points:\s*(\d+)", head)
    if not body.strip() or not count or not points:
        raise RawError(f"{path} holds no values")
    count, points = int(count[1]), int(points[1])
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+", head.split("Variables:")[-1], re.M)[:count]
    numbers = [float(value.split(",")[0]) for value in body.split()]
    if len(names) != count or len(numbers) != points * (count + 1):
        raise RawError(f"{path}: {len(numbers)} numbers for {points} points of {count} vectors")
    rows = np.array([number for index, number in enumerate(numbers) if index % (count + 1) != 0])
    return {name.lower(): rows.reshape(points, count)[:, column] for column, name in enumerate(names)}
