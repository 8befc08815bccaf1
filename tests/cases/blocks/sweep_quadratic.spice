* ----------------------------------------------------------------------------
* sweep_quadratic.spice  quadratic stand-in cells for the unit sweep bench
* ----------------------------------------------------------------------------
* The current out of OUTN is 100 nA/V times (VBP - VCN), less 3 uS times the
* well step and 0.2 uS times the output step (standin_gmb, standin_gout),
* with square terms that a central difference cancels. Steps are taken from
* INN, which the bench holds at VCM. VBP and VCN follow the blocks' supply.
.param standin_gmb=3u standin_gout=0.2u standin_vbp=0.5556

.subckt nipaf_bias VDDA VSS PDB VBPO VBL VBP VNB VNR
ebp VBP VSS VDDA VSS {standin_vbp}
enb VNB VSS VDDA VSS 0.3333
rbl VBL VSS 1meg
rnr VNR VSS 1meg
.ends nipaf_bias

.subckt nipaf_vcm VDDA VSS VNB VBL VCM VNR VBP
ecm VCM VSS VDDA VSS 0.8
.ends nipaf_vcm

.subckt nipaf_cmfb VDDA VSS OUTP OUTN VCM VBP VCN wref=88 wdiode=3.15
ecn VCN VSS VDDA VSS 0.3333
.ends nipaf_cmfb

.subckt nipaf_gm VDDA VSS INP INN OUTP OUTN VBP VCN size=1
bout VSS OUTN i = 1e-7*(v(VBP) - v(VCN))
+ - {standin_gmb}*(v(INP) - v(INN)) - 40u*(v(INP) - v(INN))^2
+ - {standin_gout}*(v(OUTN) - v(INN)) - 2u*(v(OUTN) - v(INN))^2
rout OUTP VSS 1meg
.ends nipaf_gm
