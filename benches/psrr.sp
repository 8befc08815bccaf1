* NIPAF differential supply rejection at 1 kHz
.include cells/nipaf_bq1.spice
.include cells/nipaf_bq2.spice
.include cells/nipaf_core.spice
.include cells/nipaf.spice

* PD held low: 1 V AC on VDD, so the output is the supply gain
.include benches/drive.inc
.param sup_ac=1

.control
set num_threads=1
ac lin 1 1k 1k
let gain = mag(v(outp,outn))
if gain le 0
  echo "error: no differential output"
  quit 1
end
let psrr_db = -20*log10(gain)
let cm_db = 20*log10(mag((v(outp)+v(outn))/2))
echo "psrr_db = $&psrr_db"
echo "cm_supply_gain_db = $&cm_db"
.endc
.end
