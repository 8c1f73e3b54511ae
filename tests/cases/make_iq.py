"""Writes the iq bench tables iq_good.txt, iq_short.txt, iq_garbled.txt and iq_lost_share.txt.

Run from the project's root: python3 tests/cases/make_iq.py
"""

from pathlib import Path

HERE = Path(__file__).parent

# time (s), drawn current (A), shunt current (A)
ROWS = [
    (0.0, 12e-6, 0.0),
    (100e-6, 3e-6, 1e-9),
    (199e-6, 1e-6, 30e-9),
    (200e-6, 1e-6, 30e-9),
    (250e-6, 1e-6, 30e-9),
    (251e-6, 0.6e-6, 30e-9),
    (260e-6, 0.6e-6, 30e-9),
    (270e-6, 0.6e-6, 30e-9),
    (280e-6, 0.6e-6, 30e-9),
    (290e-6, 0.6e-6, 30e-9),
    (300e-6, 0.6e-6, 30e-9),
    (305e-6, -2e-6, 30e-9),
    (350e-6, 0.6e-6, 30e-9),
    (400e-6, 0.6e-6, 30e-9),
    (405e-6, -2e-6, 7e-9),
    (450e-6, 0.55e-6, 7e-9),
    (500e-6, 0.55e-6, 7e-9),
    (505e-6, -2e-6, 2e-9),
    (550e-6, 0.5e-6, 2e-9),
    (600e-6, 0.5e-6, 2e-9),
]

# fixed shares; the OTA takes the rest of the drawn current
FIXED = {"reference": 100e-9, "storage": 2e-9, "divider": 150e-9, "bias": 5e-9, "pgood": 200e-9, "load": 10e-9}
COLUMNS = ["i(vsupply)", "i(vreference)", "i(vstorage)", "i(vdivider)", "i(vbias)", "i(vota)", "i(vshunt)", "i(vpgood)", "i(vload)"]


def row(drawn, shunt, lost=()):
    shares = {block: (0.0 if block in lost else current) for block, current in FIXED.items()}
    ota = drawn - sum(FIXED.values()) - shunt
    return [-drawn, shares["reference"], shares["storage"], shares["divider"], shares["bias"], ota, shunt, shares["pgood"], shares["load"]]


def lines(rows):
    yield " " + " ".join(["time", *COLUMNS])
    for time, values in rows:
        yield " " + " ".join(f"{value:.6e}" for value in [time, *values])


def write(name, text_lines):
    (HERE / name).write_text("\n".join(text_lines) + "\n")


def main():
    good = [(time, row(drawn, shunt)) for time, drawn, shunt in ROWS]
    write("iq_good.txt", lines(good))
    write("iq_short.txt", lines(good[:16]))
    garbled = list(lines(good))
    garbled[7] = garbled[7].replace("-6.000000e-07", "-6.0000O0e-07")
    write("iq_garbled.txt", garbled)
    write("iq_lost_share.txt", lines((time, row(drawn, shunt, lost=("reference",))) for time, drawn, shunt in ROWS))


if __name__ == "__main__":
    main()
