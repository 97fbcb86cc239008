import dataclasses
import math
from pathlib import Path

import pytest

import decks
from filmek import design, luts, netlist, passives, tomlfile
from filmek.kit import Kit
from filmek.size import conveyor
from filmek.size.core import Point, SizeError

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/tracking.sp"
CELLS = ROOT / "cells/conveyor.spice"
SIZES = ROOT / "designs/memcap/sizes.toml"
TARGETS = ROOT / "designs/memcap/targets.toml"
LUTS = ROOT / "build/luts"
WIDE = ROOT / "tests/cases/conveyor_wide_pout.toml"

IBIAS = 10e-6  # A, the bench's Iib
C1 = 10e-12  # F, the bench's C1
POINTS = [Point("tt", 3.3, 27.0), Point("ss", 3.0, 125.0)]
PASSIVES = {"tt": "nom", "ss": "high"}  # as the resistor table was run
RESCAP = {"nom": "res_typical__cap_typical", "high": "res_high__cap_high"}

FIGURES = [("rx_ohm", 0.10), ("lag_pct", 0.10), ("gamma_peak", 0.03), ("idd_ua", 0.03)]


def models(kit, corner):
    """The model files of a corner with its passives, as the resistor table's runs include them."""
    combined = kit.root / kit.name / "libs.tech/combined"
    level = PASSIVES[corner]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {combined}/continuous/{part}.spice" for part in
              (f"parameters_fet_{corner}", f"parameters_res_{level}", f"parameters_cap_{level}", "models_global",
               "models_fet", "models_resistors", "models_capacitors")]
    lines += [f".include {combined}/corners/{corner}.spice", f".include {combined}/rescap/{RESCAP[level]}.spice",
              f".include {combined}/rescap/{RESCAP[level]}__lin.spice"]
    return "\n".join(lines)


def compare(point, folder, case=None):
    """The model's figures and the bench's at one point, both in the bench's units, for the committed sizes and
    netlist or for the sizes of a case and their own netlist."""
    needed = [LUTS / "passives.toml"] + [LUTS / f"{luts.name(device, point.corner, point.temperature)}.npz"
                                         for device in luts.DEVICES]
    if missing := [path.name for path in needed if not path.is_file()]:
        pytest.fail(f"{LUTS} lacks {', '.join(missing)}; run make luts")

    # The committed sizes and netlist are read now, since either can be rewritten while the tests run.
    kit = Kit()
    sizes = design.load(case or SIZES, "conveyor")
    cells = netlist.subcircuit(sizes, kit)
    if not case:
        committed = CELLS.read_text()
        if committed.splitlines()[1:] != cells.splitlines()[1:]:
            pytest.fail(f"{CELLS.name} is not the netlist of {SIZES.name}; both must come from one sizing")
        cells = committed

    # model
    targets = conveyor.read_targets(tomlfile.read(TARGETS, SizeError, "targets"), TARGETS)
    targets = dataclasses.replace(targets, ibias=IBIAS, c1=C1)
    model = conveyor.Model(sizes, luts.Tables(LUTS, kit), passives.Resistors(LUTS / "passives.toml"), point, targets, {})
    bias = model.bias()
    response = conveyor.respond(model.compensated(model.network(bias), bias), C1)
    modelled = {"rx_ohm": response.rx, "lag_pct": 100 * 2 * math.pi * conveyor.FREQUENCY * response.lag,
                "gamma_peak": response.peak, "idd_ua": 1e6 * bias.supply}

    # ngspice
    parameters = f".param vdd={point.vdd:g}\n.temp {point.temperature:g}"
    done, measured = decks.run(folder, BENCH, cells, parameters, models(kit, point.corner), timeout=300)
    if done.returncode != 0 or any(name not in measured for name in modelled):
        pytest.fail(f"the tracking bench gave no figures at {point}\n{done.stdout[-2000:]}")
    return modelled, measured


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    found = {}

    def run(point, case=None):
        key = point, case
        if key not in found:
            found[key] = compare(point, tmp_path_factory.mktemp(point.corner), case)
        return found[key]
    return run


def check(found, point, figure, tolerance):
    modelled, measured = found
    assert modelled[figure] == pytest.approx(measured[figure], rel=tolerance), \
        f"{figure} at {point}: model {modelled[figure]:.4g}, ngspice {measured[figure]:.4g}"


def named(point):
    return f"{point.corner}-{point.vdd:g}V-{point.temperature:g}C"


@pytest.mark.parametrize("figure, tolerance", FIGURES)
@pytest.mark.parametrize("point", POINTS, ids=named)
def test_model_against_ngspice(runs, point, figure, tolerance):
    check(runs(point), point, figure, tolerance)


@pytest.mark.parametrize("figure, tolerance", FIGURES)
@pytest.mark.parametrize("point", POINTS, ids=named)
def test_wide_fingers_against_ngspice(runs, point, figure, tolerance):
    # MPX and MPW as two 8 um fingers each, which the tables hold as two units a finger.
    check(runs(point, WIDE), point, figure, tolerance)
