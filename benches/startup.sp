* NIPAF bias start-up from a slow supply ramp
.include cells/nipaf_bq1.spice
.include cells/nipaf_bq2.spice
.include cells/nipaf_core.spice
.include cells/nipaf.spice

* VDD ramps from 0 V over 10 ms with PD held low, and the driving stage is
* an ideal follower of VCM.
* The ramp opens with a 10 mV step at 1 ns. Below a few millivolts every
* MOSFET sits at V_DS near zero, Newton iteration chatters between the
* source and drain orientations and the time step collapses to picoseconds
* (at tt 1003 of 1592 time points fell in the first 0.5 ms). 10 mV is far
* below any threshold, so the start-up itself is unchanged.
vdd VDD VSS pwl(0 0 1n 10m 10m {vdd})
vss VSS 0 0
vpd PD VSS 0
edrvp SRCP VSS VCM VSS 1
edrvn SRCN VSS VCM VSS 1
rsrcp SRCP INP 10k
rsrcn SRCN INN 10k
xdut VDD VSS INP INN OUTP OUTN VCM PD nipaf
cloadp OUTP VSS 2p
cloadn OUTN VSS 2p
.save all @m.xdut.xcore.xbias.xmc1.msky130_fd_pr__pfet_01v8_lvt[id]

.control
set num_threads=1
tran 10u 12m 0 20u

* reference branch: the bias loop's 1x replica
let iref = abs(@m.xdut.xcore.xbias.xmc1.msky130_fd_pr__pfet_01v8_lvt[id])
let ibias_na = 1e9*iref[length(iref)-1]
meas tran t_start when iref=50n rise=1
let t_start_ms = 1e3*t_start
let vcm_v = v(vcm)[length(time)-1]
echo "ibias_na = $&ibias_na"
echo "t_start_ms = $&t_start_ms"
echo "vcm_v = $&vcm_v"
.endc
.end
