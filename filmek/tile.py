import dataclasses
import functools
import itertools
import os
import subprocess
import time
from pathlib import Path

import numpy as np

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

    @functools.cached_property
    def sides(self):
        """Nets of the channel below and of the channel above, in track order."""
        return self.nets("down"), self.nets("up")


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
    return arrange(found, sizes.circuit.fast)


def gap(upper, lower):
    """Centre distance of two neighbouring rows, at the wider of the channel and the well spacing."""
    below, above = upper.sides[0], lower.sides[1]
    channel = (lower.unit.half_height + CLEAR + (len(above) - 1) * PITCH + CHANNEL_GAP
               + (len(below) - 1) * PITCH + CLEAR + upper.unit.half_height)
    return max(channel, lower.unit.half_height + ROW_GAP + upper.unit.half_height)


def stack(placed):
    """Centres and channel tracks of rows given top down, stacked bottom up."""
    lower = None
    for row in reversed(placed):
        below, above = row.sides
        half = row.unit.half_height
        if lower is None:
            row.y = snap((len(below) - 1) * PITCH + CLEAR + half + OVERHANG + EDGE)
        else:
            row.y = snap(lower.y + gap(row, lower))
        row.tracks = {("down", net): snap(row.y - half - CLEAR - index * PITCH) for index, net in enumerate(below)}
        row.tracks.update({("up", net): snap(row.y + half + CLEAR + index * PITCH) for index, net in enumerate(above)})
        lower = row


def reaches(placed):
    """Lowest and highest track of every net on two or more tracks, which is a net that gets a spine."""
    levels = {}
    for row in placed:
        for (side, net), y in row.tracks.items():
            levels.setdefault(net, []).append(y)
    return {net: (min(ys), max(ys)) for net, ys in levels.items() if len(ys) > 1}


# ROW ORDER
# A spine runs from its net's highest track to its lowest, so the summed spans of an order are the gap of every two
# neighbouring rows times the nets that cross it, plus the offsets of each net's tracks in its top and bottom rows.
EXACT = 16  # rows up to which the best order is found over all subsets of rows, about 40 MB and 0.5 s at 16
STEP = GRID / 2  # half heights fall on half the grid


def _steps(value):
    return round(value / STEP)


def _tag(row):
    return KINDS[row.group.kind].rank, row.group.name


def _offsets(row):
    """Highest and lowest track of each net of a row, about its centre, in steps."""
    half = row.unit.half_height
    heights = {}
    for sign, nets in zip((-1, 1), row.sides):
        for index, net in enumerate(nets):
            heights.setdefault(net, []).append(_steps(sign * (half + CLEAR + index * PITCH)))
    return {net: (max(ys), min(ys)) for net, ys in heights.items()}


def _exact(placed, fast):
    """Row indices top down of the order of least summed spans, fast nets first, by dynamic programming over the
    set of rows placed so far and the lowest of them."""
    count = len(placed)
    full = (1 << count) - 1
    subsets = np.arange(full + 1, dtype=np.int64)
    offsets = [_offsets(row) for row in placed]
    masks = {}
    for index, heights in enumerate(offsets):
        for net in heights:
            masks[net] = masks.get(net, 0) | 1 << index

    # NETS CROSSING FROM THE ROWS PLACED TO THE REST
    # The first index is 0 for the fast nets and 1 for the others.
    crossing = np.zeros((2, full + 1), dtype=np.int64)
    for net, mask in masks.items():
        crossing[int(net not in fast)] += ((subsets & mask) != 0) & ((~subsets & mask) != 0)

    # OFFSETS A ROW ADDS BELOW A SET OF ROWS
    entry = np.zeros((count, 2, full + 1), dtype=np.int64)
    for index, heights in enumerate(offsets):
        for net, (high, low) in heights.items():
            others = masks[net] & ~(1 << index)
            top, bottom = (subsets & others) == 0, (~subsets & others) == 0
            entry[index, int(net not in fast)] += high * top - low * bottom
    gaps = np.array([[_steps(gap(upper, lower)) for lower in placed] for upper in placed], dtype=np.int64)

    # ORDERS TOP DOWN
    # A candidate replaces the best so far only when it is shorter, so equal orders are settled by the row indices.
    worst = np.iinfo(np.int64).max
    near = np.full((full + 1, count), worst, dtype=np.int64)
    far = np.full((full + 1, count), worst, dtype=np.int64)
    parent = np.full((full + 1, count), -1, dtype=np.int64)
    for index in range(count):
        near[1 << index, index], far[1 << index, index] = entry[index, :, 0]
    counts = np.array([bin(subset).count("1") for subset in range(full + 1)])
    for size in range(1, count):
        layer = subsets[counts == size]
        for last in range(count):
            above = layer[(layer >> last) & 1 == 1]
            for index in range(count):
                sets = above[(above >> index) & 1 == 0]
                grown = sets | 1 << index
                fast_sum = near[sets, last] + gaps[last, index] * crossing[0, sets] + entry[index, 0, sets]
                other_sum = far[sets, last] + gaps[last, index] * crossing[1, sets] + entry[index, 1, sets]
                held = near[grown, index]
                better = (fast_sum < held) | ((fast_sum == held) & (other_sum < far[grown, index]))
                near[grown[better], index] = fast_sum[better]
                far[grown[better], index] = other_sum[better]
                parent[grown[better], index] = last

    last = min(range(count), key=lambda index: (near[full, index], far[full, index]))
    found, subset = [last], full
    while parent[subset, last] >= 0:
        subset, last = subset & ~(1 << last), int(parent[subset, last])
        found.append(last)
    return found[::-1]


def _length(placed, fast):
    """Summed spine spans of an order in steps, of the fast nets and of the others, as _exact counts them."""
    ends, depth = {}, 0
    for index, row in enumerate(placed):
        if index:
            depth += _steps(gap(placed[index - 1], row))
        for net, (high, low) in _offsets(row).items():
            top, bottom = ends.get(net, (depth - high, depth - low))
            ends[net] = (min(top, depth - high), max(bottom, depth - low))
    spans = {net: bottom - top for net, (top, bottom) in ends.items()}
    return (sum(span for net, span in spans.items() if net in fast),
            sum(span for net, span in spans.items() if net not in fast))


def _neighbours(placed):
    """Every order one swap of two rows, one reversal of a run of rows or one move of a run of rows away."""
    for first, second in itertools.combinations(range(len(placed)), 2):
        swapped = list(placed)
        swapped[first], swapped[second] = swapped[second], swapped[first]
        yield swapped
    for first, last in itertools.combinations(range(len(placed) + 1), 2):
        run, rest = placed[first:last], placed[:first] + placed[last:]
        if last - first > 2:
            yield placed[:first] + run[::-1] + placed[last:]
        for place in range(len(rest) + 1):
            if place != first:
                yield rest[:place] + run + rest[place:]


def arrange(placed, fast=()):
    """Rows top down in the order of least summed spine spans, first of the fast nets and then of the others."""
    # The rows are first put in rank and name order, so that neither the sizes file nor hashing sets the result.
    start = sorted(placed, key=_tag)
    if len(start) < 2:
        return start
    if len(start) <= EXACT:
        return [start[index] for index in _exact(start, fast)]

    # Past EXACT rows the search swaps rows and reverses or moves runs of rows while that shortens the spans, which
    # finds a local best only.
    def key(order):
        return _length(order, fast), [_tag(row) for row in order]

    best = start
    while True:
        found = min(_neighbours(best), key=key)
        if key(found)[0] >= key(best)[0]:
            return best
        best = found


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
    stack(placed)

    # SPINE LANES
    # Spines whose spans are apart share a lane.
    ends, lanes, spines = [], {}, []
    for bottom, top, net in sorted((low - OVERHANG, high + OVERHANG, net) for net, (low, high) in reaches(placed).items()):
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
