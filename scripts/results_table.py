"""Table of every row's limit and worst figure at each corner, from a sign-off run's values.csv,
in Markdown for the README or as a reStructuredText list table for the datasheet."""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss", "ff", "sf", "fs"]


def rows(config):
    """The [[spec]] rows of a configuration and the files it includes, in order."""
    config = Path(config)
    settings = tomllib.loads(config.read_text())
    found = []
    included = settings.get("include", [])
    for other in [included] if isinstance(included, str) else included:
        found += rows(Path(other) if Path(other).exists() else config.parent.parent / other)
    return found + settings.get("spec", [])


def worst(values, row):
    """The value that lies nearest to failing: the lowest under a min, else the highest."""
    if not values:
        return None
    return min(values) if "min" in row and "max" not in row else max(values)


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no values file {path}")
    table = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise ValueError(f"{path}: unexpected columns {reader.fieldnames}")
        for line in reader:
            corner = line["where"].split(",")[0].split()[0]
            if corner not in CORNERS:
                raise ValueError(f"{path}: unknown corner in {line['where']!r}")
            value = float(line["value"])
            if not math.isfinite(value):
                raise ValueError(f"{path}: {line['row']} at {line['where']} is not finite")
            entry = table.setdefault(line["row"], {"netlist": line["netlist"], "unit": line["unit"], "corners": {}})
            entry["corners"].setdefault(corner, []).append(value)
    return table


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts) or "reported"


def status(row, figures):
    if not figures:
        return "not measured"
    low, high = min(figures), max(figures)
    met = ("min" not in row or low >= row["min"]) and ("max" not in row or high <= row["max"])
    word = "met" if met else "missed"
    if row.get("stretch"):
        return "reported" if "min" not in row and "max" not in row else f"{word} (stretch)"
    return word


# rows whose figure is not a transistor simulation of the netlist that signoff names
SOURCES = {"model": "model against transistors", "logic": "logic around the model, Icarus", "flow": "OpenROAD flow"}


def source(row, entry):
    """Where a row's figure comes from: the model, the logic bench or the flow, else the
    netlist that signoff names."""
    return SOURCES.get(row.get("figure", "").split(".")[0], entry["netlist"] or "")


def table(config, values_path, rst=False):
    values = read_values(values_path)
    header = ["row", "limit", "unit", *CORNERS, "status", "from"]
    if rst:
        lines = [".. list-table::", "   :header-rows: 1", ""]
        lines.append("   * - " + "\n     - ".join(header))
    else:
        lines = ["| " + " | ".join(header) + " |", "|---|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for row in rows(config):
        entry = values.get(row["name"], {"corners": {}, "netlist": "", "unit": row.get("unit", "")})
        cells, figures = [], []
        for corner in CORNERS:
            found = entry["corners"].get(corner, [])
            figure = worst(found, row)
            if "min" not in row and "max" not in row and len(found) > 1:
                cells.append(f"{min(found):.4g} to {max(found):.4g}")
            else:
                cells.append("" if figure is None else f"{figure:.4g}")
            figures += [] if figure is None else [figure]
        fields = [row["name"], limit_text(row), row.get("unit", entry["unit"]), *cells, status(row, figures),
                  source(row, entry)]
        if rst:
            lines.append("   * - " + "\n     - ".join(field if field else "\\" for field in fields))
        else:
            lines.append("| " + " | ".join(fields) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("values")
    parser.add_argument("--rst", action="store_true", help="a reStructuredText list table")
    args = parser.parse_args(argv)
    sys.stdout.write(table(args.config, args.values, args.rst))
    return 0


if __name__ == "__main__":
    sys.exit(main())
