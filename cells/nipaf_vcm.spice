* ----------------------------------------------------------------------------
* nipaf_vcm.spice  complementary current and VCM = VDDA - V_FB
* ----------------------------------------------------------------------------

.subckt nipaf_vcm VDDA VSS VNB VBL VCM VNR VBP

* ----------------------------------------------------------------------------
* Complementary current
* ----------------------------------------------------------------------------
* The PNP's V_EB (about -2 mV/K) less the V_SW of a well diode on the loop
* node VBL, across R_C, gives I_G. The well diode runs above the replica's
* density, so its V_SW is V_FB plus a PTAT step, and I_G falls faster than
* V_EB alone. Its well sits about 0.3 V below VDDA, where the junction
* leaks picoamperes at 70 C. It hangs on VBL, not VBP, because VBP is held
* at VDD until the clamps release, and I_G must be up before then.
xmg   g     VBL   VDDA g    sky130_fd_pr__pfet_01v8_lvt w=20 l=16 nf=2
+ ad=10 as=10 pd=22 ps=22
xrc1   g     rc1   VSS       sky130_fd_pr__res_high_po w=0.35 l=76.4
xrc2   rc1   rc2   VSS       sky130_fd_pr__res_high_po w=0.35 l=76.4
xrc3   rc2   rc3   VSS       sky130_fd_pr__res_high_po w=0.35 l=76.4
xrc4   rc3   rc4   VSS       sky130_fd_pr__res_high_po w=0.35 l=76.4
xrc5   rc4   rc5   VSS       sky130_fd_pr__res_high_po w=0.35 l=76.4
xrc6   rc5   rc6   VSS       sky130_fd_pr__res_high_po w=0.35 l=76.4
xrc7   rc6   rc7   VSS       sky130_fd_pr__res_high_po w=0.35 l=76.4
xrc8   rc7   rc8   VSS       sky130_fd_pr__res_high_po w=0.35 l=76.4
xrc9   rc8   rc9   VSS       sky130_fd_pr__res_high_po w=0.35 l=76.4
xrc10  rc9   rc10  VSS       sky130_fd_pr__res_high_po w=0.35 l=76.4
xrc11  rc10  rc11  VSS       sky130_fd_pr__res_high_po w=0.35 l=76.4
xrc12  rc11  rc12  VSS       sky130_fd_pr__res_high_po w=0.35 l=76.4
xrc13  rc12  rc13  VSS       sky130_fd_pr__res_high_po w=0.35 l=76.4
xrc14  rc13  rc14  VSS       sky130_fd_pr__res_high_po w=0.35 l=76.4
xrc15  rc14  rc15  VSS       sky130_fd_pr__res_high_po w=0.35 l=76.4
xrc16  rc15  rc16  VSS       sky130_fd_pr__res_high_po w=0.35 l=76.4
xrc17  rc16  rc17  VSS       sky130_fd_pr__res_high_po w=0.35 l=76.4
xrc18  rc17  rc18  VSS       sky130_fd_pr__res_high_po w=0.35 l=76.4
xrc19  rc18  rc19  VSS       sky130_fd_pr__res_high_po w=0.35 l=76.4
xrc20  rc19  rc20  VSS       sky130_fd_pr__res_high_po w=0.35 l=76.4
xrc21  rc20  rc21  VSS       sky130_fd_pr__res_high_po w=0.35 l=76.4
xrc22  rc21  rc22  VSS       sky130_fd_pr__res_high_po w=0.35 l=76.4
xrc23  rc22  rc23  VSS       sky130_fd_pr__res_high_po w=0.35 l=76.4
xrc24  rc23  rc24  VSS       sky130_fd_pr__res_high_po w=0.35 l=76.4
xrc25  rc24  rc25  VSS       sky130_fd_pr__res_high_po w=0.35 l=76.4
xrc26  rc25  rc26  VSS       sky130_fd_pr__res_high_po w=0.35 l=76.4
xrc27  rc26  rc27  VSS       sky130_fd_pr__res_high_po w=0.35 l=76.4
xrc28  rc27  rc28  VSS       sky130_fd_pr__res_high_po w=0.35 l=76.4
xrc29  rc28  rc29  VSS       sky130_fd_pr__res_high_po w=0.35 l=76.4
xrc30  rc29  rc30  VSS       sky130_fd_pr__res_high_po w=0.35 l=76.4
xrc31  rc30  rc31  VSS       sky130_fd_pr__res_high_po w=0.35 l=76.4
xrc32  rc31  rc32  VSS       sky130_fd_pr__res_high_po w=0.35 l=76.4
xrc33  rc32  rc33  VSS       sky130_fd_pr__res_high_po w=0.35 l=76.4
xrc34  rc33  rc34  VSS       sky130_fd_pr__res_high_po w=0.35 l=76.4
xrc35  rc34  rc35  VSS       sky130_fd_pr__res_high_po w=0.35 l=76.4
xrc36  rc35  nb    VSS       sky130_fd_pr__res_high_po w=0.35 l=76.4
xq1   VSS   nb    VDDA      sky130_fd_pr__pnp_05v5_W3p40L3p40

* copy of I_G less 0.14 I (xmsub) into the VNR diode, which leaves I_R
* falling to about a third from 0 C to 70 C. The difference amplifies the
* mismatch of xmsub and the diode, so both are stacks of two by two (their
* single W/L at four times the area), W trimmed by 0.95 for the stack
* against the single-unit VNB diodes and VNR copies (nipaf_bias, string
* sink).
xmgo  VNR   VBL   VDDA g    sky130_fd_pr__pfet_01v8_lvt w=20 l=16 nf=2
+ ad=10 as=10 pd=22 ps=22
xmsuba VNR   VNB   vrs  VSS  sky130_fd_pr__nfet_01v8_lvt w=8.27 l=16 ad=4 as=4 pd=9 ps=9
xmsubb vrs   VNB   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=8.27 l=16 ad=4 as=4 pd=9 ps=9
xmsubc VNR   VNB   vrs  VSS  sky130_fd_pr__nfet_01v8_lvt w=8.27 l=16 ad=4 as=4 pd=9 ps=9
xmsubd vrs   VNB   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=8.27 l=16 ad=4 as=4 pd=9 ps=9
xmnra  VNR   VNR   vrr  VSS  sky130_fd_pr__nfet_01v8_lvt w=15.2 l=16 ad=8 as=8 pd=17 ps=17
xmnrb  vrr   VNR   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=15.2 l=16 ad=8 as=8 pd=17 ps=17
xmnrc  VNR   VNR   vrr  VSS  sky130_fd_pr__nfet_01v8_lvt w=15.2 l=16 ad=8 as=8 pd=17 ps=17
xmnrd  vrr   VNR   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=15.2 l=16 ad=8 as=8 pd=17 ps=17

* copy of I_G into the units' gate line. The VBP diode carries the 1.17 I
* of its sink less 1.04 I_G, so the units run 4 % to 6 % below the replica's
* density at 0 C and 1 % to 3 % above it at 70 C, and their gmb rises with
* temperature. At the replica's density the cutoff fell 8 % from 0 C to
* 70 C (design notes 2.16).
xmgp  VBP   VBL   VDDA g    sky130_fd_pr__pfet_01v8_lvt w=20.8 l=16 nf=2
+ ad=10 as=10 pd=22 ps=22

* base sink, 1.25 times I_G from both gate lines, so the PNP's base current
* is a quarter of I_G at every corner and temperature and V_EB does not
* hang on the difference of two unrelated currents. The PNP's emitter
* current (beta about 12) is the reference's largest, about 0.4 uA.
xmnq  nb    VNR   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=20 l=16
+ ad=10 as=10 pd=21 ps=21
xmnqb nb    VNB   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=10.9 l=16
+ ad=5 as=5 pd=12 ps=12

* ----------------------------------------------------------------------------
* VCM string
* ----------------------------------------------------------------------------
* I/2 through half the bias string's resistance, and I_C of xmnc into the
* top 42 units, so that VCM follows the replica well W1 at every
* temperature. The bias string sits in the loop, so its node W1 cannot
* carry the wells on VCM. The trim segment and xmnc centre VCM on W1 at
* fast, 0 C and 70 C (bias bench w1_off).
xrv1   VDDA  rv1   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrv2   rv1   rv2   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrv3   rv2   rv3   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrv4   rv3   rv4   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrv5   rv4   rv5   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrv6   rv5   rv6   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrv7   rv6   rv7   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrv8   rv7   rv8   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrv9   rv8   rv9   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrv10  rv9   rv10  VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrv11  rv10  rv11  VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrv12  rv11  rv12  VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrv13  rv12  rv13  VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrv14  rv13  rv14  VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrv15  rv14  rv15  VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrv16  rv15  rv16  VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrv17  rv16  rv17  VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrv18  rv17  rv18  VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrv19  rv18  rv19  VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrv20  rv19  rv20  VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrv21  rv20  rv21  VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrv22  rv21  rv22  VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrv23  rv22  rv23  VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrv24  rv23  rv24  VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrv25  rv24  rv25  VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrv26  rv25  rv26  VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrv27  rv26  rv27  VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrv28  rv27  rv28  VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrv29  rv28  rv29  VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrv30  rv29  rv30  VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrv31  rv30  rv31  VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrv32  rv31  rv32  VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrv33  rv32  rv33  VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrv34  rv33  rv34  VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrv35  rv34  rv35  VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrv36  rv35  rv36  VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrv37  rv36  rv37  VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrv38  rv37  rv38  VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrv39  rv38  rv39  VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrv40  rv39  rv40  VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrv41  rv40  rv41  VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrv42  rv41  v2    VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrw1   v2    rw1   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrw2   rw1   rw2   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrw3   rw2   rw3   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrw4   rw3   rw4   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrw5   rw4   rw5   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrw6   rw5   rw6   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrw7   rw6   rw7   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrw8   rw7   rw8   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xrw9   rw8   VCM   VSS       sky130_fd_pr__res_high_po w=0.35 l=4.6
xmnc  v2    VNR   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=23.06 l=16 nf=2
+ ad=12 as=12 pd=26 ps=26

* I/2 sink behind a diode at the density of the bias string's xmcx, so
* that both sinks see the same drain voltage and DIBL; the sink is the W/L
* of two VNB units as a stack of two by four, four times the area
xmcv  vcv   vcv   VCM  VCM  sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4
+ ad=20 as=20 pd=44 ps=44
xmia   vcv   VNB   vcs  VSS  sky130_fd_pr__nfet_01v8_lvt w=15.2 l=16 ad=8 as=8 pd=17 ps=17
xmib   vcs   VNB   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=15.2 l=16 ad=8 as=8 pd=17 ps=17
xmic   vcv   VNB   vcs  VSS  sky130_fd_pr__nfet_01v8_lvt w=15.2 l=16 ad=8 as=8 pd=17 ps=17
xmid   vcs   VNB   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=15.2 l=16 ad=8 as=8 pd=17 ps=17
xmie   vcv   VNB   vcs  VSS  sky130_fd_pr__nfet_01v8_lvt w=15.2 l=16 ad=8 as=8 pd=17 ps=17
xmif   vcs   VNB   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=15.2 l=16 ad=8 as=8 pd=17 ps=17
xmig   vcv   VNB   vcs  VSS  sky130_fd_pr__nfet_01v8_lvt w=15.2 l=16 ad=8 as=8 pd=17 ps=17
xmih   vcs   VNB   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=15.2 l=16 ad=8 as=8 pd=17 ps=17

.ends nipaf_vcm
