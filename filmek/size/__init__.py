import dataclasses
from pathlib import Path

from .. import tomlfile
from . import conveyor, loop, ota
from .core import SizeError, table_lines

HEADER = "# Written by filmek size from {targets}; do not edit, run make sizes."


@dataclasses.dataclass(frozen=True)
class Targets:
    ota: ota.Targets
    conveyor: conveyor.Targets
    loop: loop.Targets


@dataclasses.dataclass
class Design:
    ota: ota.Result
    conveyor: conveyor.Result
    loop: loop.Result


def load_targets(path):
    path = Path(path)
    table = tomlfile.read(path, SizeError, "targets")
    return Targets(ota.read_targets(table, path), conveyor.read_targets(table, path), loop.read_targets(table, path))


def size(targets, tables, resistors, mismatch, log=None):
    """Every stage, the OTA first, then the conveyor, then the port loop that joins them."""
    def stage(name):
        return (lambda line: log(f"{name}: {line}")) if log else None

    found_ota = ota.size(targets.ota, tables, mismatch, stage("ota"))
    found_conveyor = conveyor.size(targets.conveyor, tables, resistors, mismatch, stage("conveyor"))
    found_loop = loop.size(targets.loop, found_ota.predictions, found_conveyor.predictions, targets.conveyor.c1)
    if log:
        log(f"loop: C_P of {1e12 * found_loop.c_p:.2f} pF, at least {1e12 * found_loop.c_p_least:.2f} pF for the phase "
            "margin; " + ("; ".join(map(str, found_loop.misses)) or "all budgets met"))
    return Design(found_ota, found_conveyor, found_loop)


def sizes_text(targets, design, source):
    lines = [HEADER.format(targets=source), ""]
    lines += conveyor.lines(targets.conveyor, design.conveyor) + [""]
    lines += ota.lines(targets.ota, design.ota) + [""]
    lines += table_lines("loop.predicted", loop.figures(design.loop)) + [""]
    lines += table_lines("loop.margins", loop.budget_margins(targets.loop, design.loop))
    return "\n".join(lines).rstrip() + "\n"


def port_text(targets, design, source):
    """The port bench's elements at the sizer's values, until the rel cell and the MIM arrays stand in for them."""
    elements = f"r_el={targets.loop.r_el:.6g} c1={targets.conveyor.c1:.6g} c_p={design.loop.c_p:.4g}"
    return f"* {HEADER.format(targets=source)[2:]}\n.param {elements}\n"


def write(targets, design, folder, source):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sizes.toml").write_text(sizes_text(targets, design, source))
    (folder / "predicted.csv").write_text(ota.predicted_text(design.ota.predictions))
    (folder / "port.param").write_text(port_text(targets, design, source))
    return folder / "sizes.toml", folder / "predicted.csv", folder / "port.param"
