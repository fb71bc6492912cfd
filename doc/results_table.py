#!/usr/bin/env python3
"""Writes doc/results_table.rst from the spec results of whole signoff runs."""
import argparse
import csv
import json
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATIONS = ["adc", "main_dac_array", "crossed"]

# what each bench simulates; the main DAC array enters every run that holds it as its extraction
SOURCES = {
    "model": "model",
    "modulator_dc": "transistors, array extracted",
    "modulator_railed": "transistors, array extracted",
    "bias_loop": "transistors, array extracted",
    "bias_startup": "transistors, array extracted",
    "bias_driver_loop": "transistors, array extracted",
    "int1_noise": "transistors, array extracted, .noise estimate",
    "dac_mismatch": "extracted array",
    "dac_ratio": "transistors, array extracted",
    "ota1_loop": "schematic",
    "ota2_loop": "schematic",
    "ota1_offset": "schematic",
    "comparator": "schematic",
    "logic": "RTL",
    "flow": "routed netlist",
}
# model_agreement sets the model's mean against the transistors' in the same modulator_dc run
ROW_SOURCES = {"model_agreement": "model against transistors, array extracted"}


class Missing(Exception):
    pass


def load_configuration(name):
    """Rows of a configuration as (row, locked), the included limits file first."""
    path = ROOT / "signoff" / f"{name}.toml"
    config = tomllib.loads(path.read_text())
    rows = []
    if "include" in config:
        included = tomllib.loads((ROOT / config["include"]).read_text())
        rows += [(row, True) for row in included.get("spec", [])]
    rows += [(row, False) for row in config.get("spec", [])]
    return rows


def read_run(folder):
    """Values by row, and the report's items by row where the run left a report."""
    values_path = folder / "spec" / "values.csv"
    if not values_path.is_file():
        raise Missing(f"{values_path} not found")
    values = {}
    with open(values_path, newline="") as stream:
        for line in csv.DictReader(stream):
            values.setdefault(line["row"], []).append((float(line["value"]), line["where"]))
    items, figures = {}, {}
    report_path = folder / "report.json"
    if report_path.is_file():
        report = json.loads(report_path.read_text())
        items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
        figures = report.get("figures", {})
    return values, items, figures


def margin(row, value):
    """Distance to the nearer limit, negative outside."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    return min(distances)


def worst(row, values):
    return min(values, key=lambda entry: margin(row, entry[0]))


def number(value):
    if value == int(value) and abs(value) < 1e6:
        return f"{int(value):,}"
    return f"{value:.3g}"


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        text = f"{number(row['min'])} to {number(row['max'])} {unit}"
    elif "min" in row:
        text = f">= {number(row['min'])} {unit}"
    else:
        text = f"<= {number(row['max'])} {unit}"
    return text.strip() + (" (stretch)" if row.get("stretch") else "")


def status_text(row, value, item):
    met = margin(row, value) >= 0
    if row.get("stretch"):
        return "stretch, met" if met else "stretch, not met"
    if item is None:
        return "met" if met else "missed"
    if item["status"] == "pass":
        return "met"
    return "pending" if item.get("pending") else "missed"


def source_of(row):
    if row["name"] in ROW_SOURCES:
        return ROW_SOURCES[row["name"]]
    bench = row["figure"].split(".")[0]
    if bench not in SOURCES:
        raise Missing(f"row {row['name']}: bench {bench} has no source in doc/results_table.py")
    return SOURCES[bench]


def table(title, entries):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", "   :widths: 16 16 12 24 20 6 10", "",
             "   * - Row", "     - Limit", "     - Worst", "     - Where", "     - Source", "     - Run",
             "     - Status"]
    for entry in entries:
        lines.append(f"   * - {entry[0]}")
        lines += [f"     - {cell}" for cell in entry[1:]]
    return lines + [""]


def parse_runs(arguments):
    """Each --run LABEL PATH, where PATH is a build/signoff folder or NAME:FOLDER for one configuration."""
    runs = []
    for key, (label, path) in zip("ABCDEFGH", arguments):
        name, _, folder = path.rpartition(":") if ":" in path else ("", "", path)
        runs.append({"key": key, "label": label, "only": name or None, "folder": Path(folder)})
    return runs


def folder_for(run, name):
    if run["only"] is None:
        return run["folder"] / name
    return run["folder"] if run["only"] == name else None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", nargs=2, action="append", required=True, metavar=("LABEL", "PATH"),
                        help="a run and its build/signoff folder (or NAME:FOLDER); earlier runs win")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "results_table.rst")
    arguments = parser.parse_args()
    runs = parse_runs(arguments.run)

    loaded = {}
    for run in runs:
        for name in CONFIGURATIONS:
            folder = folder_for(run, name)
            if folder is not None and (folder / "spec" / "values.csv").is_file():
                loaded[run["key"], name] = read_run(folder)
            elif run["only"] == name:
                sys.exit(f"results_table: {folder}/spec/values.csv not found")
        if not any(key == run["key"] for key, _ in loaded):
            sys.exit(f"results_table: {run['folder']} holds no spec results of " + ", ".join(CONFIGURATIONS))

    captions = {"adc": ("Specification rows, signoff/adc.toml", "Project rows, signoff/adc.toml"),
                "main_dac_array": ("Drawn main DAC array, signoff/main_dac_array.toml",) * 2,
                "crossed": ("Crossed corners, signoff/crossed.toml",) * 2}
    missing = []
    sections = {}
    for name in CONFIGURATIONS:
        for row, locked in load_configuration(name):
            caption = captions[name][0 if locked else 1]
            found = None
            for run in runs:
                if (run["key"], name) not in loaded:
                    continue
                values, items, figures = loaded[run["key"], name]
                if values.get(row["name"]):
                    found = run, values[row["name"]], items.get(row["name"]), figures.get(f"spec.{row['name']}")
                    break
            if found is None:
                missing.append(f"{name}:{row['name']}")
                continue
            run, values, item, figure = found
            value, where = worst(row, values)

            # the report's worst figure and ours must be the same value
            if figure is not None and abs(figure - value) > 1e-9 * max(1.0, abs(value)):
                sys.exit(f"results_table: {name}:{row['name']} worst {value:g} here, {figure:g} in the report")
            try:
                source = source_of(row)
            except Missing as error:
                sys.exit(f"results_table: {error}")
            sections.setdefault(caption, []).append(
                [f"``{row['name']}``", limit_text(row), f"{number(value)} {row.get('unit', '')}".strip(),
                 where, source, run["key"], status_text(row, value, item)])
    if missing:
        sys.exit("results_table: no figure in any run for " + ", ".join(missing))

    lines = [".. generated by doc/results_table.py, do not edit", ""]
    lines += ["Runs:", ""] + [f"- {run['key']}: {run['label']}" for run in runs] + [""]
    for caption, entries in sections.items():
        lines += table(caption, entries)
    arguments.out.write_text("\n".join(lines))
    print(f"results_table: {sum(map(len, sections.values()))} rows into {arguments.out}")


if __name__ == "__main__":
    main()
