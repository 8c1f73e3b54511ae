"""Model bench: fit the Verilog-A model from block runs at this corner, then compare it with the
whole harvester into 100 kohm at -20, -15, -10 and -5 dBm available."""

import csv
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure import model, ngspice, pgood, waves
from measure.waves import MeasureError

ROOT = Path.cwd()
CARRIER = 953e6
COMPARED = (-20, -15, -10, -5)
LOAD = 100e3

# Two held levels a power, spanning the levels that the store reaches there. At -20 dBm the pumped
# nodes take some microseconds to find their levels through sub-microamp diode currents, so those
# runs are longer and every held current is extrapolated from three windows like the store below.
HELD = {-20: (0.05, 0.25), -15: (0.1, 0.7), -10: (0.1, 1.0), -5: (0.1, 1.0)}
HELD_US = {-20: 3.0}
HELD_REACH = 0.02

# Band edges at -10 dBm, held at the lower level, for the match's centre and Q
BAND = (880e6, 980e6)
BAND_DBM = -10
BAND_LEVEL = 0.1

# The transistor runs start near where a store of 200 pF settles, so that one or two runs reach it.
# Each run's level is extrapolated from three windows 0.6 us apart. The 100 kohm load alone sets the
# slowest that the store can relax (the rectifier, housekeeping and shunt only add conductance), so
# the time constant is at most 100 kohm times the store's 200 pF and its wiring, and what the last
# step would leave at that time constant bounds how far the estimate can be off. A run whose bound
# exceeds half the tolerance starts the next one, with the shunt's gate where it ended and the store
# at the estimate, or where it ended if the estimate lies further than the tolerance from there (the
# limiter's own settling after its release is no single exponential). Where the limiter holds the
# store, its gate starts near where it regulates, as found in earlier runs of this bench.
START = {-20: (0.07, 0.0), -15: (0.51, 0.0), -10: (1.228, 0.35), -5: (1.227, 0.44)}
LOAD_RUNS = 3
LOAD_US = 2.0
SPACING_US = 0.6
SLOWEST_US = 22.0
REACH = 0.5

WORKERS = int(os.environ.get("MODEL_WORKERS", "4"))


def cycles(count, hertz=CARRIER):
    return count / hertz


def window_lines(vector, names, stop, width):
    """meas lines averaging vector over back-to-back windows ending at stop."""
    lines = []
    for index, name in enumerate(reversed(names)):
        end = stop - index * width
        lines.append(f"meas tran {name} avg {vector} from={end - width:.6e} to={end:.6e}")
    return lines


def include(name):
    return (ROOT / "benches" / name).read_text()


def rectifier_deck(includes, dbm, hertz, level):
    stop = HELD_US.get(dbm, 1.3) * 1e-6
    width = cycles(300, hertz)
    windows = window_lines("i(vhold)", ["iearly", "imiddle", "ilate"], stop, width)
    control = [".control", f"tran 40p {stop:.6e} 0 40p", *windows, ".endc"]
    body = "\n".join(
        [
            f".include {ROOT / 'benches' / 'sources.spice'}",
            f".param vpk={model.source_peak(dbm):.6g} freq={hertz:.6g} vhold={level:.6g}",
            include("model_rectifier.spice"),
            *control,
        ]
    )
    return ngspice.deck(f"model fit: RF path at {dbm} dBm, {hertz / 1e6:.0f} MHz, store held at {level} V", body, includes)


def house_deck(includes):
    control = [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "tran 0.1u 380u 0 0.02u",
        "wrdata house.txt v(store) v(pg) i(vsupply) i(vshunt)",
        "echo house_done = 1",
        ".endc",
    ]
    body = "\n".join([f".include {ROOT / 'benches' / 'sources.spice'}", include("model_house.spice"), *control])
    return ngspice.deck("model fit: housekeeping, limiter and power-good on a store ramp", body, includes)


# ends of the clamp staircase's steps, and the current fed there
CLAMP_STEPS = ((70e-6, 5e-6), (110e-6, 10e-6), (150e-6, 20e-6), (190e-6, 50e-6), (230e-6, 100e-6), (270e-6, 200e-6), (310e-6, 500e-6), (350e-6, 1e-3))


def clamp_deck(includes):
    lines = [".control", "tran 0.1u 350u 0 0.05u"]
    for index, (end, _) in enumerate(CLAMP_STEPS):
        lines.append(f"meas tran vstep{index} avg v(store) from={end - 2e-6:.6e} to={end:.6e}")
        lines.append(f"meas tran istep{index} avg i(vshunt) from={end - 2e-6:.6e} to={end:.6e}")
    lines.append(".endc")
    body = "\n".join([f".include {ROOT / 'benches' / 'sources.spice'}", include("model_clamp.spice"), *lines])
    return ngspice.deck("model fit: the limiter against a staircase of current", body, includes)


def load_deck(includes, dbm, start, gate):
    stop = LOAD_US * 1e-6
    width = cycles(100)
    spacing = SPACING_US * 1e-6
    lines = [".control", f"tran 20p {stop:.6e} 0 40p"]
    for name, end in (("early", stop - 2 * spacing), ("middle", stop - spacing), ("late", stop)):
        lines.append(f"meas tran {name} avg v(store) from={end - width:.6e} to={end:.6e}")
    lines.append(f"meas tran gate avg v(xchip.gate) from={stop - width:.6e} to={stop:.6e}")
    lines.append(".endc")
    body = "\n".join(
        [
            f".include {ROOT / 'benches' / 'sources.spice'}",
            f".include {ROOT / 'cells' / 'harvester.spice'}",
            f".param vpk={model.source_peak(dbm):.6g} frequency={CARRIER:.6g} load={LOAD:.6g}",
            f".param vstart={start:.6g} gstart={gate:.6g}",
            include("model_load.spice"),
            *lines,
        ]
    )
    return ngspice.deck(f"model comparison: whole harvester at {dbm} dBm into 100 kohm", body, includes)


def model_card(parameters):
    words = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    return f".model hv harvester {words}"


def va_deck(parameters, dbm):
    osdi = ROOT / "build" / "model" / "harvester.osdi"
    if not osdi.is_file():
        raise MeasureError(f"{osdi}: the model is not built (make model)")
    body = "\n".join(
        [
            model_card({**parameters, "pav_dbm": dbm}),
            include("model_va.spice"),
            ".control",
            f"pre_osdi {osdi}",
            "op",
            "let vmodel = v(store)",
            'echo "vmodel = $&vmodel"',
            ".endc",
        ]
    )
    return ngspice.deck(f"model comparison: Verilog-A model at {dbm} dBm into 100 kohm", body, [])


def held_name(dbm, hertz, level):
    return f"held_{-dbm}dbm_{hertz / 1e6:.0f}mhz_{level * 1000:.0f}mv"


def fit(folder, includes):
    """Every fitted parameter, from the held RF path and the housekeeping ramp."""
    jobs = {}
    for dbm, levels in HELD.items():
        for level in levels:
            jobs[held_name(dbm, CARRIER, level)] = rectifier_deck(includes, dbm, CARRIER, level)
    for hertz in BAND:
        jobs[held_name(BAND_DBM, hertz, BAND_LEVEL)] = rectifier_deck(includes, BAND_DBM, hertz, BAND_LEVEL)
    held = ngspice.run_all(folder, jobs, ["iearly", "imiddle", "ilate"], WORKERS)
    ngspice.run(folder / "house", "house", house_deck(includes), ["house_done"])
    names = [f"{kind}step{index}" for index in range(len(CLAMP_STEPS)) for kind in ("v", "i")]
    steps = ngspice.run(folder / "clamp", "clamp", clamp_deck(includes), names)

    # a held current that stays within 2% is taken as it ends, else extrapolated
    current = {}
    for name, found in held.items():
        windows = [found["iearly"], found["imiddle"], found["ilate"]]
        level, reach = model.settle(*windows, floor=HELD_REACH * abs(windows[-1]))
        if reach > HELD_REACH * abs(level) + 5e-9:
            raise MeasureError(f"{name}: the held current is still moving ({found['iearly']:.4g}, {found['imiddle']:.4g}, {found['ilate']:.4g} A)")
        current[name] = level

    points = []
    for dbm, levels in HELD.items():
        voc, rout = model.line([(level, current[held_name(dbm, CARRIER, level)]) for level in levels])
        points.append((dbm, voc, rout))
    rectifier = model.fit_rectifier(points)

    # peak drive at the band edges, with the output resistance of the centre
    _, rout_band = next((v, r) for d, v, r in points if d == BAND_DBM)
    peaks = {}
    for hertz in (*BAND, CARRIER):
        voc = BAND_LEVEL + current[held_name(BAND_DBM, hertz, BAND_LEVEL)] * rout_band
        drop = rectifier["vd"] + rectifier["vdslope"] * math.log(model.watts(BAND_DBM) / model.MILLIWATT)
        peaks[hertz] = voc / (2 * model.STAGES) + drop
    match = model.fit_match(peaks, CARRIER)

    table = waves.read(folder / "house" / "house.txt", ["v(store)", "v(pg)", "i(vsupply)", "i(vshunt)"])
    store = table["v(store)"]
    supply = -table["i(vsupply)"]
    shunt = table["i(vshunt)"]
    rising = slice(0, int(store.argmax()) + 1)
    clamp = model.fit_clamp(
        [steps[f"vstep{index}"] for index in range(len(CLAMP_STEPS))],
        [steps[f"istep{index}"] for index in range(len(CLAMP_STEPS))],
    )

    # housekeeping below the clamp, where the shunt's own drive does not add to the OTA's current
    grid = [0.1 + 0.05 * k for k in range(23) if 0.1 + 0.05 * k <= min(clamp["vclamp"] - 0.05, store.max())]
    house_current = [float(_at(store[rising], supply[rising] - shunt[rising], v)) for v in grid]
    housekeeping = model.fit_housekeeping(grid, house_current)
    rise, fall = pgood.thresholds(store, table["v(pg)"])

    parameters = {
        "gain": rectifier["gain"] * match["factor"],
        "f0": match["f0"],
        "q": match["q"],
        "vd": rectifier["vd"],
        "vdslope": rectifier["vdslope"],
        "rpump": rectifier["rpump"],
        "rdiode": rectifier["rdiode"],
        "kdiode": rectifier["kdiode"],
        **housekeeping,
        **clamp,
        "vrise": rise,
        "vfall": fall,
    }
    return parameters, points


def _at(volts, values, level):
    """A ramp's value where it first reaches level, interpolated within that step."""
    index = int(np.argmax(volts >= level))
    if volts[index] < level or index == 0:
        raise MeasureError(f"the ramp does not pass {level:.3f} V")
    share = (level - volts[index - 1]) / (volts[index] - volts[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def transistors(folder, includes, dbm):
    """The whole harvester's settled store into 100 kohm, restarting from each run's estimate."""
    start, gate = START[dbm]
    for attempt in range(1, LOAD_RUNS + 1):
        name = f"load_{-dbm}dbm_{attempt}"
        found = ngspice.run(folder / name, name, load_deck(includes, dbm, start, gate), ["early", "middle", "late", "gate"])
        level, bound = model.settle_bounded(found["early"], found["middle"], found["late"], SPACING_US * 1e-6, SLOWEST_US * 1e-6)
        print(f"# {name}: start {start:.4f} V, late {found['late']:.4f} V, settling at {level:.4f} V within {bound * 1e3:.1f} mV", file=sys.stderr)
        if bound <= REACH * model.tolerance(level):
            return level, bound
        gate = found["gate"]
        start = level if abs(level - found["late"]) <= model.tolerance(level) else found["late"]
    raise MeasureError(f"the store at {dbm} dBm has not settled in {LOAD_RUNS} runs of {LOAD_US} us")


def main():
    folder = waves.run_folder()
    includes = ngspice.setup()

    # the transistor runs do not depend on the fit, so they run beside it
    with ThreadPoolExecutor(max_workers=len(COMPARED)) as pool:
        loads = {dbm: pool.submit(transistors, folder, includes, dbm) for dbm in COMPARED}
        parameters, points = fit(folder, includes)
        settled = {dbm: future.result() for dbm, future in loads.items()}
    measured = {dbm: level for dbm, (level, _) in settled.items()}

    predicted = {}
    for dbm in COMPARED:
        name = f"va_{-dbm}dbm"
        predicted[dbm] = ngspice.run(folder / name, name, va_deck(parameters, dbm), ["vmodel"])["vmodel"]

    with open(folder / "model.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["pav_dbm", "model_v", "transistors_v", "settling_bound_v", "tolerance_v"])
        for dbm in COMPARED:
            level, bound = settled[dbm]
            writer.writerow([dbm, f"{predicted[dbm]:.5f}", f"{level:.5f}", f"{bound:.5f}", f"{model.tolerance(level):.5f}"])
    (folder / "model_card.spice").write_text(model_card(parameters) + "\n")

    figures = [("err_ratio", model.err_ratio([(predicted[d], measured[d]) for d in COMPARED]))]
    for dbm in COMPARED:
        figures.append((f"store_m{-dbm}dbm_v", measured[dbm]))
        figures.append((f"model_m{-dbm}dbm_v", predicted[dbm]))
    for dbm, voc, _ in points:
        figures.append((f"light_load_m{-dbm}dbm_v", voc))
    figures.append(("clamp_v", parameters["vclamp"]))
    for name in ("gain", "vd", "vdslope", "rpump", "rdiode", "kdiode", "f0", "q", "ghk", "ihk", "von", "vhk", "gclamp", "vsoft", "vrise", "vfall"):
        figures.append((f"fit_{name}", parameters[name]))
    return figures


if __name__ == "__main__":
    waves.main(main)
