from .kit import KINDS, Kit

HEADER = "* {cell}: written by filmek netlist from {sizes}; do not edit, run make cells\n"


def instances(sizes, kit=None):
    """(instance name, nets, model, parameters) of every unit finger and dummy, group by group."""
    kit = kit or Kit()
    found = []
    for group in sizes.groups:
        kind = KINDS[group.kind]
        model = kit.device(group.kind)
        size = f"l={group.l:g}" if kind.width else f"w={group.w:g} l={group.l:g}"
        units = []
        for device in group.members:
            nets = sizes.circuit.devices[device].nets
            names = group.units(device)
            if not kind.series:
                units += [(name, nets, model, size) for name in names]
                continue
            # Units in series, so inner nodes are named after the device.
            ends = [nets[0], *(f"{device.lower()}_{index}" for index in range(1, len(names))), nets[1]]
            units += [(name, (ends[index], ends[index + 1], *nets[2:]), model, size) for index, name in enumerate(names)]
        dummies = [(name, (group.rail,) * len(kind.terminals), model, size) for name in group.dummies]
        found += dummies[:1] + units + dummies[1:]
    return found


def subcircuit(sizes, kit=None):
    circuit = sizes.circuit
    lines = [HEADER.format(cell=circuit.name, sizes=sizes.source).rstrip(), f".subckt {circuit.name} {' '.join(circuit.ports)}"]
    for name, nets, model, size in instances(sizes, kit):
        lines.append(f"{name} {' '.join(nets)} {model} {size}")
    lines.append(f".ends {circuit.name}")
    return "\n".join(lines) + "\n"
