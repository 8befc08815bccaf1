* ----------------------------------------------------------------------------
* drive.inc  supply, driving stage and load around nipaf
* ----------------------------------------------------------------------------
* The driving stage is an ideal buffer referenced to the VCM pin, as the SoC
* preamplifier would be, followed by 10 kOhm per side. sig_ac and sig_amp are
* differential (1 V AC, peak volts). PD falls from pd_hi to pd_lo at pd_t.

.param sig_ac=0 sig_amp=0 sig_f=1k sig_dc=0
.param sup_ac=0 rip=0 rip_t=1
.param pd_hi=0 pd_lo=0 pd_t=10u

* supply
vdd VDD VSS dc {vdd} ac {sup_ac} pulse({vdd} {vdd+rip} {rip_t} 5n 5n 495n 1u)
vss VSS 0 0

* power-down pin, 10 ns edge
vpd PD VSS pwl(0 {pd_hi} {pd_t} {pd_hi} {pd_t+10n} {pd_lo})

* driving stage
edrvp DRVP VSS VCM VSS 1
edrvn DRVN VSS VCM VSS 1
vsigp SRCP DRVP dc {sig_dc/2}  ac {sig_ac/2}     sin(0 {sig_amp/2} {sig_f})
vsign SRCN DRVN dc {-sig_dc/2} ac {sig_ac/2} 180 sin(0 {-sig_amp/2} {sig_f})
rsrcp SRCP INP 10k
rsrcn SRCN INN 10k

* macro and ADC sampling load
xdut VDD VSS INP INN OUTP OUTN VCM PD nipaf
cloadp OUTP VSS 2p
cloadn OUTN VSS 2p
