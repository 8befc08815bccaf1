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
xin   VDDA VSS INP  INN  AP   AN   VBP VGA nipaf_gm size=1.048
xfb   VDDA VSS OUTN OUTP AP   AN   VBP VGA nipaf_gm
xint  VDDA VSS AP   AN   OUTP OUTN VBP VGB nipaf_gm size=2
xdamp VDDA VSS OUTN OUTP OUTP OUTN VBP VGB nipaf_gm

* common-mode feedback
xcma VDDA VSS AP   AN   VCM VBP VCNA nipaf_cmfb
* node B takes a narrower reference, see nipaf_cmfb
xcmb VDDA VSS OUTP OUTN VCM VBP VCNB nipaf_cmfb wref=126

* node A, 172.3 pF per side
* floating halves with opposite bottom plates, grounded share a third,
* centred on 9.55 kHz at tt by a fit of the section's response
xcfa1 AP AN  sky130_fd_pr__cap_mim_m3_1 w=118.4 l=118.4
xcfa2 AN AP  sky130_fd_pr__cap_mim_m3_1 w=118.4 l=118.4
xcga1 AP VSS sky130_fd_pr__cap_mim_m3_1 w=169.4 l=169.4
xcga2 AN VSS sky130_fd_pr__cap_mim_m3_1 w=169.4 l=169.4

* node B, 30.4 pF per side
xcfb1 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=39.9 l=39.9
xcfb2 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=39.9 l=39.9
xcgb1 OUTP VSS  sky130_fd_pr__cap_mim_m3_1 w=71.2 l=71.2
xcgb2 OUTN VSS  sky130_fd_pr__cap_mim_m3_1 w=71.2 l=71.2

* bottom plates and wiring (estimate)
* 2 % of each floating half to substrate, 50 fF of routing per node
cpa AP   VSS 0.33p
cna AN   VSS 0.33p
cpb OUTP VSS 0.11p
cnb OUTN VSS 0.11p

.ends nipaf_bq1
