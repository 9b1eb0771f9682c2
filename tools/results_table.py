#!/usr/bin/env python3
"""Results table from a sign-off run"""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "hibtherm.toml"
CORNERS = ("tt", "slow_cold", "fast_hot")


class TableError(ValueError):
    pass


def read_rows(config=CONFIG):
    """Each [[spec]] row of the configuration and its includes, in order, as {name: spec}."""
    rows = {}
    try:
        data = tomllib.loads(Path(config).read_text())
        included = data.get("include", [])
        for path in [included] if isinstance(included, str) else included:
            for spec in tomllib.loads((ROOT / path).read_text()).get("spec", []):
                rows[spec["name"]] = spec
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise TableError(f"{config}: {error}") from None
    for spec in data.get("spec", []):
        rows[spec["name"]] = spec
    return rows


def read_values(path):
    """{(row, corner): [values]} from a values.csv file."""
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise TableError(f"{path}: no row, where and value columns")
            for number, record in enumerate(reader, 2):
                corner = (record["where"] or "").split(" ")[0]
                try:
                    value = float(record["value"])
                except (TypeError, ValueError):
                    raise TableError(f"{path}, line {number}: value {record['value']!r} is not a number") from None
                if not math.isfinite(value) or not record["row"] or corner not in CORNERS:
                    raise TableError(f"{path}, line {number}: unreadable record {record!r}")
                values.setdefault((record["row"], corner), []).append(value)
    except OSError as error:
        raise TableError(f"{path}: {error}") from None
    if not values:
        raise TableError(f"{path}: no values")
    return values


def number(value):
    return f"{value:.4g}"


def limit_text(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        return f"{number(spec['min'])} to {number(spec['max'])} {unit}".strip()
    if "max" in spec:
        return f"at most {number(spec['max'])} {unit}".strip()
    return f"at least {number(spec['min'])} {unit}".strip()


def worst(spec, found):
    """The figure that decides the row at one corner: a range for samples or a window, else the worst."""
    if len(found) > 1 and ("samples" in spec or ("min" in spec and "max" in spec)):
        low, high = min(found), max(found)
        return number(low) if low == high else f"{number(low)} to {number(high)}"
    return number(max(found) if "max" in spec else min(found))


def table(rows, values, names=None):
    """Markdown table of the rows that have values, a column per corner."""
    lines = ["| Row | Limit | tt | slow_cold | fast_hot |", "|---|---|---|---|---|"]
    for name, spec in rows.items():
        if names is not None and name not in names:
            continue
        cells = []
        for corner in CORNERS:
            found = values.get((name, corner))
            if found:
                cells.append(worst(spec, found))
            elif corner in spec.get("corners", CORNERS):
                cells.append("no value")
            else:
                cells.append("not judged")
        if all(cell in ("no value", "not judged") for cell in cells):
            continue
        label = f"{name} (stretch)" if spec.get("stretch") else name
        lines.append(f"| {label} | {limit_text(spec)} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the rows of a sign-off run as a table, worst at each corner.")
    parser.add_argument("values", help="values.csv of a signoff run")
    parser.add_argument("--rows", help="comma-separated row names to keep")
    arguments = parser.parse_args(argv)
    try:
        text = table(read_rows(), read_values(arguments.values),
                     arguments.rows.split(",") if arguments.rows else None)
    except TableError as error:
        print(f"results_table: error: {error}", file=sys.stderr)
        return 2
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
