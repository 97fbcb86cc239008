import dataclasses
import math
from fractions import Fraction
from pathlib import Path

import numpy as np

from .. import luts, tomlfile
from ..design import CellSizes, Group
from .core import (SUPPLIES, UNIT, Miss, Point, SizeError, TYPICAL, candidates, choice, extremes, figure, group_lines, points, positive, section,
                   solve, table_lines, worst)
from .network import STAMPED, Network, stamp, wiring

STEPS = 5  # state steps over the window: lower edge, quarter, middle, three quarters, upper edge
PLATEAU_DENSITY = 1e-8  # A/um, where the weak-inversion gm/ID is read
DELAY_FREQUENCY = 1e6  # Hz, where the delay of G is read, as the port loop's pinch is
REFERENCE_FREQUENCY = 1e3  # Hz, where the phase of G is taken as its phase at rest, as the tuning bench reads G
DRIVE = {"p": 0.5, "n": -0.5, "z": 0.0, "vb": 0.0}  # V, the tuning bench's input; z is held, as the bench holds it
SIGNAL = ("MT", "M1", "M2", "MPA", "MPAO", "MPB", "MPBO", "MNC", "MNCO")  # devices on the nodes t, da, db and c
REPORTABLE = ("delay_upper", "delay_lower")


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
    delay_upper: float  # s, of G at 1 MHz with the state at the upper edge
    delay_lower: float  # s, at the lower edge
    reported: tuple  # budgets written beside the sizes when missed; any other miss stops the sizer
    weak: float  # least gm/ID of tail and pair at the upper edge, as a fraction of the weak-inversion plateau
    offset: str  # "size" or "null"
    offset_sigma: float  # V
    null_range: float  # sigmas
    null_reach: float  # V, the greatest systematic offset and null_range sigmas that the input null reaches
    bias_error: float  # greatest relative error of a copy in the tail and bias groups
    wire: float  # F/um of routed metal
    junction: float  # F of the drain or source diffusion of 4 um of finger, which the tables leave out
    lengths: dict  # group: candidate lengths, um
    ratios: tuple  # candidate m
    mirror_inputs: tuple  # candidate units of each PMOS mirror input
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
    reported = ota.get("reported")
    if not isinstance(reported, list) or any(budget not in REPORTABLE for budget in reported):
        raise SizeError(f"{where}: reported must list budgets among {', '.join(REPORTABLE)}, not {reported!r}")
    return Targets(
        ibias=1e-6 * positive(ota, "ibias_ua", where),
        peak_iz=1e-6 * positive(ota, "peak_iz_ua", where),
        capacity=positive(ota, "capacity", where),
        gm_ratio=positive(ota, "gm_ratio", where),
        gm_ratio_mc=positive(ota, "gm_ratio_mc", where),
        mismatch_sigmas=positive(ota, "mismatch_sigmas", where),
        supply=1e-6 * positive(ota, "supply_ua", where),
        delay_upper=1e-9 * positive(ota, "delay_upper_ns", where),
        delay_lower=1e-9 * positive(ota, "delay_lower_ns", where),
        reported=tuple(reported),
        weak=weak,
        offset=offset,
        offset_sigma=1e-3 * positive(ota, "offset_mv", where),
        null_range=positive(ota, "null_range", where),
        null_reach=1e-3 * positive(ota, "null_reach_mv", where),
        bias_error=positive(ota, "bias_error", where),
        wire=1e-15 * positive(ota, "wire_ff_per_um", where),
        junction=1e-15 * positive(ota, "junction_ff", where),
        lengths={group: candidates(lengths, group, f"{where} lengths") for group in GROUPS},
        ratios=candidates(ota, "ratios", where, int),
        mirror_inputs=candidates(ota, "mirror_inputs", where, int),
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
    output: float = 0.0  # F, of the output devices' drains at z
    delay: float = 0.0  # s, of G at 1 MHz behind G at rest; a lead is negative
    network: Network = None  # of the signal path, for G at any frequency
    solved: dict = dataclasses.field(default_factory=dict, repr=False, compare=False)  # frequency: G

    def transfer(self, frequency):
        """G = i_z / (v_p - v_n) at one frequency, S, with z held as the tuning bench holds it."""
        if self.network is None:
            raise SizeError(f"the OTA's G at vb = {self.vb:.4f} V has no small-signal network")
        if frequency not in self.solved:
            _, delivered = self.network.solve(frequency, DRIVE)
            self.solved[frequency] = delivered["z"] / (DRIVE["p"] - DRIVE["n"])
        return self.solved[frequency]

    def response(self, frequency):
        """G at one frequency over G at rest."""
        return self.transfer(frequency) / self.transfer(REFERENCE_FREQUENCY)


def delay_of(response, frequency):
    """The delay of a response against its value at rest, s: its phase lag over the angular frequency, so a lead
    reads as a negative delay."""
    return -float(np.angle(response)) / (2 * math.pi * frequency)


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

    @property
    def delay_lower(self):
        return self.steps[0].delay

    @property
    def delay_upper(self):
        return self.steps[-1].delay


class Model:
    """The OTA's operating point and transconductance from the tables, at one corner, supply and temperature."""

    def __init__(self, sizes, tables, point, ibias, parasitics=None):
        """parasitics, where given, is the routed metal of each net (um), its capacitance (F/um) and the
        diffusion of a unit's drain or source (F), as (lengths, wire, junction)."""
        self.sizes = sizes
        self.parasitics = parasitics or ({}, 0.0, 0.0)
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

    def _full(self, table, group, device, vgs, vds, vsb=0.0):
        """Every small-signal quantity that a network stamp needs, for all of the device's units."""
        point = {quantity: table.lookup(quantity, self.groups[group].l, vgs, vds, vsb) for quantity in STAMPED}
        return stamp(point, self.units(group, device))

    def network(self, voltages):
        """The small-signal network of the signal path at one state, with each unit's diffusion and the routed metal."""
        lengths, wire, junction = self.parasitics
        network = Network()
        for name in SIGNAL:
            device = self.sizes.circuit.devices[name]
            group = self.sizes.group_of(name)
            table = self.n if group.kind == "nfet" else self.p
            d, g, s, b = (voltages[device.net(terminal)] for terminal in "dgsb")
            vgs, vds, vsb = (g - s, d - s, s - b) if group.kind == "nfet" else (s - g, s - d, b - s)
            if vds < 0:
                raise SizeError(f"{name} has its drain past its source at {self.point}")
            network.transistor({terminal: device.net(terminal) for terminal in "dgsb"},
                               self._full(table, group.name, name, vgs, vds, min(max(vsb, 0.0), float(table.vsb[-1]))))
            for terminal in "ds":
                network.capacitance(device.net(terminal), device.net("b"), group.members[name] * junction)
        for net, length in lengths.items():
            if net in network.nodes:
                network.capacitance(net, "VSS", wire * length)
        return network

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
        voltages = {"VSS": 0.0, "VDD": self.vdd, "p": self.vref, "n": self.vref, "z": self.vref, "vb": vb, "t": source,
                    "da": gate, "db": gate, "c": turn_gate}
        network = self.network(voltages)
        step = Step(vb, tail, pair["gm"] / 2 * (gain_a + gain_b * gain_c), pair["gm"] / pair["id"],
                    {"p": diode["gm"] / diode["id"], "n": turn["gm"] / turn["id"]},
                    2 * diode["id"] + out_a["id"] + out_b["id"], out_a["id"] - out_c["id"], source, errors,
                    out_a["cdb"] + out_a["cgd"] + out_c["cdb"] + out_c["cgd"], network=network)
        step.delay = delay_of(step.response(DELAY_FREQUENCY), DELAY_FREQUENCY)
        return step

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


def predict(sizes, tables, targets, chosen=None, lengths=None):
    """The OTA at each chosen point, with the routed metal of the tiler's plan unless lengths are given."""
    parasitics = (wiring(sizes) if lengths is None else lengths, targets.wire, targets.junction)
    return [Model(sizes, tables, point, targets.ibias, parasitics).predict() for point in (chosen or points(targets))]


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
BIAS_GROUPS = ("tail", "pbias", "nbias")  # copies that set currents, not G's path


def judge(targets, predictions):
    """Every budget that the predictions miss, the delay budgets first."""
    misses = []
    for budget, edge, limit in (("delay_upper", "upper", targets.delay_upper), ("delay_lower", "lower", targets.delay_lower)):
        chosen = worst(predictions, lambda one: getattr(one, f"delay_{edge}"), "max")
        value = getattr(chosen, f"delay_{edge}")
        if value > limit:
            misses.append(Miss(budget, "pmirror", chosen.point, f"{1e9 * value:.3f} ns at the {edge} edge", f"at most {1e9 * limit:g} ns"))
    for group in BIAS_GROUPS:
        chosen = worst(predictions, lambda one: abs(one.errors[group]), "max")
        if abs(chosen.errors[group]) > targets.bias_error:
            misses.append(Miss("bias_error", group, chosen.point, f"{100 * chosen.errors[group]:+.2f}%",
                               f"{100 * targets.bias_error:g}%"))
    # capacity before the ratio, since its remedy, a few more tail units, is the cheaper
    chosen = worst(predictions, lambda one: one.capacity, "min")
    if chosen.capacity < targets.capacity * targets.peak_iz:
        misses.append(Miss("capacity", "tail", chosen.point, f"m I_mid/k of {1e6 * chosen.capacity:.2f} uA",
                           f"at least {targets.capacity:g} x {1e6 * targets.peak_iz:g} uA of peak i_z"))
    chosen = worst(predictions, lambda one: one.ratio, "min")
    if chosen.ratio < targets.gm_ratio:
        misses.append(Miss("gm_ratio", "tail", chosen.point, f"{chosen.ratio:.4f}", f"at least {targets.gm_ratio:g}"))
    chosen = worst(predictions, lambda one: one.supply, "max")
    if chosen.supply > targets.supply:
        misses.append(Miss("supply", "pmirror", chosen.point, f"{1e6 * chosen.supply:.2f} uA from VDD at the upper edge",
                           f"at most {1e6 * targets.supply:g} uA"))
    return misses


def binding(targets, misses):
    return [miss for miss in misses if miss.budget not in targets.reported]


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
    """sigma(v_os) and the systematic offset at the middle of the window, V, and the miss of the plan: the offset
    itself where the plan sizes for it, and the reach of the input null where the plan nulls it."""
    # The mismatch fit is made at tt and 27 C only.
    typical = next((one for one in predictions if one.point == TYPICAL), None)
    if typical is None:
        raise SizeError(f"the offset is predicted at {TYPICAL}, which the points leave out")
    sigma = offset_sigma(sizes, mismatch, typical.middle)
    chosen = worst(predictions, lambda one: abs(one.middle.offset / one.middle.gm), "max")
    systematic = chosen.middle.offset / chosen.middle.gm
    miss = None
    value = f"sigma(v_os) {1e3 * sigma:.3f} mV, systematic {1e3 * systematic:+.3f} mV"
    if targets.offset == "size" and max(sigma, abs(systematic)) > targets.offset_sigma:
        miss = Miss("offset", "pair", chosen.point if abs(systematic) > sigma else typical.point, value,
                    f"at most {1e3 * targets.offset_sigma:g} mV each")
    reach = abs(systematic) + targets.null_range * sigma
    if targets.offset == "null" and reach > targets.null_reach:
        miss = Miss("null_reach", "nmirror", chosen.point, f"{1e3 * reach:.3f} mV ({value}, {targets.null_range:g} sigma)",
                    f"at most {1e3 * targets.null_reach:g} mV")
    return sigma, systematic, chosen.point, miss

# GROUPS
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
    inputs: int = 0  # index of the mirror input units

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
    inputs = targets.mirror_inputs[choice.inputs]
    output = m * inputs
    turn = _even(output / 2)
    for name, count in (("tail", tail), ("pair", pair), ("pmirror", output)):
        if count > MOST_UNITS:
            raise SizeError(f"budget area: group {name}: {count} units of one device, against at most {MOST_UNITS}")

    def group(name, kind, members, rail):
        return Group(name, kind, UNIT, lengths[name], rail, members)

    return CellSizes("ota", [
        group("tail", "nfet", {"MT": tail, "MRL": p, "MRM": middle_replica, "MRH": q}, "VSS"),
        group("pair", "nfet", {"M1": pair, "M2": pair}, "VSS"),
        group("pmirror", "pfet", {"MPA": inputs, "MPAO": output, "MPB": inputs, "MPBO": output}, "VDD"),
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
    misses: list = dataclasses.field(default_factory=list)  # of the reported budgets


def delay_point(targets):
    """Slow, hot and at the lowest supply, where the mirrors are slowest: the point at which candidates are ranked."""
    return Point("ss" if "ss" in targets.corners else targets.corners[0], min(targets.supplies), max(targets.temperatures))


def quick_points(targets):
    """The points where the sizer's budgets have been worst: slow and hot at the lowest supply (delay), fast and
    hot at the highest (supply, copy errors and the systematic offset), cold at either supply (ratio and capacity),
    and the typical point."""
    low, high = min(targets.supplies), max(targets.supplies)
    cold, hot = min(targets.temperatures), max(targets.temperatures)
    wanted = [("ss", low, hot), ("ff", high, hot), ("sf", high, hot), ("ff", high, cold), ("sf", high, cold), ("fs", low, cold)]
    found = [Point(*one) for one in wanted if one[0] in targets.corners]
    found += [TYPICAL] if TYPICAL in points(targets) else []  # where sigma(v_os) is predicted
    return found or extremes(targets)


def mirrors(targets, tables):
    """Every m, count of mirror input units and pair of mirror lengths, the least delay first, and ties in the order
    of the candidates. Each is ranked at one point by the worse of its two delays over its budget, with the other
    choices at their first."""
    point = delay_point(targets)
    ranked = []
    for ratio in range(len(targets.ratios)):
        for inputs in range(len(targets.mirror_inputs)):
            for p in range(len(targets.lengths["pmirror"])):
                for n in range(len(targets.lengths["nmirror"])):
                    choice = Choice(ratio=ratio, inputs=inputs, lengths={group: 0 for group in GROUPS} | {"pmirror": p, "nmirror": n})
                    try:
                        one = predict(groups(targets, tables, choice), tables, targets, [point])[0]
                    except SizeError:
                        continue
                    score = max(one.delay_lower / targets.delay_lower, one.delay_upper / targets.delay_upper)
                    ranked.append((score, len(ranked), choice))  # the count keeps ties in the candidates' order
    if not ranked:
        raise SizeError(f"no mirror candidate has an operating point at {point}")
    return [choice for _, _, choice in sorted(ranked)]


def describe(targets, sizes, choice, misses, predictions=None):
    line = (f"k {choice.k(targets)}, m {choice.m(targets)}, mirror inputs {targets.mirror_inputs[choice.inputs]}, "
            f"replicas x{choice.s(targets)}, lengths "
            + " ".join(f"{group.name} {group.l:g}" for group in sizes.groups) + f", tail {sizes.groups[0].members['MT']} units")
    if predictions:
        lower, upper = (worst(predictions, lambda one: getattr(one, f"delay_{edge}"), "max") for edge in ("lower", "upper"))
        line += f", delay {1e9 * lower.delay_lower:.2f} ns lower and {1e9 * upper.delay_upper:.2f} ns upper"
    return line + ": " + ("; ".join(map(str, misses)) or "all budgets met")


def within_supply(targets, predictions, choice):
    """Whether the next k may still meet the supply: the upper edge's current grows as k squared at a given m. The
    whole supply is scaled, the bias lines with it, so the estimate errs towards refusing the next k."""
    growth = float(targets.windows[choice.window + 1] / choice.k(targets)) ** 2
    return max(one.supply for one in predictions) * growth <= targets.supply


def fit(targets, tables, mismatch, choice, attempts, log=None):
    """The design of one mirror choice: k, the added tail units, the replica scale and the bias lengths follow their
    misses. Returns the result, or the miss that no remedy within the choice meets; a reported budget's miss is
    carried, not remedied."""
    while True:
        sizes = groups(targets, tables, choice)
        lengths = wiring(sizes)
        # a few hard points first, then the outer supplies and temperatures, then all
        for chosen in (quick_points(targets), extremes(targets), None):
            predictions = predict(sizes, tables, targets, chosen, lengths)
            misses = binding(targets, judge(targets, predictions))
            if not misses and chosen is not None and any(one.point == TYPICAL for one in predictions):
                # the null's reach from the points so far, which hold the worst systematic offset of every
                # design sized yet; it is judged again at every point below
                miss = judge_offset(targets, sizes, mismatch, predictions)[3]
                misses = [miss] if miss else []
            if misses:
                break
        spread = None
        if not misses:
            spread = window_sigma(sizes, tables, mismatch, targets, predictions)
            miss = judge_window(targets, worst(predictions, lambda one: one.ratio, "min"), spread)
            misses = [miss] if miss else []
        if not misses:
            sigma, systematic, where, miss = judge_offset(targets, sizes, mismatch, predictions)
            misses = [miss] if miss else []
        summary = describe(targets, sizes, choice, misses, predictions)
        attempts.append(summary)
        if log:
            log(summary)
        if not misses:
            return Result(sizes, predictions, choice, choice.k(targets), choice.m(targets), sigma, systematic, where, spread,
                          attempts, judge(targets, predictions))

        # Each miss has its own remedy; every bias group that misses is lengthened at once, because the other
        # budgets are judged again after it.
        errors = [miss for miss in misses if miss.budget == "bias_error"]
        for miss in errors:
            if choice.lengths[miss.group] + 1 == len(targets.lengths[miss.group]):
                raise SizeError(f"{miss}; no candidate length is left")
            choice.lengths[miss.group] += 1
        if errors:
            continue
        miss = misses[0]
        if miss.budget == "gm_ratio" and choice.window + 1 < len(targets.windows) and within_supply(targets, predictions, choice):
            choice.window += 1
            choice.extra = 0
        elif miss.budget == "capacity" and choice.extra < MOST_UNITS:
            short = targets.capacity * targets.peak_iz / min(one.capacity for one in predictions) - 1
            choice.extra += _even(short * sizes.groups[0].members["MT"])
        elif miss.budget == "gm_ratio_mc" and choice.scale + 1 < len(targets.replica_scales):
            # sigma falls as the root of the replica units, so the least scale that reaches the ratio is known
            least = worst(predictions, lambda one: one.ratio, "min").ratio
            wanted = (choice.s(targets) * (spread * targets.mismatch_sigmas / math.log(least / targets.gm_ratio_mc)) ** 2
                      if least > targets.gm_ratio_mc else math.inf)
            choice.scale = next((index for index, scale in enumerate(targets.replica_scales) if scale >= wanted and index > choice.scale),
                                len(targets.replica_scales) - 1)
        elif miss.budget in REPORTABLE:
            # The choices come least delay first, so no later one meets a delay that this one misses.
            raise SizeError(f"{miss}; no m or mirror length of less delay meets the other budgets")
        elif miss.budget in ("supply", "null_reach", "gm_ratio"):
            return miss  # another m or mirror length may meet it
        else:
            raise SizeError(f"{miss}; no size meets it")


def size(targets, tables, mismatch, log=None):
    """The mirror choice of least delay that meets every binding budget; the first miss of the last choice stops the
    sizer where none does."""
    attempts = []
    carried = None
    extras = {}  # (m, k) index: the tail units added for the capacity, which is the tail's current times m
    for choice in mirrors(targets, tables):
        if carried:
            # the bias lengths that one choice needed hold for the next
            choice.lengths.update({group: carried.lengths[group] for group in BIAS_GROUPS})
        choice.extra = extras.get((choice.ratio, choice.window), 0)
        found = fit(targets, tables, mismatch, choice, attempts, log)
        if isinstance(found, Result):
            return found
        carried = choice
        if choice.window == 0:
            extras[(choice.ratio, 0)] = choice.extra
    raise SizeError(f"{found}; no m or mirror length meets it")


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
    upper, upper_at = worst_of(lambda one: one.delay_upper, "max")
    lower, lower_at = worst_of(lambda one: one.delay_lower, "max")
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
        "delay_upper_ns": [figure(1e9 * min(one.delay_upper for one in predictions), 3), figure(1e9 * upper.delay_upper, 3)],
        "delay_upper_at": upper_at,
        "delay_lower_ns": [figure(1e9 * min(one.delay_lower for one in predictions), 3), figure(1e9 * lower.delay_lower, 3)],
        "delay_lower_at": lower_at,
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
    found["unmet"] = [str(miss) for miss in result.misses]
    return found


def lines(targets, result):
    """The [ota] section of sizes.toml."""
    mirrors = " ".join(f"{group.name} {group.l:g} um" for group in result.sizes.groups if group.name in ("pmirror", "nmirror"))
    inputs = result.sizes.group_of("MPA").members["MPA"]
    found = ["[ota]", f'note = "sized by filmek size: k = {result.k}, m = {result.m}, mirror inputs {inputs}, {mirrors}"', ""]
    for group in result.sizes.groups:
        found += group_lines("ota", group)
    return found + table_lines("ota.predicted", figures(targets, result))


PREDICTED = ("corner", "vdd", "temp", "step", "vb_v", "itail_ua", "gm_us", "pair_gmid", "delay_ns")


def predicted_text(predictions):
    lines = [",".join(PREDICTED)]
    for one in predictions:
        for index, step in enumerate(one.steps):
            lines.append(f"{one.point.corner},{one.point.vdd:g},{one.point.temperature:g},{index},{step.vb:.6f},"
                         f"{1e6 * step.tail:.6g},{1e6 * step.gm:.6g},{step.pair_gmid:.4f},{1e9 * step.delay:.4f}")
    return "\n".join(lines) + "\n"
