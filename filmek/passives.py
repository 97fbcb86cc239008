import concurrent.futures
import os
from pathlib import Path

from . import luts, spice, tomlfile
from .kit import KINDS

# The specification pairs the slow transistors with high passives and the fast ones with low passives.
PASSIVES = {"ss": "high", "ff": "low"}
LENGTHS = (0.5, 1.0, 2.0, 3.0, 4.0, 6.0, 8.0)  # um, of one resistor unit
VOLTAGE = 0.1  # V across each resistor
FILE = "passives.toml"


class PassivesError(Exception):
    pass


def deck(kit, corner, temperature):
    combined = kit.root / kit.name / "libs.tech/combined"
    level = PASSIVES.get(corner, "nom")
    rescap = {"high": "res_high__cap_high", "low": "res_low__cap_low"}.get(level, "res_typical__cap_typical")
    lines = [f"* resistor units, {corner} with {level} passives, {temperature:g} C",
             ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {combined}/continuous/{part}.spice" for part in
              (f"parameters_fet_{corner}", f"parameters_res_{level}", f"parameters_cap_{level}", "models_global",
               "models_fet", "models_resistors", "models_capacitors")]
    lines += [f".include {combined}/corners/{corner}.spice", f".include {combined}/rescap/{rescap}.spice",
              f".include {combined}/rescap/{rescap}__lin.spice", f".temp {temperature:g}", f"V1 a 0 {VOLTAGE}"]
    model = KINDS["res"].model
    for index, length in enumerate(LENGTHS):
        lines.append(f"V{index}r a r{index} 0")
        lines.append(f"X{index} r{index} 0 0 {model} l={length:g}")
    lines += [".control", "op"] + [f"print {VOLTAGE} / i(v{index}r)" for index in range(len(LENGTHS))]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def resistances(text):
    values = [float(line.split("=")[1]) for line in text.splitlines() if line.strip().startswith(f"{VOLTAGE} / i(")]
    if len(values) != len(LENGTHS) or not all(value > 0 for value in values):
        raise PassivesError(f"the resistor run printed {len(values)} positive resistances, not {len(LENGTHS)}")
    return values


def build(kit, out, corners=luts.CORNERS, temperatures=luts.TEMPERATURES, jobs=None):
    """The resistance of one resistor unit at each length, corner and temperature, into out/passives.toml."""
    out = Path(out)

    def one(corner, temperature):
        folder = out / "run" / f"res_{corner}_{temperature:g}"
        return resistances(spice.run(deck(kit, corner, temperature), folder))

    runs = [(corner, temperature) for corner in corners for temperature in temperatures]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as pool:
        found = dict(zip(runs, pool.map(lambda run: one(*run), runs)))
    lines = [f"# Resistance of one {KINDS['res'].model} unit, Ohm, by corner and temperature; written by filmek luts.",
             f"lengths = {tomlfile.value(list(LENGTHS))}  # um", ""]
    for corner in corners:
        lines.append(f"[{corner}]")
        lines.append(f"passives = {tomlfile.value(PASSIVES.get(corner, 'nom'))}")
        for temperature in temperatures:
            lines.append(f"{tomlfile.value(f'{temperature:g}')} = {tomlfile.value(found[(corner, temperature)])}")
        lines.append("")
    path = out / FILE
    path.write_text("\n".join(lines))
    return path


class Resistors:
    """Resistor units by corner and temperature, interpolated linearly in length."""

    def __init__(self, path):
        self.path = Path(path)
        table = tomlfile.read(self.path, PassivesError, "passives")
        self.lengths = table.get("lengths")
        if (not isinstance(self.lengths, list) or len(self.lengths) < 2
                or not all(isinstance(l, (int, float)) and not isinstance(l, bool) for l in self.lengths)
                or any(high <= low for low, high in zip(self.lengths, self.lengths[1:]))):
            raise PassivesError(f"{self.path}: lengths must be a rising list")
        self.table = table

    def resistance(self, corner, temperature, l):
        entry = self.table.get(corner)
        values = entry.get(f"{temperature:g}") if isinstance(entry, dict) else None
        if not isinstance(values, list) or len(values) != len(self.lengths):
            raise PassivesError(f"{self.path}: no resistances at {corner}, {temperature:g} C")
        if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0 for value in values):
            raise PassivesError(f"{self.path}: the resistances at {corner}, {temperature:g} C must be positive numbers")
        if not self.lengths[0] <= l <= self.lengths[-1]:
            raise PassivesError(f"l = {l:g} um is outside the resistor table ({self.lengths[0]:g} to {self.lengths[-1]:g} um)")
        for index in range(len(self.lengths) - 1):
            low, high = self.lengths[index], self.lengths[index + 1]
            if l <= high:
                return values[index] + (values[index + 1] - values[index]) * (l - low) / (high - low)
