import csv
import dataclasses
import io
import math
import tomllib
from fractions import Fraction
from pathlib import Path

import pytest

import decks
from filmek import design, luts, mismatch, netlist, size
from filmek.kit import Kit
from filmek.size import Miss, Point, Prediction, SizeError, Step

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
    return dataclasses.replace(size.load_targets(TARGETS), corners=("tt",), temperatures=(27.0,))


@pytest.fixture(scope="module")
def tables(kit):
    return luts.Tables(CASES / "luts", kit)


@pytest.fixture(scope="module")
def fitted():
    return mismatch.load(CASES / "mismatch.toml")


@pytest.fixture(scope="module")
def result(targets, tables, fitted):
    return size.size(targets, tables, fitted)


# SYNTHETIC PREDICTIONS
def step(gm, tail=20e-6, supply=100e-6):
    return Step(0.8, tail, gm, 20.0, {"p": 10.0, "n": 10.0}, supply, 0.0, 0.3, {})


def prediction(point=TT, ratio=3.6, capacity=30e-6, supply=100e-6, errors=None):
    """Five steps whose G rises by ratio, m = 2 and the given capacity and supply."""
    low = 200e-6
    gms = [low * ratio ** (index / 4) for index in range(5)]
    steps = [step(gm, capacity / 2 if index == 0 else 20e-6) for index, gm in enumerate(gms)]
    found = {group: 0.01 for group in ("tail", "pmirror", "nmirror", "pbias", "nbias")}
    found.update(errors or {})
    return Prediction(point, (0.74, 0.77, 0.81), steps, supply, found, 2.0)


def budgets(targets, predictions):
    return [miss.budget for miss in size.judge(targets, predictions)]


def test_synthetic_prediction_meets_every_budget(targets):
    assert size.judge(targets, [prediction()]) == []


def test_ratio_just_under_the_limit_fails_and_names_the_point(targets):
    misses = size.judge(targets, [prediction(SS, ratio=3.4999)])
    assert [miss.budget for miss in misses] == ["gm_ratio"]
    assert "ss, 3 V, 125 C" in str(misses[0]) and "3.4999" in str(misses[0])
    assert budgets(targets, [prediction(SS, ratio=3.5001)]) == []


@pytest.mark.parametrize("order", [1, -1])
def test_least_ratio_is_found_in_both_orders(targets, order):
    chosen = [prediction(TT, ratio=3.7), prediction(SS, ratio=3.45), prediction(FF, ratio=3.48)][::order]
    misses = size.judge(targets, chosen)
    assert [miss.point for miss in misses] == [SS]


def test_capacity_just_under_twice_the_peak_fails(targets):
    limit = targets.capacity * targets.peak_iz
    assert budgets(targets, [prediction(capacity=0.9999 * limit)]) == ["capacity"]
    assert budgets(targets, [prediction(capacity=1.0001 * limit)]) == []


@pytest.mark.parametrize("order", [1, -1])
def test_least_capacity_is_found_in_both_orders(targets, order):
    limit = targets.capacity * targets.peak_iz
    chosen = [prediction(TT, capacity=0.99 * limit), prediction(FF, capacity=0.95 * limit)][::order]
    assert [miss.point for miss in size.judge(targets, chosen)] == [FF]


def test_supply_just_over_the_budget_fails(targets):
    assert budgets(targets, [prediction(supply=1.0001 * targets.supply)]) == ["supply"]
    assert budgets(targets, [prediction(supply=0.9999 * targets.supply)]) == []


@pytest.mark.parametrize("order", [1, -1])
def test_greatest_supply_is_found_in_both_orders(targets, order):
    chosen = [prediction(SS, supply=1.2 * targets.supply), prediction(FF, supply=1.1 * targets.supply)][::order]
    assert [miss.point for miss in size.judge(targets, chosen)] == [SS]


@pytest.mark.parametrize("error, missed", [(0.0501, True), (0.0499, False), (-0.0501, True), (-0.0499, False)])
def test_mirror_error_just_past_the_budget_fails_in_either_sense(targets, error, missed):
    misses = size.judge(targets, [prediction(errors={"nmirror": error})])
    assert [miss.group for miss in misses] == (["nmirror"] if missed else [])


@pytest.mark.parametrize("order", [1, -1])
def test_largest_mirror_error_is_found_in_both_orders_and_signs(targets, order):
    chosen = [prediction(TT, errors={"pbias": 0.06}), prediction(SS, errors={"pbias": -0.08})][::order]
    misses = size.judge(targets, chosen)
    assert [miss.point for miss in misses] == [SS] and "-8.00%" in str(misses[0])


def test_mirror_errors_are_reported_first(targets):
    misses = size.judge(targets, [prediction(ratio=3.0, errors={"tail": 0.07})])
    assert [miss.budget for miss in misses] == ["mirror_error", "gm_ratio"]


# THE SIZER ON THE SMALL TABLE
def test_sizer_meets_every_budget(targets, tables, result):
    assert size.judge(targets, result.predictions) == []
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
    misses = size.judge(targets, size.predict(sizes, tables, targets))
    assert "capacity" in [miss.budget for miss in misses]


def test_budget_that_no_size_meets_stops_the_sizer(targets, tables, fitted):
    starved = dataclasses.replace(targets, supply=50e-6)
    with pytest.raises(SizeError, match=r"budget supply: group pmirror: .* at tt, 3\.\d V, 27 C, against at most 50 uA; no size meets it"):
        size.size(starved, tables, fitted)


def test_ratio_out_of_reach_stops_the_sizer(targets, tables, fitted):
    steep = dataclasses.replace(targets, gm_ratio=8.0)
    with pytest.raises(SizeError, match=r"budget gm_ratio: group tail: .* against at least 8; no size meets it"):
        size.size(steep, tables, fitted)


def test_offset_plan_size_fails_where_the_pair_is_too_small(targets, tables, fitted, result):
    planned = dataclasses.replace(targets, offset="size")
    sigma, systematic, where, miss = size.judge_offset(planned, result.sizes, fitted, result.predictions)
    assert sigma > planned.offset_sigma and miss is not None and miss.budget == "offset"
    assert size.judge_offset(targets, result.sizes, fitted, result.predictions)[3] is None


def test_offset_needs_the_typical_point(targets, result, fitted):
    others = [dataclasses.replace(one, point=SS) for one in result.predictions]
    with pytest.raises(SizeError, match="tt, 3.3 V, 27 C"):
        size.judge_offset(targets, result.sizes, fitted, others)


def test_offset_sigma_against_a_hand_sum(result, fitted):
    """The pair alone, by Pelgrom, is a lower bound; all ten devices with the same coefficients are an upper one."""
    middle = next(one for one in result.predictions if one.point == TT).middle
    pair = next(group for group in result.sizes.groups if group.name == "pair")
    w = pair.w * pair.members["M1"]
    alone = 2 ** 0.5 * ((middle.pair_gmid * fitted.sigma_vt("nfet", w, pair.l)) ** 2
                        + fitted.sigma_beta("nfet", w, pair.l) ** 2) ** 0.5 / middle.pair_gmid
    sigma = size.offset_sigma(result.sizes, fitted, middle)
    assert alone < sigma < 4 * alone


# WINDOW OVER MISMATCH
@pytest.mark.parametrize("reach, missed", [(2.9999, True), (3.0001, False)])
def test_window_reach_just_past_the_limit(targets, reach, missed):
    sigma = 0.05
    ratio = reach * math.exp(targets.mismatch_sigmas * sigma)
    miss = size.judge_window(targets, prediction(SS, ratio=ratio), sigma)
    assert (miss is not None) == missed
    if missed:
        assert str(miss).startswith("budget gm_ratio_mc: group tail: 2.9999") and "ss, 3 V, 125 C" in str(miss)


def test_window_is_judged_at_the_least_ratio_in_both_orders(targets, tables, fitted, result):
    """The sizer hands judge_window the least ratio of the points, whichever order they come in."""
    chosen = [prediction(TT, ratio=3.9), prediction(SS, ratio=3.5)]
    for order in (1, -1):
        least = size._worst(chosen[::order], lambda one: one.ratio, "min")
        assert size.judge_window(targets, least, 0.06).point == SS


def test_window_sigma_falls_as_the_root_of_the_replica_units(targets, tables, fitted, result):
    spreads = {}
    for index, scale in enumerate(targets.replica_scales[:4]):
        choice = dataclasses.replace(result.choice, scale=index, lengths=dict(result.choice.lengths))
        sizes = size.groups(targets, tables, choice)
        predictions = size.predict(sizes, tables, targets, [TT])
        spreads[scale] = size.window_sigma(sizes, tables, fitted, targets, predictions)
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
        size.size(tight, tables, fitted)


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
    assert len(simulated) == size.STEPS
    for index, (gm, predicted) in enumerate(zip(simulated, one.steps)):
        assert gm == pytest.approx(1e6 * predicted.gm, rel=0.05), f"step {index}"


# OUTPUT
def test_predicted_text_round_trip(result):
    rows = list(csv.DictReader(io.StringIO(size.predicted_text(result.predictions))))
    assert tuple(rows[0]) == size.PREDICTED
    assert len(rows) == size.STEPS * len(result.predictions)
    for row in rows:
        one = next(one for one in result.predictions
                   if (one.point.corner, one.point.vdd, one.point.temperature) == (row["corner"], float(row["vdd"]), float(row["temp"])))
        step = one.steps[int(row["step"])]
        assert float(row["gm_us"]) == pytest.approx(1e6 * step.gm, rel=1e-5)
        assert float(row["vb_v"]) == pytest.approx(step.vb, abs=1e-6)
        assert float(row["itail_ua"]) == pytest.approx(1e6 * step.tail, rel=1e-5)


def test_sizes_text_reads_back_as_the_same_groups(tmp_path, targets, result):
    text = size.sizes_text(targets, result, "tests/cases/targets.toml")
    assert text.startswith("# Written by filmek size from tests/cases/targets.toml")
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    back = design.load(path, "ota")
    assert [(group.name, group.kind, group.l, dict(group.members)) for group in back.groups] == \
           [(group.name, group.kind, group.l, dict(group.members)) for group in result.sizes.groups]
    found = tomllib.loads(text)["ota"]["predicted"]
    assert found["gm_ratio_least"] == pytest.approx(min(one.ratio for one in result.predictions), rel=1e-3)
    assert found["k"] == "2" and found["m"] == 2


def test_slope_per_temperature_is_the_log_ratio_over_the_window(targets, result):
    found = size.figures(targets, result)["s_per_v"]["27"]
    one = result.predictions[0]
    assert 14.0 < found[0] <= found[1] < 20.0
    slope = math.log(one.ratio) / (one.edges[2] - one.edges[0])
    assert found[0] <= round(slope, 1) <= found[1]


# TARGETS FILE
def write(tmp_path, text):
    path = tmp_path / "targets.toml"
    path.write_text(text)
    return path


def edited(old, new):
    text = TARGETS.read_text()
    assert old in text
    return text.replace(old, new)


def test_design_targets_load():
    found = size.load_targets(ROOT / "designs/memcap/targets.toml")
    assert found.gm_ratio == 3.5 and found.capacity == 2.0 and found.offset == "null"
    assert "conveyor" in found.fixed


def test_missing_targets_fail(tmp_path):
    with pytest.raises(SizeError, match="no such targets file"):
        size.load_targets(tmp_path / "none.toml")


def test_garbled_targets_fail(tmp_path):
    with pytest.raises(SizeError, match="not readable TOML"):
        size.load_targets(write(tmp_path, "[ota\nibias_ua = 10\n"))


def test_targets_without_ota_fail(tmp_path):
    with pytest.raises(SizeError, match=r"no \[ota\] targets"):
        size.load_targets(write(tmp_path, "[other]\nx = 1\n"))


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
])
def test_bad_target_fails(tmp_path, old, new, message):
    with pytest.raises(SizeError, match=message):
        size.load_targets(write(tmp_path, edited(old, new)))


def test_carried_cell_without_groups_fails(tmp_path):
    with pytest.raises(SizeError, match=r"\[conveyor\] carries no"):
        size.load_targets(write(tmp_path, TARGETS.read_text() + "\n[conveyor]\nnote = \"x\"\n"))


def test_miss_text_names_budget_group_point_and_limit():
    text = str(Miss("capacity", "tail", SS, "19 uA", "at least 20 uA"))
    assert text == "budget capacity: group tail: 19 uA at ss, 3 V, 125 C, against at least 20 uA"
