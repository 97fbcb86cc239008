import dataclasses
import functools
import math

import numpy as np
from scipy.optimize import brentq, minimize_scalar

from .core import Miss, SizeError, choice, figure, number, positive, section, worst

FREQUENCY = 1e6  # Hz, of the pinch
REST = 1e5  # Hz, where C_M is read, as the port bench reads it
BAND = (1e4, 1e10)  # Hz, where the crossings are sought
BAND_POINTS = 25  # a decade
GREATEST_CP = 200e-12  # F
LEAST_CP = 0.1e-12  # F, the first nonzero C_P of the scans
SCAN_POINTS = 120  # of the C_P scans, log-spaced from LEAST_CP to GREATEST_CP
MARGIN_SLACK = 0.05  # degrees, the tolerance of the C_P solve
SIDES = {"a": "wn", "b": "wp"}  # driven terminal: the copy that carries its emulated current
EDGES = ("lower", "upper")


# TARGETS
@dataclasses.dataclass(frozen=True)
class Targets:
    r_el: float  # Ohm, the upper end of its range, where R_el C_z is longest
    c_a: float  # F, the port's own capacitance
    c_z_wire: float  # F, wiring at z beyond the devices
    phase_margin: float  # degrees, on both sides at both edges
    margin_error: float  # degrees by which the model's margin exceeded the port bench's at one point
    gain_margin: float  # dB
    pinch: float  # fraction, sin(arg C_port) at 1 MHz on both sides at both edges
    change: float  # fraction, the port's change over the window at the hottest temperature
    pinch_plan: str  # "budget" stops the sizer at a miss; "report" writes it beside the sizes

    @property
    def margin_target(self):
        """The phase margin that the model must show, raised where it was found optimistic."""
        return self.phase_margin + max(self.margin_error, 0.0)


def read_targets(table, path):
    loop = section(table, "loop", path)
    where = f"{path} [loop]"
    plan = choice(loop, "pinch_plan", where, ("budget", "report"))
    return Targets(
        r_el=1e3 * positive(loop, "r_el_kohm", where),
        c_a=1e-12 * positive(loop, "c_a_pf", where),
        c_z_wire=1e-15 * positive(loop, "c_z_wire_ff", where),
        phase_margin=positive(loop, "phase_margin_deg", where),
        margin_error=number(loop, "margin_error_deg", where),
        gain_margin=positive(loop, "gain_margin_db", where),
        pinch=1e-2 * positive(loop, "pinch_pct", where),
        change=1e-2 * positive(loop, "change_pct", where),
        pinch_plan=plan,
    )


# POLE MODEL
def band():
    decades = int(round(math.log10(BAND[1] / BAND[0])))
    return np.geomspace(*BAND, BAND_POINTS * decades + 1)


@dataclasses.dataclass(frozen=True)
class Path:
    """The emulated path at one point, state edge and driven side: C_M and its response H(s), with H(0) = 1."""

    c_m: float  # F
    r_el_c_z: float  # s
    ota: object  # callable: frequency -> G over G at rest, with z held
    conveyor: object  # callable: frequency -> (v_x/v_z, the driven side's copy over alpha)

    def response(self, frequency):
        s = 2j * math.pi * frequency
        follower, copy = self.conveyor(frequency)
        return self.ota(frequency) / (1 + s * self.r_el_c_z) * follower * copy

    @functools.cached_property
    def sampled(self):
        """H over the band; C_P only scales the loop, so the scans reuse it."""
        return np.array([self.response(frequency) for frequency in band()])

    @functools.cached_property
    def at_frequency(self):
        return self.response(FREQUENCY)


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
    value = path.at_frequency if frequency == FREQUENCY else path.response(frequency)
    return abs(math.sin(np.angle(c_fixed + path.c_m * value)))


def stability(loop):
    """The least phase margin over every crossing of |L| = 1 and the least gain margin over every crossing of the
    negative real axis, degrees and dB, of a loop sampled over the band.

    The phase is unwrapped from the bottom of the band, so a lag past 180 degrees reads as one, and the margin is
    180 less its magnitude, so a lead towards +180 degrees counts as a lag does. A loop that starts on the negative
    real axis is a negative capacitance and gets a margin of -180 degrees. Without a crossing of unit gain the phase
    margin is 180, and without one of the negative real axis the gain margin is infinite.
    """
    loop = np.asarray(loop)
    gain = np.abs(loop)
    if gain[-1] > 1:
        raise SizeError(f"the port loop's gain stays above one up to {BAND[1]:g} Hz")
    if loop[0].real <= 0:
        return -180.0, -math.inf
    level = np.log(gain)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    margins = [180.0]
    for index in np.flatnonzero((level[:-1] >= 0) != (level[1:] >= 0)):
        fraction = level[index] / (level[index] - level[index + 1])
        margins.append(180 - abs(phase[index] + fraction * (phase[index + 1] - phase[index])))
    turns = np.floor((phase + 180) / 360)
    gains = [math.inf]
    for index in np.flatnonzero(turns[:-1] != turns[1:]):
        axis = 360 * max(turns[index], turns[index + 1]) - 180
        fraction = (axis - phase[index]) / (phase[index + 1] - phase[index])
        gains.append(-20 / math.log(10) * (level[index] + fraction * (level[index + 1] - level[index])))
    return min(margins), min(gains)


def phase_margin(path, c_fixed):
    return stability(path.c_m * path.sampled / c_fixed)[0]


def gain_margin(path, c_fixed):
    return stability(path.c_m * path.sampled / c_fixed)[1]


def c_p_for(path, c_a, margin):
    """The least C_P above which the port loop keeps the phase margin. Every crossing counts, so the margin need
    not grow with C_P; the scan finds the last C_P that misses, and the solve refines the step above it."""
    def short(c_p):
        # A C_P so small that the gain stays above one across the band misses, as one with too little margin does.
        try:
            return phase_margin(path, c_a + c_p) - margin - MARGIN_SLACK / 2
        except SizeError:
            return -math.inf

    if short(GREATEST_CP) < 0:
        raise SizeError(f"budget phase_margin: no C_P up to {1e12 * GREATEST_CP:g} pF gives {margin:g} degrees")
    scan = np.concatenate([[0.0], np.geomspace(LEAST_CP, GREATEST_CP, SCAN_POINTS)])
    missing = [index for index, c_p in enumerate(scan) if short(c_p) < 0]
    if not missing:
        return 0.0
    last = missing[-1]
    return brentq(short, scan[last], scan[last + 1], xtol=1e-15)


# PORT LOOP
@dataclasses.dataclass
class Edge:
    point: object
    edge: str  # "upper" or "lower"
    side: str  # "a" (A driven, through wn) or "b" (B driven, through wp)
    path: Path
    margin: float  # degrees, with the chosen C_P
    gain: float  # dB, with the chosen C_P
    pinch: float  # fraction at 1 MHz, with the chosen C_P


@dataclasses.dataclass
class Change:
    point: object
    change: float  # fraction of C_port at the upper edge
    x: float  # C_M/C_port at the upper edge


@dataclasses.dataclass
class Result:
    c_p: float  # F, chosen from the trade
    c_p_least: float  # F, the least that gives the phase margin everywhere
    edges: list
    changes: list
    misses: list
    spans: dict = dataclasses.field(default_factory=dict)  # temperature: least and greatest x at the upper edge


def paths(ota_prediction, conveyor_prediction, targets, c1):
    """The emulated path at each edge of the state window and each driven side at one point."""
    c_z = conveyor_prediction.copies(FREQUENCY)[3]
    rest = conveyor_prediction.copies(REST)
    found = {}
    for side, copy in SIDES.items():
        index = 1 if copy == "wp" else 2
        alpha = abs(rest[index])

        def conveyor(frequency, index=index, alpha=alpha):
            solved = conveyor_prediction.copies(frequency)
            return solved[0], solved[index] / alpha

        for edge, step in (("lower", ota_prediction.steps[0]), ("upper", ota_prediction.steps[-1])):
            load = c_z + step.output + targets.c_z_wire
            found[side, edge] = Path(alpha * step.gm * targets.r_el * c1, targets.r_el * load, step.response, conveyor)
    return found


def changes(chosen, c_fixed):
    """The change of C_port over the whole window from the upper edge, (1 - 1/ratio) C_M/C_port, at each point at
    the hottest temperature, on side a."""
    hottest = max(point.temperature for point, _ in chosen)
    found = []
    for point, found_paths in chosen:
        if point.temperature != hottest:
            continue
        upper, lower = found_paths["a", "upper"].c_m, found_paths["a", "lower"].c_m
        found.append(Change(point, (upper - lower) / (c_fixed + upper), upper / (c_fixed + upper)))
    return found


def least_margins(targets, chosen, c_p):
    """The least margin of the pinch and change budgets with C_P, each as a fraction of its budget, with the
    entry that sets it."""
    fixed = targets.c_a + c_p
    pinches = [(pinch(path, fixed), point, key) for point, found in chosen for key, path in found.items()]
    top = max(pinches, key=lambda entry: entry[0])
    low = min(changes(chosen, fixed), key=lambda entry: entry.change)
    return {"pinch": ((targets.pinch - top[0]) / targets.pinch, top), "change": ((low.change - targets.change) / targets.change, low)}


def trade(targets, chosen, c_p_least):
    """C_P at or above c_p_least for the largest least margin of the pinch and change budgets. The pinch falls and
    the change falls as C_P grows, so the best lies where their margins meet or at the least C_P."""
    def least(c_p):
        return min(margin for margin, _ in least_margins(targets, chosen, c_p).values())

    if c_p_least >= GREATEST_CP:
        return c_p_least
    scan = np.geomspace(max(c_p_least, LEAST_CP), GREATEST_CP, SCAN_POINTS)
    if c_p_least < LEAST_CP:
        scan = np.concatenate([[c_p_least], scan])
    values = [least(c_p) for c_p in scan]
    best = int(np.argmax(values))
    low, high = scan[max(best - 1, 0)], scan[min(best + 1, len(scan) - 1)]
    if high > low:
        refined = minimize_scalar(lambda c_p: -least(c_p), bounds=(low, high), method="bounded", options={"xatol": 1e-16})
        if -refined.fun > values[best]:
            return float(refined.x)
    return float(scan[best])


def size(targets, ota_predictions, conveyor_predictions, c1):
    """C_P from the trade of pinch against change, never below what the phase margin needs on both sides at both
    edges, and every budget of the port loop judged with it."""
    by_point = {one.point: one for one in conveyor_predictions}
    chosen = [(one.point, paths(one, by_point[one.point], targets, c1)) for one in ota_predictions if one.point in by_point]
    if not chosen:
        raise SizeError("the port loop has no point at which both the OTA and the conveyor are predicted")
    c_p_least = max(c_p_for(path, targets.c_a, targets.margin_target) for _, found in chosen for path in found.values())
    c_p = trade(targets, chosen, c_p_least)
    fixed = targets.c_a + c_p
    edges = []
    for point, found in chosen:
        for (side, edge), path in found.items():
            margin, gain = stability(path.c_m * path.sampled / fixed)
            edges.append(Edge(point, edge, side, path, margin, gain, pinch(path, fixed)))
    found_changes = changes(chosen, fixed)
    result = Result(c_p, c_p_least, edges, found_changes, [], spans(chosen, fixed))
    result.misses = judge(targets, result)
    if targets.pinch_plan == "budget" and result.misses:
        raise SizeError(str(result.misses[0]))
    return result


def spans(chosen, c_fixed):
    """The least and greatest x = C_M/C_port at the upper edge on side a, by temperature."""
    found = {}
    for point, paths_at in chosen:
        upper = paths_at["a", "upper"].c_m
        found.setdefault(point.temperature, []).append(upper / (c_fixed + upper))
    return {temperature: (min(values), max(values)) for temperature, values in found.items()}


def judge(targets, result):
    """Every budget of the port loop that the chosen C_P misses, and which of them collide."""
    misses = []
    c_p = f"C_P of {1e12 * result.c_p:.2f} pF"

    least = worst(result.edges, lambda one: one.margin, "min")
    if least.margin < targets.margin_target - MARGIN_SLACK:
        misses.append(Miss("phase_margin", "loop", least.point, f"{least.margin:.1f} degrees on side {least.side} at the "
                           f"{least.edge} edge with {c_p}", f"at least {targets.margin_target:g} degrees"))
    low_gain = worst(result.edges, lambda one: one.gain, "min")
    if low_gain.gain < targets.gain_margin:
        misses.append(Miss("gain_margin", "loop", low_gain.point, f"{low_gain.gain:.2f} dB on side {low_gain.side} at the "
                           f"{low_gain.edge} edge with {c_p}", f"at least {targets.gain_margin:g} dB"))
    top = worst(result.edges, lambda one: one.pinch, "max")
    if top.pinch > targets.pinch:
        misses.append(Miss("pinch", "loop", top.point, f"{100 * top.pinch:.2f}% on side {top.side} at the {top.edge} edge "
                           f"with {c_p}", f"at most {100 * targets.pinch:g}%"))
    low = worst(result.changes, lambda one: one.change, "min")
    if low.change < targets.change:
        misses.append(Miss("change", "loop", low.point, f"{100 * low.change:.2f}% over the window with {c_p}",
                           f"at least {100 * targets.change:g}%"))

    missed = {miss.budget: miss for miss in misses}
    if "pinch" in missed and "change" in missed:
        misses.append(Miss("pinch and change collide", "loop", low.point, f"{c_p}, the trade's best, misses both, with the "
                           f"pinch worst at {top.point} and the change worst", "one C_P for both"))
    elif "change" in missed and result.c_p <= result.c_p_least * (1 + 1e-6):
        misses.append(Miss("phase_margin and change collide", "loop", low.point, f"{c_p}, the least for the phase margin, "
                           "leaves the change short", "one C_P for both"))
    return misses


def figures(result):
    found = {"c_p_pf": figure(1e12 * result.c_p), "c_p_least_pf": figure(1e12 * result.c_p_least)}
    for side in SIDES:
        chosen = [one for one in result.edges if one.side == side]
        top = worst(chosen, lambda one: one.pinch, "max")
        least = worst(chosen, lambda one: one.margin, "min")
        low_gain = worst(chosen, lambda one: one.gain, "min")
        found[f"pinch_{side}_pct_greatest"] = figure(100 * top.pinch, 3)
        found[f"pinch_{side}_at"] = f"{top.point}, {top.edge} edge"
        found[f"margin_{side}_deg_least"] = figure(least.margin, 3)
        found[f"margin_{side}_at"] = f"{least.point}, {least.edge} edge"
        found[f"gain_{side}_db_least"] = figure(low_gain.gain, 3) if math.isfinite(low_gain.gain) else "none"
        found[f"gain_{side}_at"] = f"{low_gain.point}, {low_gain.edge} edge"
        for edge in EDGES:
            at_edge = [one for one in chosen if one.edge == edge]
            found[f"pinch_{side}_pct_{edge}"] = [figure(100 * min(one.pinch for one in at_edge), 3),
                                                 figure(100 * max(one.pinch for one in at_edge), 3)]
    for edge in EDGES:
        at_edge = [one for one in result.edges if one.edge == edge and one.side == "a"]
        low, high = worst(at_edge, lambda one: one.path.c_m, "min"), worst(at_edge, lambda one: one.path.c_m, "max")
        found[f"c_m_pf_{edge}"] = [figure(1e12 * low.path.c_m), figure(1e12 * high.path.c_m)]
        found[f"c_m_{edge}_at"] = [str(low.point), str(high.point)]
    low = worst(result.changes, lambda one: one.change, "min")
    found["change_pct_least"] = figure(100 * low.change, 3)
    found["change_at"] = str(low.point)
    for temperature in (min(result.spans), max(result.spans)):
        found[f"x_upper_{temperature:g}c"] = [figure(value, 3) for value in result.spans[temperature]]
    found["unmet"] = [str(miss) for miss in result.misses]
    return found


def budget_margins(targets, result):
    """The least margin of each budget with the chosen C_P, in the budget's unit, with its worst point."""
    least = worst(result.edges, lambda one: one.margin, "min")
    top = worst(result.edges, lambda one: one.pinch, "max")
    low = worst(result.changes, lambda one: one.change, "min")
    return {
        "pinch_pct": {"margin": figure(100 * (targets.pinch - top.pinch), 3), "at": f"{top.point}, side {top.side}, {top.edge} edge"},
        "change_pct": {"margin": figure(100 * (low.change - targets.change), 3), "at": str(low.point)},
        "phase_margin_deg": {"margin": figure(least.margin - targets.margin_target, 3),
                             "at": f"{least.point}, side {least.side}, {least.edge} edge"},
    }
