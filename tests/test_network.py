import cmath
import math

import numpy as np
import pytest

from filmek.size.network import Network

R = 10e3  # Ohm
C = 1e-12  # F
CORNER = 1 / (2 * math.pi * R * C)  # Hz
QUANTITIES = ("gm", "gds", "gmb", "cgs", "cgd", "cgb", "cdb", "csb")


def small(**values):
    return {quantity: values.get(quantity, 0.0) for quantity in QUANTITIES}


def device(d, g, s, b="VSS"):
    return {"d": d, "g": g, "s": s, "b": b}


# PASSIVE NETWORKS
@pytest.mark.parametrize("frequency", [CORNER / 10, CORNER, 10 * CORNER])
def test_rc_low_pass_against_the_single_pole(frequency):
    network = Network()
    network.conductance("in", "out", 1 / R)
    network.capacitance("out", "VSS", C)
    voltages, _ = network.solve(frequency, {"in": 1.0})
    expected = 1 / (1 + 2j * math.pi * frequency * R * C)
    assert abs(voltages["out"]) == pytest.approx(abs(expected), rel=1e-9)
    assert cmath.phase(voltages["out"]) == pytest.approx(cmath.phase(expected), abs=1e-9)
    assert voltages["in"] == 1.0


def test_delivered_current_flows_from_the_network_into_each_held_node():
    """1 V across R: the far node, held at zero, takes 1/R from the network, and the driven node gives it."""
    network = Network()
    network.conductance("in", "out", 1 / R)
    network.conductance("in", "mid", 1 / R)
    network.conductance("mid", "VSS", 1 / R)
    _, delivered = network.solve(1e3, {"in": 1.0, "out": 0.0})
    assert delivered["out"] == pytest.approx(1 / R, rel=1e-12)
    assert delivered["in"] == pytest.approx(-1 / R - 1 / (2 * R), rel=1e-12)


def test_delivered_current_of_a_capacitor_leads_by_ninety_degrees():
    network = Network()
    network.capacitance("in", "out", C)
    _, delivered = network.solve(CORNER, {"in": 1.0, "out": 0.0})
    assert delivered["out"] == pytest.approx(2j * math.pi * CORNER * C, rel=1e-12)


# TRANSISTOR STAMP
GM, GDS, GMB = 1e-3, 20e-6, 0.2e-3  # S


@pytest.mark.parametrize("nets, load", [
    (device("out", "in", "VSS"), ("out", "VDD")),  # nfet-like, source on the lower rail, load to the upper
    (device("out", "in", "VDD", "VDD"), ("out", "VSS")),  # pfet-like, the same stamp with the source on VDD
])
def test_common_source_with_gm_alone_inverts_by_gm_r(nets, load):
    network = Network()
    network.transistor(nets, small(gm=GM))
    network.conductance(*load, 1 / R)
    voltages, _ = network.solve(1e3, {"in": 1.0})
    assert voltages["out"] == pytest.approx(-GM * R, rel=1e-9)


@pytest.mark.parametrize("nets, load", [
    (device("out", "in", "VSS"), ("out", "VDD")),
    (device("out", "in", "VDD", "VDD"), ("out", "VSS")),
])
def test_common_source_gain_falls_with_gds(nets, load):
    network = Network()
    network.transistor(nets, small(gm=GM, gds=GDS))
    network.conductance(*load, 1 / R)
    voltages, _ = network.solve(1e3, {"in": 1.0})
    assert voltages["out"] == pytest.approx(-GM * R / (1 + GDS * R), rel=1e-9)


@pytest.mark.parametrize("source", ["VSS", "VDD"])
def test_gds_alone_is_a_conductance_from_drain_to_source(source):
    """Driven through R, the drain divides as R against 1/gds."""
    network = Network()
    network.transistor(device("out", "gate", source, source), small(gds=GDS))
    network.conductance("in", "out", 1 / R)
    voltages, _ = network.solve(1e3, {"in": 1.0, "gate": 0.0})
    assert voltages["out"] == pytest.approx(1 / (1 + GDS * R), rel=1e-9)


def test_source_follower_with_body_effect():
    network = Network()
    network.transistor(device("VDD", "in", "out"), small(gm=GM, gmb=GMB))
    network.conductance("out", "VSS", 1 / R)
    voltages, _ = network.solve(1e3, {"in": 1.0})
    assert voltages["out"] == pytest.approx(GM * R / (1 + (GM + GMB) * R), rel=1e-9)


def test_drain_held_at_zero_sinks_gm_times_the_gate():
    network = Network()
    network.transistor(device("out", "in", "VSS"), small(gm=GM, gds=GDS))
    _, delivered = network.solve(1e3, {"in": 1.0, "out": 0.0})
    assert delivered["out"] == pytest.approx(-GM, rel=1e-12)
    assert delivered["in"] == 0


@pytest.mark.parametrize("first, second, quantity", [
    ("g", "s", "cgs"), ("g", "d", "cgd"), ("g", "b", "cgb"), ("d", "b", "cdb"), ("s", "b", "csb"),
])
def test_each_capacitance_lies_between_its_own_terminals(first, second, quantity):
    network = Network()
    network.transistor(device("d", "g", "s", "b"), small(**{quantity: C}))
    held = {terminal: 1.0 if terminal == first else 0.0 for terminal in "dgsb"}
    _, delivered = network.solve(CORNER, held)
    for terminal in "dgsb":
        expected = {first: -1, second: 1}.get(terminal, 0) * 2j * math.pi * CORNER * C
        assert delivered[terminal] == pytest.approx(expected, abs=1e-18), terminal


# COPIES AND BAD INPUT
def test_copy_leaves_the_original_alone():
    network = Network()
    network.conductance("in", "out", 1 / R)
    network.conductance("out", "VSS", 1 / R)
    copy = network.copy()
    copy.conductance("out", "VSS", 1 / R)
    copy.conductance("out", "other", 1 / R)
    assert network.solve(1e3, {"in": 1.0})[0]["out"] == pytest.approx(0.5)
    assert "other" not in network.nodes and copy.solve(1e3, {"in": 1.0, "other": 0.0})[0]["out"] == pytest.approx(0.25)


def test_driven_node_that_is_no_node_of_the_network_fails():
    network = Network()
    network.conductance("in", "VSS", 1 / R)
    with pytest.raises(KeyError, match="nowhere"):
        network.solve(1e3, {"nowhere": 1.0})


def test_floating_node_fails():
    network = Network()
    network.conductance("in", "VSS", 1 / R)
    network.capacitance("a", "b", C)
    with pytest.raises(np.linalg.LinAlgError):
        network.solve(1e3, {"in": 1.0})
