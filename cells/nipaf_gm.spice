* ----------------------------------------------------------------------------
* nipaf_gm.spice  bulk-driven pseudo-differential unit transconductor
* ----------------------------------------------------------------------------
* Well-driven PMOS pair with gates on VBP and NMOS loads on VCN. A rising INP
* well cuts the current of m1, so the differential current into OUTP follows
* (INP - INN) with a positive sign. size scales the whole unit (input unit 1 + 1/A).

.subckt nipaf_gm VDDA VSS INP INN OUTP OUTN VBP VCN size=1

* input pair
* W/L 100/8: gmb/ID 5.3 V^-1 and gmb/gds 32 at VSD 0.18 V (tables, pfet_01v8_lvt tt),
* W*L 800 um^2 for offset and flicker
xm1 OUTN VBP VDDA INP sky130_fd_pr__pfet_01v8_lvt w={100*size} l=8 nf=10
+ ad={50*size} as={50*size} pd={100*size+10} ps={100*size+10}
xm2 OUTP VBP VDDA INN sky130_fd_pr__pfet_01v8_lvt w={100*size} l=8 nf=10
+ ad={50*size} as={50*size} pd={100*size+10} ps={100*size+10}

* loads
* W/L 1/8 lvt: gm/ID 9.5 V^-1 keeps the load noise below the pair's, VGS 0.67 V at ss leaves the CMFB 0.1 V
xm3 OUTN VCN VSS VSS sky130_fd_pr__nfet_01v8_lvt w={1*size} l=8
+ ad={0.5*size} as={0.5*size} pd={2*size+1} ps={2*size+1}
xm4 OUTP VCN VSS VSS sky130_fd_pr__nfet_01v8_lvt w={1*size} l=8
+ ad={0.5*size} as={0.5*size} pd={2*size+1} ps={2*size+1}

* well and wiring loads (estimate)
* nwell of each input device to substrate, about 1100 um^2
cw1 INP VSS 0.12p
cw2 INN VSS 0.12p
cd1 OUTP VSS 10f
cd2 OUTN VSS 10f

.ends nipaf_gm
