"""Types out the README's table of results from a signoff run's spec/values.csv."""

import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot"]


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts) + f" {row.get('unit', '')}".rstrip()


def main(values_path, limits_path="signoff/harvester.limits.toml"):
    rows = tomllib.loads(Path(limits_path).read_text())["spec"]
    found = {}
    for entry in csv.DictReader(Path(values_path).open()):
        corner = entry["where"].split("/")[0]
        key = (entry["row"], corner)
        value = float(entry["value"])
        worst = found.get(key)
        rule = next((row for row in rows if row["name"] == entry["row"]), {})
        if worst is None or ("max" in rule and value > worst[0]) or ("min" in rule and "max" not in rule and value < worst[0]):
            found[key] = (value, entry["netlist"])
    print("| Row | Limit | " + " | ".join(CORNERS) + " | From |")
    print("|---|---|" + "---|" * len(CORNERS) + "---|")
    for row in rows:
        cells = []
        sources = set()
        for corner in CORNERS:
            if (row["name"], corner) in found:
                value, netlist = found[(row["name"], corner)]
                cells.append(f"{value:.4g}")
                sources.add(netlist)
            elif row.get("corners") and corner not in row["corners"]:
                cells.append("")
            else:
                cells.append("not run")
        print(f"| {row['name']} | {limit(row)} | " + " | ".join(cells) + f" | {', '.join(sorted(sources)) or 'none'} |")


if __name__ == "__main__":
    main(*sys.argv[1:])
