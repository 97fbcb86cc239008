# Lookup table study

The sizer reads device behaviour from lookup tables, so that it can try many candidate sizes without running ngspice for each one. There is one table for each device (nfet_g5v0d10v5 and pfet_g5v0d10v5), corner (tt, ss, ff, sf, fs) and temperature (-40, 27 and 125 C), 30 tables in all. This note records how the tables are built and read, how close they come to ngspice in the emulator's design region, and where the conveyor's devices sit.

## Tables

Each table holds one unit finger over this grid. For the pfet the axes are magnitudes (VSG, VSD and VBS).

| Axis | Nodes |
|---|---|
| L | 0.5, 0.6, 0.8, 1, 1.5, 2, 3, 4, 6 and 8 um |
| VGS | 0 to 3.6 V in steps of 0.05 V |
| VDS | 0 to 0.4 V in steps of 25 mV, then 0.5 to 3.6 V in steps of 0.1 V |
| VSB | 0 to 1.8 V in steps of 0.3 V |
| W | 4 um, the unit finger |

At every node the table holds id, gm, gds, gmb, vth and the capacitances cgg, cgs, cgd, cdb and cdd. Gate capacitances include the overlaps. The drain capacitances are for an instance without diffusion areas, as in the netlist, so the layout's junctions come from extraction.

`python3 -m filmek luts` (`make luts`) writes the tables to build/luts. Each device, corner and temperature is one ngspice run, because the kit's combined library is slow to load. The run places all ten lengths as instances in one deck and sweeps VGS inside VDS, once for each of the two VDS steps, and repeats both sweeps for each VSB node with `alter`. The 30 runs took 106 s on two cores in the build of 58e31b5. The build fails if a length does not reach an ID/W of 1 nA/um at VGS = 0 (VDS 1.5 V, VSB 0), the weakest density the state path uses.

A table does not depend on the supply. Its axes are the device's own terminal voltages, up to 3.6 V, the top of the supply range. The sizer evaluates every bias point at each of 3.0, 3.3 and 3.6 V, and each of those bias points is read from the same table.

## Interpolation

L is not interpolated. The sizer chooses L from the table's lengths, and a request for any other length is refused. Along the bias axes the table is read in three steps:

- Along VDS, each VSB node's values are interpolated with pchip, in an asinh (log-like) domain for gds and in the linear domain for the rest, because id and gm fall to zero at VDS = 0.
- Along VSB, a value on a node is the node's own. Between nodes, the line over VGS of each of the nearest nodes (up to two on either side) is first moved along VGS by its threshold shift, the node's vth less the vth at the wanted VSB, so that the nodes are compared at the same overdrive. A cubic spline across those nodes then gives the value, in the asinh domain for id, gm, gds and gmb. vth itself is a cubic spline across every VSB node.
- Along VGS, pchip in the asinh domain for id, gm, gds and gmb, which keeps a zero or a small negative leakage finite, and in the linear domain for vth and the capacitances.

A value exactly on a node is the node's own. `Table.at_gmid` finds the VGS of a given gm/ID on the branch above the peak of gm/ID, and seeks that peak only among the VGS nodes where ID/W is at least 1 nA/um. A request above the peak is refused. `Table.at_density` finds the VGS of a given ID/W.

A look-up can ask for any whole number of 4 um units, and currents, conductances and capacitances scale with that number. A narrower finger is refused, because it is not the table's device.

## Accuracy

We compared the tables with direct ngspice operating points at points off the grid. For each of the 30 tables a fixed seed draws 60 points, 40 in the saturation band (VDS 0.4 to 3.4 V) and 20 in the low-VDS band (VDS 0.05 to 0.4 V). L is one of the table's lengths and VSB is anywhere from 0 to 1.8 V. VDS is kept at least 5 mV from a node, a fifth of the fine step. A gm/ID is drawn from 4 to 20 /V, `Table.at_gmid` gives its VGS, and a point whose VGS falls within 5 mV of a node is drawn again. Each table's points are then run as one operating point deck with the kit's library at its corner and temperature, every point an instance of 4 um with its own gate, drain and bulk sources. The direct values of every table quantity are combined from ngspice's parameters as the tables combine them, and the error is 100 (table - direct) / direct.

The design region is a direct gm/ID of 4 to 20 /V at a direct ID/W of at least 1 nA/um. Points outside it stay in the run's file and are counted apart. In this run all 1800 points were inside.

`python3 doc/studies/luts.py --tables build/luts --commit 58e31b5` on the tables of `python3 -m filmek luts` at 58e31b5 ran in 4.5 minutes on two cores, most of it in drawing the points. The seeds and the number of points are those of the first run, but the points differ, because the VDS nodes and `Table.at_gmid` changed. The figures below are from the accuracy run of 58e31b5.

Our target is 2% on gm in the design region. **The tables meet it for both devices in both bands, at every corner and temperature.** No point of the 1800 is beyond 2% on gm, and the largest gm error is 1.31%. The largest error of each quantity:

| Device | Band | Quantity | Largest error | At (corner, temperature, L, VGS, VDS, VSB) | Direct gm/ID | Direct ID | Points beyond 2% |
|---|---|---|---|---|---|---|---|
| nfet | saturation | gm | +0.93% | sf, 27 C, 1 um, 0.789 V, 2.095 V, 0.204 V | 18.55 /V | 630 nA | 0 of 600 |
| nfet | saturation | id | +1.00% | tt, 27 C, 6 um, 0.831 V, 2.621 V, 0.107 V | 17.97 /V | 91.4 nA | 0 of 600 |
| nfet | saturation | gds | +0.82% | ss, -40 C, 8 um, 1.192 V, 0.445 V, 0.232 V | 9.40 /V | 1.48 uA | 0 of 600 |
| nfet | low VDS | gm | -1.02% | fs, -40 C, 4 um, 1.523 V, 0.080 V, 1.697 V | 16.03 /V | 566 nA | 0 of 300 |
| nfet | low VDS | id | -0.74% | fs, -40 C, 4 um, 1.523 V, 0.080 V, 1.697 V | 16.03 /V | 566 nA | 0 of 300 |
| nfet | low VDS | gds | -1.25% | fs, -40 C, 4 um, 1.523 V, 0.080 V, 1.697 V | 16.03 /V | 566 nA | 0 of 300 |
| pfet | saturation | gm | +0.50% | sf, 27 C, 0.6 um, 0.974 V, 3.241 V, 0.160 V | 19.56 /V | 134 nA | 0 of 600 |
| pfet | saturation | id | +0.61% | sf, 27 C, 0.6 um, 0.974 V, 3.241 V, 0.160 V | 19.56 /V | 134 nA | 0 of 600 |
| pfet | saturation | gds | +1.19% | ff, -40 C, 4 um, 1.564 V, 0.443 V, 0.774 V | 7.08 /V | 1.72 uA | 0 of 600 |
| pfet | low VDS | gm | -1.31% | fs, -40 C, 1 um, 1.518 V, 0.115 V, 1.722 V | 17.49 /V | 783 nA | 0 of 300 |
| pfet | low VDS | id | -0.69% | fs, -40 C, 1 um, 1.518 V, 0.115 V, 1.722 V | 17.49 /V | 783 nA | 0 of 300 |
| pfet | low VDS | gds | +2.33% | tt, -40 C, 4 um, 1.337 V, 0.084 V, 0.622 V | 19.36 /V | 92.1 nA | 2 of 300 |

The largest |error| of each quantity in the saturation band, for every table, and over all tables in the low-VDS band:

| Device | Corner | Temperature | Points | id | gm | gds |
|---|---|---|---|---|---|---|
| nfet | tt | -40 C | 40 | 0.60% | 0.76% | 0.58% |
| nfet | tt | 27 C | 40 | 1.00% | 0.81% | 0.73% |
| nfet | tt | 125 C | 40 | 0.46% | 0.33% | 0.33% |
| nfet | ss | -40 C | 40 | 0.76% | 0.90% | 0.82% |
| nfet | ss | 27 C | 40 | 0.74% | 0.66% | 0.51% |
| nfet | ss | 125 C | 40 | 0.27% | 0.27% | 0.37% |
| nfet | ff | -40 C | 40 | 0.53% | 0.72% | 0.49% |
| nfet | ff | 27 C | 40 | 0.65% | 0.54% | 0.58% |
| nfet | ff | 125 C | 40 | 0.58% | 0.48% | 0.54% |
| nfet | sf | -40 C | 40 | 0.51% | 0.61% | 0.38% |
| nfet | sf | 27 C | 40 | 0.90% | 0.93% | 0.66% |
| nfet | sf | 125 C | 40 | 0.41% | 0.23% | 0.32% |
| nfet | fs | -40 C | 40 | 0.51% | 0.50% | 0.44% |
| nfet | fs | 27 C | 40 | 0.60% | 0.50% | 0.52% |
| nfet | fs | 125 C | 40 | 0.47% | 0.31% | 0.44% |
| pfet | tt | -40 C | 40 | 0.44% | 0.42% | 0.33% |
| pfet | tt | 27 C | 40 | 0.25% | 0.42% | 0.47% |
| pfet | tt | 125 C | 40 | 0.24% | 0.20% | 0.27% |
| pfet | ss | -40 C | 40 | 0.36% | 0.49% | 0.24% |
| pfet | ss | 27 C | 40 | 0.16% | 0.25% | 0.12% |
| pfet | ss | 125 C | 40 | 0.22% | 0.20% | 0.55% |
| pfet | ff | -40 C | 40 | 0.29% | 0.41% | 1.19% |
| pfet | ff | 27 C | 40 | 0.45% | 0.40% | 0.38% |
| pfet | ff | 125 C | 40 | 0.38% | 0.36% | 0.47% |
| pfet | sf | -40 C | 40 | 0.59% | 0.47% | 0.36% |
| pfet | sf | 27 C | 40 | 0.61% | 0.50% | 0.63% |
| pfet | sf | 125 C | 40 | 0.51% | 0.44% | 0.45% |
| pfet | fs | -40 C | 40 | 0.26% | 0.44% | 0.15% |
| pfet | fs | 27 C | 40 | 0.27% | 0.40% | 0.63% |
| pfet | fs | 125 C | 40 | 0.11% | 0.19% | 0.18% |
| nfet, low VDS | every corner | every temperature | 300 | 0.74% | 1.02% | 1.25% |
| pfet, low VDS | every corner | every temperature | 300 | 0.69% | 1.31% | 2.33% |

The gm error grows with gm/ID but stays well inside the target:

| Saturation band, gm/ID | nfet, largest gm error | nfet, beyond 2% | pfet, largest gm error | pfet, beyond 2% |
|---|---|---|---|---|
| 4 to 10 /V | 0.23% | 0 of 268 | 0.36% | 0 of 250 |
| 10 to 15 /V | 0.48% | 0 of 199 | 0.35% | 0 of 185 |
| 15 to 20 /V | 0.93% | 0 of 133 | 0.50% | 0 of 165 |

![gm error against gm/ID by corner](luts/gm_error_corner.png)

*gm error against gm/ID, coloured by corner, accuracy run of 58e31b5. Dashed lines are the 2% target.*

![gm error against gm/ID by temperature](luts/gm_error_temperature.png)

*gm error against gm/ID, coloured by temperature, accuracy run of 58e31b5.*

Between VSB nodes the error is still larger than on a node, but far inside the target. In the saturation band, the points within 0.03 V of a VSB node reach 0.50% (nfet, 125 points) and 0.38% (pfet, 110). The points further from a node reach 0.93% (475) and 0.50% (490).

![gm error against VSB](luts/gm_error_vsb.png)

*gm error against VSB in the saturation band, accuracy run of 58e31b5. The dotted lines are the table's VSB nodes.*

The other quantities were compared at the same points. Their largest errors over both bands are:

| Device | gmb | vth | cgg | cgs | cgd | cdb | cdd |
|---|---|---|---|---|---|---|---|
| nfet | 1.03% | 0.02% | 0.13% | 0.22% | 2.81% | 1.22% | 2.62% |
| pfet | 1.30% | 0.01% | 0.13% | 0.72% | 1.56% | 1.57% | 1.21% |

Nine points of 1800 are beyond 2% on any quantity, none of them on gm or id:

- The pfet's gds at low VDS, at two points (+2.33% at tt, -40 C, 4 um, VSD 0.084 V, and +2.22% at sf, -40 C, 1.5 um, VSD 0.107 V), both at gm/ID above 14 /V.
- The nfet's cgd and with it cdd, at five points of VDS 0.42 to 0.45 V (up to +2.81%). These lie in the first 0.1 V step above the fine segment, where the device leaves triode and cgd falls steeply.

Every point was a 4 um unit.

## First interpolation

The tables of 929fe79 had a VDS step of 0.1 V over the whole axis and interpolated id and gm along VSB in the linear domain at a fixed VGS. Below strong inversion id and gm change by a large factor from one 0.3 V node to the next, so the points between VSB nodes were far off. In the low-VDS band the 0.1 V step was coarse where the current still rises steeply with VDS. `Table.at_gmid` also started its branch at the largest gm/ID of the line, which for the nfet at L of 1.5 um and more lies at VGS = 0 (up to 33.67 /V, specific-current run of 929fe79), so a request above the dip returned a point at picoamperes. The worst nfet point was one of these, at an ID of 0.35 pA. The accuracy run of 929fe79 counted a point by its direct gm/ID alone and found:

| Device | Band | Largest gm error, 929fe79 | Beyond 2%, 929fe79 | Largest gds error, 929fe79 | Largest gm error, 58e31b5 | Largest gds error, 58e31b5 |
|---|---|---|---|---|---|---|
| nfet | saturation | 48.68% | 66 of 592 | 3.35% | 0.93% | 0.82% |
| nfet | low VDS | 28.07% | 54 of 293 | 17.71% | 1.02% | 1.25% |
| pfet | saturation | 23.37% | 38 of 595 | 2.62% | 0.50% | 1.19% |
| pfet | low VDS | 12.31% | 63 of 296 | 40.46% | 1.31% | 2.33% |

## Conveyor devices

We place the conveyor's devices on the gm/ID against inversion coefficient curves. The inversion coefficient is IC = ID / (I_spec W/L). I_spec, the specific current per square, is taken for each device and L from its table at tt, 27 C, VDS 1.8 V and VSB 0:

- The slope factor is n = 1 / (U_T gm/ID at the plateau), with U_T = kT/q at 27 C. The plateau is the first maximum of gm/ID met when VGS is lowered from 3.6 V. The largest value of the line is not used, because the nfet's gm/ID rises again below about 1 nA/um, to 27.52 to 33.67 /V at VGS = 0 for L of 2 um and more.
- I_spec is ID L / W at the VGS where gm/ID has fallen to 2 / (1 + sqrt 5) of the plateau. That is IC = 1 in the EKV relation gm n U_T / ID = 2 / (1 + sqrt(1 + 4 IC)).

| L | nfet n | nfet I_spec | pfet n | pfet I_spec |
|---|---|---|---|---|
| 1 um | 2.103 | 1393 nA | 1.749 | 360.3 nA |
| 2 um | 2.087 | 1189 nA | 1.545 | 133.2 nA |
| 4 um | 2.114 | 1193 nA | 1.779 | 278.7 nA |
| 8 um | 2.148 | 1183 nA | 1.780 | 247.9 nA |

The pfet's plateau rises to 25.03 /V at L = 2 um, against 22.11 /V at 1 um and 21.73 /V at 4 um, and its I_spec falls to 133.2 nA. The pfet therefore does not change smoothly with L around 2 um. These values are from the specific-current run of 58e31b5. They equal those of 929fe79, because VDS 1.8 V and VSB 0 are nodes of both grids and the interpolation along VGS did not change.

The conveyor was run at its rest point at tt, 27 C and 3.3 V, with the sources of the tracking testbench (z, wp and wn at VREF = VDD/2, x through 0 V to 10 pF, IBIAS of 10 uA into ib), with its nodeset of x and without gmin stepping. Each unit's id and gm come from ngspice, and its terminal voltages from the node voltages. The MOS capacitors of group ccomp (MCC) and the dummy units at the row ends are left out, as is the resistor RZ. A group's gm/ID is the sum of gm over the sum of ID of its devices. The last column is the table's gm at each unit's own terminal voltages against ngspice's, summed over the group.

| Group | Kind | Unit W/L | Devices | ID a unit | gm/ID | IC | VSB | Table gm error |
|---|---|---|---|---|---|---|---|---|
| ntail | nfet | 4/2 um | MNB, MT, MNP | 4.943 uA | 8.32 /V | 2.08 | 0 | +0.01% |
| nout | nfet | 4/2 um | MNX, MNW | 4.949 uA | 8.33 /V | 2.08 | 0 | +0.01% |
| nwn | nfet | 4/4 um | MND, MNN | 2.487 uA | 8.33 /V | 2.09 | 0 | +0.01% |
| nref | nfet | 4/2 um | MNR | 5.019 uA | 8.34 /V | 2.11 | 0 | +0.01% |
| ncas | nfet | 4/1 um | MNXC, MNWC | 4.949 uA | 12.40 /V | 0.889 | 0.68 V | -0.06% |
| nweak | nfet | 1/8 um | MNQ | 5.082 uA | 1.90 /V | 34.4 | 0 | outside the tables |
| pair | nfet | 4/1 um | M1, M2 | 2.464 uA | 15.50 /V | 0.442 | 0.58 V | -0.33% |
| pload | pfet | 4/2 um | MLA, MLB | 19.709 uA | 2.41 /V | 74 | 0 | +0.00% |
| pout | pfet | 4/4 um | MPX, MPW, MPC | 2.475 uA | 5.07 /V | 8.88 | 0 | +0.01% |
| pcas | pfet | 4/1 um | MPXC, MPWC, MPCC | 2.476 uA | 11.29 /V | 1.72 | 0.76 to 0.77 V | -0.03% |
| pbias | pfet | 4/4 um | MPB, MPN, MPQ | 2.543 uA | 5.03 /V | 9.12 | 0 | +0.00% |
| pweak | pfet | 1/4 um | MPR | 5.019 uA | 1.55 /V | 72 | 0 | outside the tables |

The figures are from the conveyor run of 58e31b5, and n and I_spec from the specific-current run of 58e31b5.

![gm/ID against inversion coefficient](luts/gmid_ic.png)

*gm/ID against IC at tt, 27 C, VDS 1.8 V, VSB 0 for five lengths, with the conveyor's groups at rest as dots (conveyor and specific-current runs of 58e31b5).*

The NMOS mirrors sit in moderate inversion (IC about 2) and the PMOS outputs and bias devices at the edge of strong inversion (IC about 9). The pair has the lowest IC (0.442), and the cascodes are near IC = 1 (0.889 and 1.72). The mirror load and the two weak diodes (MNQ and MPR) are deep in strong inversion, below the 4 /V end of the design region. Every 4 um group is within 0.33% of ngspice at its own bias, including the pair and the cascodes, whose sources sit between VSB nodes. In the conveyor run of 929fe79 the pair was 0.82% low. The two weak diodes are drawn 1 um wide, so the tables refuse them. Their IC above is from the direct current and the 1 um width.

## What this means for the sizer

- In the design region (gm/ID of 4 to 20 /V at no less than 1 nA/um) the tables meet the 2% gm target for both devices, in both bands, at every corner, temperature, L and VSB compared. id is within 1.00% and gm within 1.31%.
- gds is within 2% except at two pfet points of VSD near 0.1 V (up to 2.33%). gmb is within 1.30% and vth within 0.02%. The capacitances are within 2% except cgd and cdd of the nfet just above VDS = 0.4 V (up to 2.81%), where the device leaves triode.
- `Table.at_gmid` refuses a gm/ID above the peak of the line above 1 nA/um, instead of answering at a picoampere current. For the nfet at tt, 27 C, VDS 1.8 V and VSB 0 that peak is near the plateau of 17.64 to 18.53 /V (specific-current run of 58e31b5). The sizer must treat that refusal as an infeasible request.
- The tables hold a 4 um unit, and only whole units can be looked up. MNQ and MPR, drawn 1 um wide, need their own table or a direct check.

## Mismatch

The kit gives these two devices mismatch on the threshold alone, through `delvto` in its mismatch sections, with a per-device coefficient of 8.2 mV um (nfet) and 12 mV um (pfet). `python3 -m filmek mismatch` (part of `make luts`) measures what the sizer will use:

- 200 samples of a 4 um unit at each of five lengths (0.5, 1, 2, 4 and 8 um), from the tt_mm section at 27 C and |VDS| = 1.8 V, all in one deck per device. The nominal device comes from the same deck at tt.
- Fixed seeds, one per device (17 and 18), because ngspice draws every instance of a deck from one stream and a shared seed would repeat draws between the two devices.
- Each sample's dVT and dbeta/beta come from its currents at two bias points of the nominal device (gm/ID of about 15 and 5 /V), solving ln(I/I_nominal) = dbeta/beta - (gm/ID) dVT at both.
- sigma = A / sqrt(W L) is fitted through the origin with each length weighted by 1/sigma^2, which makes A the mean of sigma sqrt(W L).

| L | nfet sigma(VT) | pfet sigma(VT) | nfet sigma(beta) | pfet sigma(beta) |
|---|---|---|---|---|
| 0.5 um | 6.30 mV | 9.29 mV | 0.040% | 0.210% |
| 1 um | 3.74 mV | 6.11 mV | 0.024% | 0.126% |
| 2 um | 2.78 mV | 4.02 mV | 0.023% | 0.119% |
| 4 um | 2.21 mV | 2.88 mV | 0.019% | 0.083% |
| 8 um | 1.30 mV | 2.31 mV | 0.012% | 0.064% |

| Device | A_VT, one device | Kit coefficient | Difference | Fit error, one sigma | A_VT of a pair | A_beta, one device |
|---|---|---|---|---|---|---|
| nfet | 8.09 mV um | 8.2 mV um | -1.3% | 2.2% | 11.44 mV um | 0.063% um |
| pfet | 12.26 mV um | 12.0 mV um | +2.1% | 2.2% | 17.33 mV um | 0.32% um |

The figures are from the mismatch run of 25691a9. Both coefficients agree with the kit's within the statistical error of 1000 samples. The extracted sigma(VT) also agrees within 1% with the spread of the `delvto` values that ngspice drew for the same instances. A_beta is not a kit term. It is what the two-point extraction leaves, and at a 4/1 um nfet at gm/ID = 15 /V it adds 0.03% to a current spread of about 6% from VT, so the sizer may keep it or drop it. For two equal devices of a mirror the sizer takes sigma(dI/I) = sqrt(2) sqrt((gm/ID)^2 sigma(VT)^2 + sigma(beta)^2).
