"""Types out the README's table of results, or the datasheet's electrical characteristics with
--datasheet, from a signoff run's spec/values.csv."""

import csv
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot"]

# the project's cells, from the harvester's configuration
HARVESTER = Path(__file__).resolve().parent.parent / "signoff" / "harvester.toml"
CELLS = tomllib.loads(HARVESTER.read_text())["library"]["cells"]


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts) + f" {row.get('unit', '')}".rstrip()


def shown(row, values):
    """The worst value, or the spread over mismatch samples where a row has both bounds."""
    if len(values) > 1 and "min" in row and "max" in row:
        return f"{min(values):.4g} to {max(values):.4g} ({len(values)} samples)"
    worst = max(values) if "max" in row and "min" not in row else min(values)
    text = f"{worst:.4g}"
    return text + (f" (worst of {len(values)} samples)" if len(values) > 1 else "")


def printed(spec_folder, row, corner):
    """A figure that a bench printed in a run whose row failed elsewhere, so values.csv has none."""
    bench, name = row["figure"].split(".")
    for log in ("post.log", "run.log"):
        path = spec_folder / bench / corner / log
        if path.is_file():
            found = re.search(rf"^{name} = (\S+)$", path.read_text(), re.M)
            if found:
                return [float(found[1])]
    return []


def drawn(spec_folder, row):
    """The cores that a row's bench simulated extracted, and the project's cells it held as
    netlists, from the cells signoff gave its runs."""
    bench = row["figure"].split(".")[0]
    extracted, held = set(), set()
    for cells in (spec_folder / bench).glob("*/cells.spice"):
        text = cells.read_text()
        extracted.update(re.findall(r"^\* (\w+), extracted by Magic$", text, re.M))
        held.update(name for name in re.findall(r"^\.subckt (\w+)", text, re.M) if name in CELLS)
    return sorted(extracted), sorted(held - extracted)


def listed(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def source(netlists, cores, bench=""):
    """What a row's figures come from: the schematic, or extracted cores and cells held as netlists."""
    if not netlists:
        return "not built"
    if bench == "model":
        return "Verilog-A model against " + source(netlists, cores)
    extracted, held = cores if cores else ([], [])
    if extracted:
        text = "extracted " + listed(extracted)
        return text + (f"; {listed(held)} as netlists" if held else "")
    return ", ".join(sorted("extracted" if name == "layout" else name for name in netlists))


def gather(values_path, configs):
    """Rows of the configurations, and each row's values by corner and the netlists they came from."""
    configs = configs or ("signoff/harvester.limits.toml", "signoff/harvester.toml")
    rows = [row for config in configs for row in tomllib.loads(Path(config).read_text()).get("spec", [])]
    found = defaultdict(list)
    sources = defaultdict(set)
    for entry in csv.DictReader(Path(values_path).open()):
        corner = entry["where"].split()[0]
        found[(entry["row"], corner)].append(float(entry["value"]))
        sources[entry["row"]].add(entry["netlist"])
    for row in rows:
        if not any((row["name"], corner) in found for corner in CORNERS):
            for corner in row.get("corners", CORNERS):
                if values := printed(Path(values_path).parent, row, corner):
                    found[(row["name"], corner)] = values
                    sources[row["name"]].add("schematic")
    return rows, found, sources


def datasheet(values_path, *configs):
    """Minimum, typical and maximum of every row over the corners and mismatch samples."""
    rows, found, sources = gather(values_path, configs)
    print("| Parameter | Row | Min | Typ | Max | Unit | Limit | Corners | From |")
    print("|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        corners = [corner for corner in CORNERS if (row["name"], corner) in found]
        if not corners:
            continue
        values = [value for corner in corners for value in found[(row["name"], corner)]]
        typical = found.get((row["name"], "tt"))
        typ = f"{sum(typical) / len(typical):.4g}" if typical else ""
        low, high = (f"{min(values):.4g}", f"{max(values):.4g}") if len(values) > 1 else ("", "")
        samples = sum(len(found[(row["name"], corner)]) for corner in corners)
        where = ", ".join(corners) + (f" ({samples} samples)" if samples > len(corners) else "")
        cores = drawn(Path(values_path).parent, row) if sources[row["name"]] else None
        print(
            f"| {row.get('about', row['name'])} | {row['name']} | {low} | {typ} | {high} | {row.get('unit', '')} "
            f"| {limit(row)} | {where} | {source(sources[row['name']], cores, row['figure'].split('.')[0])} |"
        )


def main(values_path, *configs):
    rows, found, sources = gather(values_path, configs)
    print("| Row | Limit | " + " | ".join(CORNERS) + " | From |")
    print("|---|---|" + "---|" * len(CORNERS) + "---|")
    for row in rows:
        cells = []
        for corner in CORNERS:
            if (row["name"], corner) in found:
                cells.append(shown(row, found[(row["name"], corner)]))
            elif row.get("corners") and corner not in row["corners"]:
                cells.append("")
            else:
                cells.append("no figure")
        cores = drawn(Path(values_path).parent, row) if sources[row["name"]] else None
        print(f"| {row['name']} | {limit(row)} | " + " | ".join(cells) + f" | {source(sources[row['name']], cores, row['figure'].split('.')[0])} |")


if __name__ == "__main__":
    if sys.argv[1:2] == ["--datasheet"]:
        datasheet(*sys.argv[2:])
    else:
        main(*sys.argv[1:])
