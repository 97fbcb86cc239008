Design review
=============

The plan for the emulator and for FILMEK went through a design review before any design work started, and again after each of its three revisions. The reviewers had the requirements and the plan and nothing else. A fault was reported only where a worked case showed it, and each fault below comes with that case. The plan was then changed to answer every finding. No requirement was eased to do so.

Where a finding is covered by a part that is not built yet, the table names the part that will bring its test. Those parts stand in signoff/pending until they land.

First review
------------

These are the findings of the design review of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 32 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 1
     - With C_M near C1, z swings as far as the port. A 0.4 V port peak then needs up to 365 uA from a class-A OTA, which would draw more than the 400 uA supply row on its own.
     - high
     - The z and x swing is q/C1 in every state, so the charge range q_max is set from the OTA capacity at the bottom of the state range (m I_tail at least twice the peak i_z). The z swing is 25 to 50 mV and R_el is 2.5 to 5 kOhm. The supply budget is taken at the top of the state range, with IBIAS included.
     - The supply_ua row (supply bench) and the loop bench, when the emulator top cell is built. A sizer test that fails a design whose OTA capacity is under twice the peak i_z, when the sizer is built.
   * - 2
     - A pfet-only R_el pair with VC at 0 V is barely above threshold at ss, -40 C, 3.0 V and conducts one way only. At tt its current over the swing is so uneven that C_M differs threefold between the two charge polarities.
     - high
     - R_el is a complementary triode pair held against a poly resistor by a replica loop, with VC as a trim. The z swing is small, and the sizer holds R_el within 10% over it at ss, -40 C, 3.0 V.
     - A sizer test of the R_el budget, when the sizer is built. The pinch_pct and cm_change_pct rows, when the emulator top cell and the loop and pulse benches are built. The crossing runs outside CI, which are not made yet.
   * - 3
     - Under a current drive the port sees the emulator current lagging v_AB by about 1.6 ns across only 0.2 pF of its own. The loop has right-half-plane roots and a 10 uA step grows without bound.
     - high
     - A MIM capacitor C_P is placed across A and B and sized for 45 degrees of phase margin with the extracted port capacitance. The change row is budgeted on C_P + C_M. The first estimate of 2 to 4 pF was too small (R2.2 below).
     - The port_ring_pct row (step bench), when the emulator top cell is built.
   * - 4
     - I_off integrates on the port from RST release, not from the start of the gap, and the OTA and follower offsets reach x unbudgeted. The drift parts add up to two to four times the 5 mV row.
     - high
     - The V-I converter takes its reference from a sample of x held during RST, which cancels the stage offsets. The wp devices copy the x output devices in one common-centroid row, which holds the systematic I_off to 1 nA. Drift is budgeted from release to the end of the gap at 2.5 mV. The second review below adds an I_off servo (case 2) and a release order that makes the auto-zero work (case 5).
     - The state_drift_mv row (pulse bench), when the emulator top cell is built. The state_drift_mc_mv row over 40 mismatch samples, binding since revision 2.
   * - 5
     - The mirror areas left out the factor √2 of a pair. A 1:1 mirror of the planned area has a σ of 2.0%, so the 40 samples of the alpha_p rows can miss ±5% with a chance of 0.2 to 0.8.
     - high
     - σ(α_p) is budgeted at 0.9% and the systematic error at 1%, which takes about 23 um2 (nfet) and 50 um2 (pfet) per device. The sizer trades gm/ID, L and branch current against σ, the mirror pole and the supply row.
     - The alpha_p_mc_min and alpha_p_mc_max rows (tracking bench, 40 samples). A test of the predicted σ(α_p) against the spread of those samples, when the mismatch fits and the sizer are built.
   * - 6
     - The pinch budget was one figure with no split. Its parts (r_x C1, the mirror poles and the I_off error) already add up to about 2% before R_el C_z and wiring.
     - medium
     - The 1.6 ns delay budget is taken at the worst corner and includes R_el C_z, wiring and the follower's inner poles. I_off is held to 1 nA, which is 0.15% of pinch. The mirror pole floor follows from the delay budget. Revision 3 replaced the single delay budget with a share for each stage and a pinch predicted by the pole model (R3.1 below).
     - The pinch_pct row (loop bench), when the emulator top cell is built. A sizer test of the delay budget, when the sizer is built.
   * - 7
     - In inverted mode the port is a negative capacitance across the on-resistance of the RST switch. That is a pole of about 10 ns in the right half plane, so the port clips before release.
     - medium
     - RST forces direct mode and clamps z to VREF, and INC is sampled only while RST is high. On release the z clamp opens before the A-B short. Since the second review (case 3) INC no longer swaps p and n, so C_M stays positive in both modes.
     - The inverted-mode stretch rows, when the emulator top cell is built. A mode-change case in the level shifter bench, when the level shifter is built.
   * - 8
     - The plan called the OTA mirror ratio B. The tracking bench drives z from a source, so an OTA mirror one finger short leaves α_p unchanged and the required fault is never caught.
     - medium
     - B is now the ratio of the conveyor output mirrors and the OTA ratio is m. Fault mirror_b (a wp output mirror one unit finger short) must fail spec:alpha_p_min, and fault mirror_m (an OTA mirror one unit finger short) must fail spec:gm_error_pct. Revision 3 replaced the single finger with a share of the mirror's fingers that moves the figure by twice the row's margin (R3.5 below).
     - The faults check. mirror_b comes with the tracking bench and mirror_m with the tuning bench.
   * - 9
     - α_p is measured on the conveyor cell, so the tracking bench leaves out the top-level wiring and the C1 array.
     - medium
     - Fixed in part. i_x cannot be observed in the extracted emulator, so the conveyor layout is placed unchanged in memcap and the loop bench prints a second measure of α_p at tt from the port current against the C1 current.
     - A test that compares the two measures of α_p at tt, when the emulator top cell and the loop bench are built.
   * - 10
     - Stretch rows at 45 points and a rebuild and extraction for each fault put CI at about 55 of its 60 minutes on two cores.
     - medium
     - Stretch rows run at tt, ss and ff with the extreme supplies and temperatures only (12 points). The estimate is 45 minutes on two cores. No time cap is set on a bench run, because the project limits runs by count. A run that hangs is ended by the sign-off command's own time-out, and that fails the row.
     - The CI run, which prints its elapsed time and core count at the end.

Revision 2
----------

A second review of the plan, together with the measured conveyor, showed that the state path could not meet the pinch, change and drift rows together, that INC made the port a negative capacitance, and that the port offsets of an ordinary part fill the charge range within microseconds. The plan was revised. The state now acts on the OTA through a weak-inversion law, a lobe row was added, INC reverses the V-I converter, and an offset servo, a release sequencer and a state window were added. The locked limits gained the binding rows lobe_pct, pinch_b_pct, lobe_b_pct, pinch_mc_pct, lobe_mc_pct and state_drift_mc_mv (a stretch row before), and the stretch row lobe_inverted_pct. No limit was eased.

The revised plan then went through one more review. Its five findings are listed first, followed by the six cases of the second review with the fixes now in the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2.1
     - At 125 C the state gain S is about 20 /V, and the lobe scales with C_M/C_port. With 3 pF of C_P the 6% lobe budget needs g_m0 V_L of about 250 nA, while 0.5 mV of v_e and 0.3 nA of I_off hold g_m0 to 2.6 uS within the 2.5 mV drift budget. A behavioural run gave a lobe of 2.3% against the 4% row.
     - high
     - Both budgets are taken at 125 C with the C_M/C_port factor. The loop and pulse drives are scaled so that x swings V_L and V_P. g_m0 is about 4 uS, v_e is budgeted at 0.3 mV and I_off at 0.25 nA. A dead band in the V-I converter is the recorded fallback. Revision 3 replaced the 4 uS converter and the linear drift budget with a dead-band converter of 16 to 20 uS at 125 C (R3.4 below).
     - lobe_pct, lobe_b_pct and lobe_mc_pct (loop bench), state_drift_mv and state_drift_mc_mv (pulse bench), and a sizer test that fails when the two budgets cannot hold together at 125 C.
   * - R2.2
     - With r_x C1 of 1 ns, three further poles of 0.5 ns and C_M of 15 pF at the top of the window, a pole model gives -22, -3 and +12 degrees of port phase margin with 2, 3 and 4 pF of C_P. 45 degrees needs 6.5 pF.
     - high
     - The pole positions are budgeted (r_x C1 dominant, every other pole at most a quarter of it). The sizer computes the phase margin from its pole model with the state at either window edge, and C_P follows from it and is carried into the lobe and change budgets. Revision 3 replaced the quarter rule with a delay share for each stage and a pinch predicted by the pole model.
     - port_ring_pct with the state at its upper edge (step bench), and a sizer test of the pole model against an ngspice AC run of the same poles.
   * - R2.3
     - A state window fixed in volts (63 mV) spans a g_m ratio of 3.5 at 125 C but 9 at -40 C. With the OTA capacity set at the lower edge, the OTA draws at least 179 uA at the upper edge at -40 C, and the block about 320 to 365 uA before its other circuits.
     - high
     - The window is defined by current. Tail replicas fed from IBIAS give the edges at I_mid/k and k I_mid, so the OTA current at the upper edge is the same at every corner and temperature.
     - supply_ua with the state at its upper edge (supply bench), and gm_ratio over the window (tuning bench).
   * - R2.4
     - At 125 C a clamp that conducts because of VB must carry 26 to 130 nA at the window edge, so it still passes 10 to 20 nA 12 mV inside it. That moves VB by 11 to 13 mV over the 10 us gap.
     - high
     - No device that conducts because of VB is placed on the state node. A window comparator gates off the V-I converter's output in the outward direction at either edge, and the off-state leakage into C2 is budgeted at 0.5 nA at 125 C.
     - state_drift_mv at 125 C and state_drift_mc_mv, with a case of the pulse bench that holds the state near an edge, and the V-I converter's own leakage row.
   * - R2.5
     - The sample of x cancels the OTA offset only at V_B0. With the port charge conserved after release, x moves by C_P (C_M - C_M0) v_os / (C_port α_p C1) as the state changes, about 0.1 v_os at a 20% change. With a 20 um2 input pair the worst of 40 samples gives 0.6 to 0.8 mV of v_e, and the drift reaches 5.9 to 6.6 mV.
     - medium
     - The OTA is nulled at its input during RST with A and B shorted, or its pair is sized for a σ(v_os) of 1 mV. The term has its own line in the v_e budget. Revision 3 keeps the null and replaced the v_e budget of the linear converter with the dead band, which takes the OTA term at 0.23 v_os (R3.1 and R3.4 below).
     - state_drift_mc_mv (pulse bench, 40 samples).

The six cases of the second review, with the fix in the revised plan and the state of the project now.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 18 18

   * - No.
     - Case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - With the first plan's g_m0, C2 and x swing the state moves only a few mV in a 1 MHz cycle. The two branches of the loop then differ by under 3% of peak, and a fixed capacitor passes the pinch row.
     - high
     - The state acts through the OTA tail in weak inversion, so g_m follows VB exponentially, and g_m0 is set from the lobe budget. The loop bench reports lobe_pct, which counts only the odd (state) part of the opening, so a fixed capacitor scores 0.
     - lobe_pct, lobe_b_pct and lobe_mc_pct (loop bench).
     - Open. The OTA, the state path and the loop bench are not built yet, and the three rows are pending.
   * - 2
     - A mismatch I_off of 1% of a 10 uA branch is 100 nA, which fills the charge range within microseconds of release. Even 1 nA is 0.6 to 1.2% of q_max over 3 us.
     - high
     - An offset servo nulls the quiescent current of wp and of wn during RST, each by its own trim source, and holds the trim on a MIM capacitor after release. Its residue is budgeted at 0.25 nA.
     - pinch_mc_pct and state_drift_mc_mv (loop and pulse benches, 40 samples), and the servo's own rows.
     - Open. The conveyor reports the offsets that the servo must cover (stretch rows conveyor_ioff_mc_na, conveyor_ioffn_na and conveyor_ioffn_mc_na). The servo is not built yet.
   * - 3
     - INC swapped p and n, which made C_M negative instead of reversing the direction in which it changes.
     - medium
     - p and n stay fixed. INC reverses the sense of the V-I converter, so C_M is positive in both modes, and cm_change_pct is signed, so a change in the wrong direction fails.
     - cm_change_pct, and the incremental-mode stretch rows pinch_inverted_pct, cm_change_inverted_pct and lobe_inverted_pct.
     - Open. The V-I converter and the pulse and loop benches are not built yet.
   * - 4
     - No bench checked terminal B, so an emulator that is not floating would pass every row.
     - medium
     - The tracking bench holds alpha_n to the alpha_p limits and checks the sense of each copy. The loop bench is repeated with B driven and A held.
     - alpha_n_min, alpha_n_max, alpha_n_mc_min, alpha_n_mc_max, conveyor_wp_phase_deg and conveyor_wn_phase_deg (tracking bench), pinch_b_pct and lobe_b_pct (loop bench).
     - In part. The tracking rows are met on the conveyor (conveyor datasheet, Figures). The B-driven loop bench is not built yet.
   * - 5
     - The auto-zero sampled x while z was still clamped, so the OTA offset was not stored and the drift reached 7 mV against the 5 mV row.
     - high
     - A sequencer turns the falling edge of RST into fixed phases. The z clamp opens first, the sampling and servo hold switches open after z and x settle with A and B still shorted, then the A-B short opens, and the VB preset opens last.
     - state_drift_mc_mv (pulse bench), and the sequencer's own rows.
     - Open. The sequencer and the pulse bench are not built yet.
   * - 6
     - Nothing kept VB inside the state range. With 1 nA of I_off VB moves 1 V in 0.45 ms, and the OTA current can then climb past the supply row.
     - medium
     - The state window is defined by current (R2.3), and a window comparator gates the V-I converter's output at the edges (R2.4).
     - supply_ua and port_ring_pct with the state at its upper edge (supply and step benches).
     - Open. The window and the two benches are not built yet.

Revision 3
----------

The OTA, sized from the tables, measured a state gain S of 12.8, 17.1 and 21.9 /V at 125, 27 and -40 C, below the 16 to 35 /V that revision 2 assumed, and its G lagged by 3.0 to 4.4 ns at the upper window edge and 5.7 to 7.8 ns at the lower one. With the conveyor as built, a pole model put the pinch at 4.5 to 5.7%. The plan was revised: a delay share for each stage and a pinch predicted by the pole model, OTA mirrors sized for their delay first, a V-I converter with a dead band, the supply budget as a sum of lines, and a CI time budget. One more review, with only the requirements and the revised plan, worked cases through it. Its five findings follow. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 18 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R3.1
     - Once the state has moved, v_AB at zero charge is v_os (C_M - C_M0)/C_port. In the loop bench C_M is 23% below C_M0 at the zero crossings, so each mV of OTA offset adds 0.22% of pinch, and the 6 to 8 mV of 40 samples take 1.3 to 1.8% of the 2% row. Across the window the same term at x is 0.23 v_os, not 0.1 v_os.
     - high
     - The OTA input null during RST stays, with a reach of 12.1 mV. The pinch budget carries the offset term at 0.3%, so v_os after the null must be at most 1.4 mV over 40 samples, and the dead band takes the OTA term at 0.23 v_os. Revision 4 found the term three times larger and tightened the null to 0.2 mV (R4.2 below).
     - pinch_pct and pinch_mc_pct (loop bench), the own row ota_null_mc_mv, and a sizer test of the offset term against a hand calculation.
     - Open. The OTA input null, the top cell and the loop bench are not built yet.
   * - R3.2
     - 340 uA less 10 uA of IBIAS and 165 uA for the OTA left 165 uA for the conveyor and every other branch. The conveyor drew 131 uA with r_x of 215 to 586 Ohm, and 100 Ohm needs more follower gain.
     - high
     - The supply budget is a sum of lines (IBIAS 10, OTA 150, conveyor 150, R_el 15, V-I converter with band and comparator 20, servo and null 10, bias and sequencer 5, 360 uA in all), and the sizer fails on the sum.
     - supply_ua (supply bench), and a sizer test in which the lines miss the total by one line.
     - Open. The sizer judges the OTA's line alone, and the other cells are not sized yet.
   * - R3.3
     - In weak inversion the same current gives 1.71 times the g_m at -40 C that it gives at 125 C. With C_M of 15 pF at the upper edge at 125 C, C_M is 25.6 pF at -40 C, where 7 pF of C_P leaves 25 degrees of phase margin. Setting C_P there (9.8 pF) leaves a lobe of 4.0 to 4.5% and a change of 19.4% from the middle of the window at 125 C.
     - high
     - The window holds the g_m ratio, not g_m. The pole model and the lobe and change budgets carry C_M(T). C_P is set at the upper edge at -40 C. RST presets the state at the edge from which the mode moves it, so the change uses the whole window (about 41% at 125 C). The loop bench signs its drive so that the state moves inward with either side driven. Revision 4 sets C_P from the trade of pinch against change instead (R4.3 below).
     - cm_change_pct and lobe_pct at 125 C, port_ring_pct at -40 C, pinch_b_pct and lobe_b_pct.
     - Open. The OTA's S is measured (OTA study). The state path, C_P and the benches are not built yet.
   * - R3.4
     - With x swinging 45 mV a dead band of 3 to 5 mV takes 7 to 11% of the lobe. At 10 uS and a band of 5 mV the lobe is 3.97%, and 3.5% with x swinging 40 mV, inside the range of 10 to 13 uS that the revised table gave.
     - medium
     - g_m0 is set from the lobe budget with the band's loss and with C_P set at -40 C, which gives 16 to 20 uS at 125 C. The lobe is budgeted at the low end of the x swing and the high end of the band.
     - lobe_pct at 125 C and 3.0 V, and a sizer test of the band's loss against the behavioural value at one point.
     - Open. The V-I converter and the state budget in the sizer are not built yet.
   * - R3.5
     - The OTA's G is the mean of its two halves, so one finger short in one output mirror of N fingers moves G by 1/(2N), 12.5% at N = 4, inside the 15% row once the prediction errs the other way. A wp copy of 10 fingers one finger short moves α_p by about 5%, so alpha_p_min lands between 0.94 and 0.96.
     - medium
     - Each fault patch removes enough fingers of one mirror to move its figure by at least twice the row's margin at the counts in the committed sizes: a quarter of one wp copy, half of one OTA output mirror, or one finger where the mirror has fewer than four or three. The mirrors are never drawn smaller so that a fault gets caught.
     - The faults mirror_b and mirror_m in sign-off, and a unit test that applies each patch to a copy of the committed sizes and holds its move against twice the margin of its row (2 x 5% for alpha_p_min, 2 x 15% for gm_error_pct).
     - Met. mirror_b removes one of the four MPW fingers, which moves α_p by 25%. mirror_m removes one of the two fingers of MPA, the input of the straight PMOS mirror, so G rises by half and the gm error reads 33%.

The reviewer could not show that the CI time budget fails. It noted that the pulse bench fits only with a step limit near 20 ns through its holds and gap, and the plan now says so.

Revision 4
----------

A second simulation of the port admittance, on the extracted OTA and conveyor, showed that with wp on A the element is a negative capacitance (C_M of -42 pF at tt). It also showed that the sizer's pole model left out the wn copy, which understated the pinch driven at A by 2 to 2.4 points, that the model counted only the first crossing of unit gain, which made its phase margin 4.5 to 27.6 degrees optimistic at -40 C, and that no C_P from 10 to 80 pF met the pinch and the change together at ss, 3.0 V, 125 C. The plan was revised with the port wiring, a lead on each copy, C_P from the trade of pinch against change, and the port bench. One reviewer then read the revised plan, and its five findings follow. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4.1
     - Each pulse steps x by V_P at the preset edge, but as C_M falls the same charge steps it by only about 0.4 V_P at the far edge (C_P of 42.8 pF, 125 C). At V_P of 15 mV that is 6 mV against a 5 mV dead band (V_D), so the state stalls, and the bench's own ten pulses change the port by 18.8 to 23.7% where the full-window budget gave 29.8%.
     - high
     - The change budget follows the pulse bench's own train through its holds, rests, dead band and gating, at 125 C with the least g_m0 and R_el. V_P is 25 to 30 mV, so the far-edge step stays at least twice V_D and inside V_L. g_m0 is stated for the chosen C_P.
     - cm_change_pct at 125 C (pulse bench), and a sizer test in which a train whose far-edge step is under V_D fails the change budget. Both come with the window law, the pulse-train model and the emulator top cell, which are not built yet. Until then the sizer budgets the change over the full window, (1 - 1/ratio) C_M/C_port at 125 C, and prints it with the committed sizes.
   * - R4.2
     - At a zero crossing (C_M0 - C_M)/C_port is about 1.8 times the lobe and the port peak is about 11 mV (tt, 3.3 V, 27 C), so a lobe of 8% and 0.7 mV of v_os add 0.9% of pinch, not 0.3%, and 1.6% at -40 C. With the pole model's 1.5% that puts pinch_mc_pct near 2.4%, and the servo's residue had no line.
     - high
     - The sizer computes the term at each temperature as 1.8 lobe(T) v_os C_M0/(V_L α_p C1). The null must leave at most 0.2 mV over 40 samples and 0.13 mV of systematic residue, for example through a trim pair at about 1/16 of the main pair's g_m, which keeps the 12.1 mV reach. The servo's residue has a 0.1% line, so the pinch splits into 1.5 + 0.3 + 0.1 = 1.9%.
     - pinch_mc_pct (loop bench), when the emulator top cell is built. The null's own rows ota_null_mv and ota_null_mc_mv, and a sizer test of the term against a hand calculation, when the offset servo and the OTA input null are built.
   * - R4.3
     - Each lead is a lead-lag pair whose pole (4 to 7 MHz) leaves a gain shelf of up to 1.25 at the unit-gain crossing near 15 to 20 MHz. A loop model fitted to the second simulation gave 32 degrees on B and 6 on A at 42.8 pF with both leads in, and the 65 pF that 45 degrees on A needs leaves C_M/C_port at 0.32 at 125 C and a change of 15.5 to 22% over ten pulses.
     - high
     - The lead's pole, its shelf and its lift are in the sizer's pole model, and C_P comes from the trade of the pinch, change and phase budgets, never below 45 degrees on both copies with the leads in. The wn turn's delay is cut at its source (MND and MNN at twice the current, area held). The window's currents become a mix of IBIAS and a PTAT current chosen by the sizer, which narrows the 1.76 spread of the pair's g_m over corners and temperature that leaves C_M/C_port small at 125 C (the architecture, Loop lag and port loop stability).
     - port_ac_margin_a_deg, port_ac_margin_b_deg, port_ac_gain_a_db and port_ac_gain_b_db (port bench, at 45 points and both edges), the sizer's C_P from the three budgets, and a test of the pole model against the port bench at one point, all built now. The leads enter the model with the conveyor's leads work. port_ring_pct (step bench) and cm_change_pct at the chosen C_P, when the emulator top cell is built.
   * - R4.4
     - One C_P gives about 1.4 times the C_M/C_port at -40 C that it gives at 125 C. A 25% change at 125 C with C_M of 30 pF allows at most 56.7 pF of C_A + C_P, so C_M/C_port is 0.48 at -40 C and the 1.5% pinch needs a lag of at most 4.9 ns there, while the copy (2 ns), the OTA (2.6 ns) and R_el C_z (0.5 ns) already take 5.1 ns.
     - medium
     - The lag of the whole path at the upper edge (copy, OTA and R_el C_z) has its own line, taken at each point's own C_M/C_port and measured as the port bench's pinch for each driven side. The copy rows allow 2 ns of lag and 6 ns of lead, because the leads may also take the OTA's lag, which the tracking bench cannot see.
     - port_ac_pinch_a_pct and port_ac_pinch_b_pct at 45 points with the state at the upper edge (port bench), built now. conveyor_wp_lag_ns and conveyor_wn_lag_ns (tracking bench), when the leads are built.
   * - R4.5
     - A lead of τ_L on a copy with a 1:n replica lifts its gain at 1 MHz by about (2π f τ_L)² (2n + 1)/2, 1.0% for wp at ss, 125 C. A wn lead that cancels 9.2 to 17.9 ns needs τ_L of 12 to 16.5 ns, a lift of 2.5 to 4.2%, which takes alpha_n_max from 1.0103 to 1.045 to 1.053 and alpha_n_mc_max to about 1.051.
     - medium
     - The lift is in the sizer's α_p and α_n budgets, computed from the network with the lead's pole, and n is chosen against the lift and the shelf together. Cutting the turn's delay (R4.3) keeps the wn lead no larger than the wp lead.
     - alpha_n_max, alpha_n_mc_max and alpha_p_max (tracking bench), met today at 45 points and over 40 samples, which must hold once the leads are in. A sizer test of the lift against the network's response at one point, when the leads are built.

The reviewer could not show that the supply sum or the CI time table fails.
