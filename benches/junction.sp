* NIPAF quiescent well forward bias
.include cells/nipaf_bq1.spice
.include cells/nipaf_bq2.spice
.include cells/nipaf_core.spice
.include cells/nipaf.spice

* PD held low
.include benches/drive.inc

.control
set num_threads=1
op
let vdda = v(xdut.xcore.vdda)
let vfwd_max = -1
foreach node inp inn xdut.xcore.a1p xdut.xcore.a1n xdut.xcore.b1p xdut.xcore.b1n xdut.xcore.a2p xdut.xcore.a2n outp outn vcm xdut.xcore.xbias.w1 xdut.xcore.xbias.w2
  let vfwd = vdda - v($node)
  if vfwd gt vfwd_max
    let vfwd_max = vfwd
  end
end
let vfwd_max_mv = 1000*vfwd_max
echo "vfwd_max_mv = $&vfwd_max_mv"
echo "vdda_v = $&vdda"
.endc
.end
