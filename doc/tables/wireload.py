"""Wire-load table for the README: python3 doc/tables/wireload.py NOMINAL.csv DOUBLED [DOUBLED ...]

NOMINAL is the spec/values.csv that signoff leaves after a run at 0.15 fF a net. Each DOUBLED is the
values.csv of a run with --at cwire=0.3f, one of its spec/BENCH/CORNER/command.log files, or a record of
make wireload (doc/runs/wireload_BENCH.txt), which prints those logs. signoff leaves a row out of
values.csv when one of the run's corners gave no value; a log gives each row's figure at the corners that
the row binds. A values.csv wins over a log. Prints one markdown row for each row of the specification and corner."""

import csv
import re
import sys
import tomllib
from pathlib import Path

SIGNOFF = Path(__file__).resolve().parents[2] / "signoff"
# the specification's rows, then the project's own
CONFIGS = (SIGNOFF / "pll.limits.toml", SIGNOFF / "pll.toml")


def limits(paths=CONFIGS):
    rows = [row for path in paths for row in tomllib.loads(Path(path).read_text()).get("spec", [])]
    if not rows:
        raise ValueError("no rows in " + ", ".join(map(str, paths)))
    return {row["name"]: row for row in rows}


def values(*paths):
    """{(row, corner): value} of values.csv files; the corner is the first word of the where column."""
    found = {}
    for path in paths:
        with open(path, newline="") as table:
            records = list(csv.DictReader(table))
        if not records or not {"row", "where", "value"} <= set(records[0]):
            raise ValueError(f"{path} holds no figures")
        for record in records:
            found[(record["row"], record["where"].split()[0].split("_")[0])] = float(record["value"])
    return found


# a record of make wireload heads each command log that it prints with the log's path
HEADER = re.compile(r"# \S*/spec/(\w+)/([^/\s]+)/command\.log")
FIGURE = re.compile(r"(\w+) = (\S+)")
# a bench that stops prints its own failure, e.g. "loop_model failed: ..." or "vco bench failed: ..."
FAILED = r"^{bench}( bench)? failed: "


def printed_figures(lines, source):
    """[(name, value)] of the NAME = value lines among lines; a value that is not a number fails."""
    found = []
    for line in lines:
        match = FIGURE.fullmatch(line.strip())
        if match:
            try:
                found.append((match[1], float(match[2])))
            except ValueError:
                raise ValueError(f"{source}: {line.strip()!r} is not a number") from None
    return found


def sections(path):
    """[(bench, corner, lines)] of a command log (.../spec/BENCH/CORNER_.../command.log) or of a record
    that prints such logs, each under a header line giving its path."""
    path = Path(path)
    lines = path.read_text().splitlines()
    if path.name == "command.log":
        return [(path.parent.parent.name, path.parent.name.split("_")[0], lines)]
    found = []
    for line in lines:
        header = HEADER.fullmatch(line.strip())
        if header:
            found.append((header[1], header[2].split("_")[0], []))
        elif found:
            found[-1][2].append(line)
    if not found:
        raise ValueError(f"{path} prints no command log")
    return found


def logged(rows, *paths):
    """{(row, corner): value} from command logs or the records that print them, for each row whose figure
    is the log's bench's and which binds the log's corner; a figure that a log does not print is left out,
    and so are all of a log whose bench printed its own failure, a garbled one fails, and so does a log that
    prints neither figures nor a failure."""
    found = {}
    for path in paths:
        for bench, corner, lines in sections(path):
            printed = dict(printed_figures(lines, path))
            if not printed:
                if any(re.search(FAILED.format(bench=re.escape(bench)), line) for line in lines):
                    continue
                raise ValueError(f"{path}: the log of {bench} at {corner} prints no figures and no failure")
            for name, row in rows.items():
                source, _, key = row.get("figure", "").partition(".")
                if source == bench and corner in row.get("corners", ("tt", "ss", "ff")) and key in printed:
                    found[(name, corner)] = printed[key]
    return found


def margin(row, value):
    """Distance from the nearer limit, positive where the row is met."""
    distances = [value - row["min"]] if "min" in row else []
    distances += [row["max"] - value] if "max" in row else []
    return min(distances) if distances else None


def main(nominal_path, *doubled_paths):
    rows, nominal = limits(), values(nominal_path)
    logs = [path for path in doubled_paths if not path.endswith(".csv")]
    doubled = logged(rows, *logs)
    doubled.update(values(*[path for path in doubled_paths if path not in logs]))
    print("| Row | Limit | Corner | 0.15 fF | 0.30 fF | Margin change |")
    print("|---|---|---|---|---|---|")
    for name, row in rows.items():
        bound = " and ".join(([f"≥ {row['min']:g}"] if "min" in row else [])
                             + ([f"≤ {row['max']:g}"] if "max" in row else []))
        unit = row.get("unit", "")
        for corner in ("tt", "ss", "ff"):
            if (name, corner) not in nominal and (name, corner) not in doubled:
                continue
            first, second = nominal.get((name, corner)), doubled.get((name, corner))
            margins = [None if value is None else margin(row, value) for value in (first, second)]
            change = "" if None in margins else f"{margins[1] - margins[0]:+.4g}"
            shown = ["not run" if value is None else f"{value:.4g}" for value in (first, second)]
            print(f"| {name} | {bound} {unit} | {corner} | {shown[0]} | {shown[1]} | {change} |")


if __name__ == "__main__":
    main(*sys.argv[1:])
