* fingers, extracted by Magic
.subckt fingers VDD VSS IN OUT BIAS
X0 OUT IN mid VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=3 as=2 ps=5 w=2.5 l=0.5
C0 OUT VSS 1.5e-15
X1 mid IN OUT VDD sky130_fd_pr__pfet_01v8_lvt ad=4 pd=7 as=8 ps=11 w=2.5 l=0.5
X2 OUT VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 OUT IN mid VDD sky130_fd_pr__pfet_01v8_lvt ad=16 pd=13 as=32
+ ps=17 w=2.5 l=0.5
C1 mid IN 2.25e-16
X4 mid IN OUT VDD sky130_fd_pr__pfet_01v8_lvt ad=64 pd=19 as=128 ps=0.083k w=2.5 l=0.5
X5 BIAS VSS VSS sky130_fd_pr__res_high_po_0p35 l=20
X6 VDD VDD VDD OUT sky130_fd_pr__pfet_01v8_lvt ad=4.5 pd=20.9 as=300 ps=1.2k w=10 l=8
X7 VDD VDD VDD OUT sky130_fd_pr__pfet_01v8_lvt ad=4.5 pd=20.9 as=0 ps=0 w=10 l=8
C2 BIAS VSS 3e-18
X8 VSS BIAS mid VSS sky130_fd_pr__nfet_01v8_lvt ad=0.6 pd=2.6 as=0.9 ps=4.9 w=2 l=1
.ends fingers
