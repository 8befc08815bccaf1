# NIPAF

NIPAF is a hard-macro anti-alias filter for a hearing-aid SoC on SKY130: a
fourth-order Butterworth Gm-C low-pass with a 10 kHz cutoff, held without trim
by a fixed-transconductance bias, running from the 0.81 V to 0.99 V supply that
it shares with the DSP. Two cascaded biquads are built from one bulk-driven
pseudo-differential unit on pfet_01v8_lvt in weak inversion, and the bias loop
forces the bulk transconductance of a replica of that unit to ln 2 / R_B
against res_high_po. The units' well voltage V_FB below VDDA is the loop's
well step plus a complementary part from the kit's vertical PNP, so it falls
by 4 mV to 6 mV from 0 C to 70 C instead of rising. The circuits are
hand-written SPICE for ngspice 45.

```
         VDD ──┤header├── VDDA (switched rail)                PD ──► nipaf_pd
                                                                 (header, kills, clamps)
INP ─10k─┐   ┌────────────┐ B1   ┌────────────┐
         ├──►│ nipaf_bq1  │─────►│ nipaf_bq2  │──┬──► OUTP (2 pF)
INN ─10k─┘   │ Q 0.541    │      │ Q 1.306    │  └──► OUTN (2 pF)
             └──▲──────▲──┘      └──▲──────▲──┘
                │ CMFB ×2│          │ CMFB ×2│      one CMFB per node pair
nipaf_bias ── VBP (diode copy of the fixed-gmb loop) ── gates of every unit
nipaf_vcm  ── VCM = VDDA − V_FB (PNP complementary current) ── CMFB reference, VCM pin
```

## Results

The table gives the specification's rows of this revision as far as its
sign-off run had printed them when this text was written: `.ci/run` on a
clean clone of commit 382b32f, whose netlists are those of this revision,
and the `signoff sim` runs named in the last column. The first biquad,
nipaf_bq1, is simulated from Magic's extraction of its drawn layout in
every bench; the other blocks are schematic. Rows that no run of this
revision has recorded here say so. The last full sign-off record is that
of revision 47752fb (doc/characteristics.rst), which read SIGNOFF OPEN with
forward_bias missed at 209.3 mV.

| Row | Limit | Worst | Where | Run | Status |
|---|---|---|---|---|---|
| Cutoff, -3 dB | 7.5 kHz to 12.5 kHz | 11.97 kHz (10.10 kHz at tt, 8.69 kHz at slow) | fast | .ci/run | met |
| Response error against Butterworth | 0.5 dB at tt, 1.0 dB | 0.29 dB at tt, 0.74 dB | fast | .ci/run | met |
| PSRR at 1 kHz, 30 samples | 40 dB min | 49.7 dB (58.4 dB at tt, 58.9 dB at fast) | slow | .ci/run | met |
| THD at 200 mVpp, 1 kHz, 30 samples | -40 dB max | -42.07 dB at tt (30), -42.08 dB at slow (16 of 30), -40.26 dB at fast (12 of 30, interrupted run) | fast | .ci/run, interrupted run | met so far; 30 samples at slow and fast not recorded here |
| Well forward bias at 70 C, 0.81 V and 0.99 V, 30 samples | 200 mV max | 196.9 mV (1 of 180 runs within 4 mV) | fast, 0.81 V | signoff sim junction, 30 samples | met |
| V_FB at 0 C less at 70 C (own row) | 0 mV to 15 mV | 3.9 mV (5.3 mV at tt, 5.7 mV at slow) | fast | signoff sim bias | met |
| W1 less VCM at 0 C and 70 C (own row) | 2 mV max | 0.21 mV | fast, 0 C | signoff sim bias | met |
| Wake-up amplitude and common-mode error | 0.5 dB, 10 mV max | 0.001 dB, 1.4 mV at slow | slow | signoff sim wake (earlier netlist, see datasheet) | met at slow; tt and fast not recorded here |
| Least phase margin | 45 deg min | 57.7 deg at fast | fast | signoff sim stability (earlier netlist) | met at fast; tt and slow not recorded here |
| Other rows (noise, power, power-down, start-up, model, stretch) | | not recorded on this revision here | | | see revision 47752fb |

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
| VCM | output | VDDA − V_FB (0.71 V at tt), VDD in power-down | input common-mode reference for the driving stage, gate load only; the driving stage's output common mode must follow VCM through a loop of at least 10 kHz bandwidth |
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
