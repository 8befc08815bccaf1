* ----------------------------------------------------------------------------
* nipaf_bq2.spice  high-Q biquad, Q 1.306
* ----------------------------------------------------------------------------
* VCNA/VCNB (CMFB outputs) and VGA/VGB (load gates) are joined at the top level.
* They are separate pins only so that the stability testbench can break each
* common-mode loop at the CMFB output.

.subckt nipaf_bq2 VDDA VSS INP INN OUTP OUTN AP AN VBP VCM VCNA VCNB VGA VGB

* units
* The input unit's size restores the DC gain lost to finite node gain and to
* the common-mode offsets between the section's input and node B (measured).
* The integrating unit is doubled so that node A swings half the output,
* which halves the drain-term distortion that node A passes to the output.
* With the damping unit on node B, w0 = G sqrt(2/(C_A C_B)) and Q = sqrt(2 C_B/C_A).
xin   VDDA VSS INP  INN  AP   AN   VBP VGA nipaf_gm size=1.047
xfb   VDDA VSS OUTN OUTP AP   AN   VBP VGA nipaf_gm
xint  VDDA VSS AP   AN   OUTP OUTN VBP VGB nipaf_gm size=2
xdamp VDDA VSS OUTN OUTP OUTP OUTN VBP VGB nipaf_gm

* common-mode feedback
* node A takes the narrower VCN diode for loop gain at the tone, see nipaf_cmfb
xcma VDDA VSS AP   AN   VCM VBP VCNA nipaf_cmfb wref=82.3 wdiode=2.3
xcmb VDDA VSS OUTP OUTN VCM VBP VCNB nipaf_cmfb wref=88.0 wdiode=3.15

* capacitors
* Every 22.50 um unit is drawn as one cap_mim_m3_1 in the array of the layout,
* so each is one instance here, top plate first. Per side, node A holds 10
* units in each floating half and 20 grounded, node B 11 and 26. Both biquads
* share the unit, set on the filter with both extracted, so that the slow and
* fast cutoffs sit equally far inside the window.
* The floating halves have opposite bottom plates.

* node A, floating half with AN below
xcfa1_01 AP   AN   sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfa1_02 AP   AN   sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfa1_03 AP   AN   sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfa1_04 AP   AN   sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfa1_05 AP   AN   sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfa1_06 AP   AN   sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfa1_07 AP   AN   sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfa1_08 AP   AN   sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfa1_09 AP   AN   sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfa1_10 AP   AN   sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50

* node A, floating half with AP below
xcfa2_01 AN   AP   sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfa2_02 AN   AP   sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfa2_03 AN   AP   sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfa2_04 AN   AP   sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfa2_05 AN   AP   sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfa2_06 AN   AP   sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfa2_07 AN   AP   sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfa2_08 AN   AP   sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfa2_09 AN   AP   sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfa2_10 AN   AP   sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50

* node A, grounded
xcga1_01 AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga1_02 AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga1_03 AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga1_04 AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga1_05 AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga1_06 AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga1_07 AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga1_08 AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga1_09 AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga1_10 AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga1_11 AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga1_12 AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga1_13 AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga1_14 AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga1_15 AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga1_16 AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga1_17 AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga1_18 AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga1_19 AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga1_20 AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga2_01 AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga2_02 AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga2_03 AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga2_04 AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga2_05 AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga2_06 AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga2_07 AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga2_08 AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga2_09 AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga2_10 AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga2_11 AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga2_12 AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga2_13 AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga2_14 AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga2_15 AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga2_16 AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga2_17 AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga2_18 AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga2_19 AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga2_20 AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50

* node B, floating half with OUTN below
xcfb1_01 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfb1_02 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfb1_03 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfb1_04 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfb1_05 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfb1_06 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfb1_07 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfb1_08 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfb1_09 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfb1_10 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfb1_11 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50

* node B, floating half with OUTP below
xcfb2_01 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfb2_02 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfb2_03 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfb2_04 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfb2_05 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfb2_06 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfb2_07 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfb2_08 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfb2_09 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfb2_10 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfb2_11 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50

* node B, grounded
xcgb1_01 OUTP VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb1_02 OUTP VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb1_03 OUTP VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb1_04 OUTP VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb1_05 OUTP VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb1_06 OUTP VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb1_07 OUTP VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb1_08 OUTP VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb1_09 OUTP VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb1_10 OUTP VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb1_11 OUTP VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb1_12 OUTP VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb1_13 OUTP VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb1_14 OUTP VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb1_15 OUTP VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb1_16 OUTP VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb1_17 OUTP VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb1_18 OUTP VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb1_19 OUTP VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb1_20 OUTP VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb1_21 OUTP VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb1_22 OUTP VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb1_23 OUTP VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb1_24 OUTP VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb1_25 OUTP VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb1_26 OUTP VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb2_01 OUTN VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb2_02 OUTN VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb2_03 OUTN VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb2_04 OUTN VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb2_05 OUTN VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb2_06 OUTN VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb2_07 OUTN VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb2_08 OUTN VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb2_09 OUTN VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb2_10 OUTN VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb2_11 OUTN VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb2_12 OUTN VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb2_13 OUTN VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb2_14 OUTN VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb2_15 OUTN VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb2_16 OUTN VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb2_17 OUTN VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb2_18 OUTN VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb2_19 OUTN VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb2_20 OUTN VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb2_21 OUTN VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb2_22 OUTN VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb2_23 OUTN VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb2_24 OUTN VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb2_25 OUTN VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb2_26 OUTN VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50

.ends nipaf_bq2
