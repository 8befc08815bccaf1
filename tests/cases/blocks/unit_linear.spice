* ----------------------------------------------------------------------------
* unit_linear.spice  linear stand-in cells for the unit bench
* ----------------------------------------------------------------------------
* Every figure of the bench has a closed form on these cells. The constants
* below are the ones that the tests compute their answers from.
.param standin_gmb=3u standin_gsup_p=1.1u standin_gsup_n=1u standin_gcn=0.5u

.subckt nipaf_bias VDDA VSS PDB VBPO VBL VBP VNB VNR
ebp VBP VSS VDDA VSS 0.5556
enb VNB VSS VDDA VSS 0.3333
rbl VBL VSS 1meg
rnr VNR VSS 1meg
.ends nipaf_bias

.subckt nipaf_vcm VDDA VSS VNB VBL VCM VNR VBP
ecm VCM VSS VDDA VSS 0.8
.ends nipaf_vcm

.subckt nipaf_cmfb VDDA VSS OUTP OUTN VCM VBP VCN wref=88 wdiode=3.15
ecn VCN VSS VDDA VSS 0.3333
.ends nipaf_cmfb

* square-law device under the kit's device name, for the drain-current probe
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b w=1 l=1 nf=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__pfet_01v8_lvt d g s b plin w=1u l=1u
.model plin pmos level=1 vto=-0.2 kp=10u
.ends sky130_fd_pr__pfet_01v8_lvt

.subckt nipaf_gm VDDA VSS INP INN OUTP OUTN VBP VCN size=1

* drain-current probe, apart from the signal path
xm1a DRAIN VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt
xm1b DRAIN VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt
vdrain DRAIN VSS 0

* wells: 2 pF and 10 nS each
cwp INP VSS 2p
cwn INN VSS 2p
rwp INP VSS 100meg
rwn INN VSS 100meg

* well, supply and VCN terms of the output currents
gmn OUTN VSS INP VSS {standin_gmb}
gmp OUTP VSS INN VSS {standin_gmb}
gsn VSS OUTN VDDA VSS {standin_gsup_n}
gsp VSS OUTP VDDA VSS {standin_gsup_p}
gcn VSS OUTN VCN VSS {standin_gcn}
gcp VSS OUTP VCN VSS {standin_gcn}
csn OUTN VDDA 1p
csp OUTP VDDA 1p

* output conductance and noise: 5 MOhm each, and 200 kOhm in series with 80 pF
rgn OUTN VSS 5meg
rgp OUTP VSS 5meg
rnn OUTN NN 200k
cnn NN VSS 80p
rnp OUTP NP 200k
cnp NP VSS 80p

.ends nipaf_gm
