* nipaf_pd block testbench
* ----------------------------------------------------------------------------
* pd_block.sp  header drop, off-current and kill strength
* ----------------------------------------------------------------------------
.include ../cells/nipaf_pd.spice

* ----------------------------------------------------------------------------
* Node fixture
* ----------------------------------------------------------------------------
* Each node is tied through rkill or rclamp to a level given by its distance
* from the rail it is killed to (nfight for the VSS kills, pfight for VBP and
* VCM, cfight for the clamps), and carries its own capacitance. The defaults
* fight each kill with 1 uA and each clamp with 100 nA at the rail.
.subckt fixture VSS VDDA VBP VCM VNB VCNA1 VCNB1 VCNA2 VCNB2
+ A1P A1N B1P B1N A2P A2N OUTP OUTN
+ nfight=0.5 pfight=0.5 cfight=0.3 rkill=500k rclamp=3meg
vnlevel nlevel VSS   {nfight}
vplevel plevel VSS   {vdd-pfight}
vclevel clevel VSS   {vdd-cfight}

rvnb    VNB   nlevel {rkill}
rvcna1  VCNA1 nlevel {rkill}
rvcnb1  VCNB1 nlevel {rkill}
rvcna2  VCNA2 nlevel {rkill}
rvcnb2  VCNB2 nlevel {rkill}
rvbp    VBP   plevel {rkill}
rvcm    VCM   plevel {rkill}

ra1p    A1P   clevel {rclamp}
ra1n    A1N   clevel {rclamp}
rb1p    B1P   clevel {rclamp}
rb1n    B1N   clevel {rclamp}
ra2p    A2P   clevel {rclamp}
ra2n    A2N   clevel {rclamp}
routp   OUTP  clevel {rclamp}
routn   OUTN  clevel {rclamp}

cvbp    VBP   VDDA  40p
cvcm    VCM   VSS   20p
cvnb    VNB   VSS   1p
cvcna1  VCNA1 VSS   1p
cvcnb1  VCNB1 VSS   1p
cvcna2  VCNA2 VSS   1p
cvcnb2  VCNB2 VSS   1p
ca1p    A1P   VSS   100p
ca1n    A1N   VSS   100p
cb1p    B1P   VSS   100p
cb1n    B1N   VSS   100p
ca2p    A2P   VSS   100p
ca2n    A2N   VSS   100p
coutp   OUTP  VSS   4p
coutn   OUTN  VSS   4p
.ends fixture

* ----------------------------------------------------------------------------
* PD edges
* ----------------------------------------------------------------------------
vwake   pdw   0     pulse({vdd} 0 1u 10n 10n 1 2)
vsleep  pds   0     pulse(0 {vdd} 1u 10n 10n 1 2)

* ----------------------------------------------------------------------------
* Active: PD falls, VDDA carries 25 uA
* ----------------------------------------------------------------------------
* Every node is held at its active level through 100 kOhm. VNB sits at
* 0.4 V, near its working level, because at 0.6 V the clamp release reads
* the loop as unsettled and hunts.
vdda    vdd_a 0     {vdd}
xact    vdd_a 0 pdw pdb_a vdda_a vbp_a vcm_a vnb_a vcna1_a vcnb1_a vcna2_a vcnb2_a
+ a1p_a a1n_a b1p_a b1n_a a2p_a a2n_a outp_a outn_a nipaf_pd
xfa     0 vdda_a vbp_a vcm_a vnb_a vcna1_a vcnb1_a vcna2_a vcnb2_a
+ a1p_a a1n_a b1p_a b1n_a a2p_a a2n_a outp_a outn_a fixture
+ nfight=0.4 pfight=0.4 cfight=0.36 rkill=100k rclamp=100k
* VDDA floats until the header turns on, 1 GOhm defines it
cvdda_a vdda_a 0    100p
rvdda_a vdda_a 0    1e9
iload   vdda_a 0    pwl(0 0 2u 0 3u 25u)

* ----------------------------------------------------------------------------
* Active leakage of the released switches
* ----------------------------------------------------------------------------
* VDDA is held at VDD, so the header carries no current and the supply
* current is the off-leakage of the inverter, pull-ups and clamps, with the
* bias current of the clamp release. VBP and VNB come from diode copies of
* the bias loop's at 0.58 uA, on their own rail, so that the release sees
* the working levels at every corner.
vddr    vdd_r 0     {vdd}
xrun    vdd_r 0 pdw pdb_r vdd_r vbp_r vcm_r vnb_r vcna1_r vcnb1_r vcna2_r vcnb2_r
+ a1p_r a1n_r b1p_r b1n_r a2p_r a2n_r outp_r outn_r nipaf_pd
xfr     0 vdd_r vbp_r vcm_r vnb_r vcna1_r vcnb1_r vcna2_r vcnb2_r
+ a1p_r a1n_r b1p_r b1n_r a2p_r a2n_r outp_r outn_r fixture
+ nfight=0.4 pfight=0.4 cfight=0.36 rkill=1e12 rclamp=100k

vfixr   fix_r 0     {vdd}
vwellr  well_r 0    {vdd-0.18}
xdbp    vbp_r vbp_r fix_r well_r sky130_fd_pr__pfet_01v8_lvt w=100 l=8 nf=10
+ ad=50 as=50 pd=110 ps=110
ibp     vbp_r 0     0.58u
xdnb    vnb_r vnb_r 0 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=16
+ ad=8 as=8 pd=17 ps=17
inb     fix_r vnb_r 0.145u
vvcmr   vcml_r 0    {vdd-0.4}
rvcmr   vcm_r vcml_r 100k

* ----------------------------------------------------------------------------
* Power-down against 1 uA on each kill and 100 nA on each clamp
* ----------------------------------------------------------------------------
vddo    vdd_o 0     {vdd}
xoff    vdd_o 0 pds pdb_o vdda_o vbp_o vcm_o vnb_o vcna1_o vcnb1_o vcna2_o vcnb2_o
+ a1p_o a1n_o b1p_o b1n_o a2p_o a2n_o outp_o outn_o nipaf_pd
xfo     0 vdda_o vbp_o vcm_o vnb_o vcna1_o vcnb1_o vcna2_o vcnb2_o
+ a1p_o a1n_o b1p_o b1n_o a2p_o a2n_o outp_o outn_o fixture
vholdo  vdda_o 0    {vdd-0.05}

* ----------------------------------------------------------------------------
* Power-down leakage, VDDA held 50 mV below VDD
* ----------------------------------------------------------------------------
* The 1 TOhm ties only define the floating nodes at DC. The supply current
* includes the header's, with VDDA held.
vddp    vdd_p 0     {vdd}
xpd     vdd_p 0 pds pdb_p vdda_p vbp_p vcm_p vnb_p vcna1_p vcnb1_p vcna2_p vcnb2_p
+ a1p_p a1n_p b1p_p b1n_p a2p_p a2n_p outp_p outn_p nipaf_pd
xfp     0 vdda_p vbp_p vcm_p vnb_p vcna1_p vcnb1_p vcna2_p vcnb2_p
+ a1p_p a1n_p b1p_p b1n_p a2p_p a2n_p outp_p outn_p fixture
+ rkill=1e12 rclamp=1e12
vholdp  vdda_p 0    {vdd-0.05}

* ----------------------------------------------------------------------------
* Power-down leakage, VDDA discharged to 0 V after PD rises
* ----------------------------------------------------------------------------
vddz    vdd_z 0     {vdd}
xzero   vdd_z 0 pds pdb_z vdda_z vbp_z vcm_z vnb_z vcna1_z vcnb1_z vcna2_z vcnb2_z
+ a1p_z a1n_z b1p_z b1n_z a2p_z a2n_z outp_z outn_z nipaf_pd
xfz     0 vdda_z vbp_z vcm_z vnb_z vcna1_z vcnb1_z vcna2_z vcnb2_z
+ a1p_z a1n_z b1p_z b1n_z a2p_z a2n_z outp_z outn_z fixture
+ rkill=1e12 rclamp=1e12
vholdz  vdda_z 0    pwl(0 {vdd-0.05} 2u {vdd-0.05} 3u 0)

* Gear integration, because trapezoidal ringing leaves a pA alternation on
* the leakage currents at the slow corner.
.option method=gear

.control
set num_threads=1
save vdd_a vdda_a
+ vbp_o vcm_o vnb_o vcna1_o vcnb1_o vcna2_o vcnb2_o
+ a1p_o a1n_o b1p_o b1n_o a2p_o a2n_o outp_o outn_o
+ vddr#branch vddp#branch vholdp#branch vholdz#branch
tran 20n 200u

* ----------------------------------------------------------------------------
* Figures at the end of the run
* ----------------------------------------------------------------------------
* A transient that stops early leaves a short plot behind, so the figures
* are printed only when the last point is the stop time.
let last = length(time) - 1
if time[last] < 199.9e-6
  echo "error: transient ended early"
  quit 1
end

let supply = v(vdd_a)[last]
let header_drop_mv = 1000*(supply - v(vdda_a)[last])
let header_off_na = 1e9*vholdp#branch[last]
let header_off_0v_na = 1e9*vholdz#branch[last]
let ipd_block_na = -1e9*vddp#branch[last]

* worst rail error of every kill and clamp
let miss = vector(15)
let miss[0] = v(vnb_o)[last]
let miss[1] = v(vcna1_o)[last]
let miss[2] = v(vcnb1_o)[last]
let miss[3] = v(vcna2_o)[last]
let miss[4] = v(vcnb2_o)[last]
let miss[5] = supply - v(vbp_o)[last]
let miss[6] = supply - v(vcm_o)[last]
let miss[7] = supply - v(a1p_o)[last]
let miss[8] = supply - v(a1n_o)[last]
let miss[9] = supply - v(b1p_o)[last]
let miss[10] = supply - v(b1n_o)[last]
let miss[11] = supply - v(a2p_o)[last]
let miss[12] = supply - v(a2n_o)[last]
let miss[13] = supply - v(outp_o)[last]
let miss[14] = supply - v(outn_o)[last]
let kill_err_mv = 1000*vecmax(abs(miss))

let leak_active_na = -1e9*vddr#branch[last]

print header_drop_mv header_off_na header_off_0v_na ipd_block_na kill_err_mv leak_active_na
.endc

.end
