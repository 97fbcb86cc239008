import re
import shutil
import subprocess
from pathlib import Path

import pytest

from filmek.kit import Kit

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/tracking.sp"
POWERUP = ROOT / "benches/powerup.sp"
IDEAL = ROOT / "tests/cases/ideal_conveyor.spice"


def values(text):
    return {name.lower(): float(number) for name, number in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text)}


def run(folder, cells, parameters="", models="", bench=BENCH):
    """The bench as sign-off runs it: cells and models first, the deck's own lines after its title."""
    assert shutil.which("ngspice"), "ngspice is needed for the bench tests"
    body = bench.read_text().split("\n", 1)[1]
    deck = folder / "deck.sp"
    # The last .param wins, as in sign-off's runs.
    body = body.replace("\n.control", f"\n{parameters}\n.control", 1)
    deck.write_text(f"* tracking under test\n{models}\n{cells}\n{body}")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    return done, values(done.stdout)


# IDEAL CONVEYOR
@pytest.mark.parametrize("gain", [0.949, 1.0, 1.051])
def test_flat_gain_is_reported(tmp_path, gain):
    done, found = run(tmp_path, IDEAL.read_text(), f".param gain_p={gain} gain_n={gain}")
    assert done.returncode == 0, done.stdout[-2000:]
    for name in ("alpha_p_min", "alpha_p_max", "alpha_n_min", "alpha_n_max"):
        assert found[name] == pytest.approx(gain, rel=1e-4)


@pytest.mark.parametrize("slope", [0.3, -0.3])
def test_least_and_greatest_over_port_voltages(tmp_path, slope):
    done, found = run(tmp_path, IDEAL.read_text(), f".param slope_p={slope}")
    assert done.returncode == 0, done.stdout[-2000:]
    assert found["alpha_p_min"] == pytest.approx(0.97, rel=1e-4)
    assert found["alpha_p_max"] == pytest.approx(1.03, rel=1e-4)


def test_rest_figures_against_hand_values(tmp_path):
    done, found = run(tmp_path, IDEAL.read_text(), ".param rx=150 ioff=7n ioffn=3n rdd=66k")
    assert done.returncode == 0, done.stdout[-2000:]
    assert found["rx_ohm"] == pytest.approx(150, rel=1e-3)
    assert found["ioff_na"] == pytest.approx(7, rel=1e-3)
    assert found["ioffn_na"] == pytest.approx(3, rel=1e-3)
    assert found["idd_ua"] == pytest.approx(3.3 / 66e3 * 1e6, rel=1e-3)


def test_peaking_against_hand_value(tmp_path):
    # 10 uH and 10 pF resonate at 15.9 MHz; 100 Ohm gives Q = 10, so the peak is Q / sqrt(1 - 1/(4 Q^2)).
    done, found = run(tmp_path, IDEAL.read_text(), ".param rx=100 lx=10u")
    assert done.returncode == 0, done.stdout[-2000:]
    assert found["gamma_peak"] == pytest.approx(10 / (1 - 1 / 400) ** 0.5, rel=0.01)


@pytest.mark.parametrize("offset", [0.0, 0.002, -0.004])
def test_startup_offset_against_hand_value(tmp_path, offset):
    done, found = run(tmp_path, IDEAL.read_text(), f".param vos={offset}", bench=POWERUP)
    assert done.returncode == 0, done.stdout[-2000:]
    assert found["startup_mv"] == pytest.approx(abs(offset) * 1000, abs=0.02)
    assert found["settle_mv"] == pytest.approx(0, abs=0.02)


def test_missing_conveyor_fails(tmp_path):
    done, found = run(tmp_path, "")
    assert "alpha_p_min" not in found
    assert re.search(r"(?i)error|unknown subckt|could not find", done.stdout + done.stderr)


def test_garbled_conveyor_fails(tmp_path):
    done, found = run(tmp_path, ".subckt conveyor z x wp wn ib VDD VSS\nEx x1 VSS\n.ends conveyor\n")
    assert "alpha_p_min" not in found


# SECOND SIMULATION
def test_ac_alpha_against_transient(tmp_path):
    """alpha_p from the AC run at 100 kHz against the ratio of peak-to-peak currents in a transient."""
    kit = Kit()
    cells = (ROOT / "cells/conveyor.spice").read_text()
    deck = tmp_path / "transient.sp"
    deck.write_text(f"""* alpha_p by transient
.lib {kit.models} tt
{cells}
.param vdd=3.3 vref={{vdd/2}}
.option reltol=1e-5 abstol=1e-14
Vdd vdd 0 {{vdd}}
Iib 0 ib 10u
Vz z 0 dc {{vref}} ac 1 sin({{vref}} 5m 100k)
Vix x xc 0
C1 xc 0 10p
Vwp wp 0 {{vref}}
Vwn wn 0 {{vref}}
Xdut z x wp wn ib vdd 0 conveyor
.control
ac lin 1 100k 100k
let ac_alpha = mag(i(vwp) / i(vix))
print ac_alpha
tran 2n 40u 20u 2n
meas tran wp_pp pp i(vwp) from=20u to=40u
meas tran x_pp pp i(vix) from=20u to=40u
let tran_alpha = wp_pp / x_pp
print tran_alpha
.endc
.end
""")
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    found = values(done.stdout)
    assert "ac_alpha" in found and "tran_alpha" in found, done.stdout[-2000:]
    assert found["tran_alpha"] == pytest.approx(found["ac_alpha"], rel=0.01)
