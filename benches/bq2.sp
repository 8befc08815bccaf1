* NIPAF second section, natural frequency and Q
.include cells/nipaf_gm.spice
.include cells/nipaf_cmfb.spice
.include cells/nipaf_bias.spice
.include cells/nipaf_vcm.spice
.include cells/nipaf_pd.spice
.include cells/nipaf_bq1.spice
.include cells/nipaf_bq2.spice
.include cells/nipaf_core.spice
.include cells/nipaf.spice

* The section sits in the whole macro, so it is driven from the first
* section's outputs and loaded by the 2 pF outputs, with PD low. Its response
* is taken from its own input nodes B1P and B1N to the outputs.
.include benches/drive.inc
.param sig_ac=1

.control
set num_threads=1
op
let vfb_mv = 1000*(v(xdut.xcore.vdda) - v(vcm))
let cm_out_mv = 1000*((v(outp) + v(outn))/2 - v(vcm))
echo "vfb_mv = $&vfb_mv"
echo "cm_out_mv = $&cm_out_mv"
ac dec 50 10 1meg
let h = v(outp,outn)/v(xdut.xcore.b1p,xdut.xcore.b1n)
wrdata bq2.dat h
.endc
.end
