"""Charge, static phase and current mismatch of the charge pump, and the mismatch draw for its devices."""

import re
import zlib

import numpy as np

# Threshold spread of a one-fin device; a device of n fins has this over sqrt(n).
SIGMA_VT_ONE_FIN = 0.015


class ChargeError(ValueError):
    pass


def _series(time, current):
    time = np.asarray(time, float)
    current = np.asarray(current, float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise ChargeError("time and current must be equal one-dimensional arrays of two or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise ChargeError("the waveform holds a non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise ChargeError("time must rise strictly")
    return time, current


def net_charge(time, current, start, stop):
    """Integral of current from start to stop, with the ends interpolated; the window must lie inside the record."""
    time, current = _series(time, current)
    if not start < stop:
        raise ChargeError(f"empty window {start:g} to {stop:g}")
    if start < time[0] or stop > time[-1]:
        raise ChargeError(f"window {start:g} to {stop:g} s runs outside the record {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    return float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)))


def charges_per_cycle(time, current, first, period, cycles):
    """Net charge of each of `cycles` windows of one period, the first starting at `first`."""
    return np.array([net_charge(time, current, first + k * period, first + (k + 1) * period) for k in range(cycles)])


def static_phase(charge, icp):
    """Phase offset in seconds that the net charge of one cycle stands for; positive is a net up charge."""
    if not np.isfinite(charge):
        raise ChargeError("charge is not finite")
    if not (np.isfinite(icp) and icp > 0):
        raise ChargeError(f"pump current {icp!r} must be positive")
    return charge / icp


def mismatch_pct(up, down):
    """Up minus down over their mean, in percent, from current magnitudes (source and sink may carry either sign)."""
    up = np.abs(np.asarray(up, float))
    down = np.abs(np.asarray(down, float))
    if up.shape != down.shape or up.size == 0:
        raise ChargeError("up and down currents must be equal non-empty arrays")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(down))):
        raise ChargeError("a pump current is not finite")
    if np.any(up == 0) or np.any(down == 0):
        raise ChargeError("a pump current is zero, so the pump is off")
    return 200.0 * (up - down) / (up + down)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, float).ravel()
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ChargeError("no finite values to pick the worst from")
    return float(values[np.argmax(np.abs(values))])


def worst_key(values):
    """The key of a mapping whose value, or worst element, has the largest magnitude."""
    if not values:
        raise ChargeError("no values to pick the worst from")
    keys = list(values)
    return keys[int(np.argmax([abs(worst(values[key])) for key in keys]))]


def slope(offsets, charges, centre, half_span):
    """Least-squares dQ/dt of the pump curve over centre +- half_span, in amperes; needs three points."""
    offsets = np.asarray(offsets, float)
    charges = np.asarray(charges, float)
    if offsets.shape != charges.shape or not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise ChargeError("offsets and charges must be equal finite arrays")
    near = np.abs(offsets - centre) <= half_span * (1 + 1e-9)
    if np.count_nonzero(near) < 3:
        raise ChargeError(f"fewer than three curve points within {half_span:g} s of {centre:g} s")
    return float(np.polyfit(offsets[near], charges[near], 1)[0])


def sigma_vt(nfin):
    if nfin < 1:
        raise ChargeError(f"nfin {nfin} must be at least 1")
    return SIGMA_VT_ONE_FIN / np.sqrt(nfin)


DEVICE = re.compile(r"^(N\S*)\s.*\bnfin\s*=\s*(\d+)", re.I)


def with_mismatch(netlist, cells, seed):
    """Copy of a netlist whose transistors inside the listed subcircuits carry a seeded delvtrand.

    Each device's draw is seeded by the seed, its subcircuit and its name, so a seed gives a device the same
    offset on every run whatever devices are added or removed around it. Returns the new text and the number
    of devices that got an offset."""
    cells = {cell.lower() for cell in cells}
    inside, lines, count, seen = None, [], 0, set()
    for line in netlist.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            inside = words[1].lower() if words[1].lower() in cells else None
            if inside:
                seen.add(inside)
        elif head == ".ends":
            inside = None
        elif inside and head.startswith("n"):
            found = DEVICE.match(line)
            if not found:
                raise ChargeError(f"device line without nfin in {inside}: {line.strip()}")
            if "delvtrand" in line.lower():
                raise ChargeError(f"device already carries delvtrand: {line.strip()}")
            rng = np.random.default_rng([seed, zlib.crc32(f"{inside}.{found.group(1).lower()}".encode())])
            line = f"{line.split(' $')[0].rstrip()} delvtrand={rng.normal(0.0, sigma_vt(int(found.group(2)))):.6e}"
            count += 1
        lines.append(line)
    missing = cells - seen
    if missing:
        raise ChargeError(f"subcircuits not in the netlist: {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n", count


def locked_fundamental(time, current, start, period, edge):
    """Amplitude of the pump current at 1/period over one cycle, after the net charge of the cycle is taken out
    at the reference edge. That is how the loop removes it, by moving the feedback edge, as long as the static
    phase is small against the period."""
    time, current = _series(time, current)
    if not start <= edge <= start + period:
        raise ChargeError("the reference edge lies outside the cycle")
    if start < time[0] or start + period > time[-1]:
        raise ChargeError("the cycle runs outside the record")
    inside = (time > start) & (time < start + period)
    t = np.concatenate(([start], time[inside], [start + period]))
    i = np.interp(t, time, current)
    turn = np.exp(-2j * np.pi * t / period)
    product = i * turn
    total = np.sum(0.5 * (product[1:] + product[:-1]) * np.diff(t))
    net = np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t))
    return float(2.0 / period * abs(total - net * np.exp(-2j * np.pi * edge / period)))


def filter_impedance(freq, r1, c1, c2):
    """Magnitude of R1 in series with C1, in parallel with C2."""
    omega = 2 * np.pi * freq
    return float(abs(1.0 / (1j * omega * c2 + 1.0 / (r1 + 1.0 / (1j * omega * c1)))))


def spur_dbc(amplitude, impedance, kvco, f_ref):
    """Sideband of narrowband FM from a control ripple of amplitude x impedance volts."""
    deviation = kvco * amplitude * impedance
    if not (deviation > 0 and f_ref > 0):
        raise ChargeError("the ripple, the gain and the reference frequency must be positive")
    return float(20 * np.log10(deviation / (2 * f_ref)))


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not found:
        raise ChargeError(f"not a SPICE number: {text!r}")
    return float(found.group(1)) * SUFFIX.get(found.group(2), 1.0)


def subckt_params(netlist, cell):
    """The .param values written at the top of a subcircuit body."""
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\b.*?^\.ends", netlist)
    if not body:
        raise ChargeError(f"no subcircuit {cell}")
    params = {}
    for line in re.findall(r"(?im)^\.param\s+(.*)$", body.group(0)):
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
            params[name.lower()] = spice_number(value)
    return params
