"""Datasheet sweeps of the whole harvester from held-store runs, checked by a plain transient."""

import csv
import math
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from measure import loadline, ngspice, waves

ROOT = Path.cwd()
WORKERS = 3
LOWEST = 0.001
HIGHEST = 1.32
ROUNDS = 10
CHECK_US = 4

POWERS = [-20 + 2.5 * step for step in range(9)]
FREQUENCIES = [860e6, 880e6, 900e6, 915e6, 930e6, 953e6, 960e6, 980e6]
LOADS = [20e3, 100e3, 200e3, 1e6]

# Bench, sweep and cross-check point (available dBm, frequency, load)
SWEEPS = {
    "power": {
        "curves": [(953e6, power) for power in POWERS],
        "loads": [20e3],
        "check": (-10, 953e6, 20e3),
    },
    "frequency": {
        "curves": [(frequency, -10) for frequency in FREQUENCIES],
        "loads": [20e3],
        "check": (-10, 880e6, 20e3),
    },
    "store": {
        "curves": [(953e6, power) for power in POWERS],
        "loads": LOADS[1:],
        "check": (-15, 953e6, 100e3),
    },
}


def run_us(power):
    """Held runs settle slowest at the weakest inputs, so they run longer there."""
    if power < -18:
        return 2.5
    return 1.6 if power < -16 else 1.2


def held_deck(includes, level, power, frequency, stop_us, uic=False):
    window = 2 * loadline.WINDOW_CYCLES / frequency
    record_from = max(0.0, stop_us * 1e-6 - window - 20e-9)

    # Without an operating point the store must start at its level too: a step from 0 V at the
    # first time point would lift the shunt's gate through the limiter's 10 pF Miller capacitor
    # and hold the shunt on for far longer than the run.
    start = f".ic v(store)={level:.6g}" if uic else ""
    body = f"""
.include {ROOT}/benches/sources.spice
.include {ROOT}/cells/harvester.spice
.param vpk={loadline.source_peak(power):.6g} frequency={frequency:.6g} level={level:.6g}
.include {ROOT}/benches/held.spice
{start}

.control
set wr_singlescale
set wr_vecnames
tran 40p {stop_us:.4g}u {record_from:.6g} 40p{" uic" if uic else ""}
wrdata held.txt v(rf) i(v.xsource.vport) i(vhold)
.endc
"""
    return ngspice.deck(f"store held at {level:.4g} V, {power:g} dBm available at {frequency / 1e6:g} MHz", body, includes)


def check_deck(includes, start, power, frequency, load, stop_us):
    body = f"""
.include {ROOT}/benches/sources.spice
.include {ROOT}/cells/harvester.spice
.param vpk={loadline.source_peak(power):.6g} frequency={frequency:.6g} load={load:.6g}
.param vstart={start:.6g} gstart=0
.include {ROOT}/benches/model_load.spice

.control
set wr_singlescale
set wr_vecnames
tran 40p {stop_us:.4g}u 0 40p
wrdata check.txt v(rf) i(v.xsource.vport) v(store)
.endc
"""
    return ngspice.deck(f"{power:g} dBm available at {frequency / 1e6:g} MHz into {load:g} ohm", body, includes)


def run_name(frequency, power, level, stop_us, uic=False):
    return f"f{frequency / 1e6:g}_p{power:g}_v{level:.4f}_t{stop_us:g}" + ("_uic" if uic else "")


def near(level, others):
    """Whether a held level is as good as one of others: within 1 mV, or 5% at a few millivolts."""
    return any(abs(level - other) <= min(0.001, 0.05 * level) for other in others)


def width(store):
    """Widest bracket of held levels that a straight line between them may bridge."""
    return min(max(0.02 * store, 0.01), 0.015)


def beyond(points, load, lowest):
    """A level past the end of the held runs, where a line through the last two of them meets the
    load line, overshot by a third so that it brackets; without two runs, a step of the surplus
    over the load's conductance and a like output conductance."""
    ordered = sorted(points, key=lambda point: point.level)
    edge, inner = (ordered[0], ordered[1:2]) if lowest else (ordered[-1], ordered[-2:-1])
    surplus = edge.current - edge.level / load
    slope = -2 / load
    if inner:
        other = inner[0]
        measured = (surplus - (other.current - other.level / load)) / (edge.level - other.level)
        if measured < 0:
            slope = measured
    return edge.level - 1.33 * surplus / slope


def next_level(points, load, guess):
    """The next held level for one load, or None once its operating point is bracketed closely."""
    if not points:
        return guess
    low, high = loadline.bracket(points, load)
    if low is None:
        if high.level <= LOWEST:
            return None
        return max(LOWEST, 0.5 * high.level, min(0.8 * high.level, beyond(points, load, lowest=True)))
    if high is None:
        if low.level >= HIGHEST:
            return None
        return min(HIGHEST, 2 * low.level, max(low.level + 0.05, beyond(points, load, lowest=False)))
    point = loadline.crossing(low, high, load)
    if high.level - low.level <= width(point.store):
        return None
    span = high.level - low.level
    inside = lambda level: low.level + 0.1 * span < level < high.level - 0.1 * span

    # Below the clamp the surplus is nearly straight, so the lower run and the one below it
    # extrapolate best. The shunt makes it fall steeply above the clamp, where a straight line
    # between the bracketing runs lands next to the lower one. Halve the bracket when neither
    # estimate falls well inside it.
    candidates = []
    lower = [other for other in points if other.level < low.level]
    if lower:
        below = max(lower, key=lambda other: other.level)
        slope = ((low.current - low.level / load) - (below.current - below.level / load)) / (low.level - below.level)
        if slope < 0:
            candidates.append(low.level - (low.current - low.level / load) / slope)
    candidates.append(point.store)
    estimate = next((level for level in candidates if inside(level)), low.level + 0.5 * span)

    # Aim a little past the estimate toward the far end, so that the next run closes the bracket
    # from that side rather than creeping in from the near one.
    toward_high = high.level - estimate > estimate - low.level
    level = estimate + (0.4 if toward_high else -0.4) * width(estimate)
    return min(max(level, low.level + 0.1 * span), high.level - 0.1 * span)


def search(folder, includes, curves, loads, check):
    """Held runs for every curve, a few curves side by side, and the cross-check as soon as its
    curve is done. The held runs' figures go to held.csv in folder, and every deck and table goes
    under folder/runs. Returns each curve's held runs, the failed run that ended the search of each
    load (by curve, then load), and the cross-check."""
    power, frequency, load = check
    first = (frequency, power)
    lock = threading.Lock()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        checked = pool.submit(search_and_check, folder, includes, first, loads, lock, load)
        futures = {curve: pool.submit(search_curve, folder, includes, curve, loads, lock) for curve in curves if curve != first}
        searched = {curve: future.result() for curve, future in futures.items()}
        searched[first], outcome = checked.result()
    held = {curve: found[0] for curve, found in searched.items()}
    failures = {curve: found[1] for curve, found in searched.items()}
    return held, failures, outcome


def search_and_check(folder, includes, curve, loads, lock, load):
    held, failure = search_curve(folder, includes, curve, loads, lock)
    try:
        return (held, failure), cross_check(folder, includes, held, curve, load)
    except waves.MeasureError as error:
        (folder / "check.csv").write_text(f"cross-check failed: {error}\n")
        return (held, failure), error


def search_curve(folder, includes, curve, loads, lock):
    """Held runs at one frequency and power until each load's operating point is bracketed closely.
    Also returns, for each load whose search next needed a level at which no run found an operating
    point, the name of that run."""
    frequency, power = curve
    held = {}
    failed = {}
    blocked = {}
    retried = set()
    length = run_us(power)
    for _ in range(ROUNDS):
        points = list(held.values())
        jobs = []

        # Rerun once, twice as long, any bracketing run that had not settled.
        for load in loads:
            if load in blocked:
                continue
            if points:
                for point in loadline.bracket(points, load):
                    if point is not None and not point.settled and point.level not in retried:
                        retried.add(point.level)
                        jobs.append((point.level, 2 * length))
                level = next_level(points, load, None)
            else:
                level = guess(power, load)
            if level is None:
                continue
            dead = [other for other in failed if near(level, [other])]
            if dead:
                blocked[load] = failed[dead[0]]
            elif not near(level, [*held, *(job[0] for job in jobs)]):
                jobs.append((level, length))
        if not jobs:
            break

        # A level with no operating point from either start ends the search of every load that
        # asks for it again; the others go on.
        for level, stop in jobs:
            result, failure = held_run(folder, includes, curve, level, stop, lock)
            if result is None:
                failed.setdefault(level, failure)
            else:
                held[level] = result
    return held, blocked


def held_run(folder, includes, curve, level, stop, lock):
    """One held run from its operating point, or, where ngspice finds none, the same run twice as
    long from the store at its level, the pumped nodes at their shares and every other node at
    0 V (uic). Returns the run's figures (None if both failed) and the name of the last run that
    failed. Each run is recorded in held.csv, or in failed.txt if it failed."""
    frequency, power = curve
    failure = None
    for uic in (False, True):
        if uic:
            stop *= 2
        name = run_name(frequency, power, level, stop, uic)
        try:
            ngspice.run(folder / "runs" / name, name, held_deck(includes, level, power, frequency, stop, uic), [])
        except waves.MeasureError as error:
            failure = name
            outcome = "no operating point" if uic else "rerun with uic"
            with lock:
                with open(folder / "failed.txt", "a") as failures:
                    failures.write(f"{name}: {error} ({outcome})\n")
            continue
        table = waves.read(folder / "runs" / name / "held.txt", loadline.HELD_COLUMNS)
        result = loadline.held(table, level, frequency)
        with lock:
            record(folder, curve, result, stop, "uic" if uic else "op")
        return result, failure
    return None, failure


def guess(power, load):
    """A first held level from 10% efficiency, 2% below -15 dBm, and below the clamp."""
    efficiency = 0.1 if power >= -15 else 0.02
    return min(1.2, max(0.02, math.sqrt(efficiency * loadline.available_watts(power) * load)))


def record(folder, curve, result, stop, start):
    path = folder / "held.csv"
    new = not path.exists()
    with path.open("a", newline="") as handle:
        writer = csv.writer(handle)
        if new:
            writer.writerow(["frequency_mhz", "available_dbm", "store_v", "run_us", "current_ua", "early_ua",
                             "delivered_dbm", "port_re_ohm", "port_im_ohm", "settled", "start"])
        writer.writerow([f"{curve[0] / 1e6:g}", f"{curve[1]:g}", f"{result.level:.5g}", f"{stop:g}",
                         f"{result.current * 1e6:.6g}", f"{result.early * 1e6:.6g}",
                         f"{loadline.dbm(result.delivered):.5g}", f"{result.impedance.real:.5g}",
                         f"{result.impedance.imag:.5g}", int(result.settled), start])


def operating_row(held, curve, load, failure=None):
    """One load's operating point on a curve. Where its search was ended by a run that found no
    operating point (failure), the row says so and names that run."""
    frequency, power = curve
    row = {"frequency_mhz": f"{frequency / 1e6:g}", "available_dbm": f"{power:g}", "load_kohm": f"{load / 1e3:g}"}
    low, high = loadline.bracket(list(held.values()), load) if held else (None, None)
    if low is None or high is None:
        if failure is not None:
            row.update(status="no operating point", failed_run=failure)
        else:
            row["status"] = "not bracketed" if held else "no held run"
        return row
    point = loadline.crossing(low, high, load)
    if point.settled:
        status = "settled" if high.level - low.level <= width(point.store) else "wide bracket"
    else:
        status = "unsettled"
    if status != "settled" and failure is not None:
        row["failed_run"] = failure
    row.update({
        "store_v": f"{point.store:.5g}",
        "delivered_dbm": f"{loadline.dbm(point.delivered):.5g}",
        "pce_available_pct": f"{loadline.efficiency_pct(point.store, load, loadline.available_watts(power)):.4g}",
        "pce_delivered_pct": f"{loadline.efficiency_pct(point.store, load, point.delivered):.4g}",
        "s11_db": f"{loadline.reflection_db(point.impedance):.4g}",
        "held_low_v": f"{point.low:.5g}",
        "held_high_v": f"{point.high:.5g}",
        "status": status,
    })
    return row


def operating_points(held, failures, curves, loads):
    return [operating_row(held[curve], curve, load, failures.get(curve, {}).get(load)) for curve in curves for load in loads]


COLUMNS = ["frequency_mhz", "available_dbm", "load_kohm", "store_v", "delivered_dbm", "pce_available_pct",
           "pce_delivered_pct", "s11_db", "held_low_v", "held_high_v", "status", "failed_run"]


def write_rows(path, rows):
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({column: row.get(column, "") for column in COLUMNS})


def cross_check(folder, includes, held, curve, load):
    """A plain run into the resistor from the swept store level, against the swept figures."""
    frequency, power = curve
    swept = operating_row(held, curve, load)
    if swept["status"] != "settled":
        (folder / "check.csv").write_text(f"no cross-check: the swept point is {swept['status']}\n")
        return {}
    start = float(swept["store_v"])
    ngspice.run(folder / "runs" / "check", "check", check_deck(includes, start, power, frequency, load, CHECK_US), [])
    table = waves.read(folder / "runs" / "check" / "check.txt", ["v(rf)", "i(v.xsource.vport)", "v(store)"])
    plain = loadline.transient(table, frequency, load)
    pce_delivered = loadline.efficiency_pct(plain["store"], load, plain["delivered"])
    result = {
        "check_store_v": plain["store"],
        "check_store_diff_mv": 1e3 * (plain["store"] - start),
        "check_pce_delivered_pct": pce_delivered,
        "check_pce_diff_pct": pce_delivered - float(swept["pce_delivered_pct"]),
        "check_delivered_diff_db": loadline.dbm(plain["delivered"]) - float(swept["delivered_dbm"]),
        "check_s11_db": loadline.reflection_db(plain["impedance"]),
        "check_drift_pct_per_us": 100 * plain["drift_per_us"],
    }
    with (folder / "check.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["available_dbm", "frequency_mhz", "load_kohm", "swept_store_v", "swept_pce_delivered_pct",
                         "swept_s11_db", "check_start_v", *result])
        writer.writerow([f"{power:g}", f"{frequency / 1e6:g}", f"{load / 1e3:g}", swept["store_v"],
                         swept["pce_delivered_pct"], swept["s11_db"], f"{plain['start']:.5g}",
                         *(f"{value:.5g}" for value in result.values())])
    return result


def figures(name, rows):
    settled = [row for row in rows if row.get("status") == "settled"]
    yield "points_settled", len(settled)
    yield "points_open", len(rows) - len(settled)
    if name == "power":
        at_minus10 = [row for row in settled if float(row["available_dbm"]) == -10]
        if at_minus10:
            yield "pce_available_m10dbm_pct", float(at_minus10[0]["pce_available_pct"])
        if settled:
            yield "pce_delivered_max_pct", max(float(row["pce_delivered_pct"]) for row in settled)
    elif name == "frequency":
        if settled:
            yield "pce_available_min_pct", min(float(row["pce_available_pct"]) for row in settled)
            yield "s11_max_db", max(float(row["s11_db"]) for row in settled)
    else:
        at_top = [row for row in settled if float(row["available_dbm"]) == 0]
        if at_top:
            yield "store_0dbm_max_v", max(float(row["store_v"]) for row in at_top)


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in SWEEPS:
        print(f"usage: datasheet.py {{{','.join(SWEEPS)}}}", file=sys.stderr)
        sys.exit(2)
    name = arguments[0]
    sweep = SWEEPS[name]
    try:
        folder = waves.run_folder()
        includes = ngspice.setup()
        held, failures, check = search(folder, includes, sweep["curves"], sweep["loads"], sweep["check"])
        rows = operating_points(held, failures, sweep["curves"], sweep["loads"])
        write_rows(folder / f"{name}.csv", rows)
        if isinstance(check, Exception):
            raise check
        found = list(figures(name, rows)) + list(check.items())
    except waves.MeasureError as error:
        print(f"sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
    for figure, value in found:
        waves.emit(figure, value)


if __name__ == "__main__":
    main(sys.argv[1:])
