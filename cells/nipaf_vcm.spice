* ----------------------------------------------------------------------------
* nipaf_vcm.spice  common-mode reference VCM = VDDA - V_FB
* ----------------------------------------------------------------------------

.subckt nipaf_vcm VDDA VSS VNB VCM

* ----------------------------------------------------------------------------
* Reference resistor
* ----------------------------------------------------------------------------
* 58 units of the bias string's unit at half its current. Twice the 30 of
* the string would match I*(R_x + R_B), but this sink sits at VCM and the
* string's at the cascode gate, and the lvt copies gain 13 % per volt, so two
* units come off to put VCM on the replica well W1.
xr1   VDDA  r1    VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr2   r1    r2    VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr3   r2    r3    VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr4   r3    r4    VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr5   r4    r5    VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr6   r5    r6    VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr7   r6    r7    VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr8   r7    r8    VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr9   r8    r9    VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr10  r9    r10   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr11  r10   r11   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr12  r11   r12   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr13  r12   r13   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr14  r13   r14   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr15  r14   r15   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr16  r15   r16   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr17  r16   r17   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr18  r17   r18   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr19  r18   r19   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr20  r19   r20   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr21  r20   r21   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr22  r21   r22   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr23  r22   r23   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr24  r23   r24   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr25  r24   r25   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr26  r25   r26   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr27  r26   r27   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr28  r27   r28   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr29  r28   r29   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr30  r29   r30   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr31  r30   r31   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr32  r31   r32   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr33  r32   r33   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr34  r33   r34   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr35  r34   r35   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr36  r35   r36   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr37  r36   r37   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr38  r37   r38   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr39  r38   r39   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr40  r39   r40   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr41  r40   r41   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr42  r41   r42   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr43  r42   r43   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr44  r43   r44   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr45  r44   r45   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr46  r45   r46   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr47  r46   r47   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr48  r47   r48   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr49  r48   r49   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr50  r49   r50   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr51  r50   r51   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr52  r51   r52   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr53  r52   r53   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr54  r53   r54   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr55  r54   r55   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr56  r55   r56   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr57  r56   r57   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55
xr58  r57   VCM   VSS       sky130_fd_pr__res_high_po w=0.35 l=9.55

* ----------------------------------------------------------------------------
* Sink
* ----------------------------------------------------------------------------
* two VNB units, I/2
xmn1  VCM   VNB   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17
xmn2  VCM   VNB   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=8 as=8 pd=17 ps=17

.ends nipaf_vcm
