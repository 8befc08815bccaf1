* NIPAF unit transconductor at its filter operating point
.include cells/nipaf_cmfb.spice

* The real bias and VCM blocks set VBP and VCM. The outputs are held at VCM
* through ammeters, and a CMFB on the held pair sets VCN as in the filter.
.param vin_ac=1 vout_ac=0 sup_ac=0 vcn_ac=0 wcm_ac=0
vdd VDDA VSS dc {vdd} ac {sup_ac}
vss VSS 0 0
xbias VDDA VSS VDDA VBL VBL VBP VNB VNR nipaf_bias
xvcm  VDDA VSS VNB VBL VCM VNR VBP nipaf_vcm
xcm   VDDA VSS HOLDP HOLDN VCM VBP VCN nipaf_cmfb

* well drive, differential
einp INP0 VSS VCM VSS 1
einn INN0 VSS VCM VSS 1
vinp INP INP0 dc 0 ac {wcm_ac + vin_ac/2}
vinn INN INN0 dc 0 ac {wcm_ac - vin_ac/2}

* held outputs
eop HOLDP VSS VCM VSS 1
eon HOLDN VSS VCM VSS 1
vop HOLDP OUTP dc 0 ac {vout_ac}
von HOLDN OUTN dc 0 ac {vout_ac}
vvcn VCNU VCN dc 0 ac {vcn_ac}
xdut VDDA VSS INP INN OUTP OUTN VBP VCNU nipaf_gm

* differential current into OUTP and out of OUTN, 1 V per A
bdiff IDIFF VSS v = i(von) - i(vop)

.control
set num_threads=1
op
let id_ua = 1e6*(@m.xdut.xm1a.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xm1b.msky130_fd_pr__pfet_01v8_lvt[id])
let vfb_mv = 1000*(v(vdda) - v(vcm))
echo "id_ua = $&id_ua"
let ioff_d_na = 1e9*(i(von) - i(vop))
echo "vfb_mv = $&vfb_mv"
echo "ioff_d_na = $&ioff_d_na"

* gmb and well admittance
* About 4 pS of gwell_us at tt is the simulator's gmin across the well
* junctions. The filter benches carry the same gmin, so it is left in.
ac lin 1 10k 10k
let gmb_us = 1e6*real(v(idiff))
let cwell_pf = 1e12*abs(imag(i(vinp)))/(2*pi*10e3*0.5)
let gwell_us = 1e6*real(-i(vinp))/0.5
if gmb_us le 0
  echo "error: no differential output current"
  quit 1
end
if cwell_pf le 0
  echo "error: no well current"
  quit 1
end
echo "gmb_us = $&gmb_us"
echo "cwell_pf = $&cwell_pf"
echo "gwell_us = $&gwell_us"

* output conductance per side, loads included
alterparam vin_ac = 0
alterparam vout_ac = 1
reset
ac lin 1 100 100
let gout_us = 1e6*abs(real(i(vop)))
echo "gout_us = $&gout_us"

* drain capacitance per side, from the same drive at 1 MHz
ac lin 1 1meg 1meg
let cout_pf = 1e12*abs(imag(i(vop)))/(2*pi*1e6)
echo "cout_pf = $&cout_pf"

* supply gain of the output currents
* VCM, and with it the wells and the held outputs, follows VDDA through
* nipaf_vcm. Without mismatch the differential part is not quite zero at
* slow and fast, where the split m1 and the whole m2 differ by 0.1% in current.
alterparam vout_ac = 0
alterparam sup_ac = 1
reset
ac lin 1 1k 1k
if mag(v(vcm)) le 0
  echo "error: supply drive did not reach VCM"
  quit 1
end
let isup_d = i(von) - i(vop)
let isup_c = (-i(vop) - i(von))/2
if mag(isup_c) le 0
  echo "error: no common-mode supply current"
  quit 1
end
let isup_d_re_na = 1e9*real(isup_d)
let isup_d_im_na = 1e9*imag(isup_d)
let isup_c_re_na = 1e9*real(isup_c)
let isup_c_im_na = 1e9*imag(isup_c)
echo "isup_d_re_na = $&isup_d_re_na"
echo "isup_d_im_na = $&isup_d_im_na"
echo "isup_c_re_na = $&isup_c_re_na"
echo "isup_c_im_na = $&isup_c_im_na"

* VCM and VCN ripple of the same run, per volt of supply
let vcm_sup_re = real(v(vcm))
let vcm_sup_im = imag(v(vcm))
let vcn_sup_re = real(v(vcnu))
let vcn_sup_im = imag(v(vcnu))
echo "vcm_sup_re = $&vcm_sup_re"
echo "vcm_sup_im = $&vcm_sup_im"
echo "vcn_sup_re = $&vcn_sup_re"
echo "vcn_sup_im = $&vcn_sup_im"

* output currents per volt on the load gates
* In the filter each CMFB moves VCN to absorb the common-mode current of its
* node, so the loads' mismatch turns that ripple into a differential current.
alterparam sup_ac = 0
alterparam vcn_ac = 1
reset
ac lin 1 1k 1k
let ivcn_d = i(von) - i(vop)
let ivcn_c = (-i(vop) - i(von))/2
if mag(ivcn_c) le 0
  echo "error: no output current from the load gates"
  quit 1
end
let ivcn_d_re_us = 1e6*real(ivcn_d)
let ivcn_d_im_us = 1e6*imag(ivcn_d)
let ivcn_c_re_us = 1e6*real(ivcn_c)
let ivcn_c_im_us = 1e6*imag(ivcn_c)
echo "ivcn_d_re_us = $&ivcn_d_re_us"
echo "ivcn_d_im_us = $&ivcn_d_im_us"
echo "ivcn_c_re_us = $&ivcn_c_re_us"
echo "ivcn_c_im_us = $&ivcn_c_im_us"

* differential output current per volt of common mode on both wells
* Mismatch turns any common-mode error of a unit's wells into a differential
* current, as the driving stage's loop lag does at the filter input.
alterparam vcn_ac = 0
alterparam vin_ac = 0
alterparam wcm_ac = 1
reset
ac lin 1 1k 1k
let iwcm_d = i(von) - i(vop)
let iwcm_c = (-i(vop) - i(von))/2
if mag(iwcm_c) le 0
  echo "error: no output current from the well common mode"
  quit 1
end
let iwcm_d_re_us = 1e6*real(iwcm_d)
let iwcm_d_im_us = 1e6*imag(iwcm_d)
echo "iwcm_d_re_us = $&iwcm_d_re_us"
echo "iwcm_d_im_us = $&iwcm_d_im_us"

* noise density, referred to the differential well input
alterparam vin_ac = 1
alterparam wcm_ac = 0
reset
noise v(idiff) vinp dec 10 100 10k
setplot previous
wrdata unit_noise.dat onoise_spectrum

* spot values, taken at the points that fall on 1 kHz and 10 kHz
let k1k = -1
let k10k = -1
let k = 0
while k < length(frequency)
  if abs(frequency[k]/1e3 - 1) < 1e-6
    let k1k = k
  end
  if abs(frequency[k]/1e4 - 1) < 1e-6
    let k10k = k
  end
  let k = k + 1
end
if k1k < 0 or k10k < 0
  echo "error: no noise point at 1 kHz or 10 kHz"
  quit 1
end
let in_1k_pa = 1e12*onoise_spectrum[k1k]
let vn_1k_nv = 1e9*inoise_spectrum[k1k]
let vn_10k_nv = 1e9*inoise_spectrum[k10k]
if in_1k_pa le 0
  echo "error: no output noise"
  quit 1
end
echo "in_1k_pa = $&in_1k_pa"
echo "vn_1k_nv = $&vn_1k_nv"
echo "vn_10k_nv = $&vn_10k_nv"
.endc
.end
