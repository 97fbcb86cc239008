# Conveyor study

The conveyor has to do three things that pull against each other: copy the x current to wp within 1% with a spread under 0.9%, hold the delay from z to the current in C1 to about 1 ns (r_x of 100 Ohm with 10 pF), and stay inside the supply row of the emulator. This note records how the present sizes were reached and where they fall short. The conveyor datasheet gives the figures of the latest sign-off run.

## Loop

x is loaded by 10 pF, so the follower cannot be a plain source follower: r_x C1 of 1 ns needs an effective transconductance of 10 mS. We close a loop with two integrators instead, node a (the error amplifier's output) and C1 itself. At 1 MHz the closed-loop error of such a loop is mostly a gain error, and its phase lag is set by the phase lead of the stabilising zero divided by the loop gain. The zero comes from RZ in series with the gate capacitor MCC.

The large, slow PMOS output devices hang on node a, and with RZ they form a pole near the crossover. That pole limits both the crossover and the damping. It is the reason for the missed r_x and peaking budgets. Halving the wn copy MPC, shortening RZ from 3.5 to 3.0 um and raising MCC from 10 to 11 units brought the worst peak from 1.86 to 1.53 for 4% more r_x (562 to 586 Ohm). The figures are from the tracking runs of commit 48f5617 (doc/runs/tracking-48f5617.csv) and the sign-off run of commit 705aedf, which has the sizes of the change. The bench of 48f5617 read the peak on its coarse sweep only, so its 1.86 may read slightly low.

## Matching against length

The spread of alpha_p is set by the MPX/MPW pair. In the kit's mismatch models it depends on L far more than on area. doc/studies/conveyor_matching.sh changes only the unit of the pout row (MPX, MPW and MPC, 4 units a device for MPX and MPW), rewrites the netlist and runs the tracking bench on the schematic over 40 mismatch samples at tt, 3.3 V, 27 C, and once without mismatch for r_x and peaking. The run of commit 705aedf gave these figures (doc/runs/conveyor_matching-705aedf.csv).

| pout unit | Gate area a device | sigma(alpha_p) | r_x at 1 MHz | Peak of \|v_x/v_z\| |
|---|---|---|---|---|
| 8/1 um | 32 um2 | 2.96% | 125 Ohm | 1.25 |
| 8/2 um | 64 um2 | 1.27% | 174 Ohm | 1.32 |
| 4/3 um | 48 um2 | 0.69% | 291 Ohm | 1.20 |
| 4/4 um | 64 um2 | 0.49% | 337 Ohm | 1.25 |

sigma(alpha_p) is the spread of the least alpha_p from 1 kHz to 1 MHz over the 40 samples. The greatest alpha_p spreads the same to within 0.01%. The figures are on the schematic, so they read a little above the extracted cell's 0.44%.

We took 4/4 um. It meets the 0.9% budget with margin, and it has the least spread of the four for its gate area. It also makes node a slow. At 4/3 um r_x is 14% lower, and the peak is lower too, but sigma(alpha_p) is 0.69%, which leaves little margin under the budget once the extracted wiring is added. MPC moves with the row, so the r_x and peak columns also carry the change of the wn copy's load on node a.

An earlier set of exploratory runs (16 samples, not kept) had given about 1.7 times these spreads at every size. Those figures are withdrawn.

## A second attempt at r_x

A class-AB variant was also tried. In it, MNX/MNW are driven from node a through a PMOS accumulation capacitor, the PMOS outputs sit behind RZ, and the error amplifier is cascoded (45 devices, 135 to 155 uA).

- On the schematic, exploratory runs gave r_x of 50 to 132 Ohm over the 45 points, with sigma(alpha_p) of 0.7%.
- After layout and extraction, in a working copy that was not committed, r_x was 55 to 193 Ohm, but the peak of |v_x/v_z| rose to 1.6 to 2.2. This was because of the wiring capacitance on nodes a, b and the mirror node (about 100 to 180 fF each).
- ngspice also found a false operating point (node r far above VDD) at one of the 45 points, even with source stepping.

Neither the variant nor these runs were kept, so its figures cannot be reproduced from the repository. They stand here as the record of the first attempt at the r_x budget.

We kept the simpler cell. The tiler now places rows by connectivity, which shortens the follower's gate node and x to about a fifth of their earlier spine length, so the class-AB drive can be tried again on the new placement.

## Sized by FILMEK

The conveyor is now sized by the sizer's conveyor stage (filmek/size/conveyor.py), and its sizes are no longer carried unchanged from targets.toml. The stage finds the operating point of every branch from the tables, builds the small-signal network of all devices with the wiring of the tiler's plan at 0.1 fF/um, and solves it for r_x, the lag of v_x behind v_z at 1 MHz, the peak of |v_x/v_z| from 1 kHz to 1 GHz, the error and delay of each copy, and the supply. sigma(alpha_p) comes from the mismatch fit, with each output device's small-signal gm moving by dbeta/beta - (dgm/dVGS)/gm dVT.

Against ngspice on the schematic, the network gave r_x within 1 to 6%, the peak within 2% and alpha_p at 1 MHz within 0.03% at five points (ss, 3.0 V, 125 C; ss, 3.6 V, -40 C; ff at both; tt), and sigma(alpha_p) of 0.47%, 0.68% and 1.29% for the 4/4, 4/3 and 8/2 rows of the matching run above (0.49%, 0.69% and 1.27% measured).

The topology keeps the two-stage follower and gains three changes. The wn output is cascoded (MNNC, MPNC), MND has a cascode of its own (MNDC) so that it stands at MNN's drain voltage, and the cascode bias diodes are 4/8 um units, which the tables cover, in place of the 1 um wide ones. The sizer searches the output row's length and units, the error amplifier's pair and tail, RZ and MCC, and takes the least lag that meets the peak, copy delay, sigma(alpha_p) and supply budgets at the slow and fast corners at the extreme supplies and temperatures, then checks it at all 45 points. The network holds 0.2 fF/um of routed metal and 2 fF of diffusion on each drain and source of a unit finger, which the tables leave out. Both come from the extraction of commit 9474eff, whose nets carried 0.17 to 0.29 fF/um; with them the model gave that extraction's peak, 1.414 against 1.409, and its r_x, 657 against 676 Ohm.

## Attempts at the delay budget

| Attempt | What was tried | Best worst r_x with the peak within 1.3 | Why it stopped |
|---|---|---|---|
| 1 | class-AB drive of MNX/MNW through a coupling capacitor (first round, figures above) | 55 to 193 Ohm extracted | peak 1.6 to 2.2 from 100 to 180 fF on the inner nodes |
| 2 | class-A resize on the schematic outside the project (architecture, Budgets) | 70 to 172 Ohm | sigma(alpha_p) 0.78% and alpha_p 1.024 at 1 kHz; not reproduced here |
| 3 | the conveyor model over 108 class-A combinations (output row of 2, 4 or 6 units at L = 2, 3 and 4 um, 10 and 20 uA branches, pair 8 or 16, tail 60 to 100 uA), those within sigma(alpha_p) and the supply each with RZ of 1.5 to 6 um and MCC of 4 to 14 units, predicted at the four hard points | 404 Ohm (lag 4.2 ns) at 20 uA, with a copy error of 5.5% at 1 kHz; 642 Ohm at 10 uA | the peak at ff, 3.0 V, 125 C |
| 4 | RZ replaced by a triode PMOS whose gate sits one diode drop below a replica of node a, so that its resistance tracks 1/gm of a 4/8 um PMOS at 5 uA (schematic, outside the sizer, seven points, output row 4 x 4/3 um) | 193 to 624 Ohm with MCC 11, peak up to 1.53 at sf, 3.0 V, 125 C; 247 to 443 Ohm at four times the resistance, with peaks of 3 to 5.6 | the larger resistance puts its pole with node a's gates below the crossover, and the slow PMOS corner moves the resistor the wrong way |
| 3, first build | the sizer's own candidates (targets.toml) with 0.1 fF/um of wiring and no diffusion capacitance, checked at all 45 points and extracted (sign-off run of commit 9474eff) | 676 Ohm extracted (656 predicted), lag 4.53%, peak 1.41 at ss, -40 C, 3.6 V (1.258 predicted) | the peak read 0.15 higher extracted than predicted |
| 3, as built | the same search with the wiring and diffusion taken from that extraction (0.2 fF/um, 2 fF a unit finger terminal), pair of 8 units in place of 16 (sign-off run of commit 2b846b8) | 832 Ohm extracted (812 predicted), lag 5.65%, peak 1.299 at ff, 125 C, 3.0 V (1.297 predicted) | the peak at ff, 3.0 V, 125 C |

The search shows why the class-A follower stops. Its loop has two integrators, node a with MCC and x with C1, and the zero of RZ. The peak of such a loop is set by the ratio of its unity-gain frequency to the zero, RZ sqrt(gm1 gm_o MCC/C1), and that ratio is least where the transconductances are least and RZ is lowest, at ff with low passives at 125 C. r_x is highest where the transconductances are least, at ss, 3.0 V, 125 C. The xhigh poly resistor has almost no temperature coefficient (3.44 to 3.47 kOhm a 0.5 um unit from -40 to 125 C), while gm1 gm_o falls by about 2.5 times from -40 to 125 C, so one RZ cannot hold the peak at the hot corner and a low r_x at the same time. The zero resistor that tracks 1/gm (attempt 4) did not help, so the class-AB drive on the tiler's connectivity placement is the next attempt. The r_x and lag rows stay in pending with their best figures.

## Crossings

The CI corners pair slow transistors with high passives and fast ones with low passives. signoff/crossings.toml adds the other two pairings, at 3.0 and 3.6 V and -40 and 125 C. `signoff sim signoff/crossings.toml tracking` on commit 2b846b8 (extracted netlist) gave these figures (doc/runs/crossings-2b846b8.csv; the run of commit 705aedf on the earlier sizes is kept in doc/runs/crossings-705aedf.csv).

| Figure | Range over 12 points | Worst |
|---|---|---|
| alpha_p | 1.0078 to 1.0164 | ss with low passives, 125 C, 3.0 V |
| alpha_n | 0.9966 to 1.0100 | ff with high passives, 125 C, 3.0 V |
| phase of either copy | 5.30 to 7.25 degrees | ss with low passives, 125 C, 3.0 V |
| r_x | 348 to 795 Ohm | ff with high passives, 125 C, 3.0 V |
| peak of \|v_x/v_z\| | 1.190 to 1.315 | ss with low passives, 125 C, 3.0 V |

The peak misses 1.3 at ss with low passives and 125 C, by 0.015 at 3.0 V and 0.007 at 3.6 V. It is the case the loop analysis above predicts, the least transconductance with the lowest RZ, and the sizer does not judge it because its points pair the passives with the transistors as CI does. It is listed under filmek:crossings in signoff/pending. Every other figure that CI holds is met at the crossings.

## Start-up and operating point

From a 10 us supply ramp, x settles to within 3.7 mV of VREF at every corner and supply and temperature extreme (the powerup bench, 20 points in CI, sign-off run of commit 705aedf). In a DC operating point, gmin stepping sometimes lands on a false state of the loop (node r far above VDD, a below VSS) for a few mismatch samples. The tracking bench therefore turns gmin stepping off and sets a nodeset of x at VREF. ngspice first tries Newton's iteration from there, and falls back on source stepping where that does not converge. In the sign-off run of commit 705aedf the fallback was taken in 58 of the 97 tracking runs. Each AC analysis solves its operating point afresh, including those after the port voltages are moved with alter.

## Open

- r_x (832 Ohm worst) and the lag (5.65% worst) must come down before the pinch row of the emulator can be met. Both are binding rows of the conveyor and stand in signoff/pending.
- The peak is within 1.3 at all 45 points with a margin of 0.001, and misses it by 0.015 at the crossing of ss with low passives.
- The systematic alpha_p error is 1.72%, against the plan's 1% budget, from the capacitance at x outside C1 that MPW copies. The alpha_p rows hold with 3.3% to spare.
- The wp and wn offsets at rest are left to the offset servo, which must null both outputs. Over 200 mismatch samples of the earlier sizes they reached 756 nA and 1338 nA (conveyor datasheet, Stretch rows and budgets). The wn offset is 122 to 397 nA even without mismatch, and the cascode on the wn output did not lower it.
- alpha_p leaves 0.95 to 1.05 below 316 to 501 Hz, against a goal of 100 Hz, because of the conductance left at x.
- sigma(alpha_n) is 1.00% over the 40 samples of the sign-off run of commit 2b846b8 (1.02% over 200 samples of the earlier sizes), so the wn copy's mirrors need more area or a lower gm/ID.
