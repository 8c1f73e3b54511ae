"""Sweep of the shunt capacitance added at rfin: pce953 at ss_cold, then both band rows at tt.

Each value gets its own series L, tuned to resonate the rectifier's input at tt at the band
centre, and runs in a scratch copy of the tree. Prints a Markdown table.
"""

import math
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/harvester.toml"
ADDED_FF = [0, 20, 40, 60, 80]
CENTRE = 920e6
CARRIER = 953e6
INDUCTOR_Q = 50
CAPACITOR_Q = 100
RUNS = [("pce953", "ss_cold", "pce_pct"), ("band880", "tt", "pce_avail_pct"), ("band880", "tt", "s11_db"),
        ("band960", "tt", "pce_avail_pct"), ("band960", "tt", "s11_db")]


def lmatch(inductance, added):
    """The match cell with a series L and, if added is not zero, a shunt C at rfin, both lossy."""
    omega = 2 * math.pi * CARRIER
    lines = ["* Off-core L-section match (match sweep variant)", "", ".subckt lmatch rf rfin gnd",
             f"L1 rf mid {inductance * 1e9:.2f}n", f"R1 mid rfin {omega * inductance / INDUCTOR_Q:.3f}"]
    if added:
        lines += [f"C1 rfin shunt {added * 1e15:.1f}f", f"R2 shunt gnd {1 / (omega * added * CAPACITOR_Q):.2f}"]
    return "\n".join(lines + [".ends lmatch", ""])


def tuned(resistance, capacitance, frequency=CENTRE):
    """Series L that resonates a parallel R and C at the frequency."""
    omega = 2 * math.pi * frequency
    quality = omega * resistance * capacitance
    series = capacitance * (1 + quality**2) / quality**2
    return 1 / (omega**2 * series)


def run(tree, bench, corner):
    """Figures printed by one signoff run, by name."""
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"],
                            cwd=tree, capture_output=True, text=True, timeout=7200)
    found = re.search(rf"^{bench} {corner}[^:]*: (.*)$", result.stdout, re.M)
    if not found:
        return {}
    number = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
    return {name: float(value) for name, value in re.findall(rf"(\w+)=({number})(?:,|$)", found[1])}


def copy(scratch, name, cell=None):
    tree = scratch / name
    shutil.copytree(ROOT, tree, ignore=shutil.ignore_patterns("build", ".git"))
    if cell is not None:
        (tree / "cells/lmatch.spice").write_text(cell)
    return tree


def main():
    workers = int(sys.argv[1]) if len(sys.argv) > 1 else 3
    scratch = Path(tempfile.mkdtemp(prefix="match-sweep-"))
    base = run(copy(scratch, "base"), "pce953", "tt")
    if "rin_ohm" not in base or "cin_ff" not in base:
        print("pce953 at tt gave no input impedance", file=sys.stderr)
        sys.exit(1)
    resistance, capacitance = base["rin_ohm"], base["cin_ff"] * 1e-15
    print(f"rectifier input at tt, pce953: {resistance:.0f} ohm, {capacitance * 1e15:.0f} fF\n")

    jobs = []
    for added in ADDED_FF:
        inductance = tuned(resistance, capacitance + added * 1e-15)
        cell = lmatch(inductance, added * 1e-15)
        for bench, corner in dict.fromkeys((bench, corner) for bench, corner, _ in RUNS):
            jobs.append((added, inductance, bench, corner, cell))
    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(
            lambda job: run(copy(scratch, f"{job[0]}-{job[2]}", job[4]), job[2], job[3]), jobs))
    figures = {(job[0], job[2]): result for job, result in zip(jobs, results)}

    print("| Added C (fF) | L (nH) | pce953 ss_cold (%) | band880 tt (%) | s11 880 (dB) | band960 tt (%) | s11 960 (dB) |")
    print("|---|---|---|---|---|---|---|")
    for added in ADDED_FF:
        inductance = tuned(resistance, capacitance + added * 1e-15)
        cells = [f"{figures[(added, bench)][name]:.2f}" if name in figures[(added, bench)] else "no figure"
                 for bench, _, name in RUNS]
        print(f"| {added} | {inductance * 1e9:.1f} | " + " | ".join(cells) + " |")
    shutil.rmtree(scratch)


if __name__ == "__main__":
    main()
