import re
import tomllib
from pathlib import Path

import pytest

from filmek import design, tomlfile
from filmek.kit import KINDS

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "designs/memcap/sizes.toml"
CASES = Path(__file__).resolve().parent / "cases"


def _write(folder, table):
    lines = []
    for cell, entry in table.items():
        lines.append(f"[{cell}]")
        lines += [f"{key} = {tomlfile.value(value)}" for key, value in entry.items() if key != "group"]
        for group in entry.get("group", []):
            lines.append(f"[[{cell}.group]]")
            lines += [f"{key} = {tomlfile.value(value)}" for key, value in group.items()]
    path = folder / "sizes.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def sizes():
    return tomllib.loads(SIZES.read_text())


def _group(table, kind):
    return next(group for group in table["conveyor"]["group"] if group["kind"] == kind)


# GOOD INPUT
def test_project_sizes_load():
    cell = design.load(SIZES, "conveyor")
    assert cell.name == "conveyor"
    sized = [device for group in cell.groups for device in group.members]
    assert sorted(sized) == sorted(cell.circuit.devices)


def test_rewritten_sizes_load_unchanged(sizes, tmp_path):
    cell = design.load(_write(tmp_path, sizes), "conveyor")
    assert [group.members for group in cell.groups] == [group["members"] for group in sizes["conveyor"]["group"]]


@pytest.mark.parametrize("kind", ["nfet", "pfet", "res"])
def test_least_size_loads(sizes, tmp_path, kind):
    group = _group(sizes, kind)
    group["w"], group["l"] = KINDS[kind].least
    design.load(_write(tmp_path, sizes), "conveyor")


# BAD FILES
def test_missing_file(tmp_path):
    with pytest.raises(design.SizesError, match="no such sizes file"):
        design.load(tmp_path / "absent.toml", "conveyor")


def test_garbled_file():
    with pytest.raises(design.SizesError, match="not readable TOML"):
        design.load(CASES / "sizes_garbled.toml", "conveyor")


def test_unknown_cell():
    with pytest.raises(design.SizesError, match="no circuit"):
        design.load(SIZES, "nocell")


def test_group_not_a_table(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text('[conveyor]\ngroup = ["ntail"]\n')
    with pytest.raises(design.SizesError, match="conveyor, group 0: a group is a table"):
        design.load(path, "conveyor")


@pytest.mark.parametrize("text", ['[conveyor]\nnote = "no groups"\n', '[ota]\n[[ota.group]]\nname = "tail"\n',
                                  '[conveyor.group]\nname = "ntail"\n', 'conveyor = 1\n'])
def test_cell_without_groups(tmp_path, text):
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    with pytest.raises(design.SizesError, match=re.escape(f"{path}: no [[conveyor.group]] entries")):
        design.load(path, "conveyor")


# BAD GROUPS
@pytest.mark.parametrize("count", [0, 1.5, "2", True])
def test_bad_finger_count(sizes, tmp_path, count):
    group = _group(sizes, "nfet")
    group["members"][next(iter(group["members"]))] = count
    with pytest.raises(design.SizesError, match="whole number of fingers"):
        design.load(_write(tmp_path, sizes), "conveyor")


@pytest.mark.parametrize("kind", ["mim", "NFET", ""])
def test_bad_kind(sizes, tmp_path, kind):
    _group(sizes, "nfet")["kind"] = kind
    with pytest.raises(design.SizesError, match="kind must be one of"):
        design.load(_write(tmp_path, sizes), "conveyor")


def test_group_without_a_kind(sizes, tmp_path):
    del _group(sizes, "nfet")["kind"]
    with pytest.raises(design.SizesError, match="kind must be one of nfet, pfet, res, cap, not None"):
        design.load(_write(tmp_path, sizes), "conveyor")


@pytest.mark.parametrize("kind, key", [("nfet", "w"), ("nfet", "l"), ("pfet", "w"), ("pfet", "l"), ("res", "l")])
def test_size_below_least(sizes, tmp_path, kind, key):
    group = _group(sizes, kind)
    group["w"], group["l"] = KINDS[kind].least
    group[key] = round(group[key] - 0.01, 3)
    with pytest.raises(design.SizesError, match="below the kit's least"):
        design.load(_write(tmp_path, sizes), "conveyor")


@pytest.mark.parametrize("w", [0.34, 0.36, 0.7])
def test_resistor_width_is_the_models(sizes, tmp_path, w):
    _group(sizes, "res")["w"] = w
    with pytest.raises(design.SizesError, match=f"res_xhigh_po_0p35 is drawn 0.35 um wide only, so w must be 0.35, not {w}"):
        design.load(_write(tmp_path, sizes), "conveyor")


@pytest.mark.parametrize("key", ["w", "l"])
@pytest.mark.parametrize("value", [0, -4.0, True, "4", None])
def test_size_that_is_not_a_positive_number(sizes, tmp_path, key, value):
    group = _group(sizes, "nfet")
    if value is None:
        del group[key]
    else:
        group[key] = value
    with pytest.raises(design.SizesError, match=re.escape(f"group {group['name']}: {key} must be a positive number, not {value!r}")):
        design.load(_write(tmp_path, sizes), "conveyor")


@pytest.mark.parametrize("name", ["n tail", "ntail-2", "2ntail", "", 7])
def test_group_name_that_is_not_a_plain_word(sizes, tmp_path, name):
    _group(sizes, "nfet")["name"] = name
    with pytest.raises(design.SizesError, match="name must be a plain word"):
        design.load(_write(tmp_path, sizes), "conveyor")


@pytest.mark.parametrize("rail", [None, 0, ["VSS"]])
def test_rail_that_is_not_a_net_name(sizes, tmp_path, rail):
    group = _group(sizes, "nfet")
    if rail is None:
        del group["rail"]
    else:
        group["rail"] = rail
    with pytest.raises(design.SizesError, match=f"group {group['name']}: rail names the net that dummies and the body are tied to"):
        design.load(_write(tmp_path, sizes), "conveyor")


@pytest.mark.parametrize("members", [None, {}, "MT", ["MT"]])
def test_group_without_members(sizes, tmp_path, members):
    spare = dict(_group(sizes, "nfet"), name="spare", members=members)
    if members is None:
        del spare["members"]
    sizes["conveyor"]["group"].append(spare)
    with pytest.raises(design.SizesError, match="group spare: members maps each device to its unit fingers"):
        design.load(_write(tmp_path, sizes), "conveyor")


# BAD DEVICE LISTS
def test_device_left_unsized(sizes, tmp_path):
    members = _group(sizes, "nfet")["members"]
    members.pop(next(iter(members)))
    with pytest.raises(design.SizesError, match="has no size for"):
        design.load(_write(tmp_path, sizes), "conveyor")


def test_device_sized_twice(sizes, tmp_path):
    first, second = [group for group in sizes["conveyor"]["group"] if group["kind"] == "nfet"][:2]
    second["members"][next(iter(first["members"]))] = 1
    with pytest.raises(design.SizesError, match="in two groups"):
        design.load(_write(tmp_path, sizes), "conveyor")


def test_unknown_device(sizes, tmp_path):
    _group(sizes, "nfet")["members"]["MNONE"] = 1
    with pytest.raises(design.SizesError, match="has no device MNONE"):
        design.load(_write(tmp_path, sizes), "conveyor")


@pytest.mark.parametrize("kind, other", [("nfet", "pfet"), ("pfet", "nfet")])
def test_device_in_a_group_of_another_kind(sizes, tmp_path, kind, other):
    source, target = _group(sizes, kind), _group(sizes, other)
    device = next(iter(source["members"]))
    target["members"][device] = source["members"].pop(device)
    with pytest.raises(design.SizesError, match=f"{device} is a {kind}, but group {target['name']} holds {other}"):
        design.load(_write(tmp_path, sizes), "conveyor")


def test_two_groups_of_one_name(sizes, tmp_path):
    first = _group(sizes, "nfet")
    device = next(iter(first["members"]))
    sizes["conveyor"]["group"].append(dict(first, members={device: first["members"].pop(device)}))
    with pytest.raises(design.SizesError, match="has two groups of one name"):
        design.load(_write(tmp_path, sizes), "conveyor")


def test_device_of_no_group_is_refused():
    cell = design.load(SIZES, "conveyor")
    assert cell.group_of("MT").members["MT"] >= 1
    with pytest.raises(design.SizesError, match="conveyor: device MNONE has no size"):
        cell.group_of("MNONE")
