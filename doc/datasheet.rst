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

All figures in this datasheet are schematic figures (transistor netlists with
junction areas and estimated wire loads, no extracted layout and no model)
from the run ``signoff run signoff/nipaf.toml`` of this revision, unless a
figure names another run.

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
fast (ff, 0.99 V, 70 C, resistors and capacitors low). The junction row is
taken at 70 C on each corner's models and supply, and the PSRR row is the
least of 30 fixed-seed mismatch samples.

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
     - 9.55
     - 8.40
     - 11.14
     - met
   * - Response error against Butterworth (dB)
     - 0.5 at tt, 1.0
     - 0.30
     - 0.26
     - 0.48
     - met
   * - PSRR, 1 kHz, worst sample (dB)
     - 40 min
     - 48.0
     - 46.9
     - 51.4
     - met
   * - THD, 200 mVpp out, 1 kHz (dB)
     - -40 max
     - -43.6
     - -43.0
     - -44.0
     - met
   * - Output noise, 100 Hz to 10 kHz (uVrms)
     - 120 max
     - 97.4
     - 93.6
     - 100.6
     - met
   * - Wake-up amplitude error (dB)
     - 0.5 max
     - 0.0001
     - 0.0000
     - 0.0000
     - met
   * - Wake-up common-mode error (mV)
     - 10 max
     - 1.3
     - 1.4
     - 1.2
     - met
   * - Active power (uW)
     - 40 max
     - 17.8
     -
     -
     - met
   * - Power-down current (nA)
     - 100 max
     -
     -
     - 42.2
     - met
   * - Least phase margin (deg)
     - 45 min
     - 73.3
     - 75.1
     - 71.5
     - met
   * - Bias current after 10 ms ramp (nA)
     - 50 min
     - 577
     - 528
     - 677
     - met
   * - Largest well forward bias at 70 C (mV)
     - 200 max
     - 192.8
     - 193.2
     - 197.3
     - met
   * - Power-down current, driver released (nA)
     - 100 max
     -
     -
     - 44.7
     - met (project row)
   * - Model cutoff against transistors (%)
     - 3 max
     -
     -
     -
     - model not built

The stretch row on 1 MHz square ripple reads 157 dB to 162 dB. Its bench has
no mismatch, so the symmetric netlist leaves almost no differential output
and the figure says little. The dynamic-range stretch row waits on the model.

4. Typical curves
-----------------

The curves are drawn by ``make datasheet`` (scripts/plots.py) from the runs
of the sign-off. Figure 1 shows the differential response at the three
corners against an ideal 10 kHz Butterworth.

.. figure:: ac_response.png

   Differential response, tt, slow and fast (schematic).

Figure 2 shows the differential output noise density. Below about 2 kHz it is
set by the flicker noise of the NMOS loads, which carry 84 % of the
integrated noise power at tt.

.. figure:: noise_density.png

   Differential output noise density (schematic, .noise).

Figure 3 shows the output spectrum with a 1 kHz tone at 200 mVpp. The third
harmonic sets the THD.

.. figure:: thd_spectrum.png

   Output spectrum at 200 mVpp differential, 1 kHz (schematic, transient).

5. Power-down and wake-up
-------------------------

PD high turns the header off, disables the start-up branch, pulls the CMFB
outputs and the bias mirror gate to VSS and the unit gate line and VCM to
VDD, and clamps every integrating node and both outputs to VDD. VDDA then
has no DC path to VSS. The whole macro draws 42.2 nA at fast with the
inputs held at the active VCM level, and 44.7 nA with the driving stage
released. When PD falls, the tone is within 0.0001 dB of its final amplitude
and the output common mode within 1.4 mV over the window from 0.4 ms to
1.4 ms. The wake-up draws a peak of 239 uA at tt, and for some tens of
microseconds the wells see up to 0.31 V of forward bias while the CMFBs pull
the nodes down from VDD.

6. Blocks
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
     - unit transconductor, W/L 100/8 input pair, lvt NMOS loads W/L 1/8
     - 1.15 uA at size 1
   * - nipaf_cmfb
     - bulk-sensing CMFB with degenerated sense and reference pairs, one per
       node pair
     - about 2 uA (sum of its branch currents at the operating point)
   * - nipaf_bq1, nipaf_bq2
     - biquads, Q 0.541 and 1.306, MIM integrating capacitors
     -
   * - nipaf_pd
     - header, PD inverter, kills and clamps
     - leakage only
   * - nipaf_core, nipaf
     - the blocks with their loop-break pins, and the macro that joins them
     - 19.8 uA in all
