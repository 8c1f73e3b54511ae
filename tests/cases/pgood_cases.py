"""Writes the power-good test tables: a 0 to 1.25 V storage ramp and back in 5 mV steps."""

from pathlib import Path

HERE = Path(__file__).parent
STEP_V = 0.005
PEAK_V = 1.25


def ramp():
    count = round(PEAK_V / STEP_V)
    up = [k * STEP_V for k in range(count + 1)]
    return up + up[-2::-1]


def write(name, high):
    """high(store, rising) says whether pg is at store or at 0."""
    store = ramp()
    peak = store.index(max(store))
    lines = [" time v(store) v(pg)"]
    for k, volts in enumerate(store):
        pg = volts if high(volts, k <= peak) else 0.0
        lines.append(f" {k * 2e-6:.6e} {volts:.6f} {pg:.6f}")
    (HERE / name).write_text("\n".join(lines) + "\n")


def hysteresis(rise, fall):
    state = {"high": False}

    def high(volts, rising):
        if rising and volts >= rise - 1e-9:
            state["high"] = True
        if not rising and volts <= fall + 1e-9:
            state["high"] = False
        return state["high"]

    return high


if __name__ == "__main__":
    write("pgood_good.txt", hysteresis(1.10, 0.92))

    # pg at store from 0 V until the fall
    write("pgood_from_zero.txt", lambda volts, rising: rising or volts > 0.92)

    # a glitch below 0.2 V is not counted
    early = hysteresis(1.10, 0.92)
    write("pgood_early_glitch.txt", lambda volts, rising: early(volts, rising) or rising and 0.05 <= volts <= 0.15)

    # pg rises again at 0.5 V on the down ramp
    again = hysteresis(1.10, 0.92)
    write("pgood_rises_again.txt", lambda volts, rising: again(volts, rising) or not rising and volts <= 0.5)

    # pg rises again below 0.2 V on the down ramp, which is not counted
    late = hysteresis(1.10, 0.92)
    write("pgood_late_glitch.txt", lambda volts, rising: late(volts, rising) or not rising and volts <= 0.15)

    # pg drops near the top of the up ramp
    write("pgood_drops_early.txt", lambda volts, rising: rising and 1.10 <= volts <= 1.2 or not rising and volts > 0.92)

    write("pgood_never_rises.txt", lambda volts, rising: False)
    write("pgood_never_falls.txt", lambda volts, rising: not rising or volts >= 1.10)
