* NIPAF differential supply rejection at 1 kHz
.include cells/nipaf_bq1.spice
.include cells/nipaf_bq2.spice
.include cells/nipaf_core.spice
.include cells/nipaf.spice

* PD held low: 1 V AC on VDD, so the output is the supply gain
.param sup_ac=1
.include benches/drive.inc

.control
set num_threads=1
ac lin 1 1k 1k
let gain = mag(v(outp,outn))
if gain[0] le 0
  echo "error: no differential output"
  quit 1
end
let psrr_db = -20*log10(gain[0])
let cm_db = 20*log10(mag((v(outp)+v(outn))/2))
echo "psrr_db = $&psrr_db[0]"
echo "cm_supply_gain_db = $&cm_db[0]"
.endc
.end
