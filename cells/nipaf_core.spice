* ----------------------------------------------------------------------------
* nipaf_core.spice  NIPAF filter core with its loop-break pins
* ----------------------------------------------------------------------------
* nipaf joins each pair (VBPO-VBL, VCNA1-VGA1, VCNB1-VGB1, VCNA2-VGA2,
* VCNB2-VGB2). The stability testbench instantiates this cell instead and
* breaks one pair at a time.

.subckt nipaf_core VDD VSS INP INN OUTP OUTN VCM PD
+ VBPO VBL VCNA1 VGA1 VCNB1 VGB1 VCNA2 VGA2 VCNB2 VGB2

* power-down, bias and reference
xpd   VDD VSS PD PDB VDDA VBP VCM VNB VCNA1 VCNB1 VCNA2 VCNB2
+     A1P A1N B1P B1N A2P A2N OUTP OUTN nipaf_pd
xbias VDDA VSS PDB VBPO VBL VBP VNB VNR nipaf_bias
xvcm  VDDA VSS VNB VBL VCM VNR VBP nipaf_vcm

* biquads
xbq1 VDDA VSS INP INN B1P B1N A1P A1N VBP VCM VCNA1 VCNB1 VGA1 VGB1 nipaf_bq1
xbq2 VDDA VSS B1P B1N OUTP OUTN A2P A2N VBP VCM VCNA2 VCNB2 VGA2 VGB2 nipaf_bq2

* wiring loads (estimate)
* VBP and VCM run the length of both biquads, about 1.5 mm each
cvbp  VBP  VSS 0.2p
cvcm  VCM  VSS 0.2p
cinp  INP  VSS 0.05p
cinn  INN  VSS 0.05p
cb1p  B1P  VSS 0.05p
cb1n  B1N  VSS 0.05p
coutp OUTP VSS 0.05p
coutn OUTN VSS 0.05p

.ends nipaf_core
