# Conveyor datasheet

The conveyor is the second stage of the VDCC. It forces x to follow z and copies the current that it delivers into x to wp (same sense) and to wn (inverted). The ratio of the wp copy is B = 1, and alpha_p = |i_wp / i_x| is the figure that the emulator's charge rests on.

## Design

- **Follower.** An NMOS pair M1/M2 (z against x) with a PMOS mirror load MLA/MLB drives node a. Node a sets the gate of the PMOS output device MPX, which sources into x through the cascode MPXC. MNX is a fixed sink of 10 uA, cascoded by MNXC. The loop has two integrators (node a and the 10 pF at x). RZ in series with the NMOS gate capacitor MCC at node a gives the zero that stabilises it.
- **wp copy.** MPW/MPWC/MNWC/MNW are exact copies of the x devices. MPW shares the gate of MPX, MNW that of MNX, and wp and x rest at the same voltage, so the quiescent wp offset is set by mismatch alone. MPX and MPW are drawn as one common-centroid row of 4 + 4 units at L = 4 um, which gave the least spread of alpha_p for its gate area (conveyor study, Matching against length).
- **wn copy.** MPC, half the size of MPX, copies half its current into the diode MND. MNN mirrors it twice over out of wn against the fixed source MPN, so i_wn = -i_x. The half-size copy keeps node a lighter, which helps the damping.
- **Cascodes.** Both output stacks are cascoded, because the conductance left at x turns into an error of alpha_p wherever it is not small against the admittance of C1 (63 nS at 1 kHz). With the cascodes alpha_p stays within 0.95 to 1.05 down to 178 to 355 Hz. pcas and ncas come from weak diodes MPR and MNQ.
- **Bias.** IBIAS (10 uA) enters the diode MNB, and every NMOS mirror unit (4/2 um) carries 5 uA.

| Branch | Current |
|---|---|
| MNB (IBIAS) | 10 uA, from the IBIAS pin |
| error amplifier tail MT | 80 uA |
| x, wp and the wn source MPN | 10 uA each |
| wn copy MPC into MND | 5 uA |
| wn sink MNN | 10 uA |
| pb, pcas and ncas bias | 5 uA each |

The device table, written from the sizes, is the document Conveyor devices. The cell holds 112 unit fingers in 14 rows, with one dummy unit at each end of each MOS row.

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

All figures come from the sign-off run of commit 705aedf (`signoff run signoff/memcap.toml`, extracted netlist, parasitic capacitance only), whose verdict was SIGNOFF OPEN: every row of the conveyor was judged, and the rows that failed are on the pending list. The run covers the 45 points of tt, ss (high R and C), ff (low R and C), sf and fs at 3.0, 3.3 and 3.6 V and -40, 27 and 125 C, and 40 mismatch samples at tt, 3.3 V, 27 C. Its values are kept in doc/runs/signoff-705aedf.csv. The testbench is benches/tracking.sp. wp is held at VREF and at VREF +/- 0.1 V, with wn opposite.

| Figure | Limit | Worst | Where | Status |
|---|---|---|---|---|
| alpha_p, least, 1 kHz to 1 MHz | at least 0.95 | 1.0128 | sf, 125 C, 3.6 V | met |
| alpha_p, greatest, 1 kHz to 1 MHz | at most 1.05 | 1.0177 | ss, 125 C, 3.0 V | met |
| alpha_p, least, 40 samples | at least 0.95 | 1.0004 | sample 40 | met |
| alpha_p, greatest, 40 samples | at most 1.05 | 1.0262 | sample 21 | met |
| alpha_n, least, 1 kHz to 1 MHz (own) | at least 0.95 | 1.0155 | fs, -40 C, 3.0 V | met |
| alpha_n, greatest, 1 kHz to 1 MHz (own) | at most 1.05 | 1.0239 | sf, 125 C, 3.0 V | met |
| alpha_n, least, 40 samples (own) | at least 0.95 | 0.9946 | sample 39 | met |
| alpha_n, greatest, 40 samples (own) | at most 1.05 | 1.0386 | sample 2 | met |
| phase of i_wp against i_x, 1 kHz to 1 MHz (own) | at most 90 degrees | 5.26 degrees | ss, 125 C, 3.0 V | met |
| phase of i_wn against -i_x, 1 kHz to 1 MHz (own) | at most 90 degrees | 5.26 degrees | ss, 125 C, 3.0 V | met |
| r_x at 1 MHz with 10 pF at x, Re{(v_z - v_x)/i_x} (own) | at most 100 Ohm | 586 Ohm | ss, 125 C, 3.0 V | missed, pending |
| peak of \|v_x/v_z\|, 1 kHz to 1 GHz (own) | at most 1.3 | 1.534 | ss, -40 C, 3.6 V | missed, pending |

The rows marked own are the project's, with the alpha_p limits for alpha_n. The phase rows fail a copy of the wrong sense, which would read 180 degrees. The phases are largest at the bottom of the band, where the conductance at x turns the copies by a few degrees against i_x. The fault mirror_b (MPW one unit short) fails alpha_p_min in the same run, and the fault check catches it.

### Stretch rows and budgets

| Figure | Goal | Worst | Where | Status |
|---|---|---|---|---|
| alpha_p, 1 kHz to 10 MHz (12 points) | 0.95 to 1.05 | 1.0128 to 1.0330 | ff, 125 C, 3.0 V | met |
| alpha_n, 1 kHz to 10 MHz (12 points) | 0.95 to 1.05 | 0.9429 | ss, 125 C, 3.0 V | missed |
| lowest frequency with alpha_p in 0.95 to 1.05 | 100 Hz | 355 Hz (178 Hz at best) | 125 C, 3.0 V | missed |
| alpha_p systematic error, 1 kHz to 1 MHz | 1% | +1.77% | ss, 125 C, 3.0 V | missed |
| sigma(alpha_p), 40 and 200 samples | 0.9% | 0.44% and 0.53% | tt, 3.3 V, 27 C | met |
| sigma(alpha_n), 40 and 200 samples | 0.9% | 0.89% and 1.02% | tt, 3.3 V, 27 C | missed over 200 samples |
| wp offset at rest, no mismatch | 1 nA | 0.022 nA | ss, 125 C, 3.0 V | met |
| wp offset at rest, 40 samples | 1 nA | 711 nA (mean 280 nA) | sample 40 | missed |
| wn offset at rest, no mismatch | 1 nA | 356 nA | fs, -40 C, 3.6 V | missed |
| wn offset at rest, 40 samples | 1 nA | 1240 nA (mean 363 nA) | sample 22 | missed |
| wp and wn offsets at rest, 200 samples | 1 nA | 756 nA and 1338 nA (sigma 157 nA and 278 nA) | tt, 3.3 V, 27 C | missed |
| supply current from VDD, IBIAS apart | none set | 126.9 to 130.5 uA | | measured |
| x against VREF after a 10 us supply ramp (20 points) | 5 mV | 3.7 mV | ss, 125 C, 3.0 V | met |
| change of x over the last 10 us of that ramp run | 0.5 mV | 0, to the 1 uV resolution of the measure | every point | met |
| cell area | none set | 22233 um2 (162.1 x 137.2 um) | | measured |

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
