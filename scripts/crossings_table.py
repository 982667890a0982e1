"""Writes doc/crossings.md from a signoff sim run of crossings/kethold.toml."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class TableError(Exception):
    pass


def read_config(path):
    """(corners, rows) of a configuration, with the rows of the files it includes.
    The corners are the file's own, which are the crossings, not those of the included channel."""
    path = Path(path)
    try:
        own = tomllib.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise TableError(f"{path}: {error}") from None
    rows = []
    included = own.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows += read_config(ROOT / name if not Path(name).is_absolute() else name)[1]
    # rows pinned to a crossing with at = {...} are crossings themselves and stay out
    rows += [row for row in own.get("spec", []) if "at" not in row]
    corners = [corner["name"] for corner in own.get("corner", [])]
    return corners, rows


def read_values(path):
    """{(row, corner): value} from spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    values = {}
    with open(path, newline="") as stream:
        table = csv.DictReader(stream)
        if not table.fieldnames or not {"row", "where", "value"} <= set(table.fieldnames):
            raise TableError(f"{path}: expected the columns row, where and value")
        for line in table:
            try:
                values[(line["row"], line["where"])] = float(line["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: unreadable value in {line}") from None
    return values


def read_log(path, benches, corners):
    """{(bench, corner): summary} from the lines 'BENCH CORNER: ...' that signoff sim prints for each run."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    runs = {}
    for line in path.read_text().split("\n"):
        match = re.fullmatch(r"(\w+) (\S+): (.*)", line.strip())
        if match and match[1] in benches and match[2] in corners:
            runs[(match[1], match[2])] = match[3]
    return runs


def figures_of(summary):
    """{name: printed value} from a summary of printed figures, or None where the run failed.
    signoff sim shortens a long summary with 'and N more', and prints a range as LOW..HIGH."""
    found = {}
    for word in re.sub(r" and \d+ more$", "", summary).split(", "):
        match = re.fullmatch(r"(\w+)=(\S+)", word)
        if not match:
            return None
        found[match[1]] = match[2]
    return found


def number(text):
    try:
        return float(text)
    except (TypeError, ValueError):
        return None


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) or "none"


def within(row, value):
    return row.get("min", value) <= value <= row.get("max", value)


def build(config, values, runs):
    corners, benches, rows = config
    lines = ["| Bench | Figure | Unit | Limit | " + " | ".join(corners) + " |", "|---" * (4 + len(corners)) + "|"]
    failures = []
    for bench in benches:
        for corner in corners:
            if (bench, corner) not in runs:
                raise TableError(f"the log has no line for bench {bench} at {corner}")
            if figures_of(runs[(bench, corner)]) is None:
                failures.append(f"{bench} at {corner}: {runs[(bench, corner)]}")
        measured = [row for row in rows if row["figure"].split(".")[0] == bench and not row.get("stretch")]
        for row in measured:
            cells = []
            for corner in corners:
                if row.get("samples"):
                    # left out of the run's rows, so the nominal run's printed figure stands in
                    found = figures_of(runs[(bench, corner)]) or {}
                    value = number(found.get(row["figure"].split(".", 1)[1]))
                else:
                    value = values.get((row["name"], corner))
                if value is None:
                    cells.append("failed")
                elif within(row, value):
                    cells.append(f"{value:.5g}")
                else:
                    cells.append(f"**{value:.5g} missed**")
                    failures.append(f"row {row['name']} at {corner}: {value:.5g} {row.get('unit', '')}".rstrip()
                                    + f", {limit_text(row)}")
            name = row["name"] + " (nominal)" * bool(row.get("samples"))
            lines.append(f"| {bench} | {name} | {row.get('unit', '')} | {limit_text(row)} | " + " | ".join(cells) + " |")
        if not measured:
            names = []
            for corner in corners:
                names += [name for name in figures_of(runs[(bench, corner)]) or {} if name not in names]
            for name in names:
                cells = []
                for corner in corners:
                    found = figures_of(runs[(bench, corner)])
                    cells.append("failed" if found is None else found.get(name, "not printed"))
                lines.append(f"| {bench} | {name} | | none | " + " | ".join(cells) + " |")
    return lines, failures


def write(path, command, date, lines, failures):
    text = [
        "<!-- generated by scripts/crossings_table.py from a run of make crossings; do not edit -->",
        "",
        "# Crossings",
        "",
        "Each block's shortest bench at the crossings of supply, temperature, process and passives that the three "
        "sign-off corners leave out, without mismatch. Benches that hold the OTA core simulate its extracted netlist, and "
        "every other block is its schematic with junction areas and estimated wire loads. The rows and limits are "
        "those of the channel's configuration.",
        "",
        f"The table comes from `{command}`, run on {date}.",
        "",
        *lines,
        "",
        "## Failures",
        "",
        *([f"- {failure}" for failure in failures] or ["None."]),
        "",
    ]
    Path(path).write_text("\n".join(text))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the folder of the signoff sim run")
    parser.add_argument("--config", default=str(ROOT / "crossings" / "kethold.toml"))
    parser.add_argument("--benches", required=True, help="the benches of the run, with spaces between them")
    parser.add_argument("--log", help="what signoff sim printed (default: sim.log in the run folder)")
    parser.add_argument("--command", required=True, help="the command that made the run")
    parser.add_argument("--date", required=True)
    parser.add_argument("--out", default=str(ROOT / "doc" / "crossings.md"))
    arguments = parser.parse_args(argv)
    run = Path(arguments.run)
    try:
        corners, rows = read_config(arguments.config)
        benches = arguments.benches.split()
        if not corners or not benches:
            raise TableError(f"{arguments.config}: no corner of its own, or no bench given")
        config = (corners, benches, rows)
        values = read_values(run / "spec" / "values.csv")
        runs = read_log(arguments.log or run / "sim.log", benches, corners)
        lines, failures = build(config, values, runs)
    except TableError as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        return 1
    write(arguments.out, arguments.command, arguments.date, lines, failures)
    print(f"{arguments.out}: {len(failures)} failures")
    return 0


if __name__ == "__main__":
    sys.exit(main())
