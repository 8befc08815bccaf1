.. ----------------------------------------------------------------------------
.. design_notes.rst  design failures met on NIPAF, causes and fixes
.. ----------------------------------------------------------------------------

NIPAF design notes
==================

Each note records a failure that a simulation showed while the filter was
built, its cause and the fix that is now in the cells. Figures are schematic
figures from ngspice runs at the typical corner unless stated. Notes 1 to 4
come from the first cut, notes 5 and 6 from the mismatch work and the layout
of nipaf_bq1, note 7 from the state-space model, notes 2.7 to 2.13 from
the reference whose V_FB does not rise with temperature, note 2.15 from
the wake-up at ff with the passives high, and note 2.16 from the cutoff at
ss, 70 C with the passives high.

1. Filter core
--------------

1.1 Biquad Q inverted
   The first biquads, sized with Q = sqrt(C_A/C_B), came out with Q 1.45 in
   the low-Q section and 0.72 in the high-Q section. With the damping unit on
   node B (the output) the section has Q = sqrt(C_B/C_A). The node
   capacitances were swapped and then centred with a second-order fit of each
   section's response (f0 and Q of both sections within 0.2 %).

1.2 Cutoff moved by the bias rework
   After the unit gate line was moved to a diode copy (note 2.1) and VCM was
   split from the replica well (note 2.2), the typical cutoff moved from
   9.57 kHz to 9.98 kHz and then back, because the units' wells sat 7 mV away
   from the replica well. The capacitors were re-centred on 9.55 kHz after
   each change. The cutoff tracks the offset between VCM and the replica well
   W1 by about 0.6 % per millivolt, so that offset is reported by the bias
   bench (w1_err_mv).

1.3 Passband gain set by common-mode offsets
   The input unit's wells sit at the driving stage's level and the feedback
   unit's wells at the section output. A 10 mV difference between the two
   common modes changes the section's DC gain by 5 %, so the input scale
   1 + 1/A could not be taken from the node gain alone. The input units carry
   the measured scale (1.048 and 1.046) that puts each section's DC gain
   within 0.5 % of unity at tt.

1.4 Node B common mode 10 mV low
   With the same CMFB ratio on both nodes, node B (integrating unit of twice
   the size and the damping unit) settled 10 mV below VCM, which pushed the
   largest well forward bias at ss and 70 C to 200.4 mV. nipaf_cmfb takes the
   reference width as a parameter, and node B uses a narrower reference than
   node A (126 um against 128 um in the sense of note 3.3). All nodes then
   sat within 2.4 mV of VCM at tt and 70 C. The CMFB of note 5.1 sets wref
   and the VCN diode width per instance for the same reason.

2. Bias and reference
---------------------

2.1 Bias loop oscillated in the whole filter
   The fixed-gmb loop met 60 degrees on its own bench, but the whole filter
   left its operating point within 0.1 ms and settled into a large
   oscillation of VBP and VCM (wake bench: 327 mV common-mode error, THD
   bench: 18 mVpp output). The units' and CMFB gates put about 60 pF on the
   loop node whose far plates are the wells. The wells follow VCM, and VCM
   moves about three times as far as the loop node (V_FB times gm/ID), so
   this load is a negative capacitance on the loop node. A 200 pF MIM on VBP
   only cured it at tt. The fix gives the units their own gate line: the loop
   drives only the replicas (VBL, with 40 pF of MIM), and VBP comes from a
   diode-connected copy of the 1x replica fed by four VNB units. The stability
   bench then shows 72 to 75 degrees for the bias loop at the three corners.

2.2 Replica well and VCM shared one node
   The bias string ended on VCM, so every well on VCM (the CMFB reference
   pairs) loaded the loop's resistor node. The string now ends on an internal
   node W1, and nipaf_vcm copies the drop onto VCM. Its sink sits at VCM and
   the string's at the cascode gate, and the lvt copies gain 13 % of current
   per volt of drain voltage, so with twice the string's units VCM sat 7 mV
   below W1. nipaf_vcm has two units fewer than twice the string, which
   leaves W1 - VCM at +1.4 mV (tt), +6.1 mV (slow) and -3.0 mV (fast).

2.3 Second stable state and start-up (bias block bench)
   Above about three times the nominal current the replicas leave weak
   inversion, the 2x replica wins and the loop has a second stable state with
   VBP near VSS. The operating-point solver landed there at slow and fast. A
   tenth-size replica into 2.3 MOhm now opens the comparator sink above that
   current. The start-up branch also has to pull the cascode gate, which
   floats up with the loop off and blocks the replicas at the slow corner.

2.4 V_FB window
   V_FB follows n/(n-1) U_T through a resistor ratio and spreads about +/-8 %
   over the corners, so no ratio fits 170 mV to 190 mV. It is centred where
   the junction row at 70 C keeps margin (181.7 mV at tt, 176.8 mV at slow,
   194.3 mV at fast).

2.5 Bias overshoot at wake-up
   The start-up kick pulled the loop node down hard enough that the bias
   current overshot about four times after PD fell, VCM and every node
   followed it down, and the wells saw up to 0.48 V (tt) and 0.57 V (fast) of
   forward bias for some tens of microseconds. The kick transistor is now two
   W/L 0.42/20 devices in series, which brings the largest forward bias during
   wake-up to 0.31 V (tt), 0.25 V (slow) and 0.26 V (fast). Four in series
   woke the slow corner too late (5.4 dB amplitude error in the window).

2.6 VBP's fall pulled the wells into forward bias
   After the CMFB and load changes of note 5.1 the wells still reached
   356 mV (tt), 329 mV (slow) and 266 mV (fast) of forward bias over the
   pair common modes during wake-up. VCM and the node clamps were released
   with PDB, before the unit gate line VBP had come down. VBP then fell
   about 0.4 V in some 10 us, and the gate-to-well capacitance of every unit
   and CMFB device carried that fall into VCM and the node wells. The node
   clamps, the output clamps and the VCM pull-up are now released by REL, a
   flag that rises only when a half-unit PMOS on VBP outweighs a sink of a
   sixteenth of the bias current on VNB, that is, when VBP is within about
   40 mV of its working level. VBP carries 136 pF at tt (gates of every unit
   and CMFB device, with the nodes held by their CMFB loops, nipaf_bq1
   extracted), measured with a one-off small-signal run at 1 kHz; the
   nipaf_bias comment first gave about 60 pF. A copy of the start-up pull-up holds the flag
   low while the loop currents are still leakage. With the wells clamped,
   the whole gate capacitance stays on VBP, which then fell so slowly that
   the slow corner released at 565 us and its common-mode error in the
   window reached 32.9 mV. A boost of about four times the bias current
   pulls VBP down until the flag rises, and the slow corner now releases at
   about 483 us. The largest forward bias over the pair common modes during
   wake-up is the settled one (182 mV, 177 mV and 196 mV), and the wake-up
   common-mode error at slow fell from 8.7 mV to 5.1 mV (6.8 mV worst of 30
   samples).

2.7 Tap of a divider loaded by the strings
   The first reference took X = VDDA - w2, the part of V_FB above the 2x
   well, from a tap on a resistor from VDDA to the PNP's base. The bias and
   VCM strings drew their PTAT currents through the tap, so the tap's own
   resistance added a PTAT drop, and V_EB at a fixed density falls only 22 %
   from 0 C to 70 C. X had to fall 31 % to 37 % to cancel the rise of the
   well step dV (12.7 mV to 15.3 mV from 0 C to 70 C over the corners, bias
   bench). With the tap low enough in impedance for VCM, the divider drew
   over 0.7 uA and the PNP, whose base had to absorb it, several microamperes
   more. The reference is now a current: I_G, the PNP's V_EB less a well
   diode's V_SW across R_C, less a copy of the loop current, gives I_R, which
   falls to a third from 0 C to 70 C. Copies of I_R are sunk at the top of
   each string, where headroom is ample.

2.8 PNP base current from a difference
   With the base node sunk by a copy of the loop current alone, the base
   current was the difference of a PTAT sink and the CTAT resistor current.
   It rose about four times from 0 C to 70 C, and V_EB lost a third of its
   slope. The base sink is now 1.25 times I_G, taken from the VNR and VNB
   lines in the ratio of I_G's two parts, so the base current stays a
   quarter of I_G.

2.9 Start-up kick held a low-current state
   With the bias string at an eighth of the loop current, the kick's pull-down
   on the cascode gate (333 nA) outweighed the string. The operating point at
   0 C landed with the kick on, W1 pulled 360 mV below VDDA and the loop at a
   third of its current. A kick from a stack of two devices then left a
   floating node in power-down that slowed the bias bench's transient about
   seven times. The string runs at a quarter of the loop current and the
   cascode gate stays on the string's diode. The kick went back to a single
   device, which section 2.15 weakens again.

2.10 Cascode gate from the clamped VCM
   Taking the cascode gate from the VCM string (to spare the bias string the
   kick) tied the replicas' drains to VCM, which nipaf_pd holds at VDD until
   the clamps release. The loop could not carry current before the release,
   and the release waited on the loop, so the slow corner woke by leakage:
   193 mV of common-mode error in the wake-up window. The cascode gate and
   VBP's diode well are back on the bias string and W1, and the well diode
   of the reference hangs on the loop node VBL, not on VBP, because VBP is
   held at VDD until the release. The slow corner then released at about
   390 us with I_G waiting on VBP, and at about 340 us with it on VBL.

2.11 Replica area against loop phase margin
   Replicas of four times the area cut the well step's sigma from 3.8 mV to
   2.8 mV at fast, but their well capacitance on W1 took the bias loop's
   phase margin to 39 degrees at fast with the 40 pF loop node, and a
   larger node capacitor woke the slow corner too late (615 us to 90 % of the
   current). The replicas stay at W/L 100/8, the comparator runs at half the
   loop current instead of a quarter, and a 100 kOhm zero resistor in series
   with the loop capacitor gives 76 to 93 degrees in the bias bench.

2.12 Stand-in header of the bias bench
   The bias bench's wake-up copy had a header of W/L 50/0.18 that dropped
   80 mV at slow, which left the PNP's base sink in triode and the copy
   settling at a different current. The copy now uses the header of
   nipaf_pd.

2.13 Operating point off the working state at a crossing
   The bias bench first took V_FB at each temperature from an operating
   point. At ff, 0.99 V, 0 C with high passives the solver landed with W1
   339 mV below VCM. That was read as the loop's second state (section
   2.3), but it was the state of section 2.15 with the start-up kick on,
   which also held the whole filter after a power-up with PD high. The
   bench takes each point at the end of a 2 ms supply ramp, which gives the
   same figures at the CI corners to the printed digit. With the start-up
   of section 2.15 the filter wakes at ff, 0.99 V with the passives high
   at 0 C, 27 C, 50 C and 70 C, both after a power-up with PD high and
   from power-down, and the operating point of the whole filter there is
   the working state (501.9 nA in the reference branch at 0 C).

2.14 Loop capacitor against the stacks' poles and the slow wake-up
   The stacks of note 5.6 put four times the gate and well capacitance on
   the nodes x1, pmir, VNB and the replica wells. With the 40 pF loop
   capacitor the bias loop then had 18 degrees of phase margin at fast
   (bias bench). Taking each group of stacks out in turn at 70 pF gave back
   18 degrees (PMOS mirror), 13 degrees (replicas) and 12 degrees (NMOS
   copies and x1). 80 pF gave 58 degrees and 120 pF 79 degrees, but the
   slow corner's wake-up then missed: 14.0 mV of common-mode error in the
   window at 80 pF (100 kOhm zero, before V_FB was re-centred) and 12.1 mV
   at 75 pF, against 1.5 mV at 70 pF (wake bench, signoff sim), because
   V_FB was still settling when the window opened; the clamps released
   318 us and 302 us after PD fell at 75 pF and 70 pF.
   A single PMOS mirror of twice the area (W/L 68/17) kept 59 degrees at
   70 pF but left V_FB's sigma at 2.3 mV and the slow wake-up at 44.6 mV.
   The loop capacitor is 70 pF with a 150 kOhm zero resistor (2 to 3
   degrees more than 100 kOhm, and 1.5 mV instead of 2.3 mV at slow); the
   bias loop's margin in the stability bench at fast is about 52 degrees,
   and the slow wake-up has only a few picofarads of capacitor in hand.

2.15 Start-up kick held the loop at ff with the passives high
   At ff, 0.99 V with res_high_po and MIM high the filter never woke at
   0 C, 27 C and 50 C, after a power-up with PD high or from power-down,
   nor at 0 C after a 10 us ramp with PD low. At 70 C the clamps released
   423 us after PD fell and the wake bench read 177.9 mV of common-mode
   error in the window (powerup and wake benches of nipaf_ff_passives_high
   on the cells of a132395). The operating point at 0 C had the kick at 0.80 V, the cascode
   gate at 0.19 V, W1 at 0.53 V (V_FB 0.46 V), HOLD at 0.80 V and REL at 0 V.
   The kick's cascode-gate pull-down xms4 draws its current from W1 through
   R_B, so the loop balanced at a fraction of its current. There one VNB unit
   (xms3) carried less than the kick's pull-up, and one VNB unit (xhn) less
   than the pull-up of HOLD, so neither the kick nor the clamps released. The
   pull-ups are strong-inversion devices against a weak-inversion loop. In
   operation they carry 0.73 to 0.80 of one VNB unit's current at ff, 0.99 V
   with the passives high, against 0.08 at slow and 0.29 at tt.

   Five changes were tried in scratch copies of the cells with the wake and
   powerup benches (``signoff sim``, nominal). The table below gives the
   common-mode error in the window and the time per run of eight slow ripple
   samples, run seven or eight at a time on 8 cores. The stronger pull-up
   column is the wake bench with both pull-ups 1.5 times wider, a stand-in
   for the margin of the release.

   .. list-table::
      :header-rows: 1

      * - Change
        - Wake, ff, high passives, 0 C, 27 C, 70 C
        - Wake and power-up at slow
        - Slow ripple run, mean of 8
        - Stronger pull-up
      * - xms3 and xhn of four VNB units
        - 12.9 mV, 12.5 mV, 4.8 mV
        - 193.7 mV, 105.5 mV (59.6 mV wake at tt)
        - not run
        - not run
      * - xms4 of four L 20 in series
        - 1.6 mV, 1.4 mV, 1.2 mV
        - 1.6 mV, 2.7 mV
        - 94 s
        - woke (at twice the width, held at 27 C)
      * - the same with xms3 and xhn of two units
        - 1.6 mV, 1.4 mV, 1.2 mV
        - 12.4 mV, 47.3 mV
        - not run
        - not run
      * - xms4 of two L 20 in series
        - 1.6 mV, 1.4 mV, 1.2 mV
        - 1.8 mV, 2.6 mV
        - 36.5 s
        - held at 27 C (94.5 mV)
      * - xms4 of three L 20 in series (kept)
        - 1.6 mV, 1.4 mV, 1.2 mV
        - 1.8 mV, 2.7 mV
        - 35.4 s
        - woke, 1.6 mV and 1.5 mV at 0 C and 27 C

   A stronger release (more VNB units) lets the kick go before the loop is
   up at slow, where the wake-up has the least time in hand. A weaker
   cascode pull-down removes the state itself, because less of the kick's
   current passes through R_B, and it still opens the cascodes at slow
   (0.28 V on the cascode gate during the kick, against 0.14 V before).
   Four devices in series stalled the time step longer in the slow
   wake-ups, so xms4 is three. The clamps now release 99 us (tt), 282 us
   (slow), 35 us (fast) and 66 us to 81 us (ff, 0.99 V, high passives)
   after PD falls. A 20 fF wire estimate on the overcurrent flag rel was
   tried with four devices in series and left out. The overcurrent release
   fires during the slow wake-up, and with the estimate rel recovered in
   30 us instead of 10 us, which left 43.6 mV of common-mode error after a
   power-up at slow.

2.16 Cutoff fell with temperature at ss with the passives high
   At ss, 0.81 V, 70 C with res_high_po and MIM high the cutoff was 7491 Hz
   against 7500 Hz (7530 Hz at 0.99 V). The cutoff fell about 8 % from 0 C
   to 70 C at every process and passive corner: 8139 Hz to 7491 Hz there,
   12592 Hz to 11553 Hz at ff, 0.99 V with the passives low (ac bench,
   ``signoff sim``, nominal, on the cells of 7c9b949). The unit bench gave a
   gmb of 2.99 uS at 0 C and 2.84 uS at 70 C at ss with the passives high,
   4.9 % less. The kit's res_high_po body has a temperature coefficient of
   0.514e-3 per K, which raises R_B by 3.7 % over the range, and the rest
   is the replica's departure from weak inversion (gmb 3.3 % over
   ln 2 / R_B at 70 C). The further 3 % of the cutoff was not taken apart;
   the units' output conductance rises from 0.107 uS to 0.126 uS over the
   same range. The fixed-gmb loop therefore holds the cutoff against the
   process and not against temperature.

   The wake-up at the same corner read 17.8 mV of common-mode error in the
   window on the cells of a132395, before the change of note 2.15. The
   kick's cascode pull-down held W1 near 0.57 V during the kick, the loop
   then started late, and VCM was still 14 mV above its final level 400 us
   after PD fell. With the pull-down of note 2.15 the same bench gives
   1.21 mV. Both rows are kept at ss, 70 C with the passives high, at both
   supply ends, in nipaf_ss_passives_high.

   Four changes were tried with the ac bench at nine or more corners, the wake
   bench at slow and the thd bench at 70 C with the passives high
   (``signoff sim``, nominal). THD at 70 C with the passives high already
   misses -40 dB and was held within 0.1 dB of its figure before the change.
   The table gives the lowest and highest cutoff over ss with the passives
   high and ff with the passives low, and THD at ss, 0.81 V and at ff,
   0.81 V, 70 C with the passives high (-40.04 dB and -39.13 dB before).

   .. list-table::
      :header-rows: 1

      * - Change
        - Cutoff, lowest and highest
        - THD, ss and ff, 70 C, passives high
        - Wake at slow
      * - Three quarters of I_C sunk one R_B segment below w2, strings
          scaled to 0.925 and retuned for V_FB
        - 7691 Hz, 12208 Hz
        - not run
        - 5.30 mV
      * - VBP diode on 1.3 I less 1.66 I_G
        - 7642 Hz, 12236 Hz
        - -39.80 dB, -38.76 dB
        - 1.61 mV
      * - VBP diode on 1.17 I less 1.04 I_G
        - 7544 Hz, 12254 Hz
        - -39.94 dB, -38.96 dB
        - not run
      * - The same with V_FB 0.5 mV higher (kept)
        - 7559 Hz, 12263 Hz
        - -40.08 dB, -39.11 dB
        - 1.59 mV

   The first change puts I_C into the loop's well step, so that the loop
   current itself rises with temperature. The cutoff was flat at ss, but
   I_C comes from VNR, which settles after the loop at wake-up, and the loop
   current overshot to 1.4 times its final value at slow. The wider I_C
   copies also raised the power-down current to 96.8 nA and to 101.1 nA
   with the driving stage off, because VNR sits at 0.2 V in power-down and
   every VNR copy conducts. The loop is left as it was. Instead the VBP
   diode, which sets the units' gate line, carries its sink's 1.17 I less
   a copy of I_G (xmgp in nipaf_vcm), which falls by a quarter from 0 C to
   70 C. The units run 4 % to 6 % below the replica's density at 0 C and
   1 % to 3 % above it at 70 C, and the cutoff falls 2.5 % at ss with the
   passives high and 4.1 % at ff with the passives low. THD at 70 C with
   the passives high lost about 0.13 dB for each per cent that the cutoff
   rose there, so the sink ratio keeps the units' current at 70 C within
   about 1 % of its level before at ss, and V_FB is raised 0.5 mV by the two
   trim segments (R_X 6.04 um to 8.1 um, R_W 2.35 um to 4.6 um), which
   gains THD back at about 0.3 dB per mV. In the CI run of 85a9fc0 the
   cutoff at ss, 0.81 V, 70 C with the passives high is 7559 Hz, THD at
   fast -40.81 dB (worst of 30) and the worst forward bias 193.2 mV,
   against 192.8 mV on 7c9b949.

3. Distortion
-------------

3.1 Drain term
   With the plan's unit (W/L 100/8) and V_FB 0.18 V the first filter gave
   THD -36 dB at tt and -30 dB at fast. Holding the node common mode with an
   ideal CMFB still gave -39 dB, and moving V_FB by 20 mV moved THD by 5 dB at
   constant density, so the drain term (V_SD down to 5 U_T at each peak)
   dominates, not the bulk term. An error current at node A reaches the
   output through 1/G, while one at node B is divided by s C_A / G. The
   integrating unit is now twice the size (size 2), so node A swings half the
   output. This gave -42 dB at tt with ideal bias and kept the plan's unit.

3.2 A moderate-density unit looked better and was not
   A W/L 50/8 unit gave 7 dB less distortion at first, because its CMFB
   ratio left the nodes 20 mV below VCM and so added V_SD. With the common
   mode centred the same unit was 5 dB worse than W/L 100/8, and it was
   dropped. Comparisons of distortion are made with the node common mode
   checked against VCM.

3.3 Common-mode ripple from the bulk sense
   The CMFB sensed with a bulk-driven pair at the units' own density. The
   loop holds the pair's summed current, so the node common mode rose by
   ln(cosh(k v/2))/k at each peak (3 mV at twice the tone frequency at slow),
   which modulated every unit's gain and turned its sinh into a tanh. THD was
   -40.7 dB (tt), -39.7 dB (slow) and -41.2 dB (fast). With an ideal linear
   common-mode controller added on the load gates the same filter gave
   -48 dB at slow, so this term dominated. Two attempts did not help: an
   integrating unit three times the size gave -39.8 dB at slow, and a sense
   pair at twenty times the density on its own gate bias (W/L 8/16) gave
   -36.5 dB at slow, because its different balance shifted every node common
   mode and the section gains.

   The fix degenerates each sense and reference device with its own
   res_high_po (33 mV, a factor 1 + (gm + gmb) R of about sqrt(3)). The
   common-mode error then scales with the inverse square of the factor, a
   third of the units' own, and that third cancels the units' cubic term.
   The sense devices are W/L 100/8 to carry half a unit's current behind the
   drop, and the reference ratio is 1.3 so that the common-mode conductance
   stays near four times a unit's gmb. THD is now -43.6 dB (tt), -43.0 dB
   (slow) and -44.0 dB (fast) at 200 mVpp, and the power-down current at fast
   rose from 28.7 nA to 42.2 nA with the wider devices.

3.4 Output level of the THD bench
   The THD bench first drove a fixed 200 mVpp input, so the output was 198 to
   202 mVpp across the corners. It now takes the 1 kHz gain with PD low and
   sets the input for 200 mVpp at the output.

4. Benches and measurement
--------------------------

4.1 Deck parameters overridden by the fixture
   benches/drive.inc set its own defaults with .param, and ngspice keeps the
   last definition, so the ac bench ran with no AC input and wrote zeros. The
   decks now give their values after the include.

4.2 Loop names in the stability deck
   alter @vb_$loop[acmag] was read as an index into the list variable loop,
   so no source was altered and the first division by v(Y) failed. The
   variable is now written {$loop}.

4.3 Phase margin of the common-mode loops
   A CMFB loop around the positive common-mode loop through the two nodes
   starts near -180 degrees, and whether the first point came out at +180 or
   -180 decided whether the unwrapped margin read 81 or -248 degrees. The
   margin of each crossing is now folded into (-180, 180], and a test holds
   both cases.

4.4 Interpolation of the -3 dB point and of transient records
   Straight-line interpolation read an ideal Butterworth 0.66 % low at 20
   points a decade (0.23 dB of false shape error at 2 fc), so f3db solves a
   local cubic in log f. A cubic spline rang where two time points lie close
   together and gave -35 dB THD on a pure sine, so thd_db resamples with an
   Akima interpolant. Fits and means weight each sample by its time step.

4.5 Power-down leakage figures
   Leakage currents rang by about 2 pA with the default integration method
   and gave a negative header current at slow, so the power-down block bench
   runs with method=gear. The released-switch leakage is measured directly on
   a copy with VDDA held at VDD, not as the difference of two 25 uA currents.
   pfet_01v8_hvt at W 0.42 um with L 0.5 or 0.6 um has no valid model at ss,
   so those sizes are not used.

5. Mismatch
-----------

5.1 Node common modes moved by the CMFB mirror and the loads
   Over 30 fixed-seed mismatch samples at fast, 0.81 V, 70 C the node pairs'
   common modes spread with a sigma of 5.8 mV to 10.5 mV about VCM, and the
   differential offsets reached 21 mV inside and 37 mV at the output. A
   current error at VCN moves the node by that error over the sense
   transconductance, which the degenerated sense pair of note 3.3 kept at
   about 1.7 uS, so the W/L 2/8 sense mirror (2.5 % sigma) dominated. The
   sense pair now carries a whole unit current with two unit devices per side
   (3.4 uS). The mirror is two W/L 12/12 devices per side over 275 kOhm of
   res_high_po (160 mV), the VCN diode is two W/L wdiode/20 devices in series
   (the models stop at L = 20 um), and the unit loads are W/L 2/16, the old
   density at four times the area. The node sigma is now 1.5 mV to 1.9 mV,
   the differential offsets' sigma 5.9 mV, and the output noise fell from
   97 uVrms to 74 uVrms. Switching each group's mismatch off in turn gave
   what is left per node: mirror 0.6 mV to 1.2 mV, reference pair 0.8 mV to
   0.9 mV, sense pair 0.6 mV to 0.7 mV, VCN diode and loads 0.4 mV to 0.5 mV
   each, input pairs 0.3 mV.

5.2 Degenerated loads cost distortion
   Loads and VCN diode degenerated alike with res_high_po halved the offsets
   again and brought the noise to 55 uVrms, but the lower load transconductance
   took 3 dB to 5 dB off the common-mode loop gain between 1 kHz and 10 kHz and
   THD at slow rose by 2 dB, even with the sections re-centred. A larger
   diode current for phase margin did the same (-35 dB), and a W/L 16/16
   mirror pulled the SUM pole into the loop of node B (37 degrees). Neither
   was kept.

5.3 THD follows V_FB
   With the CMFB and loads mended, THD over the 30 samples at slow tracked V_FB
   with a correlation of -0.94, about 0.18 dB per mV. With the mismatch of the
   bias, VCM and power-down blocks switched off, the worst of 30 at slow was
   -40.8 dB and the least V_SD 115.5 mV.

5.4 A lower-offset bias loop moves V_FB with temperature
   A bias loop whose comparator sets the 2x current against a full-current
   copy of the 1x (only a sixteenth of the residual reaches the loop node),
   with replicas of four times the area, brought the V_FB sigma at fast,
   0.81 V, 70 C from 6.6 mV to 1.7 mV in runs of that design. Centred so that
   the worst sample at 70 C stays near 192 mV, V_FB fell to about 161 mV at
   slow, 0 C, because it follows n/(n-1) U_T (1.18 to 1 from 0 C to 70 C),
   and THD at slow then spread from -42.5 dB to -34.8 dB. That loop is not
   in this revision. Holding both rows needs a V_FB term that falls with
   temperature, or distortion removed elsewhere.

5.5 THD met by a margin of hundredths of a decibel
   After the capacitors were re-centred (note 6.5) and the clamp release of
   note 2.6 was added, the sign-off run gave -40.00 dB worst of 30 at slow
   (-41.3 dB at tt, -42.6 dB at fast), against -38.5 dB before. The forward
   bias at fast, 0.81 V, 70 C went the other way, from 208.7 mV (32 of 180
   runs over) to 209.3 mV (50 of 180), and its worst sample moved from
   number 15 to number 2. The devices added to nipaf_pd come first in the
   netlist and change every sample's mismatch draw, so part of both changes
   is the new draw and not the design. The THD row holds on this draw by
   0.004 dB, and the V_FB trade of note 5.4 is still open.

5.6 V_FB's sigma taken apart, and cut by area
   THD at fast over the 30 samples followed V_FB with a correlation of
   -0.91 (0.24 dB per mV), and the forward bias followed it too, so the
   sigma of V_FB (3.7 mV at fast in the junction bench) set both tails. To
   take it apart, each group of devices kept its mismatch in turn while
   every other device had it switched off: the kit draws each device's
   mismatch over the square root of l*w*mult, and mult enters nothing else
   in the kit's FET and res_high_po models, so a scratch copy with
   mult=1e6 on a device removes its mismatch alone (30 samples, bias and
   VCM blocks at fast; scratch runs, not committed). The comparator's PMOS
   mirror gave 2.1 mV, its NMOS copies 2.0 mV, the 1x replica 1.5 mV, the
   string sink 1.5 mV, the x1 diodes 1.0 mV, the 2x replica 0.9 mV, the VNB
   diodes 0.7 mV, and the reference and VCM mirrors 0.6 mV to 0.7 mV each;
   resistors 0.5 mV. Every one of these, except the VNB diodes that the
   rest of the filter copies, is now a stack of two in series and two or
   more in parallel: the same W/L at four times the area, and the same
   device type, so the mirrors keep their ratios. A stack of two carries
   about 5 % more than one unit of the same W/L at the same gate voltage,
   so stacks that copy single units are W 15.2 instead of 16; the ratio
   then moves by about 1 % over the corners. V_FB's sigma in the bias and
   VCM blocks fell from 3.4 mV to 1.7 mV over 100 samples at fast, and to
   2.0 mV in the whole filter over 30 (junction bench). Two attempts did not
   serve: a comparator that sources the 1x current straight into the loop
   node against a copy of the 2x removed the PMOS mirror, but its sink sat
   at VBL (0.29 V to 0.75 V over the corners) against the diodes' 0.4 V, and
   the loop current moved by +5 % at fast and -8 % at slow; self-cascoded
   diodes and sink left the lower devices at 35 mV to 105 mV, out of
   saturation. A nfet_01v8_lvt of L 32 um has no model in the kit's binning
   as this flow reads it, so the stacks use L 16.

6. Layout of the biquads
------------------------

6.1 Contact spacing from rounding
   Contacts placed at computed centres rounded unevenly onto the 5 nm grid
   and gave mcon spacings of 0.185 um. Contact centres are now placed on a
   10 nm grid.

6.2 Latch-up spacing on the integrating unit
   The 20 um fingers of the doubled integrating unit left the top of the
   diffusion more than 15 um from the tap strip below it (LU.3 in Magic). A
   second n-tap strip runs above the gate bar, and those wells are spaced
   0.65 um further apart.

6.3 Capacitor bus risers
   The met3 pads where the array's buses rise sat 1.2 um from the capm
   (capm.11, capm.2b_a). They now sit 2.4 um away.

6.4 Unit size of the capacitor array
   A 20 um MIM unit could not round node B's small parts (3 pF floating
   halves, 9 pF grounded) within 5 %. The unit was made 22.4 um (1018 fF at
   tt), which put node A's and node B's totals within 0.5 % of the schematic
   values.

6.5 Cutoff moved by the extraction
   With the extracted nipaf_bq1 in the filter the cutoff fell from 9.58 kHz
   to 9.44 kHz at tt (8.20 kHz slow, 11.31 kHz fast), so the slow corner kept
   9.3 % of margin to the window and the fast corner 10.5 %. The unit is now
   22.34 um and the capacitors of nipaf_bq2 are scaled alike (0.54 % less
   capacitance). The ac bench on the extracted filter then gave 9.49 kHz
   (tt), 8.24 kHz (slow) and 11.37 kHz (fast), 9.9 % inside the window at
   both ends.

6.6 Dummy vias at the 22.50 um unit
   When both arrays moved to the 22.50 um unit, DRC of nipaf_bq1 found eight
   via3 pairs 0.19 um apart (via3.2) on the dummy MIMs. The dummy's via
   centre fell on a 5 nm step, so the two vias rounded unevenly. The shared
   helper now places that centre on the 10 nm grid, which holds for both
   cells.

6.7 Cutoff with the second biquad extracted
   With nipaf_bq2 drawn and extracted as well, the wiring and well
   capacitance of its array lowered the cutoff again, so the fast corner
   kept only about 6 % of margin while slow kept more. Both arrays now use
   a 22.50 um unit, and the ac bench on the filter with both biquads
   extracted by Magic gives 9.655 kHz (tt), 8.098 kHz (slow) and 11.587 kHz
   (fast), 8.0 % and 7.3 % inside the window at the two ends. The capacitors
   are centred on that netlist. The merged netlist that the benches simulate
   gives 9.657 kHz, 8.139 kHz and 11.552 kHz (clean-clone run of section
   8.5), 8.5 % and 7.6 % inside the window. The
   slow-to-fast ratio of 1.43 leaves no centring with more than about 8 %
   at both ends.

6.8 Convergence of the extracted second biquad
   An earlier drawing of nipaf_bq2, extracted, nearly tripled the iterations
   of a slow THD deck (121 208 against 43 592). The present drawing was
   checked for nets held only by capacitors or gates (none of its 78 nets
   is) and measured with a 4 ms cut of the wake-up THD deck at slow,
   nominal, with ``rusage all``, on the drawing of commit 72b63fc with
   nipaf_bq1 extracted, two runs at a time. The table below gives the three
   netlists.

   .. list-table::
      :header-rows: 1

      * - nipaf_bq2
        - Time points
        - Rejected
        - Iterations
        - Analysis time
      * - lumped schematic of c8e7bc8
        - 6270
        - 566
        - 69 184
        - 122.3 s
      * - schematic with one MIM per unit
        - 7038
        - 757
        - 89 699
        - 155.9 s
      * - Magic's extraction
        - 6391
        - 594
        - 72 156
        - 218.4 s

   The extraction converges like the schematic. Its extra cost lies in each
   iteration (3.0 ms against 1.7 ms) from its 580 finger devices, which the
   merge of section 8 removes. The earlier figures could not be reproduced
   with this deck.

7. State-space model
--------------------

7.1 Large-signal sweep slowed by the bias loop
   The first unit_sweep deck swept the unit with the bias and VCM blocks
   live. In the kit's HSPICE compatibility mode ngspice solves the whole
   operating point again at every dc step, and the bias loop needed gmin
   stepping each time, so one corner took 41 s. The deck now takes VBP, VCM
   and VCN from one operating point of the real blocks, holds them with
   sources and sweeps the unit alone, in about 3 s with the same figures to
   five digits.

7.2 Model supply rejection optimistic
   The first model's PSRR came out 1.3 dB (slow) to 11 dB (tt) above the
   transistors' rms over 30 samples. It carried only the units' own
   differential supply current under mismatch, measured with the outputs and
   wells following VCM exactly. In the filter the driving stage follows VCM
   through its 10 kHz loop, so the input unit's wells lag VCM by about 0.1 V
   per volt of supply at 1 kHz, and the pair mismatch turns that error into
   a differential current. Each CMFB also moves VCN to absorb its node's
   common-mode current, which the loads' mismatch converts alike. The unit
   bench now drives VCN and both wells in common mode under mismatch, and the
   model solves its common-mode equations for those errors. The model's rms
   then lies within 2.8 dB of the transistors' at every corner.

8. Simulation cost
------------------

8.1 Time step collapse at the start of the supply ramp
   The startup deck took about ten times as long at tt as at slow and fast
   (98.8 s against 11.1 s and 6.0 s in the run of 8.5), and 460 s under the
   bias_enable_on_pd fault. With the supply below a few millivolts every
   MOSFET sits at V_DS near zero, Newton iteration chatters between the
   source and drain orientations and the time step fell to a few
   picoseconds: at tt 1003 of the 1592 time points and nearly all of the
   38 528 iterations lay in the first 0.5 ms, where VDD is below 45 mV.
   Neither method=gear (3206 points) nor a 1e15 Ohm rshunt changed it. The
   ramp now opens with a 10 mV step at 1 ns, far below any threshold, and
   the tt run takes 654 points and 2800 iterations. The settled current is
   unchanged to the last printed digit at every corner (619.27 nA, 552.1 nA
   and 743.327 nA), the 50 nA crossing comes 27 us to 54 us earlier, and the
   three corners take 7.2 s, 6.6 s and 6.2 s, the fault's tt run 8.7 s
   (``signoff sim signoff/nipaf.toml startup`` on commit 4b81270 beside
   other jobs).

8.2 THD record from the operating point
   The THD deck woke the filter from power-down and kept 10 periods after
   3 ms, 13 ms in all. It now starts from the active operating point, with
   PD low throughout, after benches/op_check.inc has found the nominal bias
   state there (reference current 400 nA to 1200 nA, start-up kick below
   100 mV, overcurrent release high, V_FB 150 mV to 210 mV). The tone starts
   at t = 0 and THD is read over 0.5 ms to 2.5 ms. The measurement refuses a
   record whose two periods differ by more than 50 uV in mean or 0.01 dB in
   amplitude. On the netlists of c8e7bc8 (nipaf_bq1 extracted, nipaf_bq2
   schematic) and the same 30 seeds, the short record was compared with the
   clean-clone run of c8e7bc8, whose sign-off spec section took 2066 s beside
   other jobs. The new runs are ``signoff sim`` on commit b74e1c3, three at a
   time. The table below gives the result.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Largest difference
        - Worst of 30, present
        - Worst of 30, short
        - Time per run, present
        - Time per run, short
      * - tt
        - 0.0003 dB
        - -43.5144 dB
        - -43.5145 dB
        - 59.8 s
        - 19.7 s
      * - slow
        - 0.0004 dB
        - -43.0463 dB
        - -43.0467 dB
        - 271.9 s
        - 20.0 s
      * - fast
        - 0.0003 dB
        - -41.2175 dB
        - -41.2175 dB
        - 93.0 s
        - 16.3 s

   Every sample is within 0.1 dB and each worst within 0.05 dB, and the least
   V_SD agrees within 0.003 mV. The short record was kept.

8.3 Ripple record left as it was
   A ripple record from the operating point, with the square ripple from
   1 us and the figure read over 11 us to 21 us, missed the comparison on one
   sample (0.508 dB at tt, sample 11, against 0.5 dB; 0.102 dB at slow and
   0.441 dB at fast), so the present ripple deck is kept. On that sample the
   bias state after the wake-up equals the operating point by 0.5 ms, but the
   figure moves by 0.3 dB with the time at which the ripple starts (66.15 dB
   at 2 ms and 3 ms, 66.46 dB at 5 ms) and reads 67.498 dB both ways at
   reltol=1e-4. At the default tolerance the ripple figure therefore carries
   1.4 dB to 1.9 dB of integration error that depends on the time-step
   history, and no record can be shown to move it by less than 0.5 dB.

8.4 Parallel fingers merged, and split by orientation
   Magic's netlist of each biquad holds one MOSFET per drawn finger (328),
   and each costs the simulator about as much as the schematic's whole finger
   group. scripts/merge_fingers.py merges each set of parallel fingers into
   one device with W summed, nf the count and the diffusion summed per net,
   and keeps every capacitor (12 493.9 fF in nipaf_bq1 both ways). The first
   version merged fingers of both orientations into one device (55 per
   cell). That netlist agreed with Magic's on the nominal figures (THD within
   0.035 dB at every corner), but about two thirds of the slow wake-ups
   stalled when the hold of nipaf_pd released: the slow power run took 4517
   time points, 1304 rejected and 144 252 iterations against 651 points and
   1941 iterations for Magic's netlist, and a slow ripple run 77 s on average
   instead of 34 s. At that moment the CMFB mirrors still sit at V_DS near
   zero, and a merged set carried its whole charge partition on one side,
   which flipped with the sign of V_DS. A set is now merged only within one
   orientation (91 devices per cell), and the same slow power run takes
   3.8 s. A 4 pF MIM on vcv of nipaf_vcm (see 8.6), 20 fF wire loads on the
   hold and sense nets, method=gear and reltol=1e-4 had each left the stall
   as it was.

   Because the kit draws one mismatch number per device instance, a merged
   netlist draws other dice, so it is compared by the statistics of each
   30-sample row against Magic's netlist. The unmerged figures come from
   ``signoff sim signoff/nipaf.toml`` with both biquads extracted by Magic,
   on commit 2c780e0 (junction, psrr) and d27b451 (thd, ripple), and the
   merged ones from the clean-clone run of section 8.5. The table below gives
   each row's mean and standard deviation over 30 samples (forward bias at
   0.81 V, the other supply end agreeing alike).

   .. list-table::
      :header-rows: 1

      * - Row, corner
        - Mean, Magic / merged
        - Sigma, Magic / merged
        - Worst, Magic / merged
      * - thd, tt
        - -44.189 / -44.194 dB
        - 0.549 / 0.563 dB
        - -42.348 / -43.118 dB
      * - thd, slow
        - -43.230 / -43.247 dB
        - 0.404 / 0.431 dB
        - -42.000 / -42.354 dB
      * - thd, fast
        - -42.072 / -42.046 dB
        - 0.605 / 0.584 dB
        - -40.001 / -40.897 dB
      * - forward_bias, tt
        - 185.290 / 185.565 mV
        - 2.127 / 2.186 mV
        - 188.803 / 189.205 mV
      * - forward_bias, slow
        - 182.955 / 183.366 mV
        - 2.143 / 2.220 mV
        - 186.894 / 187.406 mV
      * - forward_bias, fast
        - 189.204 / 189.280 mV
        - 2.230 / 2.149 mV
        - 193.050 / 193.196 mV
      * - psrr, tt
        - 65.747 / 65.908 dB
        - 8.397 / 8.777 dB
        - 53.135 / 52.510 dB
      * - psrr, slow
        - 58.938 / 57.788 dB
        - 7.255 / 5.442 dB
        - 47.024 / 46.771 dB
      * - psrr, fast
        - 67.774 / 67.190 dB
        - 9.199 / 7.701 dB
        - 56.573 / 56.102 dB
      * - ripple, tt
        - 42.175 / 42.144 dB
        - 0.522 / 0.321 dB
        - 40.719 / 41.367 dB
      * - ripple, slow
        - 42.924 / 42.923 dB
        - 0.684 / 0.461 dB
        - 40.880 / 41.720 dB
      * - ripple, fast
        - 41.671 / 41.667 dB
        - 0.453 / 0.268 dB
        - 40.406 / 40.995 dB

   THD and forward bias meet the criteria (mean within 0.2 dB or 1 mV, sigma
   within 30 %) at every corner. Two rows miss them. The PSRR mean moves by
   -1.15 dB at slow and -0.58 dB at fast, where a 30-sample mean with a sigma
   of 5 dB to 9 dB carries a standard error of about 1.0 dB to 1.7 dB, so
   the 0.2 dB criterion cannot tell a change of netlist from a change of
   dice there. The ripple sigma falls by 33 % to 41 % while its mean holds
   within 0.04 dB. At tt nominal every figure agrees (THD within 0.008 dB,
   PSRR within 0.04 dB, forward bias exactly). At slow and fast the cutoff
   moves by 0.5 % and 0.3 %, PSRR by 0.18 dB and 0.05 dB, noise by 0.26 uVrms
   and THD by 0.03 dB, because the kit scales its corner threshold shift with
   the device's total width, which the merged device and the schematic give
   as W with nf, and Magic's netlist as each finger's own.

   At the six crossings of doc/crossings.rst (nominal, ac, junction,
   stability and THD benches, ``signoff sim crossings/nipaf_crossings.toml``
   on commit 6cd74d4 and the same with Magic's netlist), the merged netlist
   gives the cutoff within 0.44 %, the response error within 0.04 dB, the
   forward bias within 0.015 mV and the least phase margin within 0.09
   degrees of Magic's. THD agrees within 0.03 dB at five crossings and moves
   by 0.195 dB at ss, 0.81 V, 0 C with the passives low (-45.21 dB against
   -45.02 dB), over the 0.1 dB of the criterion, where the THD is 5 dB inside
   its limit. At ff, 0.99 V, 70 C with the passives high the nominal THD is
   -39.60 dB (Magic's) and -39.58 dB (merged), over the -40 dB limit, as
   NIPAF architecture, section 12.6 found on c8e7bc8.

8.5 Cost of the sign-off
   The table below gives each bench's runs, the time per run at tt, slow
   and fast and the total in units of R, the analysis time of the reference
   load (shared tools of the project's workplace, median of three runs)
   measured beside the benches. Before is ``.ci/run`` on a clean clone of
   c8e7bc8 (nipaf_bq1 extracted by Magic, nipaf_bq2 schematic), which ran
   beside other jobs with a load average of 9 to 12 on 8 cores, R = 13.98 s.
   Its spec section took 2066 s and its faults 464 s, and it stopped at the
   lock check, which that commit no longer passed, before its ci time. After
   is ``.ci/run`` on a clean clone of efd05a4 (both biquads extracted and
   merged) on the quiet machine, R = 12.76 s, with a ci time of 773 s (spec
   560 s, faults 116 s). The times are read from the run folders
   (scripts/run_cost.py), and each run is one single-threaded ngspice job,
   so they are CPU times only where no more jobs ran than cores, which holds
   for the after run and not for the before run. A clean-clone run of
   c8e7bc8 on a quiet machine took 790 R in all (NIPAF architecture, section
   12.1).

   .. list-table::
      :header-rows: 1

      * - Bench
        - Runs
        - Per run, before
        - Total, before
        - Per run, after
        - Total, after
        - Budget
      * - thd
        - 90
        - 60.9 s, 273.5 s, 94.3 s
        - 919.8 R
        - 11.3 s, 14.3 s, 10.3 s
        - 84.4 R
        - 100 R, no run above 2 R
      * - ripple
        - 90
        - 12.4 s, 10.6 s, 9.6 s
        - 70.1 R
        - 5.6 s, 52.7 s, 4.9 s
        - 148.6 R
        - 70 R with psrr
      * - psrr
        - 90
        - 6.5 s, 7.0 s, 4.0 s
        - 37.4 R
        - 3.2 s, 4.4 s, 2.9 s
        - 24.7 R
        - 70 R with ripple
      * - junction
        - 180
        - 4.4 s, 4.6 s, 3.6 s
        - 54.0 R
        - 1.8 s, 1.9 s, 1.8 s
        - 26.2 R
        - 40 R
      * - model
        - 3
        - 116.8 s, 133.0 s, 123.6 s
        - 26.7 R
        - 91.9 s, 108.6 s, 103.7 s
        - 23.8 R
        - 25 R
      * - stability
        - 3
        - 98.1 s, 134.6 s, 56.9 s
        - 20.7 R
        - 35.0 s, 46.0 s, 26.4 s
        - 8.4 R
        - 40 R for these
      * - wake
        - 3
        - 42.8 s, 158.0 s, 39.3 s
        - 17.2 R
        - 12.6 s, 92.9 s, 13.0 s
        - 9.3 R
        - 
      * - startup
        - 3
        - 98.8 s, 11.1 s, 6.0 s
        - 8.3 R
        - 3.3 s, 3.1 s, 2.5 s
        - 0.7 R
        - 
      * - bias
        - 3
        - 27.3 s, 29.9 s, 21.7 s
        - 5.6 R
        - 25.7 s, 25.8 s, 17.4 s
        - 5.4 R
        - 
      * - ac, noise, power, pd, pd_float, startup_release
        - 14
        - 3.9 s to 11.0 s
        - 6.2 R
        - 1.6 s to 4.2 s
        - 2.7 R
        - 
      * - fault bias_enable_on_pd (startup)
        - 3
        - 460.0 s, 4.1 s, 5.1 s
        - 33.6 R
        - 3.1 s, 2.8 s, 2.3 s
        - 0.6 R
        - 25 R for both
      * - fault bq2_single_integrator (model)
        - 3
        - 96.8 s, 105.7 s, 97.0 s
        - 21.4 R
        - 82.9 s, 101.5 s, 88.5 s
        - 21.4 R
        - 
      * - Total
        - 
        - 
        - 1221.3 R
        - 
        - 356.2 R
        - 300 R

   The benches and faults use 356 R against the budget's 300 R. Every bench
   meets its own budget except ripple. Its slow runs take 41 s to 79 s in
   25 of the 30 samples, against 4 s to 6 s in the other five, because the
   time step still collapses while the bias loop settles after the hold of
   nipaf_pd releases (section 8.4), and its record could not be shortened
   (section 8.3). psrr and ripple together take 173 R
   against 70 R. The slow THD run, both biquads extracted and merged, takes
   2522 time points, none rejected, and 5042 iterations in 5.7 s of analysis
   (0.45 R), against 15 391 time points, 594 rejected, and 89 797
   iterations in 226.7 s (17.8 R) for the 13 ms record from a wake-up with
   both biquads extracted by Magic (``signoff sim`` at slow, nominal, with
   ``rusage all``, on commit efd05a4).

   ``.ci/run`` on a clean clone of 85a9fc0, with the configurations
   nipaf_ff_passives_high and nipaf_ss_passives_high, took 950 s on 8 cores
   (spec of nipaf 506 s, its faults 113 s), with R = 12.27 s, the median of
   three runs of the reference load beside it (10.75 s, 14.06 s and
   12.27 s). The benches and faults used 69.0 CPU-minutes, 338 R: psrr and
   ripple 135 R (11 of the 30 slow ripple runs 53 s to 172 s, the others
   5 s to 8 s), thd 71 R with no run above 1.1 R, junction 22 R, model
   27 R, the other benches of nipaf 25 R, the faults 27 R against 25 R, the
   wake and power-up rows at ff with the passives high 28 R, and the cutoff
   and wake rows at ss with the passives high 2 R.

8.6 Sink diode node of nipaf_vcm above the supply at the hold release
   In the slow wake-up, vcv (the drain of the VCM string's sink, behind the
   diode xmcv) rises from 0.75 V to 1.28 V on a 0.81 V supply at about
   235 us after PD falls, as the sink stacks turn on while xmcv is still off
   (VCM held at VDD), and xmcv's drain junction is forward-biased by about
   0.47 V for a few microseconds. It appears with the biquads from Magic's
   netlist and from the merged one. A 4 pF MIM from vcv to VSS holds the node
   at 0.77 V, but the circuit was left as it is on this revision, because the
   node carries no row and the drawn reference will set its capacitance. The
   case is listed in the datasheet's known limits.

8.7 Extraction of a cell that names its own netlist
   signoff extract refused a configuration whose extracted netlist did not
   exist yet, which is always the case on a fresh build. Each drawn cell's
   configuration therefore names its merged netlist through a [vars] entry,
   and ``make layout`` extracts with that entry emptied. The extraction also
   refuses a layout that does not match its schematic, so the planted
   swapped-plate fault, which must reach the LVS check, builds with
   ``make gds`` (drawing only) instead of ``make layout``.
