import copy
import dataclasses
import math
import tomllib
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from filmek.size import loop
from filmek.size.core import TYPICAL, Point, SizeError

ROOT = Path(__file__).resolve().parents[1]
TARGETS = ROOT / "tests/cases/targets.toml"
SS = Point("ss", 3.0, 125.0)
FF = Point("ff", 3.6, -40.0)
OMEGA = 2 * math.pi * loop.FREQUENCY
C_M = 4e-12  # F
C1 = 10e-12  # F
# C_fixed over C_M at which two equal poles give 45 degrees: each lags 67.5 degrees where |C_M H| = C_fixed.
EQUAL_45 = 1 / (1 + math.tan(math.radians(67.5)) ** 2)


def pole(tau):
    return lambda frequency: 1 / (1 + 2j * math.pi * frequency * tau)


def hand_path(c_m=C_M, tau=0.0, second=0.0, poles=(0.0, 0.0, 0.0)):
    """C_M with R_el C_z of tau, a conveyor pole of second and the OTA's mirror poles."""
    return loop.Path(c_m, tau, loop.mirrors(poles), lambda frequency: (pole(second)(frequency), 1.0))


def two_pole_margin(ratio, first, second):
    """Phase margin of ratio / ((1 + s first)(1 + s second)), from the crossing solved as a quadratic in w^2."""
    roots = np.roots([(first * second) ** 2, first ** 2 + second ** 2, 1 - ratio ** 2])
    omega = math.sqrt(max(root.real for root in roots if abs(root.imag) < 1e-30))
    return 180 - math.degrees(math.atan(omega * first) + math.atan(omega * second))


# POLE MODEL
def test_response_is_the_mirror_paths_times_the_poles():
    a, b, c, tau, second = 2e-9, 3e-9, 5e-9, 10e-9, 4e-9
    path = hand_path(tau=tau, second=second, poles=(a, b, c))
    frequency = 3e6
    s = 2j * math.pi * frequency
    expected = (1 / (1 + s * a) + 1 / ((1 + s * b) * (1 + s * c))) / 2 / (1 + s * tau) / (1 + s * second)
    assert path.response(frequency) == pytest.approx(expected, rel=1e-12, abs=0)
    assert path.response(1.0) == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("c_fixed, tau", [(0.5e-12, 5e-9), (2e-12, 5e-9), (0.5e-12, 20e-9)])
def test_pinch_of_a_single_pole_against_the_hand_sine(c_fixed, tau):
    x = OMEGA * tau
    real, imaginary = c_fixed + C_M / (1 + x ** 2), -C_M * x / (1 + x ** 2)
    expected = abs(imaginary) / math.hypot(real, imaginary)
    assert loop.pinch(hand_path(tau=tau), c_fixed) == pytest.approx(expected, rel=1e-9, abs=0)
    assert loop.port(hand_path(tau=tau), c_fixed, loop.FREQUENCY) == pytest.approx(complex(real, imaginary), rel=1e-12, abs=0)


def test_pinch_vanishes_without_a_pole():
    assert loop.pinch(hand_path(), 1e-12) == pytest.approx(0.0, abs=1e-15)


@pytest.mark.parametrize("ratio, first, second", [(20.0, 10e-9, 2e-9), (5.0, 10e-9, 10e-9), (100.0, 50e-9, 1e-9)])
def test_phase_margin_of_two_poles_against_the_crossing(ratio, first, second):
    c_fixed = C_M / ratio
    found = loop.phase_margin(hand_path(tau=first, second=second), c_fixed)
    assert found == pytest.approx(two_pole_margin(ratio, first, second), abs=0.1)


def test_phase_margin_of_two_equal_poles_at_the_hand_ratio_is_45_degrees():
    assert loop.phase_margin(hand_path(tau=10e-9, second=10e-9), EQUAL_45 * C_M) == pytest.approx(45.0, abs=0.1)


@pytest.mark.parametrize("ratio", [0.5, 0.999])
def test_loop_gain_below_one_has_no_crossing(ratio):
    assert loop.phase_margin(hand_path(tau=10e-9, second=2e-9), C_M / ratio) == math.inf


def test_loop_gain_just_above_one_crosses_near_dc():
    found = loop.phase_margin(hand_path(tau=10e-9, second=2e-9), C_M / 1.001)
    assert found == pytest.approx(two_pole_margin(1.001, 10e-9, 2e-9), abs=0.1)
    assert 170 < found < 180


def test_loop_gain_above_one_across_the_band_fails():
    with pytest.raises(SizeError, match="stays above one up to 1e\\+10 Hz"):
        loop.phase_margin(hand_path(), C_M / 2)


# C_P
def test_no_c_p_where_c_a_alone_gives_the_margin():
    assert loop.c_p_for(hand_path(tau=10e-9), 0.01e-12, 45.0) == 0.0
    assert loop.c_p_for(hand_path(tau=10e-9, second=10e-9), 1.01 * EQUAL_45 * C_M, 45.0) == 0.0


@pytest.mark.parametrize("c_a", [0.99 * EQUAL_45 * C_M, 0.5e-12, 0.01e-12])
def test_c_p_gives_45_degrees(c_a):
    path = hand_path(tau=10e-9, second=10e-9)
    c_p = loop.c_p_for(path, c_a, 45.0)
    assert c_p > 0
    assert c_a + c_p == pytest.approx(EQUAL_45 * C_M, rel=1e-2, abs=0)
    assert loop.phase_margin(path, c_a + c_p) == pytest.approx(45.0, abs=0.1)
    assert loop.phase_margin(path, 0.98 * (c_a + c_p)) < 45.0


@pytest.mark.parametrize("ratio, reached", [(6.7, True), (7.0, False)])
def test_c_p_past_the_greatest_fails(ratio, reached):
    """Two equal poles reach 45 degrees at C_M over C_fixed of 6.83."""
    c_a = 0.5e-12
    path = hand_path(c_m=ratio * (c_a + loop.GREATEST_CP), tau=10e-9, second=10e-9)
    if reached:
        assert loop.c_p_for(path, c_a, 45.0) < loop.GREATEST_CP
    else:
        with pytest.raises(SizeError, match="budget phase_margin: no C_P up to 200 pF gives 45 degrees"):
            loop.c_p_for(path, c_a, 45.0)


# TARGETS
def table():
    return copy.deepcopy(tomllib.loads(TARGETS.read_text()))


@pytest.fixture(scope="module")
def targets():
    return loop.read_targets(table(), "t.toml")


def test_targets_are_read_in_their_units(targets):
    assert (targets.r_el, targets.c_a, targets.c_z_wire) == pytest.approx((5e3, 0.5e-12, 50e-15), rel=1e-12, abs=0)
    assert (targets.phase_margin, targets.pinch, targets.pinch_plan) == (45.0, pytest.approx(0.015), "report")


@pytest.mark.parametrize("plan", ["Budget", "", "stop", 1, None])
def test_pinch_plan_other_than_budget_or_report_fails(plan):
    found = table()
    if plan is None:
        del found["loop"]["pinch_plan"]
    else:
        found["loop"]["pinch_plan"] = plan
    with pytest.raises(SizeError, match=r"t\.toml \[loop\]: pinch_plan must be \"budget\" or \"report\""):
        loop.read_targets(found, "t.toml")


@pytest.mark.parametrize("value", [None, 0, -1.0, "5"])
@pytest.mark.parametrize("key", ["r_el_kohm", "c_a_pf", "c_z_wire_ff", "phase_margin_deg", "pinch_pct"])
def test_target_that_is_no_positive_number_fails_by_name(key, value):
    found = table()
    if value is None:
        del found["loop"][key]
    else:
        found["loop"][key] = value
    with pytest.raises(SizeError, match=rf"\[loop\]: {key} must be a positive number"):
        loop.read_targets(found, "t.toml")


def test_missing_section_fails():
    found = table()
    del found["loop"]
    with pytest.raises(SizeError, match=r"no \[loop\] targets"):
        loop.read_targets(found, "t.toml")


# PORT LOOP
def ota_at(point, low, high, lower_poles=(0.0, 0.0, 0.0), upper_poles=(0.0, 0.0, 0.0), output=0.0):
    """An OTA prediction of G at the lower and upper edges, S."""
    steps = [SimpleNamespace(gm=low, output=output, response=loop.mirrors(lower_poles))]
    steps += [SimpleNamespace(gm=(low + high) / 2, output=output, response=loop.mirrors((0.0, 0.0, 0.0)))] * 3
    steps += [SimpleNamespace(gm=high, output=output, response=loop.mirrors(upper_poles))]
    return SimpleNamespace(point=point, steps=steps)


def conveyor_at(point, c_z, second=0.0, alpha=1.0):
    """A conveyor prediction: a follower pole of second, a copy of alpha and c_z at z."""
    return SimpleNamespace(point=point, follower=lambda frequency: (pole(second)(frequency), alpha, c_z))


def hand_pinch(targets, gm, c_z, c_fixed):
    c_m, tau = gm * targets.r_el * C1, targets.r_el * (c_z + targets.c_z_wire)
    return loop.pinch(hand_path(c_m=c_m, tau=tau), c_fixed)


def test_paths_take_c_m_and_the_z_pole_from_both_predictions(targets):
    found = loop.paths(ota_at(TYPICAL, 10e-6, 40e-6, output=20e-15), conveyor_at(TYPICAL, 0.93e-12, alpha=1.02), targets, C1)
    assert found["lower"].c_m == pytest.approx(1.02 * 10e-6 * 5e3 * C1, rel=1e-12, abs=0)
    assert found["upper"].c_m == pytest.approx(1.02 * 40e-6 * 5e3 * C1, rel=1e-12, abs=0)
    assert found["upper"].r_el_c_z == pytest.approx(5e3 * 1e-12, rel=1e-12, abs=0)
    assert found["upper"].conveyor(loop.FREQUENCY) == (1.0, 1.0)


@pytest.mark.parametrize("scale, missed", [(1.0001, False), (0.9999, True)])
@pytest.mark.parametrize("plan", ["budget", "report"])
def test_pinch_just_past_its_limit(targets, plan, scale, missed):
    """One pole: C_A alone gives the margin, so C_P is nil and the pinch is that of C_A against C_M H."""
    limit = hand_pinch(targets, 20e-6, 0.95e-12, targets.c_a)
    planned = dataclasses.replace(targets, pinch=scale * limit, pinch_plan=plan)
    arguments = planned, [ota_at(TYPICAL, 5e-6, 20e-6)], [conveyor_at(TYPICAL, 0.95e-12)], C1
    if missed and plan == "budget":
        with pytest.raises(SizeError, match=rf"budget pinch: group loop: {100 * limit:.2f}% at the upper edge with C_P of 0\.00 pF at tt, 3\.3 V, 27 C"):
            loop.size(*arguments)
        return
    found = loop.size(*arguments)
    assert found.c_p == 0.0
    assert [(miss.budget, miss.point) for miss in found.misses] == ([("pinch", TYPICAL)] if missed else [])


@pytest.mark.parametrize("order", [1, -1])
def test_pinch_miss_names_the_greater_point_in_both_orders(targets, order):
    otas = [ota_at(SS, 5e-6, 20e-6), ota_at(FF, 5e-6, 20e-6)][::order]
    conveyors = [conveyor_at(SS, 1.95e-12), conveyor_at(FF, 0.95e-12)][::order]
    found = loop.size(targets, otas, conveyors, C1)
    assert hand_pinch(targets, 20e-6, 1.95e-12, targets.c_a) > hand_pinch(targets, 20e-6, 0.95e-12, targets.c_a) > targets.pinch
    assert [(miss.budget, miss.point) for miss in found.misses] == [("pinch", SS)]
    figures = loop.figures(found)
    assert figures["pinch_at"] == "ss, 3 V, 125 C, upper edge"
    assert figures["pinch_pct_greatest"] == pytest.approx(100 * hand_pinch(targets, 20e-6, 1.95e-12, targets.c_a), rel=1e-3, abs=0)


@pytest.mark.parametrize("order", [1, -1])
def test_c_p_is_the_greatest_that_a_point_needs_in_both_orders(targets, order):
    """Two equal poles at each point: C_A + C_P is C_M of the upper edge over 6.83 at the greater G."""
    tau = targets.r_el * (0.95e-12 + targets.c_z_wire)
    otas = [ota_at(SS, 25e-6, 100e-6), ota_at(FF, 25e-6, 150e-6)][::order]
    conveyors = [conveyor_at(SS, 0.95e-12, tau), conveyor_at(FF, 0.95e-12, tau)][::order]
    found = loop.size(dataclasses.replace(targets, pinch=1.0), otas, conveyors, C1)
    assert targets.c_a + found.c_p == pytest.approx(EQUAL_45 * 150e-6 * targets.r_el * C1, rel=1e-2, abs=0)
    assert found.misses == []
    least = min(found.edges, key=lambda one: one.margin)
    assert (least.point, least.edge) == (FF, "upper") and least.margin == pytest.approx(45.0, abs=0.1)


@pytest.mark.parametrize("order", [1, -1])
def test_margin_miss_names_the_least_margin_in_both_orders(targets, order):
    """A lower edge of greater G than the upper one, with a mirror pole, misses the margin that C_P gives the upper."""
    tau = targets.r_el * (0.95e-12 + targets.c_z_wire)
    otas = [ota_at(SS, 60e-6, 20e-6, lower_poles=(5e-9, 5e-9, 0.0)), ota_at(FF, 40e-6, 20e-6, lower_poles=(5e-9, 5e-9, 0.0))][::order]
    conveyors = [conveyor_at(SS, 0.95e-12, tau), conveyor_at(FF, 0.95e-12, tau)][::order]
    found = loop.size(dataclasses.replace(targets, pinch=1.0), otas, conveyors, C1)
    assert [(miss.budget, miss.point) for miss in found.misses] == [("phase_margin", SS)]
    assert "at the lower edge" in str(found.misses[0])
    assert loop.figures(found)["phase_margin_at"] == "ss, 3 V, 125 C, lower edge"


def test_no_common_point_fails(targets):
    with pytest.raises(SizeError, match="no point at which both the OTA and the conveyor are predicted"):
        loop.size(targets, [ota_at(SS, 5e-6, 20e-6)], [conveyor_at(FF, 0.95e-12)], C1)
