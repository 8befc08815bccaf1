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

* node A, 62.1 pF per side
* floating halves with opposite bottom plates, grounded share a third,
* centred by a fit of the section's response, then trimmed with the
* unit of nipaf_bq1 after extraction
xcfa1 AP AN  sky130_fd_pr__cap_mim_m3_1 w=69.61 l=69.61
xcfa2 AN AP  sky130_fd_pr__cap_mim_m3_1 w=69.61 l=69.61
xcga1 AP VSS sky130_fd_pr__cap_mim_m3_1 w=101.63 l=101.63
xcga2 AN VSS sky130_fd_pr__cap_mim_m3_1 w=101.63 l=101.63

* node B, 77.7 pF per side
xcfb1 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=73.80 l=73.80
xcfb2 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=73.80 l=73.80
xcgb1 OUTP VSS  sky130_fd_pr__cap_mim_m3_1 w=113.79 l=113.79
xcgb2 OUTN VSS  sky130_fd_pr__cap_mim_m3_1 w=113.79 l=113.79

* wells, drains, bottom plates and wiring (estimate)
* Each unit's input wells are about 1100 um^2 each (0.12 pF) and its drains
* 10 fF. The floating halves put 2 % of their value on the substrate and each
* node has 50 fF of routing. nipaf_bq1 is drawn and extracted, so its units
* and CMFBs carry no estimates of their own and these sit at this level.
* The CMFBs' inner SUM node (20 fF) can't be reached from here and is left
* out, beside the several pF of its mirror gates.
cinp INP  VSS 0.12p
cinn INN  VSS 0.12p
cpa  AP   VSS 0.28p
cna  AN   VSS 0.28p
cpb  OUTP VSS 0.55p
cnb  OUTN VSS 0.55p
cvca VCNA VSS 20f
cvcb VCNB VSS 20f

.ends nipaf_bq2
