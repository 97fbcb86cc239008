# FILMEK

FILMEK sizes thick-oxide analog blocks on SKY130 from lookup tables of its own, writes their netlists and tiles their layouts as Magic Tcl. We prove it on one block, the single-VDCC floating charge-controlled memcapacitance emulator of Tatović and Petrović, "Realization of a memcapacitance emulator utilizing a singular current-mode active block". The block uses nfet_g5v0d10v5, pfet_g5v0d10v5 and cap_mim_m3_1 on one supply of 3.0 to 3.6 V.

## Commands

| Command | What it does |
|---|---|
| `make` | builds the lookup tables and the mismatch fit where they are missing or older than their code, sizes the OTA and the conveyor, writes the netlists and layouts, and runs sign-off |
| `make test` | runs the unit tests |
| `make luts` | builds the lookup tables and the mismatch fit into build/luts afresh |
| `make cases` | rewrites the small table of the unit tests in tests/cases/luts |
| `make size` | sizes the OTA and the conveyor from the tables and the targets into build/filmek (sizes.toml and predicted.csv) |
| `make sizes` | runs `make size` and copies its sizes.toml and port.param over the ones in designs/memcap; sign-off holds them equal |
| `make cells doc` | rewrites the committed netlists and device tables after a change of sizes; sign-off holds them equal to the ones it builds |

`make` and `make test` are the whole set-up on a fresh clone beside the machine's tools (ngspice, Magic, Netgen, KLayout, signoff, GNU make and patch). Each installs numpy and scipy from PyPI where python3 lacks them, and `make test` installs pytest too. CI runs just these two after its installs. On a fresh clone of 606846a, pinned to two cores, the whole of .ci/run took 19 min 25 s: 1007 unit tests in 3 min 11 s, sign-off's spec rows in 3 min 38 s (the port bench among them) and its faults in 1 min 15 s, by its log lines, with the sizer most of the rest. On the same machine the sizer of 2d689d5, before the port loop's changes, took 10 min 35 s with other runs beside it, so the rise against the run of bebea65 below, made on another machine, is mostly the machine's. On a fresh clone of bebea65 on two cores the whole of .ci/run took 10 min 45 s: the installs 3 s, the tables 1 min 23 s, the mismatch fit 25 s, the 919 unit tests 1 min 19 s, netlists and tiling 2 s, the sizer 4 min 32 s (the OTA's ranking of its mirror choices 40 s and its search 2 min 51 s) and sign-off 3 min 1 s (from the times of its log lines). The run of 2f01e61, before the OTA's delay search, took 7 min 58 s with the sizer at 1 min 56 s.

Sign-off is `signoff run signoff/memcap.toml`. Only a run whose last line is `SIGNOFF PASS` counts as signed off. `SIGNOFF OPEN` means that every failure is on the pending list, and that is not a sign-off.

## Lookup tables

`make luts` runs ngspice once for every device (nfet_g5v0d10v5 and pfet_g5v0d10v5), corner (tt, ss, ff, sf and fs) and temperature (-40, 27 and 125 C), 30 runs in all, each with one thread in its own folder under build/luts/run, as many at a time as there are cores. Each run sweeps VGS and VDS from 0 to 3.6 V and VSB from 0 to 1.8 V for ten lengths from 0.5 to 8 um at a unit width of 4 um, and saves ID, gm, gds, gmb, vth, cgg, cgs, cgd, cdb and cdd with the settings of the run. The pfet is tabulated in magnitudes. The 30 runs took 106 s on two cores in the build of 58e31b5, and the mismatch fit another 30 s.

A table does not depend on the supply, so one table covers 3.0, 3.3 and 3.6 V by its range. The sizer evaluates every bias point at each of the three supplies, which makes 45 points with the five corners and three temperatures. A look-up outside the table is an error that names the axis. The lengths form a set, so a length between two of them is refused too. The accuracy of the interpolation is given in the lookup table study.

## Sizer

`make size` reads designs/memcap/targets.toml, the budgets of the OTA stage, and sizes the OTA from the tables: the input pair, the tail whose gate is the state VB, the PMOS mirrors of ratio m, the NMOS mirror, and the tail replicas that set the window edges I_mid/k and k I_mid. It predicts each candidate's operating point and transconductance G at every one of the 45 points and five state steps, and solves G at 1 MHz on the small-signal network of the signal path, with the tiler's metal and each unit's diffusion, for its delay at both edges of the window. It ranks every m, length of the signal mirrors and count of mirror input units by that delay, and takes the first that meets the binding budgets: the G ratio over the window, the output capacity, the supply current at the upper edge, the G ratio over mismatch, the copy error of the bias groups, and the reach of the input null, which the systematic offset and 4 sigma(v_os) must stay within. Within each, a miss's remedy is applied in turn: a longer bias group, more tail units, the next k or larger replicas. The delay budgets are written beside the sizes when missed (targets.toml, `reported`). A budget that no candidate meets stops it with an error that names the budget, the group and the worst point. The predicted figures are written beside the sizes in sizes.toml. The tuning testbench holds ngspice's G of the extracted cell against predicted.csv. The OTA datasheet and the OTA study give the figures. The conveyor stage (filmek/size/conveyor.py) finds the conveyor's operating point from the tables, builds its small-signal network with the tiler's wiring on every net, and solves it for r_x, the lag of x behind z, the peak of the follower's gain, the copies' errors and delay, and sigma(alpha_p) from the mismatch fit. It takes the candidate of least lag that meets the binding budgets, and writes the budgets that it is allowed only to report (targets.toml, `reported`) beside the sizes when they are missed. The pole model of the port loop (filmek/size/loop.py) joins the two stages. It drives the port at A through the wn copy and at B through the wp copy, at both edges of the window and all 45 points, and counts every crossing of unit loop gain and of -180 degrees from 10 kHz to 10 GHz. It finds the least C_P that gives the phase margin on both sides, with the target raised by the model's measured error against the port bench (targets.toml, `margin_error_deg`), and then takes the C_P above it with the largest least margin of the pinch and change budgets. Where no C_P meets them all, sizes.toml says which budgets collide and where. The port bench's R_el, C1 and C_P are written to designs/memcap/port.param.

## Status

The conveyor and the OTA stage of the VDCC are built, and both are sized by FILMEK. The port bench joins them as in the emulator, with R_el, C1 and C_P as bench elements until their cells are built. The OTA meets its G ratio, prediction and supply rows and misses its delay rows, and the conveyor meets its alpha_p and alpha_n rows. The conveyor meets its peaking budget and misses its r_x and lag budgets (the two datasheets give the figures and the runs that made them, and the two studies the attempts). With the sizer's C_P of 168.1 pF the port bench meets its phase and gain margin rows on both sides and its pinch row driven at B, and misses its pinch row driven at A, where the wn copy's lag sets it (1.87 to 2.30% against 1.5%). No C_P meets that pinch and the change budget together until the copies' leads are built (port-loop study). At that C_P the built VDCC already misses two of the requirements' rows: that pinch is over the 2% of the pinched loop too (sign-off run of 719f347), and the pole model's change of the port capacitance over the whole window is 10.9% against the 20% of the pulse row (port-loop study, The trade). Sign-off ends in SIGNOFF OPEN, so the block is not signed off. The other cells of the emulator are not built yet. Everything that is not met or not built stands in signoff/pending, which CI prints after every run.

## Tools

| Tool | Version on this machine | Used for |
|---|---|---|
| python3 with numpy, scipy and pytest | 3.11 | FILMEK and its tests |
| matplotlib | from PyPI | the plots of the studies only, not used in CI |
| ngspice | 45 | characterisation and benches |
| Magic | 8.3.629 | layout from the tiler's Tcl, DRC and extraction |
| Netgen | 1.5.321 | LVS |
| KLayout | 0.30.8 | DRC |
| signoff | installed on the machine | the project's sign-off command |

The SKY130 kit is read from `$PDK_ROOT/$PDK` (/opt/pdk/sky130A by default).

## Repository

| Path | Contents |
|---|---|
| filmek/ | the tool, run as `python3 -m filmek` |
| designs/memcap/targets.toml | the budgets and candidates of the OTA and the conveyor, and the port loop's targets |
| designs/memcap/sizes.toml | device sizes, written by `make sizes` |
| designs/memcap/port.param | the port bench's R_el, C1 and C_P, written by `make sizes` |
| cells/ | netlists written by `make cells` and committed |
| benches/ | ngspice testbenches and their post scripts (tracking, tuning, powerup, port) |
| signoff/ | memcap.toml, the locked memcap.limits.toml, pending, and crossings.toml for the corner crossings run outside CI |
| tests/ | pytest, with cases/ (our own inputs, among them the small tables written by `make cases`) and faults/ (deliberate test bugs as patches); files taken from elsewhere will go in fixtures/, and there are none yet |
| doc/ | datasheet.md (conveyor), ota.md (OTA datasheet), the device tables written by `make doc`, design_review.rst, studies/, and runs/ with the figures of each run that a document cites |
