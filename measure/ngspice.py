"""Batch ngspice runs for the command benches: one deck a run, one thread a run."""

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from measure.waves import MeasureError

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")

# ngspice exits 0 after many of these, so the log is read as well
TROUBLE = re.compile(
    r"error|timestep too small|singular matrix|aborted|no such vector|failed|not found|unknown",
    re.IGNORECASE,
)


# A command bench runs beside signoff's own decks in CI; its runs yield to them, so that the
# longest corner run still ends first.
NICENESS = 10


def setup():
    """The corner header and the cells that signoff wrote for this run."""
    paths = []
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(key)
        if not value or not Path(value).is_file():
            raise MeasureError(f"{key} does not name a file")
        paths.append(Path(value))
    return paths


def deck(title, body, includes):
    """A plain deck: title, the corner and cells, then the body."""
    lines = [title, *(f".include {path}" for path in includes), body.strip(), ".end", ""]
    return "\n".join(lines)


def figures(log):
    """Every 'name = number' line of a log, with ngspice's measure lines among them."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


# A singular matrix or a failed gmin stepping on the way to the operating point is harmless once
# a later stepping method has converged; ngspice then goes on to the analysis.
RECOVERED = re.compile(
    r"^warning: (singular matrix:\s+check node|dynamic gmin stepping failed|spfactor\.c, \d+, pivot for step = \d+ not found)",
    re.IGNORECASE,
)
CONVERGED = re.compile(r"(gmin|source) stepping completed", re.IGNORECASE)


def check(log, wanted, where):
    """Figures that a run must print, or MeasureError naming the first trouble in its log."""
    lines = log.splitlines()
    for number, line in enumerate(lines):
        if RECOVERED.search(line.strip()) and any(CONVERGED.search(later) for later in lines[number + 1 :]):
            continue
        if TROUBLE.search(line):
            raise MeasureError(f"{where}: {line.strip()}")
    found = figures(log)
    missing = [name for name in wanted if name.lower() not in found]
    if missing:
        raise MeasureError(f"{where}: no {', '.join(missing)} in the log")
    return {name: found[name.lower()] for name in wanted}


def run(folder, name, text, wanted, minutes=30):
    """Write NAME.sp in folder, run it in batch mode and return the wanted figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    try:
        done = subprocess.run(
            ["nice", "-n", str(NICENESS), "ngspice", "-b", path.name],
            cwd=folder,
            capture_output=True,
            text=True,
            timeout=60 * minutes,
        )
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{path}: no result within {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise MeasureError(f"{path}: ngspice exited with {done.returncode}")
    return check(log, wanted, path)


def run_all(folder, jobs, wanted, workers=1):
    """Run {name: deck text} side by side, each in its own folder; any failure fails the lot."""
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = {name: pool.submit(run, folder / name, name, text, wanted) for name, text in jobs.items()}
        return {name: future.result() for name, future in futures.items()}
