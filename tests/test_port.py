import cmath
import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

import decks
from filmek import spice
from filmek.kit import Kit

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/port.sp"
POST = ROOT / "benches/port.py"
PORT_PARAMETERS = ROOT / "designs/memcap/port.param"
IDEAL = [ROOT / "tests/cases/ideal_ota.spice", ROOT / "tests/cases/ideal_conveyor.spice"]

# The post script reads its tables through benches/wrdata.py, which a script run finds beside itself.
sys.path.insert(0, str(POST.parent))
SPECIFICATION = importlib.util.spec_from_file_location("port", POST)
port = importlib.util.module_from_spec(SPECIFICATION)
SPECIFICATION.loader.exec_module(port)

# 50 points a decade from 100 kHz, with 2 GHz as the last point, as ngspice sweeps it
GRID = np.append(10 ** (5 + np.arange(215) / 50), 2e9)
OMEGA = 2 * math.pi * GRID
C_FIXED = 40e-12  # F
C_M = 30e-12  # F
DELAY = 2e-9  # s
PINCH_ROW = 1.5  # %
MARGIN_ROW = 45.0  # deg
GAIN_ROW = 6.0  # dB
LX = 1e-15  # H, the ideal conveyor's own


# SYNTHETIC SWEEPS
def shaped(gain_db, phase_deg):
    """A loop gain that is linear in log frequency between anchors (grid index, value), so that a crossing placed
    between two anchors is read exactly."""
    index = np.arange(len(GRID))
    gain = np.interp(index, *zip(*gain_db))
    phase = np.interp(index, *zip(*phase_deg))
    return 10 ** (gain / 20) * np.exp(1j * np.radians(phase))


def delayed(c_m=C_M, c_fixed=C_FIXED, delay=DELAY):
    """Port admittance and the emulated part of C_M behind a pure delay, beside C_fixed."""
    emulated = 1j * OMEGA * c_m * np.exp(-1j * OMEGA * delay)
    return 1j * OMEGA * c_fixed + emulated, emulated


def write_sweep(folder, side, edge, admittance, emulated, frequency=GRID):
    rows = [" ".join(port.SWEEP_HEADER)]
    for values in zip(frequency, admittance.real, admittance.imag, emulated.real, emulated.imag):
        rows.append(" ".join(repr(float(value)) for value in values))
    (folder / port.sweep_file(side, edge)).write_text("\n".join(rows) + "\n")


def write_tables(folder, sweeps=None):
    """Every side and edge at the delayed path, or at the sweeps given by (side, edge)."""
    folder.mkdir(exist_ok=True)
    for side in port.SIDES:
        for edge in port.EDGES:
            write_sweep(folder, side, edge, *(sweeps or {}).get((side, edge), delayed()))
    (folder / port.ELEMENTS_FILE).write_text(" ".join(port.ELEMENTS_HEADER) + "\n0 5000 1e-11 4.281e-11\n")
    return folder


def post(folder):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder)}
    done = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    return done, spice.printed(done.stdout)


def refused(done, found, message):
    assert done.returncode != 0
    assert not found
    assert re.search(message, done.stderr), done.stderr


# PINCH AND C_M
def test_plain_capacitor():
    admittance, emulated = delayed(delay=0.0)
    found, reasons = port.edge_figures(GRID, admittance, emulated)
    assert found["pinch"] == pytest.approx(0.0, abs=1e-12)
    assert found["cm"] == pytest.approx(C_M, rel=1e-12)
    assert found["cfixed"] == pytest.approx(C_FIXED, rel=1e-12)
    assert found["margin"] == 180.0
    # A flat phase never reaches -180 degrees, so the gain margin is a failed point.
    assert found["gain"] == port.FAILED_GAIN
    assert reasons == ["gain margin failed: the phase of L never reaches -180 degrees (nor +180) up to 2e+09 Hz"]


def test_delay_against_hand_sine():
    admittance, emulated = delayed()
    found, reasons = port.edge_figures(GRID, admittance, emulated)
    port_capacitance = C_FIXED + C_M * cmath.exp(-2j * math.pi * 1e6 * DELAY)
    assert found["pinch"] == pytest.approx(100 * abs(math.sin(cmath.phase(port_capacitance))), rel=1e-9)
    assert found["pinch"] == pytest.approx(100 * 2 * math.pi * 1e6 * DELAY * C_M / (C_M + C_FIXED), rel=1e-3)
    # |L| stays at 0.75, which is the gain at every crossing of the negative real axis.
    assert found["margin"] == 180.0
    assert found["gain"] == pytest.approx(-20 * math.log10(C_M / C_FIXED), rel=1e-9)
    assert not reasons


@pytest.mark.parametrize("factor", [0.999, 1.001])
def test_pinch_either_side_of_its_row(factor):
    angle = math.asin(PINCH_ROW * factor / 100)
    admittance = 1j * OMEGA * (C_FIXED + C_M) * np.exp(-1j * angle)
    found = port.pinch(GRID, admittance)
    assert found == pytest.approx(PINCH_ROW * factor, rel=1e-9)
    assert (found > PINCH_ROW) == (factor > 1)


# PHASE MARGIN
@pytest.mark.parametrize("first, second", [(-150.0, -100.0), (-100.0, -150.0)])
def test_least_of_two_unit_crossings_in_either_order(first, second):
    # |L| from a half rises through one at index 60 (1.6 MHz) and falls through it again at 130 (40 MHz).
    loop = shaped([(0, -6), (55, -6), (65, 6), (125, 6), (135, -6)],
                  [(0, 0), (55, first + 5), (65, first - 5), (125, second + 5), (135, second - 5)])
    assert len(port.unit_crossings(GRID, loop)) == 2
    assert port.phase_margin(GRID, loop) == pytest.approx(30.0, abs=1e-9)


def test_rising_crossing_above_1_mhz_is_counted():
    # Under one at the bottom, through one rising at 5 MHz (index 85) with 40 degrees, falling at 130 with 80.
    loop = shaped([(0, -3), (80, -3), (90, 3), (125, 3), (135, -3)],
                  [(0, 0), (80, -135), (90, -145), (125, -95), (135, -105)])
    crossings = port.unit_crossings(GRID, loop)
    assert crossings[0][0] == pytest.approx(GRID[85], rel=1e-9)
    assert port.phase_margin(GRID, loop) == pytest.approx(40.0, abs=1e-9)


@pytest.mark.parametrize("margin", [44.9, 45.1])
def test_margin_either_side_of_its_row(margin):
    loop = shaped([(0, 6), (95, 6), (105, -6)], [(0, 0), (95, margin - 175), (105, margin - 185)])
    found = port.phase_margin(GRID, loop)
    assert found == pytest.approx(margin, abs=1e-9)
    assert (found >= MARGIN_ROW) == (margin > MARGIN_ROW)


def test_gain_above_one_at_2_ghz_fails():
    loop = shaped([(0, 6), (len(GRID) - 1, 1)], [(0, 0), (len(GRID) - 1, -90)])
    with pytest.raises(port.Failed, match="crosses one above the band"):
        port.phase_margin(GRID, loop)
    found, reasons = port.edge_figures(GRID, 1j * OMEGA * C_FIXED * (1 + loop), 1j * OMEGA * C_FIXED * loop)
    assert found["margin"] == port.FAILED_MARGIN
    assert "crosses one above the band" in reasons[0]


# GAIN MARGIN
@pytest.mark.parametrize("first, second", [(0.3, 0.6), (0.6, 0.3)])
def test_least_of_two_gain_crossings_in_either_order(first, second):
    # The phase falls by 4 degrees a point, through -180 at index 45 and -540 at index 135.
    levels = (20 * math.log10(first), 20 * math.log10(second))
    loop = shaped([(0, -1), (40, levels[0]), (50, levels[0]), (130, levels[1]), (140, levels[1])],
                  [(0, 0), (len(GRID) - 1, -4 * (len(GRID) - 1))])
    assert port.gain_margin(GRID, loop) == pytest.approx(-20 * math.log10(0.6), abs=1e-9)


@pytest.mark.parametrize("margin", [5.99, 6.01])
def test_gain_either_side_of_its_row(margin):
    loop = shaped([(0, -margin), (len(GRID) - 1, -margin)],
                  [(0, 0), (100, -170), (110, -190), (len(GRID) - 1, -200)])
    found = port.gain_margin(GRID, loop)
    assert found == pytest.approx(margin, abs=1e-9)
    assert (found >= GAIN_ROW) == (margin > GAIN_ROW)


def test_phase_short_of_180_degrees_fails():
    loop = shaped([(0, 0), (len(GRID) - 1, -20)], [(0, 0), (len(GRID) - 1, -179)])
    with pytest.raises(port.Failed, match="never reaches -180 degrees"):
        port.gain_margin(GRID, loop)


# NEGATIVE C_M
def test_negative_c_m_fails_its_side_and_edge(tmp_path):
    folder = write_tables(tmp_path / "run", {("a", "upper"): delayed(c_m=-C_M)})
    done, found = post(folder)
    assert done.returncode == 0, done.stderr
    assert found["cm_a_upper_pf"] == pytest.approx(-30.0, rel=1e-5)
    assert found["pinch_a_pct"] < 0
    assert found["margin_a_deg"] == found["margin_a_upper_deg"] == port.FAILED_MARGIN
    assert found["gain_a_db"] == found["gain_a_upper_db"] == port.FAILED_GAIN
    assert "side a, upper edge: C_M is -30 pF at 100000 Hz, not positive" in done.stdout
    assert found["pinch_a_lower_pct"] > 0
    assert found["margin_a_lower_deg"] == found["margin_b_deg"] == 180.0
    assert found["gain_b_db"] == pytest.approx(-20 * math.log10(0.75), rel=1e-5)


# REFUSED TABLES
def test_delayed_tables_pass(tmp_path):
    done, found = post(write_tables(tmp_path / "run"))
    assert done.returncode == 0, done.stderr
    assert len(found) == 25
    assert (found["r_el_ohm"], found["c1_pf"], found["cp_pf"]) == (5000, 10, 42.81)


def edit(folder, name, change):
    path = folder / name
    path.write_text(change(path.read_text()))


def field(line, column, value):
    """A change of one table that puts value in one field of one line, counted from the header as line 1."""
    def change(text):
        lines = text.splitlines()
        fields = lines[line - 1].split()
        fields[column] = value
        lines[line - 1] = " ".join(fields)
        return "\n".join(lines) + "\n"
    return change


@pytest.mark.parametrize(
    "name, change, message",
    [
        ("port_b_upper.txt", None, r"side b, upper edge: the deck's sweep of side b at the upper edge cannot be read"),
        ("port_a_lower.txt", lambda text: text.replace("frequency_hz", "frequency"), "header"),
        ("port_a_lower.txt", lambda text: text.replace(text.splitlines()[9], text.splitlines()[9] + " 1"), "line 10: 6 fields"),
        ("port_a_upper.txt", field(10, 2, "abc"), "line 10, admittance_im is not a number: 'abc'"),
        ("port_a_upper.txt", field(10, 4, "nan"), "line 10, emulated_im is not finite"),
        ("port_b_upper.txt", field(10, 0, "-1e6"), "frequency -1e\\+06 Hz is not positive"),
        ("port_b_lower.txt", lambda text: text.replace(text.splitlines()[10], text.splitlines()[9]), "repeated"),
        ("port_b_lower.txt", lambda text: "\n".join(text.splitlines()[:-1]), "stops at 1.90546e\\+09 Hz, short of 2e\\+09"),
        ("port_b_upper.txt", lambda text: "\n".join(text.splitlines()[:1] + text.splitlines()[2:]),
         "starts at 104713 Hz, above 100000 Hz"),
        ("port_elements.txt", None, "bench elements cannot be read"),
        ("port_elements.txt", lambda text: text + text.splitlines()[1] + "\n", "2 rows, not one"),
    ],
)
def test_garbled_tables_are_refused(tmp_path, name, change, message):
    folder = write_tables(tmp_path / "run")
    if change is None:
        (folder / name).unlink()
    else:
        edit(folder, name, change)
    refused(*post(folder), message)


def test_missing_folder_is_refused():
    environment = {**os.environ, "SIGNOFF_DIR": ""}
    done = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    refused(done, spice.printed(done.stdout), "SIGNOFF_DIR is not set")


# DECK ON IDEAL CELLS
def bench(folder, parameters=PORT_PARAMETERS):
    """The deck with its .include of the sizer's elements made whole, since decks.run moves it into folder."""
    text = BENCH.read_text()
    assert ".include ../designs/memcap/port.param" in text
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "port.sp"
    copy.write_text(text.replace(".include ../designs/memcap/port.param", f".include {parameters}"))
    return copy


def run(folder, cells, parameters="", models="", elements=PORT_PARAMETERS):
    done, _ = decks.run(folder, bench(folder, elements), cells, parameters, models, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:]
    checked, found = post(folder)
    assert checked.returncode == 0, checked.stderr
    return found, checked.stdout


def ideal(folder, parameters):
    return run(folder, "\n".join(path.read_text() for path in IDEAL), parameters)


def path_response(frequency, tau_ota, tau_copy, rx):
    """The ideal cells' emulated path over s C_M: the OTA's pole, the copy's pole and r_x C1 with the conveyor's L_x."""
    s = 2j * math.pi * frequency
    return 1 / ((1 + s * tau_ota) * (1 + s * tau_copy) * (1 + s * rx * 10e-12 + s * s * LX * 10e-12))


def hand_figures(c_m, c_p, tau_ota, tau_copy, rx):
    """Pinch, C_M in pF and both margins of the ideal cells' port, from the path's poles."""
    def loop(frequency):
        return c_m / c_p * path_response(frequency, tau_ota, tau_copy, rx)

    def lag(frequency):
        omega = 2 * math.pi * frequency
        follower = cmath.phase(1 + 1j * omega * rx * 10e-12 - omega ** 2 * LX * 10e-12)
        return -math.degrees(math.atan(omega * tau_ota) + math.atan(omega * tau_copy) + follower)

    port_capacitance = c_p + c_m * path_response(1e6, tau_ota, tau_copy, rx)
    found = {"pinch": 100 * abs(port_capacitance.imag) / abs(port_capacitance),
             "cm": 1e12 * c_m * path_response(1e5, tau_ota, tau_copy, rx).real}
    found["margin"] = 180.0
    if abs(loop(1e5)) > 1:
        found["margin"] = 180 + lag(brentq(lambda frequency: abs(loop(frequency)) - 1, 1e5, 2e9, xtol=1e-3))
    found["gain"] = -20 * math.log10(abs(loop(brentq(lambda frequency: lag(frequency) + 180, 1e5, 2e9, xtol=1e-3))))
    return found


def test_ideal_cells_against_hand_values(tmp_path):
    """G of 600 uS exp(6 (vb - vb0)) behind 5 ns, r_x of 100 Ohm with 10 pF of C1, and copies behind 3 ns (wn) and
    1 ns (wp), with R_el of 4 kOhm and C_P of 40 pF."""
    found, _ = ideal(tmp_path, ".param g0=600u s=6 tau=5n tau_n=3n tau_p=1n rx=100 r_el=4000 c1=10p c_p=40p")
    assert (found["r_el_ohm"], found["c1_pf"], found["cp_pf"]) == (4000, 10, 40)
    for side, tau_copy in (("a", 3e-9), ("b", 1e-9)):
        assert found[f"cfixed_{side}_pf"] == pytest.approx(40, rel=1e-5)
        for edge, sign in (("upper", 1), ("lower", -1)):
            c_m = 600e-6 * math.exp(sign * 0.6) * 4000 * 10e-12
            hand = hand_figures(c_m, 40e-12, 5e-9, tau_copy, 100)
            pinch = f"pinch_{side}_pct" if edge == "upper" else f"pinch_{side}_lower_pct"
            assert found[pinch] == pytest.approx(hand["pinch"], rel=1e-4)
            assert found[f"cm_{side}_{edge}_pf"] == pytest.approx(hand["cm"], rel=1e-5)
            assert found[f"margin_{side}_{edge}_deg"] == pytest.approx(hand["margin"], abs=0.05)
            assert found[f"gain_{side}_{edge}_db"] == pytest.approx(hand["gain"], abs=0.02)
        assert found[f"margin_{side}_deg"] == min(found[f"margin_{side}_upper_deg"], found[f"margin_{side}_lower_deg"])
        assert found[f"gain_{side}_db"] == min(found[f"gain_{side}_upper_db"], found[f"gain_{side}_lower_db"])
    assert found["margin_a_upper_deg"] < found["margin_b_upper_deg"] < 180
    assert found["margin_a_lower_deg"] == 180


def test_elements_come_from_the_sizer(tmp_path):
    found, _ = ideal(tmp_path, ".param g0=600u")
    values = dict(re.findall(r"(\w+)=(\S+)", PORT_PARAMETERS.read_text()))
    assert found["r_el_ohm"] == pytest.approx(float(values["r_el"]), rel=1e-6)
    assert found["c1_pf"] == pytest.approx(1e12 * float(values["c1"]), rel=1e-6)
    assert found["cp_pf"] == pytest.approx(1e12 * float(values["c_p"]), rel=1e-6)


def test_wn_copy_of_the_wrong_sense_fails_side_a(tmp_path):
    found, printed = ideal(tmp_path, ".param g0=600u tau=5n tau_n=3n tau_p=1n gain_n=-1")
    assert found["cm_a_upper_pf"] < 0 and found["cm_a_lower_pf"] < 0
    assert found["pinch_a_pct"] < 0 and found["pinch_a_lower_pct"] < 0
    assert found["margin_a_deg"] == port.FAILED_MARGIN and found["gain_a_db"] == port.FAILED_GAIN
    assert "side a, upper edge: C_M is" in printed
    assert found["cm_b_upper_pf"] > 0 and found["pinch_b_pct"] > 0 and found["margin_b_deg"] > MARGIN_ROW


# EXTRACTED CELLS AT SS, 3.6 V, -40 C
RESCAP = "res_high__cap_high"
POINT = ".param vdd=3.6\n.temp -40"
# The sizer's elements at 2d689d5, where the port loop was measured at 17 degrees on A; pinned, so that the comparison
# keeps that loop whatever C_P the sizer chooses next.
PINNED = ".param r_el=5000 c1=1e-11 c_p=4.281e-11"
# A has no DC path under a current drive. 100 H to VREF gives it one in both runs, 1.6 nS at 1 MHz against the port's
# 0.6 mS, and holds it at VREF against the wn copy's offset.
HOLD = "Lhold a vref 100"


def models():
    """The kit's ss section with high resistors and capacitors, as sign-off's ss corner takes it."""
    combined = Kit().models.parent
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {combined}/continuous/{part}.spice" for part in
              ("parameters_fet_ss", "parameters_res_high", "parameters_cap_high", "models_global", "models_fet",
               "models_resistors", "models_capacitors")]
    lines += [f".include {combined}/corners/ss.spice", f".include {combined}/rescap/{RESCAP}.spice",
              f".include {combined}/rescap/{RESCAP}__lin.spice"]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """The OTA and the conveyor extracted from build/gds by sign-off, about 5 s."""
    layouts = [ROOT / f"build/gds/{cell}.gds" for cell in ("ota", "conveyor")]
    if missing := [path.name for path in layouts if not path.is_file()]:
        pytest.fail(f"build/gds lacks {', '.join(missing)}; run make layout")
    folder = tmp_path_factory.mktemp("extracted")
    command = ["signoff", "extract", "signoff/memcap.toml", "ota", "conveyor", "-j", "1"]
    done = subprocess.run(command + ["--out", str(folder / "log"), "--to", str(folder)], cwd=ROOT, capture_output=True, text=True,
                          timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return "\n".join((folder / f"{cell}.spice").read_text() for cell in ("ota", "conveyor"))


@pytest.fixture
def pinned(tmp_path):
    path = tmp_path / "pinned.param"
    path.write_text(PINNED + "\n")
    return path


TRANSIENT = """* port pinch by transient
{models}
{cells}
.temp -40
.param vdd=3.6 vref={{vdd/2}}
.include {parameters}
.param current={current!r}
.option reltol=1e-5 abstol=1e-14 gminsteps=0
.nodeset v(x)={{vref}}
Vdd vdd 0 {{vdd}}
Vref vref 0 {{vref}}
Iibota 0 ibota 10u
Iibconveyor 0 ibconveyor 10u
{hold}
Vb b 0 {{vref}}
Cp a b {{c_p}}
Vvb vb mid 0
Evb mid 0 vb0 0 1
Xota a b z vb vb0 vbl vbh ibota vdd 0 ota
Rel z vref {{r_el}}
C1 x 0 {{c1}}
Xconveyor z x b a ibconveyor vdd 0 conveyor
* The drive rises over its first cycle by a raised cosine, which leaves the charge at exactly zero from the second cycle
* on. A step of the drive at zero time stalls the first time steps at some amplitudes.
Bdrive 0 a I = current * cos(2 * pi * 1e6 * time) * (time < 1e-6 ? (1 - cos(pi * time / 1e-6)) / 2 : 1)
.control
op
let upper = v(vbh) - v(vb0)
alter vvb dc = $&upper
tran 1n 3u 0 1n
let vab = v(a) - v(b)
meas tran first find vab at=2u
meas tran second find vab at=2.5u
meas tran top max vab from=2u to=3u
meas tran bottom min vab from=2u to=3u
let tran_pinch_pct = 100 * abs(first - second) / (top - bottom)
let peak_mv = 1000 * (top - bottom) / 2
print tran_pinch_pct peak_mv
.endc
.end
"""


def test_ac_pinch_against_transient(tmp_path, extracted, pinned):
    """The pinch of side a at the upper edge against I cos(2 pi f t) into A at 1 MHz, with a 1 ns step limit. The
    transient takes the odd part at the zero crossings of the charge in the third cycle, (v(2 us) - v(2.5 us)) / 2,
    over half the peak to peak, so any offset of v_AB drops out."""
    found, _ = run(tmp_path / "ac", extracted, f"{POINT}\n{HOLD}", models(), pinned)
    assert found["cm_a_upper_pf"] > 0 and found["cm_b_upper_pf"] > 0

    # About 10 mV peak at A
    frequency, admittance, _ = port.sweep(tmp_path / "ac", "a", "upper")
    current = 0.01 * 2 * math.pi * 1e6 * abs(port.at(frequency, admittance, 1e6))

    folder = tmp_path / "transient"
    folder.mkdir()
    deck = TRANSIENT.format(models=models(), cells=extracted, parameters=pinned, current=current, hold=HOLD)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    transient = spice.printed(done.stdout)
    assert "tran_pinch_pct" in transient, done.stdout[-2000:]
    assert transient["peak_mv"] == pytest.approx(10, rel=0.2)
    assert transient["tran_pinch_pct"] == pytest.approx(found["pinch_a_pct"], rel=0.1)


def test_c_p_of_20_pf_is_unstable_on_side_a(tmp_path, extracted, pinned):
    """20 pF oscillated at 13.9 MHz in a transient on the extracted cells at this point."""
    found, _ = run(tmp_path / "ac", extracted, f"{POINT}\n.param c_p=20p", models(), pinned)
    assert found["cp_pf"] == pytest.approx(20, rel=1e-6)
    assert found["margin_a_deg"] < 0
