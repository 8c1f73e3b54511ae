"""Prints the README's table of run times from a signoff run folder: each check's seconds from
report.json, and each bench's time at each corner from its run folders' file times.

python3 tools/run_times.py build/signoff/harvester [build/signoff/ota ...]
"""

import json
import sys
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot"]


def seconds(folder):
    """Time from a run's first file (its deck, or a command's first output) to its last."""
    if not folder.is_dir():
        return None
    times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    if not times:
        return None
    deck = folder / "run.sp"
    start = deck.stat().st_mtime if deck.is_file() else min(times)
    return max(times) - start


def bench_times(spec):
    """Seconds by bench and corner; mismatch samples are summed, with their count and range."""
    table = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        row = {}
        for corner in CORNERS:
            samples = [seconds(path) for path in bench.glob(f"{corner}_sample_*")]
            samples = [value for value in samples if value is not None]
            if samples:
                row[corner] = (sum(samples), len(samples), min(samples), max(samples))
            elif (value := seconds(bench / corner)) is not None:
                row[corner] = (value, 1, value, value)
        if row:
            table[bench.name] = row
    return table


def shown(entry):
    if entry is None:
        return ""
    total, count, low, high = entry
    if count == 1:
        return f"{total:.0f}"
    return f"{total:.0f} ({count} samples, {low:.0f} to {high:.0f} each)"


def main(folders):
    reports = [json.loads((Path(folder) / "report.json").read_text()) for folder in folders]
    checks = []
    for report in reports:
        checks += [name for name, check in report["checks"].items() if check["status"] != "n/a" and name not in checks]
    print("| Configuration | " + " | ".join(f"{name} (s)" for name in checks) + " |")
    print("|---|" + "---|" * len(checks))
    for report in reports:
        found = report["checks"]
        cells = [f"{found[name]['seconds']:.0f}" if name in found and found[name]["status"] != "n/a" else ""
                 for name in checks]
        print(f"| {report['name']} | " + " | ".join(cells) + " |")
    print()
    print("| Configuration | Bench | " + " | ".join(f"{corner} (s)" for corner in CORNERS) + " |")
    print("|---|---|" + "---|" * len(CORNERS))
    for folder in map(Path, folders):
        spec = folder / "spec"
        if not spec.is_dir():
            continue
        for bench, row in bench_times(spec).items():
            cells = [shown(row.get(corner)) for corner in CORNERS]
            print(f"| {folder.name} | {bench} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    main(sys.argv[1:])
