#!/usr/bin/env python3
# =============================================================================
# values_table.py : sign-off figures as a table, one column a corner
# =============================================================================
"""Prints the figures of a sign-off run's spec/values.csv as a Markdown table with
one row for each row name given and one column for each corner, for the datasheet."""
import argparse
import csv
import pathlib
import sys

CORNERS = ["tt", "slow", "fast", "cold"]


def read_values(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"values file missing: {path}")
    values = {}
    with path.open() as stream:
        for entry in csv.DictReader(stream):
            if not {"row", "where", "value"} <= set(entry):
                raise ValueError(f"{path}: not a sign-off values file")
            values.setdefault(entry["row"], {})[entry["where"]] = entry["value"]
    return values


def table(values, rows):
    lines = ["| Row | " + " | ".join(CORNERS) + " |", "| --- |" + " --- |" * len(CORNERS)]
    for name in rows:
        if name not in values:
            raise KeyError(f"row {name} has no figure in the run")
        cells = [values[name].get(corner, "") for corner in CORNERS]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a sign-off run")
    parser.add_argument("rows", nargs="+")
    args = parser.parse_args()
    print(table(read_values(args.values), args.rows))


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"values_table: {error}")
