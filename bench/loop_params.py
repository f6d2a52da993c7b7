"""The loop model's parameter file and the small-signal loop it gives at a trim and band."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import loop_response  # noqa: E402


class ModelError(RuntimeError):
    pass


# parameter file

SCALARS = ("ref_period_s", "vdd", "r1_ohm", "c1_f", "c2_f", "window_low_v", "window_high_v", "vset_tau_s",
           "icp_lsb_a", "pump_code")


def write_params(path, values, title):
    """values: the scalars, taps[4], pump (offsets, charges), and the oscillator either as vco_volts[4] and
    vco_hz[32, 4] or as vco {code: (volts[4], hz[4])}, which may list only some codes."""
    lines = [f"# {title}"]
    lines += [f"{name} {values[name]:.9g}" for name in SCALARS]
    lines += [f"tap {index} {volts:.6f}" for index, volts in enumerate(values["taps"])]
    lines += [f"pump {offset:.6e} {charge_c:.6e}" for offset, charge_c in zip(*values["pump"])]
    table = values.get("vco")
    if table is None:
        table = {code: (values["vco_volts"], values["vco_hz"][code]) for code in range(32)}
    if not table:
        raise ModelError(f"{path}: no oscillator code to write")
    for code, (volts, freq) in sorted(table.items()):
        if len(volts) != 4 or len(freq) != 4:
            raise ModelError(f"{path}: vco code {code} needs four taps")
        lines.append(f"vco {code} " + " ".join(f"{volts[tap]:.6f} {freq[tap]:.6e}" for tap in range(4)))
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path, codes=range(32)):
    """The parameter file as the model reads it; anything missing or unparsed raises ModelError. Every code
    in `codes` must be in the oscillator table, and other codes may be left out."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no parameter file")
    values, taps, offsets, charges, table = {}, {}, [], [], {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        try:
            numbers = [float(word) for word in words[1:]]
        except ValueError:
            raise ModelError(f"{path} line {number}: unparsed '{line.strip()}'") from None
        key = words[0]
        if key in SCALARS and len(numbers) == 1:
            values[key] = numbers[0]
        elif key == "tap" and len(numbers) == 2 and numbers[0] in (0, 1, 2, 3):
            taps[int(numbers[0])] = numbers[1]
        elif key == "pump" and len(numbers) == 2:
            offsets.append(numbers[0])
            charges.append(numbers[1])
        elif key == "vco" and len(numbers) == 9 and numbers[0] == int(numbers[0]) and 0 <= numbers[0] <= 31:
            table[int(numbers[0])] = (numbers[1::2], numbers[2::2])
        else:
            raise ModelError(f"{path} line {number}: unparsed '{line.strip()}'")
    missing = [name for name in SCALARS if name not in values]
    missing += [f"tap {index}" for index in range(4) if index not in taps]
    missing += [f"vco {code}" for code in codes if code not in table]
    if not table:
        missing.append("every vco code")
    if missing or len(offsets) < 2:
        raise ModelError(f"{path} lacks {', '.join(missing) or 'pump points'}")
    if np.any(np.diff(offsets) <= 0):
        raise ModelError(f"{path}: pump offsets must rise")
    values["taps"] = [taps[index] for index in range(4)]
    values["pump"] = (np.array(offsets), np.array(charges))
    values["vco"] = {code: (np.array(volts), np.array(freq)) for code, (volts, freq) in table.items()}
    return values


def local_gain(values, band, vctl):
    """Slope of the oscillator table (Hz/V) in the segment that holds vctl, as the model interpolates it."""
    volts, freq = values["vco"][band]
    segment = int(np.clip(np.searchsorted(volts, vctl) - 1, 0, 2))
    return float((freq[segment + 1] - freq[segment]) / (volts[segment + 1] - volts[segment]))


def small_signal(values, trim, band, vctl, ratio):
    return loop_response.Loop(values["icp_lsb_a"] * trim, local_gain(values, band, vctl), float(ratio),
                              values["r1_ohm"], values["c1_f"], values["c2_f"])
