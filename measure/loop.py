"""Phase margin of the limiter loop from the loop bench's AC tables."""

import math

import numpy as np

from measure import waves

POINTS = tuple((f"{side}_{name}", target) for side in ("rlow", "rhigh") for name, target in (("1u", 1e-6), ("30u", 30e-6), ("1m", 1e-3)))
HOLD_OFF_V = 0.1
CURRENT_TOLERANCE = 0.05


def phase_margin(freq, gain_re, gain_im):
    """Worst margin over every unity crossing of T = gain_re + j gain_im, and the first crossing."""
    gain = np.asarray(gain_re) + 1j * np.asarray(gain_im)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise waves.MeasureError("loop gain is below 1 at the lowest frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 100:
        raise waves.MeasureError(f"loop phase is {phase[0]:.0f} deg at the lowest frequency, not negative feedback")
    level = np.log10(magnitude)
    crossings = np.nonzero((level[:-1] > 0) & (level[1:] <= 0))[0]
    if len(crossings) == 0:
        raise waves.MeasureError("loop gain never falls through 1")
    margins = []
    for k in crossings:
        share = level[k] / (level[k] - level[k + 1])
        log_f = math.log10(freq[k]) + share * (math.log10(freq[k + 1]) - math.log10(freq[k]))
        margins.append((180 + phase[k] + share * (phase[k + 1] - phase[k]), 10 ** log_f))
    first = margins[0][1]
    return min(margin for margin, _ in margins), first


def point(folder, name, target):
    table = waves.read(folder / f"loop_{name}.txt", ["gain_re", "gain_im", "shunt", "level", "hold"])
    shunt = table["shunt"][0]
    if abs(shunt - target) > CURRENT_TOLERANCE * target:
        raise waves.MeasureError(f"loop_{name}: shunt current {shunt:.3g} A, not {target:.3g} A")
    if table["hold"][0] > HOLD_OFF_V:
        raise waves.MeasureError(f"loop_{name}: the start-up hold is at {table['hold'][0]:.3g} V, still on")
    margin, crossover = phase_margin(table["frequency"], table["gain_re"], table["gain_im"])
    return margin, crossover, table["level"][0]


def measure(folder):
    figures = []
    margins = []
    for name, target in POINTS:
        margin, crossover, level = point(folder, name, target)
        margins.append(margin)
        figures += [(f"pm_{name}_deg", margin), (f"fc_{name}_khz", crossover / 1e3), (f"vstore_{name}_v", level)]
    return [("pm_deg", min(margins))] + figures


if __name__ == "__main__":
    waves.main(lambda: measure(waves.run_folder()))
