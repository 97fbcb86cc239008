import cmath
import csv
import dataclasses
import io
import math
import os
import shutil
import subprocess
import sys
import tomllib
from fractions import Fraction
from pathlib import Path
from types import SimpleNamespace

import pytest

import decks
from filmek import design, luts, mismatch, netlist, size
from filmek.kit import Kit
from filmek.size import conveyor, loop, ota
from filmek.size.core import UNIT, Miss, Point, SizeError, worst
from filmek.size.ota import Prediction, Step

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
TARGETS = CASES / "targets.toml"
BENCH = ROOT / "benches/tuning.sp"
TT = Point("tt", 3.3, 27.0)
SS = Point("ss", 3.0, 125.0)
FF = Point("ff", 3.6, -40.0)


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def targets():
    return dataclasses.replace(ota.load_targets(TARGETS), corners=("tt",), temperatures=(27.0,))


@pytest.fixture(scope="module")
def tables(kit):
    return luts.Tables(CASES / "luts", kit)


@pytest.fixture(scope="module")
def fitted():
    return mismatch.load(CASES / "mismatch.toml")


@pytest.fixture(scope="module")
def result(targets, tables, fitted):
    return ota.size(targets, tables, fitted)


# SYNTHETIC PREDICTIONS
def step(gm, tail=20e-6, supply=100e-6, offset=0.0, pair_gmid=20.0, delay=1e-9):
    return Step(0.8, tail, gm, pair_gmid, {"p": 10.0, "n": 10.0}, supply, offset, 0.3, {}, delay=delay)


def prediction(point=TT, ratio=3.6, capacity=30e-6, supply=100e-6, errors=None, middle=20e-6, low=200e-6, systematic=0.0,
               pair_gmid=20.0, lower=2e-9, upper=1e-9):
    """Five steps whose G rises by ratio from low, m = 2, the given capacity and supply, the middle step's tail
    current, systematic input offset (V) and pair gm/ID, and the delays at the lower and upper edges (s)."""
    gms = [low * ratio ** (index / 4) for index in range(5)]
    delays = [lower, 1e-9, 1e-9, 1e-9, upper]
    steps = [step(gm, capacity / 2 if index == 0 else middle if index == 2 else 20e-6, offset=systematic * gm if index == 2 else 0.0,
                  pair_gmid=pair_gmid if index == 2 else 20.0, delay=delays[index]) for index, gm in enumerate(gms)]
    found = {group: 0.01 for group in ("tail", "pmirror", "nmirror", "pbias", "nbias")}
    found.update(errors or {})
    return Prediction(point, (0.74, 0.77, 0.81), steps, supply, found, 2.0)


def budgets(targets, predictions):
    return [miss.budget for miss in ota.judge(targets, predictions)]


def test_synthetic_prediction_meets_every_budget(targets):
    assert ota.judge(targets, [prediction()]) == []


def test_ratio_just_under_the_limit_fails_and_names_the_point(targets):
    misses = ota.judge(targets, [prediction(SS, ratio=3.4999)])
    assert [miss.budget for miss in misses] == ["gm_ratio"]
    assert "ss, 3 V, 125 C" in str(misses[0]) and "3.4999" in str(misses[0])
    assert budgets(targets, [prediction(SS, ratio=3.5001)]) == []


@pytest.mark.parametrize("order", [1, -1])
def test_least_ratio_is_found_in_both_orders(targets, order):
    chosen = [prediction(TT, ratio=3.7), prediction(SS, ratio=3.45), prediction(FF, ratio=3.48)][::order]
    misses = ota.judge(targets, chosen)
    assert [miss.point for miss in misses] == [SS]


def test_capacity_just_under_twice_the_peak_fails(targets):
    limit = targets.capacity * targets.peak_iz
    assert budgets(targets, [prediction(capacity=0.9999 * limit)]) == ["capacity"]
    assert budgets(targets, [prediction(capacity=1.0001 * limit)]) == []


@pytest.mark.parametrize("order", [1, -1])
def test_least_capacity_is_found_in_both_orders(targets, order):
    limit = targets.capacity * targets.peak_iz
    chosen = [prediction(TT, capacity=0.99 * limit), prediction(FF, capacity=0.95 * limit)][::order]
    assert [miss.point for miss in ota.judge(targets, chosen)] == [FF]


def test_supply_just_over_the_budget_fails(targets):
    assert budgets(targets, [prediction(supply=1.0001 * targets.supply)]) == ["supply"]
    assert budgets(targets, [prediction(supply=0.9999 * targets.supply)]) == []


@pytest.mark.parametrize("order", [1, -1])
def test_greatest_supply_is_found_in_both_orders(targets, order):
    chosen = [prediction(SS, supply=1.2 * targets.supply), prediction(FF, supply=1.1 * targets.supply)][::order]
    assert [miss.point for miss in ota.judge(targets, chosen)] == [SS]


@pytest.mark.parametrize("error, missed", [(0.0501, True), (0.0499, False), (-0.0501, True), (-0.0499, False)])
def test_bias_error_just_past_the_budget_fails_in_either_sense(targets, error, missed):
    misses = ota.judge(targets, [prediction(errors={"nbias": error})])
    assert [miss.group for miss in misses] == (["nbias"] if missed else [])


@pytest.mark.parametrize("order", [1, -1])
def test_largest_bias_error_is_found_in_both_orders_and_signs(targets, order):
    chosen = [prediction(TT, errors={"pbias": 0.06}), prediction(SS, errors={"pbias": -0.08})][::order]
    misses = ota.judge(targets, chosen)
    assert [miss.point for miss in misses] == [SS] and "-8.00%" in str(misses[0])


def test_delays_come_first(targets):
    misses = ota.judge(targets, [prediction(ratio=3.0, capacity=19e-6, errors={"tail": 0.07}, lower=4e-9, upper=2e-9)])
    assert [miss.budget for miss in misses] == ["delay_upper", "delay_lower", "bias_error", "capacity", "gm_ratio"]


@pytest.mark.parametrize("group", ["tail", "pbias", "nbias"])
def test_copy_error_of_every_bias_group_is_judged(targets, group):
    misses = ota.judge(targets, [prediction(SS, errors={group: -0.0501})])
    assert [(miss.budget, miss.group, miss.point) for miss in misses] == [("bias_error", group, SS)]
    assert "-5.01%" in str(misses[0])


@pytest.mark.parametrize("group", ["pmirror", "nmirror"])
def test_copy_error_of_a_signal_mirror_is_judged_by_its_costs_alone(targets, group):
    """Its costs, the supply and the systematic offset that the null must reach, are budgets of their own."""
    assert ota.judge(targets, [prediction(SS, errors={group: -0.2})]) == []


# DELAY
@pytest.mark.parametrize("budget, edge, limit", [("delay_upper", "upper", 1.5e-9), ("delay_lower", "lower", 3e-9)])
@pytest.mark.parametrize("factor, missed", [(1.001, True), (0.999, False)])
def test_delay_just_past_its_budget_is_missed(targets, budget, edge, limit, factor, missed):
    misses = ota.judge(targets, [prediction(SS, **{edge: factor * limit})])
    assert [(miss.budget, miss.group, miss.point) for miss in misses] == ([(budget, "pmirror", SS)] if missed else [])


@pytest.mark.parametrize("edge", ["lower", "upper"])
@pytest.mark.parametrize("order", [1, -1])
def test_greatest_delay_is_found_in_both_orders(targets, edge, order):
    chosen = [prediction(TT, **{edge: 5e-9}), prediction(SS, **{edge: 6e-9}), prediction(FF, **{edge: 4e-9})][::order]
    misses = ota.judge(targets, chosen)
    assert [miss.point for miss in misses] == [SS] and "6.000 ns" in str(misses[0])


def test_lead_is_no_delay_miss(targets):
    """A lead reads as a negative delay, which meets a budget of at most some delay."""
    assert ota.judge(targets, [prediction(lower=-4e-9, upper=-2e-9)]) == []


@pytest.mark.parametrize("phase, delay", [(-0.01, 0.01), (0.01, -0.01), (-3.0, 3.0), (3.0, -3.0)])
def test_delay_of_keeps_the_sign_of_the_phase(phase, delay):
    frequency = 1e6
    found = ota.delay_of(complex(math.cos(phase), math.sin(phase)), frequency)
    assert found == pytest.approx(delay / (2 * math.pi * frequency), rel=1e-12)


# THE SIZER ON THE SMALL TABLE
def test_sizer_meets_every_binding_budget(targets, tables, result):
    assert ota.binding(targets, ota.judge(targets, result.predictions)) == []
    assert result.misses == ota.judge(targets, result.predictions)
    assert result.k == Fraction(2) and result.m == 2
    one = result.predictions[0]
    assert one.edges[0] < one.edges[1] < one.edges[2]
    middle = one.middle.tail
    assert one.steps[0].tail == pytest.approx(middle / 2, rel=0.1)
    assert one.steps[-1].tail == pytest.approx(2 * middle, rel=0.1)


def test_design_with_too_small_a_tail_fails_on_capacity(targets, tables, result):
    """First review, finding 1: an OTA that cannot deliver twice the peak i_z at the lower edge is refused."""
    groups = [dataclasses.replace(group, members={**group.members, "MT": group.members["MT"] // 2})
              if group.name == "tail" else group for group in result.sizes.groups]
    sizes = design.CellSizes("ota", groups, source="test")
    misses = ota.judge(targets, ota.predict(sizes, tables, targets))
    assert "capacity" in [miss.budget for miss in misses]


def test_budget_that_no_size_meets_stops_the_sizer(targets, tables, fitted):
    starved = dataclasses.replace(targets, supply=50e-6)
    with pytest.raises(SizeError, match=r"budget supply: group pmirror: .* at tt, 3\.\d V, 27 C, against at most 50 uA; no m or mirror length meets it"):
        ota.size(starved, tables, fitted)


def test_ratio_out_of_reach_stops_the_sizer(targets, tables, fitted):
    steep = dataclasses.replace(targets, gm_ratio=8.0)
    with pytest.raises(SizeError, match=r"budget gm_ratio: group tail: .* against at least 8; no m or mirror length meets it"):
        ota.size(steep, tables, fitted)


@pytest.mark.parametrize("budget, limits", [("delay_upper", (1e-12, 1e-6)), ("delay_lower", (1e-6, 1e-12))])
def test_binding_delay_miss_stops_the_sizer(targets, tables, fitted, budget, limits):
    """With nothing reported, a delay that no choice of less delay can meet stops the sizer, naming the budget,
    the group and the point."""
    binding = dataclasses.replace(targets, reported=(), delay_upper=limits[0], delay_lower=limits[1])
    with pytest.raises(SizeError, match=rf"budget {budget}: group pmirror: .* ns at the \w+ edge at tt, 3(\.\d)? V, 27 C, "
                                        r"against at most 0\.001 ns; no m or mirror length of less delay"):
        ota.size(binding, tables, fitted)


def test_reported_delay_miss_is_written_beside_the_sizes(targets, tables, fitted):
    reported = dataclasses.replace(targets, delay_upper=1e-12, delay_lower=1e-6)
    found = ota.size(reported, tables, fitted)
    assert [miss.budget for miss in found.misses] == ["delay_upper"]
    assert ota.figures(reported, found)["unmet"] == [str(found.misses[0])]


def test_offset_plan_size_fails_where_the_pair_is_too_small(targets, tables, fitted, result):
    planned = dataclasses.replace(targets, offset="size")
    sigma, systematic, where, miss = ota.judge_offset(planned, result.sizes, fitted, result.predictions)
    assert sigma > planned.offset_sigma and miss is not None and miss.budget == "offset"
    assert ota.judge_offset(targets, result.sizes, fitted, result.predictions)[3] is None


def test_offset_needs_the_typical_point(targets, result, fitted):
    others = [dataclasses.replace(one, point=SS) for one in result.predictions]
    with pytest.raises(SizeError, match="tt, 3.3 V, 27 C"):
        ota.judge_offset(targets, result.sizes, fitted, others)


def test_window_sigma_needs_the_typical_point(targets, tables, result, fitted):
    others = [dataclasses.replace(one, point=SS) for one in result.predictions]
    with pytest.raises(SizeError, match="window's mismatch is predicted at tt, 3.3 V, 27 C"):
        ota.window_sigma(result.sizes, tables, fitted, targets, others)


def test_offset_sigma_against_a_hand_sum(result, fitted):
    """The pair alone, by Pelgrom, is a lower bound; all ten devices with the same coefficients are an upper one."""
    middle = next(one for one in result.predictions if one.point == TT).middle
    pair = next(group for group in result.sizes.groups if group.name == "pair")
    w = pair.w * pair.members["M1"]
    alone = 2 ** 0.5 * ((middle.pair_gmid * fitted.sigma_vt("nfet", w, pair.l)) ** 2
                        + fitted.sigma_beta("nfet", w, pair.l) ** 2) ** 0.5 / middle.pair_gmid
    sigma = ota.offset_sigma(result.sizes, fitted, middle)
    assert alone < sigma < 4 * alone


class Flat:
    """Pelgrom mismatch with one coefficient for each kind, mV um for VT and % um for beta."""

    def __init__(self, vt, beta):
        self.vt, self.beta = vt, beta

    def sigma_vt(self, kind, w, l):
        return 1e-3 * self.vt[kind] / math.sqrt(w * l)

    def sigma_beta(self, kind, w, l):
        return 1e-2 * self.beta[kind] / math.sqrt(w * l)


OFFSET_SIZES = design.CellSizes("ota", [
    design.Group("pair", "nfet", 4.0, 1.0, "VSS", {"M1": 4, "M2": 4}),
    design.Group("pmirror", "pfet", 4.0, 2.0, "VDD", {"MPA": 2, "MPAO": 4, "MPB": 2, "MPBO": 4}),
    design.Group("nmirror", "nfet", 4.0, 1.0, "VSS", {"MNC": 2, "MNCO": 2}),
], source="test")


@pytest.mark.parametrize("vt, beta, expected", [
    ({"nfet": 8.0, "pfet": 12.0}, {"nfet": 0.0, "pfet": 0.0}, 3.9686e-3),
    ({"nfet": 0.0, "pfet": 0.0}, {"nfet": 0.4, "pfet": 0.8}, 0.21213e-3),
])
def test_offset_sigma_sums_the_ten_devices(vt, beta, expected):
    """Pair gm/ID 20, PMOS mirrors 10 and NMOS mirror 5 /V: VT terms of 3.2e-3, 2.7e-3 and 0.4e-3 under the root,
    or beta terms of 2e-6, 12e-6 and 4e-6, each over the pair's gm/ID."""
    middle = Step(0.8, 20e-6, 1e-4, 20.0, {"p": 10.0, "n": 5.0}, 100e-6, 0.0, 0.3, {})
    assert ota.offset_sigma(OFFSET_SIZES, Flat(vt, beta), middle) == pytest.approx(expected, rel=1e-4)


PELGROM = Flat({"nfet": 8.0, "pfet": 12.0}, {"nfet": 0.0, "pfet": 0.0})
SIGMA = 4.3301e-3  # V, of the synthetic middle step: VT terms of 3.2e-3, 2.7e-3 and 1.6e-3 under the root, over 20


def offsets(*systematic, gmids=(20.0, 20.0, 20.0)):
    """Predictions at TT, SS and FF with the given systematic input offsets (V) and pair gm/ID."""
    return [prediction(point, systematic=value, pair_gmid=gmid) for point, value, gmid in zip((TT, SS, FF), systematic, gmids)]


@pytest.mark.parametrize("order", [1, -1])
def test_offset_sigma_is_taken_at_the_typical_point(targets, order):
    chosen = offsets(0.5e-3, -1.0e-3, 1.0e-3, gmids=(20.0, 10.0, 15.0))[::order]
    assert ota.judge_offset(targets, OFFSET_SIZES, PELGROM, chosen)[0] == pytest.approx(SIGMA, rel=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_greatest_systematic_offset_keeps_its_sign_and_point(targets, order):
    chosen = offsets(0.5e-3, -3.25e-3, 2.0e-3)[::order]
    wide = dataclasses.replace(targets, null_reach=25e-3)
    sigma, systematic, where, miss = ota.judge_offset(wide, OFFSET_SIZES, PELGROM, chosen)
    assert systematic == pytest.approx(-3.25e-3) and where == SS and miss is None


@pytest.mark.parametrize("factor, missed", [(0.999, True), (1.001, False)])
@pytest.mark.parametrize("order", [1, -1])
def test_null_reach_just_past_its_budget(targets, factor, missed, order):
    """The null must reach the greatest systematic offset and 4 sigma: 3.25 + 4 x 4.330 = 20.57 mV."""
    reach = 3.25e-3 + targets.null_range * SIGMA
    planned = dataclasses.replace(targets, null_reach=factor * reach)
    miss = ota.judge_offset(planned, OFFSET_SIZES, PELGROM, offsets(0.5e-3, -3.25e-3, 2.0e-3)[::order])[3]
    if missed:
        assert (miss.budget, miss.group, miss.point) == ("null_reach", "nmirror", SS)
        assert "20.571 mV" in str(miss)
    else:
        assert miss is None


@pytest.mark.parametrize("order", [1, -1])
def test_offset_refusal_names_the_point_of_the_larger_part(targets, order):
    """sigma is predicted at the typical point, the systematic offset at its own worst point."""
    planned = dataclasses.replace(targets, offset="size", offset_sigma=1e-3)
    miss = ota.judge_offset(planned, OFFSET_SIZES, PELGROM, offsets(0.5e-3, -5.0e-3, 2.0e-3)[::order])[3]
    assert miss.point == SS and miss.budget == "offset" and miss.group == "pair"
    assert str(miss) == ("budget offset: group pair: sigma(v_os) 4.330 mV, systematic -5.000 mV at ss, 3 V, 125 C, "
                         "against at most 1 mV each")
    miss = ota.judge_offset(planned, OFFSET_SIZES, PELGROM, offsets(0.5e-3, -3.25e-3, 2.0e-3)[::order])[3]
    assert miss.point == TT and "systematic -3.250 mV" in str(miss)


@pytest.mark.parametrize("limit, missed", [(4.999e-3, True), (5.001e-3, False)])
def test_negative_systematic_offset_just_past_the_plan_fails(targets, limit, missed):
    planned = dataclasses.replace(targets, offset="size", offset_sigma=limit)
    miss = ota.judge_offset(planned, OFFSET_SIZES, PELGROM, offsets(0.5e-3, -5.0e-3, 2.0e-3))[3]
    assert (miss is not None) == missed


@pytest.mark.parametrize("scale, missed", [(0.999, True), (1.001, False)])
def test_offset_plan_from_the_targets_file_just_past_the_figure(tmp_path, result, fitted, scale, missed):
    """offset_mv is in mV; the sizer's own design passes a plan just above its larger figure and fails one just below."""
    sigma, systematic, _, _ = ota.judge_offset(ota.load_targets(TARGETS), result.sizes, fitted, result.predictions)
    figure = 1e3 * max(sigma, abs(systematic))
    text = edited('offset = "null"', 'offset = "size"').replace("offset_mv = 1.0", f"offset_mv = {scale * figure:.6f}")
    planned = ota.load_targets(write(tmp_path, text))
    miss = ota.judge_offset(planned, result.sizes, fitted, result.predictions)[3]
    assert (miss is not None) == missed


# WINDOW OVER MISMATCH
@pytest.mark.parametrize("reach, missed", [(2.9999, True), (3.0001, False)])
def test_window_reach_just_past_the_limit(targets, reach, missed):
    sigma = 0.05
    ratio = reach * math.exp(targets.mismatch_sigmas * sigma)
    miss = ota.judge_window(targets, prediction(SS, ratio=ratio), sigma)
    assert (miss is not None) == missed
    if missed:
        assert str(miss).startswith("budget gm_ratio_mc: group tail: 2.9999") and "ss, 3 V, 125 C" in str(miss)


def test_window_is_judged_at_the_least_ratio_in_both_orders(targets, tables, fitted, result):
    """The sizer hands judge_window the least ratio of the points, whichever order they come in."""
    chosen = [prediction(TT, ratio=3.9), prediction(SS, ratio=3.5)]
    for order in (1, -1):
        least = worst(chosen[::order], lambda one: one.ratio, "min")
        assert ota.judge_window(targets, least, 0.06).point == SS


def test_window_sigma_falls_as_the_root_of_the_replica_units(targets, tables, fitted, result):
    spreads = {}
    for index, scale in enumerate(targets.replica_scales[:4]):
        choice = dataclasses.replace(result.choice, scale=index, lengths=dict(result.choice.lengths))
        sizes = ota.groups(targets, tables, choice)
        predictions = ota.predict(sizes, tables, targets, [TT])
        spreads[scale] = ota.window_sigma(sizes, tables, fitted, targets, predictions)
    assert spreads[4] == pytest.approx(spreads[1] / 2, rel=0.1)
    assert spreads[1] > spreads[2] > spreads[3] > spreads[4]


def test_window_sigma_against_the_edge_replicas_alone(targets, tables, fitted, result):
    """The two nfet edge replicas by Pelgrom at the tail's weak-inversion gm/ID are a lower bound; twice them an upper one."""
    tail = next(group for group in result.sizes.groups if group.name == "tail")
    gmid = result.predictions[0].steps[0].pair_gmid  # the pair's plateau, near the tail's own
    alone = math.sqrt(sum((gmid * fitted.sigma_vt("nfet", tail.w * tail.members[name], tail.l)) ** 2 for name in ("MRL", "MRH")))
    assert 0.7 * alone < result.window_sigma < 2 * alone


def test_window_out_of_reach_stops_the_sizer(targets, tables, fitted):
    tight = dataclasses.replace(targets, replica_scales=(1,))
    with pytest.raises(SizeError, match=r"budget gm_ratio_mc: group tail: .* against at least 3; no size meets it"):
        ota.size(tight, tables, fitted)


def test_window_sigma_sums_the_four_edge_devices(targets, tables, result):
    """With beta mismatch alone, gm/ID drops out and the edge replicas and their sources add by area."""
    flat = Flat({"nfet": 0.0, "pfet": 0.0}, {"nfet": 0.4, "pfet": 0.8})
    one = next(one for one in result.predictions if one.point == TT)
    spread = ota.Model(result.sizes, tables, TT, targets.ibias).window_sigma(flat, one.edges)
    groups = {group.name: group for group in result.sizes.groups}
    total = sum((1e-2 * flat.beta[groups[name].kind]) ** 2 / (groups[name].w * groups[name].members[device] * groups[name].l)
                for name, device in (("tail", "MRL"), ("tail", "MRH"), ("pbias", "MPL"), ("pbias", "MPH")))
    assert spread == pytest.approx(math.sqrt(total), rel=1e-9)
    assert 1e-3 < spread < 3e-3


# THE PREDICTION AGAINST NGSPICE
def test_prediction_against_a_direct_ngspice_run(tmp_path, kit, result):
    """G at every step and the three replica voltages of the sized OTA, tt, 27 C, 3.3 V, within 5% and 5 mV."""
    done, found = decks.run(tmp_path, BENCH, netlist.subcircuit(result.sizes, kit), models=f".lib {kit.models} tt\n.temp 27")
    assert done.returncode == 0, done.stdout[-2000:]
    one = next(one for one in result.predictions if one.point == TT)
    for name, predicted in zip(("vbl_v", "vb0_v", "vbh_v"), one.edges):
        assert found[name] == pytest.approx(predicted, abs=5e-3), name
    rows = (tmp_path / "tuning_steps.txt").read_text().split("\n")[1:]
    simulated = [float(row.split()[2]) for row in rows if row.strip()]
    assert len(simulated) == ota.STEPS
    for index, (gm, predicted) in enumerate(zip(simulated, one.steps)):
        assert gm == pytest.approx(1e6 * predicted.gm, rel=0.05), f"step {index}"


@pytest.mark.parametrize("order", [1, -1])
def test_mirror_choices_come_least_delay_first_in_either_order(monkeypatch, targets, tables, order):
    """Four choices whose delays over their budgets are unequal, in either order of the lengths' delays: the ranking
    follows the worse of the two edges, not the order of the candidates."""
    planned = dataclasses.replace(targets, ratios=(2, 3), mirror_inputs=(2,), lengths=dict(targets.lengths, pmirror=(1.0, 4.0), nmirror=(1.0,)))
    # lower and upper delay (ns) by m and PMOS mirror length; the worse of lower/3 and upper/1.5 ranks
    delays = {(2, 1.0): (6.0, 1.0), (2, 4.0): (3.0, 2.4), (3, 1.0): (2.0, 3.3), (3, 4.0): (4.5, 1.0)}
    if order < 0:
        delays = {key: (upper * 2, lower / 2) for key, (lower, upper) in delays.items()}

    def stand_in(sizes, tables, targets, chosen=None, lengths=None):
        m = sizes.group_of("MPAO").members["MPAO"] // sizes.group_of("MPA").members["MPA"]
        lower, upper = delays[(m, sizes.group_of("MPA").l)]
        return [SimpleNamespace(delay_lower=1e-9 * lower, delay_upper=1e-9 * upper)]

    monkeypatch.setattr(ota, "predict", stand_in)
    ranked = [(choice.m(planned), planned.lengths["pmirror"][choice.lengths["pmirror"]]) for choice in ota.mirrors(planned, tables)]
    scores = {key: max(lower / 3, upper / 1.5) for key, (lower, upper) in delays.items()}
    assert ranked == sorted(scores, key=scores.get)
    assert len(set(scores.values())) == 4


# DELAY AGAINST NGSPICE
LEAD_PATCH = CASES / "ota_lead.patch"


def bench_delays(folder):
    """The tuning bench's delay at each edge, s, as its post script takes it: the phase at 1 MHz against 1 kHz."""
    rows = [line.split() for line in (folder / "tuning_edges.txt").read_text().splitlines()[1:] if line.strip()]
    found = {}
    for edge, low_re, low_im, high_re, high_im in rows:
        ratio = complex(float(high_re), float(high_im)) / complex(float(low_re), float(low_im))
        found["lower" if float(edge) == 0 else "upper"] = -cmath.phase(ratio) / (2 * math.pi * 1e6)
    return found


@pytest.fixture(scope="module")
def schematic_delays(tmp_path_factory, kit, result):
    """The tuning bench on the sized OTA's schematic netlist at tt, 3.3 V, 27 C."""
    folder = tmp_path_factory.mktemp("delay")
    done, _ = decks.run(folder, BENCH, netlist.subcircuit(result.sizes, kit), models=f".lib {kit.models} tt\n.temp 27")
    assert done.returncode == 0, done.stdout[-2000:]
    return bench_delays(folder)


def test_delay_against_the_tuning_bench(targets, tables, result, schematic_delays):
    """The model without the layout's metal and diffusion, as the schematic has none, within 25% at both edges: a
    factor of 2, a missing node or a lead fails."""
    one = ota.Model(result.sizes, tables, TT, targets.ibias).predict()
    assert schematic_delays["lower"] > schematic_delays["upper"] > 0
    assert one.delay_lower == pytest.approx(schematic_delays["lower"], rel=0.25)
    assert one.delay_upper == pytest.approx(schematic_delays["upper"], rel=0.25)


def test_node_model_that_leads_fails_the_comparison(tmp_path, targets, result, schematic_delays):
    """A copy of the sizer with the PMOS mirrors' capacitances of the wrong sign, so that their nodes lead: the
    comparison above must fail on it."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "filmek", copy / "filmek")
    applied = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", str(LEAD_PATCH)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stderr
    sizes = tmp_path / "sizes.toml"
    sizes.write_text("\n".join(ota.lines(targets, result)) + "\n")
    script = ("import sys; from filmek import design, luts; from filmek.kit import Kit; from filmek.size import ota; "
              "from filmek.size.core import Point; "
              "sizes = design.load(sys.argv[1], 'ota'); tables = luts.Tables(sys.argv[2], Kit()); "
              "one = ota.Model(sizes, tables, Point('tt', 3.3, 27.0), 10e-6).predict(); "
              "print(one.delay_lower, one.delay_upper)")
    done = subprocess.run([sys.executable, "-c", script, str(sizes), str(CASES / "luts")], cwd=copy, capture_output=True, text=True,
                          env={**os.environ, "PYTHONPATH": str(copy)}, timeout=300)
    assert done.returncode == 0, done.stderr
    lower, upper = (float(value) for value in done.stdout.split())
    assert lower < 0.75 * schematic_delays["lower"] and upper < 0.75 * schematic_delays["upper"]


# COPY ERRORS
class Skewed(ota.Model):
    """The model with the current of chosen devices scaled, as by a beta mismatch."""

    skew = {}

    def _id(self, table, group, device, *bias):
        return self.skew.get(device, 1.0) * super()._id(table, group, device, *bias)

    def _small(self, table, group, device, *bias):
        return {quantity: self.skew.get(device, 1.0) * value for quantity, value in super()._small(table, group, device, *bias).items()}


def skewed(result, tables, targets, skew):
    model = Skewed(result.sizes, tables, TT, targets.ibias)
    model.skew = skew
    return model


@pytest.mark.parametrize("skew", [{"MPL": 1.06, "MPH": 0.8}, {"MPL": 0.8, "MPH": 1.06}])
def test_bias_copy_error_is_the_largest_in_magnitude(targets, tables, result, skew):
    errors = skewed(result, tables, targets, skew).bias()[3]
    assert errors["pbias"] < -0.15


@pytest.mark.parametrize("device, sign", [("MPAO", 1), ("MNCO", -1)])
def test_systematic_offset_follows_the_stronger_output(targets, tables, result, device, sign):
    """A stronger output PMOS pushes current into z at rest, a stronger output NMOS pulls it out."""
    plain = skewed(result, tables, targets, {})
    middle = plain.bias()[0][1]
    base = plain.state(middle, None).offset
    found = skewed(result, tables, targets, {device: 1.05}).state(middle, None)
    assert sign * (found.offset - base) > 0.03 * found.tail * result.m / 2


def test_supply_is_drawn_at_the_upper_edge(targets, tables, result):
    """Each step draws the tail and both output copies, (1 + m) times the tail within the copy errors, and the
    prediction adds the bias branches to the upper edge's."""
    model = ota.Model(result.sizes, tables, TT, targets.ibias)
    one = model.predict()
    for index, step in enumerate(one.steps):
        assert step.supply == pytest.approx(step.tail * (1 + result.m), rel=0.05), f"step {index}"
    assert one.supply == pytest.approx(one.steps[-1].supply + model.bias()[2], rel=1e-9)


@pytest.mark.parametrize("skew", [{"MPAO": 0.8, "MPBO": 1.06}, {"MPAO": 1.06, "MPBO": 0.8}])
def test_mirror_copy_error_is_the_largest_in_magnitude(targets, tables, result, skew):
    model = skewed(result, tables, targets, skew)
    edges = model.bias()[0]
    assert model.state(edges[1], None).errors["pmirror"] < -0.15


def test_prediction_keeps_the_largest_step_error_with_its_sign(targets, tables, result):
    one = skewed(result, tables, targets, {"MT": 0.8, "MPAO": 0.8, "MNCO": 0.8}).predict()
    for group in ("tail", "pmirror", "nmirror"):
        assert one.errors[group] < -0.15, group
        assert one.errors[group] == max((step.errors[group] for step in one.steps if group in step.errors), key=abs)
    misses = ota.judge(targets, [one])
    assert [(miss.group, miss.value[0]) for miss in misses if miss.budget == "bias_error"] == [("tail", "-")]


def test_bias_error_out_of_reach_stops_the_sizer(targets, tables, fitted):
    exact = dataclasses.replace(targets, bias_error=1e-4)
    with pytest.raises(SizeError, match=r"budget bias_error: group \w+: .* against 0\.01%; no candidate length is left"):
        ota.size(exact, tables, fitted)


# GROUPS
def members(sizes):
    return {group.name: dict(group.members) for group in sizes.groups}


def first_choice(**fields):
    return ota.Choice(**{"lengths": {group: 0 for group in ota.GROUPS}, **fields})


@pytest.mark.parametrize("tail, pair", [(4.0, 1.0), (1.0, 4.0)])
def test_tail_and_pair_are_held_to_their_own_weak_limits(targets, tables, tail, pair):
    """The replica unit current is 85 to 100% of the tail's limit over k, and the pair is the fewest even units
    within its own limit at the upper edge."""
    lengths = dict(targets.lengths, tail=(tail,), pair=(pair,))
    planned = dataclasses.replace(targets, lengths=lengths)
    sizes = ota.groups(planned, tables, first_choice())
    found = members(sizes)
    k = float(planned.windows[0])
    limit = ota.weak_limit(tables, planned, tail, ota.TAIL_DRAIN, 0.0) * UNIT / k
    unit = planned.ibias * found["nbias"]["MNS"] / (found["nbias"]["MNI"] * found["pbias"]["MPD"])
    assert ota.BIAS_FLOOR * limit <= unit <= limit
    density = ota.weak_limit(tables, planned, pair, ota.PAIR_DRAIN, ota.PAIR_SOURCE) * UNIT
    upper = k * found["tail"]["MT"] * unit / 2
    assert found["pair"]["M1"] * density >= upper > (found["pair"]["M1"] - 2) * density


@pytest.mark.parametrize("window, scale, expected", [
    (Fraction(2), 1, (2, 1)),
    (Fraction(9, 4), 2, (18, 8)),
    (Fraction(5, 2), 2, (10, 4)),
    (Fraction(3), 3, (18, 6)),
])
def test_edge_replicas_and_sources_carry_the_window(targets, tables, window, scale, expected):
    """For k = p/q the lower replica and upper source carry p units and the others q, doubled when both are odd,
    times the replica scale; the middle replica and its source carry 2 units times the scale."""
    planned = dataclasses.replace(targets, windows=(window,), replica_scales=(scale,))
    found = members(ota.groups(planned, tables, first_choice()))
    p, q = expected
    assert (found["tail"]["MRL"], found["tail"]["MRH"], found["pbias"]["MPH"], found["pbias"]["MPL"]) == (p, q, p, q)
    assert found["tail"]["MRM"] == found["pbias"]["MPM"] == 2 * scale
    assert Fraction(p, q) == window


@pytest.mark.parametrize("ratios, lengths, extra, group, device, count", [
    ((2,), {}, 352, "tail", "MT", 400),
    ((200,), {}, 0, "pmirror", "MPAO", 400),
    ((2,), {"pair": (4.0,)}, 78, "pair", "M1", 398),
])
def test_group_within_most_units_is_drawn(targets, tables, ratios, lengths, extra, group, device, count):
    planned = dataclasses.replace(targets, ratios=ratios, lengths=dict(targets.lengths, **lengths))
    assert members(ota.groups(planned, tables, first_choice(extra=extra)))[group][device] == count


@pytest.mark.parametrize("ratios, lengths, extra, group, count", [
    ((2,), {}, 354, "tail", 402),
    ((201,), {}, 0, "pmirror", 402),
    ((2,), {"pair": (4.0,)}, 80, "pair", 404),
])
def test_group_past_most_units_is_refused_by_name(targets, tables, ratios, lengths, extra, group, count):
    """Past 400 units in the tail, the output mirror or the pair."""
    planned = dataclasses.replace(targets, ratios=ratios, lengths=dict(targets.lengths, **lengths))
    with pytest.raises(SizeError, match=rf"budget area: group {group}: {count} units of one device, against at most 400"):
        ota.groups(planned, tables, first_choice(extra=extra))


@pytest.mark.parametrize("ibias", [1e-3, 1.95e-6])
def test_bias_current_that_ibias_cannot_give_is_refused(targets, tables, ibias):
    """From 1.95 uA the nearest unit currents are 40% and 50% of IBIAS over 2, 83 and 104% of the tail's 0.47 uA limit."""
    starved = dataclasses.replace(targets, ibias=ibias)
    with pytest.raises(SizeError, match=r"budget weak_inversion: group pbias: .* cannot be divided from IBIAS"):
        ota.groups(starved, tables, first_choice())


class Scaled:
    """A table whose weak-inversion edge carries factor times the current."""

    def __init__(self, table, factor):
        self.table, self.factor, self.width = table, factor, table.width

    def at_density(self, *bias):
        return self.table.at_density(*bias)

    def at_gmid(self, *bias):
        found = self.table.at_gmid(*bias)
        return {**found, "id": self.factor * found["id"]}


class Corners:
    """The tt table, scaled at every other corner."""

    def __init__(self, tables, factor):
        self.tables, self.factor = tables, factor

    def table(self, device, corner, temperature):
        table = self.tables.table(device, "tt", 27.0)
        return table if corner == "tt" else Scaled(table, self.factor)


@pytest.mark.parametrize("corners", [("tt", "ss"), ("ss", "tt")])
@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_weak_limit_is_the_least_over_the_tables(targets, tables, corners, factor):
    alone = ota.weak_limit(tables, targets, 1.0, ota.TAIL_DRAIN, 0.0)
    found = ota.weak_limit(Corners(tables, factor), dataclasses.replace(targets, corners=corners), 1.0, ota.TAIL_DRAIN, 0.0)
    assert found == pytest.approx(min(1.0, factor) * alone)


# OUTPUT
def test_predicted_text_round_trip(result):
    rows = list(csv.DictReader(io.StringIO(ota.predicted_text(result.predictions))))
    assert tuple(rows[0]) == ota.PREDICTED
    assert len(rows) == ota.STEPS * len(result.predictions)
    for row in rows:
        one = next(one for one in result.predictions
                   if (one.point.corner, one.point.vdd, one.point.temperature) == (row["corner"], float(row["vdd"]), float(row["temp"])))
        step = one.steps[int(row["step"])]
        assert float(row["gm_us"]) == pytest.approx(1e6 * step.gm, rel=1e-5)
        assert float(row["vb_v"]) == pytest.approx(step.vb, abs=1e-6)
        assert float(row["itail_ua"]) == pytest.approx(1e6 * step.tail, rel=1e-5)


# A conveyor and a port loop of fixed figures, so that the whole sizes file is written without their searches.
CONVEYOR_CHOICE = conveyor.Choice(4.0, 4, 2, 16, 16, 3.0, 11)


def whole(targets):
    return dataclasses.replace(size.load_targets(TARGETS), ota=targets)


def conveyor_result(stage):
    response = conveyor.Response(400.0, 4.2e-9, 0.13e-9, 1.2, 20e6, (1.0, 1.02), (0.99, 1.01))
    bias = SimpleNamespace(supply=126e-6, offsets={"wp": 0.0, "wn": -1e-7})
    return conveyor.Result(conveyor.groups(stage, CONVEYOR_CHOICE), CONVEYOR_CHOICE, [conveyor.Prediction(TT, bias, response)],
                           0.005, [], [])


def loop_result():
    path = loop.Path(4e-12, 5e-9, lambda frequency: 1.0, lambda frequency: (1.0, 1.0))
    edges = [loop.Edge(TT, edge, side, path, 60.0, 12.0, 0.01) for edge in ("lower", "upper") for side in ("a", "b")]
    return loop.Result(0.5e-12, 0.4e-12, edges, [loop.Change(TT, 0.3, 0.6)], [], {27.0: (0.6, 0.6)})


def design_of(targets, ota_result):
    return size.Design(ota_result, conveyor_result(targets.conveyor), loop_result())


def same(groups):
    return [(group.name, group.kind, group.w, group.l, group.rail, dict(group.members)) for group in groups]


def test_sizes_text_reads_back_as_the_same_groups(tmp_path, targets, result):
    planned = whole(targets)
    text = size.sizes_text(planned, design_of(planned, result), "tests/cases/targets.toml")
    assert text.startswith("# Written by filmek size from tests/cases/targets.toml")
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    back = design.load(path, "ota")
    assert same(back.groups) == same(result.sizes.groups)
    found = tomllib.loads(text)["ota"]["predicted"]
    assert found["gm_ratio_least"] == pytest.approx(min(one.ratio for one in result.predictions), rel=1e-3)
    assert found["k"] == "2" and found["m"] == 2
    assert tomllib.loads(text)["loop"]["predicted"]["c_p_pf"] == 0.5


def test_slope_per_temperature_is_the_log_ratio_over_the_window(targets, result):
    found = ota.figures(targets, result)["s_per_v"]["27"]
    one = result.predictions[0]
    assert 14.0 < found[0] <= found[1] < 20.0
    slope = math.log(one.ratio) / (one.edges[2] - one.edges[0])
    assert found[0] <= round(slope, 1) <= found[1]


SS27 = Point("ss", 3.0, 27.0)
FF27 = Point("ff", 3.6, 27.0)
SF = Point("sf", 3.6, 125.0)


@pytest.mark.parametrize("order", [1, -1])
def test_written_figures_are_the_worst_of_the_points(targets, result, order):
    chosen = [prediction(TT, ratio=3.6, capacity=30e-6, supply=100e-6, middle=20e-6, low=200e-6),
              prediction(SS27, ratio=3.55, capacity=34e-6, supply=120e-6, middle=18e-6, low=190e-6),
              prediction(FF27, ratio=3.7, capacity=32e-6, supply=90e-6, middle=22e-6, low=210e-6)][::order]
    synthetic = dataclasses.replace(result, predictions=chosen, sigma=2.21e-3, systematic=-3.25e-3, systematic_point=SF,
                                    window_sigma=0.05)
    planned = whole(targets)
    found = tomllib.loads(size.sizes_text(planned, design_of(planned, synthetic), "tests/cases/targets.toml"))["ota"]["predicted"]
    assert found["gm_ratio_least"] == 3.55 and found["gm_ratio_at"] == "ss, 3 V, 27 C"
    assert found["gm_ratio_sigma_pct"] == 5.0
    assert found["gm_ratio_mc_least"] == 3.056  # 3.55 exp(-3 x 0.05)
    assert found["capacity_ua_least"] == 30.0 and found["capacity_at"] == "tt, 3.3 V, 27 C"
    assert found["supply_ua_greatest"] == 120.0 and found["supply_at"] == "ss, 3 V, 27 C"
    assert found["i_mid_ua"] == [18.0, 22.0]
    assert found["gm_us_range"] == [190.0, 777.0]
    assert found["s_per_v"] == {"27": [18.1, 18.7]}  # ln(3.55) and ln(3.7) over 70 mV
    assert found["offset_sigma_mv"] == 2.21 and found["offset_systematic_mv"] == -3.25
    assert found["offset_systematic_at"] == "sf, 3.6 V, 125 C" and found["offset_plan"] == "null"
    assert found["null_range_mv"] == 12.1  # 3.25 + 4 x 2.21
    assert found["replica_scale"] == result.choice.s(targets)
    assert "null_range_mv" not in ota.figures(dataclasses.replace(targets, offset="size"), synthetic)


def test_sizes_text_carries_the_conveyor(tmp_path, targets, result):
    planned = whole(targets)
    chosen = design_of(planned, result)
    path = tmp_path / "sizes.toml"
    path.write_text(size.sizes_text(planned, chosen, "tests/cases/targets.toml"))
    back = design.load(path, "conveyor")
    assert back.note == f"sized by filmek size: {CONVEYOR_CHOICE}"
    assert same(back.groups) == same(chosen.conveyor.sizes.groups)
    found = tomllib.loads(path.read_text())["conveyor"]["predicted"]
    assert found["rx_ohm"] == [400.0, 400.0] and found["supply_ua_greatest"] == 126.0


def test_write_puts_the_sizes_and_the_ota_steps_in_the_folder(tmp_path, targets, result):
    planned = whole(targets)
    chosen = design_of(planned, result)
    sizes, predicted, elements = size.write(planned, chosen, tmp_path / "out", "tests/cases/targets.toml")
    assert (sizes, predicted, elements) == (tmp_path / "out/sizes.toml", tmp_path / "out/predicted.csv", tmp_path / "out/port.param")
    assert sizes.read_text() == size.sizes_text(planned, chosen, "tests/cases/targets.toml")
    assert predicted.read_text() == ota.predicted_text(result.predictions)
    assert elements.read_text() == ("* Written by filmek size from tests/cases/targets.toml; do not edit, run make sizes.\n"
                                    ".param r_el=5000 c1=1e-11 c_p=5e-13\n")


def test_size_runs_each_stage_and_joins_them_in_the_port_loop(monkeypatch, targets):
    """The stages' searches stand in; the loop takes C_M from the OTA's G, the conveyor's c_z and the conveyor's C1."""
    planned = whole(targets)
    steps = [SimpleNamespace(gm=gm, output=0.0, response=loop.mirrors((0.0, 0.0, 0.0))) for gm in (5e-6, 10e-6, 10e-6, 10e-6, 20e-6)]
    ota_stage = SimpleNamespace(predictions=[SimpleNamespace(point=TT, steps=steps)])
    conveyor_stage = SimpleNamespace(predictions=[SimpleNamespace(point=TT, copies=lambda frequency: (1.0, 1.0, 1.0, 0.95e-12))])

    def ota_size(stage, tables, fitted, log):
        assert (stage, tables, fitted) == (planned.ota, "tables", "mismatch")
        log("ota line")
        return ota_stage

    def conveyor_size(stage, tables, resistors, fitted, log):
        assert (stage, tables, resistors, fitted) == (planned.conveyor, "tables", "resistors", "mismatch")
        log("conveyor line")
        return conveyor_stage

    monkeypatch.setattr(ota, "size", ota_size)
    monkeypatch.setattr(conveyor, "size", conveyor_size)
    lines = []
    found = size.size(planned, "tables", "resistors", "mismatch", lines.append)
    assert found.ota is ota_stage and found.conveyor is conveyor_stage
    upper = next(edge for edge in found.loop.edges if edge.edge == "upper")
    assert upper.path.c_m == pytest.approx(20e-6 * planned.loop.r_el * planned.conveyor.c1, rel=1e-12, abs=0)
    assert upper.path.r_el_c_z == pytest.approx(planned.loop.r_el * (0.95e-12 + planned.loop.c_z_wire), rel=1e-12, abs=0)
    assert lines[:2] == ["ota: ota line", "conveyor: conveyor line"]
    assert lines[2].startswith("loop: C_P of ") and lines[2].endswith(", at least 0.00 pF for the phase margin; all budgets met")
    assert len(lines) == 3


# TARGETS FILE
def write(tmp_path, text):
    path = tmp_path / "targets.toml"
    path.write_text(text)
    return path


def edited(old, new):
    text = TARGETS.read_text()
    assert old in text
    # Only the first match is edited, the [ota] key, because the conveyor has keys of the same name.
    return text.replace(old, new, 1)


def test_design_targets_load():
    found = size.load_targets(ROOT / "designs/memcap/targets.toml")
    assert found.ota.gm_ratio == 3.5 and found.ota.capacity == 2.0 and found.ota.offset == "null"
    assert found.conveyor.c1 == pytest.approx(10e-12, abs=0) and found.loop.pinch_plan == "report"
    assert ota.load_targets(ROOT / "designs/memcap/targets.toml") == found.ota


def test_targets_are_read_in_their_units():
    found = ota.load_targets(TARGETS)
    assert (found.ibias, found.peak_iz, found.supply) == pytest.approx((10e-6, 10e-6, 150e-6), rel=1e-12)
    assert found.offset_sigma == pytest.approx(1e-3, rel=1e-12)
    assert (found.bias_error, found.null_range, found.weak) == (0.05, 4.0, 0.97)
    assert (found.delay_upper, found.delay_lower, found.null_reach) == pytest.approx((1.5e-9, 3e-9, 12.1e-3), rel=1e-12)
    assert (found.wire, found.junction) == pytest.approx((0.2e-15, 2e-15), rel=1e-12)
    assert found.reported == ("delay_upper", "delay_lower")
    assert budgets(found, [prediction(supply=150.1e-6)]) == ["supply"]


def test_candidates_are_tried_least_first(tmp_path):
    text = edited('windows = ["2", "9/4", "5/2"]', 'windows = ["5/2", "2", "9/4"]').replace("ratios = [2, 3, 4]", "ratios = [4, 2, 3]")
    found = ota.load_targets(write(tmp_path, text.replace("tail = [1.0, 4.0]", "tail = [4.0, 1.0]")))
    assert found.windows == (Fraction(2), Fraction(9, 4), Fraction(5, 2)) and found.ratios == (2, 3, 4)
    assert found.lengths["tail"] == (1.0, 4.0)


def test_missing_targets_fail(tmp_path):
    with pytest.raises(SizeError, match="no such targets file"):
        ota.load_targets(tmp_path / "none.toml")


def test_garbled_targets_fail(tmp_path):
    with pytest.raises(SizeError, match="not readable TOML"):
        ota.load_targets(write(tmp_path, "[ota\nibias_ua = 10\n"))


def test_targets_without_ota_fail(tmp_path):
    with pytest.raises(SizeError, match=r"no \[ota\] targets"):
        ota.load_targets(write(tmp_path, "[other]\nx = 1\n"))


@pytest.mark.parametrize("old, new, message", [
    ('offset = "null"', 'offset = "trim"', "offset must be"),
    ("weak = 0.97", "weak = 1.0", "below 1"),
    ("gm_ratio = 3.5", "gm_ratio = -3.5", "gm_ratio must be a positive number"),
    ("supply_ua = 150.0", 'supply_ua = "150"', "supply_ua must be a positive number"),
    ('windows = ["2", "9/4", "5/2"]', 'windows = ["2", "5/0"]', "not a fraction"),
    ('windows = ["2", "9/4", "5/2"]', 'windows = ["2", "1"]', "must exceed 1"),
    ('windows = ["2", "9/4", "5/2"]', "windows = [2]", "not a fraction"),
    ("ratios = [2, 3, 4]", "ratios = [2, 2.5]", "not a positive int"),
    ("ratios = [2, 3, 4]", "ratios = []", "list of candidates"),
    ("replica_scales = [1, 2, 3, 4, 6, 8]", "replica_scales = [1, 1.5]", "not a positive int"),
    ("gm_ratio_mc = 3.0", "gm_ratio_mc = 0", "gm_ratio_mc must be a positive number"),
    ("mismatch_sigmas = 3.0\n", "", "mismatch_sigmas must be a positive number"),
    ("nbias = [1.0, 4.0]\n", "", "lengths must give candidates"),
    ('reported = ["delay_upper", "delay_lower"]', 'reported = ["delay_upper", "supply"]', "reported must list budgets among"),
    ('reported = ["delay_upper", "delay_lower"]', 'reported = "delay_upper"', "reported must list budgets among"),
    ('reported = ["delay_upper", "delay_lower"]\n', "", "reported must list budgets among"),
    ("delay_upper_ns = 1.5", "delay_upper_ns = 0", "delay_upper_ns must be a positive number"),
    ("delay_lower_ns = 3.0\n", "", "delay_lower_ns must be a positive number"),
    ("null_reach_mv = 12.1", 'null_reach_mv = "12.1"', "null_reach_mv must be a positive number"),
    ("bias_error = 0.05\n", "", "bias_error must be a positive number"),
    ("junction_ff = 2.0\n", "", "junction_ff must be a positive number"),
    ("wire_ff_per_um = 0.2", "wire_ff_per_um = -0.2", "wire_ff_per_um must be a positive number"),
])
def test_bad_target_fails(tmp_path, old, new, message):
    with pytest.raises(SizeError, match=message):
        ota.load_targets(write(tmp_path, edited(old, new)))


def test_conveyor_without_its_targets_fails_the_whole_file_only(tmp_path):
    """The OTA's own targets read past a [conveyor] that holds only a note; the whole file does not."""
    text = TARGETS.read_text()
    start, end = text.index("[conveyor]"), text.index("[loop]")
    path = write(tmp_path, text[:start] + '[conveyor]\nnote = "x"\n\n' + text[end:])
    assert ota.load_targets(path) == ota.load_targets(TARGETS)
    with pytest.raises(SizeError, match=r"\[conveyor\]: reported must list"):
        size.load_targets(path)


def test_miss_text_names_budget_group_point_and_limit():
    text = str(Miss("capacity", "tail", SS, "19 uA", "at least 20 uA"))
    assert text == "budget capacity: group tail: 19 uA at ss, 3 V, 125 C, against at least 20 uA"
