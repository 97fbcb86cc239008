import math

import numpy as np
import pytest

from filmek import spice
from filmek.size import loop

C_M = 20e-12
CONSTANTS = {"a": 2e-9, "b": 2e-9, "c": 0.3e-9, "r_el_c_z": 0.5e-9}  # s
PATH = loop.Path(C_M, CONSTANTS["r_el_c_z"], loop.mirrors((CONSTANTS["a"], CONSTANTS["b"], CONSTANTS["c"])), lambda frequency: (1, 1))

# Every section is a buffered 1 kOhm RC, so each capacitor is its time constant over 1 kOhm.
DECK = """* port loop of the pole model
.param c_m={c_m!r} c_fixed={c_fixed!r} a={a!r} b={b!r} c={c!r} r_el_c_z={r_el_c_z!r}
Vport port 0 dc 0 ac 1

* C_A + C_P
Vfixed port fixed 0
Cfixed fixed 0 {{c_fixed}}

* OTA TERM
* half through the pole a, half through b and c
Ea a_in 0 port 0 1
Ra a_in a_out 1k
Ca a_out 0 {{a / 1k}}
Eb b_in 0 port 0 1
Rb b_in b_out 1k
Cb b_out 0 {{b / 1k}}
Ec c_in 0 b_out 0 1
Rc c_in c_out 1k
Cc c_out 0 {{c / 1k}}
Ehalf half 0 a_out 0 0.5
Eota ota half c_out 0 0.5

* R_EL C_Z POLE
Rz ota h 1k
Cz h 0 {{r_el_c_z / 1k}}

* C_M H(S) INTO THE PORT
Em m 0 h 0 1
Vm m mc 0
Cm mc 0 {{c_m}}
Vemulated port emulated 0
Femulated emulated 0 Vm 1

.control
ac lin 1 {frequency!r} {frequency!r}
let admittance_re = -real(i(vport))
let admittance_im = -imag(i(vport))
print admittance_re admittance_im

* The loop is the emulated branch's current over the fixed one's.
ac dec 100 1k 10g
let loop = i(vemulated) / i(vfixed)
let loop_re = real(loop)
let loop_im = imag(loop)
set wr_singlescale
wrdata loop.txt loop_re loop_im
.endc
.end
"""


def crossing_margin(frequencies, gains):
    """Phase margin at the first unity crossing of a swept loop, its phase unwrapped from the bottom of the sweep."""
    magnitude = np.abs(gains)
    assert magnitude[0] > 1 and magnitude[-1] < 1, "the sweep must hold the crossing"
    index = int(np.flatnonzero(magnitude <= 1)[0])
    phase = np.unwrap(np.angle(gains))
    fraction = math.log(magnitude[index - 1]) / math.log(magnitude[index - 1] / magnitude[index])
    return 180 + math.degrees(phase[index - 1] + fraction * (phase[index] - phase[index - 1]))


def measure(folder, c_fixed, **changed):
    """The pinch at 1 MHz and the phase margin of the port built from ideal elements in ngspice."""
    values = {"c_m": C_M, "c_fixed": c_fixed, **CONSTANTS, **changed}
    printed = spice.printed(spice.run(DECK.format(frequency=loop.FREQUENCY, **values), folder))
    admittance = printed["admittance_re"] + 1j * printed["admittance_im"]
    c_port = admittance / (2j * math.pi * loop.FREQUENCY)
    data = np.loadtxt(folder / "loop.txt")
    return abs(math.sin(np.angle(c_port))), crossing_margin(data[:, 0], data[:, 1] + 1j * data[:, 2])


# MODEL AGAINST NGSPICE
@pytest.mark.parametrize("c_fixed", [8e-12, 3e-12])
def test_pole_model_against_ngspice(tmp_path, c_fixed):
    # About 83 degrees of margin with 8 pF and 44 degrees with 3 pF.
    pinch, margin = measure(tmp_path, c_fixed)
    assert loop.pinch(PATH, c_fixed) == pytest.approx(pinch, rel=0.02)
    assert loop.phase_margin(PATH, c_fixed) == pytest.approx(margin, abs=1)


# PLANTED FACTOR OF TWO
@pytest.mark.parametrize("constant", list(CONSTANTS))
def test_doubled_time_constant_is_caught(tmp_path, constant):
    # The lightest of these, c doubled, moves the pinch by 5.7%.
    pinch, _ = measure(tmp_path, 8e-12, **{constant: 2 * CONSTANTS[constant]})
    assert abs(pinch / loop.pinch(PATH, 8e-12) - 1) > 0.02
