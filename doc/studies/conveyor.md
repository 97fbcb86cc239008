# Conveyor study

The conveyor has to do three things that pull against each other: copy the x current to wp within 1% with a spread under 0.9%, hold the delay from z to the current in C1 to about 1 ns (r_x of 100 Ohm with 10 pF), and stay inside the supply row of the emulator. This note records how the present sizes were reached and where they fall short. The datasheet beside it gives the signed-off figures.

## Loop

x is loaded by 10 pF, so the follower cannot be a plain source follower: r_x C1 of 1 ns needs an effective transconductance of 10 mS. We close a loop with two integrators instead, node a (the error amplifier's output) and C1 itself. At 1 MHz the closed-loop error of such a loop is mostly a gain error, and its phase lag is set by the phase lead of the stabilising zero divided by the loop gain. The zero comes from RZ in series with the gate capacitor MCC.

The large, slow PMOS output devices hang on node a, and with RZ they form a pole near the crossover. That pole limits both the crossover (5 to 10 MHz) and the damping. It is the reason for the missed r_x and peaking budgets. Halving the wn copy MPC, shortening RZ from 3.5 to 3.0 um and raising MCC from 10 to 11 units brought the worst peak from 1.86 to 1.53 for 4% more r_x (sign-off runs of commits 48f5617 and 3bf0296).

## Matching against length

The spread of alpha_p is set by the MPX/MPW pair. In the kit's mismatch models it depended on L far more than on area. These are exploratory ngspice runs of the schematic, 16 samples at tt, 3.3 V, 27 C, with 4 units a device; they were not kept.

| MPX/MPW unit | Gate area a device | sigma(alpha_p) |
|---|---|---|
| 8/1 um | 32 um2 | 5.1% |
| 8/2 um | 64 um2 | 2.2% |
| 4/3 um | 48 um2 | 1.2% |
| 4/4 um | 64 um2 | 0.86% |

We took 4/4 um. It meets the 0.9% budget (0.44% over the 40 signed-off samples), and it makes node a slow. At 4/3 um the same runs gave r_x about 15% lower at the same damping.

## A second attempt at r_x

A class-AB variant was also tried. In it, MNX/MNW are driven from node a through a PMOS accumulation capacitor, the PMOS outputs sit behind RZ, and the error amplifier is cascoded (45 devices, 135 to 155 uA).

- On the schematic, exploratory runs gave r_x of 50 to 132 Ohm over the 45 points, with sigma(alpha_p) of 0.7%.
- After layout and extraction, in a working copy that was not committed, r_x was 55 to 193 Ohm, but the peak of |v_x/v_z| rose to 1.6 to 2.2. This was because of the wiring capacitance on nodes a, b and the mirror node (about 100 to 180 fF each).
- ngspice also found a false operating point (node r far above VDD) at one of the 45 points, even with source stepping.

We kept the simpler cell. The class-AB drive is the most promising route to the r_x budget, once the tiler places rows by connectivity, which would shorten those nets.

## Crossings

The CI corners pair slow transistors with high passives and fast ones with low passives. signoff/crossings.toml adds the other two pairings, at 3.0 and 3.6 V and -40 and 125 C. `signoff sim signoff/crossings.toml tracking` on commit 3bf0296 (extracted netlist) gave:

| Figure | Range over 12 points | Worst |
|---|---|---|
| alpha_p | 1.0128 to 1.0177 | ss with low passives, 125 C, 3.0 V |
| alpha_n | 1.0158 to 1.0233 | ff with high passives, 125 C, 3.0 V |
| r_x | 238 to 561 Ohm | ff with high passives, 125 C, 3.0 V |

The slow-and-cold and fast-and-hot-at-low-supply crossings are already among CI's 45 points. Nothing failed at the crossings that passes in CI.

## Start-up and operating point

From a 10 us supply ramp, x settles to within 3.7 mV of VREF at every corner and supply and temperature extreme (the powerup bench, 20 points in CI). In a DC operating point, gmin stepping sometimes lands on a false state of the loop for a few mismatch samples. The tracking bench therefore finds its operating point by source stepping from x at VREF. It moves the port voltages with alter, so each point starts from the last.

## Open

- r_x (586 Ohm worst) and the follower's peaking (1.53 worst, at ss, -40 C, 3.6 V) must come down before the pinch and ringing rows of the emulator can be met.
- The wp offset over mismatch (up to 711 nA) and the systematic wn offset (up to 356 nA) are left to the I_off servo that the second review of the plan asks for. It must null both outputs.
