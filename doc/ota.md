# OTA datasheet

The OTA is the first stage of the VDCC. It drives i_z = G (v_p - v_n) into z, and its transconductance G is set by the state voltage vb on the gate of the tail. The tail runs in weak inversion, so G grows exponentially with vb. The cell also holds the replicas that define the state window by current and bring out its three gate voltages.

## Design

- **Pair and tail.** The NMOS pair M1/M2 (26 units each at L = 1 um) sits on the tail MT (50 units), whose gate is vb. Their unit currents are chosen so that at the upper edge of the window both keep at least 97% of their weak-inversion gm/ID at every corner and temperature, so G stays close to proportional to the tail current.
- **Output.** M1 drains into the diode MPA, which MPAO copies into z with a ratio m = 2. M2 drains into MPB, whose copy MPBO is turned by MNC/MNCO and sunk from z. The mirrors are sized for their delay first: the PMOS mirrors at L = 1.5 um and the NMOS mirror at L = 2 um are the shortest that keep the supply within 150 uA and the systematic offset and 4 sigma(v_os) within the input null's reach of 12.1 mV (OTA study, Delay).
- **Window.** IBIAS (10 uA) enters MNI and is copied by MNS into the PMOS line MPD. MPL, MPM and MPH copy the line into the diode replicas MRL, MRM and MRH of the tail, whose current densities are in the ratio 1 : 2 : 4. Their gates are vbl, vb0 and vbh, the lower edge I_mid/k, the middle I_mid and the upper edge k I_mid of the tail current, with k = 2. The replicas are sized so that the G ratio over the window holds at three sigma of mismatch.

The device table, written from the sizes, is the document OTA devices. The cell holds 163 unit fingers and 12 dummies in 6 rows, and measures 184.36 x 64.01 um (11801 um2 since the rows are placed by connectivity). The OTA study covers the sizing, the accuracy of the prediction, the slope and the open points.

## Ports

| Port | Direction | Description |
|---|---|---|
| p, n | input | differential input, at VREF = VDD/2 |
| z | output | current output, G (v_p - v_n), into the conveyor's z at VREF |
| vb | input | state voltage, the tail's gate |
| vb0 | output | gate voltage of the middle current I_mid (replica MRM) |
| vbl, vbh | output | gate voltages of the window edges I_mid/2 and 2 I_mid (replicas MRL and MRH) |
| ib | input | 10 uA bias current sunk by the cell |
| VDD | supply | 3.0 to 3.6 V |
| VSS | ground | 0 V and substrate |

## Figures

The figures come from the sign-off run of commit 5869084 (`signoff run signoff/memcap.toml`, extracted netlist, parasitic capacitance only), whose verdict was SIGNOFF FAIL on the two delay rows alone. With those rows in signoff/pending, the run of da25b73 on the same sizes ends in SIGNOFF OPEN. Its values are kept in doc/runs/signoff-5869084.csv. The testbench is benches/tuning.sp. It holds vb at vbl, at vb0, at vbh and half-way between them, with p and n at VREF, and reads G from a differential AC input at 1 kHz, the delay of G from its phase at 1 MHz against 1 kHz at vbl and vbh, and the supply at vbh.

| Figure | Limit | Worst | Where | Status |
|---|---|---|---|---|
| G ratio over the window, vbh over vbl | at least 3 | 3.602 | sf, 125 C, 3.6 V | met |
| G ratio over the window, the sizer's budget (own) | at least 3.5 | 3.602 | sf, 125 C, 3.6 V | met |
| G ratio, 40 mismatch samples at tt (own) | at least 3 | 3.165 | sample 8 | met |
| G predicted by the tables against ngspice, worst step | at most 15% | 0.615% | ss, -40 C, 3.0 V | met |
| G predicted against ngspice, the sizer's budget (own) | at most 7.5% | 0.615% | ss, -40 C, 3.0 V | met |
| Delay of G at 1 MHz, upper edge (own) | at most 1.5 ns | 3.96 ns (2.63 ns least) | ss, 125 C, 3.0 V | missed, pending |
| Delay of G at 1 MHz, lower edge (own) | at most 3 ns | 7.78 ns (5.36 ns least) | ss, 125 C, 3.0 V | missed, pending |
| Supply from VDD with vb at vbh, IBIAS apart (own) | at most 150 uA | 149.7 uA (134.8 uA least) | ff, 125 C, 3.6 V | met |

The fault mirror_m (MPA one unit short) fails the prediction row at 32.5 to 33.1% in the same run, and the fault check catches it.

The sizer predicts these figures at all 45 points (sizes.toml).

| Figure | Value | Where |
|---|---|---|
| G at the lower and upper edge | 165.7 to 1056 uS | |
| S = d ln G / dVB | 21.7 to 22.0, 17.0 to 17.2 and 12.9 /V | at -40, 27 and 125 C |
| delay of G at 1 MHz | 2.87 to 4.15 ns upper edge, 5.61 to 7.76 ns lower edge | most at ss, 3.0 V, 125 C |
| input offset | sigma 2.28 mV, systematic -2.48 mV; the null must reach 11.6 mV of its planned 12.1 mV | at the middle of the window; the null acts during RST at the upper edge (direct mode), where it suffices, or at the lower edge (incremental mode), where the planned reach falls short; not built yet |
