* NIPAF distortion at 200 mVpp differential output, 1 kHz
.include cells/nipaf_bq1.spice
.include cells/nipaf_bq2.spice
.include cells/nipaf_core.spice
.include cells/nipaf.spice

* The input is set from the 1 kHz gain, taken with PD low, so that the output
* is 200 mVpp differential. In the transient PD then falls at 10 us, with
* 3 ms to settle and 10 periods for the FFT.
.include benches/drive.inc
.param sig_ac=1 sig_amp=0.1 pd_hi=0 pd_t=10u

.control
set num_threads=1
op
let vsup = v(vdd)
set supply = "$&vsup"
ac lin 1 1k 1k
let gain_1k = mag(v(outp,outn))
if gain_1k le 0
  echo "error: no output at 1 kHz"
  quit 1
end
let amp = 0.1/gain_1k
alterparam sig_amp = $&amp
alterparam pd_hi = $supply
reset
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
