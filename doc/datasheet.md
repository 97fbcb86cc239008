# Conveyor datasheet

The conveyor is the second stage of the VDCC. It forces x to follow z and copies the current that it delivers into x to wp (same sense) and to wn (inverted). The ratio of the wp copy is B = 1, and alpha_p = |i_wp / i_x| is the figure that the emulator's charge rests on.

## Design

- **Follower.** An NMOS pair M1/M2 (z against x) with a PMOS mirror load MLA/MLB drives node a. Node a sets the gate of the PMOS output device MPX, which sources into x through the cascode MPXC. MNX is a fixed sink of 10 uA, cascoded by MNXC. The loop has two integrators (node a and the 10 pF at x). RZ in series with the NMOS gate capacitor MCC at node a gives the zero that stabilises it.
- **wp copy.** MPW/MPWC/MNWC/MNW are exact copies of the x devices. MPW shares the gate of MPX, MNW that of MNX, and wp and x rest at the same voltage, so the quiescent wp offset is set by mismatch alone. MPX and MPW are drawn as one common-centroid row of 4 + 4 units at L = 3 um, which the sizer chose for the least lag within the peak and matching budgets (conveyor study, Sized by FILMEK).
- **wn copy.** MPC, half the size of MPX, copies half its current into the diode MND. MNN mirrors it twice over out of wn against the fixed source MPN, so i_wn = -i_x. The half-size copy keeps node a lighter, which helps the damping. MND stands under its own cascode MNDC at MNN's drain voltage, and the wn output is cascoded on both sides (MNNC, MPNC).
- **Cascodes.** Both output stacks are cascoded, because the conductance left at x turns into an error of alpha_p wherever it is not small against the admittance of C1 (63 nS at 1 kHz). With the cascodes alpha_p stays within 0.95 to 1.05 down to 316 to 501 Hz (sign-off run of 2b846b8). pcas and ncas come from the 4/8 um diodes MPR (5 uA) and MNQ (10 uA).
- **Bias.** IBIAS (10 uA) enters the diode MNB, and every NMOS mirror unit (4/2 um) carries 5 uA.

| Branch | Current |
|---|---|
| MNB (IBIAS) | 10 uA, from the IBIAS pin |
| error amplifier tail MT | 80 uA |
| x, wp and the wn source MPN | 10 uA each |
| wn copy MPC into MND | 5 uA |
| wn sink MNN | 10 uA |
| pb and pcas bias | 5 uA each |
| ncas bias | 10 uA |

The sizes are written by the sizer (filmek size), and the device table, written from them, is the document Conveyor devices. The rows are placed by connectivity, so that node a and x run on the shortest spines.

## Ports

| Port | Direction | Description |
|---|---|---|
| z | input | follower input, at VREF with the OTA's output swing on it |
| x | output | follower output; C1 (10 pF) is placed from x to VSS |
| wp | output | copy of the x current, same sense |
| wn | output | copy of the x current, inverted |
| ib | input | 10 uA bias current sunk by the cell |
| VDD | supply | 3.0 to 3.6 V |
| VSS | ground | 0 V and substrate |

## Figures

All figures come from the sign-off run of commit 2b846b8 (`signoff run signoff/memcap.toml`, extracted netlist, parasitic capacitance only, verdict SIGNOFF OPEN). The run covers the 45 points of tt, ss (high R and C), ff (low R and C), sf and fs at 3.0, 3.3 and 3.6 V and -40, 27 and 125 C, and 40 mismatch samples at tt, 3.3 V, 27 C. Its values are kept in doc/runs/signoff-2b846b8.csv. The testbench is benches/tracking.sp. wp is held at VREF and at VREF +/- 0.1 V, with wn opposite. The predicted column is the sizer's (sizes.toml, conveyor.predicted), and tests/test_signed_off.py holds it against the run.

| Figure | Limit | Worst | Predicted | Where | Status |
|---|---|---|---|---|---|
| alpha_p, least, 1 kHz to 1 MHz | at least 0.95 | 1.0077 | | sf, 125 C, 3.6 V | met |
| alpha_p, greatest, 1 kHz to 1 MHz | at most 1.05 | 1.0172 | 1.0191 | fs, -40 C, 3.0 V | met |
| alpha_p, least and greatest, 40 samples | 0.95 to 1.05 | 0.9935 and 1.0290 | | samples 13 and 30 | met |
| sigma(alpha_p), 40 samples | 0.9% (budget) | 0.76% | 0.68% | tt, 3.3 V, 27 C | met |
| systematic alpha_p error | 1% (budget) | 1.72% | 1.91% | fs, -40 C, 3.0 V | missed, reported |
| alpha_n, 1 kHz to 1 MHz (own) | 0.95 to 1.05 | 0.9949 to 1.0103 | | fs, -40 C, 3.0 V and sf, 125 C, 3.0 V | met |
| alpha_n, 40 samples (own) | 0.95 to 1.05 | 0.9788 to 1.0257 | | samples 28 and 24 | met |
| phase of either copy, 1 kHz to 1 MHz (own) | at most 90 degrees | 7.59 degrees | | fs, -40 C, 3.0 V | met |
| r_x at 1 MHz with 10 pF at x (own) | at most 100 Ohm | 317 to 832 Ohm | 311 to 812 Ohm | ss, 125 C, 3.0 V | missed, pending |
| lag of v_x behind v_z at 1 MHz (own) | at most 1.26% (2 ns) | 2.07 to 5.65% | up to 5.51% | ss, 125 C, 3.0 V | missed, pending |
| peak of \|v_x/v_z\|, 1 kHz to 1 GHz (own) | at most 1.3 | 1.179 to 1.299 | up to 1.297 | ff, 125 C, 3.0 V | met |
| supply current from VDD, IBIAS apart | 150 uA (budget) | 130.6 to 134.9 uA | 134.9 uA | sf, 125 C, 3.6 V | met |
| wn offset at rest, no mismatch | 1 nA (stretch) | 122 to 397 nA | 397 nA | fs, -40 C, 3.6 V | missed |
| cell area | none set | 28974 um2 (198.49 x 145.97 um) | | | measured |

Before the sizer took the conveyor, r_x was 215 to 586 Ohm and the peak 1.33 to 1.53 (sign-off run of commit 705aedf, doc/runs/signoff-705aedf.csv), at 126.9 to 130.5 uA and 22233 um2. The first sizing (commit 9474eff, pair of 16 units, doc/runs/signoff-9474eff.csv) reached 257 to 676 Ohm, but its peak was 1.20 to 1.41, above 1.3 at 8 of 45 points, because the sizer's network then held only 0.1 fF/um of wiring and no diffusion capacitance. With 0.2 fF/um (0.17 to 0.29 fF/um on that extraction's nets) and 2 fF of diffusion a unit finger terminal the sizer took the pair of 8 units, and its peak now reads within 0.002 of extraction. The peak's margin is 0.001. The wn cascode did not lower the wn offset at rest, which comes from the two mirror chains that set MPN's and MNN's currents, not from their drain voltages.

The rows marked own are the project's, with the alpha_p limits for alpha_n. The phase rows fail a copy of the wrong sense, which would read 180 degrees. The phases are largest at the bottom of the band, where the conductance at x turns the copies by a few degrees against i_x. The fault mirror_b (MPW one unit short) fails alpha_p_min in the same run, and the fault check catches it.

### Stretch rows and budgets

The stretch rows of the run of commit 705aedf and their notes below describe the earlier sizes; the run of commit 2b846b8 gave alpha_p within 1.0078 to 1.0164 to 10 MHz (12 points), alpha_n down to 0.915 at 10 MHz, the lowest frequency with alpha_p in 0.95 to 1.05 at 316 to 501 Hz, wp and wn offsets at rest over 40 samples of up to 641 nA and 841 nA, and x within 4.97 mV of VREF after the supply ramp, against 5 mV.

- Below 1 kHz, alpha_p climbs because the conductance left at x becomes comparable with the 10 pF of C1. The figure is the lowest point of a 20-point-a-decade sweep down to which alpha_p stays inside, so it reads up to 12% high.
- The systematic alpha_p error comes from the capacitance at x outside C1 (the M2 gate, the cascode drains and about 40 fF of wiring), which MPX charges and MPW copies. It does not threaten the alpha_p rows.
- The offsets over mismatch are the range that the offset servo must cover. The 40 samples do not bound it. A draw of 200 samples at tt, 3.3 V, 27 C on the extracted cell, whose first 40 are the sign-off samples, reached 756 nA on wp and 1338 nA on wn (`signoff sim signoff/memcap.toml tracking --corner tt --samples 200` on commit 705aedf, values in doc/runs/tracking_200-705aedf.csv).
- The 200-sample draw also puts sigma(alpha_n) at 1.02%, over the 0.9% that the plan budgets for alpha_p. alpha_n stayed within 0.987 to 1.046 there, inside its rows, but with less margin than alpha_p (1.000 to 1.028). The wn copy goes through two mirrors (MPC into MND, MND into MNN), so it collects the mismatch of both.
- At 10 MHz alpha_n falls to 0.943 at ss, 125 C, 3.0 V, which misses the stretch row alpha_n_10mhz_min.

## Not checked here

- Antenna and density rules (not run by sign-off on this cell).
- Wire resistance (the extraction keeps capacitance only).
- Mismatch at corners other than tt, 3.3 V, 27 C.
- Large-signal behaviour beyond the start-up ramp. Slewing at 10 MHz and the x swing of the emulator benches come with the emulator top cell.
