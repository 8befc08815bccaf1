* ----------------------------------------------------------------------------
* nipaf.spice  NIPAF fourth-order Butterworth Gm-C low-pass macro
* ----------------------------------------------------------------------------

.subckt nipaf VDD VSS INP INN OUTP OUTN VCM PD
xcore VDD VSS INP INN OUTP OUTN VCM PD
+     VBL VBL VCNA1 VCNA1 VCNB1 VCNB1 VCNA2 VCNA2 VCNB2 VCNB2 nipaf_core
.ends nipaf
