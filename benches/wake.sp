* NIPAF wake-up with a 1 kHz tone present
.include cells/nipaf_bq1.spice
.include cells/nipaf_bq2.spice
.include cells/nipaf_core.spice
.include cells/nipaf.spice

* powered down from the start, PD falls at 0.2 ms
.include benches/drive.inc
.param sig_amp=0.1 pd_hi={vdd} pd_t=0.2m

.control
set num_threads=1
tran 1u 4.2m 0 1u

* peak supply current and largest well forward bias after the edge
let awake = time ge 0.2m
let isupply = -i(vdd)*awake
let ipeak_ua = 1e6*vecmax(isupply)
echo "ipeak_ua = $&ipeak_ua"
let vdda = v(xdut.xcore.vdda)
let vfwd_max = -1
foreach node inp inn xdut.xcore.a1p xdut.xcore.a1n xdut.xcore.b1p xdut.xcore.b1n xdut.xcore.a2p xdut.xcore.a2n outp outn vcm xdut.xcore.xbias.w1 xdut.xcore.xbias.w2
  let vfwd = vecmax((vdda - v($node))*awake)
  if vfwd gt vfwd_max
    let vfwd_max = vfwd
  end
end
let vfwd_wake_mv = 1000*vfwd_max
echo "vfwd_wake_mv = $&vfwd_wake_mv"

* the same over pair common modes, without the tone's swing
let vfwd_cm = vecmax((vdda - (v(inp) + v(inn))/2)*awake)
foreach pair a1 b1 a2
  let vfwd = vecmax((vdda - (v(xdut.xcore.{$pair}p) + v(xdut.xcore.{$pair}n))/2)*awake)
  if vfwd gt vfwd_cm
    let vfwd_cm = vfwd
  end
end
let vfwd = vecmax((vdda - (v(outp) + v(outn))/2)*awake)
if vfwd gt vfwd_cm
  let vfwd_cm = vfwd
end
let vfwd = vecmax((vdda - v(vcm))*awake)
if vfwd gt vfwd_cm
  let vfwd_cm = vfwd
end
let vfwd_wake_cm_mv = 1000*vfwd_cm
echo "vfwd_wake_cm_mv = $&vfwd_wake_cm_mv"

linearize v(outp) v(outn)
let vod = v(outp) - v(outn)
let vcm_out = (v(outp) + v(outn))/2
wrdata wake.dat vod vcm_out
.endc
.end
