# OTA study

The OTA is the first stage of the VDCC. Its transconductance G = i_z / (v_p - v_n) is the emulator's state variable, set by the state voltage VB on the gate of the tail MT. The tail runs in weak inversion, so G follows VB exponentially with a slope S = d ln G / dVB that is the tail's own gm/ID. The window that VB may cover is defined by current. Three diode replicas of the tail (MRL, MRM, MRH), fed from IBIAS through the PMOS line MPD, give the gate voltages of the lower edge I_mid/k, the middle I_mid and the upper edge k I_mid. The pair M1/M2 stays in weak inversion over the window, so G is close to proportional to the tail current and the G ratio over the window is close to k squared.

`make size` chose the sizes below from the tables and designs/memcap/targets.toml (k = 2, m = 2). The device table is the document OTA devices.

| Group | L (um) | Units of 4 um |
|---|---|---|
| tail | 1 | MT 50, MRL 6, MRM 6, MRH 3 |
| pair | 1 | M1 26, M2 26 |
| PMOS mirrors | 3 | MPA 2, MPAO 4, MPB 2, MPBO 4 |
| NMOS mirror | 1 | MNC 2, MNCO 2 |
| PMOS bias | 4 | MPD 12, MPL 3, MPM 6, MPH 6 |
| NMOS bias | 2 | MNI 2, MNS 1 |

The sizer lengthened the PMOS mirrors to 3 um, the PMOS bias to 4 um and the NMOS bias to 2 um for their copy error (5% budget, worst at ff, 3.6 V, 125 C), added two tail units for the output capacity, and tripled the edge replicas and their sources for the G ratio over mismatch (see Window over mismatch). `make size` took 76 s on one core for its seven attempts.

## Square law, tables and ngspice

`python3 doc/studies/ota.py --commit 136fcaa` ran the tuning testbench on the schematic netlist (cells/ota.spice) at all 45 points and compared G at each of the five state steps with two predictions. Its values are in doc/runs/ota_study-136fcaa.csv and ota_study_points-136fcaa.csv.

- **Tables.** FILMEK's prediction, the one that predicted.csv holds and sign-off compares.
- **Square law.** The paper's eqs. (4) and (5), g_m = k (V_B1 - V_Tn - V_SS) with k = B mu_n C_ox sqrt(1/2 (W/L)_tail (W/L)_pair), B = m = 2 and V_SS = 0. mu_n C_ox and V_Tn are fitted at each corner and temperature as a designer would, from a straight line of sqrt(ID) against VGS of the 1 um nfet in strong inversion (gm/ID of 2 to 5 /V, VDS 1 V). The fit gives mu_n C_ox of 52 to 109 uA/V^2 and V_Tn of 0.52 to 0.87 V.
- **Best straight line.** As a bound on any square law, a line of least squares through ngspice's own five values of G at each point. No fit of eq. (4) can do better over the window.

| Temperature | Tables against ngspice | Square law, strong-inversion fit | Best straight line |
|---|---|---|---|
| -40 C | -0.60 to +0.59% | +116 to +279% | -17.6 to +9.3% |
| 27 C | -0.36 to +0.37% | -26 to +109% | -17.6 to +9.3% |
| 125 C | -0.13 to +0.17% | -240 to +51% | -17.3 to +9.2% |

The window lies between 0.51 and 0.98 V of VB, at or below the fitted V_Tn, so the square law puts G far too high at -40 C and predicts G of zero or of the wrong sign at the lower edge at 125 C (all 15 points at 125 C). Even the best line misses by 17% at the lower edge, because G is exponential in VB and a line cannot bend. The plots show tt at 3.3 V and the errors at all 45 points.

![G over the window](ota/gm_window.png)

![Errors of G](ota/gm_errors.png)

At fs, 3.6 V, -40 C, the point of the worst prediction error in the sign-off run, the tables are within -0.42 to +0.58% of the schematic over the five steps, the square law is 119 to 240% high, and the best line is -17.5 to +9.2%.

## Slope and window

| Temperature | S from ngspice (/V) | S from the tables (/V) | Window VBL to VBH (V) | G ratio from ngspice |
|---|---|---|---|---|
| -40 C | 21.8 to 22.1 | 21.8 to 22.0 | 0.761 to 0.977 | 3.63 to 3.68 |
| 27 C | 17.0 to 17.2 | 17.0 to 17.2 | 0.658 to 0.892 | 3.62 to 3.66 |
| 125 C | 12.8 to 12.9 | 12.8 to 12.9 | 0.508 to 0.766 | 3.56 to 3.63 |

S is a property of temperature alone. It spreads by less than 1.3% over the corners and supplies at each temperature. It is lower than the 16 to 35 /V that FILMEK architecture, State path, assumes for the state budgets, because the weak-inversion plateau of the 1 um nfet_g5v0d10v5 is only 18.5 /V at 27 C (tt, VDS 0.5 and 1 V, in the tables of `make luts` at 30e895b), a slope factor of about 2.1. S reaches about 92% of it. The lobe, change and drift budgets of the state path must be worked with these values. The window moves by about 0.16 V with the corner at each temperature and by about 0.25 V from -40 to 125 C, and it spans the same G ratio everywhere because its edges are currents. A window fixed in volts would not. The square law's slope, 1/(VB - V_T), would change by a factor of about 4 across the window of the best line alone.

## Supply at the upper edge

The OTA draws 134 to 148.0 uA from VDD with the state at its upper edge (ngspice, IBIAS apart), the most at sf, 3.6 V, 125 C. The tables predict every point within 0.02 uA. The budget is 150 uA of the emulator's 320 uA supply row (10 uA IBIAS, 131 uA for the conveyor and 29 uA for R_el, the V-I converter, the comparator and the servo), so the margin is 2 uA.

## Window over mismatch

MT is common to both edges, so the G ratio over mismatch is set by the two edge replicas MRL and MRH and their sources MPL and MPH. The sizer predicts sigma of ln(I_H/I_L) from the mismatch fit at tt, 27 C and requires the least ratio of the 45 points, three sigma down, to stay at or above the customer's ratio of 3.

| Replicas | Predicted sigma of ln ratio | Measured in 40 samples, extracted | Least ratio of 40 samples | Run |
|---|---|---|---|---|
| MRL 2, MRH 1, MPL 1, MPH 2 | 9.9% | 8.9% | 2.84 | spec run of 30e895b with the row added (doc/runs/ota_gm_ratio_mc-30e895b.csv) |
| MRL 6, MRH 3, MPL 3, MPH 6 | 5.7% | 5.1% | 3.25 | sign-off of 7376e34 (doc/runs/signoff-7376e34.csv) |

A sample of 40 gives sigma to about 11%, so the prediction agrees with both runs. The first sizes failed the customer's ratio in one sample of 40, and the own row ota_gm_ratio_mc was added with the remedy. Tripling the replicas cost 4.4 uA of supply.

## Offset

The sizer predicts sigma(v_os) of 2.21 mV at the middle of the window (tt, 27 C), the pair and the three mirrors together, and a systematic offset of -3.25 mV at sf, 3.6 V, 125 C from the mirrors' VDS. The pair alone gives 1.12 mV at 104 um^2 a device. Meeting 1 mV by area would need about 130 um^2 for each pair device and several times the present mirror area, which lowers the mirror poles that already miss their budget. The plan is therefore to null the offset at the OTA's input during RST, over a reach of 12.1 mV (the systematic offset and 4 sigma). The null is not built yet and stands in the pending row of the drift over mismatch.

## Open

- **Delay.** The delay of G at 1 MHz (phase over frequency, schematic) is 5.7 to 7.8 ns at the lower edge and 3.0 to 4.4 ns at the upper edge, the most at ss, 3.0 V, 125 C. The loop delay budget is 2.5 ns in all, and every pole other than r_x C1 must stay within 0.25 ns. The PMOS mirror inputs, 2 units at 3 um with their 4-unit outputs at 5 to 22 uA a side, carry most of it. The pole model and the resizing against it are for the conveyor and sizer work that follows, and the pinch row stays pending.
- **Capacity over mismatch.** The least capacity is 20.57 uA against 20 uA, 2.9% of margin at fs, 3.0 V, -40 C. The lower-edge current spreads by 3.8% (one sigma, MRL, MPL and MT alone) and the bias line adds its own, so a part at that corner can fall below twice the peak i_z. The sizer does not judge capacity over mismatch yet.
- **Supply margin.** 2 uA under the 150 uA budget at sf, 3.6 V, 125 C.
