"""Synthetic RF bench tables with known figures, written where a test asks."""

import numpy as np

FREQUENCY = 953e6
POINTS = 64
OMEGA = 2 * np.pi * FREQUENCY


def write(path, columns, cycles=200, frequency=FREQUENCY):
    time = np.arange(cycles * POINTS) / (POINTS * frequency)
    data = np.column_stack([time] + [np.broadcast_to(column(time), time.shape) for column in columns.values()])
    np.savetxt(path, data, fmt="%.9e", header=" ".join(["time", *columns]), comments="")
    return path


def carrier(amplitude, phase=0.0, frequency=FREQUENCY):
    return lambda t: amplitude * np.cos(2 * np.pi * frequency * t + phase)


def constant(level):
    return lambda t: level + 0 * t


def settled():
    """100 uW delivered, 20 uW into 20 kohm (20%), 62.5 uW into the rectifier (32%), input 2 kohm
    and 500 fF, M4 reversed by 0.9 V, w3 lowest at -0.05 V."""
    conductance, susceptance = 1 / 2000, OMEGA * 500e-15
    return {
        "v(rf)": carrier(1.0),
        "i(v.xsource.vport)": carrier(2e-4),
        "v(rfin)": carrier(0.5),
        "i(vin)": carrier(0.5 * np.hypot(conductance, susceptance), np.arctan2(susceptance, conductance)),
        "v(store)": constant(0.632456),
        "v(xrect.a1)": lambda t: 0.1 + 0.3 * np.cos(OMEGA * t),
        "v(xrect.b1)": constant(0.2),
        "v(xrect.a2)": lambda t: 0.3 + 0.3 * np.cos(OMEGA * t),
        "v(xrect.b2)": constant(0.9),
        "v(xrect.a3)": lambda t: 0.5 + 0.3 * np.cos(OMEGA * t),
        "v(w1)": lambda t: 0.3 + 0.3 * np.cos(OMEGA * t),
        "v(w2)": constant(0.25),
        "v(w3)": lambda t: 0.25 - 0.3 * np.cos(OMEGA * t),
        "v(w4)": constant(0.9),
        "v(w5)": lambda t: 0.6 + 0.3 * np.cos(OMEGA * t),
        "v(w6)": constant(0.65),
    }


def swapped():
    """The same, with M2 reversed by 1.0 V and M4 by only 0.6 V."""
    return dict(settled(), **{"v(xrect.b1)": constant(0.8), "v(xrect.b2)": constant(0.6)})


def low_well(name, level):
    """The same, with one well dipping to level once a cycle."""
    return dict(settled(), **{name: lambda t: level + 0.2 * (1 + np.cos(OMEGA * t))})


def drifting(rate_per_us):
    return dict(settled(), **{"v(store)": lambda t: 0.632456 * (1 + rate_per_us * 1e6 * t)})


def loud():
    """Ten times the delivered power."""
    return dict(settled(), **{"i(v.xsource.vport)": carrier(2e-3)})


def far_start():
    """Settled, but the first few cycles sit 20% low."""
    return dict(settled(), **{"v(store)": lambda t: np.where(t < 5 / FREQUENCY, 0.506, 0.632456)})


def available(frequency=880e6, impedance=100):
    """100 uW available from a 0.2 V peak emf, 10 uW into 20 kohm (10%), the port at impedance."""
    voltage = 0.2 * impedance / (impedance + 50)
    current = 0.2 / (impedance + 50)
    return {
        "v(rf)": carrier(abs(voltage), np.angle(voltage), frequency=frequency),
        "i(v.xsource.vport)": carrier(abs(current), np.angle(current), frequency=frequency),
        "v(xsource.emf)": carrier(0.2, frequency=frequency),
        "v(store)": constant(0.447214),
    }


def garble(path, column, row=40):
    """Overwrite one value of a written table's column with text that is not a number."""
    lines = path.read_text().splitlines()
    index = lines[0].split().index(column)
    words = lines[row].split()
    words[index] = "0.2x5"
    lines[row] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    return path
