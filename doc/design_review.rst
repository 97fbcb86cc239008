Design review
=============

The plan for the emulator and for FILMEK went through a design review before any design work started. The reviewers had the requirements and the plan and nothing else. A fault was reported only where a worked case showed it, and each fault below comes with that case. The plan was then changed to answer every finding. No requirement was eased to do so.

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
     - A MIM capacitor C_P of 2 to 4 pF is placed across A and B and sized for 45 degrees of phase margin with the extracted port capacitance. The change row is budgeted on C_P + C_M.
     - The port_ring_pct row (step bench), when the emulator top cell is built.
   * - 4
     - I_off integrates on the port from RST release, not from the start of the gap, and the OTA and follower offsets reach x unbudgeted. The drift parts add up to two to four times the 5 mV row.
     - high
     - The V-I converter takes its reference from a sample of x held during RST, which cancels the stage offsets. The wp devices copy the x output devices in one common-centroid row, which holds the systematic I_off to 1 nA. Drift is budgeted from release to the end of the gap at 2.5 mV. The second review below adds an I_off servo (case 2) and a release order that makes the auto-zero work (case 5).
     - The state_drift_mv row (pulse bench), when the emulator top cell is built. The stretch row state_drift_mc_mv over 40 mismatch samples.
   * - 5
     - The mirror areas left out the factor √2 of a pair. A 1:1 mirror of the planned area has a σ of 2.0%, so the 40 samples of the alpha_p rows can miss ±5% with a chance of 0.2 to 0.8.
     - high
     - σ(α_p) is budgeted at 0.9% and the systematic error at 1%, which takes about 23 um2 (nfet) and 50 um2 (pfet) per device. The sizer trades gm/ID, L and branch current against σ, the mirror pole and the supply row.
     - The alpha_p_mc_min and alpha_p_mc_max rows (tracking bench, 40 samples). A test of the predicted σ(α_p) against the spread of those samples, when the mismatch fits and the sizer are built.
   * - 6
     - The pinch budget was one figure with no split. Its parts (r_x C1, the mirror poles and the I_off error) already add up to about 2% before R_el C_z and wiring.
     - medium
     - The 1.6 ns delay budget is taken at the worst corner and includes R_el C_z, wiring and the follower's inner poles. I_off is held to 1 nA, which is 0.15% of pinch. The mirror pole floor follows from the delay budget.
     - The pinch_pct row (loop bench), when the emulator top cell is built. A sizer test of the delay budget, when the sizer is built.
   * - 7
     - In inverted mode the port is a negative capacitance across the on-resistance of the RST switch. That is a pole of about 10 ns in the right half plane, so the port clips before release.
     - medium
     - RST forces direct mode and clamps z to VREF, and INC is sampled only while RST is high. On release the z clamp opens before the A-B short. Since the second review (case 3) INC no longer swaps p and n, so C_M stays positive in both modes.
     - The inverted-mode stretch rows, when the emulator top cell is built. A mode-change case in the level shifter bench, when the level shifter is built.
   * - 8
     - The plan called the OTA mirror ratio B. The tracking bench drives z from a source, so an OTA mirror one finger short leaves α_p unchanged and the required fault is never caught.
     - medium
     - B is now the ratio of the conveyor output mirrors and the OTA ratio is m. Fault mirror_b (a wp output mirror one unit finger short) must fail spec:alpha_p_min, and fault mirror_m (an OTA mirror one unit finger short) must fail spec:gm_error_pct.
     - The faults check. mirror_b comes with the tracking bench and mirror_m with the tuning bench.
   * - 9
     - α_p is measured on the conveyor cell, so the tracking bench leaves out the top-level wiring and the C1 array.
     - medium
     - Fixed in part. i_x cannot be observed in the extracted emulator, so the conveyor layout is placed unchanged in memcap and the loop bench prints a second measure of α_p at tt from the port current against the C1 current.
     - A test that compares the two measures of α_p at tt, when the emulator top cell and the loop bench are built.
   * - 10
     - Stretch rows at 45 points and a rebuild and extraction for each fault put CI at about 55 of its 60 minutes on two cores.
     - medium
     - Stretch rows run at tt, ss and ff with the extreme supplies and temperatures only (12 points). A bench run is capped at 6 s of CPU. The estimate is 45 minutes on two cores.
     - The CI run, which prints its elapsed time and core count at the end.

Second review
-------------

The changed plan went through a second design review. It found six more cases, which change the rules for parts that are not built yet. Until those parts land, the rows of the benches that will cover them stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 14 28 18

   * - No.
     - Case
     - Severity
     - Status
     - Rule for the part
     - Covered by
   * - 1
     - With the planned g_m0, C2 and x swing the state moves only a few mV in a 1 MHz cycle. The two branches of the loop then differ by under 3% of peak, and a fixed capacitor scores 0% on the pinch row.
     - high
     - Not built yet (loop bench), listed as memcap:spec:pinch_pct.
     - The loop bench also reports the lobe opening, the voltage difference between the two branches at equal charge, with a minimum well above the pinch error. g_m0 and the drift offsets are sized to meet it.
     - The loop bench, when the emulator top cell is built.
   * - 2
     - A mismatch I_off of 1% of a 10 uA branch is 100 nA, which fills the charge range within microseconds of release. Even the nominal 1 nA is 0.6 to 1.2% of q_max over 3 us, not 0.15%.
     - high
     - Held for the conveyor. Its wp offset at rest is 0.02 nA without mismatch but 26 to 711 nA over 40 samples (stretch row conveyor_ioff_mc_na). The servo is not built yet, listed as memcap:spec:state_drift_mv.
     - An I_off servo that nulls during RST and holds after release is part of the block. Its residue is budgeted together with mismatch, and the loop and pulse benches run over mismatch samples.
     - The tracking bench reports the wp quiescent offset (I_off) at rest on the conveyor. The loop and pulse benches over mismatch samples, when the emulator top cell and the servo are built.
   * - 3
     - INC swaps p and n, which makes C_M negative instead of reversing the direction in which it changes.
     - medium
     - Not built yet, listed as filmek:stretch:inverted and memcap:spec:cm_change_pct.
     - p and n stay fixed, and INC reverses the sense of the V-I converter, so C_M is positive in both modes. The modes are renamed after the direction of change.
     - The loop and pulse benches check the sign of the capacitance and the sign of its change in both modes, when the emulator top cell is built.
   * - 4
     - No bench checks terminal B, so an emulator that is not floating passes every row.
     - medium
     - Fixed for the conveyor in part. alpha_n is held to 0.95 to 1.05 by binding rows of our own at the 45 points and over 40 samples, and is met. The wn offset at rest is a stretch row with the 1 nA limit of wp, and is missed (100 to 356 nA without mismatch). The B-driven loop bench is not built yet, listed as memcap:spec:pinch_pct.
     - The tracking bench reports alpha_n (``|i_wn / i_x|``) and the wn quiescent offset with limits like those for wp. The loop bench is repeated with A held and B driven.
     - The rows alpha_n_min, alpha_n_max, alpha_n_mc_min, alpha_n_mc_max and conveyor_ioffn_na (tracking bench). The B-driven loop bench, when the emulator top cell is built.
   * - 5
     - The auto-zero samples x while z is still clamped, so the OTA offset is not stored and the drift reaches 7 mV against the 5 mV row.
     - high
     - Not built yet, listed as memcap:spec:state_drift_mv.
     - On release the z clamp opens first. z and x then settle with A and B still shorted, the sampling switch opens, and the A-B short opens last.
     - The pulse bench with a deliberate OTA input offset in the bench, when the emulator top cell is built.
   * - 6
     - Nothing keeps VB inside the state range. With 1 nA of I_off VB moves 1 V in 0.45 ms, and the OTA current can then climb past the supply row.
     - medium
     - Not built yet, listed as memcap:spec:supply_ua and memcap:spec:port_ring_pct.
     - The circuit limits VB, or the control derived from it, to the state range.
     - The supply and step benches with the integrator driven to its upper limit, when the emulator top cell is built.
