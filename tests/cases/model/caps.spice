* capacitor flattening case
.subckt pair P N G
c1 P G 0.5p
c2 N G 500f
xf1 P N sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xf2 N P sky130_fd_pr__cap_mim_m3_1 w=10
+ l=10
cw P N 1e-15
xg P G sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xm1 P G G G sky130_fd_pr__pfet_01v8_lvt w=1 l=1
.ends pair
xa AP AN 0 pair
cload OUTP 0 2p
cother X Y {huge}
