import copy
import dataclasses
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from filmek import design, luts, passives, tile
from filmek.size import conveyor
from filmek.size.core import TYPICAL, Miss, Point, SizeError, extremes

ROOT = Path(__file__).resolve().parents[1]
TARGETS = ROOT / "tests/cases/targets.toml"
DESIGN_TARGETS = ROOT / "designs/memcap/targets.toml"
LUTS = ROOT / "build/luts"
SS = Point("ss", 3.0, 125.0)
FF = Point("ff", 3.6, -40.0)


def table():
    return copy.deepcopy(tomllib.loads(TARGETS.read_text()))


def read(found):
    return conveyor.read_targets(found, "t.toml")


@pytest.fixture(scope="module")
def targets():
    return read(table())


# TARGETS
def test_targets_are_read_in_their_units(targets):
    assert (targets.ibias, targets.c1, targets.rx) == pytest.approx((10e-6, 10e-12, 100.0), rel=1e-12, abs=0)
    assert (targets.lag, targets.mirror_delay) == pytest.approx((2e-9, 0.3e-9), rel=1e-12, abs=0)
    assert (targets.alpha_error, targets.alpha_sigma) == pytest.approx((0.01, 0.009), rel=1e-12, abs=0)
    assert (targets.supply, targets.wire, targets.junction) == pytest.approx((150e-6, 0.2e-15, 2e-15), rel=1e-12, abs=0)
    assert targets.peak == 1.3 and targets.reported == ("rx", "lag", "alpha_error")
    assert targets.lengths["nwn"] == 4.0 and targets.pout_units == (4, 8) and targets.mcc_units == (6, 8, 11, 14)


def test_design_targets_read():
    found = conveyor.read_targets(tomllib.loads(DESIGN_TARGETS.read_text()), DESIGN_TARGETS)
    assert found.c1 == pytest.approx(10e-12, abs=0) and found.rz_lengths == (2.0, 3.0, 4.0, 6.0)


def test_candidates_are_tried_least_first():
    found = table()
    found["conveyor"]["candidates"]["mcc_units"] = [14, 6, 11]
    assert read(found).mcc_units == (6, 11, 14)


SCALARS = ("ibias_ua", "c1_pf", "rx_ohm", "lag_ns", "mirror_delay_ns", "peak", "alpha_error_pct", "alpha_sigma_pct",
           "supply_ua", "wire_ff_per_um", "junction_ff")
LISTS = ("pout_lengths", "pout_units", "branch_units", "pair_units", "tail_units", "rz_lengths", "mcc_units")


@pytest.mark.parametrize("key", SCALARS)
def test_missing_target_fails_by_name(key):
    found = table()
    del found["conveyor"][key]
    with pytest.raises(SizeError, match=rf"t\.toml \[conveyor\]: {key} must be a positive number, not None"):
        read(found)


@pytest.mark.parametrize("value", [0, -1.0, "10", True])
@pytest.mark.parametrize("key", SCALARS)
def test_target_that_is_no_positive_number_fails_by_name(key, value):
    found = table()
    found["conveyor"][key] = value
    with pytest.raises(SizeError, match=rf"{key} must be a positive number"):
        read(found)


@pytest.mark.parametrize("reported", [["rx", "supply"], ["peak"], ["mirror_delay"], ["alpha_sigma"], ["Rx"], "rx", None])
def test_reported_must_be_reportable_budgets(reported):
    found = table()
    if reported is None:
        del found["conveyor"]["reported"]
    else:
        found["conveyor"]["reported"] = reported
    with pytest.raises(SizeError, match=r"\[conveyor\]: reported must list budgets among rx, lag, alpha_error"):
        read(found)


def test_nothing_reported_binds_every_budget():
    found = table()
    found["conveyor"]["reported"] = []
    assert read(found).reported == ()


@pytest.mark.parametrize("group", conveyor.FIXED)
def test_lengths_missing_a_group_fail(group):
    found = table()
    del found["conveyor"]["lengths"][group]
    with pytest.raises(SizeError, match=rf"lengths must give .*\b{group}\b"):
        read(found)


def test_lengths_with_an_unknown_group_fail():
    found = table()
    found["conveyor"]["lengths"]["pdiode"] = 2.0
    with pytest.raises(SizeError, match="lengths must give"):
        read(found)


@pytest.mark.parametrize("group", conveyor.FIXED)
def test_length_that_is_no_positive_number_fails_by_name(group):
    found = table()
    found["conveyor"]["lengths"][group] = 0.0
    with pytest.raises(SizeError, match=rf"\[conveyor\] lengths: {group} must be a positive number"):
        read(found)


def test_missing_candidates_fail():
    found = table()
    del found["conveyor"]["candidates"]
    with pytest.raises(SizeError, match=r"no \[candidates\] targets"):
        read(found)


@pytest.mark.parametrize("key", LISTS)
def test_missing_candidate_list_fails_by_name(key):
    found = table()
    del found["conveyor"]["candidates"][key]
    with pytest.raises(SizeError, match=rf"candidates: {key} must be a list of candidates"):
        read(found)


@pytest.mark.parametrize("key", ("pout_units", "branch_units", "pair_units", "tail_units", "mcc_units"))
def test_unit_count_that_is_no_whole_number_fails_by_name(key):
    found = table()
    found["conveyor"]["candidates"][key] = [2, 2.5]
    with pytest.raises(SizeError, match=rf"{key} holds 2\.5, not a positive int"):
        read(found)


def test_missing_section_fails():
    found = table()
    del found["conveyor"]
    with pytest.raises(SizeError, match=r"t\.toml: no \[conveyor\] targets"):
        read(found)


# BUDGETS
BUDGETS = {"rx": "pout", "lag": "pout", "mirror_delay": "pout", "peak": "ccomp", "alpha_error": "pout", "supply": "pout"}
INSIDE = {"rx": 50.0, "lag": 1e-9, "mirror_delay": 0.1e-9, "peak": 1.1, "alpha_error": 0.005, "supply": 120e-6}


def stand_in(point=TYPICAL, **figures):
    """A prediction of the figures judge reads, each well inside its budget unless given."""
    values = {**INSIDE, **figures}
    response = SimpleNamespace(**{name: values[name] for name in ("rx", "lag", "mirror_delay", "peak", "alpha_error")})
    return SimpleNamespace(point=point, response=response, bias=SimpleNamespace(supply=values["supply"]))


def limit(targets, budget):
    return getattr(targets, budget)


def test_stand_in_meets_every_budget(targets):
    assert conveyor.judge(targets, [stand_in()], 0.5 * targets.alpha_sigma) == []


@pytest.mark.parametrize("scale, missed", [(0.9999, False), (1.0001, True)])
@pytest.mark.parametrize("budget", BUDGETS)
def test_budget_just_past_its_limit_is_missed(targets, budget, scale, missed):
    one = stand_in(SS, **{budget: scale * limit(targets, budget)})
    found = [(miss.budget, miss.group, miss.point) for miss in conveyor.judge(targets, [one])]
    assert found == ([(budget, BUDGETS[budget], SS)] if missed else [])


@pytest.mark.parametrize("scale, missed", [(0.9999, False), (1.0001, True)])
def test_alpha_sigma_just_past_its_limit_is_missed_at_the_typical_point(targets, scale, missed):
    misses = conveyor.judge(targets, [stand_in(SS)], scale * targets.alpha_sigma)
    assert [(miss.budget, miss.group, miss.point) for miss in misses] == ([("alpha_sigma", "pout", TYPICAL)] if missed else [])


def test_alpha_sigma_is_not_judged_without_a_figure(targets):
    assert conveyor.judge(targets, [stand_in()]) == []


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("budget", BUDGETS)
def test_miss_names_the_worse_point_in_both_orders(targets, budget, order):
    edge = limit(targets, budget)
    chosen = [stand_in(SS, **{budget: 1.2 * edge}), stand_in(FF, **{budget: 1.1 * edge}), stand_in(TYPICAL)][::order]
    misses = conveyor.judge(targets, chosen)
    assert [(miss.budget, miss.point) for miss in misses] == [(budget, SS)]
    chosen = [stand_in(SS, **{budget: 0.9 * edge}), stand_in(FF, **{budget: 1.1 * edge})][::order]
    assert [miss.point for miss in conveyor.judge(targets, chosen)] == [FF]


def test_miss_text_gives_the_figure_and_the_limit(targets):
    misses = conveyor.judge(targets, [stand_in(SS, rx=120.0, supply=151e-6)])
    assert [str(miss) for miss in misses] == [
        "budget rx: group pout: r_x of 120.0 Ohm at ss, 3 V, 125 C, against at most r_x of 100.0 Ohm",
        "budget supply: group pout: 151.00 uA from VDD at ss, 3 V, 125 C, against at most 150.00 uA from VDD",
    ]


def test_delay_budgets_come_first(targets):
    every = stand_in(SS, **{budget: 2 * limit(targets, budget) for budget in BUDGETS})
    misses = conveyor.judge(targets, [every], 2 * targets.alpha_sigma)
    assert [miss.budget for miss in misses] == list(BUDGETS) + ["alpha_sigma"]


def misses_of(*budgets):
    return [Miss(budget, "pout", SS, "value", "limit") for budget in budgets]


def test_binding_drops_only_the_reported_budgets(targets):
    every = misses_of("rx", "lag", "mirror_delay", "peak", "alpha_error", "supply", "alpha_sigma")
    assert [miss.budget for miss in conveyor.binding(targets, every)] == ["mirror_delay", "peak", "supply", "alpha_sigma"]
    assert conveyor.binding(targets, misses_of("rx", "lag", "alpha_error")) == []
    assert conveyor.binding(dataclasses.replace(targets, reported=()), every) == every


@pytest.mark.parametrize("supplies, temperatures", [((3.0, 3.3, 3.6), (-40.0, 27.0, 125.0)), ((3.6, 3.3, 3.0), (125.0, 27.0, -40.0))])
def test_hard_points_take_the_outer_supplies_and_temperatures_in_any_order(targets, supplies, temperatures):
    planned = dataclasses.replace(targets, supplies=supplies, temperatures=temperatures)
    assert conveyor.hard_points(planned) == [Point("ss", 3.0, 125.0), Point("ff", 3.0, 125.0), Point("ss", 3.6, -40.0),
                                             Point("ff", 3.6, -40.0)]


@pytest.mark.parametrize("supplies, temperatures", [((3.0, 3.3, 3.6), (-40.0, 27.0, 125.0)), ((3.6, 3.3, 3.0), (125.0, 27.0, -40.0)),
                                                    ((3.3, 3.6, 3.0), (27.0, -40.0, 125.0))])
def test_extremes_take_the_least_and_greatest_supply_and_temperature_in_any_order(targets, supplies, temperatures):
    planned = dataclasses.replace(targets, corners=("ss", "ff"), supplies=supplies, temperatures=temperatures)
    found = extremes(planned)
    assert sorted((point.corner, point.vdd, point.temperature) for point in found) == sorted(
        (corner, vdd, temperature) for corner in ("ss", "ff") for vdd in (3.0, 3.6) for temperature in (-40.0, 125.0))


def figured(point, rx, lag, peak, supply, offset):
    one = stand_in(point, rx=rx, lag=lag, peak=peak, supply=supply)
    one.bias.offsets = {"wp": 0.0, "wn": offset}
    return one


@pytest.mark.parametrize("order", [1, -1])
def test_written_figures_are_the_worst_of_the_points(targets, order):
    chosen = [figured(SS, 300.0, 3e-9, 1.1, 140e-6, 50e-9), figured(FF, 350.0, 2e-9, 1.25, 120e-6, -80e-9),
              figured(TYPICAL, 320.0, 2.5e-9, 1.2, 130e-6, 10e-9)][::order]
    found = conveyor.figures(targets, SimpleNamespace(predictions=chosen, sigma=0.004, misses=misses_of("rx")))
    assert found["rx_ohm"] == [300.0, 350.0] and found["rx_at"] == str(FF)
    assert found["lag_ns_greatest"] == 3.0 and found["lag_at"] == str(SS)
    assert found["peak_greatest"] == 1.25 and found["peak_at"] == str(FF)
    assert found["supply_ua_greatest"] == 140.0 and found["supply_at"] == str(SS)
    assert found["wn_offset_na_greatest"] == 80.0 and found["wn_offset_at"] == str(FF)
    assert found["alpha_sigma_pct"] == 0.4 and found["unmet"] == [str(miss) for miss in misses_of("rx")]


# GROUPS
CHOICES = [
    conveyor.Choice(3.0, 2, 2, 8, 16, 2.0, 6),
    conveyor.Choice(4.0, 4, 2, 16, 16, 3.0, 11),
    conveyor.Choice(4.0, 6, 4, 8, 16, 6.0, 14),
    conveyor.Choice(3.0, 4, 6, 16, 20, 4.0, 7),
]


def tiled(sizes):
    """Every group in the tiler's row order; a group with more than one odd member is refused there."""
    for group in sizes.groups:
        row = tile.order(group)
        assert sorted(row) == sorted(name for name, count in group.members.items() for _ in range(count)), group.name
        assert sum(count % 2 for count in group.members.values()) <= 1, group.name


@pytest.mark.parametrize("choice", CHOICES, ids=str)
def test_every_group_can_be_tiled(targets, choice):
    sizes = conveyor.groups(targets, choice)
    tiled(sizes)
    members = {device: count for group in sizes.groups for device, count in group.members.items()}
    assert sorted(members) == sorted(sizes.circuit.devices)
    assert (members["MPX"], members["MPW"], members["MPC"]) == (choice.pout_units, choice.pout_units, choice.pout_units // 2)
    assert (members["MNX"], members["MT"], members["M1"], members["MCC"]) == (choice.branch, choice.tail, choice.pair, choice.mcc)


@pytest.mark.parametrize("choice, group", [
    (conveyor.Choice(4.0, 4, 3, 16, 16, 3.0, 11), "nout"),
    (conveyor.Choice(4.0, 4, 2, 9, 16, 3.0, 11), "pair"),
    (conveyor.Choice(4.0, 4, 2, 16, 15, 3.0, 11), "ntail"),
], ids=["odd branch", "odd pair", "odd tail"])
def test_odd_counts_that_leave_two_odd_members_are_refused(targets, choice, group):
    """MNX and MNW, M1 and M2, or MT beside the single MNP would be two odd members of one row."""
    with pytest.raises(SizeError, match=rf"budget area: group {group}: "):
        conveyor.groups(targets, choice)


@pytest.mark.parametrize("units", [3, 5])
def test_odd_pout_units_are_refused(targets, units):
    choice = conveyor.Choice(4.0, units, 2, 16, 16, 3.0, 11)
    with pytest.raises(SizeError, match=rf"budget area: group pout: MPX and MPW of {units} units"):
        conveyor.groups(targets, choice)


SHARED = {"ntail": ["nref"]}  # MNR mirrors IBIAS at the tail's length and has no target of its own


@pytest.mark.parametrize("group", conveyor.FIXED)
def test_each_fixed_length_reaches_its_own_group(targets, group):
    planned = dataclasses.replace(targets, lengths={**targets.lengths, group: 5.0})
    found = {one.name: one.l for one in conveyor.groups(planned, CHOICES[1]).groups}
    assert sorted(name for name, l in found.items() if l == 5.0) == sorted([group] + SHARED.get(group, []))


# THE MODEL ON THE FULL TABLES
@pytest.fixture(scope="module")
def full():
    needed = [LUTS / "nfet_tt_27.npz", LUTS / "pfet_tt_27.npz", LUTS / passives.FILE]
    if missing := [path.name for path in needed if not path.exists()]:
        pytest.fail(f"build/luts has no {', '.join(missing)}; run make luts")
    return luts.Tables(LUTS), passives.Resistors(LUTS / passives.FILE)


@pytest.fixture(scope="module")
def design_targets():
    return conveyor.read_targets(tomllib.loads(DESIGN_TARGETS.read_text()), DESIGN_TARGETS)


def committed(targets):
    return design.load(ROOT / "designs/memcap/sizes.toml", "conveyor")


def grouped(targets):
    return conveyor.groups(targets, CHOICES[1])


@pytest.mark.parametrize("sizes", [
    committed,
    grouped,
], ids=["committed", "grouped"])
def test_typical_bias_and_response(full, design_targets, sizes):
    tables, resistors = full
    chosen = sizes(design_targets)
    model = conveyor.Model(chosen, tables, resistors, TYPICAL, design_targets)
    bias = model.bias()
    for net in ("x", "wp", "wn", "z"):
        assert bias.voltages[net] == pytest.approx(TYPICAL.vdd / 2), net
    assert 0 < bias.voltages["tail"] < bias.voltages["a"] < TYPICAL.vdd
    assert all(vds > 0 for _, vds, _ in bias.devices.values())
    assert 100e-6 < bias.supply < 160e-6
    response = conveyor.respond(model.compensated(model.network(bias), bias), design_targets.c1, peak=False)
    assert response.rx > 0
    assert response.lag > 0
