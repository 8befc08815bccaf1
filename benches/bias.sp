* NIPAF bias and VCM block bench

* ----------------------------------------------------------------------------
* Fixture
* ----------------------------------------------------------------------------
* DC level for .op and .ac, ramp from 0 V for the start-up transient
vsup VDD 0 dc {vdd} pwl(0 0 10m {vdd})
vdda VDD VDDA 0
vpdb VDD PDB 0

xbias VDDA 0 PDB VBPO VBL VBP VNB VNR nipaf_bias
xvcm  VDDA 0 VNB VBL VCM VNR VBP nipaf_vcm

* filter gate and well load
cvbp VBP VDDA 136p
cvcm VCM VDDA 20p

* power-down copy: VDDA left on, VNB at VSS, VBP at VDD, PDB low
vddpd VDD VDDAPD 0
vbppd VDD VBPPD 0
vnbpd VNBPD 0 0
xbpd VDDAPD 0 0 VBLPD VBLPD VBPPD VNBPD VNRPD nipaf_bias
xvpd VDDAPD 0 VNBPD VBLPD VCMPD VNRPD VBPPD nipaf_vcm

* wake-up copy: VDD up from the start, PD released at 10.5 ms; header (as in
* nipaf_pd), VNB
* pull-down and VBP pull-up stand in for the power-down block
vddw  VDDW 0 {vdd}
vpdw  PDW  0 pwl(0 {vdd} 10.5m {vdd} 10.50001m 0)
vpdbw PDBW 0 pwl(0 0 10.5m 0 10.50001m {vdd})
xhdw  VDDAW PDW  VDDW VDDW sky130_fd_pr__pfet_01v8 w=1200 l=0.25 nf=1200
+ ad=348 as=348 pd=1896 ps=1896
xpdnw VNBW  PDW  0    0    sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xpupw VBPW  PDBW VDDW VDDW sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xbw   VDDAW 0 PDBW VBLW VBLW VBPW VNBW VNRW nipaf_bias
xvw   VDDAW 0 VNBW VBLW VCMW VNRW VBPW nipaf_vcm
cvbpw VBPW VDDAW 136p
cvcmw VCMW VDDAW 20p

* loop break at VBPO/VBL (Tian), both sources dead outside the loop-gain runs
vinj VBL VBPO dc 0 ac 0
iinj 0 VBL dc 0 ac 0

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
op
let vbp_v    = v(VBP)
let vcm_v    = v(VCM)
let vfb_mv   = 1000*(v(VDDA) - v(VCM))
* the replicas are stacks, so the branch currents are read on their
* cascodes and gmb on VBP's diode xmdb, a single unit at the units' density
let ibias_ua = 1e6*abs(@m.xbias.xmc1.msky130_fd_pr__pfet_01v8_lvt[id])
let i2x_ua   = 1e6*abs(@m.xbias.xmc2.msky130_fd_pr__pfet_01v8_lvt[id])
let gmb_us   = 1e6*@m.xbias.xmdb.msky130_fd_pr__pfet_01v8_lvt[gmbs]
let rb_kohm  = 1e-3*(v(xbias.w2) - v(xbias.w1))/abs(@r.xbias.xrb1.rbody[i])
let gmb_target_us = 4e3*ln(2)/rb_kohm
let gmb_err_pct   = 100*(gmb_us/gmb_target_us - 1)
let step_mv  = 1000*(v(xbias.w2) - v(xbias.w1))
let vsd_err_mv = 1000*(v(xbias.d1) - v(xbias.w1))
let w1_err_mv = 1000*(v(xbias.w1) - v(VCM))
let idd_ua   = 1e6*(i(vdda) + i(vpdb))
let vnb_v    = v(VNB)
let vdd_corner = v(VDD)
set vdd_corner = "$&vdd_corner"
let kick_mv  = 1000*v(xbias.kick)
let ipd_na   = 1e9*(i(vddpd) + i(vbppd))
print vbp_v vcm_v vfb_mv ibias_ua i2x_ua gmb_us gmb_target_us gmb_err_pct rb_kohm step_mv vsd_err_mv w1_err_mv idd_ua vnb_v kick_mv ipd_na

* ----------------------------------------------------------------------------
* Supply tracking
* ----------------------------------------------------------------------------
* ripple left on the units' V_SG and V_FB, relative to the ripple on VDD
alter @vsup[acmag] = 1
ac lin 1 1k 1k
let vsg_rej_db = db((v(VDDA) - v(VBP))/v(VDD))
let vfb_rej_db = db((v(VDDA) - v(VCM))/v(VDD))
print vsg_rej_db vfb_rej_db
alter @vsup[acmag] = 0

* ----------------------------------------------------------------------------
* Loop gain
* ----------------------------------------------------------------------------
* voltage injection, then current injection into VBL; vinj carries the
* current that returns into the VBPO side. ac2 is the voltage-injection run,
* after the supply-tracking ac1.
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 40 0.1 100meg
let tv = -v(VBPO)/v(VBL)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 0.1 100meg
let ti = i(vinj)/(1 - i(vinj))
let tl = ({ac2.tv}*ti - 1)/({ac2.tv} + ti + 2)
let tl_db  = db(tl)
let tl_deg = 180/pi*cph(tl)
let dc_gain_db = tl_db[0]
let loop_dc_deg = tl_deg[0]
meas ac f_unity_hz when tl_db=0 fall=1
meas ac ph_unity find tl_deg at=f_unity_hz
let pm_bias_deg = 180 + ph_unity
print dc_gain_db loop_dc_deg f_unity_hz pm_bias_deg
alter @iinj[acmag] = 0

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
save v(VBP) v(VCM) v(VDDA) @m.xbias.xmc1.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xbw.xmc1.msky130_fd_pr__pfet_01v8_lvt[id] v(VDDAW) v(VCMW)
tran 10u 12m
let iref = abs(@m.xbias.xmc1.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran ibias_start find iref at=12m
let ibias_start_na = 1e9*ibias_start
meas tran t50n when iref=50n rise=1
let start_ms = 1e3*t50n
print ibias_start_na start_ms

* wake-up: time from PD release to 90 % of the settled current
let iwake = abs(@m.xbw.xmc1.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran iwake_end find iwake at=12m
let iwake_thr = 0.9*iwake_end
meas tran t90 when iwake=iwake_thr rise=1 from=10.5m
let wake_us = 1e6*(t90 - 10.5m)
let werr = abs(iwake/iwake_end - 1)
let vfbw = v(VDDAW) - v(VCMW)
meas tran t1pct when werr=0.01 fall=last from=10.5m
let wake_settle_us = 1e6*(t1pct - 10.5m)
meas tran iwake_pk max iwake from=10.5m to=12m
meas tran vfbw_pk max vfbw from=10.5m to=12m
meas tran vfbw_a find vfbw at=10.9m
meas tran vfbw_b max vfbw from=10.9m to=11.9m
meas tran vfbw_c min vfbw from=10.9m to=11.9m
meas tran vfbw_end find vfbw at=12m
let wake_peak_ratio = iwake_pk/iwake_end
let wake_vfb_pk_mv = 1000*vfbw_pk
let wake_vfb_drift_mv = 1000*max(abs(vfbw_b - vfbw_end), abs(vfbw_c - vfbw_end))
print wake_us wake_settle_us wake_peak_ratio wake_vfb_pk_mv wake_vfb_drift_mv

* ----------------------------------------------------------------------------
* Reference over temperature and supply
* ----------------------------------------------------------------------------
* V_FB at both supply ends and 0, 27 and 70 C, then the rows at the corner's
* own supply. Each point is the end of a 2 ms supply ramp, not an operating
* point: at ff with high passives the solver found the loop's second state
* at 0 C. Runs last because it leaves the temperature changed.
delete all
save v(VDDA) v(VCM) v(xbias.w1) v(xvcm.nb)
save @m.xvcm.xmnq.msky130_fd_pr__nfet_01v8_lvt[id] @m.xvcm.xmnq.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xvcm.xmnq.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xvcm.xmnqb.msky130_fd_pr__nfet_01v8_lvt[id] @m.xvcm.xmnqb.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xvcm.xmnqb.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xvcm.xmnra.msky130_fd_pr__nfet_01v8_lvt[id] @m.xvcm.xmnra.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xvcm.xmnra.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xvcm.xmsuba.msky130_fd_pr__nfet_01v8_lvt[id] @m.xvcm.xmsuba.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xvcm.xmsuba.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xbias.xmnx.msky130_fd_pr__nfet_01v8_lvt[id] @m.xbias.xmnx.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbias.xmnx.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xvcm.xmnc.msky130_fd_pr__nfet_01v8_lvt[id] @m.xvcm.xmnc.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xvcm.xmnc.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xbias.xmn3a.msky130_fd_pr__nfet_01v8_lvt[id] @m.xbias.xmn3a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbias.xmn3a.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xvcm.xmia.msky130_fd_pr__nfet_01v8_lvt[id] @m.xvcm.xmia.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xvcm.xmia.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xvcm.xmg.msky130_fd_pr__pfet_01v8_lvt[id] @m.xvcm.xmg.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xvcm.xmg.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xvcm.xmgo.msky130_fd_pr__pfet_01v8_lvt[id] @m.xvcm.xmgo.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xvcm.xmgo.msky130_fd_pr__pfet_01v8_lvt[vdsat]
foreach case 1 2 3
  if $case eq 1
    set sup = lo
    set supv = 0.81
  end
  if $case eq 2
    set sup = hi
    set supv = 0.99
  end
  if $case eq 3
    set sup = own
    set supv = $vdd_corner
  end
  alter @vsup[pwl] = [ 0 0 2m $supv ]
  foreach t 0 27 70
    option temp = $t
    tran 20u 6m
    let end = length(time) - 1
    let vfb = 1000*(v(VDDA)[end] - v(VCM)[end])
    let w1_off = 1000*(v(xbias.w1)[end] - v(VCM)[end])
    let veb = 1000*(v(VDDA)[end] - v(xvcm.nb)[end])
    echo "vfb_{$sup}_{$t}c_mv = $&vfb"
    echo "w1_off_{$sup}_{$t}c_mv = $&w1_off"
    echo "veb_{$sup}_{$t}c_mv = $&veb"
    if $case eq 3
      set vfb_{$t} = "$&vfb"
      set w1_off_{$t} = "$&w1_off"
      let ig_na  = 1e9*abs(@m.xvcm.xmg.msky130_fd_pr__pfet_01v8_lvt[id][end])
      * xmnr and xmn3 are two parallel stacks: twice one stack's top device
      let ir_na  = 2e9*abs(@m.xvcm.xmnra.msky130_fd_pr__nfet_01v8_lvt[id][end])
      let ic_na  = 1e9*abs(@m.xbias.xmnx.msky130_fd_pr__nfet_01v8_lvt[id][end])
      let icv_na = 1e9*abs(@m.xvcm.xmnc.msky130_fd_pr__nfet_01v8_lvt[id][end])
      let is_na  = 2e9*abs(@m.xbias.xmn3a.msky130_fd_pr__nfet_01v8_lvt[id][end])
      let ib_na  = 1e9*(abs(@m.xvcm.xmnq.msky130_fd_pr__nfet_01v8_lvt[id][end]) + abs(@m.xvcm.xmnqb.msky130_fd_pr__nfet_01v8_lvt[id][end])) - ig_na
      echo "ig_{$t}c_na = $&ig_na"
      echo "ir_{$t}c_na = $&ir_na"
      echo "ic_{$t}c_na = $&ic_na"
      echo "icv_{$t}c_na = $&icv_na"
      echo "is_{$t}c_na = $&is_na"
      echo "ib_{$t}c_na = $&ib_na"
      * headroom of every current source of the reference: V_DS less V_DSAT,
      * on the top device of each stack
      let hr = 1
      foreach dev xvcm.xmnq xvcm.xmnqb xvcm.xmnra xvcm.xmsuba xbias.xmnx xvcm.xmnc xbias.xmn3a xvcm.xmia
        let m = @m.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds][end] - @m.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat][end]
        if m lt hr
          let hr = m
        end
      end
      foreach dev xvcm.xmg xvcm.xmgo
        let m = abs(@m.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds][end]) - abs(@m.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat][end])
        if m lt hr
          let hr = m
        end
      end
      let hr_mv = 1000*hr
      echo "headroom_{$t}c_mv = $&hr_mv"
    end
  end
end
let vfb_slope_mv = $vfb_0 - $vfb_70
let w1_offset_mv = max(abs($w1_off_0), abs($w1_off_70))
echo "vfb_slope_mv = $&vfb_slope_mv"
echo "w1_offset_mv = $&w1_offset_mv"
.endc
.end
