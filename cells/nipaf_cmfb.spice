* ----------------------------------------------------------------------------
* nipaf_cmfb.spice  bulk-sensing common-mode feedback amplifier
* ----------------------------------------------------------------------------
* The node pair drives the wells of a source-degenerated pair. The loop holds
* the pair's summed current, so the node common mode follows the even-order
* term of that sum at every peak of the signal, and the units' gain follows
* the common mode. Degeneration of about sqrt(3) (33 mV across each source
* resistor) cuts that even-order term to a third of an undegenerated pair's,
* where it cancels the units' own cubic term.

.subckt nipaf_cmfb VDDA VSS OUTP OUTN VCM VBP VCN wref=128

* sense pair
* W/L 100/8, the unit's device, carries half the unit current (0.28 uA at
* tt) once its source sits 33 mV below VDDA
xms1 SUM VBP S1 OUTP sky130_fd_pr__pfet_01v8_lvt w=100 l=8 nf=10
+ ad=50 as=50 pd=110 ps=110
xms2 SUM VBP S2 OUTN sky130_fd_pr__pfet_01v8_lvt w=100 l=8 nf=10
+ ad=50 as=50 pd=110 ps=110
* 118 kOhm: 33 mV at 0.28 uA, degeneration 1 + (gm + gmb) R = 1.73
xrs1 VDDA S1 VSS sky130_fd_pr__res_high_po w=0.35 l=118
xrs2 VDDA S2 VSS sky130_fd_pr__res_high_po w=0.35 l=118

* reference pair
* 13 fingers against the sense pair's 10, wells on VCM, leave the VCN diode
* 0.17 uA. wref centres the node on VCM (128 um on node A, 126 um on node B,
* whose doubled integrating unit and damping unit sit it lower), and the
* resistor scales with it so that the drop matches.
xmr1 VCN VBP S3 VCM sky130_fd_pr__pfet_01v8_lvt w={wref} l=8 nf=13
+ ad={wref/2} as={wref/2} pd={wref+13} ps={wref+13}
xmr2 VCN VBP S4 VCM sky130_fd_pr__pfet_01v8_lvt w={wref} l=8 nf=13
+ ad={wref/2} as={wref/2} pd={wref+13} ps={wref+13}
xrr1 VDDA S3 VSS sky130_fd_pr__res_high_po w=0.35 l={11800/wref}
xrr2 VDDA S4 VSS sky130_fd_pr__res_high_po w=0.35 l={11800/wref}

* sense current mirror
* W/L 2/8 lvt at 0.57 uA: gm 5 uS, pole at SUM near 5 MHz
xmd SUM SUM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8
+ ad=1 as=1 pd=4 ps=4
xmm VCN SUM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8
+ ad=1 as=1 pd=4 ps=4

* VCN diode
* W/L 0.5/15: a quarter of a unit load's W/L, so each load sinks 3.8 times
* the diode current
xmv VCN VCN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=15
+ ad=0.25 as=0.25 pd=1.5 ps=1.5

* wiring loads (estimate)
csum SUM VSS 5f
cvcn VCN VSS 10f

.ends nipaf_cmfb
