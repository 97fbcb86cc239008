"""The pinch at 1 MHz with a feedforward capacitor C_ff from p to z (and its twin from n to c), with and without the
load that C_ff puts on z through R_el.

The poles are those of the architecture's case (Port loop stability): r_x C1 of 2 ns, R_el C_z of 0.5 ns, the
conveyor's mirrors at 0.3 ns, the OTA at 1.28 and 2.93 ns with G of 614 and 170 uS, C_M of 25.6 pF at the upper
edge and 3.6 times less at the lower, C_P of 10 pF and C_A of 0.5 pF, with R_el at 5 kOhm.

    python3 doc/studies/ota_feedforward.py
"""
import cmath
import math

FREQUENCY = 1e6  # Hz
R_EL = 5e3  # Ohm, the top of its range
C_P, C_A = 10e-12, 0.5e-12  # F
FIXED = {"r_x C1": 2e-9, "R_el C_z": 0.5e-9, "mirrors": 0.3e-9}  # s
EDGES = {"upper": (25.6e-12, 614e-6, 1.28e-9), "lower": (25.6e-12 / 3.6, 170e-6, 2.93e-9)}  # C_M, G, OTA delay


def pinch(c_m, g, tau, c_ff, loaded):
    """100 |sin(arg C_port)|, C_port = C_A + C_P + C_M H, with H the OTA's pole and zero, the z node's pole and the
    conveyor's; loaded adds R_el C_ff to the z node and the current that C_ff carries from the port into z."""
    s = 2j * math.pi * FREQUENCY
    ota = 1 / (1 + s * tau) + s * c_ff / g
    z = 1 / (1 + s * (FIXED["R_el C_z"] + (R_EL * c_ff if loaded else 0.0)))
    path = ota * z / (1 + s * FIXED["r_x C1"]) / (1 + s * FIXED["mirrors"])
    port = C_A + C_P + c_m * path
    if loaded:
        port += c_ff * (1 - g * R_EL * ota * z)  # s C_ff (v_A - v_z), v_z = G R_el (OTA and z) v_AB
    return 100 * abs(math.sin(cmath.phase(port)))


def main():
    print("| C_ff (pF) | Pinch, upper edge, z not loaded | Loaded | Pinch, lower edge, not loaded | Loaded |")
    print("|---|---|---|---|---|")
    for c_ff in (0.0, 0.5e-12, 0.7e-12):
        cells = [f"{pinch(*EDGES[edge], c_ff, loaded):.2f}%" for edge in ("upper", "lower") for loaded in (False, True)]
        print(f"| {1e12 * c_ff:g} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
