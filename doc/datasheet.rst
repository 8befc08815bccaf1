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
held without trim by a fixed-transconductance bias: a 1x and a 2x replica of
the unit's input device, with the 2x well I R_B above the 1x well, force the
replica's bulk transconductance to ln 2 / R_B against res_high_po. Every unit
runs at the replica's current density, well voltage and drain voltage.

All figures in this datasheet come from ngspice runs of the transistor
netlist in which the first biquad, nipaf_bq1, is Magic's extraction of its
drawn layout and the other blocks are schematic (junction areas and
estimated wire loads). Unless a figure names another run, it comes from the
run ``signoff run signoff/nipaf.toml`` of this revision's netlists, whose
last line reads SIGNOFF OPEN with this revision's list of open items. No figure comes from a model.

2. Pins
-------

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
     - full scale 200 mVpp differential, driven through 10 kOhm per side. In
       power-down the driving stage must hold them at or above the active VCM
       level, or release them (high impedance). A driver output at 0 V
       forward-biases the input wells and draws tens of microamperes.
   * - OUTP, OUTN
     - output
     - VCM +/-50 mV each side
     - for 2 pF each (the ADC sampling stage); held at VDD in power-down
   * - VCM
     - output
     - VDDA - V_FB (0.72 V at tt); VDD in power-down
     - input common-mode reference for the driving stage, gate load only.
       The driving stage's output common mode must follow VCM through a
       loop of at least 10 kHz bandwidth, because the supply ripple that
       VCM carries must reach both inputs alike (section 3).
   * - PD
     - input
     - CMOS, 0 or VDD
     - high powers the macro down

3. Electrical characteristics
-----------------------------

The table below gives each row of the specification at the three corners:
tt (0.9 V, 27 C), slow (ss, 0.81 V, 0 C, resistors and capacitors high) and
fast (ff, 0.99 V, 70 C, resistors and capacitors low). Rows with mismatch
give the worst of 30 fixed-seed samples per corner. The forward-bias row is
taken at 70 C on each corner's models at 0.81 V and 0.99 V, and gives the
worse of the two.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - slow
     - fast
     - Status
   * - Cutoff, -3 dB (kHz)
     - 7.5 to 12.5
     - 9.49
     - 8.24
     - 11.37
     - met
   * - Response error against Butterworth (dB)
     - 0.5 at tt, 1.0
     - 0.21
     - 0.34
     - 0.20
     - met
   * - PSRR, 1 kHz, 30 samples (dB)
     - 40 min
     - 52.8
     - 47.9
     - 55.9
     - met
   * - THD, 200 mVpp out, 1 kHz, 30 samples (dB)
     - -40 max
     - -41.3
     - -40.0
     - -42.6
     - met by 0.004 dB at slow
   * - Output noise, 100 Hz to 10 kHz (uVrms)
     - 120 max
     - 74.4
     - 72.3
     - 74.7
     - met
   * - Wake-up amplitude error (dB)
     - 0.5 max
     - 0.0000
     - 0.020
     - 0.0000
     - met
   * - Wake-up common-mode error (mV)
     - 10 max
     - 1.4
     - 5.1
     - 1.2
     - met
   * - Active power (uW)
     - 40 max
     - 22.3
     -
     -
     - met
   * - Power-down current (nA)
     - 100 max
     -
     -
     - 65.8
     - met
   * - Least phase margin (deg)
     - 45 min
     - 62.4
     - 67.4
     - 57.6
     - met
   * - Bias current after 10 ms ramp (nA)
     - 50 min, 1200 max
     - 577
     - 528
     - 677
     - met
   * - Bias current after release from VBL at VSS (nA)
     - 50 to 1200
     - 577
     - 528
     - 677
     - met (project row)
   * - Largest well forward bias at 70 C, 30 samples (mV)
     - 200 max
     - 203.7
     - 200.8
     - 209.3
     - missed, 50 of 180 runs over
   * - Power-down current, driver released (nA)
     - 100 max
     -
     -
     - 69.6
     - met (project row)
   * - Model cutoff against transistors (%)
     - 3 max
     -
     -
     -
     - model not built

The forward-bias row is open. Its spread comes from V_FB, whose sigma is
6.6 mV from the bias loop, and a lower V_FB costs distortion at the slow
corner (design notes, sections 5.3 to 5.5). The stretch row on 1 MHz square
ripple reads 54.7 dB worst of 30 samples (slow) against 30 dB. The
dynamic-range stretch row waits on the model.

4. Typical curves
-----------------

The curves are drawn by ``make datasheet`` (scripts/plots.py) from the runs
of the sign-off. Figure 1 shows the differential response at the three
corners against an ideal 10 kHz Butterworth.

.. figure:: ac_response.png

   Differential response, tt, slow and fast (extracted nipaf_bq1).

Figure 2 shows the differential output noise density. Below about 2 kHz it is
set by the flicker noise of the NMOS loads.

.. figure:: noise_density.png

   Differential output noise density (extracted nipaf_bq1, .noise).

Figure 3 shows the output spectrum with a 1 kHz tone at 200 mVpp. The third
harmonic sets the THD.

.. figure:: thd_spectrum.png

   Output spectrum at 200 mVpp differential, 1 kHz, first of the 30
   mismatch samples (extracted nipaf_bq1, transient).

5. Power-down and wake-up
-------------------------

PD high turns the header off, disables the start-up branch, pulls the CMFB
outputs and the bias mirror gate to VSS and the unit gate line and VCM to
VDD, and clamps every integrating node and both outputs to VDD. VDDA then
has no DC path to VSS. The whole macro draws 65.8 nA at fast with the
inputs held at the active VCM level, and 69.6 nA with the driving stage
released.

When PD falls, the bias loop starts first. The node clamps, the output
clamps and the VCM pull-up are released only when the unit gate line VBP
has come within about 40 mV of its working level, so that VBP's fall does
not pull the wells into forward bias. Over the window from 0.4 ms to 1.4 ms
after PD falls, the tone is within 0.02 dB of its final amplitude and the
output common mode within 5.1 mV (slow). The wake-up draws a peak of
238 uA at tt. The largest forward bias of the pair common modes during
wake-up is 182 mV (tt), 177 mV (slow) and 196 mV (fast), the settled values.
With the tone's swing included, the wells reach 232 mV, 227 mV and 244 mV.

6. Crossings
------------

Each block's shortest bench was run once, without mismatch, at four
crossings of the specification's ranges by ``make crossings`` on this
revision. The record with every printed figure is doc/crossings.rst. The
crossings are listed below.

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

The figures that rows of the specification read are given below. Every
block worked at every crossing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_hot
     - ff_hot_low_supply
     - ss_cold_passives_low
     - ff_hot_passives_high
   * - Cutoff (kHz)
     - 7.5 to 12.5
     - 9.54
     - 8.75
     - 13.55, missed
     - 6.93, missed
   * - Response error (dB)
     - 1.0
     - 0.21
     - 0.31
     - 0.11
     - 0.51
   * - Forward bias, nominal (mV)
     - 200
     - 191.9
     - 193.7
     - 182.6
     - 189.6
   * - Least phase margin (deg)
     - 45 min
     - 64.5
     - 62.6
     - 66.5
     - 63.8
   * - Bias loop phase margin (deg)
     - 45 min
     - 72.3
     - 73.4
     - 69.2
     - 75.8
   * - Header drop (mV)
     -
     - 2.0
     - 1.2
     - 12.3
     - 0.4

The cutoff leaves the window at both passive crossings, as analysis
predicts. The cutoff scales as ln 2 / (R_B C) with R_B of res_high_po and C
of MIM, and the kit's res_high_po spread (1.336 to 1) times the MIM spread
(1.26 to 1) is wider than the window (1.667 to 1), so no centring holds both
crossings without trim. The case stands in the open items of the sign-off.

7. Layout
---------

The first biquad, nipaf_bq1, is drawn by layout/nipaf_bq1.py with gdstk
(``make layout``) and checked by ``signoff run signoff/nipaf_bq1.toml``: zero
DRC errors in Magic's full rules and in the KLayout deck, an LVS match in
netgen, and the section's natural frequency on the extracted netlist. Every
bench of the whole filter simulates Magic's extraction of this cell. The
second biquad is schematic and carries estimated wire loads. Figure 4 shows
the cell.

.. figure:: layout_bq1.png

   nipaf_bq1 as drawn, 796.6 um x 430.8 um (drawn layout, from
   ``make layout-png``). The capacitor array is on the left, the device rows
   on the right.

The cell measures 796.6 um x 430.8 um (0.343 mm2). The table below lists the
matching used in it.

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
     - 16 x 16 array of 22.34 um cap_mim_m3_1 units, 188 active and 68
       dummies with both plates on VSS, 60 of them in the outer ring. Per side, node A holds
       27 units in each floating half and 55 grounded, node B 3 and 9. The
       two floating halves of each node alternate unit by unit, so their
       plates swap evenly.

The schematic cells/nipaf_bq1.spice follows the drawing device for device:
each MIM unit, resistor segment and finger group is an instance of its own.
The extraction adds 12.5 pF of wiring capacitance over the cell. It lowered
the cutoff at tt from 9.58 kHz to 9.44 kHz, and the capacitors were then
re-centred on the extracted netlist (design notes, section 6.5). Part of that
shift is coupling from the met4 top-plate buses to the met3 bottom plates,
which Magic adds on top of the MIM model although the top plate shields most
of it in silicon. The silicon cutoff can therefore come out up to about
1.5 % above the extracted figure.

8. Blocks
---------

The blocks are hand-written SPICE subcircuits in cells/. Their currents at
tt are listed below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Current at tt
   * - nipaf_bias
     - fixed-gmb loop (1x and 2x replicas, drain cascodes, current
       comparator, start-up, overcurrent release) and the diode that drives
       the unit gate line VBP
     - 3.0 uA with nipaf_vcm
   * - nipaf_vcm
     - VCM = VDDA - V_FB from half the bias current through res_high_po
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
       is drawn (section 7)
     -
   * - nipaf_pd
     - header, PD inverter, kills, clamps and the clamp release
     - leakage, and the release's bias
   * - nipaf_core, nipaf
     - the blocks with their loop-break pins, and the macro that joins them
     - 24.7 uA in all
