import concurrent.futures
import dataclasses
import json
import os
import shutil
import subprocess
import time
import zipfile
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from . import spice
from .kit import KINDS, Kit

DEVICES = ("nfet", "pfet")
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 125)
QUANTITIES = ("id", "gm", "gds", "gmb", "vth", "cgg", "cgs", "cgd", "cdb", "cdd")
UNITS = {"id": "A", "gm": "S", "gds": "S", "gmb": "S", "vth": "V", "cgg": "F", "cgs": "F", "cgd": "F", "cdb": "F", "cdd": "F"}

# Currents and conductances are interpolated in the log domain along VGS and VSB, through asinh so that a zero
# or a small negative leakage stays finite. Along VDS only gds is, because id and gm fall to zero at VDS = 0.
FLOOR = 1e-18
ALONG_VGS_LOG = ("id", "gm", "gds", "gmb")
ALONG_VSB_LOG = ("id", "gm", "gds", "gmb")
ALONG_VDS_LOG = ("gds",)

# The state path works down to this current density, at half the least supply.
WEAKEST = 1e-9  # A/um
WEAKEST_VDS = 1.5

# Snapping to a node, and the slack at either end of an axis, in V or um.
TOUCH = 1e-9


class LutError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Grid:
    lengths: tuple  # um
    width: float  # um, one unit finger
    vgs: tuple  # start, stop, step in V, magnitudes for the pfet
    vds: tuple  # segments of start, stop, step, each one nested sweep
    vsb: tuple

    def axis(self, name):
        if name == "vds":
            return np.concatenate([_steps(*segment) for segment in self.vds])
        return _steps(*getattr(self, name))


def _steps(start, stop, step):
    return np.round(np.linspace(start, stop, int(round((stop - start) / step)) + 1), 6)


# VDS is stepped finer up to 0.4 V, where a device in weak inversion leaves triode within a few U_T.
FULL = Grid((0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0), 4.0, (0.0, 3.6, 0.05),
            ((0.0, 0.4, 0.025), (0.5, 3.6, 0.1)), (0.0, 1.8, 0.3))
SMALL = Grid((0.5, 1.0, 4.0), 4.0, (0.0, 3.6, 0.1), ((0.0, 3.6, 0.3),), (0.0, 1.8, 0.9))


def name(device, corner, temperature):
    return f"{device}_{corner}_{temperature:g}"


# DECK
def deck(kit, device, corner, temperature, grid):
    model = kit.device(device)
    sign = 1 if device == "nfet" else -1
    lines = [f"* lookup table of {model}, {corner}, {temperature:g} C", f".lib {kit.models} {corner}", f".temp {temperature:g}",
             "Vd d 0 0", "Vg g 0 0", "Vb b 0 0"]
    for index, length in enumerate(grid.lengths):
        lines.append(f"X{index} d g 0 b {model} w={grid.width:g} l={length:g}")
    vectors = ["v(d)"] + [f"@m.x{index}.m{model}[{parameter}]" for index in range(len(grid.lengths)) for parameter in PARAMETERS]
    start, stop, step = grid.vgs
    lines += [".control", "save " + " ".join(vectors)]
    for index, vsb in enumerate(grid.axis("vsb")):
        lines.append(f"alter vb dc={-sign * vsb:g}")
        for part, (low, high, pitch) in enumerate(grid.vds):
            lines += [f"dc vg {sign * start:g} {sign * stop:g} {sign * step:g} vd {sign * low:g} {sign * high:g} {sign * pitch:g}",
                      f"write vsb{index}_{part}.raw"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ngspice's own names; the capacitances are combined in _quantities
PARAMETERS = ("id", "gm", "gds", "gmbs", "vth", "cgg", "cgs", "cgd", "cdb", "cdd", "capbd", "cgso", "cgdo", "cgbo")


def _quantities(raw, prefix):
    """Table quantities of one device from its ngspice vectors. ngspice gives the pfet's id and vth as magnitudes.

    Gate capacitances include the overlaps. cdb is the drain junction plus the intrinsic drain-to-bulk part and
    cdd the whole drain node; both have no diffusion area, as in the netlist, so the layout's junctions come from
    extraction.
    """
    get = lambda parameter: raw[f"{prefix}[{parameter}]"]  # noqa: E731
    return {
        "id": get("id"),
        "gm": get("gm"),
        "gds": get("gds"),
        "gmb": get("gmbs"),
        "vth": get("vth"),
        "cgg": get("cgg") + get("cgso") + get("cgdo") + get("cgbo"),
        "cgs": -get("cgs") + get("cgso"),
        "cgd": -get("cgd") + get("cgdo"),
        "cdb": get("capbd") - get("cdb"),
        "cdd": get("cdd") + get("cgdo") + get("capbd"),
    }


def _ngspice_version():
    done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    lines = [line.strip(" *") for line in done.stdout.splitlines() if "ngspice-" in line]
    return lines[0] if lines else "unknown"


def build_one(kit, device, corner, temperature, grid, out, command=""):
    """Run one device, corner and temperature in its own folder and write its table."""
    title = name(device, corner, temperature)
    folder = Path(out) / "run" / title
    if folder.exists():
        shutil.rmtree(folder)
    spice.run(deck(kit, device, corner, temperature, grid), folder)
    model = kit.device(device)
    sign = 1 if device == "nfet" else -1
    vgs, vds, vsb = grid.axis("vgs"), grid.axis("vds"), grid.axis("vsb")
    shape = (len(grid.lengths), len(vsb), len(vds), len(vgs))
    data = {quantity: np.empty(shape) for quantity in QUANTITIES}
    for step in range(len(vsb)):
        parts = [spice.read_raw(folder / f"vsb{step}_{part}.raw") for part in range(len(grid.vds))]
        raw = {vector: np.concatenate([part[vector] for part in parts]) for vector in parts[0]}
        points = len(raw.get("v(v-sweep)", ()))
        if points != len(vds) * len(vgs):
            raise LutError(f"{title}: the sweeps gave {points} points, not {len(vds)} x {len(vgs)}")
        # vg is the inner sweep and vd the outer one
        swept_gate = sign * raw["v(v-sweep)"].reshape(len(vds), len(vgs))
        swept_drain = sign * raw["v(d)"].reshape(len(vds), len(vgs))
        if np.abs(swept_gate - vgs[None, :]).max() > 1e-6 or np.abs(swept_drain - vds[:, None]).max() > 1e-6:
            raise LutError(f"{title}: the swept voltages are not the table's grid")
        for index in range(len(grid.lengths)):
            for quantity, values in _quantities(raw, f"@m.x{index}.m{model}").items():
                data[quantity][index, step] = values.reshape(len(vds), len(vgs))
    reaches_down(data["id"], grid, title)
    settings = {
        "kit": kit.name, "models": str(kit.models), "device": device, "model": model, "corner": corner,
        "temperature": temperature, "width": grid.width, "lengths": list(grid.lengths),
        "vgs": list(grid.vgs), "vds": [list(segment) for segment in grid.vds], "vsb": list(grid.vsb), "units": UNITS,
        "ngspice": _ngspice_version(), "written_by": command or "filmek luts",
        "signs": "magnitudes: the pfet's axes are VSG, VSD and VBS, and its id flows from source to drain",
    }
    path = Path(out) / f"{title}.npz"
    arrays = {quantity: values.astype(np.float32) for quantity, values in data.items()}
    np.savez(path, lengths=np.array(grid.lengths), vsb=vsb, vds=vds, vgs=vgs, settings=json.dumps(settings), **arrays)
    for raw in folder.glob("*.raw"):
        raw.unlink()
    return path


def reaches_down(current, grid, title):
    """Every length must reach the weakest current density of the state path within the VGS sweep."""
    column = int(np.argmin(np.abs(grid.axis("vds") - WEAKEST_VDS)))
    lowest = current[:, 0, column, 0] / grid.width
    for length, density in zip(grid.lengths, lowest):
        if density > WEAKEST:
            raise LutError(f"{title}: at l = {length:g} um the least ID/W is {density:.3g} A/um, above {WEAKEST:g} A/um")


def build(kit, out, devices=DEVICES, corners=CORNERS, temperatures=TEMPERATURES, grid=FULL, jobs=None, command=""):
    """Every table, one ngspice process a run, jobs runs at a time."""
    for device in devices:
        if device not in DEVICES:
            raise LutError(f"no table is made for device {device!r}; FILMEK tabulates {', '.join(DEVICES)}")
    Path(out).mkdir(parents=True, exist_ok=True)
    runs = [(device, corner, temperature) for device in devices for corner in corners for temperature in temperatures]
    jobs = jobs or len(os.sched_getaffinity(0))
    started = time.monotonic()
    paths = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        pending = {pool.submit(build_one, kit, *run, grid, out, command): run for run in runs}
        for count, future in enumerate(concurrent.futures.as_completed(pending), 1):
            device, corner, temperature = pending[future]
            paths.append(future.result())
            print(f"luts: {count}/{len(runs)} {device} {corner} {temperature:g} C, {time.monotonic() - started:.0f} s", flush=True)
    return sorted(paths)


# ACCESS
def _inside(nodes, x, axis_name):
    if x < nodes[0] - TOUCH or x > nodes[-1] + TOUCH:
        raise LutError(f"{axis_name} = {x:g} is outside the table ({nodes[0]:g} to {nodes[-1]:g})")


def _along(nodes, values, x, axis_name, log=False, smooth=False):
    """values interpolated along their first axis at x, a node's own values exactly on a node.

    pchip keeps a knee without overshoot. Along VSB, which has no knee, a cubic spline is used instead, because
    pchip's end slopes are poor in the first interval.
    """
    _inside(nodes, x, axis_name)
    hit = np.flatnonzero(np.abs(nodes - x) <= TOUCH)
    if hit.size:
        return values[hit[0]]
    return _curve(nodes, values, log, smooth)(x)


def _curve(nodes, values, log=False, smooth=False):
    """The interpolant of values along their first axis, a callable of one or many points."""
    if smooth:
        method = lambda nodes, values: CubicSpline(nodes, values, axis=0)  # noqa: E731
    else:
        method = lambda nodes, values: lambda x: _pchip(nodes, values, x)  # noqa: E731
    if log:
        inner = method(nodes, np.arcsinh(values / FLOOR))
        return lambda x: FLOOR * np.sinh(inner(x))
    return method(nodes, values)


def _pchip_slopes(nodes, values):
    """Node derivatives of the monotone cubic (Fritsch and Butland, with the three-point ends), as scipy's pchip."""
    shape = (-1,) + (1,) * (values.ndim - 1)
    h = np.diff(nodes).reshape(shape)
    m = np.diff(values, axis=0) / h
    if len(nodes) == 2:
        return np.concatenate([m, m])
    slopes = np.zeros_like(values)
    w1, w2 = 2 * h[1:] + h[:-1], h[1:] + 2 * h[:-1]
    flat = (np.sign(m[1:]) != np.sign(m[:-1])) | (m[1:] == 0) | (m[:-1] == 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        mean = (w1 / m[:-1] + w2 / m[1:]) / (w1 + w2)
        slopes[1:-1] = np.where(flat, 0.0, 1.0 / mean)

    def end(h0, h1, m0, m1):
        d = ((2 * h0 + h1) * m0 - h0 * m1) / (h0 + h1)
        d = np.where(np.sign(d) != np.sign(m0), 0.0, d)
        return np.where((np.sign(m0) != np.sign(m1)) & (np.abs(d) > 3 * np.abs(m0)), 3 * m0, d)

    slopes[0] = end(h[0], h[1], m[0], m[1])
    slopes[-1] = end(h[-1], h[-2], m[-1], m[-2])
    return slopes


def _pchip(nodes, values, x):
    """scipy's PchipInterpolator(nodes, values, axis=0)(x) without building the object, which cost most of a look-up."""
    values = np.asarray(values, dtype=float)
    x = np.asarray(x, dtype=float)
    if x.ndim == 0 and len(nodes) > 4:
        # The slopes at the two nodes around x need only their neighbours, or the end three nodes at an end.
        index = int(np.clip(np.searchsorted(nodes, x, side="right") - 1, 0, len(nodes) - 2))
        low, high = max(0, index - 1), min(len(nodes), index + 3)
        return _pchip(nodes[low:high], values[low:high], x)
    slopes = _pchip_slopes(nodes, values)
    index = np.clip(np.searchsorted(nodes, x, side="right") - 1, 0, len(nodes) - 2)
    h = nodes[index + 1] - nodes[index]
    t = ((x - nodes[index]) / h).reshape(x.shape + (1,) * (values.ndim - 1))
    h = h.reshape(t.shape)
    return ((2 * t ** 3 - 3 * t ** 2 + 1) * values[index] + (t ** 3 - 2 * t ** 2 + t) * h * slopes[index]
            + (-2 * t ** 3 + 3 * t ** 2) * values[index + 1] + (t ** 3 - t ** 2) * h * slopes[index + 1])


class Table:
    """One device at one corner and temperature; voltages in V, lengths and widths in um."""

    def __init__(self, settings, lengths, vsb, vds, vgs, data, source="table"):
        self.settings = settings
        self.lengths = np.asarray(lengths, dtype=float)
        self.vsb = np.asarray(vsb, dtype=float)
        self.vds = np.asarray(vds, dtype=float)
        self.vgs = np.asarray(vgs, dtype=float)
        self.data = {quantity: np.asarray(data[quantity], dtype=float) for quantity in QUANTITIES}
        self.source = source
        self._cache = {}
        shape = (len(self.lengths), len(self.vsb), len(self.vds), len(self.vgs))
        for quantity, values in self.data.items():
            if values.shape != shape:
                raise LutError(f"{source}: {quantity} has shape {values.shape}, not {shape}")
            if not np.isfinite(values).all():
                raise LutError(f"{source}: {quantity} holds values that are not finite")
        for axis_name, least in (("vsb", 2), ("vds", 2), ("vgs", 2), ("lengths", 1)):
            nodes = getattr(self, axis_name)
            if len(nodes) < least or np.any(np.diff(nodes) <= 0):
                raise LutError(f"{source}: axis {axis_name} is not rising")

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise LutError(f"{path}: no such table; run make luts")
        try:
            with np.load(path, allow_pickle=False) as stored:
                settings = json.loads(str(stored["settings"]))
                return cls(settings, stored["lengths"], stored["vsb"], stored["vds"], stored["vgs"],
                           {quantity: stored[quantity] for quantity in QUANTITIES}, source=str(path))
        except LutError:
            raise
        except (OSError, ValueError, KeyError, zipfile.BadZipFile, json.JSONDecodeError) as error:
            raise LutError(f"{path}: garbled table ({type(error).__name__}: {error})") from None

    @property
    def width(self):
        return float(self.settings["width"])

    def _length(self, l):
        hit = np.flatnonzero(np.abs(self.lengths - l) <= TOUCH)
        if hit.size:
            return hit[0]
        if l < self.lengths[0] - TOUCH or l > self.lengths[-1] + TOUCH:
            raise LutError(f"l = {l:g} um is outside the table ({self.lengths[0]:g} to {self.lengths[-1]:g} um)")
        raise LutError(f"l = {l:g} um is not a table length ({', '.join(f'{x:g}' for x in self.lengths)} um)")

    def _lines(self, quantity, index, vds):
        """quantity over VSB and VGS nodes at one VDS."""
        block = np.moveaxis(self.data[quantity][index], 1, 0)
        return _along(self.vds, block, vds, "vds", quantity in ALONG_VDS_LOG)

    def line(self, quantity, l, vds, vsb=0.0):
        """quantity over the table's VGS nodes at one length, VDS and VSB.

        Between VSB nodes every node's line is first moved along VGS by its threshold shift, so that the nodes are
        compared at one overdrive, and then interpolated across the nearest nodes. A plain interpolation across
        nodes 0.3 V apart left up to 5% in gm where VSB takes the device from moderate into weak inversion.
        """
        if quantity not in QUANTITIES:
            raise LutError(f"{quantity!r} is not a table quantity ({', '.join(QUANTITIES)})")
        index = self._length(l)
        key = (quantity, index, float(vds), float(vsb))
        if key not in self._cache:
            self._cache[key] = self._line(quantity, index, vds, vsb)
        return self._cache[key]

    def _line(self, quantity, index, vds, vsb):
        lines = self._lines(quantity, index, vds)
        log = quantity in ALONG_VSB_LOG
        if quantity == "vth" or np.any(np.abs(self.vsb - vsb) <= TOUCH):
            return _along(self.vsb, lines, vsb, "vsb", log, smooth=True)
        _inside(self.vsb, vsb, "vsb")
        above = int(np.searchsorted(self.vsb, vsb))
        near = np.arange(max(0, above - 2), min(len(self.vsb), above + 2))
        thresholds = self._lines("vth", index, vds)[near]
        threshold = CubicSpline(self.vsb[near], thresholds, axis=0)(vsb)
        aligned = []
        for node, shift in zip(near, thresholds - threshold):
            moved = self.vgs + shift
            inside = (moved >= self.vgs[0]) & (moved <= self.vgs[-1])
            values = lines[node].copy()
            # A node moved past either end of the VGS axis keeps its own value there.
            values[inside] = _curve(self.vgs, lines[node], quantity in ALONG_VGS_LOG)(moved[inside])
            aligned.append(values)
        return _along(self.vsb[near], np.array(aligned), vsb, "vsb", log, smooth=True)

    def units(self, w):
        """Unit fingers in a width w. A narrower finger is not the table's device, so w must be whole units."""
        if w is None:
            return 1
        count = round(w / self.width)
        if count < 1 or abs(count * self.width - w) > TOUCH:
            raise LutError(f"w = {w:g} um is not a whole number of the table's {self.width:g} um units")
        return count

    def lookup(self, quantity, l, vgs, vds, vsb=0.0, w=None):
        """quantity at one bias point, for w/unit width fingers in parallel (one if w is None)."""
        count = self.units(w)
        line = self.line(quantity, l, vds, vsb)
        value = float(_along(self.vgs, line, vgs, "vgs", quantity in ALONG_VGS_LOG))
        return value if quantity == "vth" else value * count

    def point(self, l, vgs, vds, vsb=0.0, w=None):
        return {quantity: self.lookup(quantity, l, vgs, vds, vsb, w) for quantity in QUANTITIES}

    def _solve(self, curve, target, low, high):
        return brentq(lambda vgs: curve(vgs) - target, low, high, xtol=1e-9)

    def at_gmid(self, gmid, l, vds, vsb=0.0, w=None):
        """The bias point where gm/ID = gmid, above the peak of gm/ID and at no less than the weakest density.

        Below about 1 nA/um the nfet's gm/ID rises again towards VGS = 0 (33.7 /V at tt, 27 C, L = 4 um against a
        plateau near 18 /V), so the peak is sought only where ID/W reaches the state path's weakest density.
        """
        current = self.line("id", l, vds, vsb)
        gm = self.line("gm", l, vds, vsb)
        strong = np.flatnonzero(current / self.width >= WEAKEST)
        if not strong.size:
            raise LutError(f"ID/W stays below {WEAKEST:g} A/um at l = {l:g} um, vds = {vds:g} V, vsb = {vsb:g} V")
        ratio = np.zeros_like(current)
        ratio[strong] = gm[strong] / current[strong]
        peak = int(strong[0] + np.argmax(ratio[strong]))
        upper = ratio[peak:]
        if gmid > upper[0] or gmid < upper.min():
            raise LutError(f"gm/ID = {gmid:g} /V is outside the table at l = {l:g} um, vds = {vds:g} V, vsb = {vsb:g} V "
                           f"({upper.min():.3g} to {upper[0]:.3g} /V on the branch above the peak)")
        after = peak + int(np.flatnonzero(upper <= gmid)[0])
        if after == peak:
            vgs = self.vgs[peak]
        else:
            curve = lambda vgs: (self.lookup("gm", l, vgs, vds, vsb) / self.lookup("id", l, vgs, vds, vsb))  # noqa: E731
            vgs = self._solve(curve, gmid, self.vgs[after - 1], self.vgs[after])
        found = self.point(l, vgs, vds, vsb, w)
        found["vgs"] = vgs
        return found

    def at_density(self, density, l, vds, vsb=0.0, w=None):
        """The bias point where ID/W = density, in A/um."""
        current = self.line("id", l, vds, vsb) / self.width
        if not np.all(np.diff(current) > 0):
            raise LutError(f"ID/W does not rise with vgs at l = {l:g} um, vds = {vds:g} V, vsb = {vsb:g} V")
        if density < current[0] or density > current[-1]:
            raise LutError(f"id/w = {density:g} A/um is outside the table at l = {l:g} um, vds = {vds:g} V, vsb = {vsb:g} V "
                           f"({current[0]:.3g} to {current[-1]:.3g} A/um)")
        after = int(np.flatnonzero(current >= density)[0])
        if current[after] == density:
            vgs = self.vgs[after]
        else:
            curve = lambda vgs: np.log(self.lookup("id", l, vgs, vds, vsb) / self.width)  # noqa: E731
            vgs = self._solve(curve, np.log(density), self.vgs[after - 1], self.vgs[after])
        found = self.point(l, vgs, vds, vsb, w)
        found["vgs"] = vgs
        return found


class Tables:
    """The built tables of one kit in a folder, loaded as they are asked for."""

    def __init__(self, folder="build/luts", kit=None):
        self.folder = Path(folder)
        self.kit = kit or Kit()
        self._loaded = {}

    def table(self, device, corner, temperature):
        if device not in DEVICES:
            raise LutError(f"no table for device {device!r}; FILMEK tabulates {', '.join(DEVICES)}")
        if corner not in CORNERS:
            raise LutError(f"no table for corner {corner!r}; the corners are {', '.join(CORNERS)}")
        key = (device, corner, float(temperature))
        if key not in self._loaded:
            table = Table.load(self.folder / f"{name(device, corner, temperature)}.npz")
            for field, wanted in (("kit", self.kit.name), ("model", KINDS[device].model), ("device", device),
                                  ("corner", corner), ("temperature", temperature)):
                if table.settings.get(field) != wanted:
                    raise LutError(f"{table.source}: {field} is {table.settings.get(field)!r}, not {wanted!r}")
            self._loaded[key] = table
        return self._loaded[key]

