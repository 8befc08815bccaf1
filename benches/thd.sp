* NIPAF distortion at 200 mVpp differential output, 1 kHz
.include cells/nipaf_bq1.spice
.include cells/nipaf_bq2.spice
.include cells/nipaf_core.spice
.include cells/nipaf.spice

* PD falls at 10 us, 3 ms to settle, then 10 periods for the FFT
.include benches/drive.inc
.param sig_amp=0.1 pd_hi={vdd} pd_t=10u

.control
set num_threads=1
tran 1u 13m 0 1u

* least source-drain voltage of any unit once settled
let settled = time ge 3m
let vdda = v(xdut.xcore.vdda)
let vsd_min = 1
foreach node xdut.xcore.a1p xdut.xcore.a1n xdut.xcore.b1p xdut.xcore.b1n xdut.xcore.a2p xdut.xcore.a2n outp outn
  let vsd = vdda - v($node)
  let vsd_low = vecmin(vsd + 10*(1 - settled))
  if vsd_low lt vsd_min
    let vsd_min = vsd_low
  end
end
let vsd_min_mv = 1000*vsd_min
echo "vsd_min_mv = $&vsd_min_mv"

linearize v(outp) v(outn)
let vod = v(outp) - v(outn)
wrdata thd.dat vod
.endc
.end
