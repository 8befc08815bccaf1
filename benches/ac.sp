* NIPAF ac response
.include cells/nipaf_bq1.spice
.include cells/nipaf_bq2.spice
.include cells/nipaf_core.spice
.include cells/nipaf.spice

* PD held low: small-signal analysis at the active operating point
.include benches/drive.inc
.param sig_ac=1

.control
set num_threads=1
ac dec 50 10 1meg
let h = v(outp,outn)
wrdata ac.dat h
.endc
.end
