* ----------------------------------------------------------------------------
* drive.inc  supply, PD and driving stage around nipaf
* ----------------------------------------------------------------------------
* sup_ac and rip act on VDD. PD falls from pd_hi to pd_lo at pd_t.

.param sup_ac=0 rip=0 rip_t=1
.param pd_hi=0 pd_lo=0 pd_t=10u

* supply
vdd VDD VSS dc {vdd} ac {sup_ac} pulse({vdd} {vdd+rip} {rip_t} 5n 5n 495n 1u)
vss VSS 0 0

* power-down pin, 10 ns edge
vpd PD VSS pwl(0 {pd_hi} {pd_t} {pd_hi} {pd_t+10n} {pd_lo})

* Named relative to this file, because ngspice resolves an include nested
* in another against the folder of the file that holds it.
.include stage.inc
