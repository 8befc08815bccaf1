* NIPAF 1 MHz square supply ripple
.include cells/nipaf_bq1.spice
.include cells/nipaf_bq2.spice
.include cells/nipaf_core.spice
.include cells/nipaf.spice

* PD is low from the start and the 20 mV square ripple with 5 ns edges
* starts at 1 us. The operating point is checked at the transient's first
* point, because a separate op would cost a second operating-point solution,
* about a third of the run.
.include benches/drive.inc
.param rip=0.02 rip_t=1u
.save v(outp) v(outn) v(vcm) v(xdut.xcore.vdda)
.save v(xdut.xcore.xbias.kick) v(xdut.xcore.xbias.det) v(xdut.xcore.xbias.rel)
.save @m.xdut.xcore.xbias.xmc1.msky130_fd_pr__pfet_01v8_lvt[id]

.control
set num_threads=1
tran 5n 21u 0 10u
.include benches/op_check.inc

* ripple periods 11 to 20, the last 10 us, are measured
linearize v(outp) v(outn)
let vod = v(outp) - v(outn)
wrdata ripple.dat vod
.endc
.end
