from pathlib import Path

import pytest

from filmek import circuits, cli, design, netlist
from filmek.kit import KINDS

ROOT = Path(__file__).resolve().parents[1]
SIZES = "designs/memcap/sizes.toml"
CASES = Path(__file__).resolve().parent / "cases"
CELLS = ("conveyor", "ota")

# A divider of two resistors in one row, an inverter on its tap and a MIM load
LADDER = circuits.Circuit("ladder", ("in", "out", "VDD", "VSS"), circuits._devices("""
RA  res  in  mid VSS
RB  res  mid out VSS
MP  pfet out in  VDD VDD
MN  nfet out in  VSS VSS
CL  cap  out VSS
"""))


@pytest.fixture(scope="module")
def project():
    return {cell: design.load(ROOT / SIZES, cell) for cell in CELLS}


@pytest.fixture
def ladder(monkeypatch):
    monkeypatch.setitem(circuits.CIRCUITS, "ladder", LADDER)
    return design.load(CASES / "netlist_ladder.toml", "ladder")


def _lines(text):
    """Instance lines of a subcircuit as (name, nets, model, parameters)."""
    found = []
    for line in text.splitlines()[2:-1]:
        name, *fields = line.split()
        model = next(index for index, field in enumerate(fields) if field.startswith("sky130_fd_pr__"))
        found.append((name, tuple(fields[:model]), fields[model], " ".join(fields[model + 1:])))
    return found


# SUBCIRCUIT
@pytest.mark.parametrize("cell", CELLS)
def test_subcircuit_names_its_ports_in_order(project, cell):
    text = netlist.subcircuit(project[cell])
    lines = text.splitlines()
    assert lines[0].startswith(f"* {cell}: written by filmek netlist from {ROOT / SIZES}; ")
    assert lines[1] == f".subckt {cell} {' '.join(circuits.CIRCUITS[cell].ports)}"
    assert lines[-1] == f".ends {cell}" and text.endswith("\n")
    assert len(lines) == len(netlist.instances(project[cell])) + 3


@pytest.mark.parametrize("cell", CELLS)
def test_every_device_is_its_unit_fingers(project, cell):
    sizes = project[cell]
    found = {name: tuple(rest) for name, *rest in _lines(netlist.subcircuit(sizes))}
    for device, element in sizes.circuit.devices.items():
        group, kind = sizes.group_of(device), KINDS[element.kind]
        size = f"l={group.l:g}" if kind.width else f"w={group.w:g} l={group.l:g}"
        units = [found.pop(f"X{device}_{index}") for index in range(1, group.members[device] + 1)]
        assert {(model, parameters) for _, model, parameters in units} == {(kind.model, size)}
        if kind.series:
            assert units[0][0][0] == element.nets[0] and units[-1][0][1] == element.nets[1]
        else:
            assert {nets for nets, _, _ in units} == {element.nets}
    dummies = {f"X{group.name}_{end}": ((group.rail,) * 4, KINDS[group.kind].model, f"w={group.w:g} l={group.l:g}")
               for group in sizes.groups if KINDS[group.kind].dummies for end in ("DL", "DR")}
    assert found == dummies


def test_ladder_netlist(ladder):
    expected = (CASES / "netlist_ladder.spice").read_text()
    header = f"* ladder: written by filmek netlist from {CASES / 'netlist_ladder.toml'}; do not edit, run make cells\n"
    assert netlist.subcircuit(ladder) == header + expected


def test_series_units_of_one_row_keep_their_own_inner_nodes(ladder):
    nets = {name: nets for name, nets, _, _ in netlist.instances(ladder)}
    chains = {device: [nets[name] for name in ladder.group_of(device).units(device)] for device in ("RA", "RB")}
    inner = {device: {net for chain in chain_nets for net in chain[:2]} - {"in", "mid", "out"} for device, chain_nets in chains.items()}
    assert len(inner["RA"]) == 2 and len(inner["RB"]) == 1 and not inner["RA"] & inner["RB"]
    for device, chain in chains.items():
        element = LADDER.devices[device]
        assert chain[0][0] == element.net("r0") and chain[-1][1] == element.net("r1")
        assert all(earlier[1] == later[0] for earlier, later in zip(chain, chain[1:]))
        assert all(units[2] == element.net("sub") for units in chain)


# BAD INPUT
def test_netlist_refuses_missing_sizes(tmp_path, capsys):
    assert cli.main(["--sizes", str(tmp_path / "absent.toml"), "netlist", "--out", str(tmp_path / "cells")]) == 2
    assert "no such sizes file" in capsys.readouterr().err
    assert not (tmp_path / "cells").exists()


def test_netlist_refuses_garbled_sizes(tmp_path, capsys):
    assert cli.main(["--sizes", str(CASES / "sizes_garbled.toml"), "netlist", "--out", str(tmp_path / "cells")]) == 2
    assert "not readable TOML" in capsys.readouterr().err
    assert not (tmp_path / "cells").exists()


def test_netlist_refuses_an_unknown_cell(tmp_path, capsys):
    assert cli.main(["--sizes", str(ROOT / SIZES), "netlist", "--out", str(tmp_path / "cells"), "nocell"]) == 2
    assert "no circuit 'nocell'" in capsys.readouterr().err
    assert not (tmp_path / "cells").exists()


def test_rail_that_is_no_net_of_the_cell_is_refused(tmp_path, capsys):
    path = tmp_path / "sizes.toml"
    path.write_text((ROOT / SIZES).read_text().replace('rail = "VSS"', 'rail = "VSX"', 1))
    assert cli.main(["--sizes", str(path), "netlist", "--out", str(tmp_path / "cells"), "conveyor"]) == 2
    assert "VSX" in capsys.readouterr().err
    assert not (tmp_path / "cells").exists()
