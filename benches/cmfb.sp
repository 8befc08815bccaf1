* NIPAF common-mode feedback conductance at nodes A and B
.include cells/nipaf_cmfb.spice
.include cells/nipaf_gm.spice

* The real bias and VCM blocks set VBP and VCM. Each CMFB senses a pair
* driven at VCM plus 1 V of common mode, and its VCN drives the loads of the
* units on its node as in the biquads. Wells and outputs of those units are
* held at VCM, the outputs through ammeters.
vdd VDDA VSS {vdd}
vss VSS 0 0
xbias VDDA VSS VDDA VBL VBL VBP VNB VNR nipaf_bias
xvcm  VDDA VSS VNB VBL VCM VNR VBP nipaf_vcm
ehold HOLD VSS VCM VSS 1

* node A: input unit and feedback unit
vsap SAP HOLD dc 0 ac 1
vsan SAN HOLD dc 0 ac 1
xcma VDDA VSS SAP SAN VCM VBP VCNA nipaf_cmfb wref=82.3 wdiode=2.3
xin  VDDA VSS HOLD HOLD INOP INON VBP VCNA nipaf_gm size=1.047
xfb  VDDA VSS HOLD HOLD FBOP FBON VBP VCNA nipaf_gm
vinop HOLD INOP dc 0
vinon HOLD INON dc 0
vfbop HOLD FBOP dc 0
vfbon HOLD FBON dc 0

* node B: integrating unit and damping unit
vsbp SBP HOLD dc 0 ac 1
vsbn SBN HOLD dc 0 ac 1
xcmb  VDDA VSS SBP SBN VCM VBP VCNB nipaf_cmfb wref=88.0 wdiode=3.15
xint  VDDA VSS HOLD HOLD INTOP INTON VBP VCNB nipaf_gm size=2
xdamp VDDA VSS HOLD HOLD DAOP DAON VBP VCNB nipaf_gm
vintop HOLD INTOP dc 0
vinton HOLD INTON dc 0
vdaop  HOLD DAOP dc 0
vdaon  HOLD DAON dc 0

* VCN wiring (estimate)
cvca VCNA VSS 20f
cvcb VCNB VSS 20f

.control
set num_threads=1

* common-mode conductance per side, positive when the loads pull harder
* on a rising common mode
ac dec 20 10 10meg
let ga = (i(vinop) + i(vinon) + i(vfbop) + i(vfbon))/2
let gb = (i(vintop) + i(vinton) + i(vdaop) + i(vdaon))/2
let csa = -(i(vsap) + i(vsan))/2
let csb = -(i(vsbp) + i(vsbn))/2
wrdata cmfb.dat ga gb

let k10k = -1
let k = 0
while k < length(frequency)
  if abs(real(frequency[k])/1e4 - 1) < 1e-6
    let k10k = k
  end
  let k = k + 1
end
if k10k < 0
  echo "error: no point at 10 kHz"
  quit 1
end

foreach node a b
  let g = g{$node}
  let gcm_us = 1e6*real(g[0])
  if mag(g[0]) le 0
    echo "error: no common-mode current at node {$node}"
    quit 1
  end

  * first point 3 dB down, interpolated on log frequency
  let limit = mag(g[0])/sqrt(2)
  let kp = -1
  let k = 1
  while k < length(frequency)
    if mag(g[k]) < limit
      let kp = k
      break
    end
    let k = k + 1
  end
  if kp < 0
    echo "error: node {$node} common-mode conductance never falls 3 dB"
    quit 1
  end
  let f1 = real(frequency[kp-1])
  let f2 = real(frequency[kp])
  let m1 = mag(g[kp-1])
  let m2 = mag(g[kp])
  let fp_hz = f1*(f2/f1)^((m1 - limit)/(m1 - m2))

  let cs = cs{$node}
  let csense_pf = 1e12*imag(cs[k10k])/(2*pi*1e4)
  if csense_pf le 0
    echo "error: no sense well current at node {$node}"
    quit 1
  end

  echo "gcm_{$node}_us = $&gcm_us"
  echo "fp_{$node}_hz = $&fp_hz"
  echo "csense_{$node}_pf = $&csense_pf"
end
.endc
.end
