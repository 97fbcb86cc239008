# Port-loop study

The emulator returns a current through a copy of the conveyor's output, so its port is a loop around its own capacitance. Driven by a current at A, the port's poles are the roots of C_A + C_P + C_M H(s) = 0, where H is the emulated path through the OTA, R_el C_z, the follower and the copy on the driven terminal. With wn on A and wp on B, a drive at A returns its current through wn, with its turned mirror, and a drive at B through wp. Every figure below is therefore taken for both sides.

We hold two views of this loop against each other: the sizer's pole model, solved from the tables on the OTA's and the conveyor's small-signal networks with the tiler's wiring, and the port bench on the extracted cells. Both take R_el, C1 and C_P as ideal elements at the sizer's values (5 kOhm, 10 pF and C_P from designs/memcap/port.param) until the rel cell and the MIM arrays are built.

## The port bench

The bench joins the extracted OTA and conveyor as the top cell will (p = A, n = B, wn on A, wp on B), ties vb to the OTA's own vbh or vbl, and drives an AC voltage at A with B at VREF (side a) and at B with A at VREF (side b), from 100 kHz to 2 GHz at 50 points a decade. A 0 V source in series with the driven terminal's copy senses the emulated current, so the loop gain is read directly as L = i_emulated/i_fixed, with i_fixed the rest of the driven terminal's current (C_P, the OTA's input and the wiring).

| Figure | Definition | Row |
|---|---|---|
| pinch_a_pct, pinch_b_pct | 100 \|Re Y\|/\|Y\| at 1 MHz, upper edge | port_ac_pinch_a_pct, port_ac_pinch_b_pct, at most 1.5% |
| margin_a_deg, margin_b_deg | least of 180 - \|phase of L\| over every crossing of \|L\| = 1, both edges; 180 without a crossing | port_ac_margin_a_deg, port_ac_margin_b_deg, at least 45 degrees |
| gain_a_db, gain_b_db | least -20 log10 \|L\| over every crossing of the negative real axis, both edges | port_ac_gain_a_db, port_ac_gain_b_db, at least 6 dB |
| cm_*_pf | C_M = Im(i_emulated/v)/ω at 100 kHz, each side and edge | printed |
| cfixed_a_pf | Im(i_fixed/v)/ω at 1 MHz, C_A + C_P | printed |

The phase is unwrapped from the bottom of the sweep. A C_M of the wrong sign, a gain still above one at 2 GHz and a phase that never reaches -180 degrees inside the band each fail their rows with a plain line that says why. One run of the deck and its post script takes 8 to 9 s on one core.

Two second simulations back the bench at ss, 3.6 V, -40 C, A driven, upper edge, on the extracted cells. In the bench's unit test, a transient with a 1 MHz sine current into A gives a pinch of 4.70% against the AC figure of 4.77% at 42.81 pF, and the same test run once outside the suite at 168.1 pF gave 2.04% against 2.06%. With 20 pF the bench reads a margin of -38 degrees on A, and that C_P oscillated at 13.9 MHz in a transient.

## The model against the bench

The model now drives each side through its own copy. At the chosen C_P of 168.1 pF, over all 45 points of the sign-off run of 719f347 (doc/runs/port_loop-81b10a3.csv):

| Figure | Model less bench |
|---|---|
| pinch, side a, upper edge | +0.03 to +0.09 points |
| pinch, side b, upper edge | +0.02 to +0.07 points |
| pinch, either side, lower edge | -0.002 to +0.03 points |
| C_M, either side and edge | -1.1 to +1.3% |

The margins are harder. Near the C_P that the phase margin needs, the unit-gain crossing sits where |L| barely reaches one, and there the model is optimistic. At ss, 3.6 V, -40 C, upper edge (doc/runs/port_sweep-18fd5e6.csv):

| C_P | Pinch a, model / bench | Margin a, model / bench | Gain a, model / bench | Margin b, model / bench | Gain b, model / bench |
|---|---|---|---|---|---|
| 20 pF | 6.35 / 6.26% | -33.8 / -38.1 deg | -4.3 / -4.9 dB | 0.4 / -1.4 deg | 0.1 / -0.3 dB |
| 42.81 pF | 4.85 / 4.77% | 25.0 / 17.2 deg | 2.2 / 1.6 dB | 45.0 / 40.7 deg | 6.6 / 6.3 dB |
| 52.29 pF | 4.42 / 4.34% | 55.1 / 43.1 deg | 3.9 / 3.3 dB | 65.4 / 59.2 deg | 8.3 / 8.0 dB |
| 60 pF | 4.12 / 4.04% | 180 / 82.0 deg | 5.1 / 4.5 dB | 90.9 / 79.5 deg | 9.5 / 9.2 dB |
| 80 pF | 3.50 / 3.44% | 180 / 180 deg | 7.6 / 7.0 dB | 180 / 180 deg | 12.0 / 11.7 dB |
| 168.1 pF | 2.11 / 2.07% | 180 / 180 deg | 14.0 / 13.4 dB | 180 / 180 deg | 18.4 / 18.1 dB |

The bench's loop gain near 15 to 20 MHz is about 0.6 dB above the model's, which moves the crossing and the margin far more than it moves the pinch. The model's error was measured once on side a at the C_P that the phase margin then needed, 49.59 pF: 45.0 degrees modelled against 34.9 measured (doc/runs/port_margin-b927a8d.csv). targets.toml carries that 10.12 degrees as margin_error_deg, so the sizer now asks its model for 55.1 degrees, which takes 52.29 pF. The table shows that even this C_P leaves the bench at 43 degrees on A, because the error grows as |L| flattens near one. A test runs the bench afresh at the measured point and fails if the error has moved by more than 2 degrees. The port bench's own rows, not the model, judge the margin.

## The trade

The sizer takes the least C_P for the phase margin on both sides (52.29 pF) and then, above it, the C_P with the largest least margin of the pinch budget (1.5% on the pole model, both sides, both edges) and the change budget (25% over the whole window from the upper edge at 125 C, (1 - 1/ratio) C_M/C_port, until the pulse-train model replaces it). The model's budgets against C_P (doc/runs/port_trade-719f347.csv, and sizes.toml for the row at 168.1 pF):

| C_P | Pinch a | Pinch b | Margin a | Margin b | Change at 125 C | x at 125 C | x at -40 C |
|---|---|---|---|---|---|---|---|
| 20 pF | 8.67% | 5.22% | -33.8 deg | 0.4 deg | 43.0% | 0.594 | 0.721 |
| 40 pF | 6.36% | 3.80% | 17.5 deg | 39.2 deg | 30.8% | 0.426 | 0.566 |
| 60 pF | 5.02% | 3.00% | 118.7 deg | 90.9 deg | 24.0% | 0.332 | 0.467 |
| 100 pF | 3.53% | 2.11% | 180 deg | 180 deg | 16.6% | 0.230 | 0.345 |
| 168.1 pF | 2.34% | 1.41% | 180 deg | 180 deg | 10.9% | 0.151 to 0.164 | 0.219 to 0.239 |
| 200 pF | 2.03% | 1.22% | 180 deg | 180 deg | 9.4% | 0.130 | 0.209 |

x is C_M/C_port at the upper edge (least at 125 C, greatest at -40 C). The pinch on side a stays over 1.5% up to 200 pF, while the change falls under 25% above about 56 pF, so the pinch and the change collide at every C_P. The trade's best is 168.1 pF, where both miss by 56% of their budgets: a pinch of 2.34% on A at ss, 3.6 V, 125 C and a change of 10.9% at ss, 3.0 V, 125 C. sizes.toml names the collision, and the run goes on with that C_P.

The reason is the lag of the wn copy. Driven at B, through wp, the bench meets the pinch row at every point (0.96 to 1.37%), at C_P where the change is already far too small. The leads that cancel the copies' lag, the wn turn cut at its source and the window's temperature law are the next steps, and the trade is to be run again with each.

## Sign-off figures

Sign-off run of 719f347 (doc/runs/signoff-719f347.csv), extracted cells, C_P of 168.1 pF, 45 points:

| Row | Limit | Extracted | Worst point | Status |
|---|---|---|---|---|
| port_ac_pinch_a_pct | at most 1.5% | 1.87 to 2.30% | ss, 3.6 V, 125 C | missed, pending |
| port_ac_pinch_b_pct | at most 1.5% | 0.96 to 1.37% | ss, 3.6 V, 125 C | met |
| port_ac_margin_a_deg | at least 45 deg | 180 at every point | | met |
| port_ac_margin_b_deg | at least 45 deg | 180 at every point | | met |
| port_ac_gain_a_db | at least 6 dB | 13.4 to 25.0 dB | ss, 3.6 V, -40 C | met |
| port_ac_gain_b_db | at least 6 dB | 18.1 to 30.2 dB | ss, 3.6 V, -40 C | met |

The margins are met only because C_P is large enough that |L| stays under one. At the crossings that CI leaves out (slow transistors with low passives, fast ones with high passives, 3.0 and 3.6 V, -40 and 125 C; doc/runs/crossings_port-81b10a3.csv) the same holds: pinch a 1.92 to 2.26%, pinch b 1.01 to 1.33%, margins 180 degrees and gain margins of at least 12.8 dB.
