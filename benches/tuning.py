import cmath
import csv
import math
import sys
from pathlib import Path

from wrdata import Refused, environment, number, table

STEPS = range(5)
STEPS_FILE = "tuning_steps.txt"
STEPS_HEADER = ["step", "vb_v", "gm_us"]
EDGES_FILE = "tuning_edges.txt"
EDGES_HEADER = ["edge", "g_re_1k", "g_im_1k", "g_re_1m", "g_im_1m"]
EDGES = {0: "lower", 1: "upper"}
DELAY_FREQUENCY = 1e6  # Hz, of the deck's second AC point
COLUMNS = ["corner", "vdd", "temp", "step", "vb_v", "itail_ua", "gm_us"]
TOLERANCE = 1e-3  # V and C; the grid steps are tenths of a volt and tens of degrees


def step_number(text, what):
    value = number(text, what)
    if value != int(value):
        raise Refused(f"{what} is not a whole step: {text!r}")
    return int(value)


def one_of_each(steps, where):
    missing = [step for step in STEPS if step not in steps]
    if missing:
        raise Refused(f"{where}: step {missing[0]} is missing")


# SIMULATED STEPS
def simulated(folder):
    path = folder / STEPS_FILE
    steps = {}
    for where, fields in table(path, STEPS_HEADER, "steps"):
        step = step_number(fields[0], f"{where}, step")
        vb = number(fields[1], f"{where}, vb_v")
        gm = number(fields[2], f"{where}, gm_us")
        if step not in STEPS:
            raise Refused(f"{where}: step {step} is outside 0 to {STEPS[-1]}")
        if step in steps:
            raise Refused(f"{where}: step {step} is repeated")
        if gm <= 0:
            raise Refused(f"{where}: simulated G is {gm:g} uS at step {step}, not positive (wrong sense or no gain)")
        steps[step] = (vb, gm)
    one_of_each(steps, str(path))
    return steps


# DELAY AT EACH EDGE
def delays(folder):
    """The delay of G at 1 MHz behind G at 1 kHz at each edge, ns: the phase lag over the angular frequency, with the
    phase difference taken within a half turn, so that a lead reads as a negative delay."""
    path = folder / EDGES_FILE
    found = {}
    for where, fields in table(path, EDGES_HEADER, "edges"):
        edge = step_number(fields[0], f"{where}, edge")
        if edge not in EDGES:
            raise Refused(f"{where}: edge {edge} is neither 0 (lower) nor 1 (upper)")
        if EDGES[edge] in found:
            raise Refused(f"{where}: edge {edge} is repeated")
        low = complex(number(fields[1], f"{where}, g_re_1k"), number(fields[2], f"{where}, g_im_1k"))
        high = complex(number(fields[3], f"{where}, g_re_1m"), number(fields[4], f"{where}, g_im_1m"))
        if low == 0 or high == 0:
            raise Refused(f"{where}: G is nil at the {EDGES[edge]} edge, so it has no phase")
        found[EDGES[edge]] = -cmath.phase(high / low) / (2 * math.pi * DELAY_FREQUENCY) * 1e9
    for name in EDGES.values():
        if name not in found:
            raise Refused(f"{path}: the {name} edge is missing")
    return found


# PREDICTED STEPS
def predicted(path, process, vdd, temp):
    try:
        text = path.read_text()
    except OSError as error:
        raise Refused(f"the prediction cannot be read: {error}") from None
    rows = csv.reader(text.splitlines())
    header = [name.strip() for name in next(rows, [])]
    if header[: len(COLUMNS)] != COLUMNS:
        raise Refused(f"{path}: header does not begin with {','.join(COLUMNS)}")
    point = f"{process}, {vdd:g} V, {temp:g} C"
    steps = {}
    for line, fields in enumerate(rows, 2):
        where = f"{path}, line {line}"
        if not any(field.strip() for field in fields):
            continue
        if len(fields) != len(header):
            raise Refused(f"{where}: {len(fields)} fields, not {len(header)}")
        row = dict(zip(header, (field.strip() for field in fields)))
        if not row["corner"]:
            raise Refused(f"{where}: no corner")
        row_vdd = number(row["vdd"], f"{where}, vdd")
        row_temp = number(row["temp"], f"{where}, temp")
        step = step_number(row["step"], f"{where}, step")
        if row["corner"] != process or abs(row_vdd - vdd) > TOLERANCE or abs(row_temp - temp) > TOLERANCE:
            continue
        for name in ("vb_v", "itail_ua"):
            number(row[name], f"{where}, {name}")
        gm = number(row["gm_us"], f"{where}, gm_us")
        if step not in STEPS:
            raise Refused(f"{where}: step {step} is outside 0 to {STEPS[-1]}")
        if step in steps:
            raise Refused(f"{where}: step {step} is repeated for {point}")
        steps[step] = gm
    if not steps:
        raise Refused(f"{path}: no rows for {point}")
    one_of_each(steps, f"{path}, {point}")
    return steps


def main(arguments):
    if len(arguments) != 1:
        raise Refused("usage: tuning.py PREDICTED_CSV")
    folder = Path(environment("SIGNOFF_DIR"))
    process = environment("SIGNOFF_PROCESS")
    vdd = number(environment("SIGNOFF_VDD"), "SIGNOFF_VDD")
    temp = number(environment("SIGNOFF_TEMP"), "SIGNOFF_TEMP")

    simulation = simulated(folder)
    delay = delays(folder)
    prediction = predicted(Path(arguments[0]), process, vdd, temp)

    errors = {step: 100 * abs(simulation[step][1] - prediction[step]) / simulation[step][1] for step in STEPS}
    worst = max(STEPS, key=lambda step: errors[step])
    print(f"gm_error_pct = {errors[worst]:.6g}")
    print(f"gm_error_step = {worst}")
    print(f"delay_lower_ns = {delay['lower']:.6g}")
    print(f"delay_upper_ns = {delay['upper']:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except Refused as error:
        sys.exit(f"tuning: {error}; no gm_error_pct and no delays")
