* NIPAF power-down current, inputs held at the active VCM level
.include cells/nipaf_bq1.spice
.include cells/nipaf_bq2.spice
.include cells/nipaf_core.spice
.include cells/nipaf.spice

* The driving stage stays on and holds INP and INN at the VCM level that the
* active macro gave, found by the operating point below.
.param vin_hold=0
vdd VDD VSS {vdd}
vss VSS 0 0
vpd PD VSS pwl(0 0 10u 0 10.01u {vdd})
vinp SRCP VSS {vin_hold}
vinn SRCN VSS {vin_hold}
rsrcp SRCP INP 10k
rsrcn SRCN INN 10k
xdut VDD VSS INP INN OUTP OUTN VCM PD nipaf
cloadp OUTP VSS 2p
cloadn OUTN VSS 2p
cvcm VCM VSS 1p

.control
set num_threads=1
op
let vcm_active = v(vcm)
echo "vcm_active_v = $&vcm_active"
alterparam vin_hold = $&vcm_active
reset

* PD rises at 10 us, currents averaged over 1.5 ms to 2 ms
tran 2u 2m 0 10u
meas tran ivdd avg i(vdd) from=1.5m to=2m
meas tran iinp avg i(vinp) from=1.5m to=2m
meas tran iinn avg i(vinn) from=1.5m to=2m
let ivdd_na = -1e9*ivdd
let iin_na = 1e9*(abs(iinp) + abs(iinn))
let ipd_na = abs(ivdd_na) + iin_na
let vdda_v = v(xdut.xcore.vdda)[length(time)-1]
let vcm_pd_v = v(vcm)[length(time)-1]
echo "ivdd_na = $&ivdd_na"
echo "iin_na = $&iin_na"
echo "ipd_na = $&ipd_na"
echo "vdda_v = $&vdda_v"
echo "vcm_pd_v = $&vcm_pd_v"
.endc
.end
