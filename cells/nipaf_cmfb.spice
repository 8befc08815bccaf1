* ----------------------------------------------------------------------------
* nipaf_cmfb.spice  bulk-sensing common-mode feedback amplifier
* ----------------------------------------------------------------------------
* The node pair drives the wells of a half-size unit pair, so the sense is as
* linear as the units themselves over +/-50 mV per side. The reference pair,
* 1.46 times larger with its wells on VCM, leaves 0.28 uA in the VCN diode at
* balance, and each unit load mirrors that diode twice.

.subckt nipaf_cmfb VDDA VSS OUTP OUTN VCM VBP VCN wref=73

* sense pair
* W/L 50/8: half a unit at the unit's density, gmb 1.5 uS each at 0.28 uA (tables, tt)
xms1 SUM VBP VDDA OUTP sky130_fd_pr__pfet_01v8_lvt w=50 l=8 nf=5
+ ad=25 as=25 pd=55 ps=55
xms2 SUM VBP VDDA OUTN sky130_fd_pr__pfet_01v8_lvt w=50 l=8 nf=5
+ ad=25 as=25 pd=55 ps=55

* reference pair
* W/L 73/8 by default: the ratio that centres node A on VCM at tt and leaves
* the VCN diode 0.28 uA. Node B takes wref 70.5, because its damping unit
* and doubled integrating unit sit it 10 mV lower with the same ratio.
xmr1 VCN VBP VDDA VCM sky130_fd_pr__pfet_01v8_lvt w={wref} l=8 nf=5
+ ad={wref/2} as={wref/2} pd={wref+5} ps={wref+5}
xmr2 VCN VBP VDDA VCM sky130_fd_pr__pfet_01v8_lvt w={wref} l=8 nf=5
+ ad={wref/2} as={wref/2} pd={wref+5} ps={wref+5}

* sense current mirror
* W/L 2/8 lvt at 0.57 uA: gm 5 uS, pole at SUM near 5 MHz
xmd SUM SUM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8
+ ad=1 as=1 pd=4 ps=4
xmm VCN SUM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8
+ ad=1 as=1 pd=4 ps=4

* VCN diode
* W/L 0.5/8: half a unit load, so each load sinks twice the diode current
xmv VCN VCN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8
+ ad=0.25 as=0.25 pd=1.5 ps=1.5

* wiring loads (estimate)
csum SUM VSS 5f
cvcn VCN VSS 10f

.ends nipaf_cmfb
