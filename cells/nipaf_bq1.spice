* ----------------------------------------------------------------------------
* nipaf_bq1.spice  low-Q biquad, Q 0.541
* ----------------------------------------------------------------------------
* VCNA/VCNB (CMFB outputs) and VGA/VGB (load gates) are joined at the top level.
* They are separate pins only so that the stability testbench can break each
* common-mode loop at the CMFB output.

.subckt nipaf_bq1 VDDA VSS INP INN OUTP OUTN AP AN VBP VCM VCNA VCNB VGA VGB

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
* so each is one instance here, top plate first. Per side, node A holds 27
* units in each floating half and 55 grounded, node B 3 and 9. Both biquads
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
xcfa1_11 AP   AN   sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfa1_12 AP   AN   sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfa1_13 AP   AN   sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfa1_14 AP   AN   sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfa1_15 AP   AN   sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfa1_16 AP   AN   sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfa1_17 AP   AN   sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfa1_18 AP   AN   sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfa1_19 AP   AN   sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfa1_20 AP   AN   sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfa1_21 AP   AN   sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfa1_22 AP   AN   sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfa1_23 AP   AN   sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfa1_24 AP   AN   sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfa1_25 AP   AN   sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfa1_26 AP   AN   sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfa1_27 AP   AN   sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50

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
xcfa2_11 AN   AP   sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfa2_12 AN   AP   sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfa2_13 AN   AP   sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfa2_14 AN   AP   sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfa2_15 AN   AP   sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfa2_16 AN   AP   sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfa2_17 AN   AP   sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfa2_18 AN   AP   sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfa2_19 AN   AP   sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfa2_20 AN   AP   sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfa2_21 AN   AP   sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfa2_22 AN   AP   sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfa2_23 AN   AP   sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfa2_24 AN   AP   sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfa2_25 AN   AP   sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfa2_26 AN   AP   sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfa2_27 AN   AP   sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50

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
xcga1_21 AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga1_22 AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga1_23 AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga1_24 AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga1_25 AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga1_26 AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga1_27 AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga1_28 AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga1_29 AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga1_30 AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga1_31 AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga1_32 AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga1_33 AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga1_34 AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga1_35 AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga1_36 AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga1_37 AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga1_38 AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga1_39 AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga1_40 AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga1_41 AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga1_42 AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga1_43 AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga1_44 AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga1_45 AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga1_46 AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga1_47 AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga1_48 AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga1_49 AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga1_50 AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga1_51 AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga1_52 AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga1_53 AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga1_54 AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga1_55 AP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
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
xcga2_21 AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga2_22 AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga2_23 AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga2_24 AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga2_25 AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga2_26 AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga2_27 AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga2_28 AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga2_29 AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga2_30 AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga2_31 AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga2_32 AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga2_33 AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga2_34 AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga2_35 AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga2_36 AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga2_37 AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga2_38 AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga2_39 AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga2_40 AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga2_41 AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga2_42 AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga2_43 AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga2_44 AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga2_45 AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga2_46 AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga2_47 AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga2_48 AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga2_49 AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga2_50 AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga2_51 AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga2_52 AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga2_53 AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga2_54 AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcga2_55 AN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50

* node B, floating half with OUTN below
xcfb1_01 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfb1_02 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfb1_03 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50

* node B, floating half with OUTP below
xcfb2_01 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfb2_02 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcfb2_03 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50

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
xcgb2_01 OUTN VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb2_02 OUTN VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb2_03 OUTN VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb2_04 OUTN VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb2_05 OUTN VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb2_06 OUTN VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb2_07 OUTN VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb2_08 OUTN VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50
xcgb2_09 OUTN VSS  sky130_fd_pr__cap_mim_m3_1 w=22.50 l=22.50

.ends nipaf_bq1
