* ----------------------------------------------------------------------------
* nipaf_bias.spice  fixed-gmb bias loop with start-up
* ----------------------------------------------------------------------------

.subckt nipaf_bias VDDA VSS PDB VBPO VBL VBP VNB VNR

* ----------------------------------------------------------------------------
* Replicas
* ----------------------------------------------------------------------------
* 1x at the units' density and well voltage: four W/L 100/8 devices, two
* in series and two in parallel, which is W/L 100/8 at four times the area.
* The loop carries the replicas' offset into V_FB about fortyfold (design
* notes 5.6), so their area sets much of V_FB's sigma. A stack of two at one
* gate and one well acts as one device of twice the length.
xm1a   d1    VBL   d1s  W1   sky130_fd_pr__pfet_01v8_lvt w=100 l=8 nf=10 ad=50 as=50 pd=110 ps=110
xm1b   d1s   VBL   VDDA W1   sky130_fd_pr__pfet_01v8_lvt w=100 l=8 nf=10 ad=50 as=50 pd=110 ps=110
xm1c   d1    VBL   d1s  W1   sky130_fd_pr__pfet_01v8_lvt w=100 l=8 nf=10 ad=50 as=50 pd=110 ps=110
xm1d   d1s   VBL   VDDA W1   sky130_fd_pr__pfet_01v8_lvt w=100 l=8 nf=10 ad=50 as=50 pd=110 ps=110

* 2x as two copies of the 1x stack, well I_S*R_B above W1
xm2aa  d2    VBL   d2s  w2   sky130_fd_pr__pfet_01v8_lvt w=100 l=8 nf=10 ad=50 as=50 pd=110 ps=110
xm2ab  d2s   VBL   VDDA w2   sky130_fd_pr__pfet_01v8_lvt w=100 l=8 nf=10 ad=50 as=50 pd=110 ps=110
xm2ac  d2    VBL   d2s  w2   sky130_fd_pr__pfet_01v8_lvt w=100 l=8 nf=10 ad=50 as=50 pd=110 ps=110
xm2ad  d2s   VBL   VDDA w2   sky130_fd_pr__pfet_01v8_lvt w=100 l=8 nf=10 ad=50 as=50 pd=110 ps=110
xm2ba  d2    VBL   d2t  w2   sky130_fd_pr__pfet_01v8_lvt w=100 l=8 nf=10 ad=50 as=50 pd=110 ps=110
xm2bb  d2t   VBL   VDDA w2   sky130_fd_pr__pfet_01v8_lvt w=100 l=8 nf=10 ad=50 as=50 pd=110 ps=110
xm2bc  d2    VBL   d2t  w2   sky130_fd_pr__pfet_01v8_lvt w=100 l=8 nf=10 ad=50 as=50 pd=110 ps=110
xm2bd  d2t   VBL   VDDA w2   sky130_fd_pr__pfet_01v8_lvt w=100 l=8 nf=10 ad=50 as=50 pd=110 ps=110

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
* R_B (11 segments of 79.3 um) carries I_S = I/4 alone, so
* gmb = ln 2 * 4 / R_B; its length holds the loop current on which the
* capacitors are centred, which the stacked replicas would otherwise raise
* by 2.5 %. R_X carries I_S and the complementary current I_C, so
* V_FB = VDDA - W1 = dV + R_X*(I_S + I_C). I_C falls to a third from 0 C to
* 70 C and cancels the rise of dV. The trim segment sets V_FB at fast, 70 C.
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
xrx15  rx14  rx15  VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrx16  rx15  rx16  VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrx17  rx16  w2    VSS       sky130_fd_pr__res_high_po w=0.35 l=8.1
xrb1   w2    rb1   VSS       sky130_fd_pr__res_high_po w=0.35 l=79.3
xrb2   rb1   rb2   VSS       sky130_fd_pr__res_high_po w=0.35 l=79.3
xrb3   rb2   rb3   VSS       sky130_fd_pr__res_high_po w=0.35 l=79.3
xrb4   rb3   rb4   VSS       sky130_fd_pr__res_high_po w=0.35 l=79.3
xrb5   rb4   rb5   VSS       sky130_fd_pr__res_high_po w=0.35 l=79.3
xrb6   rb5   rb6   VSS       sky130_fd_pr__res_high_po w=0.35 l=79.3
xrb7   rb6   rb7   VSS       sky130_fd_pr__res_high_po w=0.35 l=79.3
xrb8   rb7   rb8   VSS       sky130_fd_pr__res_high_po w=0.35 l=79.3
xrb9   rb8   rb9   VSS       sky130_fd_pr__res_high_po w=0.35 l=79.3
xrb10  rb9   rb10  VSS       sky130_fd_pr__res_high_po w=0.35 l=79.3
xrb11  rb10  W1    VSS       sky130_fd_pr__res_high_po w=0.35 l=79.3

* string sink, one VNB unit's W/L (I/4) as a stack of two by two for four
* times the area, and the cascode-gate diode at the cascodes' density; the
* VCM string's sink sits at the same drain voltage. A stack of two carries
* about 5 % more than one unit of the same W/L at the same gate voltage, so
* stacks that copy the single-unit VNB diodes are W 15.2, not 16.
xmcx  vc    vc    W1   W1   sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2
+ ad=10 as=10 pd=22 ps=22
xmn3a  vc    VNB   vcs  VSS  sky130_fd_pr__nfet_01v8_lvt w=15.2 l=16 ad=8 as=8 pd=17 ps=17
xmn3b  vcs   VNB   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=15.2 l=16 ad=8 as=8 pd=17 ps=17
xmn3c  vc    VNB   vcs  VSS  sky130_fd_pr__nfet_01v8_lvt w=15.2 l=16 ad=8 as=8 pd=17 ps=17
xmn3d  vcs   VNB   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=15.2 l=16 ad=8 as=8 pd=17 ps=17

* I_C, 3.6 times the VNR diode's current; its size sets the slope of V_FB
xmnx  w2    VNR   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=57.58 l=16 nf=4
+ ad=33 as=33 pd=75 ps=75

* ----------------------------------------------------------------------------
* Branch diodes
* ----------------------------------------------------------------------------
* unit w=16 l=16 carries I/4. x1 is sixteen units as eight stacks of two
* (the W/L of four at four times the area), matched to the stacked copy
* xmo1. VNB stays four single units, since every other VNB copy (the units'
* gate line, the power-down block) is a single unit at L 16.
xmn1a  x1    x1    x1s  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17
xmn1b  x1s   x1    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17
xmn1c  x1    x1    x1s  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17
xmn1d  x1s   x1    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17
xmn1e  x1    x1    x1s  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17
xmn1f  x1s   x1    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17
xmn1g  x1    x1    x1s  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17
xmn1h  x1s   x1    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17
xmn1i  x1    x1    x1s  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17
xmn1j  x1s   x1    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17
xmn1k  x1    x1    x1s  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17
xmn1l  x1s   x1    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17
xmn1m  x1    x1    x1s  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17
xmn1n  x1s   x1    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17
xmn1o  x1    x1    x1s  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17
xmn1p  x1s   x1    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17

xmn2a VNB   VNB   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17
xmn2b VNB   VNB   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17
xmn2c VNB   VNB   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17
xmn2d VNB   VNB   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17

* ----------------------------------------------------------------------------
* Current comparator
* ----------------------------------------------------------------------------
* I1/2 is sourced into VBPO and I2/2 sunk from it. VBPO is the only
* high-impedance node, so the MIM on VBL is the dominant pole. Half the
* loop current, against a quarter before, cuts the offset of dV, which
* every unit's V_FB follows. Each NMOS copy is the W/L of two units as a
* stack of two by four (four times the area); the PMOS mirror is W/L 48/12
* as a stack of two by two on each side. With single devices these copies
* and the mirror gave 2.0 mV and 2.1 mV of V_FB's 3.4 mV sigma at fast
* (design notes 5.6). Their gate capacitance at x1 and pmir adds the poles
* that the 70 pF loop capacitor answers.
xmo1a  pmir  x1    o1s  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17
xmo1b  o1s   x1    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17
xmo1c  pmir  x1    o1s  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17
xmo1d  o1s   x1    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17
xmo1e  pmir  x1    o1s  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17
xmo1f  o1s   x1    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17
xmo1g  pmir  x1    o1s  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17
xmo1h  o1s   x1    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17
xmpda  pmir  pmir  pds  VDDA sky130_fd_pr__pfet_01v8_lvt w=48 l=12 nf=2 ad=24 as=24 pd=50 ps=50
xmpdb  pds   pmir  VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=48 l=12 nf=2 ad=24 as=24 pd=50 ps=50
xmpdc  pmir  pmir  pds  VDDA sky130_fd_pr__pfet_01v8_lvt w=48 l=12 nf=2 ad=24 as=24 pd=50 ps=50
xmpdd  pds   pmir  VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=48 l=12 nf=2 ad=24 as=24 pd=50 ps=50
xmpoa  VBPO  pmir  pos  VDDA sky130_fd_pr__pfet_01v8_lvt w=48 l=12 nf=2 ad=24 as=24 pd=50 ps=50
xmpob  pos   pmir  VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=48 l=12 nf=2 ad=24 as=24 pd=50 ps=50
xmpoc  VBPO  pmir  pos  VDDA sky130_fd_pr__pfet_01v8_lvt w=48 l=12 nf=2 ad=24 as=24 pd=50 ps=50
xmpod  pos   pmir  VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=48 l=12 nf=2 ad=24 as=24 pd=50 ps=50
xmo2a  sink  VNB   o2s  VSS  sky130_fd_pr__nfet_01v8_lvt w=15.2 l=16 ad=8 as=8 pd=17 ps=17
xmo2b  o2s   VNB   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=15.2 l=16 ad=8 as=8 pd=17 ps=17
xmo2c  sink  VNB   o2s  VSS  sky130_fd_pr__nfet_01v8_lvt w=15.2 l=16 ad=8 as=8 pd=17 ps=17
xmo2d  o2s   VNB   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=15.2 l=16 ad=8 as=8 pd=17 ps=17
xmo2e  sink  VNB   o2s  VSS  sky130_fd_pr__nfet_01v8_lvt w=15.2 l=16 ad=8 as=8 pd=17 ps=17
xmo2f  o2s   VNB   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=15.2 l=16 ad=8 as=8 pd=17 ps=17
xmo2g  sink  VNB   o2s  VSS  sky130_fd_pr__nfet_01v8_lvt w=15.2 l=16 ad=8 as=8 pd=17 ps=17
xmo2h  o2s   VNB   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=15.2 l=16 ad=8 as=8 pd=17 ps=17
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
* loop carries a fraction of its current, the largest fraction (0.8) at ff,
* 0.99 V with the passives high. Each pull-down of VBPO is two L 20 devices
* in series (L 40), which keeps the kick weak: at L 8 the current overshot
* 4 times at wake-up and the wells saw up to 0.57 V of forward bias. Two of
* them in parallel carry the larger comparator's node down as fast as one
* did before.
* The cascode-gate pull-down xms4 is three L 20 devices in series (L 60).
* Its current runs through R_B and lowers the loop current. As one L 20
* device it held the loop in a low-current state with the kick on, and at
* ff, 0.99 V with the passives high the filter never woke (design notes
* 2.15).
xms2a kick  VSS   ks   PDB  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xms2b ks    VSS   PDB  PDB  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xms3  kick  VNB   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17
xms1a VBPO  kick  km   VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xms1b km    kick  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xms1c VBPO  kick  kn   VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xms1d kn    kick  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xms4a vc    kick  k4a  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xms4b k4a   kick  k4b  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xms4c k4b   kick  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84

* ----------------------------------------------------------------------------
* Gate line of the units
* ----------------------------------------------------------------------------
* VBP is a diode copy of the loop current, not the loop node itself. The
* units' and CMFB gates put about 136 pF on VBP (measured at tt, design
* notes 2.6) whose far side is the wells,
* and the wells follow VCM, which moves about three times as far as the loop
* node (V_FB times gm/ID). On the loop node that load is a negative
* capacitance and the loop oscillates, so the loop drives only the replicas
* and the 1x diode below sets VBP at 1/gm (about 100 kOhm). Its sink is
* 1.17 I (four units of W 18.78), and nipaf_vcm returns a copy of I_G into
* VBP that falls with temperature.
xmdb  VBP   VBP   VDDA W1   sky130_fd_pr__pfet_01v8_lvt w=100 l=8 nf=10
+ ad=50 as=50 pd=110 ps=110
xmnba VBP   VNB   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=18.78 l=16 ad=10 as=10 pd=22 ps=22
xmnbb VBP   VNB   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=18.78 l=16 ad=10 as=10 pd=22 ps=22
xmnbc VBP   VNB   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=18.78 l=16 ad=10 as=10 pd=22 ps=22
xmnbd VBP   VNB   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=18.78 l=16 ad=10 as=10 pd=22 ps=22

* ----------------------------------------------------------------------------
* Loop node load and power-down pull-up
* ----------------------------------------------------------------------------
* 70 pF of MIM keeps the loop's dominant pole below the poles of the
* stacked mirrors and replica wells: 40 pF left 18 degrees at fast, 70 pF
* gives about 50 degrees at fast (bias and stability benches, design notes
* 2.14). Above about 72 pF the slow corner's wake-up misses (12 mV of
* common-mode error at 75 pF), so the capacitor sits between the two.
* xrz (150 kOhm) puts a zero near 15 kHz; it gains 2 to 3 degrees over
* 100 kOhm and shortens the slow corner's wake-up tail. The pull-up holds
* VBL at VDDA while PDB is low.
xcl   clz   VDDA  sky130_fd_pr__cap_mim_m3_1 w=186.5 l=186.5
xrz   VBL   clz   VSS  sky130_fd_pr__res_high_po w=0.35 l=161.6
xkbl  VBL   PDB   VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends nipaf_bias
