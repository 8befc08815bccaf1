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

The table gives the specification's rows. Every figure is a schematic figure
(transistors with junction areas and estimated wire loads, no extracted layout,
no model) from the run `signoff run signoff/nipaf.toml` of this revision; its
last line read SIGNOFF OPEN, with the parts not built yet (the model, the
layout of nipaf_bq1, the planted faults and the crossings) on the pending list.
Every row measured on the transistors is met at every corner on the schematic.
The corners are tt (0.9 V, 27 C), slow (ss, 0.81 V, 0 C) and fast (ff, 0.99 V,
70 C).

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| Cutoff, -3 dB | 7.5 kHz to 12.5 kHz | 9.55 kHz | 8.40 kHz | 11.14 kHz | schematic |
| Response error against Butterworth | 0.5 dB at tt, 1.0 dB | 0.30 dB | 0.26 dB | 0.48 dB | schematic |
| PSRR at 1 kHz, worst of 30 samples | 40 dB min | 48.0 dB | 46.9 dB | 51.4 dB | schematic |
| THD at 200 mVpp, 1 kHz | -40 dB max | -43.6 dB | -43.0 dB | -44.0 dB | schematic |
| Output noise, 100 Hz to 10 kHz | 120 uVrms max | 97.4 uVrms | 93.6 uVrms | 100.6 uVrms | schematic |
| Wake-up amplitude error | 0.5 dB max | 0.0001 dB | 0.0000 dB | 0.0000 dB | schematic |
| Wake-up common-mode error | 10 mV max | 1.3 mV | 1.4 mV | 1.2 mV | schematic |
| Active power | 40 uW max | 17.8 uW | | | schematic |
| Power-down current | 100 nA max | | | 42.2 nA | schematic |
| Least phase margin | 45 deg min | 73.3 deg | 75.1 deg | 71.5 deg | schematic |
| Bias current after a 10 ms ramp | 50 nA min | 577 nA | 528 nA | 677 nA | schematic |
| Well forward bias at 70 C | 200 mV max | 192.8 mV | 193.2 mV | 197.3 mV | schematic |
| Model cutoff against transistors | 3 % max | | | | model not built |

The datasheet (doc/datasheet.rst) has the curves and the block summary, the
design review (doc/design_review.rst) the reviewed failing cases, and the design
notes (doc/design_notes.rst) every design failure met so far.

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
| `make check` | the project's test command: the pytest tests of the measurement code, then `signoff run signoff/nipaf.toml` whole, then signoff/pending |

`make tables` regenerates the device tables in tables/ and `make datasheet`
redraws the datasheet's curves from the last sign-off run. `.ci/run` installs
what it needs and runs `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block |
| benches/ | ngspice decks, one per bench, and the shared driving-stage fixture |
| scripts/ | measurement code (measure.py), post scripts of the benches, tables and plots |
| tests/ | pytest tests of the measurement code, with their inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tables/ | device tables generated by scripts/tables.py |
| doc/ | datasheet, design review, design notes and the curves |
