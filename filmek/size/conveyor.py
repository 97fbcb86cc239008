import dataclasses
import math

import numpy as np

from ..design import CellSizes, Group
from .core import (SUPPLIES, UNIT, Miss, Point, SizeError, TYPICAL, extremes, figure, group_lines, points, positive,
                   candidates, section, solve, table_lines, worst)
from .network import Network, stamp, wiring
from .. import luts

UNIT_CURRENT = 5e-6  # A, of one 4/2 um NMOS mirror unit from IBIAS
INPUT_UNITS = 2  # of the IBIAS diode MNB
WN_UNITS = 4  # of MNN; MND has half
CASCODE_BIAS = 4  # pbias units into MNQ, twice the unit current, for the NMOS cascodes' headroom
WEAK_LENGTH = 8.0  # um, of the cascode bias diodes MNQ and MPR, for a large gate voltage at one unit current
MCC_SIZE = (10.0, 10.0)  # um, of one compensation capacitor unit
MCC_TABLE_LENGTH = 8.0  # um, the longest table length, whose capacitance per area stands in for the unit's
FREQUENCY = 1e6  # Hz, of r_x, the lag and the mirror delay
BAND = (1e3, 1e6)  # Hz, of the copy errors
PEAK_BAND = (1e3, 1e9)  # Hz, of the follower's peak
PEAK_POINTS = 10  # a decade, before the peak is refined


# TARGETS
@dataclasses.dataclass(frozen=True)
class Targets:
    ibias: float  # A
    c1: float  # F at x
    rx: float  # Ohm, r_x C1 is the conveyor's delay share
    reported: tuple  # budgets that the sizer writes beside the sizes when missed, instead of stopping
    lag: float  # s, of v_x behind v_z at 1 MHz
    mirror_delay: float  # s, of i_wp behind i_x at 1 MHz
    peak: float  # greatest |v_x/v_z|
    alpha_error: float  # greatest systematic |alpha - 1|, wp and wn copies
    alpha_sigma: float  # sigma(alpha_p) from mismatch
    supply: float  # A from VDD, IBIAS apart
    wire: float  # F/um of routed metal
    junction: float  # F of the drain or source diffusion of 4 um of finger, which the tables leave out
    lengths: dict  # fixed lengths by group, um
    pout_lengths: tuple
    pout_units: tuple
    branch_units: tuple  # UNIT_CURRENT units of each output branch
    pair_units: tuple
    tail_units: tuple
    rz_lengths: tuple
    mcc_units: tuple
    corners: tuple = luts.CORNERS
    temperatures: tuple = luts.TEMPERATURES
    supplies: tuple = SUPPLIES


REPORTABLE = ("rx", "lag", "alpha_error")
FIXED = ("ntail", "nout", "nwn", "ncas", "pair", "pload", "pcas", "pbias")


def read_targets(table, path):
    conveyor = section(table, "conveyor", path)
    where = f"{path} [conveyor]"
    reported = conveyor.get("reported")
    if not isinstance(reported, list) or any(name not in REPORTABLE for name in reported):
        raise SizeError(f"{where}: reported must list budgets among {', '.join(REPORTABLE)}, not {reported!r}")
    lengths = conveyor.get("lengths")
    if not isinstance(lengths, dict) or sorted(lengths) != sorted(FIXED):
        raise SizeError(f"{where}: lengths must give {', '.join(FIXED)}")
    grid = section(conveyor, "candidates", where)
    within = f"{where} candidates"
    return Targets(
        ibias=1e-6 * positive(conveyor, "ibias_ua", where),
        c1=1e-12 * positive(conveyor, "c1_pf", where),
        rx=positive(conveyor, "rx_ohm", where),
        reported=tuple(reported),
        lag=1e-9 * positive(conveyor, "lag_ns", where),
        mirror_delay=1e-9 * positive(conveyor, "mirror_delay_ns", where),
        peak=positive(conveyor, "peak", where),
        alpha_error=1e-2 * positive(conveyor, "alpha_error_pct", where),
        alpha_sigma=1e-2 * positive(conveyor, "alpha_sigma_pct", where),
        supply=1e-6 * positive(conveyor, "supply_ua", where),
        wire=1e-15 * positive(conveyor, "wire_ff_per_um", where),
        junction=1e-15 * positive(conveyor, "junction_ff", where),
        lengths={group: positive(lengths, group, f"{where} lengths") for group in FIXED},
        pout_lengths=candidates(grid, "pout_lengths", within),
        pout_units=candidates(grid, "pout_units", within, int),
        branch_units=candidates(grid, "branch_units", within, int),
        pair_units=candidates(grid, "pair_units", within, int),
        tail_units=candidates(grid, "tail_units", within, int),
        rz_lengths=candidates(grid, "rz_lengths", within),
        mcc_units=candidates(grid, "mcc_units", within, int),
    )


# GROUPS
@dataclasses.dataclass(frozen=True)
class Choice:
    pout_length: float
    pout_units: int  # of MPX and of MPW; MPC has half
    branch: int  # UNIT_CURRENT units of each output branch
    pair: int  # units of M1 and of M2
    tail: int  # UNIT_CURRENT units of the error amplifier's tail
    rz_length: float
    mcc: int

    def __str__(self):
        return (f"pout {self.pout_units} x 4/{self.pout_length:g}, branches {self.branch * UNIT_CURRENT * 1e6:g} uA, "
                f"pair {self.pair}, tail {self.tail * UNIT_CURRENT * 1e6:g} uA, RZ {self.rz_length:g} um, MCC {self.mcc}")


def groups(targets, choice):
    """The conveyor's device groups for one choice. MPC copies half the x current into MND, and MNN doubles it into
    wn, so that the wn copy loads node a with half a device."""
    if choice.pout_units % 2:
        raise SizeError(f"budget area: group pout: MPX and MPW of {choice.pout_units} units cannot share one centroid with MPC")
    for group, count in (("nout", choice.branch), ("pair", choice.pair), ("ntail", choice.tail)):
        if count % 2:
            raise SizeError(f"budget area: group {group}: {count} units leave the row two odd members, which share no centroid")
    lengths = targets.lengths
    ncas = 2 * math.ceil(choice.branch / 2)
    # MPB's two units carry one unit current, so each pbias unit carries half of it; the PMOS cascodes run at the
    # same density.
    source = 2 * choice.branch

    def group(name, kind, l, rail, members, w=UNIT):
        return Group(name, kind, w, l, rail, members)

    return CellSizes("conveyor", [
        group("ntail", "nfet", lengths["ntail"], "VSS", {"MNB": INPUT_UNITS, "MT": choice.tail, "MNP": 1}),
        group("nout", "nfet", lengths["nout"], "VSS", {"MNX": choice.branch, "MNW": choice.branch}),
        group("nwn", "nfet", lengths["nwn"], "VSS", {"MND": WN_UNITS // 2, "MNN": WN_UNITS}),
        group("nref", "nfet", lengths["ntail"], "VSS", {"MNR": 1}),
        group("ncas", "nfet", lengths["ncas"], "VSS", {"MNXC": ncas, "MNWC": ncas, "MNDC": ncas, "MNNC": ncas}),
        group("nweak", "nfet", WEAK_LENGTH, "VSS", {"MNQ": 1}),
        group("pair", "nfet", lengths["pair"], "VSS", {"M1": choice.pair, "M2": choice.pair}),
        group("pload", "pfet", lengths["pload"], "VDD", {"MLA": 2, "MLB": 2}),
        group("ccomp", "nfet", MCC_SIZE[1], "VSS", {"MCC": choice.mcc}, w=MCC_SIZE[0]),
        group("rcomp", "res", choice.rz_length, "VSS", {"RZ": 1}, w=0.35),
        group("pout", "pfet", choice.pout_length, "VDD",
              {"MPX": choice.pout_units, "MPW": choice.pout_units, "MPC": choice.pout_units // 2}),
        group("pcas", "pfet", lengths["pcas"], "VDD",
              {"MPXC": source, "MPWC": source, "MPCC": source // 2, "MPNC": source}),
        group("pbias", "pfet", lengths["pbias"], "VDD", {"MPB": 2, "MPN": source, "MPQ": CASCODE_BIAS}),
        group("pweak", "pfet", WEAK_LENGTH, "VDD", {"MPR": 1}),
    ], source="sizer")


# PREDICTION
@dataclasses.dataclass
class Bias:
    voltages: dict  # net: V
    devices: dict  # device: (vgs, vds, vsb) as magnitudes
    currents: dict  # device: A
    supply: float  # A from VDD
    offsets: dict  # output: A into it at rest
    c1: float = 0.0  # F at x


class Model:
    """The conveyor's operating point and small-signal response from the tables at one corner, supply and
    temperature, with the tiler's wiring on every net."""

    def __init__(self, sizes, tables, resistors, point, targets, wiring=None):
        self.sizes = sizes
        self.point = point
        self.targets = targets
        self.vdd = point.vdd
        self.vref = point.vdd / 2
        self.tables = {"nfet": tables.table("nfet", point.corner, point.temperature),
                       "pfet": tables.table("pfet", point.corner, point.temperature)}
        self.resistors = resistors
        self.wiring = wiring or {}
        self.circuit = sizes.circuit
        self.group = {device: sizes.group_of(device) for device in self.circuit.devices}

    def _table(self, device):
        return self.tables[self.group[device].kind]

    def _fingers(self, device):
        """The device's width in table units, which are 4 um wide."""
        group = self.group[device]
        return group.members[device] * group.w / UNIT

    def current(self, device, vgs, vds, vsb=0.0):
        """The drain current, nil for a device whose gate or drain is past its source."""
        group = self.group[device]
        if vgs <= 0 or vds <= 0:
            return 0.0
        table = self._table(device)
        return self._fingers(device) * table.lookup("id", group.l, vgs, vds, self._body(table, vsb))

    @staticmethod
    def _body(table, vsb):
        """VSB within the table; a cascode's source can stand a little past its top at the highest supply."""
        return min(max(vsb, 0.0), float(table.vsb[-1]))

    def _diode(self, device, current):
        return solve(lambda v: self.current(device, v, v) - current, 0.05, self.vdd - 0.05, device)

    @staticmethod
    def _settle(mismatch, low, high, what):
        """The node between a device and its cascode. Where the two cannot carry one current anywhere in the range,
        as while an outer solve tries a voltage far from its root, the node rests at the end that comes nearest."""
        if low >= high:
            return low
        ends = mismatch(low), mismatch(high)
        if ends[0] * ends[1] > 0:
            return low if abs(ends[0]) < abs(ends[1]) else high
        return solve(mismatch, low, high, what)

    def _cascoded(self, device, cascode, gate, out, bias, sign):
        """The current of device under its cascode into out, and the node between them; sign is +1 for nfets."""
        vdd = self.vdd
        if sign > 0:
            def mismatch(node):
                return self.current(device, gate, node) - self.current(cascode, bias - node, out - node, node)
            node = self._settle(mismatch, 1e-3, min(out, bias) - 1e-3, f"{cascode}'s source")
            return self.current(device, gate, node), node
        def mismatch(node):
            return self.current(device, vdd - gate, vdd - node) - self.current(cascode, node - bias, node - out, vdd - node)
        node = self._settle(mismatch, max(out, bias) + 1e-3, vdd - 1e-3, f"{cascode}'s source")
        return self.current(device, vdd - gate, vdd - node), node

    def bias(self):
        vdd, vref = self.vdd, self.vref
        v = {"VSS": 0.0, "VDD": vdd, "z": vref, "x": vref, "wp": vref, "wn": vref}
        v["ib"] = self._diode("MNB", self.targets.ibias)
        v["pb"] = solve(lambda node: self.current("MNP", v["ib"], node) - self.current("MPB", vdd - node, vdd - node),
                        0.05, vdd - 0.05, "pb")
        v["pcas"] = solve(lambda node: self.current("MNR", v["ib"], node) - self.current("MPR", vdd - node, vdd - node),
                          0.05, vdd - 0.05, "pcas")
        v["ncas"] = solve(lambda node: self.current("MPQ", vdd - v["pb"], vdd - node) - self.current("MNQ", node, node),
                          0.05, vdd - 0.05, "ncas")

        # x branch: the loop sets a so that MPX carries the sink's current
        sink, v["nx"] = self._cascoded("MNX", "MNXC", v["ib"], vref, v["ncas"], +1)
        v["px"] = solve(lambda node: self.current("MPXC", node - v["pcas"], node - vref, vdd - node) - sink,
                        vref + 1e-3, vdd - 1e-3, "px")
        v["a"] = vdd - solve(lambda vsg: self.current("MPX", vsg, vdd - v["px"]) - sink, 0.05, vdd - 0.05, "a")
        v["r"] = v["a"]

        # wp branch
        wp_source, v["pw"] = self._cascoded("MPW", "MPWC", v["a"], vref, v["pcas"], -1)
        wp_sink, v["nw"] = self._cascoded("MNW", "MNWC", v["ib"], vref, v["ncas"], +1)

        # wn branch, through MND under its own cascode, so that MND and MNN stand at one drain voltage
        def into_diode(dn):
            return self._cascoded("MPC", "MPCC", v["a"], dn, v["pcas"], -1)

        def diode(dn):
            return self._cascoded("MND", "MNDC", dn, dn, v["ncas"], +1)
        v["dn"] = solve(lambda dn: into_diode(dn)[0] - diode(dn)[0], 0.3, min(v["pcas"] + 1.0, vdd - 0.1), "dn")
        copy, v["pn"] = into_diode(v["dn"])
        v["nd"] = diode(v["dn"])[1]
        wn_sink, v["nn"] = self._cascoded("MNN", "MNNC", v["dn"], vref, v["ncas"], +1)
        wn_source, v["pp"] = self._cascoded("MPN", "MPNC", v["pb"], vref, v["pcas"], -1)

        # error amplifier: the tail's current splits evenly at balance
        def load(source):
            tail = self.current("MT", v["ib"], source)
            return tail, vdd - self._diode("MLA", tail / 2)

        def balance(source):
            tail, mirror = load(source)
            return 2 * self.current("M2", vref - source, max(mirror - source, 0.0), source) - tail
        v["tail"] = solve(balance, 1e-3, vref - 0.05, "the pair's source")
        tail, v["m"] = load(v["tail"])

        devices = {}
        for name, device in self.circuit.devices.items():
            if self.group[name].kind == "res" or name == "MCC":
                continue
            d, g, s, b = (v[device.net(terminal)] for terminal in "dgsb")
            if self.group[name].kind == "nfet":
                devices[name] = (g - s, d - s, s - b)
            else:
                devices[name] = (s - g, s - d, b - s)
        currents = {"MPB": self.current("MPB", vdd - v["pb"], vdd - v["pb"]),
                    "MPR": self.current("MPR", vdd - v["pcas"], vdd - v["pcas"]),
                    "MPQ": self.current("MPQ", *devices["MPQ"][:2]),
                    "MT": tail, "MPX": sink, "MPW": wp_source, "MPC": copy, "MPN": wn_source,
                    "MNW": wp_sink, "MNN": wn_sink}
        supply = sum(currents[name] for name in ("MPB", "MPR", "MPQ", "MT", "MPX", "MPW", "MPC", "MPN"))
        return Bias(v, devices, currents, supply, {"wp": wp_source - wp_sink, "wn": wn_source - wn_sink}, self.targets.c1)

    def small(self, device, bias):
        group = self.group[device]
        vgs, vds, vsb = bias.devices[device]
        if vds < 0:
            raise SizeError(f"{device} has its drain past its source at {self.point}")
        table = self._table(device)
        return stamp(table.point(group.l, vgs, vds, self._body(table, vsb)), self._fingers(device))

    def network(self, bias):
        """The small-signal network of the devices, C1 and the wiring, without the compensation."""
        network = Network()
        for name, device in self.circuit.devices.items():
            if self.group[name].kind == "res" or name == "MCC":
                continue
            network.transistor({terminal: device.net(terminal) for terminal in "dgsb"}, self.small(name, bias))
            for terminal in "ds":
                network.capacitance(device.net(terminal), device.net("b"), self._fingers(name) * self.targets.junction)
        network.capacitance("x", "VSS", self.targets.c1)
        for net, length in self.wiring.items():
            network.capacitance(net, "VSS", self.targets.wire * length)
        return network

    def compensated(self, network, bias, rz_length=None, mcc=None):
        """A copy of network with RZ and MCC, at the group's sizes or at rz_length and mcc."""
        found = network.copy()
        resistor = self.group["RZ"]
        value = resistor.members["RZ"] * self.resistors.resistance(self.point.corner, self.point.temperature, rz_length or resistor.l)
        found.conductance("a", "r", 1 / value)
        capacitor = self.group["MCC"]
        area = self.tables["nfet"].lookup("cgg", MCC_TABLE_LENGTH, bias.voltages["r"], 0.0) / (UNIT * MCC_TABLE_LENGTH)
        found.capacitance("r", "VSS", (mcc or capacitor.members["MCC"]) * area * capacitor.w * capacitor.l)
        return found


@dataclasses.dataclass
class Response:
    rx: float  # Ohm at 1 MHz
    lag: float  # s, of v_x behind v_z at 1 MHz
    mirror_delay: float  # s, of i_wp behind i_x at 1 MHz
    peak: float  # greatest |v_x/v_z|
    peak_frequency: float  # Hz
    alpha_p: tuple  # least and greatest over the band
    alpha_n: tuple

    @property
    def alpha_error(self):
        return max(abs(value - 1) for value in self.alpha_p + self.alpha_n)


def drive(network, c1, frequency):
    """v_x with z driven at 1 V and wp and wn held at rest, the current i_x into C1, and the currents that the
    network delivers into z, wp and wn."""
    voltages, delivered = network.solve(frequency, {"z": 1.0, "wp": 0.0, "wn": 0.0})
    x = voltages["x"]
    return x, 2j * math.pi * frequency * c1 * x, delivered


def respond(network, c1, peak=True):
    def at(frequency):
        x, ix, delivered = drive(network, c1, frequency)
        return x, ix, delivered["wp"] / ix, -delivered["wn"] / ix

    x, ix, wp, _ = at(FREQUENCY)
    omega = 2 * math.pi * FREQUENCY
    copies = [at(frequency)[2:] for frequency in np.geomspace(*BAND, 7)]
    alpha_p = tuple(abs(copy[0]) for copy in copies)
    alpha_n = tuple(abs(copy[1]) for copy in copies)
    top, where = 0.0, 0.0
    if peak:
        frequencies = np.geomspace(*PEAK_BAND, int(PEAK_POINTS * math.log10(PEAK_BAND[1] / PEAK_BAND[0])) + 1)
        gains = [abs(at(frequency)[0]) for frequency in frequencies]
        index = int(np.argmax(gains))
        low, high = frequencies[max(index - 1, 0)], frequencies[min(index + 1, len(frequencies) - 1)]
        # golden-section search of the gain's maximum between the neighbours of the coarse peak
        ratio = (math.sqrt(5) - 1) / 2
        a, b = math.log(low), math.log(high)
        for _ in range(20):
            c, d = b - ratio * (b - a), a + ratio * (b - a)
            if abs(at(math.exp(c))[0]) > abs(at(math.exp(d))[0]):
                b = d
            else:
                a = c
        where = math.exp((a + b) / 2)
        top = max(max(gains), abs(at(where)[0]))
    return Response(((1 - x) / ix).real, -np.angle(x) / omega, -np.angle(wp) / omega, top, where,
                    (min(alpha_p), max(alpha_p)), (min(alpha_n), max(alpha_n)))


def alpha_sigma(sizes, tables, mismatch, bias, point=TYPICAL):
    """sigma(alpha_p) from mismatch: MPX and MPW share a gate, and each device's small-signal gm moves by
    dbeta/beta - (dgm/dVGS)/gm dVT, which in strong inversion is half of the dc copy's sensitivity to dVT."""
    table = tables.table("pfet", point.corner, point.temperature)
    total = 0.0
    for device in ("MPX", "MPW"):
        group = sizes.group_of(device)
        vgs, vds, vsb = bias.devices[device]
        step = 1e-3
        gm = table.lookup("gm", group.l, vgs, vds, vsb)
        slope = (table.lookup("gm", group.l, vgs + step, vds, vsb) - table.lookup("gm", group.l, vgs - step, vds, vsb)) / (2 * step)
        w = group.w * group.members[device]
        total += (slope / gm * mismatch.sigma_vt("pfet", w, group.l)) ** 2 + mismatch.sigma_beta("pfet", w, group.l) ** 2
    return math.sqrt(total)


# BUDGETS
@dataclasses.dataclass
class Prediction:
    point: Point
    bias: Bias
    response: Response
    network: Network = None
    solved: dict = dataclasses.field(default_factory=dict, repr=False, compare=False)  # frequency: copies

    def copies(self, frequency):
        """v_x/v_z, the wp copy i_wp/i_x, the wn copy, which sinks i_x, as i_wn/(-i_x), and the capacitance that z
        presents to the OTA, at one frequency."""
        if frequency not in self.solved:
            x, ix, delivered = drive(self.network, self.c1, frequency)
            self.solved[frequency] = (x, delivered["wp"] / ix, -delivered["wn"] / ix,
                                      (-delivered["z"]).imag / (2 * math.pi * frequency))
        return self.solved[frequency]

    @property
    def c1(self):
        return self.bias.c1


def judge(targets, predictions, sigma=None):
    """Every budget that the predictions miss, the delay budgets first."""
    misses = []

    def check(budget, group, figure_of, limit, shown):
        one = worst(predictions, figure_of, "max")
        if figure_of(one) > limit:
            misses.append(Miss(budget, group, one.point, shown(figure_of(one)), f"at most {shown(limit)}"))

    check("rx", "pout", lambda one: one.response.rx, targets.rx, lambda value: f"r_x of {value:.1f} Ohm")
    check("lag", "pout", lambda one: one.response.lag, targets.lag, lambda value: f"lag of {1e9 * value:.3f} ns")
    check("mirror_delay", "pout", lambda one: one.response.mirror_delay, targets.mirror_delay,
          lambda value: f"copy delay of {1e9 * value:.3f} ns")
    check("peak", "ccomp", lambda one: one.response.peak, targets.peak, lambda value: f"peak of {value:.3f}")
    check("alpha_error", "pout", lambda one: one.response.alpha_error, targets.alpha_error,
          lambda value: f"copy error of {100 * value:.2f}%")
    check("supply", "pout", lambda one: one.bias.supply, targets.supply, lambda value: f"{1e6 * value:.2f} uA from VDD")
    if sigma is not None and sigma > targets.alpha_sigma:
        misses.append(Miss("alpha_sigma", "pout", TYPICAL, f"sigma(alpha_p) of {100 * sigma:.3f}%",
                           f"at most {100 * targets.alpha_sigma:g}%"))
    return misses


def binding(targets, misses):
    return [miss for miss in misses if miss.budget not in targets.reported]


# SEARCH
def hard_points(targets):
    """The slow and hot, fast and hot, slow and cold and fast and cold points, where r_x and the peak are worst."""
    low, high = min(targets.supplies), max(targets.supplies)
    cold, hot = min(targets.temperatures), max(targets.temperatures)
    return [Point("ss", low, hot), Point("ff", low, hot), Point("ss", high, cold), Point("ff", high, cold)]


@dataclasses.dataclass
class Result:
    sizes: CellSizes
    choice: Choice
    predictions: list
    sigma: float  # sigma(alpha_p)
    attempts: list
    misses: list  # of the reported budgets


def predict(sizes, tables, resistors, targets, chosen, kit=None):
    found = []
    lengths = wiring(sizes, kit)
    for point in chosen:
        model = Model(sizes, tables, resistors, point, targets, lengths)
        bias = model.bias()
        network = model.compensated(model.network(bias), bias)
        found.append(Prediction(point, bias, respond(network, targets.c1), network))
    return found


def size(targets, tables, resistors, mismatch, log=None, kit=None):
    """The conveyor of least worst lag among the candidates that meet every binding budget at all points."""
    attempts = []

    def note(line):
        attempts.append(line)
        if log:
            log(line)

    hard = hard_points(targets)
    ranked, closest = [], None
    for pout_length in targets.pout_lengths:
        for pout_units in targets.pout_units:
            for branch in targets.branch_units:
                for pair in targets.pair_units:
                    for tail in targets.tail_units:
                        choice = Choice(pout_length, pout_units, branch, pair, tail, targets.rz_lengths[0], targets.mcc_units[0])
                        sizes = groups(targets, choice)
                        typical = Model(sizes, tables, resistors, TYPICAL, targets).bias()
                        sigma = alpha_sigma(sizes, tables, mismatch, typical)
                        if sigma > targets.alpha_sigma or typical.supply > targets.supply:
                            note(f"{choice}: sigma(alpha_p) {100 * sigma:.3f}%, {1e6 * typical.supply:.1f} uA at {TYPICAL}: left out")
                            continue
                        lengths = wiring(sizes, kit)
                        models = [Model(sizes, tables, resistors, point, targets, lengths) for point in hard]
                        biases = [model.bias() for model in models]
                        networks = [model.network(bias) for model, bias in zip(models, biases)]
                        for rz_length in targets.rz_lengths:
                            for mcc in targets.mcc_units:
                                predictions = [Prediction(point, bias, respond(model.compensated(network, bias, rz_length, mcc), targets.c1))
                                               for point, model, bias, network in zip(hard, models, biases, networks)]
                                lag = max(one.response.lag for one in predictions)
                                stops = binding(targets, judge(targets, predictions))
                                if not stops:
                                    ranked.append((lag, typical.supply, dataclasses.replace(choice, rz_length=rz_length, mcc=mcc), sigma))
                                elif closest is None or lag < closest[0]:
                                    closest = (lag, stops[0])
    if not ranked:
        if closest is None:
            raise SizeError(f"budget alpha_sigma: group pout: no candidate meets sigma(alpha_p) and the supply at {TYPICAL}")
        raise SizeError(f"{closest[1]}; no candidate meets it at the hard points")
    # The least lag first; a delay budget that the best candidate misses, and that is not reported, stops the sizer.
    ranked.sort(key=lambda entry: (entry[0], entry[1]))
    for lag, _, choice, sigma in ranked:
        sizes = groups(targets, choice)
        predictions = predict(sizes, tables, resistors, targets, points(targets), kit)
        misses = judge(targets, predictions, sigma)
        note(f"{choice}: worst lag {1e9 * lag:.3f} ns at the hard points: " + ("; ".join(map(str, misses)) or "all budgets met"))
        stops = binding(targets, misses)
        if not stops:
            return Result(sizes, choice, predictions, sigma, attempts, misses)
        if stops[0].budget in ("rx", "lag"):
            raise SizeError(f"{stops[0]}; no candidate reaches it")
    raise SizeError(f"{stops[0]}; no candidate meets it at every point")


# OUTPUT
def figures(targets, result):
    """The predicted figures beside the sizes, each with its worst point."""
    predictions = result.predictions

    def greatest(figure_of):
        one = worst(predictions, figure_of, "max")
        return figure_of(one), str(one.point)

    rx, rx_at = greatest(lambda one: one.response.rx)
    lag, lag_at = greatest(lambda one: one.response.lag)
    peak, peak_at = greatest(lambda one: one.response.peak)
    delay, delay_at = greatest(lambda one: one.response.mirror_delay)
    error, error_at = greatest(lambda one: one.response.alpha_error)
    supply, supply_at = greatest(lambda one: one.bias.supply)
    offset, offset_at = greatest(lambda one: abs(one.bias.offsets["wn"]))
    return {
        "rx_ohm": [figure(min(one.response.rx for one in predictions)), figure(rx)],
        "rx_at": rx_at,
        "lag_pct_greatest": figure(100 * 2 * math.pi * FREQUENCY * lag, 3),
        "lag_ns_greatest": figure(1e9 * lag, 3),
        "lag_at": lag_at,
        "peak_greatest": figure(peak),
        "peak_at": peak_at,
        "copy_delay_ns_greatest": figure(1e9 * delay, 3),
        "copy_delay_at": delay_at,
        "alpha_error_pct_greatest": figure(100 * error, 3),
        "alpha_error_at": error_at,
        "alpha_sigma_pct": figure(100 * result.sigma, 3),
        "supply_ua_greatest": figure(1e6 * supply),
        "supply_at": supply_at,
        "wn_offset_na_greatest": figure(1e9 * offset, 3),
        "wn_offset_at": offset_at,
        "unmet": [str(miss) for miss in result.misses],
    }


def lines(targets, result):
    """The [conveyor] section of sizes.toml."""
    found = ["[conveyor]", f'note = "sized by filmek size: {result.choice}"', ""]
    for group in result.sizes.groups:
        found += group_lines("conveyor", group)
    return found + table_lines("conveyor.predicted", figures(targets, result))
