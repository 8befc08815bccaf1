* ----------------------------------------------------------------------------
* stage.inc  driving stage, macro and ADC load
* ----------------------------------------------------------------------------
* The driving stage stands for the SoC preamplifier. Its output common mode
* follows the VCM pin through a first-order loop of drv_bw, sensed with no
* DC load, and 10 kOhm per side follow it. sig_ac and sig_amp are
* differential (1 V AC, peak volts).

.param sig_ac=0 sig_amp=0 sig_f=1k sig_dc=0

* driving stage
* The loop is a transconductance into drv_c, so DC follows VCM exactly and
* nothing in the fixture adds noise. A huge drv_c holds INP and INN at the
* operating-point level of VCM.
.param drv_bw=10k drv_gm=1m drv_c={drv_gm/(6.2831853*drv_bw)}
gdrv  VSS  DRVCM VCM   DRVCM {drv_gm}
cdrv  DRVCM VSS  {drv_c}
edrvp DRVP VSS DRVCM VSS 1
edrvn DRVN VSS DRVCM VSS 1
vsigp SRCP DRVP dc {sig_dc/2}  ac {sig_ac/2}     sin(0 {sig_amp/2} {sig_f})
vsign SRCN DRVN dc {-sig_dc/2} ac {sig_ac/2} 180 sin(0 {-sig_amp/2} {sig_f})
rsrcp SRCP INP 10k
rsrcn SRCN INN 10k

* macro and ADC sampling load
xdut VDD VSS INP INN OUTP OUTN VCM PD nipaf
cloadp OUTP VSS 2p
cloadn OUTN VSS 2p
