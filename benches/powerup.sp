* NIPAF power-up with PD high, then PD falling, with a 1 kHz tone present
.include cells/nipaf_bq1.spice
.include cells/nipaf_bq2.spice
.include cells/nipaf_core.spice
.include cells/nipaf.spice
.include benches/stage.inc

* supply ramp
* The SoC ramps VDD from 0 V over 1 ms with PD high and lowers PD once the
* supply is up. The ramp opens with a 10 mV step at 1 ns, as in the startup
* bench, to keep the time step from collapsing at a few millivolts.
.param ramp_t=1m sig_amp=0.1
vdd VDD VSS pwl(0 0 1n 10m {ramp_t} {vdd})
vss VSS 0 0

* PD driver
* The devices of sky130_fd_sc_hd__inv_1 on VDD, so that PD follows the ramp
* while it is high.
vpdin PDIN VSS pwl(0 0 {ramp_t} 0 {ramp_t+10n} {vdd})
xpdn PD PDIN VSS VSS sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
xpdp PD PDIN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52

.control
set num_threads=1
tran 1u 5m 0 1u
linearize v(outp) v(outn)
let vod = v(outp) - v(outn)
let vcm_out = (v(outp) + v(outn))/2
wrdata wake.dat vod vcm_out
.endc
.end
