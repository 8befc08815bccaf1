* NIPAF power-down current, driving stage off and high-impedance
.include cells/nipaf_bq1.spice
.include cells/nipaf_bq2.spice
.include cells/nipaf_core.spice
.include cells/nipaf.spice

* The driving stage follows VCM while active and releases INP and INN when
* PD rises. 1 GOhm to VSS stands for the leakage of its powered-down output.
vdd VDD VSS {vdd}
vss VSS 0 0
vpd PD VSS pwl(0 0 10u 0 10.01u {vdd})
edrv DRV VSS VCM VSS 1
sdrvp DRV SRCP VSS PD drive_on
sdrvn DRV SRCN VSS PD drive_on
.model drive_on sw vt={-vdd/2} vh=0 ron=1 roff=1e12
rleakp SRCP VSS 1g
rleakn SRCN VSS 1g
rsrcp SRCP INP 10k
rsrcn SRCN INN 10k
xdut VDD VSS INP INN OUTP OUTN VCM PD nipaf
cloadp OUTP VSS 2p
cloadn OUTN VSS 2p
cvcm VCM VSS 1p

.control
set num_threads=1

* PD rises at 10 us, currents averaged over 1.5 ms to 2 ms
tran 2u 2m 0 10u
meas tran ivdd avg i(vdd) from=1.5m to=2m
let ivdd_na = -1e9*ivdd
let vinp_v = v(inp)[length(time)-1]
let ipd_na = abs(ivdd_na)
echo "ipd_na = $&ipd_na"
echo "vinp_pd_v = $&vinp_v"
.endc
.end
