* ----------------------------------------------------------------------------
* nipaf_bias.spice  fixed-gmb bias loop with start-up
* ----------------------------------------------------------------------------

.subckt nipaf_bias VDDA VSS PDB VBPO VBL VBP VNB VNR

* ----------------------------------------------------------------------------
* Replicas
* ----------------------------------------------------------------------------
* 1x at the units' density and well voltage; W/L 100/8 as the unit
xm1   d1    VBL   VDDA W1  sky130_fd_pr__pfet_01v8_lvt w=100 l=8 nf=10
+ ad=50 as=50 pd=110 ps=110

* 2x as two copies of the 1x, well I_S*R_B above W1
xm2a  d2    VBL   VDDA w2   sky130_fd_pr__pfet_01v8_lvt w=100 l=8 nf=10
+ ad=50 as=50 pd=110 ps=110
xm2b  d2    VBL   VDDA w2   sky130_fd_pr__pfet_01v8_lvt w=100 l=8 nf=10
+ ad=50 as=50 pd=110 ps=110

* ----------------------------------------------------------------------------
* Drain servo
* ----------------------------------------------------------------------------
* xmcx drops the string current one V_SG below W1 at the cascodes' density,
* so d1 and d2 sit at W1, the units' drain voltage
xmc1  x1    vc    d1   W1   sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8
+ ad=40 as=40 pd=88 ps=88
xmc2  VNB   vc    d2   W1   sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8
+ ad=40 as=40 pd=88 ps=88

* ----------------------------------------------------------------------------
* Well string
* ----------------------------------------------------------------------------
* R_B (88 units as 11 segments of 8) carries I_S = I/4 alone, so
* gmb = ln 2 * 4 / R_B. R_X carries I_S and the complementary current I_C,
* so V_FB = VDDA - W1 = dV + R_X*(I_S + I_C). I_C falls to a third from 0 C
* to 70 C and cancels the rise of dV. The trim segment sets V_FB at 70 C.
xrx1   VDDA  rx1   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrx2   rx1   rx2   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrx3   rx2   rx3   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrx4   rx3   rx4   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrx5   rx4   rx5   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrx6   rx5   rx6   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrx7   rx6   rx7   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrx8   rx7   rx8   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrx9   rx8   rx9   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrx10  rx9   rx10  VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrx11  rx10  rx11  VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrx12  rx11  rx12  VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrx13  rx12  rx13  VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrx14  rx13  rx14  VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrx15  rx14  w2    VSS       sky130_fd_pr__res_high_po w=0.35 l=6.03
xrb1   w2    rb1   VSS       sky130_fd_pr__res_high_po w=0.35 l=76.4
xrb2   rb1   rb2   VSS       sky130_fd_pr__res_high_po w=0.35 l=76.4
xrb3   rb2   rb3   VSS       sky130_fd_pr__res_high_po w=0.35 l=76.4
xrb4   rb3   rb4   VSS       sky130_fd_pr__res_high_po w=0.35 l=76.4
xrb5   rb4   rb5   VSS       sky130_fd_pr__res_high_po w=0.35 l=76.4
xrb6   rb5   rb6   VSS       sky130_fd_pr__res_high_po w=0.35 l=76.4
xrb7   rb6   rb7   VSS       sky130_fd_pr__res_high_po w=0.35 l=76.4
xrb8   rb7   rb8   VSS       sky130_fd_pr__res_high_po w=0.35 l=76.4
xrb9   rb8   rb9   VSS       sky130_fd_pr__res_high_po w=0.35 l=76.4
xrb10  rb9   rb10  VSS       sky130_fd_pr__res_high_po w=0.35 l=76.4
xrb11  rb10  W1    VSS       sky130_fd_pr__res_high_po w=0.35 l=76.4

* string sink, one VNB unit (I/4), and the cascode-gate diode at the
* cascodes' density; the VCM string's sink sits at the same drain voltage
xmcx  vc    vc    W1   W1   sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2
+ ad=10 as=10 pd=22 ps=22
xmn3  vc    VNB   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17

* I_C, 4.2 times the VNR diode's current; its size sets the slope of V_FB
xmnx  w2    VNR   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=66.55 l=16 nf=4
+ ad=33 as=33 pd=75 ps=75

* ----------------------------------------------------------------------------
* Branch diodes
* ----------------------------------------------------------------------------
* unit w=16 l=16 carries I/4
xmn1a x1    x1    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17
xmn1b x1    x1    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17
xmn1c x1    x1    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17
xmn1d x1    x1    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17

xmn2a VNB   VNB   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17
xmn2b VNB   VNB   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17
xmn2c VNB   VNB   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17
xmn2d VNB   VNB   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17

* ----------------------------------------------------------------------------
* Current comparator
* ----------------------------------------------------------------------------
* I1/2 is sourced into VBPO and I2/2 sunk from it. VBPO is the only
* high-impedance node, so the 40 pF MIM on VBL is the dominant pole.
* Half the loop current, against a quarter before, cuts the offset of
* dV, which every unit's V_FB follows. The PMOS mirror is W/L 48/12 for
* area, since its offset reaches gmb.
xmo1a pmir  x1    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17
xmo1b pmir  x1    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17
xmpd  pmir  pmir  VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=48 l=12 nf=2 ad=24 as=24 pd=50 ps=50
xmpo  VBPO  pmir  VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=48 l=12 nf=2 ad=24 as=24 pd=50 ps=50
xmo2a sink  VNB   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17
xmo2b sink  VNB   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17
xmsw  VBPO  rel   sink VSS  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=5 as=5 pd=21 ps=21

* ----------------------------------------------------------------------------
* Overcurrent release
* ----------------------------------------------------------------------------
* Above about 3x the nominal current the replicas leave weak inversion, the
* 2x wins and the loop has a second stable state with VBL near VSS and W1
* collapsed. A tenth-size replica into 2.3 MOhm lifts det to the NMOS
* threshold there, and rel opens the comparator sink until the current is
* back in range. det sits near 0.13 V in normal operation.
xmdet det   VBL   VDDA W1  sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=5 as=5 pd=21 ps=21
xrdet det   VSS   VSS       sky130_fd_pr__res_high_po w=0.35 l=2300
xmrel rel   det   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
xmrl  rel   VSS   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.21 as=0.21 pd=1.84 ps=1.84

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* The pull-up runs from PDB, so the branch is dead in power-down. kick pulls
* VBPO down and frees the cascode gate, which floats up to W1 with the loop
* off and blocks the replicas. One VNB unit outweighs the pull-up once the
* loop carries a fraction of its current. Each pull-down of VBPO is two
* L 20 devices in series (L 40), which keeps the kick weak: at L 8 the
* current overshot 4 times at wake-up and the wells saw up to 0.57 V of
* forward bias. Two of them in parallel carry the larger comparator's node
* down as fast as one did before.
xms2a kick  VSS   ks   PDB  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xms2b ks    VSS   PDB  PDB  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xms3  kick  VNB   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17
xms1a VBPO  kick  km   VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xms1b km    kick  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xms1c VBPO  kick  kn   VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xms1d kn    kick  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xms4  vc    kick  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84

* ----------------------------------------------------------------------------
* Gate line of the units
* ----------------------------------------------------------------------------
* VBP is a diode copy of the loop current, not the loop node itself. The
* units' and CMFB gates put about 60 pF on VBP whose far side is the wells,
* and the wells follow VCM, which moves about three times as far as the loop
* node (V_FB times gm/ID). On the loop node that load is a negative
* capacitance and the loop oscillates, so the loop drives only the replicas
* and the 1x diode below sets VBP at 1/gm (about 100 kOhm).
xmdb  VBP   VBP   VDDA W1   sky130_fd_pr__pfet_01v8_lvt w=100 l=8 nf=10
+ ad=50 as=50 pd=110 ps=110
xmnba VBP   VNB   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17
xmnbb VBP   VNB   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17
xmnbc VBP   VNB   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17
xmnbd VBP   VNB   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17

* ----------------------------------------------------------------------------
* Loop node load and power-down pull-up
* ----------------------------------------------------------------------------
* 40 pF of MIM keeps the loop's dominant pole where the replicas alone
* would leave it too fast. xrz (100 kOhm) puts a zero near 40 kHz that
* takes back the phase of the string and VNR poles (50 degrees without it
* at fast). The pull-up holds VBL at VDDA while PDB is low.
xcl   clz   VDDA  sky130_fd_pr__cap_mim_m3_1 w=141 l=141
xrz   VBL   clz   VSS  sky130_fd_pr__res_high_po w=0.35 l=107.7
xkbl  VBL   PDB   VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends nipaf_bias
