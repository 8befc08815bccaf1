* NIPAF unit transconductor, large-signal output current around its operating point
.include cells/nipaf_cmfb.spice

* bias blocks
* The real bias and VCM blocks set VBP and VCM, and a CMFB on its own held
* pair sets VCN, as in the unit bench. They have their own supply and no
* connection to the unit, whose gate, load and common-mode levels are held by
* sources set from the operating point of these blocks.
vddb VDDB VSS {vdd}
xbias VDDB VSS VDDB VBL VBL VBP VNB VNR nipaf_bias
xvcm  VDDB VSS VNB VBL VCM VNR VBP nipaf_vcm
ecm   HOLDCM VSS VCM VSS 1
xcm   VDDB VSS HOLDCM HOLDCM VCM VBP VCN nipaf_cmfb

* unit
* INP well swept about VCM, OUTN (the drain of m1) moved about VCM, INN and
* OUTP held. i(vout) is the net current out of the unit into OUTN.
vdd VDDA VSS {vdd}
vss VSS 0 0
vhbp HBP VSS dc 0
vhcn HCN VSS dc 0
vhcm HOLD VSS dc 0
vwell INP  HOLD dc 0
vout  OUTN HOLD dc 0
vhold HOLD OUTP dc 0
xdut VDDA VSS INP HOLD OUTP OUTN HBP HCN nipaf_gm

.control
set num_threads=1
set wr_singlescale

* levels from the blocks
op
let vbp_v = v(vbp)
let vcn_v = v(vcn)
let vcm_v = v(vcm)
if vbp_v le 0 or vcn_v le 0 or vcm_v le 0
  echo "error: bias blocks did not settle"
  quit 1
end
alter vhbp dc = vbp_v
alter vhcn dc = vcn_v
alter vhcm dc = vcm_v

* The simulator runs a full operating point at every dc step in its HSPICE
* mode, and the bias loop needs gmin stepping each time (about 70 ms a step).
* With the blocks' supply off, only the unit is solved at each step.
alter vddb dc = 0

* one well sweep per output step
foreach level -0.1 -0.075 -0.05 -0.025 0 0.025 0.05 0.075 0.1
  alter vout dc = $level
  dc vwell -0.15 0.15 0.005
  let dv_well_v = v(inp) - v(hold)
  let dv_out_v  = v(outn) - v(hold)
  let i_out_a   = i(vout)
  if length(dv_well_v) ne 61
    echo "error: well sweep at $level V has the wrong number of points"
    quit 1
  end
  if abs(dv_well_v[30]) gt 1e-9 or abs(dv_out_v[30] - $level) gt 1e-9
    echo "error: well sweep at $level V misses its operating point"
    quit 1
  end
  setscale dv_well_v
  wrdata unit_sweep.dat dv_out_v i_out_a
  set appendwrite
  if $level eq 0
    set plot_op = $curplot
  end
  if $level eq -0.025
    set plot_low = $curplot
  end
  if $level eq 0.025
    set plot_high = $curplot
  end
end

* operating point and central differences at (0, 0)
* Both slopes are printed negated, as conductances, to compare with gmb_us
* and gout_us of the unit bench.
setplot $plot_op
let i_op_na   = 1e9*i_out_a[30]
let gmb_dc_us = -1e6*(i_out_a[31] - i_out_a[29])/(dv_well_v[31] - dv_well_v[29])
let i_low  = {$plot_low}.i_out_a[30]
let i_high = {$plot_high}.i_out_a[30]
let v_low  = {$plot_low}.dv_out_v[30]
let v_high = {$plot_high}.dv_out_v[30]
let gout_dc_us = -1e6*(i_high - i_low)/(v_high - v_low)
if gmb_dc_us le 0 or gout_dc_us le 0
  echo "error: output current does not fall with the well or the output voltage"
  quit 1
end
echo "i_op_na = $&i_op_na"
echo "gmb_dc_us = $&gmb_dc_us"
echo "gout_dc_us = $&gout_dc_us"
.endc
.end
