* garbled, extracted by Magic
.subckt garbled A B G VDD
X0 A G B VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=2 l=0.5
X1 A G B VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
.ends garbled
