import numpy as np

GROUND = ("VSS", "VDD")
STAMPED = ("gm", "gds", "gmb", "cgs", "cgd", "cdb", "cgg")  # table quantities that a MOS stamp reads


def stamp(point, count):
    """A device's stamp quantities from its table point, for count table units. The tables give no source junction,
    so a unit's source is drawn as its drain is."""
    found = {quantity: count * point[quantity] for quantity in STAMPED}
    found["cgb"] = max(found["cgg"] - found["cgs"] - found["cgd"], 0.0)
    found["csb"] = found["cdb"]
    return found
CAPACITANCES = (("g", "s", "cgs"), ("g", "d", "cgd"), ("g", "b", "cgb"), ("d", "b", "cdb"), ("s", "b", "csb"))


class Network:
    """A small-signal network of table devices, resistors and capacitors, solved for node voltages by frequency."""

    def __init__(self):
        self.nodes = {}
        self.conductances = []  # (node, node, S)
        self.transconductances = []  # (out, out, control, control, S): current from the first out node to the second
        self.capacitances = []  # (node, node, F)

    def copy(self):
        found = Network()
        found.nodes = dict(self.nodes)
        found.conductances = list(self.conductances)
        found.transconductances = list(self.transconductances)
        found.capacitances = list(self.capacitances)
        return found

    def node(self, name):
        if name in GROUND:
            return None
        return self.nodes.setdefault(name, len(self.nodes))

    def conductance(self, a, b, value):
        self.conductances.append((self.node(a), self.node(b), value))

    def capacitance(self, a, b, value):
        self.capacitances.append((self.node(a), self.node(b), value))

    def transistor(self, nets, small):
        """A MOS device from its table quantities at the bias point: nets by terminal d, g, s, b.

        The stamps hold for both kinds, since a pfet's magnitudes enter its source-to-drain current with the same
        signs as an nfet's drain-to-source current.
        """
        d, g, s, b = (self.node(nets[terminal]) for terminal in "dgsb")
        for control, value in ((g, small["gm"]), (d, small["gds"]), (b, small["gmb"])):
            self.transconductances.append((d, s, control, s, value))
        for first, second, quantity in CAPACITANCES:
            self.capacitance(nets[first], nets[second], small[quantity])

    def solve(self, frequency, driven):
        """Node voltages at one frequency, with driven nodes held at the given phasors and ground at zero, and the
        current that the network delivers into each driven node."""
        size = len(self.nodes)
        matrix = np.zeros((size, size), dtype=complex)
        omega = 2j * np.pi * frequency

        def add(row, column, value):
            if row is not None and column is not None:
                matrix[row, column] += value

        for a, b, value in self.conductances + [(a, b, omega * c) for a, b, c in self.capacitances]:
            add(a, a, value)
            add(b, b, value)
            add(a, b, -value)
            add(b, a, -value)
        for out_plus, out_minus, control_plus, control_minus, value in self.transconductances:
            add(out_plus, control_plus, value)
            add(out_plus, control_minus, -value)
            add(out_minus, control_plus, -value)
            add(out_minus, control_minus, value)
        known = {self.nodes[name]: value for name, value in driven.items()}
        free = [index for index in range(size) if index not in known]
        fixed = list(known)
        right = -matrix[np.ix_(free, fixed)] @ np.array([known[index] for index in fixed], dtype=complex)
        voltages = np.zeros(size, dtype=complex)
        voltages[fixed] = [known[index] for index in fixed]
        voltages[free] = np.linalg.solve(matrix[np.ix_(free, free)], right)
        delivered = {name: -(matrix[self.nodes[name]] @ voltages) for name in driven}
        return {name: voltages[index] for name, index in self.nodes.items()}, delivered


# WIRING
def wiring(sizes, kit=None):
    """Routed metal of every net in the tiler's plan of the cell, um."""
    from .. import tile

    layout = tile.plan(sizes, kit)
    found = {}
    for net, _, left, right in layout.tracks:
        found[net] = found.get(net, 0.0) + right - left
    for net, _, bottom, top in layout.spines:
        found[net] = found.get(net, 0.0) + top - bottom
    for net, _, start, end, _ in layout.stubs:
        found[net] = found.get(net, 0.0) + abs(end - start)
    return {net: length for net, length in found.items() if net not in ("VDD", "VSS")}
