import dataclasses
from fractions import Fraction

from scipy.optimize import brentq

from .. import luts, tomlfile

SUPPLIES = (3.0, 3.3, 3.6)
SOLVE = 1e-7  # V
UNIT = luts.FULL.width  # um


class SizeError(Exception):
    pass


# TARGETS
def positive(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise SizeError(f"{where}: {key} must be a positive number, not {value!r}")
    return float(value)


def number(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value:
        raise SizeError(f"{where}: {key} must be a number, not {value!r}")
    return float(value)


def choice(table, key, where, allowed):
    value = table.get(key)
    if value not in allowed:
        raise SizeError(f"{where}: {key} must be " + " or ".join(f'"{word}"' for word in allowed) + f", not {value!r}")
    return value


def candidates(table, key, where, kind=float):
    values = table.get(key)
    if not isinstance(values, list) or not values:
        raise SizeError(f"{where}: {key} must be a list of candidates")
    found = []
    for value in values:
        if kind is str:
            if not isinstance(value, str):
                raise SizeError(f"{where}: {key} holds {value!r}, not a fraction such as \"5/2\"")
            try:
                value = Fraction(value)
            except (ValueError, ZeroDivisionError):
                raise SizeError(f"{where}: {key} holds {value!r}, not a fraction such as \"5/2\"") from None
            if value <= 1:
                raise SizeError(f"{where}: {key} holds {value}, but a window edge ratio must exceed 1")
        elif isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0 or (kind is int and value != int(value)):
            raise SizeError(f"{where}: {key} holds {value!r}, not a positive {kind.__name__}")
        found.append(kind(value) if kind is not str else value)
    return tuple(sorted(found))


def section(table, name, path):
    found = table.get(name)
    if not isinstance(found, dict):
        raise SizeError(f"{path}: no [{name}] targets")
    return found


# POINTS
@dataclasses.dataclass(frozen=True)
class Point:
    corner: str
    vdd: float
    temperature: float

    def __str__(self):
        return f"{self.corner}, {self.vdd:g} V, {self.temperature:g} C"


TYPICAL = Point("tt", 3.3, 27.0)


def points(targets):
    return [Point(corner, vdd, temperature) for corner in targets.corners
            for vdd in targets.supplies for temperature in targets.temperatures]


def extremes(targets):
    """Every corner at the outer supplies and temperatures, where the budgets are worst."""
    return [point for point in points(targets)
            if point.vdd in (min(targets.supplies), max(targets.supplies))
            and point.temperature in (min(targets.temperatures), max(targets.temperatures))]


def solve(function, low, high, what):
    try:
        return brentq(function, low, high, xtol=SOLVE)
    except ValueError:
        raise SizeError(f"no operating point for {what} between {low:.3f} and {high:.3f} V") from None


# BUDGETS
@dataclasses.dataclass
class Miss:
    budget: str
    group: str
    point: Point
    value: str
    limit: str

    def __str__(self):
        return f"budget {self.budget}: group {self.group}: {self.value} at {self.point}, against {self.limit}"


def worst(predictions, figure, sense):
    """The prediction of the worst figure, the least for sense "min" and the greatest for "max"."""
    pick = min if sense == "min" else max
    return pick(predictions, key=figure)


# OUTPUT
def figure(value, digits=4):
    return float(f"{value:.{digits}g}")


def group_lines(cell, group):
    entry = {"name": group.name, "kind": group.kind, "w": group.w, "l": group.l, "rail": group.rail,
             "members": dict(group.members)}
    return [f"[[{cell}.group]]"] + [f"{key} = {tomlfile.value(value)}" for key, value in entry.items()] + [""]


def table_lines(name, entries):
    return [f"[{name}]"] + [f"{key} = {tomlfile.value(value)}" for key, value in entries.items()]
