.. ----------------------------------------------------------------------------
.. design_review.rst  review findings and the runs that cover them
.. ----------------------------------------------------------------------------

NIPAF design review
===================

1. Findings
-----------

The plan was reviewed before design work by reviewers who had no part in it,
and again later by reading the plan and the specification. Each finding below
is a failing case that was worked through, with its severity, the fix now in
the design (or the reason for none) and the bench that covers it. The result
column gives that bench's figure at the typical corner from the run
``signoff run signoff/nipaf.toml`` on the schematic, unless it names another
run.

.. list-table::
   :header-rows: 1
   :widths: 8 28 8 26 14 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result at tt
   * - O1, B2, B3, M5
     - Every input device runs with V_SD = V_FB. At 0.13 V to 0.15 V the node
       gain falls to 5 to 13, the passband loses up to 2.8 dB and the drain
       term sets THD near -30 dB.
     - serious
     - V_FB from the bias current through res_high_po, centred where the
       junction row keeps margin. Two drains per node, input unit scaled by
       the measured DC gain, integrating unit doubled so that node A swings
       half the output.
     - unit bench, thd bench (least V_SD), ac bench, junction bench at 70 C
     - gmb 3.05 uS, g_out 0.13 uS per side; least V_SD 129 mV; f-3dB
       9.55 kHz, shape error 0.30 dB; 192.8 mV at 70 C; THD -43.6 dB (-43.0 dB
       at slow)
   * - O2
     - The two integrating nodes form a positive common-mode loop through the
       bulk-driven units, with a right-half-plane root when the capacitance is
       floating only.
     - serious
     - A third of each node's capacitance is grounded MIM. Each CMFB is sized
       for about four times a unit's gmb of common-mode conductance (design
       calculation, not a measured figure).
     - stability bench with all loops closed; a common-mode step on each node
       pair is not built, because the deck cannot reach the inner nodes
     - every loop stable, least margin 73 degrees; wake-up common mode
       within 1.3 mV
   * - O3
     - A CMFB with its dominant pole at VCN sits above the node's own
       common-mode pole, with 1 to 40 degrees of margin.
     - serious
     - Node-dominant loops. The VCN diode runs at 0.17 uA and drives only
       long-L load gates.
     - stability bench, each loop broken at its pin pair with the others
       closed
     - node A loops 78 to 80 degrees, node B loops 86 to 90 degrees, bias
       loop 73 degrees
   * - O4, B4
     - Bulk-driven lvt gmb/ID is 4.4 to 6, not 9, so the currents, well step
       and noise were wrong.
     - serious
     - Budgets on gmb/ID 5.3 (tables), 0.57 uA per side, NMOS loads with long
       L.
     - make tables; noise bench with each group's share printed
     - tables give gmb/ID 5.30 V^-1 at W/L 100/8; 97.4 uVrms (loads 84 %,
       input pairs 16 % of the power)
   * - O5
     - A weak-inversion CMFB sense loses 40 % of its gain at +/-50 mV per side.
     - moderate
     - Bulk-driven sense pair with source degeneration of about sqrt(3),
       whose even-order error cancels the units' cubic term.
     - stability bench at both peaks of a 200 mVpp tone, as DC offsets
     - node A margin 79.9 degrees at rest and 80.1 degrees at the peaks
   * - M1, B1
     - The kit's passive spread alone is 1.67 to 1, so the crossings of
       passives against transistors leave the +/-25 % window.
     - serious
     - The CI corners keep margin (8.40 kHz to 11.14 kHz measured). The
       crossings are run once outside CI.
     - ac bench at the crossings
     - not run yet (listed in signoff/pending)
   * - M2
     - An output clamp to VSS forward-biases the wells that OUTP and OUTN
       drive, 145 nA in power-down and a 1.2 mA peak at each wake.
     - serious
     - PMOS clamps from every integrating node and both outputs to VDD, VDDA
       left without a DC sink in power-down.
     - pd bench (VDDA and branch currents); wake bench (peak supply current,
       largest forward bias)
     - 0.46 nA in power-down, VDDA 0.90 V (signoff sim pd --corner tt; the
       row itself runs at fast, 42.2 nA); wake peak
       239 uA, and the largest forward bias during wake-up is 309 mV, above
       V_FB, so this part of the case is still open
   * - M3, B5
     - A header of pfet_01v8 at L = 0.15 um leaks 680 nA at ff, 70 C, 0.99 V.
     - moderate
     - pfet_01v8 at L = 0.25 um, 1200 fingers.
     - pd_block bench (drop and off-current); pd bench
     - drop 1.3 mV at 25 uA; at slow 12.3 mV; off-current at fast 0.22 nA
   * - M4
     - A start-up branch that turns off only when the loop carries current
       stays on in power-down and draws over 100 nA.
     - serious
     - Start-up enabled by PDB.
     - pd bench; wake bench; startup bench
     - power-down as M2; the tone is within 0.0001 dB of its final amplitude
       from 0.4 ms; 577 nA after the 10 ms ramp
   * - R2.1
     - The driving stage powers down with the macro and its output falls to
       0 V. The input unit's wells are pulled to 0 V through 10 kOhm while its
       drains are clamped to VDD.
     - serious
     - The pin table requires INP and INN at or above the active VCM level in
       power-down, or released (high impedance). VCM itself is pulled to VDD
       in power-down. The released case is a row of this project's
       configuration.
     - pd bench with the inputs at 0 V (run once, outside CI); pd_float bench
       and its row
     - at fast, 39.3 uA from VDD into the inputs with them at 0 V (the pd
       deck with the hold level set to 0 V, run once); 44.7 nA with the
       driving stage released (row met at fast)

   * - C1
     - Mismatch moves the node common modes (CMFB mirror W/L 2/8, loads W/L
       1/8) and V_FB (bias comparator mirror, VCM copy): forward bias at 70 C
       reached 220.6 mV and THD -38.8 dB at slow over 30 samples.
     - serious
     - CMFB sense pair at a whole unit current, degenerated W/L 12/12 mirror,
       larger VCN diode and loads (design notes, section 5.1). The V_FB part
       is not mended in this revision (section 5.4).
     - junction bench and thd bench, 30 samples at every corner
     - node common-mode sigma 1.5 mV to 1.9 mV (was 5.8 mV to 10.5 mV);
       forward bias 209.3 mV worst (open then; 196.9 mV and met with the
       reference of section 3, case R4.2); THD -40.00 dB worst, met
   * - C2
     - PSRR depends on the driving stage: 28 dB to 31 dB with the inputs
       held.
     - serious
     - The driving stage's common mode must follow VCM through a loop of at
       least 10 kHz (pin table). The bench fixture does so.
     - psrr bench, 30 samples; psrr_held_db reported
     - 46.8 dB worst (slow)
   * - C3
     - The passive crossings leave the cutoff window.
     - serious
     - None within the kit's devices without trim. Recorded and listed.
     - make crossings (doc/crossings.rst)
     - 13.55 kHz and 6.93 kHz, listed as open
   * - C4
     - The start-up row has no upper bound, so the loop's second stable
       state passes it.
     - moderate
     - Release bench from VBL at VSS, and rows bounding the settled current
       to 50 nA to 1200 nA on both start-up benches.
     - startup and startup_release benches
     - 528 nA to 677 nA on both
   * - C5
     - During wake-up the wells see 0.25 V to 0.31 V of forward bias for
       tens of microseconds (reported by the wake bench, not a row).
     - moderate
     - Node clamps, output clamps and the VCM pull-up released only once
       VBP has settled, with a boost on VBP's fall (design notes,
       section 2.6).
     - wake bench (vfwd_wake_cm_mv, reported), 30 samples at slow and fast
     - 182 mV, 177 mV and 196 mV at tt, slow and fast, equal to the settled
       forward bias; 206.7 mV worst of 30 at fast, which is that sample's
       settled level
   * - SM1
     - The model's PSRR needs each unit's differential current per volt of
       VCN and per volt of common mode on its wells under mismatch, and no
       block bench gave them. With the units' own supply current alone the
       model read 73.0 dB rms against 62.0 dB on the transistors at tt.
     - moderate
     - The unit bench drives VCN and both wells alike at 1 kHz, and the
       model solves the common-mode equations for each node's VCN ripple
       and each unit's well error against VCM (design notes, section 7.2).
     - model bench against the psrr bench, 30 samples, three corners
     - 61.0 dB rms on the model against 62.0 dB on the transistors
   * - SM2
     - The plan places the VCN pole above 1 MHz. The cmfb bench built for
       the model shows the CMFB's common-mode conductance 3 dB down at
       224 kHz (node B) to 251 kHz (node A), with -93 degrees there, so the
       loop has a second pole near that point.
     - minor
     - None needed for the rows. Every CMFB loop keeps its margin with the
       other loops closed. The model keeps one pole at the measured 3 dB
       point, so its common-mode equations are approximate above 100 kHz.
     - cmfb bench, stability bench
     - 251 kHz and 224 kHz; common-mode conductance 14.8 uS and 16.1 uS
       per side, 4.9 and 5.3 times a unit's gmb (case O2); least phase
       margin 62.4 degrees

2. Observations from the first cut
----------------------------------

Two results of the first cut go beyond the findings above. The bias loop
oscillated once the whole filter loaded its node (design notes, section 2.1),
which the bias block bench alone could not show. The wake bench showed a
forward bias of up to 0.57 V after PD falls, from a fourfold overshoot of the
bias current. A weaker start-up kick brought it to 0.25 V to 0.31 V across
the corners (design notes, section 2.5), and the clamp release of case C5
removed the rest. The distortion was first set by the common-mode ripple of
the bulk-driven sense (design notes, section 3.3), which no finding above
named.

3. Review of the reference
--------------------------

The reference was changed so that V_FB no longer rises with temperature, and
the change was reviewed as the plan was (Revision 4 of the architecture,
section 11). The built V_FB is the loop's well step plus R_X times the
string current and a complementary current I_C, which falls to a third from
0 C to 70 C (design notes, sections 2.7 to 2.12). Each case below gives the
run that covers it. Figures marked bias bench come from the bias bench runs
inside the run ``signoff run signoff/nipaf.toml`` of this revision's
netlists (schematic nipaf_bias and nipaf_vcm, each temperature an operating
point at the corner's process and passives).

.. list-table::
   :header-rows: 1
   :widths: 8 28 8 26 14 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R4.1
     - Only VCM loses its slope, and the replica well W1 keeps it, so the
       cutoff follows the growing offset at 0 C.
     - serious
     - VCM comes from a string that copies the bias string at twice its
       current, with a copy of I_C into its top part. Both strings share
       the same I_C line, and their sinks sit behind diodes of equal
       density.
     - bias bench (w1_off at 0 C and 70 C, the vcm_offset row);
       crossings tt_cold and ff_cold_passives_low
     - w1_off within 0.36 mV at 0 C and 70 C at every corner (largest
       0.36 mV, slow, 0 C, CI of 85a9fc0); 0.24 mV at tt_cold and 0.32 mV at
       ff_cold_passives_low, whose cutoff is 12.26 kHz (make crossings on
       revision 2b08968)
   * - R4.2
     - The junction budget counted V_FB alone, not the node offsets and
       the resistor corners.
     - serious
     - V_FB at 70 C set to 181.5 mV to 188.0 mV over the corners and supply
       ends (bias bench); the loop's offset cut by the comparator at half
       the loop current and by four times the area in the replicas,
       comparator mirrors and sinks (design notes 5.6): V_FB's sigma in the
       whole filter at fast fell from 3.7 mV to 2.0 mV (junction bench, 30
       samples).
     - forward_bias row, 30 samples at every corner, both supply ends;
       thd row, 30 samples at every corner
     - forward bias 194.2 mV worst of 180 runs (fast, 0.81 V, sample 8),
       none within 4 mV of 200 mV; THD -43.51 dB (tt), -43.05 dB (slow),
       -41.22 dB (fast) worst of 30, none within 1 dB of -40 dB; both met
       in the run signoff run signoff/nipaf.toml on commit 391cf71
   * - R4.3
     - A PNP with its base on VSS and an amplifier does not fit at ss,
       0.81 V, 0 C.
     - serious
     - Emitter on VDDA, base on its own n-well node, sunk by 1.25 times I_G
       so that the base current is a quarter of I_G. No amplifier; I_G is
       mirrored from a well diode on the loop node.
     - bias bench (V_EB, branch currents, headroom_0c_mv: the least V_DS
       less V_DSAT of every current source of the reference); pd row;
       startup rows
     - V_EB 710 mV at slow, 0 C; least V_DS less V_DSAT 55 mV at slow,
       0 C (146 mV tt, 238 mV fast); start-up 552.6 nA (tt) and 516.1 nA (slow)
       after the ramp, 515.7 nA (slow) and 661.2 nA (fast) after the
       release (signoff sim, netlists before the comments and junction
       areas were tidied); the pd row of this revision was not recorded
       here
   * - R4.4
     - A slower bias loop could leave V_FB drifting when the clamps
       release.
     - moderate
     - The loop node carries 70 pF with a 150 kOhm zero resistor, the
       least that holds the phase margin with the stacked mirrors (design
       notes 2.14). The well diode of the reference hangs on VBL, which is
       free from the first microsecond, not on VBP, which is held at VDD
       until the release.
     - wake bench, wakeup rows; bias bench (wake_vfb_drift_mv)
     - wakeup rows met at every corner, worst 0.008 dB and 1.49 mV at slow
       (run on commit 391cf71); the bias bench's own wake-up copy, which
       has no VBP boost, gives 6.4 mV of V_FB drift in the window at slow
       (4.1 mV before the stacks). The slow wake-up misses above about
       72 pF, so the capacitor has little in hand there.
   * - R4.5
     - The slope itself: V_FB rose from 0 C to 70 C.
     - serious
     - The reference above.
     - vfb_slope row (bias bench, every corner)
     - V_FB at 0 C less V_FB at 70 C: 5.1 mV (tt), 5.3 mV (slow),
       4.0 mV (fast) (run on commit 391cf71), against -14.1 mV, -12.1 mV
       and -16.8 mV before (the same bench on the netlists of revision
       47752fb)
   * - S1
     - At ff, 0.99 V with the passives high the kick held a low-current
       state and the filter never woke.
     - serious
     - xms4 of three L 20 in series (design notes 2.15).
     - nipaf_ff_passives_high rows
     - met, 1.60 mV worst (CI of 85a9fc0)
   * - S2
     - At ss, 70 C with the passives high the cutoff read 7.49 kHz, 8 % below
       its 0 C figure.
     - moderate
     - VBP diode carries 1.17 I less 1.04 I_G (design notes 2.16).
     - nipaf_ss_passives_high rows
     - met, 7.56 kHz (CI of 85a9fc0)

4. Review of the simulation cost
--------------------------------

The sign-off was brought towards CI's time with both biquads drawn and
extracted in every bench (NIPAF architecture, revision 5, section 12.1). The
cases below are those of the review of that revision (NIPAF design review,
review of revision 5) that this revision covers, each with the fix built and
the run that covers it. Figures marked CI come from ``.ci/run`` on a clean clone of commit
efd05a4, 8 cores, with R = 12.76 s measured beside its benches by the
reference load.

.. list-table::
   :header-rows: 1
   :widths: 8 28 8 26 14 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R5.1
     - The CPU budgets did not add up: with nipaf_bq2 extracted a slow THD
       run took about 18 minutes, and the sign-off would have needed about
       150 minutes.
     - serious
     - THD record from the operating point (R5.2). Each drawn biquad
       simulated from Magic's extraction with its parallel fingers merged
       within one orientation (design notes, section 8.4). The startup
       ramp opens with a 10 mV step, which removes a time-step collapse at
       tt (section 8.1). The extracted nipaf_bq2 was checked for nets held
       only by capacitors or gates, and converges like its schematic
       (section 6.8).
     - cost table of a clean-clone run (design notes, section 8.5); slow
       THD run with ``rusage all`` (section 6.8)
     - CI: ci time 773 s (spec 560 s, faults 116 s), against 2066 s
       and 464 s for the spec and faults of c8e7bc8; 356 R against 300 R,
       every bench within its budget except psrr with ripple (173 R against
       70 R, design notes, section 8.5); the slow THD run takes 2522 time
       points, none rejected, and 5042 iterations
   * - R5.2
     - A short THD record could be read before the bias had settled.
     - serious
     - The record starts at the operating point after benches/op_check.inc
       has found the nominal bias state there, keeps 0.5 ms of settling
       after the tone starts, and the measurement refuses a record whose two
       periods differ by more than 50 uV in mean or 0.01 dB in amplitude.
     - comparison with the 13 ms record over 30 samples at three corners
       (design notes, section 8.2); drift tests in tests/test_measure.py
     - every one of 90 samples within 0.0004 dB, each corner's worst within
       0.0004 dB; planted drifts of 55 uV and 0.011 dB refused, 45 uV and
       0.009 dB passed. The ripple record from the operating point missed
       its comparison on one sample (0.508 dB against 0.5 dB) and was not
       adopted (section 8.3).
   * - R5.7
     - A merged netlist draws other mismatch dice, so it cannot be compared
       sample by sample.
     - serious
     - Nominal figures compared at every corner, and the statistics of each
       30-sample row against Magic's netlist.
     - nominal benches at three corners both ways; 30-sample rows both
       ways (design notes, section 8.4)
     - THD and forward bias within the criteria at every corner;
       the PSRR mean moves by up to -1.15 dB (slow) and the ripple sigma
       falls by 33 % to 41 %, so those two rows miss the criteria (design
       notes, section 8.4); nominal THD within 0.035 dB at the corners and
       five crossings, 0.195 dB at ss, 0 C with the passives low
   * - R5.8
     - THD at 70 C with the passives high adds 90 runs to the budget.
     - serious
     - R is the median of three runs of the reference load, and every
       budget is a ceiling. The rows at 70 C are not added on this revision.
     - cost table of a clean-clone run
     - CI: 90 THD runs take 84.4 R, the longest 18.4 s (1.4 R); the
       rows at 70 C are not built, and THD there fails -40 dB
       (datasheet, section 9)
   * - R5.9
     - An operating-point check with a band around one nominal current
       refuses valid states.
     - moderate
     - Fixed bounds of 400 nA to 1200 nA on the reference current, the
       start-up kick below 100 mV, the overcurrent release high and V_FB
       within 150 mV to 210 mV.
     - THD bench on stand-in cells in tests/test_block_benches.py (529 nA
       and 833 nA pass, each bad state refused)
     - passes; over the 30 samples of each CI corner the reference current
       lay between 528.6 nA (slow) and 778.7 nA (fast) on the netlists of
       c8e7bc8
   * - R5.10
     - A stale reduced netlist could pass, a fault that edits only a drawn
       cell's schematic moves nothing, and block benches could read the
       drawn reference's budgets on schematics.
     - moderate
     - ``make layout`` removes the old netlists, extracts the current GDS
       and merges it on every build, and the planted faults rebuild with
       it. The bq2_single_integrator patch edits the layout table as well
       as the schematic. The reference is not drawn yet, so no block bench
       reads it.
     - faults in CI
     - CI: bias_enable_on_pd caught by the startup row, and
       bq2_single_integrator by model_cutoff (40.7 % at slow);
       well_gap caught by DRC of nipaf_bq2 (nwell.2a) and swapped_mim_plate
       by LVS of nipaf_bq1
