* ----------------------------------------------------------------------------
* nipaf_cmfb.spice  bulk-sensing common-mode feedback amplifier
* ----------------------------------------------------------------------------
* The node pair drives the wells of a source-degenerated pair. The loop holds
* the pair's summed current, so the node common mode follows the even-order
* term of that sum at every peak of the signal, and the units' gain follows
* the common mode. Degeneration of about sqrt(3) (33 mV across each source
* resistor) cuts that even-order term to a third of an undegenerated pair's,
* where it cancels the units' own cubic term.
*
* Any current error at VCN moves the node common mode by that error over the
* sense transconductance (3.4 uS), so the sense pair carries a unit's full
* current (1.1 uA). That lets the mirror and the VCN diode take devices of
* large area and still keep their poles well above the loop crossover.

.subckt nipaf_cmfb VDDA VSS OUTP OUTN VCM VBP VCN wref=88 wdiode=3.15

* sense pair
* two unit devices (W/L 100/8) per side, each at 0.28 uA behind its own
* 118 kOhm, degeneration 1 + (gm + gmb) R = 1.73
xms1a SUM VBP S1A OUTP sky130_fd_pr__pfet_01v8_lvt w=100 l=8 nf=10
+ ad=50 as=50 pd=110 ps=110
xms1b SUM VBP S1B OUTP sky130_fd_pr__pfet_01v8_lvt w=100 l=8 nf=10
+ ad=50 as=50 pd=110 ps=110
xms2a SUM VBP S2A OUTN sky130_fd_pr__pfet_01v8_lvt w=100 l=8 nf=10
+ ad=50 as=50 pd=110 ps=110
xms2b SUM VBP S2B OUTN sky130_fd_pr__pfet_01v8_lvt w=100 l=8 nf=10
+ ad=50 as=50 pd=110 ps=110
xrs1a VDDA S1A VSS sky130_fd_pr__res_high_po w=0.35 l=118
xrs1b VDDA S1B VSS sky130_fd_pr__res_high_po w=0.35 l=118
xrs2a VDDA S2A VSS sky130_fd_pr__res_high_po w=0.35 l=118
xrs2b VDDA S2B VSS sky130_fd_pr__res_high_po w=0.35 l=118

* reference pair
* three devices of width wref per side with wells on VCM, against the sense
* side's two of 100 um, leave the VCN diode a quarter to a third of the sense
* current. wref centres each node on VCM at tt and is set per instance with
* wdiode. The resistor scales with wref so that the drop matches.
xmr1a VCN VBP S3A VCM sky130_fd_pr__pfet_01v8_lvt w={wref} l=8 nf=10
+ ad={wref/2} as={wref/2} pd={wref+10} ps={wref+10}
xmr1b VCN VBP S3B VCM sky130_fd_pr__pfet_01v8_lvt w={wref} l=8 nf=10
+ ad={wref/2} as={wref/2} pd={wref+10} ps={wref+10}
xmr1c VCN VBP S3C VCM sky130_fd_pr__pfet_01v8_lvt w={wref} l=8 nf=10
+ ad={wref/2} as={wref/2} pd={wref+10} ps={wref+10}
xmr2a VCN VBP S4A VCM sky130_fd_pr__pfet_01v8_lvt w={wref} l=8 nf=10
+ ad={wref/2} as={wref/2} pd={wref+10} ps={wref+10}
xmr2b VCN VBP S4B VCM sky130_fd_pr__pfet_01v8_lvt w={wref} l=8 nf=10
+ ad={wref/2} as={wref/2} pd={wref+10} ps={wref+10}
xmr2c VCN VBP S4C VCM sky130_fd_pr__pfet_01v8_lvt w={wref} l=8 nf=10
+ ad={wref/2} as={wref/2} pd={wref+10} ps={wref+10}
xrr1a VDDA S3A VSS sky130_fd_pr__res_high_po w=0.35 l={11800/wref}
xrr1b VDDA S3B VSS sky130_fd_pr__res_high_po w=0.35 l={11800/wref}
xrr1c VDDA S3C VSS sky130_fd_pr__res_high_po w=0.35 l={11800/wref}
xrr2a VDDA S4A VSS sky130_fd_pr__res_high_po w=0.35 l={11800/wref}
xrr2b VDDA S4B VSS sky130_fd_pr__res_high_po w=0.35 l={11800/wref}
xrr2c VDDA S4C VSS sky130_fd_pr__res_high_po w=0.35 l={11800/wref}

* sense current mirror
* two W/L 12/12 lvt per side over 275 kOhm (five 59 um segments, 160 mV at
* tt). The drop puts SUM 25 mV to 35 mV above VCN at every corner and leaves
* the sense pair 0.1 V at ss, 0.81 V, 0 C. Larger devices pull the SUM pole
* down into the node A loop of the second biquad.
xmda SUM SUM MDA VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=12 nf=2
+ ad=3 as=3 pd=9 ps=9
xmdb SUM SUM MDB VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=12 nf=2
+ ad=3 as=3 pd=9 ps=9
xmma VCN SUM MMA VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=12 nf=2
+ ad=3 as=3 pd=9 ps=9
xmmb VCN SUM MMB VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=12 nf=2
+ ad=3 as=3 pd=9 ps=9
xrmda1 MDA   MDA1  VSS sky130_fd_pr__res_high_po w=0.35 l=59
xrmda2 MDA1  MDA2  VSS sky130_fd_pr__res_high_po w=0.35 l=59
xrmda3 MDA2  MDA3  VSS sky130_fd_pr__res_high_po w=0.35 l=59
xrmda4 MDA3  MDA4  VSS sky130_fd_pr__res_high_po w=0.35 l=59
xrmda5 MDA4  VSS   VSS sky130_fd_pr__res_high_po w=0.35 l=59
xrmdb1 MDB   MDB1  VSS sky130_fd_pr__res_high_po w=0.35 l=59
xrmdb2 MDB1  MDB2  VSS sky130_fd_pr__res_high_po w=0.35 l=59
xrmdb3 MDB2  MDB3  VSS sky130_fd_pr__res_high_po w=0.35 l=59
xrmdb4 MDB3  MDB4  VSS sky130_fd_pr__res_high_po w=0.35 l=59
xrmdb5 MDB4  VSS   VSS sky130_fd_pr__res_high_po w=0.35 l=59
xrmma1 MMA   MMA1  VSS sky130_fd_pr__res_high_po w=0.35 l=59
xrmma2 MMA1  MMA2  VSS sky130_fd_pr__res_high_po w=0.35 l=59
xrmma3 MMA2  MMA3  VSS sky130_fd_pr__res_high_po w=0.35 l=59
xrmma4 MMA3  MMA4  VSS sky130_fd_pr__res_high_po w=0.35 l=59
xrmma5 MMA4  VSS   VSS sky130_fd_pr__res_high_po w=0.35 l=59
xrmmb1 MMB   MMB1  VSS sky130_fd_pr__res_high_po w=0.35 l=59
xrmmb2 MMB1  MMB2  VSS sky130_fd_pr__res_high_po w=0.35 l=59
xrmmb3 MMB2  MMB3  VSS sky130_fd_pr__res_high_po w=0.35 l=59
xrmmb4 MMB3  MMB4  VSS sky130_fd_pr__res_high_po w=0.35 l=59
xrmmb5 MMB4  VSS   VSS sky130_fd_pr__res_high_po w=0.35 l=59

* VCN diode
* two W/L wdiode/20 lvt in series, whose W*L the models allow only in series
* (L stops at 20 um). wdiode sets the ratio of the load current to the diode
* current: 2.3 um on node A for loop gain at the tone, 3.15 um on node B for
* phase margin.
xmva VCN VCN V1  VSS sky130_fd_pr__nfet_01v8_lvt w={wdiode} l=20
+ ad={wdiode/2} as={wdiode/2} pd={wdiode+1} ps={wdiode+1}
xmvb V1  VCN VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wdiode} l=20
+ ad={wdiode/2} as={wdiode/2} pd={wdiode+1} ps={wdiode+1}

.ends nipaf_cmfb
