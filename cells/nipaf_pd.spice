* ----------------------------------------------------------------------------
* nipaf_pd.spice  header, bias kill and output clamps
* ----------------------------------------------------------------------------

.subckt nipaf_pd VDD VSS PD PDB VDDA VBP VCM VNB VCNA1 VCNB1 VCNA2 VCNB2
+ A1P A1N B1P B1N A2P A2N OUTP OUTN

* ----------------------------------------------------------------------------
* Header
* ----------------------------------------------------------------------------
* 1200 fingers of 1/0.25: 630 kOhm per finger at ss 0 C 0.81 V, 12 mV drop
* at 25 uA. L = 0.25 is kept clear of the short-channel roll-off, where the
* header leaks 0.22 nA at ff 70 C 0.99 V (0.60 nA with VDDA at 0 V). For the
* same drop L = 0.18 leaks about 8 nA and L = 0.15 about 700 nA.
xhdr    VDDA  PD    VDD   VDD   sky130_fd_pr__pfet_01v8      w=1200  l=0.25  nf=1200
+ ad=348  as=348  pd=1896  ps=1896

* ----------------------------------------------------------------------------
* PD inverter
* ----------------------------------------------------------------------------
* runs on VDD so that PDB is valid while VDDA floats
* 4 x 1/0.25: I_off 1.6 pA per finger at ff 70 C, PDB (0.7 pF) rises in 0.7 us at ss
xinvp   PDB   PD    VDD   VDD   sky130_fd_pr__pfet_01v8      w=4     l=0.25  nf=4
+ ad=1.16  as=1.16  pd=6.32  ps=6.32
* 1/0.25: I_off 1.9 pA at ff 70 C, 15 kOhm at ss
xinvn   PDB   PD    VSS   VSS   sky130_fd_pr__nfet_01v8      w=1     l=0.25  nf=1
+ ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Bias kill to VSS
* ----------------------------------------------------------------------------
* 3 x 1/0.25: 15 kOhm per finger at ss 0 C 0.81 V, 5 mV against 1 uA.
* I_off 1.5 pA per finger at ff 70 C with the node at 0.7 V.
xkvnb   VNB   PD    VSS   VSS   sky130_fd_pr__nfet_01v8      w=3     l=0.25  nf=3
+ ad=0.87  as=0.87  pd=4.74  ps=4.74
xkcna1  VCNA1 PD    VSS   VSS   sky130_fd_pr__nfet_01v8      w=3     l=0.25  nf=3
+ ad=0.87  as=0.87  pd=4.74  ps=4.74
xkcnb1  VCNB1 PD    VSS   VSS   sky130_fd_pr__nfet_01v8      w=3     l=0.25  nf=3
+ ad=0.87  as=0.87  pd=4.74  ps=4.74
xkcna2  VCNA2 PD    VSS   VSS   sky130_fd_pr__nfet_01v8      w=3     l=0.25  nf=3
+ ad=0.87  as=0.87  pd=4.74  ps=4.74
xkcnb2  VCNB2 PD    VSS   VSS   sky130_fd_pr__nfet_01v8      w=3     l=0.25  nf=3
+ ad=0.87  as=0.87  pd=4.74  ps=4.74

* ----------------------------------------------------------------------------
* VBP and VCM pull-up to VDD
* ----------------------------------------------------------------------------
* 100 x 1/0.25: 6.3 kOhm at ss 0 C 0.81 V, 5 mV against 1 uA. The finger
* count is high because |Vth| is 0.94 V there, above the supply.
* I_off 0.8 pA per finger at ff 70 C, 80 pA into VCM (48 uV across 600 kOhm).
xpvbp   VBP   PDB   VDD   VDD   sky130_fd_pr__pfet_01v8      w=100   l=0.25  nf=100
+ ad=29  as=29  pd=158  ps=158
xpvcm   VCM   REL   VDD   VDD   sky130_fd_pr__pfet_01v8      w=100   l=0.25  nf=100
+ ad=29  as=29  pd=158  ps=158

* ----------------------------------------------------------------------------
* Node and output clamps to VDD
* ----------------------------------------------------------------------------
* 8 x 1/0.25: 79 kOhm at ss 0 C 0.81 V, 7 mV against 100 nA, well above
* the junction and load leakage of a node in power-down. I_off 6.5 pA at
* ff 70 C with the node 0.4 V below VDD.
xca1p   A1P   REL   VDD   VDD   sky130_fd_pr__pfet_01v8      w=8     l=0.25  nf=8
+ ad=2.32  as=2.32  pd=12.64  ps=12.64
xca1n   A1N   REL   VDD   VDD   sky130_fd_pr__pfet_01v8      w=8     l=0.25  nf=8
+ ad=2.32  as=2.32  pd=12.64  ps=12.64
xcb1p   B1P   REL   VDD   VDD   sky130_fd_pr__pfet_01v8      w=8     l=0.25  nf=8
+ ad=2.32  as=2.32  pd=12.64  ps=12.64
xcb1n   B1N   REL   VDD   VDD   sky130_fd_pr__pfet_01v8      w=8     l=0.25  nf=8
+ ad=2.32  as=2.32  pd=12.64  ps=12.64
xca2p   A2P   REL   VDD   VDD   sky130_fd_pr__pfet_01v8      w=8     l=0.25  nf=8
+ ad=2.32  as=2.32  pd=12.64  ps=12.64
xca2n   A2N   REL   VDD   VDD   sky130_fd_pr__pfet_01v8      w=8     l=0.25  nf=8
+ ad=2.32  as=2.32  pd=12.64  ps=12.64
xcoutp  OUTP  REL   VDD   VDD   sky130_fd_pr__pfet_01v8      w=8     l=0.25  nf=8
+ ad=2.32  as=2.32  pd=12.64  ps=12.64
xcoutn  OUTN  REL   VDD   VDD   sky130_fd_pr__pfet_01v8      w=8     l=0.25  nf=8
+ ad=2.32  as=2.32  pd=12.64  ps=12.64

* ----------------------------------------------------------------------------
* Clamp release
* ----------------------------------------------------------------------------
* The node clamps and the VCM pull-up stay on after PD falls until VBP has
* come down to its working level. VBP falls about 0.4 V across the gates of
* every unit and CMFB, whose far side is the wells, and with the wells free
* that fall pulled them 0.36 V into forward bias.

* loop-up flag
* HOLD stays at VDD until one VNB unit outweighs the two L 20 pull-ups (the
* start-up kick's own pair). It keeps SENSE low while the loop currents are
* still leakage, where the detector's ratio alone would read as released.
xhpa    HOLD  VSS   hs    VDD   sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=20
+ ad=0.21  as=0.21  pd=1.84  ps=1.84
xhpb    hs    VSS   VDD   VDD   sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=20
+ ad=0.21  as=0.21  pd=1.84  ps=1.84
xhn     HOLD  VNB   VSS   VSS   sky130_fd_pr__nfet_01v8_lvt  w=16    l=16
+ ad=8  as=8  pd=17  ps=17

* VBP detector
* Half a unit with its well on VDDA carries about 0.2 I at the working VBP,
* against I/16 from the quarter-unit sink, so SENSE rises when VBP is within
* about 40 mV of its final level and then sits about 10 mV below VDDA.
xsp     SENSE VBP   VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt  w=50    l=8     nf=5
+ ad=25  as=25  pd=55  ps=55
xsn     SENSE VNB   VSS   VSS   sky130_fd_pr__nfet_01v8_lvt  w=4     l=16
+ ad=2  as=2  pd=9  ps=9
xsh     SENSE HOLD  VSS   VSS   sky130_fd_pr__nfet_01v8      w=1     l=0.25  nf=1
+ ad=0.29  as=0.29  pd=2.58  ps=2.58

* VBP fall boost
* About 4 I more pulls VBP down until SENSE rises, because the clamped wells
* leave the whole gate capacitance on VBP and the slow corner wakes too late.
xfs     VBP   SENSEB fb   VSS   sky130_fd_pr__nfet_01v8      w=1     l=0.25  nf=1
+ ad=0.29  as=0.29  pd=2.58  ps=2.58
xfn     fb    VNB   VSS   VSS   sky130_fd_pr__nfet_01v8_lvt  w=64    l=4     nf=4
+ ad=16  as=16  pd=68  ps=68

* buffer to the VDD rail
xb1p    SENSEB SENSE VDD  VDD   sky130_fd_pr__pfet_01v8      w=1     l=0.25  nf=1
+ ad=0.29  as=0.29  pd=2.58  ps=2.58
xb1n    SENSEB SENSE VSS  VSS   sky130_fd_pr__nfet_01v8      w=1     l=0.25  nf=1
+ ad=0.29  as=0.29  pd=2.58  ps=2.58
xb2p    REL   SENSEB VDD  VDD   sky130_fd_pr__pfet_01v8      w=4     l=0.25  nf=4
+ ad=1.16  as=1.16  pd=6.32  ps=6.32
xb2n    REL   SENSEB VSS  VSS   sky130_fd_pr__nfet_01v8      w=1     l=0.25  nf=1
+ ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Wiring (estimate)
* ----------------------------------------------------------------------------
cwpd    PD    VSS   50f
cwpdb   PDB   VSS   20f
cwrel   REL   VSS   60f

.ends nipaf_pd
