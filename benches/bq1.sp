* NIPAF first section, natural frequency and Q
.include cells/nipaf_gm.spice
.include cells/nipaf_cmfb.spice
.include cells/nipaf_bias.spice
.include cells/nipaf_vcm.spice
.include cells/nipaf_pd.spice
.include cells/nipaf_bq1.spice
.include cells/nipaf_bq2.spice
.include cells/nipaf_core.spice
.include cells/nipaf.spice

* The section sits in the whole macro, so it is driven through 10 kOhm per
* side at VCM and loaded by the second section's input, with PD low.
.include benches/drive.inc
.param sig_ac=1

.control
set num_threads=1
op
let vfb_mv = 1000*(v(xdut.xcore.vdda) - v(vcm))
let cm_b1_mv = 1000*((v(xdut.xcore.b1p) + v(xdut.xcore.b1n))/2 - v(vcm))
echo "vfb_mv = $&vfb_mv"
echo "cm_b1_mv = $&cm_b1_mv"
ac dec 50 10 1meg
let h = v(xdut.xcore.b1p,xdut.xcore.b1n)
wrdata bq1.dat h
.endc
.end
