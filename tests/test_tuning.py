import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest
from scipy.optimize import brentq

import decks
from filmek import spice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/tuning.sp"
POST = ROOT / "benches/tuning.py"
IDEAL = ROOT / "tests/cases/ideal_ota.spice"

CORNERS = ("tt", "ss", "ff", "sf", "fs")
SUPPLIES = (3.0, 3.3, 3.6)
TEMPERATURES = (-40, 27, 125)
POINT = {"SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "3.6", "SIGNOFF_TEMP": "-40"}
HEADER = "corner,vdd,temp,step,vb_v,itail_ua,gm_us"
FLAT = 50.0  # uS at every step, with s = 0
ELSEWHERE = 999.0  # uS at every other point, far from any case


def run(folder, cells, parameters=""):
    return decks.run(folder, BENCH, cells, parameters, timeout=60)


def ideal(folder, parameters=""):
    done, found = run(folder, IDEAL.read_text(), parameters)
    assert done.returncode == 0, done.stdout[-2000:]
    assert "gm_ratio" in found, done.stdout[-2000:]
    return found


def steps(folder):
    lines = (folder / "tuning_steps.txt").read_text().split("\n")[1:]
    return [tuple(float(field) for field in line.split()) for line in lines if line.strip()]


def post(folder, predicted, point=POINT, arguments=None):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder), **point}
    arguments = [str(predicted)] if arguments is None else arguments
    done = subprocess.run([sys.executable, str(POST), *arguments], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    return done, spice.printed(done.stdout)


def refused(done, found, message):
    assert done.returncode != 0
    assert "gm_error_pct" not in found
    assert re.search(message, done.stderr), done.stderr


def prediction(folder, own, corner="ss", vdd=3.6, temp=-40, extra=""):
    """Every corner, supply and temperature of the grid, own values at one point and far values elsewhere."""
    rows = [HEADER + extra]
    for row_corner in CORNERS:
        for row_vdd in SUPPLIES:
            for row_temp in TEMPERATURES:
                mine = (row_corner, row_vdd, row_temp) == (corner, vdd, temp)
                for step in range(5):
                    gm = own[step] if mine else ELSEWHERE
                    rows.append(f"{row_corner},{row_vdd},{row_temp},{step},{0.9 + 0.05 * step:.2f},10,{gm!r}")
    path = folder / "predicted.csv"
    path.write_text("\n".join(rows) + "\n")
    return path


@pytest.fixture(scope="module")
def flat(tmp_path_factory):
    """One deck run of a cell of 50 uS at every step, shared by the post script cases."""
    folder = tmp_path_factory.mktemp("flat")
    found = ideal(folder, ".param g0=50u s=0")
    assert found["gm_ratio"] == pytest.approx(1, rel=1e-9)
    return folder


# RATIO OVER THE STATE WINDOW
@pytest.mark.parametrize("slope", [0.0, 3.0, 6.0, 9.0])
def test_ratio_against_hand_value(tmp_path, slope):
    found = ideal(tmp_path, f".param s={slope}")
    assert found["gm_ratio"] == pytest.approx(math.exp(slope * 0.2), rel=1e-4)


def test_steps_against_hand_values(tmp_path):
    # A window lopsided about vb0, so the half steps differ: 0.8, 0.9, 1.0, 1.15, 1.3 V.
    ideal(tmp_path, ".param g0=40u s=4 vb_low=0.8 vb_mid=1.0 vb_high=1.3")
    written = steps(tmp_path)
    assert [row[0] for row in written] == [0, 1, 2, 3, 4]
    for (step, vb, gm), expected in zip(written, (0.8, 0.9, 1.0, 1.15, 1.3)):
        assert vb == pytest.approx(expected, abs=1e-9)
        assert gm == pytest.approx(40 * math.exp(4 * (expected - 1.0)), rel=1e-9)


def test_window_from_replicas(tmp_path):
    found = ideal(tmp_path, ".param s=5 vb_low=0.7 vb_mid=1.2 vb_high=1.3")
    assert found["vbl_v"] == pytest.approx(0.7, abs=1e-9)
    assert found["vb0_v"] == pytest.approx(1.2, abs=1e-9)
    assert found["vbh_v"] == pytest.approx(1.3, abs=1e-9)
    assert found["gm_ratio"] == pytest.approx(math.exp(5 * 0.6), rel=1e-4)


@pytest.mark.parametrize("limit", [3.5, 3.0])
@pytest.mark.parametrize("factor", [0.999, 1.001])
def test_ratio_either_side_of_limits(tmp_path, limit, factor):
    # 3.5 is the own budget and 3.0 the locked limit; the ratio lands 0.1% to one side.
    slope = math.log(limit * factor) / 0.2
    found = ideal(tmp_path, f".param s={slope!r}")
    assert found["gm_ratio"] == pytest.approx(limit * factor, rel=1e-4)
    assert (found["gm_ratio"] > limit) == (factor > 1)


def test_ratio_does_not_move_with_supply(tmp_path):
    found = ideal(tmp_path, ".param s=6 vdd=3.0")
    assert found["gm_ratio"] == pytest.approx(math.exp(1.2), rel=1e-4)


# WRONG SENSE
def test_wrong_sense_is_negative(tmp_path):
    found = ideal(tmp_path, ".param g0=-50u s=6")
    assert found["gm_ratio"] == pytest.approx(-math.exp(1.2), rel=1e-4)
    assert all(gm < 0 for _, _, gm in steps(tmp_path))


def test_wrong_sense_fails_post(tmp_path):
    ideal(tmp_path, ".param g0=-50u s=6")
    predicted = prediction(tmp_path, [-50.0] * 5)
    done, found = post(tmp_path, predicted)
    refused(done, found, "not positive")


def test_no_gain_fails(tmp_path):
    done, found = run(tmp_path, IDEAL.read_text(), ".param g0=0")
    assert "gm_ratio" not in found
    predicted = prediction(tmp_path, [FLAT] * 5)
    done, found = post(tmp_path, predicted)
    refused(done, found, "not positive")


# MISSING OR GARBLED CELL
def test_missing_cell_fails(tmp_path):
    done, found = run(tmp_path, "")
    assert "gm_ratio" not in found
    assert re.search(r"(?i)error|unknown subckt|could not find", done.stdout + done.stderr)


def test_garbled_cell_fails(tmp_path):
    done, found = run(tmp_path, ".subckt ota p n z vb vb0 vbl vbh ib VDD VSS\nEz z1 VSS\n.ends ota\n")
    assert "gm_ratio" not in found


# PREDICTION AGAINST SIMULATION
@pytest.mark.parametrize(
    "own, error, worst",
    [
        # 7.5% is the own budget: 46.26 is 7.48% low and 53.76 is 7.52% high, at the first step and the last.
        ([46.26, 48.0, 51.5, 49.0, 50.5], 7.48, 0),
        ([50.5, 49.0, 51.5, 48.0, 46.24], 7.52, 4),
        ([53.74, 52.0, 48.5, 51.0, 49.5], 7.48, 0),
        ([49.5, 51.0, 48.5, 52.0, 53.76], 7.52, 4),
        # 15% is the locked limit.
        ([42.51, 45.0, 56.0, 47.0, 52.0], 14.98, 0),
        ([52.0, 47.0, 56.0, 45.0, 42.49], 15.02, 4),
        ([57.49, 55.0, 44.0, 53.0, 48.0], 14.98, 0),
        ([48.0, 53.0, 44.0, 55.0, 57.51], 15.02, 4),
    ],
)
def test_error_against_hand_value(flat, tmp_path, own, error, worst):
    predicted = prediction(tmp_path, own)
    done, found = post(flat, predicted)
    assert done.returncode == 0, done.stderr
    assert found["gm_error_pct"] == pytest.approx(error, abs=1e-6)
    assert found["gm_error_step"] == worst


@pytest.mark.parametrize("own, error", [([60.0] * 5, 20.0), ([40.0] * 5, 20.0), ([FLAT] * 5, 0.0)])
def test_prediction_high_and_low(flat, tmp_path, own, error):
    # The error is taken against the simulation, so 20% either way is 10 uS.
    predicted = prediction(tmp_path, own)
    done, found = post(flat, predicted)
    assert done.returncode == 0, done.stderr
    assert found["gm_error_pct"] == pytest.approx(error, abs=1e-6)


def test_error_on_tuned_cell(tmp_path):
    # Each step predicted 3% high but the middle one, 9% low.
    ideal(tmp_path, ".param g0=50u s=6")
    exact = [50 * math.exp(6 * (0.9 + 0.05 * step - 1.0)) for step in range(5)]
    own = [gm * 1.03 for gm in exact]
    own[2] = exact[2] * 0.91
    done, found = post(tmp_path, prediction(tmp_path, own))
    assert done.returncode == 0, done.stderr
    assert found["gm_error_pct"] == pytest.approx(9, rel=1e-6)
    assert found["gm_error_step"] == 2


@pytest.mark.parametrize(
    "corner, vdd, temp, point",
    [
        ("tt", 3.3, 27, {"SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27"}),
        ("fs", 3.0, 125, {"SIGNOFF_PROCESS": "fs", "SIGNOFF_VDD": "3", "SIGNOFF_TEMP": "125.0"}),
        ("sf", 3.6, -40, {"SIGNOFF_PROCESS": "sf", "SIGNOFF_VDD": "3.6000001", "SIGNOFF_TEMP": "-40"}),
    ],
)
def test_own_point_is_picked(flat, tmp_path, corner, vdd, temp, point):
    predicted = prediction(tmp_path, [52.0, 50.0, 50.0, 50.0, 50.0], corner, vdd, temp)
    done, found = post(flat, predicted, point)
    assert done.returncode == 0, done.stderr
    assert found["gm_error_pct"] == pytest.approx(4, abs=1e-6)


@pytest.mark.parametrize(
    "vdd, temp, matches",
    [
        ("3.6009", "-40", True), ("3.5991", "-40", True), ("3.6", "-39.9991", True), ("3.6", "-40.0009", True),
        ("3.6011", "-40", False), ("3.5989", "-40", False), ("3.6", "-39.9989", False), ("3.6", "-40.0011", False),
    ],
)
def test_point_either_side_of_the_tolerance(flat, tmp_path, vdd, temp, matches):
    predicted = prediction(tmp_path, [52.0, 50.0, 50.0, 50.0, 50.0])
    done, found = post(flat, predicted, {**POINT, "SIGNOFF_VDD": vdd, "SIGNOFF_TEMP": temp})
    if matches:
        assert done.returncode == 0, done.stderr
        assert found["gm_error_pct"] == pytest.approx(4, abs=1e-6)
    else:
        refused(done, found, "no rows")


def test_further_columns_are_ignored(flat, tmp_path):
    predicted = prediction(tmp_path, [51.0] * 5, extra=",note")
    predicted.write_text(predicted.read_text().replace("\n", ",x\n").replace(",note,x\n", ",note\n", 1))
    done, found = post(flat, predicted)
    assert done.returncode == 0, done.stderr
    assert found["gm_error_pct"] == pytest.approx(2, abs=1e-6)


def test_rows_in_any_order(flat, tmp_path):
    predicted = prediction(tmp_path, [50.0, 50.0, 50.0, 56.0, 50.0])
    lines = predicted.read_text().splitlines()
    predicted.write_text("\n".join([lines[0], *reversed(lines[1:])]) + "\n")
    done, found = post(flat, predicted)
    assert done.returncode == 0, done.stderr
    assert found["gm_error_pct"] == pytest.approx(12, abs=1e-6)
    assert found["gm_error_step"] == 3


# REFUSED PREDICTIONS
def own_rows(text):
    """Lines of the prediction that belong to ss, 3.6 V, -40 C."""
    return [line for line in text.splitlines() if line.startswith("ss,3.6,-40,")]


def test_missing_prediction_fails(flat, tmp_path):
    done, found = post(flat, tmp_path / "predicted.csv")
    refused(done, found, "cannot be read")


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda text: "", "header"),
        (lambda text: text.replace(HEADER, "corner;vdd;temp;step;vb_v;itail_ua;gm_us"), "header"),
        (lambda text: text.replace(HEADER, "corner,temp,vdd,step,vb_v,itail_ua,gm_us"), "header"),
        (lambda text: text.replace(own_rows(text)[2], own_rows(text)[2] + ",7"), "fields"),
        (lambda text: text.replace(own_rows(text)[2], own_rows(text)[2].rsplit(",", 1)[0]), "fields"),
        (lambda text: text.replace(own_rows(text)[2], own_rows(text)[2].rsplit(",", 1)[0] + ",fifty"), "not a number"),
        (lambda text: text.replace(own_rows(text)[2], own_rows(text)[2].rsplit(",", 1)[0] + ","), "not a number"),
        (lambda text: text.replace(own_rows(text)[2], own_rows(text)[2].rsplit(",", 1)[0] + ",nan"), "not finite"),
        (lambda text: text.replace(own_rows(text)[2], own_rows(text)[2].rsplit(",", 1)[0] + ",inf"), "not finite"),
        (lambda text: text.replace(own_rows(text)[2], own_rows(text)[2].replace(",10,", ",nan,")), "not finite"),
        (lambda text: text.replace(own_rows(text)[2], own_rows(text)[2].replace(",-40,2,", ",-40,2.5,")), "whole step"),
        (lambda text: text.replace("tt,3.3,27,0,", "tt,3.3V,27,0,"), "not a number"),
        (lambda text: text.replace("tt,3.3,27,0,", ",3.3,27,0,"), "no corner"),
    ],
)
def test_garbled_prediction_fails(flat, tmp_path, change, message):
    predicted = prediction(tmp_path, [FLAT] * 5)
    predicted.write_text(change(predicted.read_text()))
    done, found = post(flat, predicted)
    refused(done, found, message)


@pytest.mark.parametrize(
    "point",
    [
        {"SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "3.45", "SIGNOFF_TEMP": "27"},
        {"SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "0"},
        {"SIGNOFF_PROCESS": "nokit", "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27"},
    ],
)
def test_point_without_rows_fails(flat, tmp_path, point):
    predicted = prediction(tmp_path, [FLAT] * 5)
    done, found = post(flat, predicted, point)
    refused(done, found, "no rows")


def test_header_alone_fails(flat, tmp_path):
    predicted = tmp_path / "predicted.csv"
    predicted.write_text(HEADER + "\n")
    done, found = post(flat, predicted)
    refused(done, found, "no rows")


@pytest.mark.parametrize("step", [0, 2, 4])
def test_missing_step_fails(flat, tmp_path, step):
    predicted = prediction(tmp_path, [FLAT] * 5)
    text = predicted.read_text()
    predicted.write_text(text.replace(own_rows(text)[step] + "\n", ""))
    done, found = post(flat, predicted)
    refused(done, found, f"step {step} is missing")


@pytest.mark.parametrize("step, into", [(1, 3), (4, 0)])
def test_repeated_step_fails(flat, tmp_path, step, into):
    # The repeat takes the place of another step, so the point still has five rows.
    predicted = prediction(tmp_path, [FLAT] * 5)
    text = predicted.read_text()
    rows = own_rows(text)
    predicted.write_text(text.replace(rows[into], rows[step]))
    done, found = post(flat, predicted)
    refused(done, found, f"step {step} is repeated")


def test_extra_repeated_step_fails(flat, tmp_path):
    predicted = prediction(tmp_path, [FLAT] * 5)
    text = predicted.read_text()
    predicted.write_text(text + own_rows(text)[2] + "\n")
    done, found = post(flat, predicted)
    refused(done, found, "step 2 is repeated")


def test_step_outside_window_fails(flat, tmp_path):
    predicted = prediction(tmp_path, [FLAT] * 5)
    text = predicted.read_text()
    predicted.write_text(text + own_rows(text)[4].replace(",-40,4,", ",-40,5,") + "\n")
    done, found = post(flat, predicted)
    refused(done, found, "outside")


# REFUSED STEPS OF THE DECK
def copy_of_steps(flat, folder, change):
    folder.mkdir()
    text = (flat / "tuning_steps.txt").read_text()
    (folder / "tuning_steps.txt").write_text(change(text))
    (folder / "tuning_edges.txt").write_text((flat / "tuning_edges.txt").read_text())
    return folder


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda text: "", "header"),
        (lambda text: text.split("\n", 1)[1], "header"),
        (lambda text: "\n".join(text.splitlines()[:-1]), "step 4 is missing"),
        (lambda text: text.replace(text.splitlines()[2], text.splitlines()[1]), "step 0 is repeated"),
        (lambda text: text.replace(text.splitlines()[3], text.splitlines()[3] + " 1"), "fields"),
        (lambda text: text.replace("5.000000000000e+01", "nan", 1), "not finite"),
        (lambda text: text.replace("5.000000000000e+01", "-5.000000000000e+01", 1), "not positive"),
    ],
)
def test_garbled_steps_fail(flat, tmp_path, change, message):
    folder = copy_of_steps(flat, tmp_path / "run", change)
    predicted = prediction(tmp_path, [FLAT] * 5)
    done, found = post(folder, predicted)
    refused(done, found, message)


@pytest.mark.parametrize(
    "step, message",
    [("-1", "step -1 is outside 0 to 4"), ("5", "step 5 is outside 0 to 4"), ("-0.1", "not a whole step"),
     ("4.1", "not a whole step")],
)
def test_simulated_step_past_either_end_fails(flat, tmp_path, step, message):
    # A sixth row, so that each step of the window is still there once.
    folder = copy_of_steps(flat, tmp_path / "run", lambda text: text + f" {step} 1.0 50\n")
    done, found = post(folder, prediction(tmp_path, [FLAT] * 5))
    refused(done, found, message)


def test_simulated_steps_in_any_order_pass(tmp_path):
    # Plain step numbers, from 4 down to 0, with G of 40 uS at step 0 and 60 uS at step 4.
    folder = tmp_path / "run"
    folder.mkdir()
    rows = [f"{step} {0.9 + 0.05 * step:.2f} {40.0 + 5 * step:g}" for step in (4, 3, 2, 1, 0)]
    (folder / "tuning_steps.txt").write_text("\n".join(["step vb_v gm_us", *rows]) + "\n")
    edges(folder, [(0, 40e-6, 0.0, 40e-6, 0.0), (1, 60e-6, 0.0, 60e-6, 0.0)])
    done, found = post(folder, prediction(tmp_path, [44.0, 45.0, 50.0, 55.0, 60.0]))
    assert done.returncode == 0, done.stderr
    assert found["gm_error_pct"] == pytest.approx(10, abs=1e-6)
    assert found["gm_error_step"] == 0


def test_simulated_gain_of_zero_fails(flat, tmp_path):
    folder = copy_of_steps(flat, tmp_path / "run", lambda text: text.replace("5.000000000000e+01", "0", 1))
    done, found = post(folder, prediction(tmp_path, [FLAT] * 5))
    refused(done, found, "simulated G is 0 uS at step 0, not positive")


def test_missing_steps_fail(tmp_path):
    predicted = prediction(tmp_path, [FLAT] * 5)
    done, found = post(tmp_path, predicted)
    refused(done, found, "cannot be read")


# DELAY AT EACH EDGE
OMEGA = 2 * math.pi * 1e6  # rad/s, where the bench reads the delay
REFERENCE = 2 * math.pi * 1e3  # rad/s, where the bench reads the phase at rest


def lag(tau):
    """The delay at 1 MHz of a single pole of time constant tau against its phase at 1 kHz, ns."""
    return (math.atan(OMEGA * tau) - math.atan(REFERENCE * tau)) / OMEGA * 1e9


def delays(folder, parameters):
    found = ideal(folder, parameters)
    done, printed = post(folder, prediction(folder, [FLAT] * 5))
    assert done.returncode == 0, done.stderr
    return found, printed


@pytest.mark.parametrize("tau", [0.5e-9, 2e-9, 8e-9])
def test_delay_of_one_pole_against_hand_value(tmp_path, tau):
    _, found = delays(tmp_path, f".param s=0 tau={tau!r}")
    assert found["delay_lower_ns"] == pytest.approx(lag(tau), rel=1e-4)
    assert found["delay_upper_ns"] == pytest.approx(lag(tau), rel=1e-4)


def test_lead_reads_as_a_negative_delay(tmp_path):
    """A capacitor of 100 fF from the input into z leads G by atan(w C / G): more at the lower edge, where G is less."""
    _, found = delays(tmp_path, ".param g0=50u s=6 lead=2n")
    for name, gm in (("delay_lower_ns", 50e-6 * math.exp(-0.6)), ("delay_upper_ns", 50e-6 * math.exp(0.6))):
        lead = (math.atan(OMEGA * 100e-15 / gm) - math.atan(REFERENCE * 100e-15 / gm)) / OMEGA * 1e9
        assert found[name] == pytest.approx(-lead, rel=1e-4)
    assert found["delay_lower_ns"] < found["delay_upper_ns"] < -1


@pytest.mark.parametrize("limit", [1.5, 3.0])
@pytest.mark.parametrize("factor", [0.999, 1.001])
def test_delay_either_side_of_its_budgets(tmp_path, limit, factor):
    # 1.5 ns is the upper edge's budget and 3 ns the lower edge's; the delay lands 0.1% to one side.
    tau = brentq(lambda tau: lag(tau) - limit * factor, 0.1e-9, 10e-9, xtol=1e-18)
    _, found = delays(tmp_path, f".param s=0 tau={tau!r}")
    for name in ("delay_lower_ns", "delay_upper_ns"):
        assert found[name] == pytest.approx(limit * factor, rel=1e-5)
        assert (found[name] > limit) == (factor > 1)


def edges(folder, rows):
    """An edges file of the deck's form from (edge, G at 1 kHz real and imaginary, G at 1 MHz real and imaginary)."""
    lines = [" edge g_re_1k g_im_1k g_re_1m g_im_1m"] + [" ".join(f"{value!r}" for value in row) for row in rows]
    (folder / "tuning_edges.txt").write_text("\n".join(lines) + "\n")


def phasor(gm, delay):
    return gm * math.cos(OMEGA * delay), -gm * math.sin(OMEGA * delay)


@pytest.mark.parametrize("order", [1, -1])
def test_unequal_edges_keep_their_names_in_either_order(flat, tmp_path, order):
    folder = copy_of_steps(flat, tmp_path / "run", lambda text: text)
    rows = [(0, 50e-6, 0.0, *phasor(50e-6, 3e-9)), (1, 180e-6, 0.0, *phasor(180e-6, 1e-9))][::order]
    edges(folder, rows)
    done, found = post(folder, prediction(tmp_path, [FLAT] * 5))
    assert done.returncode == 0, done.stderr
    assert found["delay_lower_ns"] == pytest.approx(3.0, rel=1e-6)
    assert found["delay_upper_ns"] == pytest.approx(1.0, rel=1e-6)


def test_phase_is_taken_against_the_phase_at_1_khz(flat, tmp_path):
    """G of the wrong sense at both frequencies still gives its own delay, never a half turn."""
    folder = copy_of_steps(flat, tmp_path / "run", lambda text: text)
    low, high = phasor(50e-6, 2e-9)
    edges(folder, [(0, -50e-6, 0.0, -low, -high), (1, 50e-6, 0.0, low, high)])
    done, found = post(folder, prediction(tmp_path, [FLAT] * 5))
    assert done.returncode == 0, done.stderr
    assert found["delay_lower_ns"] == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize(
    "rows, message",
    [
        (None, "edges cannot be read"),
        ([], "the lower edge is missing"),
        ([(0, 5e-5, 0.0, 5e-5, -1e-6)], "the upper edge is missing"),
        ([(0, 5e-5, 0.0, 5e-5, -1e-6), (0, 5e-5, 0.0, 5e-5, -1e-6)], "edge 0 is repeated"),
        ([(0, 5e-5, 0.0, 5e-5, -1e-6), (2, 5e-5, 0.0, 5e-5, -1e-6)], "edge 2 is neither"),
        ([(0, 5e-5, 0.0, 5e-5, -1e-6), (1, 0.0, 0.0, 5e-5, -1e-6)], "nil at the upper edge"),
        ([(0, 5e-5, 0.0, 5e-5, float("nan")), (1, 5e-5, 0.0, 5e-5, -1e-6)], "not finite"),
        ([(0, 5e-5, 0.0, 5e-5), (1, 5e-5, 0.0, 5e-5, -1e-6)], "fields"),
    ],
)
def test_garbled_edges_fail(flat, tmp_path, rows, message):
    folder = copy_of_steps(flat, tmp_path / "run", lambda text: text)
    if rows is None:
        (folder / "tuning_edges.txt").unlink()
    else:
        edges(folder, rows)
    done, found = post(folder, prediction(tmp_path, [FLAT] * 5))
    refused(done, found, message)
    assert "delay_lower_ns" not in found and "delay_upper_ns" not in found


def test_edges_without_a_header_fail(flat, tmp_path):
    folder = copy_of_steps(flat, tmp_path / "run", lambda text: text)
    text = (folder / "tuning_edges.txt").read_text()
    (folder / "tuning_edges.txt").write_text(text.split("\n", 1)[1])
    done, found = post(folder, prediction(tmp_path, [FLAT] * 5))
    refused(done, found, "header")


# SUPPLY
def test_supply_is_read_at_the_upper_edge(tmp_path):
    """A supply of 100 uA exp(s (vb - vb0)): 182.2 uA at the upper edge, 54.9 uA at the lower."""
    found = ideal(tmp_path, ".param s=6 isup=100u")
    assert found["supply_ua"] == pytest.approx(100 * math.exp(0.6), rel=1e-6)


# ENVIRONMENT AND ARGUMENTS
@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP"])
def test_missing_point_fails(flat, tmp_path, name):
    predicted = prediction(tmp_path, [FLAT] * 5)
    point = {**POINT, name: ""}
    done, found = post(flat, predicted, point)
    refused(done, found, f"{name} is not set")


@pytest.mark.parametrize("name, value", [("SIGNOFF_VDD", "3.6V"), ("SIGNOFF_TEMP", "cold"), ("SIGNOFF_VDD", "nan")])
def test_point_that_is_no_number_fails(flat, tmp_path, name, value):
    done, found = post(flat, prediction(tmp_path, [FLAT] * 5), {**POINT, name: value})
    refused(done, found, f"{name} is not (a number|finite)")


def test_argument_count(flat, tmp_path):
    predicted = prediction(tmp_path, [FLAT] * 5)
    done, found = post(flat, predicted, arguments=[])
    refused(done, found, "usage")
    done, found = post(flat, predicted, arguments=[str(predicted), str(predicted)])
    refused(done, found, "usage")
