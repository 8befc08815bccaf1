# NIPAF

NIPAF is a hard-macro anti-alias filter for a hearing-aid SoC on SKY130: a
fourth-order Butterworth Gm-C low-pass with a 10 kHz cutoff, held without trim
by a fixed-transconductance bias, running from the 0.81 V to 0.99 V supply that
it shares with the DSP. Two cascaded biquads are built from one bulk-driven
pseudo-differential unit on pfet_01v8_lvt in weak inversion, and the bias loop
forces the bulk transconductance of a replica of that unit to ln 2 / R_B
against res_high_po. The circuits are hand-written SPICE for ngspice 45.

```
         VDD ──┤header├── VDDA (switched rail)                PD ──► nipaf_pd
                                                                 (header, kills, clamps)
INP ─10k─┐   ┌────────────┐ B1   ┌────────────┐
         ├──►│ nipaf_bq1  │─────►│ nipaf_bq2  │──┬──► OUTP (2 pF)
INN ─10k─┘   │ Q 0.541    │      │ Q 1.306    │  └──► OUTN (2 pF)
             └──▲──────▲──┘      └──▲──────▲──┘
                │ CMFB ×2│          │ CMFB ×2│      one CMFB per node pair
nipaf_bias ── VBP (diode copy of the fixed-gmb loop) ── gates of every unit
nipaf_vcm  ── VCM = VDDA − V_FB ── CMFB reference and VCM pin
```

## Results

The table gives the specification's rows from the run `signoff run
signoff/nipaf.toml` of this revision's netlists. With this revision's
pending list its last line reads SIGNOFF OPEN. The
first biquad, nipaf_bq1, is simulated from Magic's extraction of its drawn
layout in every bench. The other blocks are schematic (transistors with
junction areas and estimated wire loads). The two model rows come from the
state-space model built at each corner from block benches (doc/datasheet.rst,
section 5). Each figure is the worst over the three corners and, where the row has them,
over 30 fixed-seed mismatch samples per corner. `signoff run
signoff/nipaf_bq1.toml` read SIGNOFF PASS (DRC, LVS, extraction, the section's
natural frequency and the planted layout fault).

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| Cutoff, -3 dB | 7.5 kHz to 12.5 kHz | 8.24 kHz (9.49 kHz at tt, 11.37 kHz at fast) | slow | extracted core | met |
| Response error against Butterworth | 0.5 dB at tt, 1.0 dB | 0.21 dB at tt, 0.34 dB | slow | extracted core | met |
| PSRR at 1 kHz, 30 samples | 40 dB min | 47.9 dB | slow | extracted core | met |
| THD at 200 mVpp, 1 kHz, 30 samples | -40 dB max | -40.00 dB (-41.3 dB at tt, -42.6 dB at fast) | slow | extracted core | met, by 0.004 dB |
| Output noise, 100 Hz to 10 kHz | 120 uVrms max | 74.7 uVrms | fast | extracted core | met |
| Wake-up amplitude error | 0.5 dB max | 0.020 dB | slow | extracted core | met |
| Wake-up common-mode error | 10 mV max | 5.1 mV | slow | extracted core | met |
| Active power | 40 uW max | 22.3 uW | tt | extracted core | met |
| Power-down current | 100 nA max | 65.8 nA | fast | extracted core | met |
| Least phase margin | 45 deg min | 57.6 deg | fast | extracted core | met |
| Bias current after a 10 ms ramp | 50 nA min (1200 nA max, own row) | 528 nA to 677 nA | slow, fast | extracted core | met |
| Bias current after release from VBL at VSS (own row) | 50 nA to 1200 nA | 528 nA to 677 nA | slow, fast | extracted core | met |
| Well forward bias at 70 C, 0.81 V and 0.99 V, 30 samples | 200 mV max | 209.3 mV (50 of 180 runs over) | fast, 0.81 V | extracted core | missed, pending |
| Power-down current, driver released (own row) | 100 nA max | 69.6 nA | fast | extracted core | met |
| Model cutoff against transistors | 3 % max | 1.41 % (0.93 % at tt, 0.40 % at slow) | fast | model, extracted core | met |
| 1 MHz square ripple (stretch), 30 samples | 30 dB min | 54.7 dB | slow | extracted core | met |
| Dynamic range (stretch) | 58 dB min | 61.2 dB (61.3 dB at tt, 61.6 dB at fast) | slow | model | met |

The datasheet (doc/datasheet.rst) has the pins and interface requirements,
the electrical characteristics of every row with its typical and worst
figure, the crossings, the curves, power-down and wake-up, the layout and
the known limits, the design review
(doc/design_review.rst) the reviewed failing cases, the design notes
(doc/design_notes.rst) every design failure met so far, and
doc/crossings.rst the record of `make crossings`.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 0.81 V to 0.99 V | shared with the DSP |
| VSS | ground | 0 V | |
| INP, INN | input | VCM ± 50 mV each side | 200 mVpp differential full scale through 10 kOhm per side; in power-down held at or above the active VCM level, or released |
| OUTP, OUTN | output | VCM ± 50 mV each side | 2 pF each; held at VDD in power-down |
| VCM | output | VDDA − V_FB (0.72 V at tt), VDD in power-down | input common-mode reference for the driving stage, gate load only; the driving stage's output common mode must follow VCM through a loop of at least 10 kHz bandwidth |
| PD | input | CMOS, 0 or VDD | high powers the macro down |

## Sign-off

The project needs `signoff`, the sign-off tool of this workplace, on PATH, with
ngspice 45 and the SKY130 kit under `$PDK_ROOT`. `signoff run
signoff/nipaf.toml` runs every bench at the three corners and holds each figure
to the specification's locked limits (signoff/nipaf.limits.toml, an unchanged
copy). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in signoff/pending with its reason.

## Commands

Two commands do all the set-up on a fresh machine (they install the Python
packages in requirements.txt with pip):

| Command | What it does |
|---|---|
| `make bench CORNER=tt` | the whole filter's benches at one corner (tt, slow or fast) through `signoff sim`, then their results tables; a few minutes |
| `make check` | the project's test command: the pytest tests, then `make layout`, then `signoff run` whole on each configuration in signoff/, then signoff/pending |

`make model CORNER=tt` runs the model bench at one corner and draws the model's
curves against the transistors' into build/model/tt/. `make layout` draws nipaf_bq1 into build/gds/ and `make layout-png` redraws doc/layout_bq1.png from it. `make crossings` runs the block benches at the crossings. `make tables` regenerates the device tables in tables/ and `make datasheet`
writes the datasheet's characteristics table (doc/characteristics.rst) and
redraws its curves from the last sign-off run, which it runs first on a fresh
clone. `.ci/run` installs
what it needs and runs `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block |
| benches/ | ngspice decks, one per bench, and the shared driving-stage fixture |
| model/ | the state-space model (nipaf_model.py) and the readers of its parameters |
| scripts/ | measurement code (measure.py), post scripts of the benches, the model bench, tables and plots |
| tests/ | pytest tests of the measurement code and the model, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tables/ | device tables generated by scripts/tables.py |
| doc/ | datasheet, design review, design notes and the curves |
