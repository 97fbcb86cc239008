import dataclasses
from pathlib import Path

from . import tomlfile
from .circuits import CIRCUITS
from .kit import KINDS


class SizesError(Exception):
    pass


@dataclasses.dataclass
class Group:
    """Devices of one kind, length and unit width, drawn as one row of unit fingers."""

    name: str
    kind: str
    w: float
    l: float
    rail: str
    members: dict  # device name: unit fingers, in the order given

    @property
    def fingers(self):
        return sum(self.members.values())

    def units(self, device):
        """Instance names of a member's unit fingers."""
        return [f"X{device}_{index}" for index in range(1, self.members[device] + 1)]

    @property
    def dummies(self):
        """Instance names of the dummy units at the left and right ends of the row, none for a kind without them."""
        return (f"X{self.name}_DL", f"X{self.name}_DR") if KINDS[self.kind].dummies else ()


@dataclasses.dataclass
class CellSizes:
    name: str
    groups: list
    note: str = ""
    source: str = ""  # the sizes file, as the writers name it

    @property
    def circuit(self):
        return CIRCUITS[self.name]

    def group_of(self, device):
        for group in self.groups:
            if device in group.members:
                return group
        raise SizesError(f"{self.name}: device {device} has no size")


def _number(entry, key, where):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise SizesError(f"{where}: {key} must be a positive number, not {value!r}")
    return float(value)


def _group(cell, entry, index):
    if not isinstance(entry, dict):
        raise SizesError(f"{cell}, group {index}: a group is a table, not {entry!r}")
    where = f"{cell}, group {entry.get('name', index)}"
    name, kind, rail = entry.get("name"), entry.get("kind"), entry.get("rail")
    if not isinstance(name, str) or not name.isidentifier():
        raise SizesError(f"{where}: name must be a plain word")
    if kind not in KINDS:
        raise SizesError(f"{where}: kind must be one of {', '.join(KINDS)}, not {kind!r}")
    if not isinstance(rail, str):
        raise SizesError(f"{where}: rail names the net that dummies and the body are tied to")
    w, l = _number(entry, "w", where), _number(entry, "l", where)
    spec = KINDS[kind]
    if spec.width is not None and w != spec.width:
        raise SizesError(f"{where}: {spec.model} is drawn {spec.width} um wide only, so w must be {spec.width}, not {w}")
    if w < spec.least[0] or l < spec.least[1]:
        raise SizesError(f"{where}: w = {w} and l = {l} are below the kit's least {spec.least[0]} and {spec.least[1]} um")
    if spec.greatest and (w > spec.greatest[0] or l > spec.greatest[1]):
        raise SizesError(f"{where}: w = {w} and l = {l} are above the kit's greatest {spec.greatest[0]} and {spec.greatest[1]} um")
    members = entry.get("members")
    if not isinstance(members, dict) or not members:
        raise SizesError(f"{where}: members maps each device to its unit fingers")
    for device, count in members.items():
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise SizesError(f"{where}: {device} needs a whole number of fingers, 1 or more, not {count!r}")
    return Group(name, kind, w, l, rail, dict(members))


def load(path, cell):
    """The sizes of one cell from a sizes file, checked against the cell's circuit."""
    path = Path(path)
    table = tomlfile.read(path, SizesError, "sizes")
    if cell not in CIRCUITS:
        raise SizesError(f"FILMEK has no circuit {cell!r}")
    entry = table.get(cell)
    if not isinstance(entry, dict) or not isinstance(entry.get("group"), list):
        raise SizesError(f"{path}: no [[{cell}.group]] entries")
    groups = [_group(cell, one, index) for index, one in enumerate(entry["group"])]
    sizes = CellSizes(cell, groups, str(entry.get("note", "")), str(path))
    circuit = CIRCUITS[cell]
    sized = [device for group in groups for device in group.members]
    if len(set(sized)) != len(sized):
        raise SizesError(f"{path}: {cell} sizes a device in two groups")
    if missing := [name for name in circuit.devices if name not in sized]:
        raise SizesError(f"{path}: {cell} has no size for {', '.join(missing)}")
    if unknown := [name for name in sized if name not in circuit.devices]:
        raise SizesError(f"{path}: {cell} has no device {', '.join(unknown)}")
    for group in groups:
        for device in group.members:
            if circuit.devices[device].kind != group.kind:
                raise SizesError(f"{path}: {device} is a {circuit.devices[device].kind}, but group {group.name} holds {group.kind}")
    nets = set(circuit.ports) | {net for device in circuit.devices.values() for net in device.nets}
    for group in groups:
        if group.rail not in nets:
            raise SizesError(f"{path}: group {group.name} has its rail on {group.rail}, which is no net of {cell}")
    names = {group.name for group in groups}
    if len(names) != len(groups):
        raise SizesError(f"{path}: {cell} has two groups of one name")
    return sizes
