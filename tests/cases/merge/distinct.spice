* distinct, extracted by Magic
.subckt distinct VDD VSS A B G H
X0 A G B VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=2 l=0.5
X1 A G B VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=2 l=0.6
X2 A G B VDD sky130_fd_pr__pfet_01v8_lvt ad=1.5 pd=5 as=1.5 ps=5 w=3 l=0.5
X3 A H B VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=2 l=0.5
X4 A G B A sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=2 l=0.5
X5 A G VSS VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=2 l=0.5
X6 A G B VDD sky130_fd_pr__pfet_01v8_hvt ad=1 pd=4 as=1 ps=4 w=2 l=0.5
C0 A VSS 1e-15
.ends distinct
