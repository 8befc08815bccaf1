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
* m1 is drawn as two five-finger halves in their own wells on either side of
* m2 (common centroid), so it is two instances here.
xm1a OUTN VBP VDDA INP sky130_fd_pr__pfet_01v8_lvt w={50*size} l=8 nf=5
+ ad={25*size} as={25*size} pd={50*size+5} ps={50*size+5}
xm1b OUTN VBP VDDA INP sky130_fd_pr__pfet_01v8_lvt w={50*size} l=8 nf=5
+ ad={25*size} as={25*size} pd={50*size+5} ps={50*size+5}
xm2  OUTP VBP VDDA INN sky130_fd_pr__pfet_01v8_lvt w={100*size} l=8 nf=10
+ ad={50*size} as={50*size} pd={100*size+10} ps={100*size+10}

* loads
* W/L 2/16 lvt: the W/L 1/8 density at four times the area, so VCN (0.64 V at
* ss, 0.81 V, 0 C) and gm/ID (9.5 V^-1) stay and the offset and flicker halve.
* Degenerated loads lowered the common-mode loop gain and cost 2 dB of THD.
xm3 OUTN VCN VSS VSS sky130_fd_pr__nfet_01v8_lvt w={2*size} l=16
+ ad={1*size} as={1*size} pd={4*size+1} ps={4*size+1}
xm4 OUTP VCN VSS VSS sky130_fd_pr__nfet_01v8_lvt w={2*size} l=16
+ ad={1*size} as={1*size} pd={4*size+1} ps={4*size+1}

.ends nipaf_gm
