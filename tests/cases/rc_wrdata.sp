rc_wrdata  first-order RC written with wrdata
* ----------------------------------------------------------------------------
* rc_wrdata.sp  RC deck pinning the ngspice wrdata format
* ----------------------------------------------------------------------------

v1 in 0 dc 0 ac 1 sin(0 1 100)
r1 in out 1k
c1 out 0 1u

.control
set num_threads=1

* complex: (f, re, im) per vector
ac dec 5 10 10k
wrdata rc_ac.dat v(out) v(in)

* real: (f, density)
noise v(out) v1 dec 5 10 10k
setplot noise1
wrdata rc_noise.dat onoise_spectrum

* real: (t, v) per vector
tran 200u 20m
wrdata rc_tran.dat v(out) v(in)
.endc

.end
