"""Fitting the Verilog-A model's parameters and judging it against the transistors."""

import math

import numpy as np

from measure.waves import MeasureError

STAGES = 3
MILLIWATT = 1e-3


def watts(dbm):
    return MILLIWATT * 10 ** (dbm / 10)


def source_peak(dbm, ohms=50.0):
    """Open-circuit peak of a source behind ohms that makes dbm available."""
    return math.sqrt(8 * ohms * watts(dbm))


def line(held):
    """Open-circuit level and output resistance from the current at two or more held levels.

    held is [(volts, amps delivered), ...]. The current must fall as the level rises.
    """
    if len(held) < 2:
        raise MeasureError("a line needs two held levels")
    volts = np.array([v for v, _ in held], dtype=float)
    amps = np.array([i for _, i in held], dtype=float)
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(amps))):
        raise MeasureError("a held level or current is not finite")
    if np.ptp(volts) <= 0:
        raise MeasureError("the held levels are all the same")
    slope, intercept = np.polyfit(volts, amps, 1)
    if slope >= 0 or intercept <= 0:
        raise MeasureError(f"the current does not fall with the level ({slope:.3g} A/V)")
    rout = -1 / slope
    return intercept * rout, rout


def fit_rectifier(points):
    """Gain, drop and output resistance of the Dickson relation at the carrier's own frequency.

    points is [(dbm, voc, rout), ...] at four or more powers. The open-circuit level is
    2N (gain sqrt(P) - vd - vdslope ln(P / 1 mW)), the drop rising with the log of the diodes'
    current as a diode's does, and the output resistance rpump + rdiode (1 mW / P)^kdiode.
    """
    if len(points) < 4:
        raise MeasureError("the rectifier fit needs four powers or more")
    power = np.array([watts(p) for p, _, _ in points])
    voc = np.array([v for _, v, _ in points])
    rout = np.array([r for _, _, r in points])
    if not (np.all(np.isfinite(voc)) and np.all(np.isfinite(rout)) and np.all(rout > 0)):
        raise MeasureError("an open-circuit level or output resistance is not usable")

    design = np.column_stack([np.sqrt(power), -np.ones_like(power), -np.log(power / MILLIWATT)])
    (gain, drop, slope), *_ = np.linalg.lstsq(design, voc / (2 * STAGES), rcond=None)
    if gain <= 0:
        raise MeasureError("the open-circuit level does not rise with power")

    # exponent by scan, the two resistances by least squares on relative error
    best = None
    for exponent in np.arange(0.0, 2.0001, 0.01):
        columns = np.column_stack([np.ones_like(power), (MILLIWATT / power) ** exponent]) / rout[:, None]
        (pump, diode), *_ = np.linalg.lstsq(columns, np.ones_like(power), rcond=None)
        if pump < 0 or diode < 0:
            continue
        error = np.sum((columns @ [pump, diode] - 1) ** 2)
        if best is None or error < best[0]:
            best = (error, pump, diode, exponent)
    if best is None:
        raise MeasureError("no positive output resistance fits")
    _, pump, diode, exponent = best
    return {"gain": gain, "vd": drop, "vdslope": slope, "rpump": pump, "rdiode": diode, "kdiode": exponent}


def fit_match(peaks, centre):
    """Centre and loaded Q of the match from the rectifier's peak drive at three or more frequencies.

    peaks is {hertz: volts}, centre the frequency at which the gain was fitted. Returns f0, q and the
    factor by which that gain is multiplied to give the gain at f0.
    """
    if centre not in peaks or len(peaks) < 3:
        raise MeasureError("the match fit needs the centre and two other frequencies")
    hertz = np.array(sorted(peaks))
    ratio = np.array([peaks[f] / peaks[centre] for f in hertz])
    if not np.all(ratio > 0):
        raise MeasureError("a peak drive is not positive")

    best = None
    for f0 in np.arange(0.7, 1.3, 0.001) * centre:
        detune = (hertz / f0 - f0 / hertz) ** 2
        detune_centre = (centre / f0 - f0 / centre) ** 2
        q2 = np.linspace(0, 400, 2001)[:, None]
        model = np.sqrt((1 + q2 * detune_centre) / (1 + q2 * detune[None, :]))
        error = np.sum((model - ratio[None, :]) ** 2, axis=1)
        k = int(np.argmin(error))
        if best is None or error[k] < best[0]:
            best = (error[k], f0, math.sqrt(q2[k, 0]), math.sqrt(1 + q2[k, 0] * detune_centre))
    _, f0, q, factor = best
    return {"f0": f0, "q": q, "factor": factor}


def fit_housekeeping(volts, amps):
    """Housekeeping current ghk V + ihk (1 + tanh((V - von) / vhk)) / 2 on the up ramp.

    The divider is the straight part, and the bias branches turn on over a few hundred mV."""
    volts = np.asarray(volts, dtype=float)
    amps = np.asarray(amps, dtype=float)
    if len(volts) < 5:
        raise MeasureError("the housekeeping fit needs five points or more")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(amps))):
        raise MeasureError("a housekeeping point is not finite")
    best = None
    for onset in np.arange(0.0, 0.8001, 0.005):
        for width in np.arange(0.02, 0.5001, 0.005):
            design = np.column_stack([volts, 0.5 * (1 + np.tanh((volts - onset) / width))])
            (conductance, current), *_ = np.linalg.lstsq(design, amps, rcond=None)
            if conductance < 0 or current < 0:
                continue
            error = np.sum((design @ [conductance, current] - amps) ** 2)
            if best is None or error < best[0]:
                best = (error, conductance, current, onset, width)
    if best is None:
        raise MeasureError("no positive housekeeping current fits")
    _, conductance, current, onset, width = best
    return {"ghk": conductance, "ihk": current, "von": onset, "vhk": width}


def softplus(x):
    return np.where(x > 0, x + np.log1p(np.exp(-np.abs(x))), np.log1p(np.exp(np.minimum(x, 0))))


def fit_clamp(volts, amps):
    """Clamp level, slope and knee of the shunt current gclamp vsoft softplus((V - vclamp) / vsoft).

    Only points above a tenth of a microamp are fitted, on relative error.
    """
    volts = np.asarray(volts, dtype=float)
    amps = np.asarray(amps, dtype=float)
    conducting = amps > 1e-7
    if conducting.sum() < 3:
        raise MeasureError("the shunt conducts at fewer than three held levels")
    v = volts[conducting]
    i = amps[conducting]
    best = None
    for knee in np.geomspace(1e-4, 0.05, 60):
        for level in np.arange(v.min() - 0.05, v.max() + 0.00005, 0.0001):
            shape = knee * softplus((v - level) / knee)
            slope = np.sum(shape * i / i**2) / np.sum(shape**2 / i**2)
            error = np.sum((slope * shape / i - 1) ** 2)
            if slope > 0 and (best is None or error < best[0]):
                best = (error, level, slope, knee)
    if best is None:
        raise MeasureError("no clamp fits the shunt current")
    _, level, slope, knee = best
    return {"vclamp": level, "gclamp": slope, "vsoft": knee}


def settle(early, middle, late, floor=1e-4):
    """Final level of a single exponential from three equally spaced averages, and its distance from late.

    Steps below floor count as settled."""
    values = (early, middle, late)
    if not all(math.isfinite(x) for x in values):
        raise MeasureError("a window average is not finite")
    step = late - middle
    if abs(step) < floor:
        return late, abs(step)

    # a step that does not shrink, or turns, leaves the final level open
    ratio = step / (middle - early) if middle != early else math.inf
    if not 0 < ratio < 0.95:
        return late, math.inf
    remaining = step * ratio / (1 - ratio)
    return late + remaining, abs(remaining)


def settle_bounded(early, middle, late, spacing, longest):
    """Final level of a node that relaxes no slower than the time constant longest, from three
    averages spacing apart, and the most that the estimate can be off.

    The time constant comes from the three averages, held within 0 to longest; where they do not
    show a decaying exponential, longest is taken. The bound is what is left at longest.
    """
    values = (early, middle, late, spacing, longest)
    if not all(math.isfinite(x) for x in values) or spacing <= 0 or longest <= 0:
        raise MeasureError("a window average or time is not finite")
    step = late - middle
    tau = longest
    if middle != early:
        ratio = step / (middle - early)
        if 0 < ratio < 1:
            tau = min(-spacing / math.log(ratio), longest)

    def left(constant):
        decay = math.exp(-spacing / constant)
        return step * decay / (1 - decay)

    return late + left(tau), abs(left(longest))


def tolerance(volts):
    """What the model may miss by: the larger of 10% and 30 mV."""
    return max(0.1 * abs(volts), 0.03)


def err_ratio(pairs):
    """Worst model error over its tolerance, from [(model volts, transistor volts), ...]."""
    if not pairs:
        raise MeasureError("no comparison points")
    worst = 0.0
    for model, transistors in pairs:
        if not (math.isfinite(model) and math.isfinite(transistors)):
            raise MeasureError("a compared level is not finite")
        worst = max(worst, abs(model - transistors) / tolerance(transistors))
    return worst
