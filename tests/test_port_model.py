"""The sizer's pole model of the committed sizes against the port bench on the extracted cells.

The recorded sign-off run is the one whose first line names the committed sizes of both cells and the port bench's
elements ("; port sizes: " and the .param line of designs/memcap/port.param). The margin error is held against a
fresh run of the port bench under signoff sim, at the point and C_P of the committed measurement.
"""
import csv
import importlib.util
import re
import tomllib
from pathlib import Path

import pytest

from filmek.size import load_targets, loop
from filmek.size.core import Point

from test_signed_off import port_note, recorded_rows

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "designs/memcap/sizes.toml"
TARGETS = ROOT / "designs/memcap/targets.toml"
RUNS = ROOT / "doc/runs"

# The study that made the committed measurement models the sizes and runs the bench the same way here.
SPECIFICATION = importlib.util.spec_from_file_location("port_loop", ROOT / "doc/studies/port_loop.py")
study = importlib.util.module_from_spec(SPECIFICATION)
SPECIFICATION.loader.exec_module(study)

PINCH_POINT = Point("ss", 3.6, 125.0)  # the model's worst pinch on both sides
PINCH_TOLERANCE = 0.3  # percentage points
CM_TOLERANCE = 0.05
MARGIN_TOLERANCE = 2.0  # degrees


def recorded_points(folder, notes):
    """The port rows of the one recorded run whose first line names notes, by row and point."""
    values = {}
    for row in recorded_rows(folder, notes):
        if row["row"].startswith("port_ac_"):
            values.setdefault(row["row"], {})[study.point_of(row["where"])] = float(row["value"])
    return values


@pytest.fixture(scope="module")
def committed():
    return tomllib.loads(SIZES.read_text())


@pytest.fixture(scope="module")
def run(committed):
    notes = {cell: committed[cell]["note"] for cell in ("conveyor", "ota")} | {"port": port_note()}
    return recorded_points(RUNS, notes)


@pytest.fixture(scope="module")
def model():
    """The port loop's paths of the committed sizes, by point, at the points that the tests read."""
    predicted = tomllib.loads(SIZES.read_text())["loop"]["predicted"]
    chosen = {PINCH_POINT, study.MARGIN_POINT}
    for key in ("c_m_lower_at", "c_m_upper_at"):
        chosen |= {point_of_text(text) for text in predicted[key]}
    return study.predicted(sorted(chosen, key=str))


def point_of_text(text):
    corner, vdd, temperature = re.fullmatch(r"(\w+), ([-0-9.]+) V, ([-0-9.]+) C", text).groups()
    return Point(corner, float(vdd), float(temperature))


def c_p():
    return study.port_elements()["c_p"]


# PINCH THROUGH EACH COPY
def test_pinch_of_each_side_against_the_port_bench(model, run):
    """Within 0.3 points on each side, and the other side's copy misses by more, so a wrong copy fails."""
    targets, paths = model
    fixed = targets.loop.c_a + c_p()
    for side, other in (("a", "b"), ("b", "a")):
        measured = run[f"port_ac_pinch_{side}_pct"][PINCH_POINT]
        assert 100 * loop.pinch(paths[PINCH_POINT][side, "upper"], fixed) == pytest.approx(measured, abs=PINCH_TOLERANCE), side
        assert abs(100 * loop.pinch(paths[PINCH_POINT][other, "upper"], fixed) - measured) > PINCH_TOLERANCE, side


# C_M AT BOTH ENDS
@pytest.mark.parametrize("edge", ["lower", "upper"])
def test_c_m_ends_against_the_port_bench(committed, run, edge):
    predicted = committed["loop"]["predicted"]
    for value, where in zip(predicted[f"c_m_pf_{edge}"], predicted[f"c_m_{edge}_at"]):
        assert value == pytest.approx(run[f"port_ac_cm_a_{edge}_pf"][point_of_text(where)], rel=CM_TOLERANCE), where


def test_c_m_ends_are_the_least_and_greatest_of_the_bench(committed, run):
    """The written ends sit where the bench also finds its least and greatest C_M, within the tolerance."""
    predicted = committed["loop"]["predicted"]
    for edge in ("lower", "upper"):
        measured = run[f"port_ac_cm_a_{edge}_pf"]
        assert len(measured) == 45
        low, high = predicted[f"c_m_pf_{edge}"]
        assert low == pytest.approx(min(measured.values()), rel=CM_TOLERANCE)
        assert high == pytest.approx(max(measured.values()), rel=CM_TOLERANCE)


# MARGIN ERROR
def measurement():
    """The one committed margin measurement whose error the targets carry."""
    error = load_targets(TARGETS).loop.margin_error
    found = []
    for path in sorted(RUNS.glob("port_margin-*.csv")):
        rows = list(csv.DictReader(line for line in path.read_text().splitlines() if not line.startswith("#")))
        found += [row for row in rows if float(row["error_deg"]) == error]
    if len(found) != 1:
        raise LookupError(f"{len(found)} committed margin measurements carry the targets' error of {error:g} degrees")
    return found[0]


def fresh_margin(point, side, edge, c_p_pf):
    return study.bench_at(point, 1e-12 * c_p_pf)[f"margin_{side}_{edge}_deg"]


def test_margin_error_against_a_fresh_port_bench_run(model):
    row = measurement()
    point = Point(row["corner"], float(row["vdd"]), float(row["temp"]))
    targets, paths = model
    modelled = loop.phase_margin(paths[point][row["side"], row["edge"]], targets.loop.c_a + 1e-12 * float(row["c_p_pf"]))
    assert modelled == pytest.approx(float(row["model_deg"]), abs=0.05)
    measured = fresh_margin(point, row["side"], row["edge"], float(row["c_p_pf"]))
    assert modelled - measured == pytest.approx(float(row["error_deg"]), abs=MARGIN_TOLERANCE)


def test_the_targets_error_raises_the_margin_target():
    targets = load_targets(TARGETS).loop
    assert targets.margin_error == float(measurement()["error_deg"])
    assert targets.margin_target == targets.phase_margin + max(targets.margin_error, 0.0)


@pytest.mark.xfail(strict=True, reason="listed miss: the model's margin error grows where |L| barely reaches one, and "
                   "the least C_P it finds with the raised target, 52.29 pF, gives 43.1 degrees on side a at the bench "
                   "(port-loop study)")
def test_the_least_c_p_for_the_margin_gives_it_at_the_bench(committed):
    """The sizer's least C_P for the phase margin, on the bench at the measured point, side a, upper edge."""
    row = measurement()
    point = Point(row["corner"], float(row["vdd"]), float(row["temp"]))
    least = committed["loop"]["predicted"]["c_p_least_pf"]
    assert fresh_margin(point, row["side"], row["edge"], least) >= load_targets(TARGETS).loop.phase_margin
