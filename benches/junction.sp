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
let vcm = v(vcm)

* largest forward bias of any well, and where
let vfwd_max = -1
let worst = -1
let index = 0
foreach node inp inn xdut.xcore.a1p xdut.xcore.a1n xdut.xcore.b1p xdut.xcore.b1n xdut.xcore.a2p xdut.xcore.a2n outp outn vcm xdut.xcore.xbias.w1 xdut.xcore.xbias.w2
  let vfwd = vdda - v($node)
  if vfwd gt vfwd_max
    let vfwd_max = vfwd
    let worst = index
    set worst_node = $node
  end
  let index = index + 1
end
let vfwd_max_mv = 1000*vfwd_max
echo "vfwd_max_mv = $&vfwd_max_mv"
echo "worst_node_index = $&worst"
echo "worst node $worst_node"

* reference and node offsets
let vfb_mv = 1000*(vdda - vcm)
echo "vfb_mv = $&vfb_mv"
echo "vdda_v = $&vdda"
let cm_max = 0
let dm_max = 0
foreach pair a1 b1 a2
  let cm = (v(xdut.xcore.{$pair}p) + v(xdut.xcore.{$pair}n))/2 - vcm
  let dm = v(xdut.xcore.{$pair}p) - v(xdut.xcore.{$pair}n)
  if abs(cm) gt abs(cm_max)
    let cm_max = cm
  end
  if abs(dm) gt abs(dm_max)
    let dm_max = dm
  end
  let cm_mv = 1000*cm
  echo "cm_{$pair}_mv = $&cm_mv"
end
let cm_out_mv = 1000*((v(outp) + v(outn))/2 - vcm)
let cm_node_max_mv = 1000*cm_max
let dm_inner_max_mv = 1000*dm_max
let vod_out_mv = 1000*(v(outp) - v(outn))
echo "cm_out_mv = $&cm_out_mv"
echo "cm_node_max_mv = $&cm_node_max_mv"
echo "dm_inner_max_mv = $&dm_inner_max_mv"
echo "vod_out_mv = $&vod_out_mv"
.endc
.end
