#!/usr/bin/env python3
# ============================================================================
# datasheet_tables.py  sign-off tables written into the datasheet
# ============================================================================
import argparse
import csv
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
DATASHEET = ROOT / "doc" / "datasheet.md"
CORNERS = ("typ", "slow_cold", "slow_hot", "fast_cold")
BEGIN = "<!-- begin tables: written by doc/datasheet_tables.py from {source} -->"
END = "<!-- end tables -->"

# Where each bench's figures come from
SOURCES = {"model": "model", "logic": "logic bench", "flow": "logic flow"}


def rows_of(config):
    """The [[spec]] rows of a configuration and of the files it includes."""
    data = tomllib.loads((ROOT / config).read_text())
    rows = []
    include = data.get("include")
    for path in ([include] if isinstance(include, str) else include or []):
        rows += rows_of(path)
    return rows + data.get("spec", [])


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: needs columns row, where and value")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                raise ValueError(f"{path}: row {line['row']} at {line['where']}: "
                                 f"value '{line['value']}'") from None
            values.setdefault(line["row"], {}).setdefault(line["where"], []).append(value)
    return values


def cell(values):
    if not values:
        return ""
    if len(values) == 1:
        return f"{values[0]:.4g}"
    return f"{min(values):.4g} to {max(values):.4g}"


def state(row, values):
    """met, missed or not run, from every value of the row."""
    if not values:
        return "not run"
    low, high = row.get("min", float("-inf")), row.get("max", float("inf"))
    met = all(low <= value <= high for value in values)
    return ("met" if met else "missed") + (" (stretch)" if row.get("stretch") else "")


def corner_table(config, values_path):
    values = read_values(values_path)
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | From | State |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for row in rows_of(config):
        measured = values.get(row["name"], {})
        cells = []
        for corner in CORNERS:
            found = [v for where, vs in measured.items() for v in vs
                     if where == corner or where.startswith(corner + " sample")]
            cells.append(cell(found))
        bench = row["figure"].split(".")[0]
        source = SOURCES.get(bench, "transistors, BQ2 extracted")
        every = [v for vs in measured.values() for v in vs]
        lines.append(f"| {row['name']} | {limit(row)} | " + " | ".join(cells)
                     + f" | {source} | {state(row, every)} |")
    return lines


def replace_tables(text, tables, source):
    begin = BEGIN.format(source=source)
    pattern = re.compile(r"<!-- begin tables: .*? -->.*?" + re.escape(END), re.S)
    if not pattern.search(text):
        raise ValueError("the datasheet has no table markers")
    return pattern.sub(lambda _: begin + "\n\n" + "\n".join(tables) + "\n\n" + END, text, count=1)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/datasheet_tables.py")
    parser.add_argument("--spec", default="build/signoff/channel/spec",
                        help="signoff's spec folder of the run")
    arguments = parser.parse_args(argv)
    folder = ROOT / arguments.spec
    try:
        tables = corner_table("signoff/channel.toml", folder / "values.csv")
        text = replace_tables(DATASHEET.read_text(), tables, f"{arguments.spec}/values.csv")
    except (OSError, ValueError) as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    DATASHEET.write_text(text)
    print(f"written {DATASHEET}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
