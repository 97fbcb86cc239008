# OTA study

The OTA is the first stage of the VDCC. Its transconductance G = i_z / (v_p - v_n) is the emulator's state variable, set by the state voltage VB on the gate of the tail MT. The tail runs in weak inversion, so G follows VB exponentially with a slope S = d ln G / dVB that is the tail's own gm/ID. The window that VB may cover is defined by current. Three diode replicas of the tail (MRL, MRM, MRH), fed from IBIAS through the PMOS line MPD, give the gate voltages of the lower edge I_mid/k, the middle I_mid and the upper edge k I_mid. The pair M1/M2 stays in weak inversion over the window, so G is close to proportional to the tail current and the G ratio over the window is close to k squared.

`make sizes` chose the sizes below from the tables and designs/memcap/targets.toml (k = 2, m = 2) at 5869084. The device table is the document OTA devices.

| Group | L (um) | Units of 4 um |
|---|---|---|
| tail | 1 | MT 50, MRL 6, MRM 6, MRH 3 |
| pair | 1 | M1 26, M2 26 |
| PMOS mirrors | 1.5 | MPA 2, MPAO 4, MPB 2, MPBO 4 |
| NMOS mirror | 2 | MNC 2, MNCO 2 |
| PMOS bias | 4 | MPD 12, MPL 3, MPM 6, MPH 6 |
| NMOS bias | 2 | MNI 2, MNS 1 |

The signal mirrors are sized for their delay first (see Delay): the sizer ranks every m, mirror length and input count by its delay and takes the first that meets the supply, the G ratio, the capacity, the ratio over mismatch and the reach of the input null. The bias groups are lengthened for their copy error (5% budget, worst at ff, 3.6 V, 125 C), the tail has two units added for the output capacity, and the edge replicas and their sources are tripled for the G ratio over mismatch (see Window over mismatch). In CI's run of bebea65 on two cores the OTA's ranking of its 168 mirror choices took 40 s and its 111 attempts 2 min 51 s.

## Square law, tables and ngspice

`python3 doc/studies/ota.py --commit 136fcaa` ran the tuning testbench, on the sizes of that commit (PMOS mirrors at 3 um, NMOS mirror at 1 um), on the schematic netlist (cells/ota.spice) at all 45 points and compared G at each of the five state steps with two predictions. Its values are in doc/runs/ota_study-136fcaa.csv and ota_study_points-136fcaa.csv.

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

At fs, 3.6 V, -40 C, the point of the worst prediction error in the sign-off run of 7376e34, the tables are within -0.42 to +0.58% of the schematic over the five steps, the square law is 119 to 240% high, and the best line is -17.5 to +9.2%.

## Slope and window

| Temperature | S from ngspice (/V) | S from the tables (/V) | Window VBL to VBH (V) | G ratio from ngspice |
|---|---|---|---|---|
| -40 C | 21.8 to 22.1 | 21.8 to 22.0 | 0.761 to 0.977 | 3.63 to 3.68 |
| 27 C | 17.0 to 17.2 | 17.0 to 17.2 | 0.658 to 0.892 | 3.62 to 3.66 |
| 125 C | 12.8 to 12.9 | 12.8 to 12.9 | 0.508 to 0.766 | 3.56 to 3.63 |

S is a property of temperature alone. It spreads by less than 1.3% over the corners and supplies at each temperature. It is lower than the 16 to 35 /V that FILMEK architecture, State path, assumes for the state budgets, because the weak-inversion plateau of the 1 um nfet_g5v0d10v5 is only 18.5 /V at 27 C (tt, VDS 0.5 and 1 V, in the tables of `make luts` at 30e895b), a slope factor of about 2.1. S reaches about 92% of it. The lobe, change and drift budgets of the state path must be worked with these values. The window moves by about 0.16 V with the corner at each temperature and by about 0.25 V from -40 to 125 C, and it spans the same G ratio everywhere because its edges are currents. A window fixed in volts would not. The square law's slope, 1/(VB - V_T), would change by a factor of about 4 across the window of the best line alone.

## Supply at the upper edge

The OTA draws 134.8 to 149.7 uA from VDD with the state at its upper edge (ota_supply_ua, sign-off run of 5869084, IBIAS apart), the most at ff, 3.6 V, 125 C. The sizer predicted 149.6 uA there. The budget is the OTA's line of 150 uA in the supply budget (architecture, Budgets), so the margin is 0.3 uA. It binds the mirror length: the shorter mirrors copy with more error at the outputs' VSD of VDD/2, and the supply rises (see Delay).

## Window over mismatch

MT is common to both edges, so the G ratio over mismatch is set by the two edge replicas MRL and MRH and their sources MPL and MPH. The sizer predicts sigma of ln(I_H/I_L) from the mismatch fit at tt, 27 C and requires the least ratio of the 45 points, three sigma down, to stay at or above the customer's ratio of 3.

| Replicas | Predicted sigma of ln ratio | Measured in 40 samples, extracted | Least ratio of 40 samples | Run |
|---|---|---|---|---|
| MRL 2, MRH 1, MPL 1, MPH 2 | 9.9% | 8.9% | 2.84 | spec run of 30e895b with the row added (doc/runs/ota_gm_ratio_mc-30e895b.csv) |
| MRL 6, MRH 3, MPL 3, MPH 6 | 5.7% | 5.1% | 3.25 | sign-off of 7376e34 (doc/runs/signoff-7376e34.csv) |
| the same, mirrors sized for delay | 5.7% | 5.2% | 3.17 | sign-off of 5869084 (doc/runs/signoff-5869084.csv) |

A sample of 40 gives sigma to about 11%, so the prediction agrees with all three runs. The first sizes failed the customer's ratio in one sample of 40, and the own row ota_gm_ratio_mc was added with the remedy. Tripling the replicas cost 4.4 uA of supply.

## Offset

The sizer predicts sigma(v_os) of 2.28 mV at the middle of the window (tt, 27 C), the pair and the three mirrors together, and a systematic offset of -2.48 mV at sf, 3.6 V, 125 C from the mirrors' VDS (the sizes of 2b846b8: 2.21 mV and -3.25 mV). The pair alone gives 1.12 mV at 104 um^2 a device. The offset is nulled at the OTA's input during RST, and the null's planned reach is 12.1 mV, the systematic offset and 4 sigma (architecture, Rest, reset and the floating nodes). The sizer now holds the design to that reach as a budget: the sized design needs 11.6 mV. The null is not built yet and stands in the pending row of the drift over mismatch.

## Delay

The port loop gives the OTA a delay share of 1.5 ns at the upper edge and 3 ns at the lower edge at 1 MHz (architecture, Budgets). The sizer's model (filmek/size/ota.py) solves G on the small-signal network of the signal path (the tail node t, the diode nodes da and db, the turned mirror's node c), with every device's gm, gds, gmb and capacitances from the tables at its bias, 2 fF of diffusion for each unit's drain and source, and 0.2 fF/um on the metal that the tiler routes on each net. The delay is the phase of G at 1 MHz against its phase at 1 kHz over 2 pi f, as the tuning bench reads it, so a lead is a negative delay.

| Build | Run | Upper edge, extracted | Predicted | Lower edge, extracted | Predicted |
|---|---|---|---|---|---|
| sizes of 2b846b8 (PMOS mirrors 3 um, NMOS 1 um) | a direct ngspice run of the extracted netlist of 2b846b8 at ss, 3.0 V, 125 C, with the tuning bench's circuit and an AC point at 1 MHz (a scratch deck, not kept) | 7.25 ns | 7.60 ns | 13.03 ns | 13.29 ns |
| delay first (PMOS mirrors 1.5 um, NMOS 2 um) | sign-off run of 5869084, 45 points (doc/runs/signoff-5869084.csv) | 2.63 to 3.96 ns | 2.87 to 4.15 ns | 5.36 to 7.78 ns | 5.61 to 7.76 ns |

All four worst points are ss, 3.0 V, 125 C. At that point the devices alone give 4.14 ns at the lower edge (the schematic), the diffusion adds 1.5 ns and the metal 2.1 ns (the model with either left out). Most of the diffusion and metal sits on da and db: the pair's 26 drains and the 360 to 390 um of metal that joins them along the pair's row. The pair is that wide because it stays in weak inversion at the upper edge, and at the lower edge its drains are charged by a quarter of that current, so the lower edge misses by more.

The delay against the mirror length, the current and the input units, each design the sizer's own at one length of both signal mirrors with the nominal tail of 48 units (the sizer adds two for the capacity), at 45 points (`python3 doc/studies/ota_delay.py --commit 5869084`, doc/runs/ota_delay-5869084.csv; the mirror current is one side's at tt, 3.3 V, 27 C):

| m | Mirror L (um) | Input units | Mirror current, lower / upper (uA) | Delay, lower / upper (ns) | Supply (uA) | Least G ratio | Systematic offset (mV) | sigma(v_os) (mV) | Null reach (mV) |
|---|---|---|---|---|---|---|---|---|---|
| 2 | 0.5 | 2 | 5.23 / 20.68 | 3.96 / 1.58 | 172.8 | 2.865 | -43.53 | 6.77 | 70.6 |
| 2 | 0.8 | 2 | 5.23 / 20.68 | 4.84 / 2.23 | 151.3 | 3.497 | -11.78 | 4.60 | 30.2 |
| 2 | 1 | 2 | 5.23 / 20.68 | 5.51 / 2.71 | 147.2 | 3.615 | -5.05 | 3.67 | 19.7 |
| 2 | 1.5 | 2 | 5.23 / 20.68 | 7.67 / 4.08 | 144.3 | 3.629 | -3.03 | 2.44 | 12.8 |
| 2 | 2 | 2 | 5.23 / 20.68 | 10.03 / 5.46 | 143.2 | 3.629 | -2.21 | 1.93 | 9.9 |
| 2 | 3 | 2 | 5.23 / 20.68 | 14.61 / 8.33 | 142.4 | 3.586 | -1.30 | 1.52 | 7.4 |
| 3 | 0.8 | 2 | 3.48 / 13.79 | 5.63 / 2.36 | 138.7 | 3.497 | -14.00 | 4.98 | 33.9 |
| 3 | 1 | 2 | 3.48 / 13.79 | 6.43 / 2.89 | 133.6 | 3.652 | -5.77 | 4.08 | 22.1 |
| 3 | 2 | 2 | 3.48 / 13.79 | 11.88 / 6.34 | 129.4 | 3.664 | -2.74 | 2.22 | 11.6 |
| 2 | 0.8 | 4 | 5.23 / 20.68 | 5.29 / 2.08 | 154.2 | 3.470 | -14.45 | 4.30 | 31.7 |
| 2 | 1 | 4 | 5.23 / 20.68 | 6.00 / 2.53 | 148.5 | 3.639 | -5.86 | 3.55 | 20.1 |
| 2 | 1.5 | 4 | 5.23 / 20.68 | 8.14 / 3.94 | 145.3 | 3.646 | -3.72 | 2.42 | 13.4 |

The run holds 28 designs; the table leaves out lengths of 0.6 um and the slower designs of m = 3 and of four input units. Every design short enough for the delay shares misses something else. Below 1 um the copy error at the outputs' VSD raises the supply past 150 uA and lowers the G ratio below 3.5 (the error changes over the window as the diode's VSG does). Below 1.5 um sigma(v_os) of the shorter mirrors and the systematic offset take the null's reach past 12.1 mV. m = 3 costs less supply but more delay at each length, since each diode node carries the gates of 1 + m devices on less current. Four input units give the upper edge a little more gm for more gate, and lose at the lower edge. With 0.5 um mirrors, where the delay comes nearest its shares, the lower edge still misses 3 ns.

### Attempts

| Attempt | Where | Delay, lower / upper | What it cost or why it failed |
|---|---|---|---|
| Sizes of 2b846b8, PMOS mirrors at 3 um for a 5% copy error | extracted, ss, 3.0 V, 125 C | 13.03 / 7.25 ns | |
| Mirrors sized for delay first, within the supply and the null's reach | sign-off of 5869084, 45 points | 5.36 to 7.78 / 2.63 to 3.96 ns | built; 0.3 uA of supply margin, 11.6 mV of the 12.1 mV reach |
| An NMOS cascode on each pair drain with its gate 0.4 V above VREF, so that the pair's diffusion and most of its metal sit on a low-impedance node | the sizer's model, 6 points, cascodes of 4 to 16 units at 0.5 and 1 um | 3.8 to 9.0 / 1.4 to 3.5 ns; at best the lower edge of the plain design with the same mirrors (3.84 ns at 0.5 um) | at a quarter of the upper edge's current the cascode's gm is little above the diode's, and it adds its own node |
| A VDS-matched turned mirror (stacked NMOS diodes, self-biased cascode) | the sizer's model, 6 points | 4.4 to 7.2 / 1.9 to 3.2 ns, slower than the plain mirror at each length | the stack puts MPBO's drain at two VGS and leaves it 0.3 to 0.7 V of VSD |
| Pair sized to 90 to 94% of its weak-inversion gm/ID instead of 97% | the sizer's model, 6 points | 3.0 / 1.3 ns at 0.6 um mirrors | the G ratio falls to 3.0 to 3.5; a larger k gives the ratio back at up to 27% more current in the signal branches |
| A feedforward capacitor C_ff of 0.5 to 0.7 pF from p to z, with its twin from n to c | pole model of the architecture's case (r_x C1 2 ns, R_el C_z 0.5 ns, OTA 1.28 and 2.93 ns, C_P 10 pF) | the bench would read a lead | C_ff also loads z through R_el: at 5 kOhm it adds R_el C_ff of 2.5 ns, and the pinch at the upper edge rises from 1.82% to 2.55% (0.5 pF) and 2.83% (0.7 pF) instead of falling; it helps only where G R_el is below one |

The last row is `python3 doc/studies/ota_feedforward.py`, a pole model with the poles of the architecture's table ("Port loop stability"), which it reproduces where z is not loaded:

| C_ff (pF) | Pinch, upper edge, z not loaded | Loaded | Pinch, lower edge, not loaded | Loaded |
|---|---|---|---|---|
| 0 | 1.82% | 1.82% | 1.45% | 1.45% |
| 0.5 | 1.45% | 2.55% | 0.71% | 1.29% |
| 0.7 | 1.31% | 2.83% | 0.41% | 1.23% |

"Loaded" adds R_el C_ff to the z node and the current that C_ff carries from the port into z. The tuning bench holds z, so it would read the lead and not the load; a C_ff that meets the delay rows would make the emulator's pinch worse, and none is drawn. The three attempts on the sizer's model were exploratory runs of its code at 5869084 with the cells changed in a scratch copy, at ss, ff, sf and fs with the outer supplies and temperatures; they are not kept in the repository and were not simulated in ngspice. The delay rows stay in signoff/pending with their best figures. What is left to try: holding the mirror current at the upper edge's over the window (a complementary bleed into da and db, which cancels at z), so that the lower edge is no slower than the upper; a pair drawn with shared drains; and, at the architecture's level, a wider reach of the input null.

## Open

- **Delay.** 2.63 to 3.96 ns at the upper edge and 5.36 to 7.78 ns at the lower edge, extracted, against shares of 1.5 and 3 ns; pending (see Delay).
- **Capacity over mismatch.** The least capacity is 20.57 uA against 20 uA, 2.9% of margin at fs, 3.0 V, -40 C. The lower-edge current spreads by 3.8% (one sigma, MRL, MPL and MT alone) and the bias line adds its own, so a part at that corner can fall below twice the peak i_z. The sizer does not judge capacity over mismatch yet.
- **Supply margin.** 0.3 uA under the 150 uA budget at ff, 3.6 V, 125 C.
