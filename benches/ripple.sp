* NIPAF 1 MHz square supply ripple
.include cells/nipaf_bq1.spice
.include cells/nipaf_bq2.spice
.include cells/nipaf_core.spice
.include cells/nipaf.spice

* PD falls at 10 us, 20 mV square ripple with 5 ns edges from 2 ms on
.include benches/drive.inc
.param pd_hi={vdd} pd_t=10u rip=0.02 rip_t=2m

.control
set num_threads=1

* only the last 10 ripple periods are kept
tran 5n 2.02m 2.01m 10u
linearize v(outp) v(outn)
let vod = v(outp) - v(outn)
wrdata ripple.dat vod
.endc
.end
