import math
import sys
from pathlib import Path

import numpy as np

from wrdata import Refused, environment, number, table

SIDES = ("a", "b")  # a: A driven with B at VREF (side 0), b: B driven with A at VREF (side 1)
EDGES = ("lower", "upper")
SWEEP_HEADER = ["frequency_hz", "admittance_re", "admittance_im", "emulated_re", "emulated_im"]
ELEMENTS_FILE = "port_elements.txt"
ELEMENTS_HEADER = ["element", "r_el_ohm", "c1_f", "c_p_f"]
BOTTOM = 100e3  # Hz, where the sweep must start at the latest
TOP = 2e9  # Hz, where it must end at the earliest
ENDS = 1e-6  # relative tolerance on both ends
PINCH_FREQUENCY = 1e6  # Hz
CM_FREQUENCY = 100e3  # Hz
FAILED_MARGIN = -180.0  # deg
FAILED_GAIN = -100.0  # dB
FAILED_PINCH = -100.0  # %, where a negative C_M leaves no pinch to sign


class Failed(Exception):
    pass


# THE DECK'S TABLES
def sweep_file(side, edge):
    return f"port_{side}_{edge}.txt"


def sweep(folder, side, edge):
    """Frequency, port admittance and the emulated path's admittance of one side at one edge."""
    path = folder / sweep_file(side, edge)
    rows = table(path, SWEEP_HEADER, f"sweep of side {side} at the {edge} edge")
    if len(rows) < 2:
        raise Refused(f"{path}: {len(rows)} sweep points")
    frequency, admittance, emulated = [], [], []
    for where, fields in rows:
        value = [number(field, f"{where}, {name}") for field, name in zip(fields, SWEEP_HEADER)]
        if value[0] <= 0:
            raise Refused(f"{where}: frequency {value[0]:g} Hz is not positive")
        if frequency and value[0] == frequency[-1]:
            raise Refused(f"{where}: frequency {value[0]:g} Hz is repeated")
        if frequency and value[0] < frequency[-1]:
            raise Refused(f"{where}: frequency {value[0]:g} Hz is below the one before it")
        frequency.append(value[0])
        admittance.append(complex(value[1], value[2]))
        emulated.append(complex(value[3], value[4]))
    if frequency[0] > BOTTOM * (1 + ENDS):
        raise Refused(f"{path}: the sweep starts at {frequency[0]:g} Hz, above {BOTTOM:g} Hz")
    if frequency[-1] < TOP * (1 - ENDS):
        raise Refused(f"{path}: the sweep stops at {frequency[-1]:g} Hz, short of {TOP:g} Hz")
    return np.array(frequency), np.array(admittance), np.array(emulated)


def elements(folder):
    path = folder / ELEMENTS_FILE
    rows = table(path, ELEMENTS_HEADER, "bench elements")
    if len(rows) != 1:
        raise Refused(f"{path}: {len(rows)} rows, not one")
    where, fields = rows[0]
    return {name: number(field, f"{where}, {name}") for field, name in zip(fields[1:], ELEMENTS_HEADER[1:])}


# FIGURES OF ONE SWEEP
def at(frequency, admittance, where):
    """Y/(j omega) at where, F, interpolated linearly in log frequency. The sweep's points drift off the round
    frequencies (1.00055 MHz for 1 MHz), and the capacitance, unlike Y, is flat between them for a plain capacitor."""
    values = admittance / (2j * math.pi * frequency)
    scale = np.log10(frequency)
    point = math.log10(where)
    return complex(np.interp(point, scale, values.real), np.interp(point, scale, values.imag))


def capacitance(frequency, admittance, where):
    """Im(Y)/omega at where, F."""
    return at(frequency, admittance, where).real


def pinch(frequency, admittance):
    """100 |Re Y|/|Y| at 1 MHz, %: v_AB at zero charge over its peak under a current drive."""
    value = at(frequency, admittance, PINCH_FREQUENCY)
    if value == 0:
        raise Refused(f"the port admittance is nil at {PINCH_FREQUENCY:g} Hz")
    return 100 * abs(value.imag) / abs(value)


def loop_gain(admittance, emulated):
    """L = i_emulated / i_fixed. Under a current drive the port's poles are the roots of 1 + L."""
    fixed = admittance - emulated
    if np.any(fixed == 0):
        raise Refused("the fixed current is nil at a sweep point, so the loop gain has no value there")
    return emulated / fixed


def phase(loop):
    """Phase of L in degrees, unwrapped from its value at the bottom of the sweep."""
    return np.degrees(np.unwrap(np.angle(loop)))


def unit_crossings(frequency, loop):
    """(frequency, phase) at every crossing of |L| = 1, falling or rising, interpolated in log frequency."""
    if np.any(loop == 0):
        raise Failed("the loop gain is nil at a sweep point")
    gain = np.log10(np.abs(loop))
    degrees = phase(loop)
    scale = np.log10(frequency)
    found = []
    for index in range(len(loop) - 1):
        if (gain[index] >= 0) == (gain[index + 1] >= 0):
            continue
        share = gain[index] / (gain[index] - gain[index + 1])
        found.append((10 ** (scale[index] + share * (scale[index + 1] - scale[index])),
                      degrees[index] + share * (degrees[index + 1] - degrees[index])))
    return found


def phase_margin(frequency, loop):
    """Least phase margin over every crossing of |L| = 1 in the sweep, degrees, or 180 where |L| stays under one."""
    top = abs(loop[-1])
    if top >= 1:
        raise Failed(f"|L| is {top:.3g} at {frequency[-1]:g} Hz, so it crosses one above the band")
    # A phase of +170 degrees is as near the negative real axis as one of -170, so the margin takes the magnitude.
    return min((180 - abs(degrees) for _, degrees in unit_crossings(frequency, loop)), default=180.0)


def gain_margin(frequency, loop):
    """Least -20 log10 |L| over every crossing of the negative real axis in the sweep, dB."""
    if np.any(loop == 0):
        raise Failed("the loop gain is nil at a sweep point")
    gain = np.log10(np.abs(loop))
    degrees = phase(loop)
    margins = []
    for index in range(len(loop) - 1):
        low, high = sorted((degrees[index], degrees[index + 1]))
        if low == high:
            continue
        # odd multiples of 180 degrees between the two points
        for turn in range(math.ceil((low - 180) / 360), math.floor((high - 180) / 360) + 1):
            level = 180 + 360 * turn
            share = (level - degrees[index]) / (degrees[index + 1] - degrees[index])
            margins.append(-20 * (gain[index] + share * (gain[index + 1] - gain[index])))
    if not margins:
        raise Failed(f"the phase of L never reaches -180 degrees (nor +180) up to {frequency[-1]:g} Hz")
    return min(margins)


def edge_figures(frequency, admittance, emulated):
    """Pinch, C_M, C_fixed and both margins of one side at one edge, with the reasons for any failed figure."""
    loop = loop_gain(admittance, emulated)
    found = {
        "pinch": pinch(frequency, admittance),
        "cm": capacitance(frequency, emulated, CM_FREQUENCY),
        "cfixed": capacitance(frequency, admittance - emulated, PINCH_FREQUENCY),
    }
    reasons = []
    if found["cm"] <= 0:
        # The margins of a negative capacitance mean nothing, so they fail with the pinch.
        reasons.append(f"C_M is {1e12 * found['cm']:.4g} pF at {CM_FREQUENCY:g} Hz, not positive (wrong sense)")
        found["pinch"] = -found["pinch"] if found["pinch"] else FAILED_PINCH
        found["margin"], found["gain"] = FAILED_MARGIN, FAILED_GAIN
        return found, reasons
    try:
        found["margin"] = phase_margin(frequency, loop)
    except Failed as error:
        reasons.append(f"phase margin failed: {error}")
        found["margin"] = FAILED_MARGIN
    try:
        found["gain"] = gain_margin(frequency, loop)
    except Failed as error:
        reasons.append(f"gain margin failed: {error}")
        found["gain"] = FAILED_GAIN
    return found, reasons


# FIGURES OF THE BENCH
def figures(folder):
    """Every figure by name, and the lines that say why any of them failed."""
    parts = elements(folder)
    edges = {}
    for side in SIDES:
        for edge in EDGES:
            try:
                edges[side, edge] = edge_figures(*sweep(folder, side, edge))
            except Refused as error:
                raise Refused(f"side {side}, {edge} edge: {error}") from None
    found, reasons = {}, []
    for side in SIDES:
        upper, lower = edges[side, "upper"][0], edges[side, "lower"][0]
        for edge in EDGES:
            reasons += [f"side {side}, {edge} edge: {reason}" for reason in edges[side, edge][1]]
        found[f"pinch_{side}_pct"] = upper["pinch"]
        found[f"pinch_{side}_lower_pct"] = lower["pinch"]
        found[f"cm_{side}_upper_pf"] = 1e12 * upper["cm"]
        found[f"cm_{side}_lower_pf"] = 1e12 * lower["cm"]
        found[f"cfixed_{side}_pf"] = 1e12 * upper["cfixed"]
        found[f"margin_{side}_deg"] = min(upper["margin"], lower["margin"])
        found[f"margin_{side}_upper_deg"] = upper["margin"]
        found[f"margin_{side}_lower_deg"] = lower["margin"]
        found[f"gain_{side}_db"] = min(upper["gain"], lower["gain"])
        found[f"gain_{side}_upper_db"] = upper["gain"]
        found[f"gain_{side}_lower_db"] = lower["gain"]
    found["r_el_ohm"] = parts["r_el_ohm"]
    found["c1_pf"] = 1e12 * parts["c1_f"]
    found["cp_pf"] = 1e12 * parts["c_p_f"]
    return found, reasons


def main(arguments):
    if arguments:
        raise Refused("usage: port.py, with SIGNOFF_DIR set")
    found, reasons = figures(Path(environment("SIGNOFF_DIR")))
    for reason in reasons:
        print(f"port: {reason}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except Refused as error:
        sys.exit(f"port: {error}; no figures")
