* NIPAF unit transconductor at its filter operating point
.include cells/nipaf_cmfb.spice

* The real bias and VCM blocks set VBP and VCM. The outputs are held at VCM
* through ammeters, and a CMFB on the held pair sets VCN as in the filter.
.param vin_ac=1 vout_ac=0
vdd VDDA VSS {vdd}
vss VSS 0 0
xbias VDDA VSS VDDA VBL VBL VBP VNB nipaf_bias
xvcm  VDDA VSS VNB VCM nipaf_vcm
xcm   VDDA VSS HOLDP HOLDN VCM VBP VCN nipaf_cmfb

* well drive, differential
einp INP0 VSS VCM VSS 1
einn INN0 VSS VCM VSS 1
vinp INP INP0 dc 0 ac {vin_ac/2}
vinn INN INN0 dc 0 ac {vin_ac/2} 180

* held outputs
eop HOLDP VSS VCM VSS 1
eon HOLDN VSS VCM VSS 1
vop HOLDP OUTP dc 0 ac {vout_ac}
von HOLDN OUTN dc 0 ac {vout_ac}
xdut VDDA VSS INP INN OUTP OUTN VBP VCN nipaf_gm

* differential current into OUTP and out of OUTN, 1 V per A
bdiff IDIFF VSS v = i(von) - i(vop)

.control
set num_threads=1
op
let id_ua = 1e6*(@m.xdut.xm1a.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xm1b.msky130_fd_pr__pfet_01v8_lvt[id])
let vfb_mv = 1000*(v(vdda) - v(vcm))
echo "id_ua = $&id_ua"
echo "vfb_mv = $&vfb_mv"

* gmb and well capacitance
ac lin 1 10k 10k
let gmb_us = 1e6*real(v(idiff))
let cwell_pf = 1e12*abs(imag(i(vinp)))/(2*pi*10e3*0.5)
echo "gmb_us = $&gmb_us"
echo "cwell_pf = $&cwell_pf"

* output conductance per side, loads included
alterparam vin_ac = 0
alterparam vout_ac = 1
reset
ac lin 1 100 100
let gout_us = 1e6*abs(real(i(vop)))
echo "gout_us = $&gout_us"

* noise density, referred to the differential well input
alterparam vin_ac = 1
alterparam vout_ac = 0
reset
noise v(idiff) vinp lin 2 1k 10k
setplot previous
let in_pa = 1e12*onoise_spectrum
let vn_nv = 1e9*inoise_spectrum
let in_1k_pa = in_pa[0]
let vn_1k_nv = vn_nv[0]
let vn_10k_nv = vn_nv[1]
echo "in_1k_pa = $&in_1k_pa"
echo "vn_1k_nv = $&vn_1k_nv"
echo "vn_10k_nv = $&vn_10k_nv"
.endc
.end
