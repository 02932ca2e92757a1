"""Crossed-corner record: the values of a sweep, one column a corner."""

import csv
import re
import sys
import tomllib

HEADER = """# Crossed corners

This file is written by `python3 -m twostep.crossed` (`make crossed`, or `make
crossed-doc` with reruns) from the sweep that `sweeps/crossed.toml` defines, and is
not edited by hand. Each block's shortest
testbench runs once at the crossings that the supply and temperature ranges allow,
outside CI, on the schematic with nominal devices (no mismatch draws). A row's status
is the one that the sign-off command printed for its worst corner. A row that was run
again after a fix has a second line, marked rerun, from that later run, and
doc/failures.md gives the cause and the fix. The findings below the table are
written by hand in sweeps/crossed_findings.md.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_low_hot | ss | 1.62 V | 85 C | high |
| ss_high_cold | ss | 1.98 V | -40 C | high |
| ff_low_hot | ff | 1.62 V | 85 C | low |
| ff_high_cold | ff | 1.98 V | -40 C | low |
| ss_passives_low | ss | 1.62 V | -40 C | low |
| ff_passives_high | ff | 1.98 V | 85 C | high |
"""


def read_values(path):
    """Rows of values.csv as {row: {corner: value}} with the row order kept."""
    table = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value"} - set(reader.fieldnames or [])
        if missing:
            raise ValueError(f"{path}: no column {', '.join(sorted(missing))}")
        for line in reader:
            value = float(line["value"])
            table.setdefault(line["row"], {})[line["where"]] = value
    if not table:
        raise ValueError(f"{path}: no values")
    return table


def row_names(config):
    """{about: [names]} of every row of a configuration and the files it includes, in order."""
    names = {}
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    if "include" in data:
        for about, listed in row_names(data["include"]).items():
            names.setdefault(about, []).extend(listed)
    for row in data.get("spec", []):
        names.setdefault(row["about"], []).append(row["name"])
    return names


def table_cells(line):
    """Cells of one Markdown table line; a pipe escaped as \\| stays inside its cell."""
    body = line.strip()
    if body.startswith("|"):
        body = body[1:]
    if body.endswith("|") and not body.endswith("\\|"):
        body = body[:-1]
    return [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", body)]


def read_status(path, names):
    """{row name: (limit, unit, status)} from table.md, whose first column is each row's about.

    Rows that share an about text appear in the order of the configuration.
    """
    rows = {}
    waiting = {about: list(listed) for about, listed in names.items()}
    with open(path) as handle:
        for line in handle:
            cells = table_cells(line)
            if len(cells) != 8 or cells[0] in ("Row", "---"):
                continue
            if not waiting.get(cells[0]):
                raise ValueError(f"{path}: no row left that is about '{cells[0]}'")
            rows[waiting[cells[0]].pop(0)] = (cells[1], cells[3], cells[7])
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def render(values, status, corners, reruns=()):
    """The table; reruns is a list of (values, status) from later runs of some rows."""
    lines = [HEADER, "| Row | Limit | Unit | " + " | ".join(corners) + " | Status |",
             "|---|---|---|" + "---|" * len(corners) + "---|"]
    runs = [(values, status, "")] + [(again, state, " (rerun)") for again, state in reruns]
    for table, states, _ in runs:
        missing = set(table) - set(states)
        if missing:
            raise ValueError(f"values without a status: {', '.join(sorted(missing))}")
    for name in status:
        for table, states, mark in runs:
            if name not in states:
                continue
            limit, unit, state = states[name]
            by_corner = table.get(name, {})
            cells = [f"{by_corner[corner]:.4g}" if corner in by_corner else "no value" for corner in corners]
            lines.append(f"| {name}{mark} | {limit} | {unit} | " + " | ".join(cells) + f" | {state} |")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: python3 -m twostep.crossed SPEC_FOLDER [RERUN_FOLDER ...]")
    folder = argv[1]
    names = row_names("sweeps/crossed.toml")
    corners = ["ss_low_hot", "ss_high_cold", "ff_low_hot", "ff_high_cold", "ss_passives_low", "ff_passives_high"]
    print(f"crossed: reading {folder}", file=sys.stderr)
    values = read_values(f"{folder}/values.csv")
    reruns = []
    for again in argv[2:]:
        print(f"crossed: reading the rerun in {again}", file=sys.stderr)
        reruns.append((read_values(f"{again}/values.csv"), read_status(f"{again}/table.md", names)))
    sys.stdout.write(render(values, read_status(f"{folder}/table.md", names), corners, reruns))
    with open("sweeps/crossed_findings.md") as handle:
        sys.stdout.write("\n" + handle.read())


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (OSError, ValueError, KeyError) as error:
        print(f"crossed: {error}", file=sys.stderr)
        sys.exit(1)
