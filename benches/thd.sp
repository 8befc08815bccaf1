* NIPAF distortion at 200 mVpp differential output, 1 kHz
.include cells/nipaf_bq1.spice
.include cells/nipaf_bq2.spice
.include cells/nipaf_core.spice
.include cells/nipaf.spice

* PD is low from the start, so the record begins at the active operating
* point once op_check.inc has found the nominal bias state there. The input
* is set from the 1 kHz gain so that the output is 200 mVpp differential.
* The tone starts at t = 0, and the last two periods, after 0.5 ms of
* settling, go to the FFT.
.include benches/drive.inc
.param sig_ac=1 sig_amp=0.1

.control
set num_threads=1
op
.include benches/op_check.inc

* input amplitude from the 1 kHz gain
ac lin 1 1k 1k
let gain_1k = mag(v(outp,outn))
if gain_1k le 0
  echo "error: no output at 1 kHz"
  quit 1
end
let amp = 0.1/gain_1k
alterparam sig_amp = $&amp
reset
tran 1u 2.5m 0 1u

* The transient finds its own operating point after reset. It must be the
* one checked above, or the record starts from an unchecked state.
let vfb_start_mv = 1e3*(v(xdut.xcore.vdda)[0] - v(vcm)[0])
let vfb_shift_mv = abs(vfb_start_mv - $opck_vfb_mv)
if vfb_shift_mv gt 0.1
  echo "error: transient starts at V_FB $&vfb_start_mv mV, not at the checked operating point"
  quit 1
end

* least source-drain voltage of any unit once settled
let settled = time ge 0.5m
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
