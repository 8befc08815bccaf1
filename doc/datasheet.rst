.. ----------------------------------------------------------------------------
.. datasheet.rst  NIPAF anti-alias filter datasheet
.. ----------------------------------------------------------------------------

NIPAF fourth-order Butterworth Gm-C low-pass
============================================

1. Description
--------------

NIPAF is a hard-macro anti-alias filter for a hearing-aid SoC on SKY130. It is
a fourth-order Butterworth Gm-C low-pass with a 10 kHz cutoff that runs from
the 0.81 V to 0.99 V supply it shares with the DSP, over 0 C to 70 C. Two
cascaded biquads, the low-Q section first, are built from one bulk-driven
pseudo-differential unit on pfet_01v8_lvt in weak inversion. The cutoff is
held without trim by a fixed-transconductance bias. A 1x and a 2x replica of
the unit's input device, with the 2x well I_S R_B above the 1x well, force the
replica's bulk transconductance to ln 2 / R_B (scaled by the string's share
of the loop current) against res_high_po. Every unit runs at the replica's
well voltage and drain voltage. Its gate line takes back a copy of a current
that falls with temperature, so the units run a few per cent below the
replica's current density at 0 C and slightly above it at 70 C, which holds
the cutoff over temperature (section 3.1). The well voltage V_FB below
VDDA is the loop's well step plus a complementary part from the kit's
vertical PNP, so it falls slightly from 0 C to 70 C instead of rising
(section 3.1).

::

           VDD ──┤header├── VDDA (switched rail)               PD ──► nipaf_pd
                                                                 (header, kills, clamps)
  INP ─10k─┐   ┌────────────┐      ┌────────────┐
           ├──►│ nipaf_bq1  │─────►│ nipaf_bq2  │──┬──► OUTP (2 pF)
  INN ─10k─┘   │ Q 0.541    │      │ Q 1.306    │  └──► OUTN (2 pF)
               └──▲──────▲──┘      └──▲──────▲──┘
                  │ CMFB ×2│          │ CMFB ×2│      one CMFB per node pair
  nipaf_bias ── VBP (diode copy of the fixed-gmb loop) ── gates of every unit
  nipaf_vcm  ── VCM = VDDA − V_FB ── CMFB reference and VCM pin

NIPAF has no logic, so no logic bench or digital flow exists for it. PD acts
on the analog blocks directly.

Figures tagged extracted come from ngspice runs of the transistor netlist in
which both biquads are Magic's extraction of their drawn layout, with
parallel fingers merged, and the other blocks are schematic (junction areas
and estimated wire loads). Unless a figure names another run, it comes from
the run ``signoff run signoff/nipaf.toml`` whose revision the table of
section 3 names. That run's last line read SIGNOFF PASS.

The blocks are hand-written SPICE subcircuits. Their currents at tt are
listed below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Current at tt
   * - nipaf_bias
     - fixed-gmb loop (1x and 2x replicas, drain cascodes, current
       comparator at half the loop current, start-up, overcurrent release),
       the diode that drives the unit gate line VBP from a 1.17 I sink, and
       the well string whose top part carries the complementary current
     - 4.0 uA with nipaf_vcm
   * - nipaf_vcm
     - the complementary current (PNP, well diode, R_C), its copy into VBP,
       and VCM = VDDA - V_FB from a string that copies the bias string at
       twice its current
     - included above
   * - nipaf_gm
     - unit transconductor, W/L 100/8 input pair, lvt NMOS loads W/L 2/16
     - 1.16 uA at size 1
   * - nipaf_cmfb
     - bulk-sensing CMFB with degenerated sense and reference pairs and a
       degenerated W/L 12/12 mirror, one per node pair
     - about 2 uA (sum of its branch currents at the operating point)
   * - nipaf_bq1, nipaf_bq2
     - biquads, Q 0.541 and 1.306, MIM integrating capacitors; nipaf_bq1
       is drawn (section 8)
     -
   * - nipaf_pd
     - header, PD inverter, kills, clamps and the clamp release
     - leakage, and the release's bias
   * - nipaf_core, nipaf
     - the blocks with their loop-break pins, and the macro that joins them
     - 26.4 uA in all (23.8 uW at 0.9 V, power bench)

2. Pins and interface requirements
----------------------------------

The macro has eight pins.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD
     - supply
     - 0.81 V to 0.99 V
     - shared with the DSP, carries its ripple
   * - VSS
     - ground
     - 0 V
     -
   * - INP, INN
     - input
     - VCM +/-50 mV each side
     - full scale 200 mVpp differential, driven through 10 kOhm per side
   * - OUTP, OUTN
     - output
     - VCM +/-50 mV each side; VDD in power-down
     - for 2 pF each (the ADC sampling stage)
   * - VCM
     - output
     - VDDA - V_FB (0.71 V at tt); VDD in power-down
     - input common-mode reference for the driving stage, gate load only
   * - PD
     - input
     - CMOS, 0 or VDD
     - high powers the macro down

The stage that drives INP and INN and the stage that loads OUTP and OUTN must
meet the requirements below.

.. list-table::
   :header-rows: 1

   * - Item
     - Requirement
   * - Source impedance
     - 10 kOhm per side between the driving stage and INP, INN
   * - Input common mode
     - The driving stage's output common mode must follow VCM through a loop
       of at least 10 kHz bandwidth. The supply ripple that VCM carries must
       reach both inputs alike, or the PSRR of section 3 is not reached.
   * - Inputs in power-down
     - held at or above the active VCM level, or released (high impedance).
       A driver output at 0 V forward-biases the input wells and draws tens
       of microamperes.
   * - Load
     - 2 pF per output to VSS
   * - PD levels
     - CMOS levels from the VDD domain. PD at 0 V runs the macro, PD at VDD
       powers it down. The benches drive PD with a 10 ns edge.

In the benches an ideal buffer stands for the driving stage, outside the
macro, and the 10 kOhm resistors follow it. The power-down bench holds the
inputs at the active VCM level, as a driver that stays on would. A second
power-down bench releases them.

3. Electrical characteristics
-----------------------------

The table below gives every row of the sign-off, binding rows first, then the
rows that the project adds, then the stretch rows. Every row runs at three
corners: tt (0.9 V, 27 C), slow (ss, 0.81 V, 0 C, resistors and capacitors
high) and fast (ff, 0.99 V, 70 C, resistors and capacitors low), unless its
specification names fewer. The psrr, thd and ripple rows run 30 fixed-seed
mismatch samples per corner. The forward-bias row runs 30 samples per corner
at 70 C on each corner's models at 0.81 V and at 0.99 V. The typical value is
the tt figure, or the mean of the tt samples where the row has them. The worst
value is the one with the least margin to the limit over every corner,
supply, temperature and sample, and the place where it occurs follows it. A
row is open when it is missed or not yet measured and stands on the
sign-off's list of open items. Stretch rows are printed and gate nothing. The
tag says where the figure comes from: extracted for a run whose netlist holds
the extraction of the drawn biquads (read from each run's netlist), model for
the state-space model's bench. Both biquads are simulated from Magic's
extraction with their parallel fingers merged (section 8.2).

.. include:: characteristics.rst

The table above was generated from the sign-off run inside ``.ci/run`` on a
clean clone of commit 85a9fc0, which read SIGNOFF PASS. Revision 2b08968
added the gate line's copy of I_G to nipaf_vcm (section 3.1), which draws
new mismatch dice for every device after it in the netlist (NIPAF
architecture, section 12.1), and raised V_FB by 0.5 mV. Against the run of
7c9b949 the cutoff moved from 8.14 kHz to 7.76 kHz at slow, 9.66 kHz to
9.52 kHz at tt and 11.55 kHz to 11.76 kHz at fast. The worst THD moved from
-40.68 dB to -40.81 dB (fast, sample 25), the worst forward bias from 192.8 mV to
193.2 mV, and the worst PSRR stayed at 48.3 dB (slow, now sample 16).
The thd row is met at the three corners above only: at 70 C with the
passives high THD fails -40 dB (section 9).

3.1 Reference
~~~~~~~~~~~~~

V_FB, the drop from VDDA to VCM, is every unit's well forward bias and its
source-drain voltage. It is the loop's well step dV (about 130 mV, rising
about 0.2 mV/K) plus R_X (I_S + I_C), where I_C is a copy of I_R. I_R is the
current of a vertical PNP's V_EB less a well diode's V_SW across R_C (I_G),
less a copy of the loop current, so it falls to about a third from 0 C to
70 C and cancels the rise of dV. VCM comes from a string that copies the
bias string at twice its current and takes the same copy of I_R, so it
follows the replica well W1 at every temperature.

The units' gate line VBP is set by a diode copy of the replica whose sink is
1.17 I. A copy of I_G returns 1.04 I_G into VBP, so the diode, and every
unit with it, carries 1.17 I less 1.04 I_G. I_G falls by about a quarter
from 0 C to 70 C while I rises, so the units run 4 % to 6 % below the
replica's current density at 0 C and 1 % to 3 % above it at 70 C. At the
replica's density the units' gmb fell 4.9 % over that range, through R_B's
temperature coefficient and the replica's departure from weak inversion,
and the cutoff fell 8 %. With the copy the cutoff falls 2.5 % on the slow
corner's process and passives and 4.1 % on the fast corner's (ac bench,
0.99 V for fast and 0.81 V for slow, design notes 2.16).

The table below gives the
bias bench at each corner's process and passives, each point at the end of
a supply ramp (schematic nipaf_bias and nipaf_vcm, bias bench of the
sign-off run inside ``.ci/run`` on a clean clone of commit 85a9fc0).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - V_FB at 0 C / 27 C / 70 C, 0.81 V (mV)
     - 188.7 / 186.7 / 184.3
     - 187.4 / 185.0 / 182.2
     - 190.9 / 189.4 / 187.9
   * - V_FB at 0 C / 27 C / 70 C, 0.99 V (mV)
     - 190.5 / 188.0 / 185.1
     - 189.3 / 186.4 / 183.1
     - 192.5 / 190.6 / 188.7
   * - V_FB at 0 C less V_FB at 70 C, corner supply (mV)
     - 5.0
     - 5.2
     - 3.9
   * - W1 less VCM at 0 C / 70 C (mV)
     - -0.24 / 0.12
     - -0.36 / 0.05
     - -0.00 / 0.32
   * - V_EB at 0 C / 70 C (mV)
     - 706 / 576
     - 707 / 581
     - 703 / 571
   * - I_G, I_R, I_C at 0 C (nA)
     - 131, 51, 195
     - 121, 48, 182
     - 146, 54, 209
   * - I_G, I_R, I_C at 70 C (nA)
     - 100, 15, 57
     - 92, 16, 61
     - 111, 13, 51
   * - PNP base current at 0 C / 70 C (nA)
     - 28 / 27
     - 21 / 23
     - 35 / 33
   * - Least V_DS less V_DSAT of the reference's current sources at 0 C (mV)
     - 148
     - 58
     - 240
   * - Bias and reference supply current (uA)
     - 4.01
     - 3.54
     - 4.73

Before this reference, V_FB rose from 0 C to 70 C by 14.1 mV (tt), 12.1 mV
(slow) and 16.8 mV (fast) in the same bench on the landed netlists
(operating points at 0 C and 70 C), so the junction row at 70 C and the
distortion at 0 C sat at the two ends of one slope. Over 30 mismatch samples
at fast the junction bench gives a V_FB sigma of 2.0 mV in the whole filter,
against 3.7 mV with single devices in the loop's mirrors (design notes 5.6).
The bias and reference blocks draw 4.01 uA at tt in this bench. That is
about 0.9 uA more than on revision 47752fb for the reference (bias bench
figures of the two revisions) and 0.11 uA for the gate line's copy of I_G,
which together use up the 1 uA budget of the architecture's revision 4
(section 11). Most of it is the PNP's emitter current and the complementary
current in R_X. The figure below shows V_FB and the
replica well against temperature.

.. figure:: vfb_temperature.png

   V_FB (solid) and VDDA - W1 (dashed) at 0 C, 27 C and 70 C at each
   corner's process, passives and supply, from the bias bench runs
   ``signoff sim signoff/nipaf.toml bias --corner C`` on the netlists of
   this revision (tag schematic), drawn by scripts/plots.py.

4. Crossings
------------

Each block's shortest bench was run once, without mismatch, at six
crossings of the specification's ranges by ``make crossings`` on revision
2b08968. The Crossings record holds every figure printed in that run. The
last two crossings part temperature from the corner, where the
complementary current is largest.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
   * - ss_hot
     - ss, 0.81 V, 70 C, passives typical
   * - ff_hot_low_supply
     - ff, 0.81 V, 70 C, passives typical
   * - ss_cold_passives_low
     - ss, 0.81 V, 0 C, res_high_po and MIM low
   * - ff_hot_passives_high
     - ff, 0.99 V, 70 C, res_high_po and MIM high
   * - tt_cold
     - tt, 0.9 V, 0 C, passives typical
   * - ff_cold_passives_low
     - ff, 0.99 V, 0 C, res_high_po and MIM low

The figures that rows of the specification read are given below. The ac,
junction and stability benches run the whole filter with both biquads
extracted (tag extracted). The bias and pd_block benches run their own
block's schematic (tag schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_hot
     - ff_hot_low_supply
     - ss_cold_passives_low
     - ff_hot_passives_high
     - tt_cold
     - ff_cold_passives_low
     - Tag
   * - Cutoff (kHz)
     - 7.5 to 12.5
     - 9.54
     - 9.01
     - 12.91, missed
     - 7.21, missed
     - 9.57
     - 12.26
     - extracted
   * - Response error (dB)
     - 1.0
     - 0.48
     - 0.72
     - 0.45
     - 0.79
     - 0.33
     - 0.40
     - extracted
   * - Forward bias, nominal (mV)
     - 200
     - 183.6
     - 185.2
     - 189.9
     - 184.4
     - 189.9
     - 192.5
     - extracted
   * - Least phase margin (deg)
     - 45 min
     - 62.1
     - 59.2
     - 66.4
     - 62.1
     - 61.4
     - 58.1
     - extracted
   * - V_FB at 0 C less at 70 C (mV)
     - 0 to 15
     - 4.8
     - 3.6
     - 4.1
     - 5.1
     - 5.0
     - 3.9
     - schematic
   * - W1 less VCM, largest at 0 C and 70 C (mV)
     - 2
     - 0.24
     - 0.21
     - 0.40
     - 0.36
     - 0.24
     - 0.32
     - schematic
   * - Header drop (mV)
     -
     - 2.0
     - 1.2
     - 12.3
     - 0.4
     - 2.1
     - 0.7
     - schematic

The cutoff leaves the window at the two crossings whose passives are pushed
against the process, ss with the passives low at 0 C and ff with the
passives high at 70 C. The cutoff scales as ln 2 / (R_B C) with R_B of
res_high_po and C of MIM, and the kit's res_high_po spread (1.336 to 1)
times the MIM spread (1.26 to 1) is wider than the window (1.667 to 1), so
no centring holds both ends without trim. Both cases are listed as open.
Every corner with its own passives lies inside the window, from 7.56 kHz
(ss, 0.81 V, 70 C, passives high) to 12.26 kHz (ff, 0.99 V, 0 C, passives
low), because the units' gate line holds the cutoff over temperature
(section 3.1).

The response error stays within the 1.0 dB of the response row at every
crossing. It is largest, 0.79 dB, at ff, 0.99 V, 70 C with high passives.
signoff sim judges every row at the crossing it is given, so the record
marks the response_tt row (0.5 dB, held at tt only) as missed at
ff_hot_low_supply and ff_hot_passives_high; that row is not a limit at
those crossings.

The bias bench ends a supply ramp at each temperature, so it gives the
loop's working state at every crossing, ff_hot_passives_high included
(design notes, section 2.13).

5. The model and its agreement
------------------------------

5.1 Equations
~~~~~~~~~~~~~

The state-space model (model/nipaf_model.py) writes the nodal equations of
the filter per side, E dz/dt = -G z + B u. The state z holds the voltage of
each side of the five node pairs (the inputs, A1, B1, A2 and the outputs) and
one state per CMFB, the sensed common mode after its pole. Each unit of size
s is the pseudo-differential two-port of its cell: the device on the P output
has its well on the N input, so it draws s gm v(IN) from its output and s
g_out v(OUT), and loads its well with s g_well and s C_well and its drain with
s C_out. Each CMFB returns g_cm x into both sides of its pair, with
dx/dt = w_p (v_c - x), and loads the pair with its sense wells. The source
resistors (10 kOhm per side) tie the inputs to the driving stage. The
differential and common-mode state equations are the projections of these
onto v_P = -v_N and v_P = v_N, which the symmetric circuit keeps separate.
Each biquad then has w0 = gm sqrt(2/(C_A C_B)) and Q = sqrt(2 C_B/C_A), with
the finite node gain and every parasitic included in the numerics.

5.2 Parameters
~~~~~~~~~~~~~~

The model bench (``model``) builds the model at each corner from block benches
run at that corner through the sign-off's header and netlists. The table
below lists where each parameter comes from.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
   * - gm, g_out, g_well, C_well, C_out
     - unit bench (a size-1 unit at the filter's operating point, with the
       real bias, VCM and a CMFB on a held pair)
   * - Noise current density
     - unit bench, .noise from 100 Hz to 10 kHz, interpolated in log-log
   * - Supply current, VCM ripple and the loads' current per volt of VCN
     - unit bench, 1 kHz, with the wells and held outputs following VCM
   * - Mismatch
     - unit bench at 30 fixed seeds of the kit's mismatch models: the
       differential output current per volt of supply (with VCN held), per
       volt of VCN and per volt of common mode on both wells, each at
       1 kHz, and at the operating point (the offset)
   * - g_cm, f_p, sense well capacitance
     - cmfb bench, for the node A and node B CMFB with the loads of their
       nodes
   * - Large-signal characteristic
     - unit_sweep bench, the net current of one side against its well
       excursion (+/-150 mV) and its output excursion (+/-100 mV)
   * - Node capacitances
     - the netlist that is simulated: Magic's extraction of nipaf_bq1 and
       nipaf_bq2 with their parallel fingers merged, the top-level wiring
       estimates and the 2 pF loads; each MIM size is evaluated by the
       kit's own device at the corner

The offsets therefore come from the mismatch samples of the unit bench, not
from the kit's mismatch coefficients. Each unit's mismatch is taken as its
own, with a variance in proportion to its size. The PMOS clamp drains of
nipaf_pd (about 10 fF a node) are in no bench and are left out.

For the supply rejection the common-mode equations are solved at 1 kHz with
1 V on the supply. VCM and the driving stage follow it (the stage through
its 10 kHz loop), every unit's currents are taken about an operating point
that follows VCM, and each CMFB moves VCN so that the loads carry its
current. Each unit then adds a differential current made of three parts,
sample by sample: its own supply current, the load mismatch times the VCN
ripple of its node, and the pair mismatch times its wells' common-mode error
against VCM. The last part dominates at the input unit, whose wells lag VCM
through the driving stage's loop.

5.3 Distortion and dynamic range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

For the THD the model replaces each unit's linear current by the swept
characteristic of the unit_sweep bench, scaled by the unit's size and taken
through a bicubic spline in well and output excursion. Both the bulk term (the
curvature of the drain current against the well) and the drain term (against
V_SD) are in it. The nonlinear equations are integrated in time for four
periods of a 1 kHz differential tone, with the inputs following the source
and each CMFB acting without its pole, and the THD is taken over the last two
periods. The largest output meeting -40 dB THD is found by a bounded search
(at most 14 tones), which stays inside the swept range. The dynamic range is
that amplitude in rms over the model's integrated noise.

5.4 Agreement
~~~~~~~~~~~~~

The table below compares the model with the transistor benches at each
corner. The cutoff comes from the model bench's own ac run of the filter,
the transistor noise from the noise bench and the transistor PSRR and THD
from the 30 mismatch samples of the psrr and thd benches, all from the run
``signoff run signoff/nipaf.toml`` inside ``.ci/run`` on a clean clone of
commit 85a9fc0. The model's PSRR is
given as the rms over mismatch and as the worst of 30 expected from it
(sqrt(ln 30) times the rms, for a Rayleigh magnitude).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Cutoff, model / transistors (kHz)
     - 9.535 / 9.524
     - 7.705 / 7.756
     - 11.965 / 11.758
   * - Cutoff error (model_cutoff row, 3 % max)
     - 0.12 %
     - -0.65 %
     - 1.77 %
   * - Model sections, f0 (kHz) and Q
     - 9.61, 0.544 and 9.50, 1.295
     - 7.77, 0.540 and 7.62, 1.312
     - 12.24, 0.542 and 12.20, 1.253
   * - Shape error against a Butterworth, model / transistors (dB)
     - 0.09 / 0.20
     - 0.19 / 0.25
     - 0.47 / 0.57
   * - Noise, 100 Hz to 10 kHz, model / transistors (uVrms)
     - 72.4 / 74.1
     - 71.9 / 73.3
     - 68.7 / 70.5
   * - PSRR rms over samples, model / transistors (dB)
     - 63.1 / 60.4
     - 61.0 / 55.5
     - 65.2 / 62.7
   * - PSRR worst of 30, model expected / transistors (dB)
     - 57.8 / 52.4
     - 55.7 / 48.3
     - 59.9 / 54.7
   * - THD at 200 mVpp, model / transistors mean of 30 (dB)
     - -44.8 / -44.4
     - -44.3 / -43.4
     - -43.0 / -41.9
   * - Largest output at -40 dB THD, model (mVpp)
     - 255
     - 251
     - 233
   * - Dynamic range, model (dB, stretch row 58 dB min)
     - 61.9
     - 61.8
     - 61.6

The transistors' PSRR rms is the power mean of the 30 samples' ripple
gains. The model's cutoff lies within 0.65 % below and 1.77 % above the
transistors'. Its noise is within 3 % of the noise bench's. Its PSRR rms over
mismatch lies 2.5 dB to 5.5 dB above the transistors' rms (2.7 dB at tt,
5.5 dB at slow, 2.5 dB at fast), and the worst of 30 samples on the
transistors lies 5.2 dB to 7.4 dB below the value that the model's rms
leads one to expect, so the model's supply rejection is optimistic on this
revision. The model's THD at 200 mVpp is within 1.1 dB of the mean of the
transistor samples and lower than it at every corner. It has no mismatch, so
the worst sample (-40.8 dB at fast) lies beyond it. The model also
predicts a differential output offset of 5.8 mV rms at tt from the units'
mismatch, for which the specification gives no limit.

``make model CORNER=tt`` runs the model bench at one corner and draws its
curves into build/model/tt/.

6. Typical curves
-----------------

The curves are drawn by ``make datasheet`` from the runs of the sign-off, and
each picture's metadata names that run and the figure's tag. Figure 1 shows
the differential response at the three corners against an ideal 10 kHz
Butterworth, with the ac bench's transistor curves solid and the model
bench's curves dashed.

.. figure:: ac_response.png

   Differential response, tt, slow and fast, from the run ``signoff run
   signoff/nipaf.toml``. Solid curves are tagged extracted (ac bench),
   dashed curves model (model bench).

Figure 2 shows the differential output noise density. Below about 2 kHz it is
set by the flicker noise of the NMOS loads.

.. figure:: noise_density.png

   Differential output noise density, from the run ``signoff run
   signoff/nipaf.toml`` (tag extracted, .noise).

Figure 3 shows the output spectrum with a 1 kHz tone at 200 mVpp. The third
harmonic sets the THD.

.. figure:: thd_spectrum.png

   Output spectrum at 200 mVpp differential, 1 kHz, first of the 30
   mismatch samples, from the run ``signoff run signoff/nipaf.toml`` (tag
   extracted, transient).

7. Power-down and wake-up
-------------------------

PD high turns the header off, disables the start-up branch, pulls the CMFB
outputs and the bias mirror gate to VSS and the unit gate line and VCM to
VDD, and clamps every integrating node and both outputs to VDD. VDDA then
has no DC path to VSS. The PNP's base node rises to VDDA and the reference
draws nothing. The power-down current is 85.2 nA at fast, 0.99 V, 70 C
(section 3).

When PD falls, the bias loop starts first. The start-up kick pulls the
loop node down and opens the replicas' cascodes, and it lets go once one
VNB unit outweighs its pull-up. The node clamps, the output clamps and the
VCM pull-up are released only when the unit gate line VBP has come within
about 40 mV of its working level, so that VBP's fall does not pull the
wells into forward bias. The well diode of the reference hangs on the loop
node VBL, so the complementary current is up before the release. The
clamps release 99 us (tt), 281 us (slow) and 35 us (fast) after PD falls,
and 67 us to 83 us at ff, 0.99 V with the passives high (wake bench,
``signoff sim`` on the netlists of 2b08968). Figure 4 shows the wake-up at
the three corners.

The filter wakes within the wake-up rows at the three corners, at ff,
0.99 V with the passives high from 0 C to 70 C, both from power-down and
after a power-up in which the supply ramps from 0 V over 1 ms with PD high
and PD falls at its end, and at ss, 70 C with the passives high at both
supply ends. At ff, 0.99 V the kick's pull-up is strongest against the loop
current, and there the kick once held the loop in a low-current state. At
ss, 70 C with the passives high the same kick once delayed the loop, and
VCM was still settling in the window (design notes, sections 2.15 and
2.16). The table below gives the worst figures of the CI run of 85a9fc0
(configurations nipaf, nipaf_ff_passives_high and nipaf_ss_passives_high,
both biquads extracted).

.. list-table::
   :header-rows: 1

   * - Case
     - Amplitude error
     - Common-mode error
     - Settled tone
   * - From power-down, tt, slow and fast
     - 0.002 dB (slow)
     - 1.59 mV (slow)
     - not a row
   * - From power-down, ff, 0.99 V, passives high, 0 C to 70 C
     - 0.0001 dB (70 C)
     - 1.60 mV (0 C)
     - 98.2 mV (70 C)
   * - After a power-up with PD high, the same corners
     - 0.0003 dB (0 C)
     - 1.60 mV (0 C)
     - 98.2 mV (70 C)
   * - From power-down, ss, 0.81 V and 0.99 V, 70 C, passives high
     - 0.002 dB (0.81 V)
     - 1.29 mV (0.99 V)
     - 98.9 mV (0.81 V)

The limits are 0.5 dB and 10 mV in the window from 0.4 ms to 1.4 ms after
PD falls, and 89 mV of settled tone for 100 mV peak at the input. The
power-up bench also woke the filter at tt, slow and fast (1.42 mV, 2.25 mV
and 1.06 mV of common-mode error), and both benches at ff, 0.99 V, 0 C with
the passives low (1.50 mV), in ``signoff sim`` runs, nominal, on the
netlists of 2b08968. No other crossing of process, supply, temperature and
passives was run with these benches on this revision.

.. figure:: wakeup.png

   Wake-up with a 1 kHz tone at 200 mVpp differential, tt, slow and fast,
   from the run ``signoff run signoff/nipaf.toml`` (tag extracted, wake
   bench, transient). PD falls at 0 ms. The grey band is the window of the
   wake-up rows, and the green band is the 10 mV common-mode limit about the
   settled level.

8. Layout
---------

Both biquads are drawn by one gdstk script (``make layout``), which takes
each cell's unit sizes, CMFB sizes and capacitor counts from one table and
shares the device rows, contact strips and capacitor array between them.
``signoff run signoff/nipaf_bq1.toml`` and ``signoff run
signoff/nipaf_bq2.toml`` check each cell: zero DRC errors in Magic's full
rules and in the KLayout deck, an LVS match in netgen, the section's natural
frequency on the extracted netlist and the planted layout fault caught. Every
bench of the whole filter simulates both cells from Magic's extraction, with
each set of parallel fingers merged into one device (section 8.2). Figures 5
and 6 show the cells.

.. figure:: layout_bq1.png

   nipaf_bq1 as drawn, 799.1 um x 433.1 um (drawn layout, from
   ``make layout-png``). The capacitor array is on the left, the device rows
   on the right.

.. figure:: layout_bq2.png

   nipaf_bq2 as drawn, 701.9 um x 433.1 um (drawn layout, from
   ``make layout-png``).

The table below gives the size of each cell.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
     - Capacitor array
     - Wiring capacitance
   * - nipaf_bq1
     - 799.1 um x 433.1 um
     - 0.346 mm2
     - 16 x 16 units, 188 active
     - 12.5 pF
   * - nipaf_bq2
     - 701.9 um x 433.1 um
     - 0.304 mm2
     - 16 x 12 units, 134 active
     - 11.4 pF

8.1 Matching
~~~~~~~~~~~~

Both cells use the arrangements below.

.. list-table::
   :header-rows: 1

   * - Devices
     - Arrangement
   * - Input pair of each unit
     - A/2 B A/2, each device in its own well (the wells are the inputs),
       a dummy finger at each end of the row
   * - Unit loads
     - each pair placed around its shared source
   * - CMFB sense devices
     - wells P, N, N, P in common centroid, dummies at the row ends
   * - CMFB reference devices
     - one row in the VCM well, dummies at the row ends
   * - CMFB mirror
     - ABBA, followed by the two-device VCN diode
   * - Degeneration and mirror resistors
     - res_high_po stripes 0.35 um wide side by side, the two sides'
       stripes interleaved, the mirror resistors as chains of five
       segments
   * - Integrating capacitors
     - 22.50 um cap_mim_m3_1 units in pairs of the two sides, ranked along
       diagonals (each row shifted by three pair slots), with a ring of
       dummies whose plates are both on VSS. The floating units of a node
       come in pairs of opposite plate order, so the two floating halves
       swap plates evenly.

The unit counts per side are given below. Node A of nipaf_bq1 holds most of
its capacitance, because its Q of 0.541 needs C_A well above 2 C_B.

.. list-table::
   :header-rows: 1

   * - Cell, node
     - Units per floating half
     - Grounded units per side
     - Rows of the array
   * - nipaf_bq1, A
     - 27
     - 55
     - 6 above and 6 below node B
   * - nipaf_bq1, B
     - 3
     - 9
     - the 2 middle rows
   * - nipaf_bq2, A
     - 10
     - 20
     - 3 above and 3 below node B
   * - nipaf_bq2, B
     - 11
     - 26
     - the 8 middle rows

nipaf_bq2 has the larger capacitance ratio (Q 1.306 needs
2 C_B / C_A = 1.7 before the node gain is counted), so its node B, with 48
unit capacitances per side against 40 at node A (a floating unit counts
twice), takes the middle eight rows and node A is split into three rows
above and three below. Each node's centroid then lies within 7.6 um of the
array's centre, against a row pitch of 26.7 um. Node B's three empty pair
slots fall in its top row, which puts its centroid 7.6 um below the centre.

The schematics of both cells follow the drawing device for device. Each MIM
unit, resistor segment and finger group is an instance of its own. The
capacitors are centred on the netlist with both biquads extracted by Magic,
which counts part of the met4-over-met3 coupling a second time, so the cutoff
of silicon is expected to lie somewhat above the extracted figures (section
9).

8.2 Reduced extraction
~~~~~~~~~~~~~~~~~~~~~~

Magic extracts one MOSFET per drawn finger (328 devices in nipaf_bq1), and
each device costs the simulator about as much as the schematic's whole
finger group. ``make layout`` therefore extracts each drawn cell from the GDS
just written and merges every set of parallel fingers (same nets and
orientation, L and finger width) into one device with W summed and nf the
finger count, keeping every capacitor. Fingers of opposite orientation stay in
separate devices, because a set merged across both orientations stalled the
simulator at the wake-up (design notes, section 8.4). The benches simulate that netlist. It is remade on every
build and never committed.

9. Known limits
---------------

The items below are missed, open or carry a small margin on this revision.

.. list-table::
   :header-rows: 1

   * - Item
     - Status
   * - Well forward bias at 70 C with mismatch
     - Met with 6.8 mV of margin: 193.2 mV worst of 180 runs at fast,
       0.81 V, 70 C, sample 24, against 200 mV (2 of 180 runs within 7 mV
       of the limit).
   * - THD at fast
     - -40.81 dB worst of 30 samples at fast (sample 25), against -40 dB,
       the only run of 90 within 1 dB of the limit. The next two samples at
       fast lie at -41.32 dB and -41.36 dB. Each added device or drawn cell
       draws new mismatch dice, so this margin can move by about 1 dB with
       the next change.
   * - THD at 70 C with the passives high
     - Fails -40 dB at 0.81 V on ss, tt and ff, and at ff, 0.99 V. The
       worst of 30 samples is -38.89 dB at ss (21 samples over -40 dB),
       -38.37 dB at tt (28), -37.85 dB at ff (30) and -38.31 dB at ff,
       0.99 V (28), each at sample 25 (``signoff sim`` of the thd bench on
       revision a3680ea). The nominal figure at ff, 0.99 V is -39.58 dB
       with the merged netlist (design notes, section 8.4). No row at 70 C
       is built, so the sign-off does not judge this range; the miss stands
       on its list of open items.
   * - Ripple rejection with both biquads extracted
     - 40.8 dB worst (fast, sample 30, CI run of 85a9fc0), against
       53.2 dB with only nipaf_bq1 extracted (run of 391cf71). The cause
       was not analysed. The row is a stretch row, and 30 dB is met.
   * - Cost of the sign-off
     - 338 R of CPU time (R = 12.27 s, 69.0 minutes) against the 300 R that
       NIPAF architecture, section 12.1, sets, because most slow ripple runs
       still stall in the wake-up (design notes, section 8.5). The
       clean-clone run of 85a9fc0 took 950 s on 8 cores.
   * - Release of the start-up kick
     - At ff, 0.99 V with the passives high the kick's pull-up carries 0.73
       to 0.80 of the current of the one VNB unit that releases it, so a
       pull-up about 1.3 times stronger would leave the kick partly on.
       With both pull-ups 1.5 times wider the filter still woke at 0 C and
       27 C (scratch runs of the wake bench, design notes, section 2.15).
   * - VCM sink node at the hold release
     - At slow, vcv in nipaf_vcm rises to 1.28 V for a few microseconds
       after the hold releases, forward-biasing a junction by about 0.47 V
       (design notes, section 8.6).
   * - Cutoff at the passive crossings
     - The cutoff misses at ss, 0.81 V, 0 C with low passives (12.91 kHz)
       and at ff, 0.99 V, 70 C with high passives (7.21 kHz), as section 4
       explains (make crossings on revision 2b08968). Both stand on the
       sign-off's list of open items.
   * - Cutoff at ss, 70 C with the passives high
     - Met by 59 Hz, 7559 Hz at 0.81 V against 7500 Hz (ac bench,
       nominal, CI run of 85a9fc0). A higher figure there needs more unit current at 70 C,
       which costs THD at 70 C with the passives high (about 0.13 dB for
       each per cent of cutoff, design notes 2.16).
   * - Cutoff in silicon
     - The capacitors are centred on the extracted netlist. Magic adds
       coupling from the met4 top-plate buses to the met3 bottom plates on
       top of the MIM model, although the top plate shields most of it in
       silicon. The silicon cutoff can therefore come out up to about
       1.5 % above the extracted figure.
   * - Inputs in power-down
     - A driving stage that pulls INP and INN to 0 V in power-down
       forward-biases the input wells (section 2).
   * - Model
     - The model has no mismatch in its THD and its common-mode equations
       carry each CMFB as one pole at its measured 3 dB point, so they are
       approximate above 100 kHz (design review, case SM2). Its supply
       rejection is a statistic over the unit bench's 30 samples, not a
       per-sample prediction.
