from .kit import KINDS, Kit

TITLES = {"ota": "OTA"}  # cell names that are abbreviations
HEADER = "<!-- written by filmek devices from {sizes}; do not edit, run make doc -->\n"


def device_table(sizes, kit=None):
    kit = kit or Kit()
    lines = [HEADER.format(sizes=sizes.source), f"# {TITLES.get(sizes.name, sizes.name.capitalize())} devices", "", "| Device | Model | Unit W (um) | L (um) | Units | Row | Nets |", "|---|---|---|---|---|---|---|"]
    for group in sizes.groups:
        for device, count in group.members.items():
            element = sizes.circuit.devices[device]
            nets = ", ".join(f"{terminal} {net}" for terminal, net in zip(KINDS[element.kind].terminals, element.nets))
            lines.append(f"| {device} | {kit.device(group.kind)} | {group.w:g} | {group.l:g} | {count} | {group.name} | {nets} |")
    dummies = sum(len(group.dummies) for group in sizes.groups)
    lines += ["", f"Each MOS row also holds one dummy unit at each end, {dummies} in all, tied to the row's rail."]
    return "\n".join(lines) + "\n"
