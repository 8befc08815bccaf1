* NIPAF bias loop released from VBL at VSS
.include cells/nipaf_bq1.spice
.include cells/nipaf_bq2.spice
.include cells/nipaf_core.spice
.include cells/nipaf.spice

* VDD is on, PD is low and the driving stage is the one of startup.sp.
* The .ic without uic holds VBL at VSS through the operating point and
* releases it at t = 0, so the loop starts from its high-current side.
vdd VDD VSS {vdd}
vss VSS 0 0
vpd PD VSS 0
edrvp SRCP VSS VCM VSS 1
edrvn SRCN VSS VCM VSS 1
rsrcp SRCP INP 10k
rsrcn SRCN INN 10k
xdut VDD VSS INP INN OUTP OUTN VCM PD nipaf
cloadp OUTP VSS 2p
cloadn OUTN VSS 2p
.ic v(xdut.vbl)=0
.save all @m.xdut.xcore.xbias.xmc1.msky130_fd_pr__pfet_01v8_lvt[id]

.control
set num_threads=1
tran 10u 5m 0 20u

* reference branch: the bias loop's 1x replica
let iref = abs(@m.xdut.xcore.xbias.xmc1.msky130_fd_pr__pfet_01v8_lvt[id])
let vbl = v(xdut.vbl)
let vbl_t0_mv = 1000*vbl[0]
let ibias_t0_na = 1e9*iref[0]
let ibias_na = 1e9*iref[length(iref)-1]

* movement over the last millisecond, to show that the loop has settled
let late = time ge 4m
let ilate_max = vecmax(iref*late)
let ilate_min = vecmin(iref + 1*(1 - late))
let ibias_drift_na = 1e9*(ilate_max - ilate_min)
echo "vbl_t0_mv = $&vbl_t0_mv"
echo "ibias_t0_na = $&ibias_t0_na"
echo "ibias_na = $&ibias_na"
echo "ibias_drift_na = $&ibias_drift_na"
.endc
.end
