* ----------------------------------------------------------------------------
* nipaf_bias.spice  fixed-gmb bias loop with start-up
* ----------------------------------------------------------------------------

.subckt nipaf_bias VDDA VSS PDB VBPO VBL VBP VNB

* ----------------------------------------------------------------------------
* Replicas
* ----------------------------------------------------------------------------
* 1x at the units' density, well and drain voltages; W/L 100/8 as the unit
xm1   d1    VBL   VDDA W1  sky130_fd_pr__pfet_01v8_lvt w=100 l=8 nf=10
+ ad=50 as=50 pd=110 ps=110

* 2x as two copies of the 1x, well I*R_B above W1
xm2a  d2    VBL   VDDA w2   sky130_fd_pr__pfet_01v8_lvt w=100 l=8 nf=10
+ ad=50 as=50 pd=110 ps=110
xm2b  d2    VBL   VDDA w2   sky130_fd_pr__pfet_01v8_lvt w=100 l=8 nf=10
+ ad=50 as=50 pd=110 ps=110

* ----------------------------------------------------------------------------
* Drain servo
* ----------------------------------------------------------------------------
* xmcx drops the string current one V_SG below W1, so the equal cascodes
* hold d1 and d2 at W1, the units' drain voltage. W/L 80/1 keeps all three
* in weak inversion at I, where their V_SG match within a millivolt.
xmcx  vc    vc    W1  W1  sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8
+ ad=40 as=40 pd=88 ps=88
xmc1  x1    vc    d1   W1  sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8
+ ad=40 as=40 pd=88 ps=88
xmc2  VNB   vc    d2   W1  sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8
+ ad=40 as=40 pd=88 ps=88

* ----------------------------------------------------------------------------
* Well string
* ----------------------------------------------------------------------------
* V_FB = I*(R_x + R_B) with R_x 8 and R_B 22 units on the replica well W1;
* nipaf_vcm copies the drop onto VCM
xrx1  VDDA  rx1   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrx2  rx1   rx2   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrx3  rx2   rx3   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrx4  rx3   rx4   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrx5  rx4   rx5   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrx6  rx5   rx6   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrx7  rx6   rx7   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrx8  rx7   w2    VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrb1  w2    rb1   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrb2  rb1   rb2   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrb3  rb2   rb3   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrb4  rb3   rb4   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrb5  rb4   rb5   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrb6  rb5   rb6   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrb7  rb6   rb7   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrb8  rb7   rb8   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrb9  rb8   rb9   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrb10 rb9   rb10  VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrb11 rb10  rb11  VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrb12 rb11  rb12  VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrb13 rb12  rb13  VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrb14 rb13  rb14  VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrb15 rb14  rb15  VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrb16 rb15  rb16  VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrb17 rb16  rb17  VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrb18 rb17  rb18  VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrb19 rb18  rb19  VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrb20 rb19  rb20  VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrb21 rb20  rb21  VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrb22 rb21  W1   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55

* ----------------------------------------------------------------------------
* Branch diodes and string sink
* ----------------------------------------------------------------------------
* unit w=16 l=16 carries I/4; the areas keep the loop's mismatch offset near 2 %
xmn1a x1    x1    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17
xmn1b x1    x1    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17
xmn1c x1    x1    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17
xmn1d x1    x1    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17

xmn2a VNB   VNB   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17
xmn2b VNB   VNB   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17
xmn2c VNB   VNB   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17
xmn2d VNB   VNB   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17

xmn3a vc    VNB   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17
xmn3b vc    VNB   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17
xmn3c vc    VNB   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17
xmn3d vc    VNB   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17

* ----------------------------------------------------------------------------
* Current comparator
* ----------------------------------------------------------------------------
* I1/4 is sourced into VBPO and I2/4 sunk from it. VBPO is the only
* high-impedance node, so the 40 pF MIM on VBL is the dominant pole.
* The PMOS mirror is W/L 24/12 for area, since its offset reaches gmb.
xmo1  pmir  x1    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17
xmpd  pmir  pmir  VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=24 l=12 ad=12 as=12 pd=25 ps=25
xmpo  VBPO  pmir  VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=24 l=12 ad=12 as=12 pd=25 ps=25
xmo2  sink  VNB   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17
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
* loop carries a fraction of its current. xms1a and xms1b in series (L 40)
* keep the kick weak: at L 8 the current overshot 4 times at wake-up and the
* wells saw up to 0.57 V of forward bias, and at L 80 the slow corner wakes
* too late.
xms2a kick  VSS   ks   PDB  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xms2b ks    VSS   PDB  PDB  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xms3  kick  VNB   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17
xms1a VBPO  kick  km   VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xms1b km    kick  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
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
* would leave it too fast. The pull-up holds VBL at VDDA while PDB is low.
xcl   VBL   VDDA  sky130_fd_pr__cap_mim_m3_1 w=141 l=141
xkbl  VBL   PDB   VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends nipaf_bias
