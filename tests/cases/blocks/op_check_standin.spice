* ----------------------------------------------------------------------------
* op_check_standin.spice  stand-in filter for the operating-point check
* ----------------------------------------------------------------------------
* Sources set every node that op_check.inc reads, and the outputs follow the
* input with a gain of one about VCM. a1p sits 100 mV above VCM until
* standin_early_end, then at VCM.
.param standin_iref=600n standin_kick=10m standin_rel=0.9
.param standin_vfb=0.18 standin_early_end=0.4m

* square-law device under the kit's device name, for the drain-current probe
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b
msky130_fd_pr__pfet_01v8_lvt d g s b pdiode w=10u l=1u
.model pdiode pmos level=1 vto=-0.3 kp=50u
.ends sky130_fd_pr__pfet_01v8_lvt

.subckt standin_bias VDDA VSS
xmc1  x1   x1  VDDA VDDA sky130_fd_pr__pfet_01v8_lvt
isink x1   VSS {standin_iref}
vkick kick VSS {standin_kick}
vdet  det  VSS 0.13
vrel  rel  VSS {standin_rel}
.ends standin_bias

.subckt standin_core VDD VSS INP INN OUTP OUTN VCM PD
vhdr  VDD  VDDA 0
xbias VDDA VSS standin_bias
vfb   VDDA VCM {standin_vfb}
rpd   PD   VSS 1meg

* unit nodes at VCM, outputs at VCM plus half the differential input
eoutp OUTP VCM INP INN 0.5
eoutn OUTN VCM INN INP 0.5
va1p  a1p  a1q  pwl(0 0.1 {standin_early_end} 0.1 {standin_early_end+10u} 0)
ra1p  a1q  VCM 1k
ra1n  a1n  VCM 1k
rb1p  b1p  VCM 1k
rb1n  b1n  VCM 1k
ra2p  a2p  VCM 1k
ra2n  a2n  VCM 1k
.ends standin_core

.subckt nipaf VDD VSS INP INN OUTP OUTN VCM PD
xcore VDD VSS INP INN OUTP OUTN VCM PD standin_core
.ends nipaf
