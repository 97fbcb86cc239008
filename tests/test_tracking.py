import math
import re
import subprocess
from pathlib import Path

import pytest

import decks
from filmek import spice
from filmek.kit import Kit

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/tracking.sp"
POWERUP = ROOT / "benches/powerup.sp"
IDEAL = ROOT / "tests/cases/ideal_conveyor.spice"

C1 = 10e-12
STEP = 10 ** (1 / 20)
OMEGA = 2 * math.pi * 1e6  # of r_x and the lag
LAG_ROW = 1.26  # %, sign-off's greatest lag
TRACKING = ("alpha_p_min", "alpha_p_max", "alpha_n_min", "alpha_n_max", "wp_phase_deg", "wn_phase_deg", "alpha_p_fmin_hz")


def run(folder, cells, parameters="", models="", bench=BENCH, init="", control=""):
    return decks.run(folder, bench, cells, parameters, models, init, control)


def ideal(folder, parameters="", bench=BENCH, init="", control=""):
    done, found = run(folder, IDEAL.read_text(), parameters, bench=bench, init=init, control=control)
    assert done.returncode == 0, done.stdout[-2000:]
    return found


def sweep_point_above(frequency):
    """The first point at or above frequency of a sweep from 1 Hz at 20 points a decade."""
    return STEP ** math.ceil(20 * math.log10(frequency) - 1e-9)


# IDEAL CONVEYOR
@pytest.mark.parametrize("gain", [0.949, 1.0, 1.051])
def test_flat_gain_is_reported(tmp_path, gain):
    found = ideal(tmp_path, f".param gain_p={gain} gain_n={gain}")
    for name in ("alpha_p_min", "alpha_p_max", "alpha_n_min", "alpha_n_max"):
        assert found[name] == pytest.approx(gain, rel=1e-4)


@pytest.mark.parametrize("gain_p, gain_n", [(0.97, 1.02), (1.02, 0.97)])
def test_copies_are_told_apart(tmp_path, gain_p, gain_n):
    found = ideal(tmp_path, f".param gain_p={gain_p} gain_n={gain_n}")
    assert found["alpha_p_min"] == pytest.approx(gain_p, rel=1e-4)
    assert found["alpha_p_max"] == pytest.approx(gain_p, rel=1e-4)
    assert found["alpha_n_min"] == pytest.approx(gain_n, rel=1e-4)
    assert found["alpha_n_max"] == pytest.approx(gain_n, rel=1e-4)


@pytest.mark.parametrize("copy, other", [("p", "n"), ("n", "p")])
@pytest.mark.parametrize("slope", [0.3, -0.3])
def test_least_and_greatest_over_port_voltages(tmp_path, copy, other, slope):
    found = ideal(tmp_path, f".param slope_{copy}={slope}")
    assert found[f"alpha_{copy}_min"] == pytest.approx(0.97, rel=1e-4)
    assert found[f"alpha_{copy}_max"] == pytest.approx(1.03, rel=1e-4)
    assert found[f"alpha_{other}_min"] == pytest.approx(1, rel=1e-4)
    assert found[f"alpha_{other}_max"] == pytest.approx(1, rel=1e-4)


def test_wn_moves_against_wp(tmp_path):
    # The wp gain rises with v(wp) and with v(wn) alike, so it holds still only while wn moves opposite to wp.
    found = ideal(tmp_path, ".param slope_p=0.3 cross_p=0.3")
    assert found["alpha_p_min"] == pytest.approx(1, rel=1e-4)
    assert found["alpha_p_max"] == pytest.approx(1, rel=1e-4)


def test_rest_figures_against_hand_values(tmp_path):
    found = ideal(tmp_path, ".param rx=150 ioff=7n ioffn=3n rdd=66k")
    assert found["rx_ohm"] == pytest.approx(150, rel=1e-3)
    assert found["ioff_na"] == pytest.approx(7, rel=1e-3)
    assert found["ioffn_na"] == pytest.approx(3, rel=1e-3)
    assert found["idd_ua"] == pytest.approx(3.3 / 66e3 * 1e6, rel=1e-3)


@pytest.mark.parametrize("inductance", [10e-6, 8.987e-6])
def test_peaking_against_hand_value(tmp_path, inductance):
    # 8.987 uH puts the peak halfway between two points of the coarse sweep.
    found = ideal(tmp_path, f".param rx=100 lx={inductance}")
    quality = math.sqrt(inductance / C1) / 100
    assert found["gamma_peak"] == pytest.approx(quality / math.sqrt(1 - 1 / (4 * quality**2)), rel=0.01)


def test_added_analyses_move_nothing(tmp_path):
    parameters = ".param slope_p=0.3 slope_n=-0.3 gx=2.5n tau_p=1e-8"
    (tmp_path / "plain").mkdir()
    (tmp_path / "added").mkdir()
    plain = ideal(tmp_path / "plain", parameters)
    added = ideal(tmp_path / "added", parameters, control="op\nac lin 1 1k 1k\n")
    assert set(plain) >= set(TRACKING)
    assert added == plain


# LAG OF X BEHIND Z
@pytest.mark.parametrize("init", ["", "set units=degrees", "set units=radians"])
def test_lag_against_hand_value(tmp_path, init):
    found = ideal(tmp_path, ".param rx=200", init=init)
    assert found["lag_pct"] == pytest.approx(100 * math.atan(OMEGA * 200 * C1), rel=0.005)


@pytest.mark.parametrize("rx", [-5, -200, -2000])
def test_lead_reads_negative(tmp_path, rx):
    # A negative r_x puts x ahead of z, by 0.03% to 12.5%.
    found = ideal(tmp_path, f".param rx={rx}")
    assert found["lag_pct"] < 0
    assert found["lag_pct"] == pytest.approx(-100 * math.atan(OMEGA * -rx * C1), rel=0.005)


@pytest.mark.parametrize("delay, past", [(2.006e-9, True), (2.004e-9, False)])
def test_lag_either_side_of_row(tmp_path, delay, past):
    # The row's 1.26% is a delay of 2.0054 ns. These delays lie 0.03% past it and 0.07% inside.
    rx = math.tan(OMEGA * delay) / (OMEGA * C1)
    found = ideal(tmp_path, f".param rx={rx!r}")
    assert found["lag_pct"] == pytest.approx(100 * OMEGA * delay, abs=1e-4)
    assert (found["lag_pct"] > LAG_ROW) == past


# PHASE OF THE COPIES
def test_right_sense_reads_zero(tmp_path):
    found = ideal(tmp_path)
    assert found["wp_phase_deg"] == pytest.approx(0, abs=0.01)
    assert found["wn_phase_deg"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("wrong, right", [("wp", "wn"), ("wn", "wp")])
def test_wrong_sense_reads_180(tmp_path, wrong, right):
    found = ideal(tmp_path, f".param gain_{wrong[1]}=-1")
    assert found[f"{wrong}_phase_deg"] == pytest.approx(180, abs=0.01)
    assert found[f"{right}_phase_deg"] == pytest.approx(0, abs=0.01)
    assert found[f"alpha_{wrong[1]}_min"] == pytest.approx(1, rel=1e-4)


@pytest.mark.parametrize("slope", [10, -10])
@pytest.mark.parametrize("wrong, right", [("wp", "wn"), ("wn", "wp")])
def test_wrong_sense_at_one_port_voltage(tmp_path, wrong, right, slope):
    # The gain is 0.5 at VREF and crosses zero within the 0.1 V swing, on one side or the other.
    found = ideal(tmp_path, f".param gain_{wrong[1]}=0.5 slope_{wrong[1]}={slope}")
    assert found[f"{wrong}_phase_deg"] == pytest.approx(180, abs=0.01)
    assert found[f"{right}_phase_deg"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("init", ["", "set units=degrees", "set units=radians"])
@pytest.mark.parametrize("copy, other", [("wp", "wn"), ("wn", "wp")])
def test_pole_at_fmax_reads_45_degrees(tmp_path, copy, other, init):
    tau = 1 / (2 * math.pi * 1e6)
    found = ideal(tmp_path, f".param tau_{copy[1]}={tau!r} fmax=1e6", init=init)
    assert found[f"{copy}_phase_deg"] == pytest.approx(45, abs=0.5)
    assert found[f"{other}_phase_deg"] == pytest.approx(0, abs=0.01)


# LOW-FREQUENCY LIMIT OF ALPHA_P
def test_fmin_against_hand_value(tmp_path):
    # alpha_p = |1 + g/(j w C1)| climbs through 1.05 at 124.3 Hz.
    conductance = 2.5e-9
    crossing = conductance / (2 * math.pi * C1 * math.sqrt(1.05**2 - 1))
    found = ideal(tmp_path, f".param gx={conductance}")
    assert found["alpha_p_fmin_hz"] == pytest.approx(sweep_point_above(crossing), rel=1e-6)


@pytest.mark.parametrize("slope", [0.3, -0.3])
def test_fmin_takes_greatest_over_port_voltages(tmp_path, slope):
    # The side where the gain is 1.03 leaves the band first, at 200.9 Hz.
    conductance = 2.5e-9
    crossing = conductance / (2 * math.pi * C1 * math.sqrt((1.05 / 1.03) ** 2 - 1))
    found = ideal(tmp_path, f".param gx={conductance} slope_p={slope}")
    assert found["alpha_p_fmin_hz"] == pytest.approx(sweep_point_above(crossing), rel=1e-6)


@pytest.mark.parametrize("gain", [1.0, 0.951, 1.049])
def test_fmin_inside_to_bottom_of_sweep(tmp_path, gain):
    found = ideal(tmp_path, f".param gain_p={gain}")
    assert found["alpha_p_fmin_hz"] == pytest.approx(1, rel=1e-6)


def test_fmin_outside_at_1khz(tmp_path):
    # alpha_p is 1.38 at 1 kHz and falls back into the band at 2.98 kHz.
    conductance = 60e-9
    crossing = conductance / (2 * math.pi * C1 * math.sqrt(1.05**2 - 1))
    found = ideal(tmp_path, f".param gx={conductance}")
    assert found["alpha_p_fmin_hz"] == pytest.approx(sweep_point_above(crossing), rel=1e-6)


def test_fmin_inside_at_1khz_only_up_to_1khz(tmp_path):
    # A pole at 3.125 kHz leaves alpha_p at 0.952 at 1 kHz and 0.941 at the next point up.
    tau = 1 / (2 * math.pi * 3125)
    found = ideal(tmp_path, f".param tau_p={tau!r}")
    assert found["alpha_p_fmin_hz"] == pytest.approx(1, rel=1e-6)


def test_fmin_just_outside_at_1khz(tmp_path):
    # alpha_p is 1.051 at 1 kHz and back in the band at 1.12 kHz.
    conductance = 2.04e-8
    assert math.hypot(1, conductance / (2 * math.pi * 1e3 * C1)) > 1.05
    found = ideal(tmp_path, f".param gx={conductance}")
    assert found["alpha_p_fmin_hz"] == pytest.approx(1e3 * STEP, rel=1e-6)


@pytest.mark.parametrize("parameters", [".param gain_p=0.949", ".param gain_p=1.051", ".param gain_p=0.94 gx=1.2566e-9"])
def test_fmin_outside_up_to_fmax(tmp_path, parameters):
    # The last case is inside only below 1 kHz, which must not count.
    found = ideal(tmp_path, f"{parameters} fmax=1e6")
    assert found["alpha_p_fmin_hz"] == pytest.approx(1e6 * STEP, rel=1e-6)


def test_fmin_stops_at_a_break(tmp_path):
    # A 12% dip with its corner at 200 Hz takes alpha_p under 0.95 from 56 Hz to 200 Hz. The conductance
    # brings it back into the band from 32 Hz to 50 Hz, beyond the break, where the figure must not reach.
    conductance = 1.2566e-9
    corner = 200
    found = ideal(tmp_path, f".param gx={conductance} dip_p=0.12 tau_dip={1 / (2 * math.pi * corner)!r}")

    def alpha(frequency):
        dip = 1 - 0.12 / (1 + 1j * frequency / corner)
        return abs(dip * (1 + conductance / (2j * math.pi * frequency * C1)))

    points = [STEP**k for k in range(61)]
    inside = [0.95 <= alpha(frequency) <= 1.05 for frequency in points]
    lowest = 60
    while lowest > 0 and inside[lowest - 1]:
        lowest -= 1
    assert any(inside[:lowest]), "the case must have a band below the break"
    assert found["alpha_p_fmin_hz"] == pytest.approx(points[lowest], rel=1e-6)


# START-UP
@pytest.mark.parametrize("offset", [0.0, 0.002, -0.004])
def test_startup_offset_against_hand_value(tmp_path, offset):
    found = ideal(tmp_path, f".param vos={offset}", bench=POWERUP)
    assert found["startup_mv"] == pytest.approx(abs(offset) * 1000, abs=0.02)
    assert found["settle_mv"] == pytest.approx(0, abs=0.02)


@pytest.mark.parametrize("tail, offset", [(0.05, 0.0), (-0.05, 0.002)])
def test_startup_tail_against_hand_value(tmp_path, tail, offset):
    # x carries an extra tail * exp(-t / 10 us) from t = 0; the bench reads x at 30 us and 40 us.
    found = ideal(tmp_path, f".param tail={tail} vos={offset}", bench=POWERUP)
    assert found["startup_mv"] == pytest.approx(abs(offset + tail * math.exp(-4)) * 1000, abs=0.01)
    assert found["settle_mv"] == pytest.approx(abs(tail) * (math.exp(-3) - math.exp(-4)) * 1000, abs=0.01)


# MISSING OR GARBLED CONVEYOR
@pytest.mark.parametrize("bench, figure", [(BENCH, "alpha_p_min"), (POWERUP, "settle_mv")])
def test_missing_conveyor_fails(tmp_path, bench, figure):
    done, found = run(tmp_path, "", bench=bench)
    assert figure not in found
    assert re.search(r"(?i)error|unknown subckt|could not find", done.stdout + done.stderr)


@pytest.mark.parametrize("bench, figure", [(BENCH, "alpha_p_min"), (POWERUP, "settle_mv")])
def test_garbled_conveyor_fails(tmp_path, bench, figure):
    done, found = run(tmp_path, ".subckt conveyor z x wp wn ib VDD VSS\nEx x1 VSS\n.ends conveyor\n", bench=bench)
    assert figure not in found


# CONVEYOR NETLIST
def test_bench_on_conveyor_netlist(tmp_path):
    kit = Kit()
    cells = (ROOT / "cells/conveyor.spice").read_text()
    done, found = run(tmp_path, cells, models=f".lib {kit.models} tt")
    assert done.returncode == 0, done.stdout[-2000:]
    for name in TRACKING + ("ioff_na", "ioffn_na", "idd_ua", "rx_ohm", "gamma_peak"):
        assert name in found, f"{name} missing\n{done.stdout[-2000:]}"
    assert found["wp_phase_deg"] < 90
    assert found["wn_phase_deg"] < 90
    assert 1 <= found["alpha_p_fmin_hz"] <= 1e3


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
    found = spice.printed(done.stdout)
    assert "ac_alpha" in found and "tran_alpha" in found, done.stdout[-2000:]
    assert found["tran_alpha"] == pytest.approx(found["ac_alpha"], rel=0.01)
