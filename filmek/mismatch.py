import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import luts, spice, tomlfile

DEVICES = luts.DEVICES
WIDTH = luts.FULL.width  # um, the tables' unit
LENGTHS = (0.5, 1.0, 2.0, 4.0, 8.0)  # um
SAMPLES = 200  # a length
SEED = 17
NOMINAL = "tt"
CORNER = "tt_mm"
TEMPERATURE = 27.0  # C
DRAIN = 1.8  # |VDS|, V
GATE = 5.0  # top of the |VGS| sweep, V
STEP = 0.01  # V
TARGETS = (15.0, 5.0)  # gm/ID of the two bias points, 1/V
CLOSE = 0.05  # greatest relative distance of a bias point from its target


class MismatchError(Exception):
    pass


# KIT COEFFICIENT
def kit_coefficient(models, model):
    """The kit's own sigma(VT) of one device of 1 um2, in V um, from models_global.spice."""
    path = Path(models)
    if not path.is_file():
        raise MismatchError(f"{path}: no such models file")
    found = re.search(rf"^\+?\s*sw_mm_vth0_{re.escape(model)}\s*=\s*([^\s;]+)", path.read_text(), re.MULTILINE)
    if not found:
        raise MismatchError(f"{path}: no sw_mm_vth0_{model}")
    try:
        return float(found.group(1))
    except ValueError:
        raise MismatchError(f"{path}: sw_mm_vth0_{model} = {found.group(1)} is not a number") from None


def models_global(kit):
    return kit.models.parent / "continuous/models_global.spice"


# DECK
def _name(index, model, field):
    return f"@m.x{index}.m{model}[{field}]"


def deck(kit, kind, section, lengths, samples, seed):
    """One instance for every sample at every length, all on one gate, drain and bulk, swept together."""
    model = kit.device(kind)
    sign = -1 if kind == "pfet" else 1
    lines = [f"* mismatch samples of {model}", f".lib {kit.models} {section}", f".option seed={seed}",
             f".temp {TEMPERATURE}", "vg g 0 0", f"vd d 0 {sign * DRAIN}"]
    for index in range(len(lengths) * samples):
        lines.append(f"x{index} d g 0 0 {model} w={WIDTH} l={lengths[index // samples]}")
    for index in range(len(lengths) * samples):
        lines.append(".save " + " ".join(_name(index, model, field) for field in ("id", "gm", "delvto")))
    lines += [".control", f"dc vg 0 {sign * GATE} {sign * STEP}", "write sweep.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(kit, kind, section, lengths, samples, seed, folder):
    """The gate sweep, and the drain current, gm and delvto of every instance by length and sample.

    Gate voltage, current and gm are magnitudes, delvto keeps its sign and is one value an instance.
    """
    folder = Path(folder)
    started = time.monotonic()
    spice.run(deck(kit, kind, section, lengths, samples, seed), folder)
    vectors = spice.read_raw(folder / "sweep.raw")
    print(f"mismatch: {kind} {section}, {len(lengths)} lengths of {samples} samples, {time.monotonic() - started:.1f} s", flush=True)
    model = kit.device(kind).lower()
    table = {}
    for field in ("id", "gm", "delvto"):
        try:
            rows = [vectors[_name(index, model, field)] for index in range(len(lengths) * samples)]
        except KeyError as missing:
            raise MismatchError(f"{folder / 'sweep.raw'}: no vector {missing}") from None
        table[field] = np.array(rows).reshape(len(lengths), samples, -1)
    gate = np.abs(vectors["v(v-sweep)"])
    return gate, np.abs(table["id"]), np.abs(table["gm"]), table["delvto"][:, :, 0]


# EXTRACTION
def bias_points(gate, current, gm):
    """Sweep indices of the two points of the nominal device nearest each target gm/ID, above its peak."""
    if np.any(current <= 0):
        raise MismatchError("the nominal device carries no current at some gate voltage")
    ratio = gm / current
    # Leakage bends gm/ID down again at the foot of the sweep, so only the part above the peak is searched.
    peak = int(np.argmax(ratio))
    points = []
    for target in TARGETS:
        index = peak + int(np.argmin(np.abs(ratio[peak:] - target)))
        if abs(ratio[index] / target - 1) > CLOSE:
            raise MismatchError(f"gm/ID reaches {ratio[index]:.2f} at best, not {target} (sweep up to {gate[-1]:.2f} V)")
        points.append(index)
    return points


def extract(gmid, nominal, sampled):
    """dVT (V) and dbeta/beta of every sample from its currents at two bias points.

    Each point gives dI/I = dbeta/beta - (gm/ID) dVT with gm/ID and I of the nominal device there. gmid and nominal
    hold the two points, sampled is (samples, 2). A positive dVT lowers the current, for nfet and pfet alike.
    """
    high, low = gmid
    if not high > low:
        raise MismatchError(f"the first bias point needs the higher gm/ID, not {high} and {low}")
    sampled = np.asarray(sampled, dtype=float)
    if np.any(sampled <= 0) or np.any(np.asarray(nominal) <= 0):
        raise MismatchError("a bias point carries no current")
    # dI/I is taken as ln(I/I_nominal), which is exact for an exponential device. The plain ratio leaves a second
    # order error that reads as sigma(beta) in short devices (0.25 % instead of 0.04 % for the nfet at L = 0.5 um).
    relative = np.log(sampled / np.asarray(nominal, dtype=float))
    dvt = (relative[:, 1] - relative[:, 0]) / (high - low)
    dbeta = relative[:, 0] + high * dvt
    return dvt, dbeta


# FIT
def fit(lengths, sigmas, width=WIDTH):
    """A of sigma = A / sqrt(W L), least squares through the origin, in the units of sigma times um."""
    if len(lengths) != len(sigmas) or not len(lengths):
        raise MismatchError(f"{len(lengths)} lengths for {len(sigmas)} sigmas")
    # Each length is weighted by 1/sigma^2, because the sample sigma has the same relative error at every length.
    # The fit is then the mean of sigma sqrt(W L) over the lengths.
    return float(np.mean(np.asarray(sigmas) * np.sqrt(width * np.asarray(lengths))))


def uncertainty(samples, count):
    """Relative one-sigma error of a fitted A from count lengths of samples each."""
    return 1 / math.sqrt(2 * count * (samples - 1))


# DEVICE
def device(kit, kind, folder, lengths=LENGTHS, samples=SAMPLES, seed=SEED):
    """The mismatch table of one device kind: a nominal and a sampled sweep of the same deck."""
    if kind not in DEVICES:
        raise MismatchError(f"FILMEK characterises mismatch of {', '.join(DEVICES)}, not {kind!r}")
    if samples < 2:
        raise MismatchError(f"{samples} samples give no sigma")
    model = kit.device(kind)
    if not kit.models.is_file():
        raise MismatchError(f"{kit.models}: no such library")
    kit_vt = kit_coefficient(models_global(kit), model)
    folder = Path(folder)
    gate, nominal, gm, drawn_nominal = sweep(kit, kind, NOMINAL, lengths, samples, seed, folder / NOMINAL)
    _, current, _, drawn = sweep(kit, kind, CORNER, lengths, samples, seed, folder / CORNER)

    sigma_vt, sigma_beta, sigma_drawn, gmid, bias = [], [], [], [], []
    for row in range(len(lengths)):
        points = bias_points(gate, nominal[row, 0], gm[row, 0])
        ratio = [float(gm[row, 0, index] / nominal[row, 0, index]) for index in points]
        dvt, dbeta = extract(ratio, nominal[row, 0, points], current[row][:, points])
        # delvto of a pfet moves its negative VT, so a positive draw lowers |VT|.
        shift = (drawn[row] - drawn_nominal[row]) * (-1 if kind == "pfet" else 1)
        sigma_vt.append(1e3 * float(np.std(dvt, ddof=1)))
        sigma_beta.append(1e2 * float(np.std(dbeta, ddof=1)))
        sigma_drawn.append(1e3 * float(np.std(shift, ddof=1)))
        gmid.append(ratio)
        bias.append([float(gate[index]) for index in points])

    a_vt = fit(lengths, sigma_vt)
    return {
        "model": model, "corner": CORNER, "temperature": TEMPERATURE, "drain": DRAIN, "width": WIDTH,
        "lengths": list(lengths), "samples": samples, "seed": seed,
        "a_vt": a_vt, "a_vt_pair": math.sqrt(2) * a_vt, "a_vt_kit": 1e3 * kit_vt,
        "a_vt_difference": a_vt / (1e3 * kit_vt) - 1, "a_vt_uncertainty": uncertainty(samples, len(lengths)),
        "a_beta": fit(lengths, sigma_beta),
        "sigma_vt": sigma_vt, "sigma_beta": sigma_beta, "sigma_drawn": sigma_drawn, "gmid": gmid, "gate": bias,
    }


# TOML
UNITS = {
    "temperature": "C", "drain": "|VDS|, V", "width": "um", "lengths": "um",
    "a_vt": "mV um, one device", "a_vt_pair": "mV um, difference of two devices", "a_vt_kit": "mV um, sw_mm_vth0",
    "a_vt_difference": "a_vt / a_vt_kit - 1", "a_vt_uncertainty": "relative, one sigma, from the sample count",
    "a_beta": "% um, one device", "sigma_vt": "mV, a length", "sigma_beta": "%, a length",
    "sigma_drawn": "mV, of the delvto drawn by the kit", "gmid": "1/V at the two bias points", "gate": "|VGS|, V",
}
FIELDS = {"model": str, "corner": str, "temperature": float, "width": float, "lengths": list, "samples": int,
          "seed": int, "a_vt": float, "a_vt_kit": float, "a_beta": float, "sigma_vt": list, "sigma_beta": list}


def write(tables, path):
    path = Path(path)
    lines = []
    for kind, table in tables.items():
        lines.append(f"[{kind}]")
        for key, value in table.items():
            lines.append(f"{key} = {tomlfile.value(value)}" + (f"  # {UNITS[key]}" if key in UNITS else ""))
        lines.append("")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


class Mismatch:
    """Pelgrom coefficients by device kind, as read back from a mismatch file."""

    def __init__(self, tables, path):
        self.tables = tables
        self.path = path

    def _table(self, kind):
        if kind not in self.tables:
            raise MismatchError(f"{self.path}: no mismatch of {kind!r}")
        return self.tables[kind]

    def _root_area(self, w, l):
        if not (w > 0 and l > 0):
            raise MismatchError(f"a device of w = {w} and l = {l} um has no gate area")
        return math.sqrt(w * l)

    def sigma_vt(self, kind, w, l):
        """sigma(VT) of one device of w by l um, in V."""
        return 1e-3 * self._table(kind)["a_vt"] / self._root_area(w, l)

    def sigma_beta(self, kind, w, l):
        """sigma(dbeta/beta) of one device of w by l um, as a fraction."""
        return 1e-2 * self._table(kind)["a_beta"] / self._root_area(w, l)

    def mirror(self, kind, w, l, gmid):
        """sigma(dI/I) between two equal devices of w by l um sharing one VGS at gm/ID = gmid (1/V), as a fraction.

        Each device has dI/I = dbeta/beta - (gm/ID) dVT, and the two draw independently, so the difference has
        sigma = sqrt(2) sqrt((gm/ID)^2 sigma_vt^2 + sigma_beta^2). dVT and dbeta of one device are taken as
        uncorrelated.
        """
        return math.sqrt(2) * math.hypot(gmid * self.sigma_vt(kind, w, l), self.sigma_beta(kind, w, l))


def load(path):
    path = Path(path)
    tables = tomlfile.read(path, MismatchError, "mismatch")
    if not tables:
        raise MismatchError(f"{path}: no device tables")
    for kind, table in tables.items():
        if not isinstance(table, dict):
            raise MismatchError(f"{path}: {kind} is not a table")
        for key, kind_of in FIELDS.items():
            value = table.get(key)
            if kind_of is float and isinstance(value, int) and not isinstance(value, bool):
                value = table[key] = float(value)
            if not isinstance(value, kind_of) or isinstance(value, bool):
                raise MismatchError(f"{path}: {kind}.{key} is missing or not a {kind_of.__name__}")
        if not len(table["lengths"]) == len(table["sigma_vt"]) == len(table["sigma_beta"]):
            raise MismatchError(f"{path}: {kind} has {len(table['lengths'])} lengths but not as many sigmas")
        for key in ("lengths", "sigma_vt", "sigma_beta"):
            if not all(isinstance(item, (int, float)) and not isinstance(item, bool) for item in table[key]):
                raise MismatchError(f"{path}: {kind}.{key} holds something other than numbers")
        if not (table["a_vt"] > 0 and table["a_beta"] >= 0):
            raise MismatchError(f"{path}: {kind} has a_vt = {table['a_vt']} and a_beta = {table['a_beta']}")
    return Mismatch(tables, path)


# BUILD
def build(kit, out_folder, jobs=2):
    """Characterise every device kind, each in its own run folder, and write out_folder/mismatch.toml."""
    out_folder = Path(out_folder)
    # Every kind gets its own seed. ngspice draws all AGAUSS values of a deck from one stream, so under one seed
    # about a quarter of the pfet draws would repeat nfet draws.
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {kind: pool.submit(device, kit, kind, out_folder / "run" / kind, seed=SEED + index)
                   for index, kind in enumerate(DEVICES)}
        tables = {kind: future.result() for kind, future in futures.items()}
    return write(tables, out_folder / "mismatch.toml")
