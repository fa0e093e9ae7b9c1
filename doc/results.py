"""README results table from the values that signoff run wrote for each configuration."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path


def rows_of(config):
    """Every [[spec]] row of a configuration and of the files it includes, in order."""
    data = tomllib.loads(Path(config).read_text())
    rows = []
    if "include" in data:
        rows += rows_of(data["include"])
    return rows + data.get("spec", [])


def limit_text(row, unit):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    if not parts:
        return "printed"
    return " and ".join(parts) + f" {unit}" + (", stretch" if row.get("stretch") else "")


def margin(row, value):
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins) if margins else None


def table(config, values_path):
    values = {}
    with open(values_path, newline="") as stream:
        for record in csv.DictReader(stream):
            values.setdefault(record["row"], []).append(record)
    lines = []
    for row in rows_of(config):
        records = values.get(row["name"])
        if not records:
            lines.append(f"| {row['name']} | {limit_text(row, row.get('unit', ''))} | not measured | | | |")
            continue
        scored = [(margin(row, float(record["value"])), record) for record in records]
        if scored[0][0] is None:
            worst_margin, worst = None, max(scored, key=lambda item: float(item[1]["value"]))[1]
        else:
            worst_margin, worst = min(scored, key=lambda item: item[0])
        unit = row.get("unit", worst["unit"])
        # "configured" is the project's own netlists, in this project the leaves' extractions with
        # their fingers folded (make folded)
        kinds = {record["netlist"] for record in records}
        netlist = ("extracted" if kinds == {"layout"} else "extracted, folded" if kinds == {"configured"}
                   else "schematic")
        if row["figure"].startswith("model."):
            netlist = "model"
        shown = "" if worst_margin is None else f"{worst_margin:.3g} {unit}"
        lines.append(f"| {row['name']} | {limit_text(row, unit)} | {worst['where']} | {float(worst['value']):.4g} {unit} "
                     f"| {shown} | {netlist} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("configs", nargs="+", help="configurations, such as signoff/soarelle.toml")
    parser.add_argument("--runs", default="build/signoff", help="folder that holds each run's spec/values.csv")
    options = parser.parse_args(argv)
    print("| Row | Limit | Worst corner | Figure | Margin | Netlist |")
    print("|---|---|---|---|---|---|")
    for config in options.configs:
        values = Path(options.runs) / Path(config).stem / "spec" / "values.csv"
        if not values.is_file():
            print(f"results: {values}: no such file", file=sys.stderr)
            return 1
        print("\n".join(table(config, values)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
