import copy
import dataclasses
import math
import tomllib
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from scipy.optimize import brentq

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
    assert loop.phase_margin(hand_path(tau=10e-9, second=2e-9), C_M / ratio) == 180.0


def test_loop_gain_just_above_one_crosses_near_dc():
    found = loop.phase_margin(hand_path(tau=10e-9, second=2e-9), C_M / 1.001)
    assert found == pytest.approx(two_pole_margin(1.001, 10e-9, 2e-9), abs=0.1)
    assert 170 < found < 180


def test_loop_gain_above_one_across_the_band_fails():
    with pytest.raises(SizeError, match="stays above one up to 1e\\+10 Hz"):
        loop.phase_margin(hand_path(), C_M / 2)


# EVERY CROSSING
def shaped(gains, phases):
    """A loop over the band whose log gain and phase (degrees) are piecewise linear in log frequency through the given
    corners, spread evenly over the band."""
    frequencies = loop.band()
    corners = np.linspace(0.0, 1.0, len(gains))
    where = np.linspace(0.0, 1.0, len(frequencies))
    level = np.interp(where, corners, np.log(gains))
    phase = np.interp(where, corners, np.radians(phases))
    return np.exp(level + 1j * phase)


@pytest.mark.parametrize("phases", [(-150.0, -100.0, -110.0), (-110.0, -100.0, -150.0)])
def test_least_phase_margin_of_three_crossings_in_both_orders(phases):
    """|L| falls through one, rises through it and falls again, with the phase held flat at each crossing."""
    first, second, third = phases
    found, _ = loop.stability(shaped([4, 4, 4, 0.25, 0.25, 4, 4, 0.25, 0.25], [0, first, first, first, second, second, third, third, third]))
    assert found == pytest.approx(30.0, abs=0.01)


def test_a_gain_that_rises_through_one_above_1_mhz_is_counted():
    """Under one at the bottom, up through one and down again, with 130 and 160 degrees of lag at the crossings."""
    frequencies = loop.band()
    loop_gain = shaped([0.5, 0.5, 2, 2, 0.1], [0, -130, -130, -160, -160])
    rises = int(np.flatnonzero(np.abs(loop_gain) >= 1)[0])
    assert frequencies[rises] > 1e6
    assert loop.stability(loop_gain)[0] == pytest.approx(20.0, abs=0.01)
    assert loop.stability(shaped([0.5, 0.5, 2, 2, 0.1], [0, -160, -160, -130, -130]))[0] == pytest.approx(20.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.5, 0.25), (0.25, 0.5)])
def test_least_gain_margin_of_two_axis_crossings_in_both_orders(first, second):
    """The phase passes -180 degrees at the gain first, comes back and passes it again at the gain second."""
    found = loop.stability(shaped([0.9, first, first, first, second, second, second, 0.01],
                                  [0, -170, -190, -170, -170, -190, -190, -200]))[1]
    assert found == pytest.approx(-20 * math.log10(max(first, second)), abs=0.05)


def test_no_axis_crossing_leaves_an_infinite_gain_margin():
    assert loop.stability(shaped([0.5, 0.01], [0, -90]))[1] == math.inf


@pytest.mark.parametrize("gains", [[0.5, 0.1], [4, 0.1]])
def test_a_negative_capacitance_fails_the_phase_margin(gains):
    assert loop.stability(-shaped(gains, [0, -60])) == (-180.0, -math.inf)


def test_a_lag_past_a_turn_reads_as_a_negative_margin():
    assert loop.stability(shaped([4, 4, 0.1], [0, -400, -400]))[0] == pytest.approx(-220.0, abs=0.5)


@pytest.mark.parametrize("lead", [150.0, 170.0])
def test_a_lead_towards_180_degrees_counts_as_a_lag(lead):
    assert loop.stability(shaped([4, 4, 0.1], [0, lead, lead]))[0] == pytest.approx(180 - lead, abs=0.01)
    assert loop.stability(shaped([4, 4, 0.1], [0, -lead, -lead]))[0] == pytest.approx(180 - lead, abs=0.01)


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


def test_c_p_past_a_gain_that_stays_above_one_is_found():
    """Without a pole the loop's gain is C_M/C_fixed at every frequency, so every C_fixed under C_M misses and the
    least C_P leaves C_fixed at C_M, where the gain no longer exceeds one."""
    c_p = loop.c_p_for(hand_path(), 0.5e-12, 45.0)
    assert 0.5e-12 + c_p == pytest.approx(C_M, rel=1e-3, abs=0)


def test_c_p_clears_a_second_crossing_that_a_larger_c_p_reaches():
    """A resonant shelf: a gain that falls under one and rises through it again near 20 MHz with more lag. C_P must
    clear the shelf, not stop at the first C_P whose first crossing has the margin."""
    shelf = hand_path(tau=10e-9)

    def conveyor(frequency):
        s = 2j * math.pi * frequency / (2 * math.pi * 20e6)
        return 1.0 / (1 + 0.1 * s + s * s), 1.0

    path = loop.Path(C_M, 1e-9, lambda frequency: 1.0, conveyor)
    c_p = loop.c_p_for(path, 0.01e-12, 45.0)
    assert loop.phase_margin(path, 0.01e-12 + c_p) >= 45.0
    for scale in (0.5, 0.8, 0.95):
        assert loop.phase_margin(path, 0.01e-12 + scale * c_p) < 45.0
    assert loop.c_p_for(shelf, 0.01e-12, 45.0) == 0.0


# TARGETS
def table():
    return copy.deepcopy(tomllib.loads(TARGETS.read_text()))


@pytest.fixture(scope="module")
def targets():
    return loop.read_targets(table(), "t.toml")


def test_targets_are_read_in_their_units(targets):
    assert (targets.r_el, targets.c_a, targets.c_z_wire) == pytest.approx((5e3, 0.5e-12, 50e-15), rel=1e-12, abs=0)
    assert (targets.phase_margin, targets.margin_error, targets.gain_margin) == (45.0, 0.0, 6.0)
    assert (targets.pinch, targets.change, targets.pinch_plan) == (pytest.approx(0.015), pytest.approx(0.25), "report")


@pytest.mark.parametrize("error, target", [(3.5, 48.5), (0.0, 45.0), (-2.0, 45.0)])
def test_margin_target_is_raised_by_an_optimistic_model_only(targets, error, target):
    assert dataclasses.replace(targets, margin_error=error).margin_target == target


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
@pytest.mark.parametrize("key", ["r_el_kohm", "c_a_pf", "c_z_wire_ff", "phase_margin_deg", "gain_margin_db", "pinch_pct", "change_pct"])
def test_target_that_is_no_positive_number_fails_by_name(key, value):
    found = table()
    if value is None:
        del found["loop"][key]
    else:
        found["loop"][key] = value
    with pytest.raises(SizeError, match=rf"\[loop\]: {key} must be a positive number"):
        loop.read_targets(found, "t.toml")


@pytest.mark.parametrize("value", [None, "2", True, math.nan])
def test_margin_error_that_is_no_number_fails(value):
    found = table()
    if value is None:
        del found["loop"]["margin_error_deg"]
    else:
        found["loop"]["margin_error_deg"] = value
    with pytest.raises(SizeError, match=r"\[loop\]: margin_error_deg must be a number"):
        loop.read_targets(found, "t.toml")


def test_missing_section_fails():
    found = table()
    del found["loop"]
    with pytest.raises(SizeError, match=r"no \[loop\] targets"):
        loop.read_targets(found, "t.toml")


# PORT LOOP
HOT = Point("tt", 3.3, 125.0)
SS_HOT = Point("ss", 3.0, 125.0)
FF_HOT = Point("ff", 3.6, 125.0)


def ota_at(point, low, high, lower_poles=(0.0, 0.0, 0.0), upper_poles=(0.0, 0.0, 0.0), output=0.0):
    """An OTA prediction of G at the lower and upper edges, S."""
    steps = [SimpleNamespace(gm=low, output=output, response=loop.mirrors(lower_poles))]
    steps += [SimpleNamespace(gm=(low + high) / 2, output=output, response=loop.mirrors((0.0, 0.0, 0.0)))] * 3
    steps += [SimpleNamespace(gm=high, output=output, response=loop.mirrors(upper_poles))]
    return SimpleNamespace(point=point, steps=steps)


def conveyor_at(point, c_z, second=0.0, wp=1.0, wn=1.0, wp_lag=0.0, wn_lag=0.0):
    """A conveyor prediction: a follower pole of second, copies of wp and wn, each behind its own pole, and c_z."""
    def copies(frequency):
        return pole(second)(frequency), wp * pole(wp_lag)(frequency), wn * pole(wn_lag)(frequency), c_z
    return SimpleNamespace(point=point, copies=copies)


def test_each_side_is_driven_through_its_own_copy(targets):
    """Side a (A driven) through wn and side b (B driven) through wp, each with its own gain and lag."""
    found = loop.paths(ota_at(TYPICAL, 10e-6, 40e-6, output=20e-15),
                       conveyor_at(TYPICAL, 0.93e-12, wp=1.02, wn=0.97, wp_lag=1e-9, wn_lag=8e-9), targets, C1)
    for edge, gm in (("lower", 10e-6), ("upper", 40e-6)):
        assert found["a", edge].c_m == pytest.approx(0.97 * gm * 5e3 * C1, rel=1e-4, abs=0)
        assert found["b", edge].c_m == pytest.approx(1.02 * gm * 5e3 * C1, rel=1e-4, abs=0)
    assert found["a", "upper"].r_el_c_z == pytest.approx(5e3 * 1e-12, rel=1e-12, abs=0)
    s = 2j * math.pi * loop.FREQUENCY
    z_pole = 1 / (1 + s * 5e3 * 1e-12)
    for side, lag in (("a", 8e-9), ("b", 1e-9)):
        # C_M is read at 100 kHz, where the copy's pole already turns it by a little
        rest = abs(pole(lag)(loop.REST))
        assert found[side, "upper"].response(loop.FREQUENCY) == pytest.approx(z_pole * pole(lag)(loop.FREQUENCY) / rest, rel=1e-9)


def test_the_side_whose_copy_lags_sets_the_least_c_p(targets):
    """The wn copy behind a pole of 20 ns needs more C_P than the wp copy without one; swapped, side b sets it."""
    tau = targets.r_el * (0.95e-12 + targets.c_z_wire)
    planned = dataclasses.replace(targets, pinch=1.0, change=1e-3)
    for lagging, side in (("wn_lag", "a"), ("wp_lag", "b")):
        conveyor = conveyor_at(HOT, 0.95e-12, tau, **{lagging: 20e-9})
        found = loop.size(planned, [ota_at(HOT, 25e-6, 100e-6)], [conveyor], C1)
        path = next(one.path for one in found.edges if (one.side, one.edge) == (side, "upper"))
        assert found.c_p_least == pytest.approx(loop.c_p_for(path, targets.c_a, 45.0), rel=1e-9)
        other = next(one.path for one in found.edges if one.side != side and one.edge == "upper")
        assert loop.c_p_for(other, targets.c_a, 45.0) < 0.8 * found.c_p_least


@pytest.mark.parametrize("order", [1, -1])
def test_c_p_least_is_the_greatest_that_a_point_needs_in_both_orders(targets, order):
    """Two equal poles at each point: C_A + C_P is C_M of the upper edge over 6.83 at the greater G."""
    tau = targets.r_el * (0.95e-12 + targets.c_z_wire)
    otas = [ota_at(SS, 25e-6, 100e-6), ota_at(FF, 25e-6, 150e-6)][::order]
    conveyors = [conveyor_at(SS, 0.95e-12, tau), conveyor_at(FF, 0.95e-12, tau)][::order]
    found = loop.size(dataclasses.replace(targets, pinch=1.0, change=1e-3), otas, conveyors, C1)
    assert targets.c_a + found.c_p_least == pytest.approx(EQUAL_45 * 150e-6 * targets.r_el * C1, rel=1e-2, abs=0)
    assert found.c_p >= found.c_p_least


def test_raised_margin_target_raises_c_p(targets):
    tau = targets.r_el * (0.95e-12 + targets.c_z_wire)
    arguments = [ota_at(HOT, 25e-6, 100e-6)], [conveyor_at(HOT, 0.95e-12, tau)], C1
    plain = loop.size(dataclasses.replace(targets, pinch=1.0, change=1e-3), *arguments)
    raised = loop.size(dataclasses.replace(targets, pinch=1.0, change=1e-3, margin_error=5.0), *arguments)
    assert raised.c_p_least > 1.05 * plain.c_p_least
    upper = next(one.path for one in raised.edges if (one.side, one.edge) == ("a", "upper"))
    assert loop.phase_margin(upper, targets.c_a + raised.c_p_least) == pytest.approx(50.0, abs=0.1)


# CHANGE AND THE TRADE
def hand_change(gm_low, gm_high, c_fixed):
    upper, lower = gm_high * 5e3 * C1, gm_low * 5e3 * C1
    return (upper - lower) / (c_fixed + upper)


@pytest.mark.parametrize("order", [1, -1])
def test_change_is_taken_at_the_hottest_points_in_both_orders(targets, order):
    cold = Point("ss", 3.0, -40.0)
    chosen = [(point, loop.paths(ota_at(point, low, high), conveyor_at(point, 0.95e-12), targets, C1))
              for point, low, high in ((SS_HOT, 10e-6, 40e-6), (FF_HOT, 10e-6, 30e-6), (cold, 10e-6, 11e-6))][::order]
    found = {one.point: one for one in loop.changes(chosen, 20e-12)}
    assert set(found) == {SS_HOT, FF_HOT}
    assert found[SS_HOT].change == pytest.approx(hand_change(10e-6, 40e-6, 20e-12), rel=1e-9)
    assert found[FF_HOT].x == pytest.approx(30e-6 * 5e3 * C1 / (20e-12 + 30e-6 * 5e3 * C1), rel=1e-9)


def test_trade_meets_where_the_two_margins_are_equal(targets):
    """One point with a lagging path: the pinch margin rises and the change margin falls with C_P, and the trade takes
    the C_P at which they are equal as fractions of their budgets."""
    planned = dataclasses.replace(targets, pinch=0.02, change=0.25)
    chosen = [(HOT, loop.paths(ota_at(HOT, 10e-6, 40e-6), conveyor_at(HOT, 0.95e-12, wp_lag=8e-9, wn_lag=8e-9), planned, C1))]

    def difference(c_p):
        margins = loop.least_margins(planned, chosen, c_p)
        return margins["pinch"][0] - margins["change"][0]

    meet = brentq(difference, 1e-12, 190e-12, xtol=1e-16)
    assert loop.trade(planned, chosen, 0.0) == pytest.approx(meet, rel=1e-3)
    assert loop.trade(planned, chosen, 1.5 * meet) == pytest.approx(1.5 * meet, rel=1e-9)


# JUDGING
def judged(targets, pinches=(0.01,), margins=(60.0,), gains=(20.0,), changes=(0.3,), c_p=20e-12, c_p_least=10e-12):
    points = [SS, FF, HOT]
    path = hand_path()
    edges = [loop.Edge(points[index], "upper", "a", path, margins[index % len(margins)], gains[index % len(gains)],
                       pinches[index % len(pinches)]) for index in range(3)]
    found_changes = [loop.Change(points[index], value, 0.5) for index, value in enumerate(changes)]
    return loop.judge(targets, loop.Result(c_p, c_p_least, edges, found_changes, [], {}))


@pytest.mark.parametrize("budget, arguments, missed", [
    ("pinch", {"pinches": (0.0149,)}, False), ("pinch", {"pinches": (0.0151,)}, True),
    ("phase_margin", {"margins": (44.96,)}, False), ("phase_margin", {"margins": (44.9,)}, True),
    ("gain_margin", {"gains": (6.01,)}, False), ("gain_margin", {"gains": (5.99,)}, True),
    ("change", {"changes": (0.2501,)}, False), ("change", {"changes": (0.2499,)}, True),
])
def test_each_budget_just_past_its_limit(targets, budget, arguments, missed):
    assert [miss.budget for miss in judged(targets, **arguments)] == ([budget] if missed else [])


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("budget, key, values, point", [
    ("pinch", "pinches", (0.02, 0.03, 0.01), FF), ("phase_margin", "margins", (40.0, 30.0, 60.0), FF),
    ("gain_margin", "gains", (5.0, 3.0, 9.0), FF), ("change", "changes", (0.2, 0.1, 0.3), FF),
])
def test_a_miss_names_the_worst_point_in_both_orders(targets, order, budget, key, values, point):
    """The worst value sits at FF, the second of three points; reversed, it moves to the second of the reversed."""
    ordered = values[::order]
    expected = [SS, FF, HOT][ordered.index(values[1])]
    found = [miss for miss in judged(targets, **{key: ordered}) if miss.budget == budget]
    assert [miss.point for miss in found] == [expected]


def test_pinch_and_change_that_both_miss_collide(targets):
    found = judged(targets, pinches=(0.02,), changes=(0.2, 0.1, 0.3))
    assert [miss.budget for miss in found] == ["pinch", "change", "pinch and change collide"]
    assert found[-1].point == FF and "C_P of 20.00 pF, the trade's best, misses both" in str(found[-1])


def test_change_that_misses_at_the_least_c_p_collides_with_the_margin(targets):
    found = judged(targets, changes=(0.2,), c_p=10e-12, c_p_least=10e-12)
    assert [miss.budget for miss in found] == ["change", "phase_margin and change collide"]
    assert [miss.budget for miss in judged(targets, changes=(0.2,))] == ["change"]


def test_report_plan_writes_the_misses_and_budget_plan_stops(targets):
    tau = targets.r_el * (0.95e-12 + targets.c_z_wire)
    arguments = [ota_at(HOT, 25e-6, 100e-6)], [conveyor_at(HOT, 0.95e-12, tau, wp_lag=8e-9, wn_lag=8e-9)], C1
    found = loop.size(dataclasses.replace(targets, pinch=1e-3), *arguments)
    assert found.misses and found.misses[0].budget == "pinch"
    with pytest.raises(SizeError, match="budget pinch: group loop: "):
        loop.size(dataclasses.replace(targets, pinch=1e-3, pinch_plan="budget"), *arguments)


def test_no_common_point_fails(targets):
    with pytest.raises(SizeError, match="no point at which both the OTA and the conveyor are predicted"):
        loop.size(targets, [ota_at(SS, 5e-6, 20e-6)], [conveyor_at(FF, 0.95e-12)], C1)


# FIGURES
@pytest.mark.parametrize("order", [1, -1])
def test_c_m_ends_are_written_with_their_points_in_both_orders(targets, order):
    otas = [ota_at(SS_HOT, 8e-6, 30e-6), ota_at(FF_HOT, 12e-6, 50e-6)][::order]
    conveyors = [conveyor_at(SS_HOT, 0.95e-12), conveyor_at(FF_HOT, 0.95e-12)][::order]
    found = loop.figures(loop.size(dataclasses.replace(targets, pinch=1.0, change=1e-3), otas, conveyors, C1))
    assert found["c_m_pf_lower"] == [pytest.approx(0.4), pytest.approx(0.6)]
    assert found["c_m_pf_upper"] == [pytest.approx(1.5), pytest.approx(2.5)]
    assert found["c_m_lower_at"] == found["c_m_upper_at"] == [str(SS_HOT), str(FF_HOT)]
    assert found["x_upper_125c"][0] < found["x_upper_125c"][1]
