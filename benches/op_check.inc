* ----------------------------------------------------------------------------
* op_check.inc  operating point against the nominal bias state
* ----------------------------------------------------------------------------
* Control lines, included right after op. A record that starts at the
* operating point has no wake-up to show that the bias loop found its
* nominal state, so any other state ends the run with quit 1.

* limits
* The current bounds are fixed, not a band around one nominal, because
* valid states span 529 nA (slow) to 833 nA (ss, 70 C, passives low) and
* the second stable state lies at three times nominal or more. kick below
* 100 mV holds the VBPO pull-downs xms1a to xms1d far under threshold. rel
* gates the comparator sink xmsw and must be high. The overcurrent detector
* pulls it low only on the high-current side.
let opck_iref_min_na = 400
let opck_iref_max_na = 1200
let opck_kick_max_mv = 100
let opck_rel_min     = 0.5
let opck_vfb_min_mv  = 150
let opck_vfb_max_mv  = 210

* bias state
let op_iref_na = 1e9*abs(@m.xdut.xcore.xbias.xmc1.msky130_fd_pr__pfet_01v8_lvt[id])
let op_kick_mv = 1e3*v(xdut.xcore.xbias.kick)
let op_det_mv  = 1e3*v(xdut.xcore.xbias.det)
let op_rel_mv  = 1e3*v(xdut.xcore.xbias.rel)
let op_vdda_mv = 1e3*v(xdut.xcore.vdda)
let op_vfb_mv  = op_vdda_mv - 1e3*v(vcm)

echo "op_iref_na = $&op_iref_na"
echo "op_kick_mv = $&op_kick_mv"
echo "op_det_mv = $&op_det_mv"
echo "op_rel_mv = $&op_rel_mv"
echo "op_vfb_mv = $&op_vfb_mv"
set opck_vfb_mv = "$&op_vfb_mv"

* checks
if op_iref_na lt opck_iref_min_na
  echo "error: reference current $&op_iref_na nA is below $&opck_iref_min_na nA, bias loop off its nominal state"
  quit 1
end
if op_iref_na gt opck_iref_max_na
  echo "error: reference current $&op_iref_na nA is above $&opck_iref_max_na nA, bias loop on its high-current state"
  quit 1
end
if op_kick_mv gt opck_kick_max_mv
  echo "error: start-up kick at $&op_kick_mv mV, above $&opck_kick_max_mv mV, VBPO pull-downs not released"
  quit 1
end
if op_rel_mv lt opck_rel_min*op_vdda_mv
  echo "error: overcurrent release rel at $&op_rel_mv mV, below half of VDDA, comparator sink open"
  quit 1
end
if op_vfb_mv lt opck_vfb_min_mv
  echo "error: V_FB $&op_vfb_mv mV is below $&opck_vfb_min_mv mV"
  quit 1
end
if op_vfb_mv gt opck_vfb_max_mv
  echo "error: V_FB $&op_vfb_mv mV is above $&opck_vfb_max_mv mV"
  quit 1
end
