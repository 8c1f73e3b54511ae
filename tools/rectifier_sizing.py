"""Rectifier sizings on their own: efficiency, input and lowest well at ss_cold, leakage at ff_hot.

Each sizing is the committed rectifier and wells cells with the diode, switch and well sizes
replaced. The rectifier is driven at rfin from a sine source with no match, the amplitude found
by a few runs so that 85 uW goes into rfin (about -10 dBm delivered, less the inductor), and
loaded by 20 kohm and a 20 pF store, which settles faster than the bench's 200 pF. Leakage is
the bench's operating point at 85 C. Prints a Markdown table; the figures are from the schematic.
"""

import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
CORNERS = {
    "ss_cold": (-20, [("cornerMOSlv", "mos_ss"), ("cornerRES", "res_wcs"), ("cornerCAP", "cap_wcs"), ("cornerDIO", "dio_ss")]),
    "ff_hot": (85, [("cornerMOSlv", "mos_ff"), ("cornerRES", "res_bcs"), ("cornerCAP", "cap_bcs"), ("cornerDIO", "dio_ff")]),
}
WELLS = " ".join(f"w{number}" for number in range(1, 7))
TARGET_UW = 85
FREQUENCY = 953e6

# diode W, L, fingers; switch W, L; first switch pair W, L; well capacitance in fF
SIZINGS = [
    (28, 0.25, 4, 0.5, 0.13, 0.5, 0.13, 23),
    (64, 0.5, 6, 0.5, 0.13, 0.5, 0.13, 23),
    (88, 0.5, 9, 0.5, 0.13, 0.5, 0.13, 23),
    (72, 0.35, 7, 0.5, 0.13, 0.5, 0.13, 23),
    (104, 0.7, 10, 0.5, 0.13, 0.5, 0.13, 23),
    (88, 0.5, 9, 2, 0.5, 2, 0.5, 23),
    (96, 0.5, 10, 0.5, 0.13, 16, 0.13, 23),
    (88, 0.5, 8, 0.5, 0.13, 0.5, 0.13, 37),
    (88, 0.5, 8, 1, 0.13, 8, 0.13, 37),
]


def cells(sizing):
    width, length, fingers, switch_w, switch_l, first_w, first_l, well = sizing
    rectifier = (ROOT / "cells/rectifier.spice").read_text()
    rectifier = re.sub(r"^(XM\d .*sg13_lv_pmos) .*$", rf"\1 w={width}u l={length}u ng={fingers}", rectifier, flags=re.M)
    rectifier = re.sub(r"^(XS[AC]1 .*sg13_lv_pmos) .*$", rf"\1 w={first_w}u l={first_l}u", rectifier, flags=re.M)
    rectifier = re.sub(r"^(XS[AC][2-6] .*sg13_lv_pmos) .*$", rf"\1 w={switch_w}u l={switch_l}u", rectifier, flags=re.M)
    wells = re.sub(r"c=\S+$", f"c={well}f", (ROOT / "cells/wells.spice").read_text(), flags=re.M)
    return rectifier + wells


def simulate(corner, netlist, body):
    temperature, libraries = CORNERS[corner]
    folder = Path(tempfile.mkdtemp(prefix="sizing-"))
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(
        f"osdi '{path}'\n" for path in sorted((KIT / "osdi").glob("*.osdi"))))
    lines = ["rectifier sizing"] + [f".lib {KIT}/models/{name}.lib {section}" for name, section in libraries]
    lines += [".option method=gear reltol=1e-4", f".temp {temperature}", netlist, body, ".end"]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=3600,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    return folder, result.stdout


def leakage_na(netlist):
    body = f"""Xrect 0 store {WELLS} 0 rectifier
Xwells {WELLS} 0 wells
Vstore store 0 1.2
.control
op
echo "ileak = $&i(vstore)"
.endc"""
    folder, log = simulate("ff_hot", netlist, body)
    shutil.rmtree(folder)
    found = re.search(r"^ileak = (\S+)", log, re.M)
    if not found:
        raise RuntimeError("leakage operating point failed")
    return -float(found[1]) * 1e9


def driven(netlist, amplitude, start):
    body = f"""Vsource drive 0 sin(0 {amplitude} {FREQUENCY})
Vin drive rfin 0
Xrect rfin store {WELLS} 0 rectifier
Xwells {WELLS} 0 wells
Cstore store 0 20p
Rload store 0 20k
.ic v(store)={start} v(xrect.b1)={start / 3} v(xrect.b2)={2 * start / 3}
+ v(xrect.a1)={start / 6} v(xrect.a2)={start / 2} v(xrect.a3)={5 * start / 6}
.control
set wr_singlescale
set wr_vecnames
tran 10p 1.2u 0 10p
wrdata driven.txt v(rfin) i(vin) v(store) {" ".join(f"v(w{number})" for number in range(1, 7))}
.endc"""
    folder, log = simulate("ss_cold", netlist, body)
    if not (folder / "driven.txt").is_file():
        raise RuntimeError("driven run failed: " + log[-500:])
    data = np.loadtxt(folder / "driven.txt", skiprows=1)
    shutil.rmtree(folder)
    time = data[:, 0]
    period = 1 / FREQUENCY
    cycles = int(0.3e-6 / period)
    grid = time[-1] - cycles * period + np.arange(cycles * 64) * period / 64
    voltage, current, store = (np.interp(grid, time, data[:, column]) for column in (1, 2, 3))
    power_in = np.mean(voltage * current)
    power_out = np.mean(store**2) / 20e3
    phasor = np.exp(-2j * np.pi * FREQUENCY * grid)
    admittance = np.mean(current * phasor) / np.mean(voltage * phasor)
    well_min = min(np.interp(grid, time, data[:, column]).min() for column in range(4, 10))
    return dict(power_uw=power_in * 1e6, pce=100 * power_out / power_in, rin=1 / admittance.real,
                cin_ff=admittance.imag / (2 * np.pi * FREQUENCY) * 1e15, store=float(np.mean(store)),
                well_min=well_min)


def at_target(netlist):
    """The driven figures at 85 uW into rfin, from a secant on log power against log amplitude."""
    amplitude, start, points = 0.75, 0.45, []
    for _ in range(4):
        figures = driven(netlist, amplitude, start)
        points.append((math.log(amplitude), math.log(figures["power_uw"])))
        if abs(math.log(figures["power_uw"] / TARGET_UW)) < 0.05:
            return figures
        slope = 4.0
        if len(points) > 1:
            (x0, y0), (x1, y1) = points[-2:]
            slope = max((y1 - y0) / (x1 - x0), 1.5)
        amplitude = math.exp(points[-1][0] + (math.log(TARGET_UW) - points[-1][1]) / slope)
        start = figures["store"] * math.sqrt(TARGET_UW / figures["power_uw"])
    return figures


def row(sizing):
    netlist = cells(sizing)
    return sizing, at_target(netlist), leakage_na(netlist)


def main():
    workers = int(sys.argv[1]) if len(sys.argv) > 1 else 2
    print("| Diode W/L (um), fingers | Switches W/L (um) | First pair W/L (um) | Well (fF) | Into rfin (uW) "
          "| Rectifier alone (%) | Rin (ohm) | Cin (fF) | Lowest well (V) | Leakage ff_hot (nA) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    with ThreadPoolExecutor(workers) as pool:
        for sizing, figures, leakage in pool.map(row, SIZINGS):
            width, length, fingers, switch_w, switch_l, first_w, first_l, well = sizing
            print(f"| {width}/{length}, {fingers} | {switch_w}/{switch_l} | {first_w}/{first_l} | {well} "
                  f"| {figures['power_uw']:.1f} | {figures['pce']:.2f} | {figures['rin']:.0f} | {figures['cin_ff']:.0f} "
                  f"| {figures['well_min']:.3f} | {leakage:.1f} |", flush=True)


if __name__ == "__main__":
    main()
