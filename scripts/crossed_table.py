#!/usr/bin/env python3
"""Prints the crossed-corner figures of signoff sim runs as an RST table, one row a line and one column a corner."""
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts)


def missed(row, value):
    return ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])


def main():
    values_paths = [Path(arg) for arg in sys.argv[1:]] or [ROOT / "build/crossed/spec/values.csv"]
    config = tomllib.loads((ROOT / "benches/crossed_corners.toml").read_text())
    corners = [corner["name"] for corner in config["corner"]]

    # figures by row and corner, where a later file wins and a sampled row gives its statistic
    figures = {}
    for values_path in values_paths:
        with open(values_path, newline="") as handle:
            for entry in csv.DictReader(handle):
                corner = entry["where"].split(",")[0].strip()
                figures[(entry["row"], corner)] = float(entry["value"])

    header = ["Row", "Unit", "Limit"] + corners
    lines = []
    for row in config["spec"]:
        name = row["name"].removesuffix("_budget") + (" (budget)" if row.get("stretch") else "")
        cells = [name, row.get("unit", ""), limit_text(row)]
        for corner in corners:
            value = figures.get((row["name"], corner))
            if value is None:
                cells.append("--")
            else:
                cells.append(f"{value:.4g}" + (" x" if missed(row, value) else ""))
        lines.append(cells)

    widths = [max(len(str(cells[k])) for cells in [header] + lines) for k in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    print(rule)
    print(" ".join(text.ljust(width) for text, width in zip(header, widths)))
    print(rule)
    for cells in lines:
        print(" ".join(text.ljust(width) for text, width in zip(cells, widths)).rstrip())
    print(rule)


if __name__ == "__main__":
    main()
