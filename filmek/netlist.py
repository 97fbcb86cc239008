from pathlib import Path

from .circuits import TERMINALS
from .kit import Kit

HEADER = "* {cell}: written by filmek netlist from {sizes}; do not edit, run make netlist\n"


def instances(sizes, kit=None):
    """(instance name, nets, model, parameters) of every unit finger and dummy, group by group."""
    kit = kit or Kit()
    found = []
    for group in sizes.groups:
        model = kit.device(group.kind)
        size = f"w={group.w:g} l={group.l:g}" if group.kind != "res" else f"l={group.l:g}"
        mos = group.kind != "res"
        if mos:
            found.append((f"X{group.name}_DL", (group.rail,) * 4, model, size))
        for device, count in group.members.items():
            nets = sizes.circuit.devices[device].nets
            if mos:
                found += [(f"X{device}_{index}", nets, model, size) for index in range(1, count + 1)]
                continue
            # Resistor units are in series, so inner nodes are named after the device.
            ends = [nets[0], *(f"{device.lower()}_{index}" for index in range(1, count)), nets[1]]
            found += [(f"X{device}_{index}", (ends[index - 1], ends[index], nets[2]), model, size) for index in range(1, count + 1)]
        if mos:
            found.append((f"X{group.name}_DR", (group.rail,) * 4, model, size))
    return found


def subcircuit(sizes, source="designs/memcap/sizes.toml", kit=None):
    circuit = sizes.circuit
    lines = [HEADER.format(cell=circuit.name, sizes=source).rstrip(), f".subckt {circuit.name} {' '.join(circuit.ports)}"]
    for name, nets, model, size in instances(sizes, kit):
        lines.append(f"{name} {' '.join(nets)} {model} {size}")
    lines.append(f".ends {circuit.name}")
    return "\n".join(lines) + "\n"


def write(sizes, folder="cells", source="designs/memcap/sizes.toml", kit=None):
    path = Path(folder) / f"{sizes.name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(subcircuit(sizes, source, kit))
    return path
