import dataclasses
import os
import subprocess
import time
from pathlib import Path

from .design import Group, SizesError
from .kit import KINDS, TO_GUARD, Kit
from .netlist import instances

GRID = 0.005
WIRE = 0.3  # met1 stubs and spines, met2 tracks, via1 squares
PITCH = 0.7  # tracks and spine lanes
OVERHANG = 0.3  # wire beyond the centre of its last via
CLEAR = 0.3  # guard ring centre line to the nearest track
CHANNEL_GAP = 1.0  # between the outer tracks of two facing channels
ROW_GAP = 3.0  # between the ring centre lines of two rows, beyond their half heights, for the HV well spacing
EDGE = 1.0  # last spine lane to the first ring

# GENERATOR GEOMETRY
# Offsets of the kit's generators for one finger (nf 1, gate contact on top only), about the ring centre.
GATE_CONTACT = {"nfet": 0.275, "pfet": 0.32}


@dataclasses.dataclass(frozen=True)
class Unit:
    half_width: float  # ring centre lines
    half_height: float
    up: dict  # terminal: (x, y) where a stub leaves for the channel above
    down: dict  # terminal: (x, y) where a stub leaves for the channel below


def unit(kind, w, l):
    if KINDS[kind].family == "res":
        end = l / 2 + 1.0
        return Unit((w + 1.13) / 2, l / 2 + 2.645, {"r0": (0.0, end)}, {"r1": (0.0, -end)})
    contact = GATE_CONTACT[kind]
    centre = -(contact + 0.035) / 2
    side = l / 2 + 0.145
    return Unit(l / 2 + 0.29 + TO_GUARD, (w + contact + 1.345) / 2,
                {"g": (0.0, centre + w / 2 + contact)}, {"d": (-side, centre), "s": (side, centre)})


def snap(value):
    return round(value / GRID) * GRID


# ORDERING
def order(group):
    """Member names of a group's unit fingers, left to right, mirror-symmetric so every member has the row's centroid."""
    odd = [name for name, count in group.members.items() if count % 2]
    if len(odd) > 1:
        counts = ", ".join(f"{name}={count}" for name, count in group.members.items())
        raise SizesError(f"group {group.name}: fingers {counts} cannot share one centroid in a mirror-symmetric row, "
                         f"because {len(odd)} members have an odd count")
    spread = []
    for rank, (name, count) in enumerate(group.members.items()):
        halves = count // 2
        spread += [((index + 0.5) / halves, rank, name) for index in range(halves)]
    half = [name for _, _, name in sorted(spread)]
    return half + odd + half[::-1]


def centroid(sequence, name):
    places = [index for index, member in enumerate(sequence) if member == name]
    return sum(places) / len(places)


# PLACEMENT
@dataclasses.dataclass
class Row:
    group: Group
    unit: Unit
    slots: list  # (instance name, {terminal: net}), left to right
    y: float = 0.0
    tracks: dict = dataclasses.field(default_factory=dict)  # ("up" or "down", net): track centre

    def stubs(self, x0=0.0):
        """(side, net, x, y) of every stub of the row, with the body taken from both ends of the ring."""
        found = []
        half = self.unit.half_width
        for index, (_, nets) in enumerate(self.slots):
            centre = x0 + half * (2 * index + 1)
            for side, places in (("up", self.unit.up), ("down", self.unit.down)):
                found += [(side, nets[terminal], centre + x, self.y + y) for terminal, (x, y) in places.items()]
        found += [("down", self.group.rail, x0 + end, self.y) for end in (0.0, 2 * half * len(self.slots))]
        return found

    def nets(self, side):
        return list(dict.fromkeys(net for where, net, _, _ in self.stubs() if where == side))


def rows(sizes, kit=None):
    named = {name: nets for name, nets, _, _ in instances(sizes, kit)}
    found = []
    for group in sizes.groups:
        kind = KINDS[group.kind]
        if kind.grid and (round(group.l / kind.grid, 6) % 1 or round(group.w / kind.grid, 6) % 1):
            raise SizesError(f"group {group.name}: w and l must be whole multiples of {kind.grid:g} um to keep the rings on the grid")
        if kind.rank is None:
            raise SizesError(f"group {group.name}: {kind.family.upper()} arrays of {kind.model} are not tiled yet")
        terminals = kind.terminals
        body = terminals[-1]
        units = {device: group.units(device) for device in group.members}
        names = [units[device].pop(0) for device in order(group)]
        if group.dummies:
            left, right = group.dummies
            names = [left, *names, right]
        slots = [(name, dict(zip(terminals, named[name]))) for name in names]
        for name, nets in slots:
            if nets[body] != group.rail:
                raise SizesError(f"group {group.name}: {name[1:]} has its {body} on {nets[body]}, "
                                 f"but the row's guard ring is on the rail {group.rail}")
        found.append(Row(group, unit(group.kind, group.w, group.l), slots))
    return sorted(found, key=lambda row: KINDS[row.group.kind].rank)


@dataclasses.dataclass
class Plan:
    rows: list
    x0: float
    lanes: dict  # net: spine centre
    tracks: list  # (net, y, left, right)
    spines: list  # (net, x, bottom, top)
    stubs: list  # (net, x, y from, y to, via y)


def plan(sizes, kit=None):
    placed = rows(sizes, kit)

    # ROWS, BOTTOM UP
    previous = None
    for row in reversed(placed):
        below, above = row.nets("down"), row.nets("up")
        half = row.unit.half_height
        if previous is None:
            centre = (len(below) - 1) * PITCH + CLEAR + half + OVERHANG + EDGE
        else:
            lower, lower_above = previous
            reach = lower.unit.half_height + CLEAR + (len(lower_above) - 1) * PITCH
            centre = lower.y + max(reach + CHANNEL_GAP + (len(below) - 1) * PITCH + CLEAR + half,
                                   lower.unit.half_height + ROW_GAP + half)
        row.y = snap(centre)
        row.tracks = {("down", net): snap(row.y - half - CLEAR - index * PITCH) for index, net in enumerate(below)}
        row.tracks.update({("up", net): snap(row.y + half + CLEAR + index * PITCH) for index, net in enumerate(above)})
        previous = (row, above)

    # SPINE LANES
    # A net on two or more tracks gets a spine, and spines whose spans are apart share a lane.
    levels = {}
    for row in placed:
        for (side, net), y in row.tracks.items():
            levels.setdefault(net, []).append(y)
    spans = sorted((min(ys) - OVERHANG, max(ys) + OVERHANG, net) for net, ys in levels.items() if len(ys) > 1)
    ends, lanes, spines = [], {}, []
    for bottom, top, net in spans:
        lane = next((index for index, end in enumerate(ends) if end + PITCH <= bottom), len(ends))
        ends[lane:lane + 1] = [top]
        lanes[net] = snap((lane + 0.5) * PITCH)
        spines.append((net, lanes[net], snap(bottom), snap(top)))
    x0 = snap(len(ends) * PITCH + EDGE)

    # STUBS AND TRACKS
    tracks, stubs = [], []
    for row in placed:
        reach = {}
        for side, net, x, y in row.stubs(x0):
            track = row.tracks[(side, net)]
            end = track + OVERHANG if side == "up" else track - OVERHANG
            stubs.append((net, snap(x), snap(y), snap(end), track))
            reach.setdefault((side, net), []).append(snap(x))
        for (side, net), xs in reach.items():
            left = lanes[net] if net in lanes else min(xs)
            tracks.append((net, row.tracks[(side, net)], snap(left - OVERHANG), snap(max(xs) + OVERHANG)))
    return Plan(placed, x0, lanes, tracks, spines, stubs)


# TCL
def _box(left, bottom, right, top):
    return f"box values {left:.3f}um {bottom:.3f}um {right:.3f}um {top:.3f}um"


def _square(x, y):
    half = WIRE / 2
    return _box(x - half, y - half, x + half, y + half)


def script(sizes, gds=None, kit=None):
    kit = kit or Kit()
    layout = plan(sizes, kit)
    circuit = sizes.circuit
    half = WIRE / 2
    lines = [f"load {circuit.name} -silent", "box values 0 0 0 0", "", "# UNITS"]
    shapes = {}
    for row in layout.rows:
        group = row.group
        shape = (group.kind, group.w, group.l)
        if shape not in shapes:
            shapes[shape] = f"unit{len(shapes)}"
            kind = KINDS[group.kind]
            lines.append(f"set {shapes[shape]} [magic::gencell_makecell {kind.gencell} w {group.w:g} l {group.l:g} {kind.generator}]")

    for row in layout.rows:
        lines += ["", f"# ROW {row.group.name.upper()}"]
        step = 2 * row.unit.half_width
        for index, (name, _) in enumerate(row.slots):
            x = layout.x0 + step * (index + 0.5)
            lines.append(f"getcell ${shapes[(row.group.kind, row.group.w, row.group.l)]} child 0 0 parent {x:.3f}um {row.y:.3f}um")
            lines.append(f"identify {name}")

    lines += ["", "# STUBS"]
    for net, x, start, end, track in layout.stubs:
        lines += [_box(x - half, min(start, end), x + half, max(start, end)), "paint m1"]
    lines += ["", "# TRACKS"]
    for net, y, left, right in layout.tracks:
        lines += [_box(left, y - half, right, y + half), "paint m2"]
    lines += ["", "# SPINES"]
    for net, x, bottom, top in layout.spines:
        lines += [_box(x - half, bottom, x + half, top), "paint m1"]
    lines += ["", "# VIAS"]
    for net, x, start, end, track in layout.stubs:
        lines += [_square(x, track), "paint via1"]
    for net, x, bottom, top in layout.spines:
        for other, y, _, _ in layout.tracks:
            if other == net:
                lines += [_square(x, y), "paint via1"]

    # Every net is labelled so that extraction keeps the schematic's names; the ports are also made Magic ports.
    lines += ["", "# LABELS"]
    placed_nets = {net for net, *_ in layout.tracks}
    if missing := [port for port in circuit.ports if port not in placed_nets]:
        raise SizesError(f"{circuit.name}: ports {', '.join(missing)} reach no device")
    for net in dict.fromkeys(net for net, *_ in layout.tracks):
        if net in layout.lanes:
            spine = next(spine for spine in layout.spines if spine[0] == net)
            lines += [_square(spine[1], spine[2] + half), f"label {net} c m1"]
        else:
            track = next(track for track in layout.tracks if track[0] == net)
            lines += [_square(track[2] + half, track[1]), f"label {net} c m2"]
        if net in circuit.ports:
            lines.append(f"port make {circuit.ports.index(net) + 1}")

    lines += ["", "# WRITE", "select top cell", "units microns", 'puts "BBOX [box values]"',
              f"gds write {{{gds or circuit.name + '.gds'}}}", "quit -noprompt"]
    return "\n".join(lines) + "\n"


def build(sizes, folder="build", kit=None):
    kit = kit or Kit()
    start = time.monotonic()
    tcl = Path(folder) / "tcl" / f"{sizes.name}.tcl"
    gds = (Path(folder) / "gds" / f"{sizes.name}.gds").resolve()
    tcl.parent.mkdir(parents=True, exist_ok=True)
    gds.parent.mkdir(parents=True, exist_ok=True)
    tcl.write_text(script(sizes, gds, kit))
    gds.unlink(missing_ok=True)

    # Magic runs in the script's folder, so that no stray .mag there can stand in for a cell.
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), tcl.name]
    environment = dict(os.environ, PDK_ROOT=str(kit.root))
    result = subprocess.run(command, cwd=tcl.parent, env=environment, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=600)
    box = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("BBOX ")]
    if result.returncode or not gds.exists() or not box:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-20:])
        raise RuntimeError(f"magic failed on {tcl}:\n{tail}")
    left, bottom, right, top = (float(value) for value in box[-1])
    width, height = right - left, top - bottom
    return f"{gds}: {width:.2f} x {height:.2f} um, {width * height:.0f} um2, in {time.monotonic() - start:.1f} s"
