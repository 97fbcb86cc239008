import dataclasses
import math
from fractions import Fraction
from pathlib import Path

from .. import luts, tomlfile
from ..design import CellSizes, Group
from .core import (SUPPLIES, UNIT, Miss, Point, SizeError, TYPICAL, candidates, choice, extremes, figure, group_lines, points, positive, section,
                   solve, table_lines, worst)

STEPS = 5  # state steps over the window: lower edge, quarter, middle, three quarters, upper edge
PLATEAU_DENSITY = 1e-8  # A/um, where the weak-inversion gm/ID is read


# TARGETS
@dataclasses.dataclass(frozen=True)
class Targets:
    ibias: float  # A
    peak_iz: float  # A
    capacity: float  # m I_mid/k over the peak i_z
    gm_ratio: float
    gm_ratio_mc: float  # least ratio over mismatch, at mismatch_sigmas below the least ratio of the points
    mismatch_sigmas: float
    supply: float  # A, the OTA's share with the state at the upper edge
    weak: float  # least gm/ID of tail and pair at the upper edge, as a fraction of the weak-inversion plateau
    offset: str  # "size" or "null"
    offset_sigma: float  # V
    null_range: float  # sigmas
    mirror_error: float  # greatest relative error of a copy
    lengths: dict  # group: candidate lengths, um
    ratios: tuple  # candidate m
    windows: tuple  # candidate k, as fractions
    replica_scales: tuple  # candidate multiples of the replica and source units
    corners: tuple = luts.CORNERS
    temperatures: tuple = luts.TEMPERATURES
    supplies: tuple = SUPPLIES


GROUPS = ("tail", "pair", "pmirror", "nmirror", "pbias", "nbias")


def load_targets(path):
    path = Path(path)
    return read_targets(tomlfile.read(path, SizeError, "targets"), path)


def read_targets(table, path):
    ota = section(table, "ota", path)
    where = f"{path} [ota]"
    offset = choice(ota, "offset", where, ("size", "null"))
    weak = positive(ota, "weak", where)
    if weak >= 1:
        raise SizeError(f"{where}: weak is a fraction of the plateau, below 1, not {weak}")
    lengths = ota.get("lengths")
    if not isinstance(lengths, dict) or sorted(lengths) != sorted(GROUPS):
        raise SizeError(f"{where}: lengths must give candidates for {', '.join(GROUPS)}")
    return Targets(
        ibias=1e-6 * positive(ota, "ibias_ua", where),
        peak_iz=1e-6 * positive(ota, "peak_iz_ua", where),
        capacity=positive(ota, "capacity", where),
        gm_ratio=positive(ota, "gm_ratio", where),
        gm_ratio_mc=positive(ota, "gm_ratio_mc", where),
        mismatch_sigmas=positive(ota, "mismatch_sigmas", where),
        supply=1e-6 * positive(ota, "supply_ua", where),
        weak=weak,
        offset=offset,
        offset_sigma=1e-3 * positive(ota, "offset_mv", where),
        null_range=positive(ota, "null_range", where),
        mirror_error=positive(ota, "mirror_error", where),
        lengths={group: candidates(lengths, group, f"{where} lengths") for group in GROUPS},
        ratios=candidates(ota, "ratios", where, int),
        windows=candidates(ota, "windows", where, str),
        replica_scales=candidates(ota, "replica_scales", where, int),
    )


# PREDICTION
@dataclasses.dataclass
class Step:
    vb: float  # V
    tail: float  # A
    gm: float  # S, i_z over v_p - v_n
    pair_gmid: float  # 1/V
    mirror_gmid: dict  # kind: gm/ID of the mirror inputs, 1/V
    supply: float  # A from VDD in the signal branches
    offset: float  # A into z at rest
    source: float  # V, the pair's common source
    errors: dict  # group: relative error of its copy
    poles: tuple = ()  # s, time constants of the mirror input nodes da, db and c
    output: float = 0.0  # F, of the output devices' drains at z


@dataclasses.dataclass
class Prediction:
    point: Point
    edges: tuple  # V_BL, V_B0, V_BH
    steps: list
    supply: float  # A from VDD, state at the upper edge
    errors: dict  # group: largest relative error of its copies over the steps
    m: float  # output mirror ratio

    @property
    def ratio(self):
        return self.steps[-1].gm / self.steps[0].gm

    @property
    def capacity(self):
        """Greatest current that the OTA can deliver into z at the lower edge, A."""
        return self.steps[0].tail * self.m

    @property
    def middle(self):
        return self.steps[STEPS // 2]


class Model:
    """The OTA's operating point and transconductance from the tables, at one corner, supply and temperature."""

    def __init__(self, sizes, tables, point, ibias):
        self.point = point
        self.vdd = point.vdd
        self.vref = point.vdd / 2
        self.ibias = ibias
        self.n = tables.table("nfet", point.corner, point.temperature)
        self.p = tables.table("pfet", point.corner, point.temperature)
        self.groups = {group.name: group for group in sizes.groups}
        if missing := [name for name in GROUPS if name not in self.groups]:
            raise SizeError(f"{sizes.source}: ota has no group {', '.join(missing)}")

    def units(self, group, device):
        return self.groups[group].members[device]

    def _id(self, table, group, device, vgs, vds, vsb=0.0):
        return self.units(group, device) * table.lookup("id", self.groups[group].l, vgs, vds, vsb)

    def _small(self, table, group, device, vgs, vds, vsb=0.0):
        count, l = self.units(group, device), self.groups[group].l
        return {quantity: count * table.lookup(quantity, l, vgs, vds, vsb) for quantity in ("id", "gm", "gds", "cgg", "cgd", "cdb")}

    def _diode(self, table, group, device, current):
        return solve(lambda v: self._id(table, group, device, v, v) - current, 0.0, self.vdd - 0.05, device)

    def line(self):
        """VSG of the PMOS bias line."""
        vgs = self._diode(self.n, "nbias", "MNI", self.ibias)
        line = solve(lambda v: self._id(self.n, "nbias", "MNS", vgs, v) - self._id(self.p, "pbias", "MPD", self.vdd - v, self.vdd - v),
                      0.05, self.vdd - 0.05, "the PMOS bias line")
        return self.vdd - line

    def bias(self):
        """The three replica voltages, the middle replica's current, the current from VDD and the copy errors."""
        vsg = self.line()
        reference = self._id(self.p, "pbias", "MPD", vsg, vsg)
        edges, currents = [], []
        for source, replica in (("MPL", "MRL"), ("MPM", "MRM"), ("MPH", "MRH")):
            edge = solve(lambda v: self._id(self.p, "pbias", source, vsg, self.vdd - v) - self._id(self.n, "tail", replica, v, v),
                          0.05, self.vdd - 0.05, f"replica {replica}")
            edges.append(edge)
            currents.append(self._id(self.p, "pbias", source, vsg, self.vdd - edge))
        sources = [self.units("pbias", name) for name in ("MPL", "MPM", "MPH")]
        errors = {
            "nbias": reference / (self.ibias * self.units("nbias", "MNS") / self.units("nbias", "MNI")) - 1,
            "pbias": max((current / (reference * count / self.units("pbias", "MPD")) - 1 for current, count in zip(currents, sources)), key=abs),
        }
        return tuple(edges), currents[1], reference + sum(currents), errors

    def state(self, vb, replica):
        """The OTA at one state voltage vb; at the middle, replica is the middle replica's current, for the tail's copy error."""
        def branch(source):
            tail = self._id(self.n, "tail", "MT", vb, source)
            return tail, self.vdd - self._diode(self.p, "pmirror", "MPA", tail / 2)

        def balance(source):
            tail, gate = branch(source)
            # Far past the root the mirror can pull the drains below the source; the pair then carries nothing.
            return 2 * self._id(self.n, "pair", "M1", self.vref - source, max(gate - source, 0.0), source) - tail

        source = solve(balance, 0.0, self.vref - 0.01, f"the pair's source at vb = {vb:.4f} V")
        tail, gate = branch(source)
        vsg = self.vdd - gate
        pair = self._small(self.n, "pair", "M1", self.vref - source, gate - source, source)
        diode = self._small(self.p, "pmirror", "MPA", vsg, vsg)
        out_a = self._small(self.p, "pmirror", "MPAO", vsg, self.vdd - self.vref)
        turn_gate = solve(lambda v: self._id(self.p, "pmirror", "MPBO", vsg, self.vdd - v) - self._id(self.n, "nmirror", "MNC", v, v),
                           0.05, self.vdd - 0.05, "MNC")
        out_b = self._small(self.p, "pmirror", "MPBO", vsg, self.vdd - turn_gate)
        turn = self._small(self.n, "nmirror", "MNC", turn_gate, turn_gate)
        out_c = self._small(self.n, "nmirror", "MNCO", turn_gate, self.vref)

        # The common source is an AC ground for a differential input, so each device takes half of it, and each
        # side's current reaches z through its mirrors.
        gain_a = out_a["gm"] / (diode["gm"] + diode["gds"] + pair["gds"])
        gain_b = out_b["gm"] / (diode["gm"] + diode["gds"] + pair["gds"])
        gain_c = out_c["gm"] / (turn["gm"] + turn["gds"] + out_b["gds"])
        ratio = self.units("pmirror", "MPAO") / self.units("pmirror", "MPA")
        errors = {
            "pmirror": max(out_a["id"] / (ratio * diode["id"]) - 1, out_b["id"] / (ratio * diode["id"]) - 1, key=abs),
            "nmirror": out_c["id"] / (turn["id"] * self.units("nmirror", "MNCO") / self.units("nmirror", "MNC")) - 1,
        }
        if replica is not None:
            errors["tail"] = tail / (replica * self.units("tail", "MT") / self.units("tail", "MRM")) - 1

        # Each mirror input node holds the gates on it, the drains into it and the pair's drain, against the
        # diode's gm; a drain with its far side held counts its gate-drain capacitance once.
        node_a = diode["cgg"] + out_a["cgg"] + diode["cdb"] + pair["cdb"] + pair["cgd"]
        node_c = turn["cgg"] + out_c["cgg"] + turn["cdb"] + out_b["cdb"] + out_b["cgd"]
        poles = (node_a / diode["gm"], node_a / diode["gm"], node_c / turn["gm"])
        return Step(vb, tail, pair["gm"] / 2 * (gain_a + gain_b * gain_c), pair["gm"] / pair["id"],
                    {"p": diode["gm"] / diode["id"], "n": turn["gm"] / turn["id"]},
                    2 * diode["id"] + out_a["id"] + out_b["id"], out_a["id"] - out_c["id"], source, errors, poles,
                    out_a["cdb"] + out_a["cgd"] + out_c["cdb"] + out_c["cgd"])

    def predict(self):
        edges, replica, bias_supply, errors = self.bias()
        low, middle, high = edges
        steps = [self.state(vb, replica if index == STEPS // 2 else None)
                 for index, vb in enumerate((low, (low + middle) / 2, middle, (middle + high) / 2, high))]
        for step in steps:
            for group, error in step.errors.items():
                errors[group] = max(errors.get(group, 0.0), error, key=abs)
        m = self.units("pmirror", "MPAO") / self.units("pmirror", "MPA")
        return Prediction(self.point, edges, steps, steps[-1].supply + bias_supply, errors, m)

    def window_sigma(self, mismatch, edges):
        """sigma of ln(I_H/I_L), the log of the window's current ratio, from the two edge replicas and their sources.

        MT, MPD and the bias input are common to both edges, and the pair and mirrors scale G at both edges nearly
        alike, so they leave the ratio.
        """
        vsg = self.line()
        total = 0.0
        for source, replica, edge in (("MPL", "MRL", edges[0]), ("MPH", "MRH", edges[2])):
            for table, group, device, vgs, vds in ((self.n, "tail", replica, edge, edge), (self.p, "pbias", source, vsg, self.vdd - edge)):
                chosen = self.groups[group]
                small = self._small(table, group, device, vgs, vds)
                w = chosen.w * chosen.members[device]
                total += (small["gm"] / small["id"] * mismatch.sigma_vt(chosen.kind, w, chosen.l)) ** 2
                total += mismatch.sigma_beta(chosen.kind, w, chosen.l) ** 2
        return math.sqrt(total)


def predict(sizes, tables, targets, chosen=None):
    return [Model(sizes, tables, point, targets.ibias).predict() for point in (chosen or points(targets))]


# OFFSET
def offset_sigma(sizes, mismatch, step):
    """sigma(v_os) at the input, V, of the pair and the three mirrors at one state step."""
    groups = {group.name: group for group in sizes.groups}

    def device(group, name, gmid):
        kind, w, l = groups[group].kind, groups[group].w * groups[group].members[name], groups[group].l
        return (gmid * mismatch.sigma_vt(kind, w, l)) ** 2 + mismatch.sigma_beta(kind, w, l) ** 2

    pair = device("pair", "M1", step.pair_gmid) + device("pair", "M2", step.pair_gmid)
    mirrors = sum(device("pmirror", name, step.mirror_gmid["p"]) for name in ("MPA", "MPAO", "MPB", "MPBO"))
    mirrors += device("nmirror", "MNC", step.mirror_gmid["n"]) + device("nmirror", "MNCO", step.mirror_gmid["n"])
    return math.sqrt(pair + mirrors) / step.pair_gmid


# BUDGETS
def judge(targets, predictions):
    """Every budget that the predictions miss, mirror errors first."""
    misses = []
    for group in ("tail", "pmirror", "nmirror", "pbias", "nbias"):
        chosen = worst(predictions, lambda one: abs(one.errors[group]), "max")
        if abs(chosen.errors[group]) > targets.mirror_error:
            misses.append(Miss("mirror_error", group, chosen.point, f"{100 * chosen.errors[group]:+.2f}%",
                               f"{100 * targets.mirror_error:g}%"))
    chosen = worst(predictions, lambda one: one.ratio, "min")
    if chosen.ratio < targets.gm_ratio:
        misses.append(Miss("gm_ratio", "tail", chosen.point, f"{chosen.ratio:.4f}", f"at least {targets.gm_ratio:g}"))
    chosen = worst(predictions, lambda one: one.capacity, "min")
    if chosen.capacity < targets.capacity * targets.peak_iz:
        misses.append(Miss("capacity", "tail", chosen.point, f"m I_mid/k of {1e6 * chosen.capacity:.2f} uA",
                           f"at least {targets.capacity:g} x {1e6 * targets.peak_iz:g} uA of peak i_z"))
    chosen = worst(predictions, lambda one: one.supply, "max")
    if chosen.supply > targets.supply:
        misses.append(Miss("supply", "pmirror", chosen.point, f"{1e6 * chosen.supply:.2f} uA from VDD at the upper edge",
                           f"at most {1e6 * targets.supply:g} uA"))
    return misses


def judge_window(targets, least, sigma):
    """The miss of the least ratio over mismatch: the least ratio of the points, mismatch_sigmas of sigma below."""
    reach = least.ratio * math.exp(-targets.mismatch_sigmas * sigma)
    if reach < targets.gm_ratio_mc:
        return Miss("gm_ratio_mc", "tail", least.point, f"{reach:.4f} ({least.ratio:.4f} less {targets.mismatch_sigmas:g} "
                    f"sigma of {100 * sigma:.2f}%)", f"at least {targets.gm_ratio_mc:g}")
    return None


def window_sigma(sizes, tables, mismatch, targets, predictions):
    """sigma of the log of the window's current ratio at the typical point, where the mismatch fit was made."""
    typical = next((one for one in predictions if one.point == TYPICAL), None)
    if typical is None:
        raise SizeError(f"the window's mismatch is predicted at {TYPICAL}, which the points leave out")
    return Model(sizes, tables, TYPICAL, targets.ibias).window_sigma(mismatch, typical.edges)


def judge_offset(targets, sizes, mismatch, predictions):
    """sigma(v_os) and the systematic offset at the middle of the window, V, and the miss if the plan sizes for it."""
    # The mismatch fit is made at tt and 27 C only.
    typical = next((one for one in predictions if one.point == TYPICAL), None)
    if typical is None:
        raise SizeError(f"the offset is predicted at {TYPICAL}, which the points leave out")
    sigma = offset_sigma(sizes, mismatch, typical.middle)
    chosen = worst(predictions, lambda one: abs(one.middle.offset / one.middle.gm), "max")
    systematic = chosen.middle.offset / chosen.middle.gm
    miss = None
    if targets.offset == "size" and max(sigma, abs(systematic)) > targets.offset_sigma:
        value = f"sigma(v_os) {1e3 * sigma:.3f} mV, systematic {1e3 * systematic:+.3f} mV"
        miss = Miss("offset", "pair", chosen.point if abs(systematic) > sigma else typical.point, value,
                    f"at most {1e3 * targets.offset_sigma:g} mV each")
    return sigma, systematic, chosen.point, miss

# GROUPS
MIRROR_INPUT = 2  # units of each PMOS mirror input
MIDDLE_REPLICA = 2  # units of the middle replica and of its source
BIAS_INPUT = 2  # units of the IBIAS diode
TAIL_DRAIN = 0.5  # V, the tail's VDS when its weak-inversion limit is read
PAIR_DRAIN, PAIR_SOURCE = 1.2, 0.6  # V, the pair's VDS and VSB when its limit is read
MOST_UNITS = 400  # of one device
BIAS_FLOOR = 0.85  # least replica unit current, as a fraction of the weak-inversion limit


def weak_limit(tables, targets, l, vds, vsb):
    """Greatest nfet ID/W, A/um, at which gm/ID is still weak x its weak-inversion plateau, least over the tables."""
    least = math.inf
    for corner in targets.corners:
        for temperature in targets.temperatures:
            table = tables.table("nfet", corner, temperature)
            plateau = table.at_density(PLATEAU_DENSITY, l, vds, vsb)
            edge = table.at_gmid(targets.weak * plateau["gm"] / plateau["id"], l, vds, vsb)
            least = min(least, edge["id"] / table.width)
    return least


def _even(value):
    return max(2, 2 * math.ceil(value / 2 - 1e-9))


def _window(k):
    """Replica and source units of the two edges for k = p/q, at most one of them odd."""
    p, q = k.numerator, k.denominator
    if p % 2 and q % 2:
        p, q = 2 * p, 2 * q
    return p, q


def _bias(targets, unit_current):
    """MNS and MPD units for a replica unit current of 85 to 100% of unit_current, with the fewest units."""
    found = []
    for mirror in range(1, 5):
        for line in range(2, 81, 2):
            current = targets.ibias * mirror / (BIAS_INPUT * line)
            if BIAS_FLOOR * unit_current <= current <= unit_current:
                found.append((mirror + line, -current, mirror, line))
    if not found:
        raise SizeError(f"budget weak_inversion: group pbias: a replica unit current of {1e9 * unit_current:.1f} nA "
                        f"cannot be divided from IBIAS")
    _, current, mirror, line = min(found)
    return -current, mirror, line


@dataclasses.dataclass
class Choice:
    window: int = 0  # index of k among the candidates
    ratio: int = 0  # index of m
    lengths: dict = None  # group: index of its length
    extra: int = 0  # tail units beyond the nominal count
    scale: int = 0  # index of the replica scale

    def k(self, targets):
        return targets.windows[self.window]

    def m(self, targets):
        return targets.ratios[self.ratio]

    def s(self, targets):
        return targets.replica_scales[self.scale]


def groups(targets, tables, choice):
    """The OTA's device groups for one choice of k, m, lengths and added tail units."""
    lengths = {group: targets.lengths[group][index] for group, index in choice.lengths.items()}
    k, m = choice.k(targets), choice.m(targets)
    top = weak_limit(tables, targets, lengths["tail"], TAIL_DRAIN, 0.0)
    unit_current, source, line = _bias(targets, top / float(k) * UNIT)
    p, q = _window(k)
    scale = choice.s(targets)
    p, q, middle_replica = scale * p, scale * q, scale * MIDDLE_REPLICA
    tail = _even(targets.capacity * targets.peak_iz * float(k) / (m * unit_current)) + choice.extra
    middle = tail * unit_current
    pair = _even(float(k) * middle / 2 / (UNIT * weak_limit(tables, targets, lengths["pair"], PAIR_DRAIN, PAIR_SOURCE)))
    output = m * MIRROR_INPUT
    turn = _even(output / 2)
    for name, count in (("tail", tail), ("pair", pair), ("pmirror", output)):
        if count > MOST_UNITS:
            raise SizeError(f"budget area: group {name}: {count} units of one device, against at most {MOST_UNITS}")

    def group(name, kind, members, rail):
        return Group(name, kind, UNIT, lengths[name], rail, members)

    return CellSizes("ota", [
        group("tail", "nfet", {"MT": tail, "MRL": p, "MRM": middle_replica, "MRH": q}, "VSS"),
        group("pair", "nfet", {"M1": pair, "M2": pair}, "VSS"),
        group("pmirror", "pfet", {"MPA": MIRROR_INPUT, "MPAO": output, "MPB": MIRROR_INPUT, "MPBO": output}, "VDD"),
        group("nmirror", "nfet", {"MNC": turn, "MNCO": turn}, "VSS"),
        group("pbias", "pfet", {"MPD": line, "MPL": q, "MPM": middle_replica, "MPH": p}, "VDD"),
        group("nbias", "nfet", {"MNI": BIAS_INPUT, "MNS": source}, "VSS"),
    ], source="sizer")


# SEARCH
@dataclasses.dataclass
class Result:
    sizes: CellSizes
    predictions: list
    choice: Choice
    k: Fraction
    m: int
    sigma: float  # V
    systematic: float  # V
    systematic_point: Point
    window_sigma: float  # of ln(I_H/I_L)
    attempts: list  # one line for each design tried


def size(targets, tables, mismatch, log=None):
    choice = Choice(lengths={group: 0 for group in GROUPS})
    attempts = []
    while True:
        sizes = groups(targets, tables, choice)
        predictions = predict(sizes, tables, targets, extremes(targets))
        misses = judge(targets, predictions)
        if not misses:
            predictions = predict(sizes, tables, targets)
            misses = judge(targets, predictions)
        spread = None
        if not misses:
            spread = window_sigma(sizes, tables, mismatch, targets, predictions)
            miss = judge_window(targets, worst(predictions, lambda one: one.ratio, "min"), spread)
            misses = [miss] if miss else []
        k, m = choice.k(targets), choice.m(targets)
        summary = (f"k {k}, m {m}, replicas x{choice.s(targets)}, lengths " + " ".join(f"{group.name} {group.l:g}" for group in sizes.groups)
                   + f", tail {sizes.groups[0].members['MT']} units: " + ("; ".join(map(str, misses)) or "all budgets met"))
        attempts.append(summary)
        if log:
            log(summary)
        if not misses:
            sigma, systematic, where, miss = judge_offset(targets, sizes, mismatch, predictions)
            if miss:
                raise SizeError(str(miss))
            return Result(sizes, predictions, choice, k, m, sigma, systematic, where, spread, attempts)

        # Each miss has its own remedy; a miss with none left stops the sizer. Every mirror that misses is
        # lengthened at once, because the other budgets are judged again after it.
        mirrors = [miss for miss in misses if miss.budget == "mirror_error"]
        for miss in mirrors:
            if choice.lengths[miss.group] + 1 == len(targets.lengths[miss.group]):
                raise SizeError(f"{miss}; no candidate length is left")
            choice.lengths[miss.group] += 1
        miss = misses[0]
        if mirrors:
            continue
        if miss.budget == "gm_ratio" and choice.window + 1 < len(targets.windows):
            choice.window += 1
            choice.ratio, choice.extra = 0, 0
        elif miss.budget == "capacity" and choice.extra < MOST_UNITS:
            short = targets.capacity * targets.peak_iz / min(one.capacity for one in predictions) - 1
            choice.extra += _even(short * sizes.groups[0].members["MT"])
        elif miss.budget == "supply" and choice.ratio + 1 < len(targets.ratios):
            choice.ratio += 1
            choice.extra = 0
        elif miss.budget == "gm_ratio_mc" and choice.scale + 1 < len(targets.replica_scales):
            choice.scale += 1
        else:
            raise SizeError(f"{miss}; no size meets it")


# OUTPUT
def figures(targets, result):
    """The predicted figures beside the sizes, each with its worst point."""
    predictions = result.predictions

    def worst_of(chosen, sense):
        one = worst(predictions, chosen, sense)
        return one, str(one.point)

    ratio, ratio_at = worst_of(lambda one: one.ratio, "min")
    capacity, capacity_at = worst_of(lambda one: one.capacity, "min")
    supply, supply_at = worst_of(lambda one: one.supply, "max")
    middle = [one.middle.tail for one in predictions]
    slopes = {}
    for temperature in targets.temperatures:
        chosen = [one for one in predictions if one.point.temperature == temperature]
        values = [math.log(one.steps[-1].gm / one.steps[0].gm) / (one.edges[2] - one.edges[0]) for one in chosen]
        slopes[f"{temperature:g}"] = [figure(min(values), 3), figure(max(values), 3)]
    null = abs(result.systematic) + targets.null_range * result.sigma
    found = {
        "k": str(result.k),
        "m": result.m,
        "i_mid_ua": [figure(1e6 * min(middle)), figure(1e6 * max(middle))],
        "gm_ratio_least": figure(ratio.ratio),
        "gm_ratio_at": ratio_at,
        "replica_scale": result.choice.s(targets),
        "gm_ratio_sigma_pct": figure(100 * result.window_sigma, 3),
        "gm_ratio_mc_least": figure(ratio.ratio * math.exp(-targets.mismatch_sigmas * result.window_sigma)),
        "capacity_ua_least": figure(1e6 * capacity.capacity),
        "capacity_at": capacity_at,
        "supply_ua_greatest": figure(1e6 * supply.supply),
        "supply_at": supply_at,
        "gm_us_range": [figure(1e6 * min(one.steps[0].gm for one in predictions)),
                        figure(1e6 * max(one.steps[-1].gm for one in predictions))],
        "s_per_v": slopes,
        "offset_sigma_mv": figure(1e3 * result.sigma, 3),
        "offset_systematic_mv": figure(1e3 * result.systematic, 3),
        "offset_systematic_at": str(result.systematic_point),
        "offset_plan": targets.offset,
    }
    if targets.offset == "null":
        found["null_range_mv"] = figure(1e3 * null, 3)
    return found


def lines(targets, result):
    """The [ota] section of sizes.toml."""
    found = ["[ota]", f'note = "sized by filmek size: k = {result.k}, m = {result.m}"', ""]
    for group in result.sizes.groups:
        found += group_lines("ota", group)
    return found + table_lines("ota.predicted", figures(targets, result))


PREDICTED = ("corner", "vdd", "temp", "step", "vb_v", "itail_ua", "gm_us", "pair_gmid")


def predicted_text(predictions):
    lines = [",".join(PREDICTED)]
    for one in predictions:
        for index, step in enumerate(one.steps):
            lines.append(f"{one.point.corner},{one.point.vdd:g},{one.point.temperature:g},{index},{step.vb:.6f},"
                         f"{1e6 * step.tail:.6g},{1e6 * step.gm:.6g},{step.pair_gmid:.4f}")
    return "\n".join(lines) + "\n"
