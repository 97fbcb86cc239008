# OTA datasheet

The OTA is the first stage of the VDCC. It drives i_z = G (v_p - v_n) into z, and its transconductance G is set by the state voltage vb on the gate of the tail. The tail runs in weak inversion, so G grows exponentially with vb. The cell also holds the replicas that define the state window by current and bring out its three gate voltages.

## Design

- **Pair and tail.** The NMOS pair M1/M2 (26 units each at L = 1 um) sits on the tail MT (50 units), whose gate is vb. Their unit currents are chosen so that at the upper edge of the window both keep at least 97% of their weak-inversion gm/ID at every corner and temperature, so G stays close to proportional to the tail current.
- **Output.** M1 drains into the diode MPA, which MPAO copies into z with a ratio m = 2. M2 drains into MPB, whose copy MPBO is turned by MNC/MNCO and sunk from z. The PMOS mirrors are at L = 3 um, for a copy error within 5% at every point.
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

The figures come from the sign-off run of commit 7376e34 (`signoff run signoff/memcap.toml`, extracted netlist, parasitic capacitance only), whose verdict was SIGNOFF OPEN. Its values are kept in doc/runs/signoff-7376e34.csv. The testbench is benches/tuning.sp. It holds vb at vbl, at vb0, at vbh and half-way between them, with p and n at VREF, and reads G from a differential AC input at 1 kHz.

| Figure | Limit | Worst | Where | Status |
|---|---|---|---|---|
| G ratio over the window, vbh over vbl | at least 3 | 3.564 | sf, 125 C, 3.0 V | met |
| G ratio over the window, the sizer's budget (own) | at least 3.5 | 3.564 | sf, 125 C, 3.0 V | met |
| G ratio, 40 mismatch samples at tt (own) | at least 3 | 3.254 | sample 20 | met |
| G predicted by the tables against ngspice, worst step | at most 15% | 0.604% | fs, -40 C, 3.6 V | met |
| G predicted against ngspice, the sizer's budget (own) | at most 7.5% | 0.604% | fs, -40 C, 3.6 V | met |

The fault mirror_m (MPA one unit short) fails the prediction row at 32.9% in the same run, and the fault check catches it.

The OTA study gives these figures from the schematic at all 45 points.

| Figure | Value | Where |
|---|---|---|
| G at the lower and upper edge | 164 to 1046 uS | predicted by the sizer |
| S = d ln G / dVB | 21.8 to 22.1, 17.0 to 17.2 and 12.8 to 12.9 /V | at -40, 27 and 125 C |
| supply current with vb at vbh, IBIAS apart | 134 to 148.0 uA (budget 150 uA) | most at sf, 3.6 V, 125 C |
| delay of G at 1 MHz | 3.0 to 7.8 ns (loop budget 2.5 ns in all) | most at ss, 3.0 V, 125 C, lower edge; missed, pending |
| input offset, predicted | sigma 2.21 mV, systematic -3.25 mV | nulled during RST, not built yet |
