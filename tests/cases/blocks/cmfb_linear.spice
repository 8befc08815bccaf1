* ----------------------------------------------------------------------------
* cmfb_linear.spice  linear stand-in cells for the CMFB bench
* ----------------------------------------------------------------------------
* VCN follows the sensed common mode with a gain of wref/100 and one pole at
* wdiode*100 kHz (times standin_pole_scale), and each load draws size*10 uS
* times VCN. The sense wells are wdiode pF each.
.param standin_gload=10u standin_pole_scale=1

.subckt nipaf_bias VDDA VSS PDB VBPO VBL VBP VNB VNR
ebp VBP VSS VDDA VSS 0.5556
enb VNB VSS VDDA VSS 0.3333
rbl VBL VSS 1meg
rnr VNR VSS 1meg
.ends nipaf_bias

.subckt nipaf_vcm VDDA VSS VNB VBL VCM VNR VBP
ecm VCM VSS VDDA VSS 0.8
.ends nipaf_vcm

.subckt nipaf_cmfb VDDA VSS OUTP OUTN VCM VBP VCN wref=88 wdiode=3.15
bsense SENSE VSS v = 0.5*(v(OUTP) + v(OUTN)) - v(VCM)
rpole SENSE POLE 1k
cpole POLE VSS {1/(6.283185307179586*1k*wdiode*1e5*standin_pole_scale)}
ecn VCN VCN0 POLE VSS {wref/100}
vcn0 VCN0 VSS 0.3
cs1 OUTP VSS {wdiode*1p}
cs2 OUTN VSS {wdiode*1p}
rs1 OUTP VSS 10meg
rs2 OUTN VSS 10meg
.ends nipaf_cmfb

.subckt nipaf_gm VDDA VSS INP INN OUTP OUTN VBP VCN size=1
glp OUTP VSS VCN VSS {size*standin_gload}
gln OUTN VSS VCN VSS {size*standin_gload}
cwp INP VSS 1p
cwn INN VSS 1p
.ends nipaf_gm
