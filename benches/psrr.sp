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

* driving stage following VCM through its 10 kHz loop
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

* inputs held at the VCM operating point
* A 1 F loop capacitor leaves the driving stage at DC, so INP and INN carry
* no ripple. The ratio of DRVCM to VCM shows that this run took effect and
* that no vector of the first run is read.
alterparam drv_c = 1
reset
ac lin 1 1k 1k
let track = mag(v(drvcm))/mag(v(vcm))
if track gt 1e-3
  echo "error: driving stage still follows VCM in the held run"
  quit 1
end
let gain_held = mag(v(outp,outn))
if gain_held le 0
  echo "error: no differential output with held inputs"
  quit 1
end
let psrr_held_db = -20*log10(gain_held)

echo "psrr_held_db = $&psrr_held_db"
.endc
.end
