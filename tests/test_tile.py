import dataclasses
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from filmek import circuits, cli, design, netlist, report, tile

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "designs/memcap/sizes.toml"
CASES = Path(__file__).resolve().parent / "cases"
MIM = "sky130_fd_pr__cap_mim_m3_1"


def _group(members, kind="nfet"):
    return design.Group("mirror", kind, 4.0, 1.0, "VSS", members)


@pytest.fixture(scope="module")
def sizes():
    return design.load(SIZES, "conveyor")


@pytest.fixture(scope="module")
def script(sizes):
    return tile.script(sizes)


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
