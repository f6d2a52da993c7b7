"""Datasheet and the README's results: python3 doc/tables/datasheet.py RUN_FOLDER RUN_NAME

Writes doc/datasheet.md from doc/datasheet.md.in, and the results table between the README's two result
markers. RUN_FOLDER is what signoff run leaves (build/signoff/pll), and RUN_NAME names that run in the
text, as in "clean-clone CI run of commit 49a9b26". The template is markdown with fields in double braces:

    {{run}}                             the run's name
    {{fig BENCH CORNER NAME [FORMAT]}}  a figure that the bench printed at that corner in the run
    {{rec RECORD NAME [FORMAT]}}        a figure of a recorded run, from its NAME = value lines
    {{table rows|bandwidth|wireload|power|area|noise|pending}}

FORMAT is a Python format spec such as .2f. A field that can't be filled stops the generator, and so
does a row that has no figure and is not pending."""

import importlib.util
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent


def sibling(name):
    spec = importlib.util.spec_from_file_location(name, HERE / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


wireload = sibling("wireload")
area = sibling("area")

CORNERS = ("tt", "ss", "ff")

# every row of the specification and of the project, in datasheet order, with what it is and where
# its figure comes from
ROWS = {
    "band_low_end": ("Lowest band's low end, worst of 10 seeds", "schematic"),
    "band_high_end": ("Highest band's high end, worst of 10 seeds", "schematic"),
    "band_overlap": ("Least overlap of adjacent bands, worst of 10 seeds", "schematic"),
    "divider_ratio": ("Divider ratio errors, ratios 9 to 23 at band search's fastest clock", "schematic"),
    "static_phase_error": ("Static phase error before trim, worst of 10 seeds", "schematic"),
    "reference_spur": ("Reference spur, integer channel", "schematic"),
    "reference_spur_stretch": ("Reference spur, stretch", "schematic"),
    "fractional_spur": ("Worst fractional spur over the fraction grid, N = 16 + 1/1024, 1/64, 1/32, 1/16, 1/8, "
                        "1/4 and 1/2", "model"),
    "phase_margin": ("Least phase margin after trim over the channel grid", "model"),
    "bandwidth_low": ("Lowest crossover after trim over the channel grid", "model"),
    "bandwidth_high": ("Highest crossover after trim over the channel grid", "model"),
    "calibration": ("Grid channels where calibration fails", "model with the logic"),
    "lock_time": ("Longest time from enable to lock", "model with the logic"),
    "lock_typical": ("Closed loop locks on 16 + 1/3, typical corner", "schematic"),
    "lock_corners": ("Closed loop locks on 16 + 1/3", "schematic"),
    "model_agreement": ("Model against the transistor loop after a phase step", "model against schematic"),
    "loop_gain_ratio": ("Transistor loop's gain against the model's (project row)", "model against schematic"),
    "bias_copy_error": ("Largest copy error of the bias outputs, worst of 10 seeds (project row)", "schematic"),
    "static_offset": ("Nominal loop's static offset in the settling run (project row)", "schematic with stand-ins"),
    "integrated_jitter": ("Integrated jitter, 10 kHz to 125 MHz, worst grid channel", "model, estimate"),
    "integrated_jitter_stretch": ("Integrated jitter, stretch", "model, estimate"),
    "ip_power": ("IP power in lock, analog", "schematic"),
    "logic_power": ("Logic power, 250 MHz, activity of the locked loop", "routed logic"),
    "logic_setup_slack": ("Logic setup slack, worst of slow and fast, fdiv at 1.34 ns", "routed logic"),
    "logic_hold_slack": ("Logic hold slack, worst of slow and fast", "routed logic"),
    "logic_route_violations": ("Logic route violations", "routed logic"),
    "logic_area": ("Logic core area", "routed logic"),
    "logic_bench": ("Logic bench failures", "RTL around the model"),
    "logic_calibration_failure": ("Calibration failure flagged where no band covers the channel", "RTL around the model"),
    "logic_reset": ("Unknown outputs after reset, Icarus", "RTL"),
}

# units as the datasheet shows them, with the factor from the configured unit
UNITS = {"ns": ("ps", 1000.0), "us": ("µs", 1.0), "deg": ("°", 1.0), "um2": ("µm²", 1.0)}
FORMATS = {"GHz": ".3f", "ps": ".1f", "dBc": ".1f", "°": ".1f", "MHz": ".2f", "%": ".1f", "mW": ".2f",
           "µs": ".1f", "µm²": ".1f", "": ".4g"}


def shown(row):
    unit, factor = UNITS.get(row.get("unit", ""), (row.get("unit", ""), 1.0))
    return unit, factor


# rows shown to more places than their unit's
ROW_FORMATS = {"integrated_jitter": ".2f", "integrated_jitter_stretch": ".2f", "logic_power": ".3f"}


def formatted(value, unit, signed=False, spec=None):
    text = format(value, ("+" if signed else "") + (spec or FORMATS.get(unit, ".4g")))
    return text.replace("-", "−")


def limit(row):
    unit, factor = shown(row)
    bounds = []
    if "min" in row and "max" in row:
        bounds.append(f"{row['min'] * factor:g} to {row['max'] * factor:g}")
    elif "min" in row:
        bounds.append(f"≥ {row['min'] * factor:g}")
    elif "max" in row:
        bounds.append(f"≤ {row['max'] * factor:g}")
    if not bounds:
        return "reported"
    text = (" ".join(bounds + [unit]) if unit != "°" else "".join(bounds + [unit])).strip().replace("-", "−")
    return text + ", stretch" if row.get("stretch") else text


def pending_rows(pending):
    """Rows that signoff's pending keys (ROW:CHECK:ITEM) name."""
    return {part for key in pending if ":" in key for part in key.split(":")}


def rows_table(rows, values, pending=()):
    """Every configured row at tt, ss and ff. A row without a figure at a corner it binds fails unless the
    pending list names it, and a row that the datasheet does not describe fails too."""
    unknown = set(rows) - set(ROWS)
    if unknown:
        raise ValueError("no description for rows " + ", ".join(sorted(unknown)))
    open_rows = pending_rows(pending)
    lines = ["| Row | Limit | tt | ss | ff | Source |", "|---|---|---|---|---|---|"]
    for name, (text, source) in ROWS.items():
        if name not in rows:
            continue
        row = rows[name]
        unit, factor = shown(row)
        cells = []
        for corner in CORNERS:
            if corner not in row.get("corners", CORNERS):
                cells.append("")
            elif (name, corner) in values:
                signed = unit == "ps" and "slack" in name
                cells.append(formatted(values[(name, corner)] * factor, unit, signed, ROW_FORMATS.get(name)))
            elif name in open_rows:
                cells.append("pending")
            else:
                raise ValueError(f"row {name} has no figure at {corner}")
        lines.append(f"| {text} (`{name}`) | {limit(row)} | " + " | ".join(cells) + f" | {source} |")
    return lines


def figures(path):
    """{name: [values]} of a log's or record's NAME = value lines; a garbled value fails."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    found = {}
    for name, value in wireload.printed_figures(path.read_text().splitlines(), path):
        found.setdefault(name, []).append(value)
    if not found:
        raise ValueError(f"{path} prints no figures")
    return found


def one(path, name):
    """The figure NAME of a log or record, which must give it once, or always the same."""
    found = figures(path).get(name)
    if not found:
        raise ValueError(f"{path} gives no {name}")
    if len(set(found)) > 1:
        raise ValueError(f"{path} gives {name} as " + ", ".join(f"{value:g}" for value in found))
    return found[0]


class Run:
    def __init__(self, folder, name):
        self.folder, self.name = Path(folder), name

    def log(self, bench, corner):
        return self.folder / "spec" / bench / corner / "command.log"

    def figure(self, bench, corner, name):
        return one(self.log(bench, corner), name)

    def values(self):
        return wireload.values(self.folder / "spec" / "values.csv")


def bandwidth_table(run):
    cells = [formatted(run.figure("loop_model", corner, "bw_3db_mhz"), "MHz") for corner in CORNERS]
    crossover = [f"{formatted(run.figure('loop_model', corner, 'bw_min_mhz'), 'MHz')} to "
                 f"{formatted(run.figure('loop_model', corner, 'bw_max_mhz'), 'MHz')}" for corner in CORNERS]
    return ["| Bandwidth | tt | ss | ff |", "|---|---|---|---|",
            "| Crossover, open loop, over the channel grid (MHz) | " + " | ".join(crossover) + " |",
            "| Closed-loop −3 dB, widest channel (MHz) | " + " | ".join(cells) + " |"]


WIRELOAD_RECORDS = [ROOT / "doc" / "runs" / f"wireload_{bench}.txt"
                    for bench in ("vco", "mmd", "pump", "loop_model", "loop_tran")]


def wireload_table(rows, nominal, records=WIRELOAD_RECORDS):
    """Each row at 0.15 fF (the run) and at 0.30 fF (the records), and the change in its distance to the
    limit, negative where it comes closer."""
    for record in records:
        if not Path(record).is_file():
            raise ValueError(f"{record} is missing")
    doubled = wireload.logged(rows, *records)
    lines = ["| Row | Limit | Corner | 0.15 fF | 0.30 fF | Margin change |", "|---|---|---|---|---|---|"]
    for name in ROWS:
        if name not in rows:
            continue
        row = rows[name]
        unit, factor = shown(row)
        for corner in CORNERS:
            if (name, corner) not in nominal:
                continue
            first, second = nominal[(name, corner)], doubled.get((name, corner))
            if second is None:
                lines.append(f"| `{name}` | {limit(row)} | {corner} | {formatted(first * factor, unit)} | "
                             "not run | |")
                continue
            margins = [wireload.margin(row, value) for value in (first, second)]
            change = "" if None in margins else formatted((margins[1] - margins[0]) * factor, unit, True, ".2g")
            spec = ROW_FORMATS.get(name)
            lines.append(f"| `{name}` | {limit(row)} | {corner} | {formatted(first * factor, unit, False, spec)} | "
                         f"{formatted(second * factor, unit, False, spec)} | {change} |")
    return lines


# the transistor pair's run that leads by 30 ps prints each block's supply power
POWER = (("vco", "Oscillator"), ("cml2cmos", "Output buffer"), ("mmd", "Divider"), ("cp", "Charge pump"),
         ("pfd", "Phase detector"), ("vset", "Tap source"), ("bias", "Bias"))


def power_table(run, goal=16.0):
    lines = ["| Block | Power at tt (mW) | Source |", "|---|---|---|"]
    total = 0.0
    for block, title in POWER:
        value = run.figure("loop_tran", "tt", f"transistor_ahead_power_{block}_mw")
        total += value
        lines.append(f"| {title} (`{block}`) | {value:.3f} | schematic, transistor pair |")
    logic = run.figure("flow", "tt", "power_mw")
    total += logic
    lines.append(f"| Control logic (`pll_ctrl`) | {logic:.3f} | routed logic, OpenSTA |")
    lines.append(f"| All, against the {goal:g} mW goal | {total:.2f} | |")
    return lines


# loop_model at tt prints one line a grid channel with the jitter and its shares
NOISE = re.compile(r"jitter at (\d+)(?:\+(\d+)/(\d+))?: ([\d.]+) ps \((.*)\), oscillator ([\d.]+), "
                   r"reference ([\d.]+), modulator ([\d.]+), pump ([\d.]+), filter ([\d.]+)")
SHARES = ("oscillator", "modulator", "pump", "filter", "reference")


def noise_lines(path):
    """[(N, band key, jitter, how the oscillator was had, {source: share})] from loop_model's log."""
    found = []
    for line in Path(path).read_text().splitlines():
        if not line.startswith("jitter at ") or "flicker" in line:
            continue
        match = NOISE.fullmatch(line.strip())
        if not match:
            raise ValueError(f"{path}: {line.strip()!r} is not a jitter line")
        whole, numerator, denominator = int(match[1]), int(match[2] or 0), int(match[3] or 1)
        ratio = whole + numerator / denominator
        key = "n" + f"{ratio:.3f}".rstrip("0").rstrip(".").replace(".", "_")
        how = "measured" if "measured" in match[5] else "scaled"
        shares = dict(zip(("oscillator", "reference", "modulator", "pump", "filter"),
                          (float(match[index]) for index in range(6, 11))))
        name = f"{whole} + {numerator}/{denominator}" if numerator else f"{whole}"
        found.append((name, key, float(match[4]), how, shares))
    if not found:
        raise ValueError(f"{path} prints no jitter lines")
    return found


def noise_table(run):
    lines = ["| N | Band, trim | Jitter (ps) | Oscillator | Modulator | Pump | R1 | Reference |",
             "|---|---|---|---|---|---|---|---|"]
    for ratio, key, jitter, how, shares in noise_lines(run.log("loop_model", "tt")):
        band = run.figure("loop_model", "tt", f"band_{key}")
        trim = run.figure("loop_model", "tt", f"trim_{key}")
        lines.append(f"| {ratio} | {band:.0f}, {trim:.0f} | {jitter:.2f} | {shares['oscillator']:.2f} ({how}) | "
                     + " | ".join(f"{shares[source]:.2f}" for source in SHARES[1:]) + " |")
    return lines


def read_pending(path):
    """{key: reason} of the pending list; a line without a reason fails."""
    found = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        if not reason.strip():
            raise ValueError(f"{path}: {key} gives no reason")
        found[key] = reason.strip()
    return found


def pending_table(pending):
    if not pending:
        return ["Nothing is open."]
    return ["| Item | Why it is open |", "|---|---|"] + [f"| `{key}` | {reason} |" for key, reason in pending.items()]


def record_figure(path, name):
    return one(ROOT / path, name)


FIELD = re.compile(r"\{\{(.*?)\}\}")


def render(template, run, rows, pending, spice=area.SPICE, records=WIRELOAD_RECORDS):
    values = run.values()

    def fill(match):
        words = match[1].split()
        kind, arguments = words[0], words[1:]
        if kind == "run" and not arguments:
            return run.name
        if kind == "fig" and len(arguments) in (3, 4):
            value = run.figure(*arguments[:3])
            return format(value, arguments[3]).replace("-", "−") if len(arguments) == 4 else f"{value:g}"
        if kind == "rec" and len(arguments) in (2, 3):
            value = record_figure(*arguments[:2])
            return format(value, arguments[2]).replace("-", "−") if len(arguments) == 3 else f"{value:g}"
        if kind == "table" and len(arguments) == 1:
            tables = {"rows": lambda: rows_table(rows, values, pending),
                      "bandwidth": lambda: bandwidth_table(run),
                      "wireload": lambda: wireload_table(rows, values, records),
                      "power": lambda: power_table(run),
                      "area": lambda: area.table(spice),
                      "noise": lambda: noise_table(run),
                      "pending": lambda: pending_table(pending)}
            if arguments[0] in tables:
                return "\n".join(tables[arguments[0]]())
        raise ValueError(f"no such field: {{{{{match[1]}}}}}")

    text = FIELD.sub(fill, template)
    if "{{" in text or "}}" in text:
        raise ValueError("an unclosed field is left in the template")
    return text


def verdict(folder):
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    report = json.loads(path.read_text())
    if "verdict" not in report:
        raise ValueError(f"{path} gives no verdict")
    return report["verdict"]


README_BEGIN = "<!-- results: made by doc/tables/datasheet.py"
README_END = "<!-- end of results -->"


def readme_results(text, run, rows, pending, outcome):
    """The README with the block between its result markers made again."""
    begin, end = text.find(README_BEGIN), text.find(README_END)
    if begin < 0 or end < begin:
        raise ValueError("the README has no result markers")
    begin = text.index("\n", begin) + 1
    block = (f"Every figure below comes from the {run.name}, whose sign-off ended in {outcome}. Integrated "
             "jitter is an estimate from simulated sensitivities and device noise.\n\n"
             + "\n".join(rows_table(rows, run.values(), pending)) + "\n")
    return text[:begin] + block + text[end:]


def main(folder, name):
    run = Run(folder, name)
    outcome = "SIGNOFF " + verdict(folder)
    rows = wireload.limits()
    pending = read_pending(ROOT / "signoff" / "pending")
    template = ROOT / "doc" / "datasheet.md.in"
    header = (f"<!-- Made by doc/tables/datasheet.py from doc/datasheet.md.in and the run folder of the {name}. "
              "Edit the template and run make datasheet. -->\n")
    datasheet = header + render(template.read_text(), run, rows, pending)
    readme = readme_results((ROOT / "README.md").read_text(), run, rows, pending, outcome)
    (ROOT / "doc" / "datasheet.md").write_text(datasheet)
    (ROOT / "README.md").write_text(readme)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
