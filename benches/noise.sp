* NIPAF integrated output noise
.include cells/nipaf_bq1.spice
.include cells/nipaf_bq2.spice
.include cells/nipaf_core.spice
.include cells/nipaf.spice

* PD held low: small-signal analysis at the active operating point
.include benches/drive.inc

.control
set num_threads=1
noise v(outp,outn) vsigp dec 50 100 10k 1
setplot noise1
wrdata noise.dat onoise_spectrum

* each device's integrated contribution, for the shares
setplot noise2
print all > noise_parts.txt
.endc
.end
