import dataclasses
import math

import numpy as np
from scipy.optimize import brentq

from .core import Miss, SizeError, choice, figure, positive, section, worst

FREQUENCY = 1e6  # Hz, of the pinch
MARGIN_BAND = (1e4, 1e10)  # Hz, where the crossover is sought
MARGIN_POINTS = 25  # a decade
GREATEST_CP = 200e-12  # F
MARGIN_SLACK = 0.05  # degrees, the tolerance of the C_P solve


# TARGETS
@dataclasses.dataclass(frozen=True)
class Targets:
    r_el: float  # Ohm, the upper end of its range, where R_el C_z is longest
    c_a: float  # F, the port's own capacitance
    c_z_wire: float  # F, wiring at z beyond the devices
    phase_margin: float  # degrees, with the state at the upper edge
    pinch: float  # fraction, 100 sin(arg C_port) at 1 MHz at either edge
    pinch_plan: str  # "budget" stops the sizer at a miss; "report" writes it beside the sizes


def read_targets(table, path):
    loop = section(table, "loop", path)
    where = f"{path} [loop]"
    plan = choice(loop, "pinch_plan", where, ("budget", "report"))
    return Targets(
        r_el=1e3 * positive(loop, "r_el_kohm", where),
        c_a=1e-12 * positive(loop, "c_a_pf", where),
        c_z_wire=1e-15 * positive(loop, "c_z_wire_ff", where),
        phase_margin=positive(loop, "phase_margin_deg", where),
        pinch=1e-2 * positive(loop, "pinch_pct", where),
        pinch_plan=plan,
    )


# POLE MODEL
@dataclasses.dataclass(frozen=True)
class Path:
    """The emulated path at one point and state edge: C_M and its response H(s), with H(0) = 1."""

    c_m: float  # F
    r_el_c_z: float  # s
    ota: object  # callable: frequency -> G over G at rest, with z held
    conveyor: object  # callable: frequency -> (v_x/v_z, i_wp/i_x / alpha_p)

    def response(self, frequency):
        s = 2j * math.pi * frequency
        follower, copy = self.conveyor(frequency)
        return self.ota(frequency) / (1 + s * self.r_el_c_z) * follower * copy


def mirrors(poles):
    """G over G at rest for three mirror poles alone, of the nodes da, db and c: half of G reaches z through MPA's
    mirror and half through MPB's and the turned NMOS mirror."""
    a, b, c = poles

    def response(frequency):
        s = 2j * math.pi * frequency
        return (1 / (1 + s * a) + 1 / ((1 + s * b) * (1 + s * c))) / 2
    return response


def port(path, c_fixed, frequency):
    """C_port(jw) = C_A + C_P + C_M H(jw)."""
    return c_fixed + path.c_m * path.response(frequency)


def pinch(path, c_fixed, frequency=FREQUENCY):
    """v_AB at zero charge over its peak under a sine current drive: |sin(arg C_port)|."""
    return abs(math.sin(np.angle(port(path, c_fixed, frequency))))


def phase_margin(path, c_fixed):
    """Phase margin of the loop C_M H(s) / (C_A + C_P), degrees, at its first unity-gain crossing; infinite where
    its gain never reaches one. The phase is unwrapped from the bottom of the band, so a lag past 180 degrees
    reads as one."""
    frequencies = np.geomspace(*MARGIN_BAND, MARGIN_POINTS * int(round(math.log10(MARGIN_BAND[1] / MARGIN_BAND[0]))) + 1)
    loop = np.array([path.c_m * path.response(frequency) / c_fixed for frequency in frequencies])
    gain = np.abs(loop)
    if gain[0] <= 1:
        return math.inf
    below = np.flatnonzero(gain <= 1)
    if not below.size:
        raise SizeError(f"the port loop's gain stays above one up to {MARGIN_BAND[1]:g} Hz")
    index = int(below[0])
    phase = np.unwrap(np.angle(loop))
    # interpolated in log gain between the grid points on either side of the crossing
    fraction = math.log(gain[index - 1]) / (math.log(gain[index - 1]) - math.log(gain[index]))
    crossing = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return 180 + math.degrees(crossing)


def c_p_for(path, c_a, margin):
    """The least C_P that gives the port loop the phase margin."""
    if phase_margin(path, c_a) >= margin:
        return 0.0
    if phase_margin(path, c_a + GREATEST_CP) < margin:
        raise SizeError(f"budget phase_margin: no C_P up to {1e12 * GREATEST_CP:g} pF gives {margin:g} degrees")
    return brentq(lambda c_p: phase_margin(path, c_a + c_p) - margin - MARGIN_SLACK / 2, 0.0, GREATEST_CP, xtol=1e-15)


# PORT LOOP
@dataclasses.dataclass
class Edge:
    point: object
    edge: str  # "upper" or "lower"
    path: Path
    margin: float  # degrees, with the chosen C_P
    pinch: float  # fraction at 1 MHz, with the chosen C_P


@dataclasses.dataclass
class Result:
    c_p: float  # F, the least that gives the phase margin at every point with the state at the upper edge
    edges: list
    misses: list


def paths(ota_prediction, conveyor_prediction, targets, c1):
    """The emulated path at the lower and upper edges of the state window at one point."""
    alpha = abs(conveyor_prediction.follower(FREQUENCY)[1])

    def conveyor(frequency):
        follower, copy, _ = conveyor_prediction.follower(frequency)
        return follower, copy / alpha

    c_z_conveyor = conveyor_prediction.follower(FREQUENCY)[2]
    found = {}
    for edge, step in (("lower", ota_prediction.steps[0]), ("upper", ota_prediction.steps[-1])):
        c_z = c_z_conveyor + step.output + targets.c_z_wire
        found[edge] = Path(alpha * step.gm * targets.r_el * c1, targets.r_el * c_z, step.response, conveyor)
    return found


def size(targets, ota_predictions, conveyor_predictions, c1):
    """C_P for the phase margin with the state at the upper edge at every point, and the pinch at both edges."""
    by_point = {one.point: one for one in conveyor_predictions}
    chosen = [(one.point, paths(one, by_point[one.point], targets, c1)) for one in ota_predictions if one.point in by_point]
    if not chosen:
        raise SizeError("the port loop has no point at which both the OTA and the conveyor are predicted")
    c_p = max(c_p_for(found["upper"], targets.c_a, targets.phase_margin) for _, found in chosen)
    fixed = targets.c_a + c_p
    edges = [Edge(point, edge, found[edge], phase_margin(found[edge], fixed), pinch(found[edge], fixed))
             for point, found in chosen for edge in ("lower", "upper")]
    misses = []
    least = worst(edges, lambda one: one.margin, "min")
    if least.margin < targets.phase_margin - MARGIN_SLACK:
        misses.append(Miss("phase_margin", "loop", least.point, f"{least.margin:.1f} degrees at the {least.edge} edge",
                           f"at least {targets.phase_margin:g} degrees"))
    top = worst(edges, lambda one: one.pinch, "max")
    if top.pinch > targets.pinch:
        misses.append(Miss("pinch", "loop", top.point, f"{100 * top.pinch:.2f}% at the {top.edge} edge with C_P of "
                           f"{1e12 * c_p:.2f} pF", f"at most {100 * targets.pinch:g}%"))
    if targets.pinch_plan == "budget" and misses:
        raise SizeError(str(misses[0]))
    return Result(c_p, edges, misses)


def figures(result):
    top = worst(result.edges, lambda one: one.pinch, "max")
    least = worst(result.edges, lambda one: one.margin, "min")
    found = {
        "c_p_pf": figure(1e12 * result.c_p),
        "pinch_pct_greatest": figure(100 * top.pinch, 3),
        "pinch_at": f"{top.point}, {top.edge} edge",
        "phase_margin_deg_least": figure(least.margin, 3),
        "phase_margin_at": f"{least.point}, {least.edge} edge",
    }
    for edge in ("lower", "upper"):
        chosen = [one for one in result.edges if one.edge == edge]
        found[f"c_m_pf_{edge}"] = [figure(1e12 * min(one.path.c_m for one in chosen)), figure(1e12 * max(one.path.c_m for one in chosen))]
        found[f"pinch_pct_{edge}"] = [figure(100 * min(one.pinch for one in chosen), 3), figure(100 * max(one.pinch for one in chosen), 3)]
    found["unmet"] = [str(miss) for miss in result.misses]
    return found
