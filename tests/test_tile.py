import dataclasses
import itertools
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.sparse.csgraph import connected_components

from filmek import circuits, cli, design, netlist, report, tile
from filmek.kit import KINDS

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "designs/memcap/sizes.toml"
CASES = Path(__file__).resolve().parent / "cases"
MIM = "sky130_fd_pr__cap_mim_m3_1"
CELLS = ("conveyor", "ota")
SNAP = tile.GRID + 1e-9  # a row's centre and its tracks are each snapped to the grid


def _group(members, kind="nfet"):
    return design.Group("mirror", kind, 4.0, 1.0, "VSS", members)


@pytest.fixture(scope="module")
def sizes():
    return design.load(SIZES, "conveyor")


@pytest.fixture(scope="module")
def script(sizes):
    return tile.script(sizes)


@pytest.fixture(scope="module")
def layouts():
    return {cell: tile.plan(design.load(SIZES, cell)) for cell in CELLS}


@pytest.fixture(scope="module")
def scripts():
    return {cell: tile.script(design.load(SIZES, cell)) for cell in CELLS}


def _rows(script):
    return dict(re.findall(r"^# ROW (\w+)\n(.*?)(?=\n\n)", script, re.MULTILINE | re.DOTALL))


# ORDERING
@pytest.mark.parametrize("members", [
    {"A": 4, "B": 3},
    {"A": 3, "B": 4},
    {"A": 1},
    {"A": 2, "B": 2, "C": 2, "D": 2},
    {"A": 4, "B": 4, "C": 4},
    {"A": 1, "B": 6, "C": 2},
])
def test_order_shares_one_centroid(members):
    sequence = tile.order(_group(members))
    assert {name: sequence.count(name) for name in members} == members
    middle = (len(sequence) - 1) / 2
    assert all(tile.centroid(sequence, name) == middle for name in members)


def test_order_interleaves_unequal_counts():
    assert tile.order(_group({"A": 4, "B": 3})) == list("ABABABA")
    assert tile.order(_group({"A": 3, "B": 4})) == list("BABABAB")


@pytest.mark.parametrize("members", [{"A": 3, "B": 1}, {"A": 1, "B": 1, "C": 2}, {"A": 1, "B": 1, "C": 1, "D": 4}])
def test_two_odd_members_are_refused(members):
    counts = ", ".join(f"{name}={count}" for name, count in members.items())
    with pytest.raises(design.SizesError, match=f"group mirror: fingers {counts} cannot share one centroid"):
        tile.order(_group(members))


def test_every_project_group_orders(sizes):
    for group in sizes.groups:
        sequence = tile.order(group)
        assert len(sequence) == group.fingers


# DUMMIES
def test_netlist_has_tied_dummies(sizes):
    found = netlist.instances(sizes)
    written = (ROOT / "cells/conveyor.spice").read_text().splitlines()
    assert [f"{name} {' '.join(nets)} {model} {size}" for name, nets, model, size in found] == written[2:-1]
    named = {name: nets for name, nets, _, _ in found}
    for group in sizes.groups:
        ends = [f"X{group.name}_DL", f"X{group.name}_DR"]
        if group.kind == "res":
            assert not any(end in named for end in ends)
            continue
        assert all(named[end] == (group.rail,) * 4 for end in ends)


def test_resistor_units_in_series(sizes):
    group = sizes.group_of("RZ")
    three = design.CellSizes(sizes.name, [dataclasses.replace(group, members={"RZ": 3})])
    nets = [nets for _, nets, _, _ in netlist.instances(three)]
    assert nets == [("a", "rz_1", "VSS"), ("rz_1", "rz_2", "VSS"), ("rz_2", "r", "VSS")]


def test_tcl_rows_end_in_dummies(sizes, script):
    rows = _rows(script)
    assert sorted(rows) == sorted(group.name.upper() for group in sizes.groups)
    for group in sizes.groups:
        placed = re.findall(r"^identify (\S+)$", rows[group.name.upper()], re.MULTILINE)
        dummies = [name for name in placed if name.startswith(f"X{group.name}_D")]
        if group.kind == "res":
            assert placed and not dummies
            continue
        assert len(placed) == group.fingers + 2
        assert placed[0] == f"X{group.name}_DL" and placed[-1] == f"X{group.name}_DR" and len(dummies) == 2


def test_tcl_places_every_instance_once_with_generators(sizes, script):
    placed = re.findall(r"^identify (\S+)$", script, re.MULTILINE)
    assert sorted(placed) == sorted(name for name, *_ in netlist.instances(sizes))
    assert script.count("getcell ") == len(placed)
    shapes = {(group.kind, group.w, group.l) for group in sizes.groups}
    assert len(re.findall(r"magic::gencell_makecell sky130::sky130_fd_pr__", script)) == len(shapes)


def test_tcl_labels_every_port(sizes, script):
    for index, port in enumerate(sizes.circuit.ports, 1):
        assert re.search(rf"^label {port} c m[12]\nport make {index}$", script, re.MULTILINE)


def test_units_are_numbered_left_to_right(sizes, script):
    rows = _rows(script)
    for group in sizes.groups:
        placed = re.findall(r"^identify X(\w+)_(\d+)$", rows[group.name.upper()], re.MULTILINE)
        for device, count in group.members.items():
            assert [int(index) for name, index in placed if name == device] == list(range(1, count + 1))


def test_each_row_is_drawn_with_its_own_unit(sizes, script):
    made = {name: (model, float(w), float(l)) for name, model, w, l in
            re.findall(r"^set (\w+) \[magic::gencell_makecell sky130::(\S+) w (\S+) l (\S+) ", script, re.MULTILINE)}
    rows = _rows(script)
    for group in sizes.groups:
        used = set(re.findall(r"^getcell \$(\w+) ", rows[group.name.upper()], re.MULTILINE))
        assert [made[name] for name in used] == [(KINDS[group.kind].model, group.w, group.l)]


# PLACEMENT
def _spans(placed, fast):
    """Summed spine spans of the fast nets and of the others, with the rows stacked in the order given."""
    tile.stack(placed)
    spans = {net: high - low for net, (low, high) in tile.reaches(placed).items()}
    return (sum(span for net, span in spans.items() if net in fast),
            sum(span for net, span in spans.items() if net not in fast))


def _slack(placed, nets):
    """The most that snapping every row centre and track to the grid can change the summed spans of some nets by."""
    spined = [net for net in tile.reaches(placed) if net in nets]
    return len(spined) * (len(placed) + 2) * tile.GRID / 2 + 1e-9


def _moved(placed):
    """Every order one swap of two rows or one move of a row away."""
    for first, second in itertools.permutations(range(len(placed)), 2):
        moved = placed[:first] + placed[first + 1:]
        moved.insert(second, placed[first])
        yield moved
        if first < second:
            swapped = list(placed)
            swapped[first], swapped[second] = swapped[second], swapped[first]
            yield swapped


@pytest.mark.parametrize("cell", CELLS)
def test_no_swap_or_move_of_a_row_shortens_the_fast_spines(cell):
    sizes = design.load(SIZES, cell)
    placed, fast = tile.rows(sizes), sizes.circuit.fast
    least = _spans(placed, fast)[0] - _slack(placed, fast)
    for order in _moved(placed):
        assert _spans(order, fast)[0] >= least, [row.group.name for row in order]


@pytest.mark.parametrize("cell", CELLS)
def test_rows_are_packed_at_the_well_and_channel_spacing(layouts, cell):
    rows = layouts[cell].rows
    for upper, lower in zip(rows, rows[1:]):
        rings = (upper.y - upper.unit.half_height) - (lower.y + lower.unit.half_height)
        tracks = min(y for (side, _), y in upper.tracks.items() if side == "down") - \
            max(y for (side, _), y in lower.tracks.items() if side == "up")
        assert rings >= tile.ROW_GAP - SNAP and tracks >= tile.CHANNEL_GAP - SNAP
        assert min(rings - tile.ROW_GAP, tracks - tile.CHANNEL_GAP) <= SNAP, f"{upper.group.name} over {lower.group.name}"


@pytest.mark.parametrize("cell", CELLS)
def test_lowest_track_stands_one_edge_and_overhang_above_the_origin(layouts, cell):
    lowest = min(y for _, y, _, _ in layouts[cell].tracks)
    assert lowest == pytest.approx(tile.EDGE + tile.OVERHANG, abs=SNAP)


@pytest.mark.parametrize("cell", CELLS)
def test_first_spine_lane_is_half_a_pitch_right_of_the_origin(layouts, cell):
    layout = layouts[cell]
    assert min(left for _, _, left, _ in layout.tracks) >= 0
    assert min(layout.lanes.values()) == pytest.approx(tile.PITCH / 2, abs=SNAP)


@pytest.mark.parametrize("cell", CELLS)
def test_channel_tracks_step_out_from_the_ring(layouts, cell):
    for row in layouts[cell].rows:
        for side, sign in (("down", -1), ("up", 1)):
            heights = sorted((y for (where, _), y in row.tracks.items() if where == side), key=lambda y: sign * y)
            assert len(heights) == len(row.nets(side))
            ring = row.y + sign * row.unit.half_height
            steps = [ring + sign * (tile.CLEAR + index * tile.PITCH) for index in range(len(heights))]
            assert heights == pytest.approx(steps, abs=SNAP)


@pytest.mark.parametrize("cell", CELLS)
def test_spines_keep_a_pitch_apart_and_clear_of_the_rings(layouts, cell):
    layout = layouts[cell]
    lanes = {}
    for net, x, bottom, top in layout.spines:
        lanes.setdefault(x, []).append((bottom, top))
        heights = [y for name, y, _, _ in layout.tracks if name == net]
        assert len(heights) > 1
        assert (bottom, top) == pytest.approx((min(heights) - tile.OVERHANG, max(heights) + tile.OVERHANG), abs=SNAP)
        assert all(left <= x - tile.OVERHANG + SNAP for name, _, left, _ in layout.tracks if name == net)
    assert any(len(spans) > 1 for spans in lanes.values())
    for spans in lanes.values():
        spans.sort()
        assert all(later[0] - earlier[1] >= tile.PITCH - SNAP for earlier, later in zip(spans, spans[1:]))
    assert layout.x0 - max(lanes) >= tile.EDGE


@pytest.mark.parametrize("cell", CELLS)
def test_stubs_reach_past_their_vias_on_their_own_tracks(layouts, cell):
    layout = layouts[cell]
    tracks = {}
    for net, y, left, right in layout.tracks:
        tracks.setdefault((net, y), []).append((left, right))
    for net, x, start, end, via in layout.stubs:
        assert min(start, end) < via < max(start, end)
        assert abs(end - via) == pytest.approx(tile.OVERHANG, abs=SNAP)
        assert any(left + tile.OVERHANG - SNAP <= x <= right - tile.OVERHANG + SNAP for left, right in tracks[(net, via)])


def _agree(found, expected):
    """Whether two lists of (net, x, y) hold the same points of each net, to within the snap."""
    if sorted(net for net, _, _ in found) != sorted(net for net, _, _ in expected):
        return False
    for net in {net for net, _, _ in found}:
        ours = np.array([(x, y) for name, x, y in found if name == net])
        theirs = np.array([(x, y) for name, x, y in expected if name == net])
        close = np.all(np.abs(ours[:, None] - theirs[None, :]) <= SNAP, axis=2)
        if not (close.any(axis=0).all() and close.any(axis=1).all()):
            return False
    return True


@pytest.mark.parametrize("cell", CELLS)
def test_stubs_leave_from_the_terminals_of_the_placed_units(layouts, scripts, cell):
    """Every stub starts at a terminal of a unit where the Tcl places it, or at an end of a row's ring on its rail."""
    placed = {name: (float(x), float(y)) for x, y, name in
              re.findall(r"^getcell \S+ child 0 0 parent (\S+)um (\S+)um\nidentify (\S+)$", scripts[cell], re.MULTILINE)}
    layout = layouts[cell]
    expected = []
    for row in layout.rows:
        for name, nets in row.slots:
            x, y = placed[name]
            expected += [(nets[terminal], x + dx, y + dy) for terminal, (dx, dy) in [*row.unit.up.items(), *row.unit.down.items()]]
        ends = (layout.x0, layout.x0 + 2 * row.unit.half_width * len(row.slots))
        expected += [(row.group.rail, x, row.y) for x in ends]
    assert _agree([(net, x, start) for net, x, start, _, _ in layout.stubs], expected)


# ROW ORDER
@pytest.mark.parametrize("cell", CELLS)
def test_fast_spines_are_no_longer_than_in_rank_order(cell):
    sizes = design.load(SIZES, cell)
    fast = sizes.circuit.fast
    placed = tile.rows(sizes)
    chosen = _spans(placed, fast)[0]
    ranked = sorted(placed, key=lambda row: (KINDS[row.group.kind].rank, sizes.groups.index(row.group)))
    assert chosen <= _spans(ranked, fast)[0]


def test_ota_order_is_the_shortest_of_every_order():
    sizes = design.load(SIZES, "ota")
    fast = sizes.circuit.fast
    placed = tile.rows(sizes)
    chosen = _spans(placed, fast)[0]
    least = min(_spans(list(order), fast)[0] for order in itertools.permutations(placed))
    assert chosen <= least + _slack(placed, fast)


def _chain(monkeypatch, length, stride):
    """Sizes of a chain of nfets, each driving the gate of the next over a fast net and each in a group of its own."""
    lines = "\n".join(f"M{index} nfet c{index + 1} c{index} VSS VSS" for index in range(length))
    links = tuple(f"c{index}" for index in range(1, length))
    chain = circuits.Circuit("chain", ("c0", f"c{length}", "VSS"), circuits._devices(lines), links)
    monkeypatch.setitem(circuits.CIRCUITS, "chain", chain)
    groups = [design.Group(f"g{(length - 1 - index) * stride % length}", "nfet", 4.0, 1.0, "VSS", {f"M{index}": 2})
              for index in range(length)]
    return design.CellSizes("chain", groups)


# Each link reaches from the drain channel below one row to the gate channel above the next, so the chain is best
# stacked in its own order, and the group names are set against that order.
@pytest.mark.parametrize("length, stride", [(3, 1), (8, 1), (8, 3)])
@pytest.mark.parametrize("given", ["chain", "reversed"])
@pytest.mark.parametrize("search", ["exact", "local"])
def test_chain_is_stacked_link_by_link(monkeypatch, length, stride, given, search):
    sizes = _chain(monkeypatch, length, stride)
    expected = [group.name for group in sizes.groups]
    if given == "reversed":
        sizes.groups.reverse()
    if search == "local":
        monkeypatch.setattr(tile, "EXACT", 0)
    assert [row.group.name for row in tile.rows(sizes)] == expected


def test_chain_links_each_span_one_channel(monkeypatch):
    sizes = _chain(monkeypatch, 4, 1)
    placed = tile.rows(sizes)
    tile.stack(placed)
    for upper, lower in zip(placed, placed[1:]):
        (net,) = set(upper.sides[0]) & set(lower.sides[1]) - {"VSS"}
        assert tile.reaches(placed)[net] == (lower.tracks[("up", net)], upper.tracks[("down", net)])


# Three rows of one shape on the same nets, so that every order of them is equally short
TWINS = circuits.Circuit("twins", ("in", "out", "VSS"), circuits._devices("""
MA  nfet out in VSS VSS
MB  nfet out in VSS VSS
MC  nfet out in VSS VSS
"""), ("out",))


@pytest.mark.parametrize("search", ["exact", "local"])
def test_equal_orders_are_settled_alike_for_every_group_order(monkeypatch, search):
    monkeypatch.setitem(circuits.CIRCUITS, "twins", TWINS)
    if search == "local":
        monkeypatch.setattr(tile, "EXACT", 0)
    groups = [design.Group(f"twin{device}", "nfet", 4.0, 1.0, "VSS", {f"M{device}": 2}) for device in "ABC"]
    found = {tuple(row.group.name for row in tile.rows(design.CellSizes("twins", list(order))))
             for order in itertools.permutations(groups)}
    assert len(found) == 1


ORDERS = "from filmek import design, tile; print([[row.group.name for row in tile.rows(design.load({!r}, cell))] for cell in {!r}])"


def test_row_order_depends_on_neither_hashing_nor_the_group_order():
    here = [[row.group.name for row in tile.rows(design.load(SIZES, cell))] for cell in CELLS]
    for seed in ("0", "1", "2"):
        done = subprocess.run([sys.executable, "-c", ORDERS.format(str(SIZES), CELLS)], cwd=ROOT, capture_output=True,
                              text=True, env=dict(os.environ, PYTHONHASHSEED=seed), timeout=120)
        assert done.returncode == 0, done.stderr
        assert done.stdout == f"{here}\n"
    for cell, names in zip(CELLS, here):
        sizes = design.load(SIZES, cell)
        turned = design.CellSizes(sizes.name, sizes.groups[::-1])
        assert [row.group.name for row in tile.rows(turned)] == names


@pytest.fixture
def slow(monkeypatch):
    """The project's cells with no fast nets."""
    for cell in CELLS:
        monkeypatch.setitem(circuits.CIRCUITS, cell, dataclasses.replace(circuits.CIRCUITS[cell], fast=()))


@pytest.mark.parametrize("cell", CELLS)
def test_cell_without_fast_nets_tiles(slow, cell):
    sizes = design.load(SIZES, cell)
    assert sizes.circuit.fast == ()
    layout = tile.plan(sizes)
    script = tile.script(sizes)
    placed = re.findall(r"^identify (\S+)$", script, re.MULTILINE)
    assert sorted(placed) == sorted(name for name, *_ in netlist.instances(sizes))
    _joined(script, layout)


@pytest.mark.parametrize("cell", CELLS)
def test_without_fast_nets_no_swap_or_move_of_a_row_shortens_the_spines(slow, cell):
    placed = tile.rows(design.load(SIZES, cell))
    assert len(placed) > 1
    least = _spans(placed, ())[1] - _slack(placed, tile.reaches(placed))
    for order in _moved(placed):
        assert _spans(order, ())[1] >= least, [row.group.name for row in order]


# WIRING
def _shapes(script):
    """(layer, left, bottom, right, top) of every painted box, and (net, layer, box) of every label."""
    painted, labels = [], []
    for *box, action in re.findall(r"^box values (\S+)um (\S+)um (\S+)um (\S+)um\n(.*)$", script, re.MULTILINE):
        box = tuple(float(value) for value in box)
        if action.startswith("paint "):
            painted.append((action.split()[1], *box))
        elif action.startswith("label "):
            _, net, _, layer = action.split()
            labels.append((net, layer, box))
    return painted, labels


def _nodes(painted):
    """Node number of every painted box, with boxes that touch on one metal joined and via1 on both metals."""
    layers = np.array([layer for layer, *_ in painted])
    boxes = np.array([box for _, *box in painted])
    touch = np.ones((len(boxes), len(boxes)), dtype=bool)
    for low, high in ((0, 2), (1, 3)):
        touch &= (boxes[:, None, low] <= boxes[None, :, high]) & (boxes[None, :, low] <= boxes[:, None, high])
    one, two = np.isin(layers, ["m1", "via1"]), np.isin(layers, ["m2", "via1"])
    touch &= (one[:, None] & one[None, :]) | (two[:, None] & two[None, :])
    return connected_components(touch, directed=False)[1]


def _joined(script, layout):
    """Checks that the wiring of a script joins each net of its plan into one node, under its own label."""
    painted, labels = _shapes(script)
    nodes = _nodes(painted)
    named = {}
    for net, layer, (left, bottom, right, top) in labels:
        under = [index for index, (shape, *box) in enumerate(painted) if shape in (layer, "via1")
                 and box[0] <= left and box[1] <= bottom and right <= box[2] and top <= box[3]]
        assert under, f"label {net} lies off its {layer}"
        named[net] = {nodes[index] for index in under}
    assert sorted(named) == sorted({net for net, *_ in layout.tracks})
    assert all(len(found) == 1 for found in named.values())
    owners = {node: net for net, found in named.items() for node in found}
    assert len(owners) == len(named), "two nets share one node"
    assert set(nodes) == set(owners), "wiring that reaches no label"


@pytest.mark.parametrize("cell", CELLS)
def test_wiring_joins_each_net_into_one_labelled_node(layouts, scripts, cell):
    _joined(scripts[cell], layouts[cell])


# BAD INPUT
def test_tile_refuses_missing_sizes(tmp_path, capsys):
    assert cli.main(["--sizes", str(tmp_path / "absent.toml"), "tile", "--out", str(tmp_path / "build")]) == 2
    assert "no such sizes file" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


def test_tile_refuses_garbled_sizes(tmp_path, capsys):
    assert cli.main(["--sizes", str(CASES / "sizes_garbled.toml"), "tile", "--out", str(tmp_path)]) == 2
    assert "not readable TOML" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_body_off_the_rail_is_refused(sizes):
    group = next(group for group in sizes.groups if group.kind == "nfet")
    wrong = design.CellSizes(sizes.name, [design.Group(group.name, group.kind, group.w, group.l, "VDD", group.members)])
    with pytest.raises(design.SizesError, match=f"group {group.name}: .* ring is on the rail VDD"):
        tile.rows(wrong)


# A source follower whose body is tied to its source, in one row with a sink on the rail
FOLLOWER = circuits.Circuit("follower", ("in", "bias", "out", "VDD", "VSS"), circuits._devices("""
MF  nfet VDD in   out out
MS  nfet out bias VSS VSS
"""))


@pytest.mark.parametrize("members", [{"MS": 2, "MF": 2}, {"MF": 2, "MS": 2}])
def test_body_off_the_rail_anywhere_in_the_row_is_refused(monkeypatch, members):
    monkeypatch.setitem(circuits.CIRCUITS, "follower", FOLLOWER)
    sizes = design.CellSizes("follower", [design.Group("mixed", "nfet", 4.0, 1.0, "VSS", members)])
    with pytest.raises(design.SizesError, match="group mixed: MF_1 has its b on out, but the row's guard ring is on the rail VSS"):
        tile.rows(sizes)


def _one_nfet_group(sizes, **change):
    group = next(group for group in sizes.groups if group.kind == "nfet")
    return design.CellSizes(sizes.name, [dataclasses.replace(group, **change)])


@pytest.mark.parametrize("key", ["w", "l"])
def test_mos_off_the_grid_is_refused(sizes, key):
    with pytest.raises(design.SizesError, match="w and l must be whole multiples of 0.01 um"):
        tile.rows(_one_nfet_group(sizes, **{key: 4.005}))


@pytest.mark.parametrize("key", ["w", "l"])
def test_mos_on_the_grid_tiles(sizes, key):
    placed = tile.rows(_one_nfet_group(sizes, **{key: 4.01}))
    assert getattr(placed[0].group, key) == 4.01


def test_port_that_reaches_no_device(monkeypatch, tmp_path, capsys):
    spare = dataclasses.replace(circuits.CONVEYOR, ports=(*circuits.CONVEYOR.ports, "spare"))
    monkeypatch.setitem(circuits.CIRCUITS, "conveyor", spare)
    assert cli.main(["--sizes", str(SIZES), "tile", "--out", str(tmp_path)]) == 2
    assert "conveyor: ports spare reach no device" in capsys.readouterr().err
    assert not (tmp_path / "gds/conveyor.gds").exists()


# MIM GROUPS
# A sampling switch and its hold capacitor, with the capacitor's unit size set by each test
HOLD = circuits.Circuit("hold", ("a", "g", "b", "VSS"), circuits._devices("""
MS  nfet a g   b VSS
CH  cap  b VSS
"""))
HOLD_SIZES = """[hold]
[[hold.group]]
name = "switch"
kind = "nfet"
w = 4.0
l = 1.0
rail = "VSS"
members = {{MS = 2}}

[[hold.group]]
name = "store"
kind = "cap"
w = {w}
l = {l}
rail = "VSS"
members = {{CH = 3}}
"""


@pytest.fixture
def hold(monkeypatch, tmp_path):
    monkeypatch.setitem(circuits.CIRCUITS, "hold", HOLD)

    def load(w=10.0, l=10.0):
        path = tmp_path / "sizes.toml"
        path.write_text(HOLD_SIZES.format(w=w, l=l))
        return design.load(path, "hold")
    return load


def test_mim_units_in_parallel_without_dummies(hold, tmp_path):
    sizes = hold()
    found = netlist.instances(sizes)
    assert [name for name, *_ in found] == ["Xswitch_DL", "XMS_1", "XMS_2", "Xswitch_DR", "XCH_1", "XCH_2", "XCH_3"]
    assert found[4:] == [(f"XCH_{index}", ("b", "VSS"), MIM, "w=10 l=10") for index in (1, 2, 3)]
    assert netlist.subcircuit(sizes).startswith(f"* hold: written by filmek netlist from {tmp_path / 'sizes.toml'}; ")
    table = report.device_table(sizes)
    assert f"| CH | {MIM} | 10 | 10 | 3 | store | c0 b, c1 VSS |" in table
    assert "2 in all" in table


def test_mim_is_not_held_to_the_mos_grid(hold):
    sizes = hold(4.005, 4.005)
    assert ("XCH_1", ("b", "VSS"), MIM, "w=4.005 l=4.005") in netlist.instances(sizes)
    with pytest.raises(design.SizesError, match="group store: MIM arrays of .* are not tiled yet"):
        tile.rows(sizes)


@pytest.mark.parametrize("w, l", [(2, 2), (30, 30), (2, 30), (30, 2)])
def test_mim_at_its_limits_loads(hold, w, l):
    group = hold(w, l).group_of("CH")
    assert (group.w, group.l) == (w, l)


@pytest.mark.parametrize("w, l, limit", [(1.99, 10, "below the kit's least 2.0 and 2.0"), (10, 1.99, "below"),
                                         (30.01, 10, "above the kit's greatest 30.0 and 30.0"), (10, 30.01, "above")])
def test_mim_past_its_limits_is_refused(hold, w, l, limit):
    with pytest.raises(design.SizesError, match=f"hold, group store: w = {float(w)} and l = {float(l)} are {limit}"):
        hold(w, l)


def test_tiler_refuses_mim(hold, tmp_path, capsys):
    hold()
    assert cli.main(["--sizes", str(tmp_path / "sizes.toml"), "tile", "--out", str(tmp_path / "build"), "hold"]) == 2
    assert "group store: MIM arrays of sky130_fd_pr__cap_mim_m3_1 are not tiled yet" in capsys.readouterr().err
    assert not (tmp_path / "build/gds/hold.gds").exists()


# MAGIC
def test_magic_writes_gds(sizes, tmp_path):
    assert shutil.which("magic"), "Magic is needed to build the layout"
    report = tile.build(sizes, tmp_path)
    assert (tmp_path / "gds/conveyor.gds").stat().st_size > 0
    assert " um2" in report


# PLANTED FAULTS
def test_mirror_b_patch_applies_and_tiles(tmp_path):
    root = Path(__file__).resolve().parents[1]
    (tmp_path / "designs/memcap").mkdir(parents=True)
    shutil.copy(root / "designs/memcap/sizes.toml", tmp_path / "designs/memcap/sizes.toml")
    patch = (root / "tests/faults/mirror_b.patch").read_text()
    assert patch.lower().startswith("deliberate test bug")
    done = subprocess.run(["patch", "-p1"], input=patch, cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    planted = design.load(tmp_path / "designs/memcap/sizes.toml", "conveyor")
    group = planted.group_of("MPW")
    assert group.members["MPW"] == group.members["MPX"] - 1
    assert tile.order(group).count("MPW") == group.members["MPW"]
