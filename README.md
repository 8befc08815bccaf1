# NIPAF

NIPAF is a hard-macro anti-alias filter for a hearing-aid SoC on SKY130: a
fourth-order Butterworth Gm-C low-pass with a 10 kHz cutoff, held without trim
by a fixed-transconductance bias, running from the 0.81 V to 0.99 V supply that
it shares with the DSP. Two cascaded biquads are built from one bulk-driven
pseudo-differential unit on pfet_01v8_lvt in weak inversion, and the bias loop
forces the bulk transconductance of a replica of that unit to ln 2 / R_B
against res_high_po. The units' well voltage V_FB below VDDA is the loop's
well step plus a complementary part from the kit's vertical PNP, so it falls
by 4 mV to 6 mV from 0 C to 70 C instead of rising. The units' gate line
takes back a copy of the PNP branch's current, which falls with temperature,
so the cutoff falls by no more than about 4 % from 0 C to 70 C. The circuits
are hand-written SPICE for ngspice 45.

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

The table gives every row of the sign-off run inside `.ci/run` on a clean
clone of commit 85a9fc0, whose last lines read SIGNOFF PASS for nipaf,
nipaf_bq1, nipaf_bq2, nipaf_ff_passives_high and nipaf_ss_passives_high
(doc/characteristics.rst, generated from that run), the cutoff at the
passive crossings from `make crossings` on revision 2b08968, and THD at 70 C
with the passives high from `signoff sim` of the thd bench, 30 samples, on
revision a3680ea (datasheet, section 9).
Both biquads are simulated in every bench from Magic's extraction of their
drawn layout, with parallel fingers merged by `make layout`; the other
blocks are schematic. So the rows of the whole filter are tagged extracted
in doc/characteristics.rst. The two own rows (V_FB slope, W1 less VCM) come
from the bias bench, which holds only the schematic nipaf_bias and
nipaf_vcm. Model cutoff and dynamic range come from the state-space model,
read against the transistor filter. That `.ci/run` printed a ci time of
950 s on 8 cores, where the reference load gave R = 12.27 s, and its benches
and faults used 338 R (69.0 minutes) of CPU time (design notes, section
8.5).

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Cutoff, -3 dB | 7.5 kHz to 12.5 kHz | 7.76 kHz (9.52 kHz at tt, 11.76 kHz at fast) | slow | met |
| The same at ss, 70 C with the passives high, 0.81 V and 0.99 V (nipaf_ss_passives_high) | 7.5 kHz to 12.5 kHz | 7.56 kHz | 0.81 V | met |
| The same at the passive crossings, ss, 0.81 V, 0 C, passives low and ff, 0.99 V, 70 C, passives high | 7.5 kHz to 12.5 kHz | 12.91 kHz, 7.21 kHz | make crossings | missed, listed |
| Response error against Butterworth | 0.5 dB at tt, 1.0 dB | 0.20 dB at tt, 0.57 dB | fast | met |
| PSRR at 1 kHz, 30 samples | 40 dB min | 48.3 dB | slow, sample 16 | met |
| THD at 200 mVpp, 1 kHz, 30 samples | -40 dB max | -40.81 dB at the CI corners (-43.43 dB at tt, -42.83 dB at slow), 1 of 90 runs within 1 dB of the limit; -37.85 dB at 70 C with the passives high | fast, sample 25; ff, 0.81 V, 70 C, sample 25 | met at the three CI corners; fails at 70 C with the passives high (listed) |
| Noise, 100 Hz to 10 kHz | 120 uVrms max | 74.1 uVrms | tt | met |
| Wake-up amplitude and common-mode error | 0.5 dB, 10 mV max | 0.002 dB, 1.59 mV | slow | met |
| The same at ff, 0.99 V with the passives high, 0 C to 70 C (nipaf_ff_passives_high) | 0.5 dB, 10 mV max | 0.0001 dB, 1.60 mV | 70 C, 0 C | met |
| The same after a power-up with PD high (own rows, nipaf_ff_passives_high) | 0.5 dB, 10 mV max | 0.0003 dB, 1.60 mV | 0 C | met |
| The same at ss, 70 C with the passives high, 0.81 V and 0.99 V (nipaf_ss_passives_high) | 0.5 dB, 10 mV max | 0.002 dB, 1.29 mV | 0.81 V, 0.99 V | met |
| Settled tone after the wake-up and the power-up (own rows) | 89 mV min | 98.2 mV | ff, 70 C | met |
| Active power at 0.9 V | 40 uW max | 23.8 uW | tt | met |
| Power-down current | 100 nA max | 85.2 nA | fast | met |
| Least phase margin | 45 deg min | 52.4 deg (bias loop) | fast | met |
| Start-up current | 50 nA min | 552 nA | slow | met |
| Well forward bias at 70 C, 0.81 V and 0.99 V, 30 samples | 200 mV max | 193.2 mV; 2 of 180 runs within 7 mV of the limit | fast, 0.81 V, sample 24 | met |
| Model cutoff against the transistor filter | 3 % max | 1.77 % | fast | met |
| V_FB at 0 C less at 70 C (own row) | 0 mV to 15 mV | 3.9 mV (5.0 mV at tt, 5.2 mV at slow) | fast | met |
| W1 less VCM at 0 C and 70 C (own row) | 2 mV max | 0.36 mV | slow | met |
| Ripple rejection (stretch), 30 samples | 30 dB min | 40.8 dB | fast, sample 30 | met |
| Dynamic range (stretch) | 58 dB min | 61.6 dB | fast | met |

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

The project needs `signoff`, the sign-off command that is installed on this
workplace's machines beside ngspice 45, Magic, netgen and the SKY130 kit under
`$PDK_ROOT`. It does not come from this repository, and the project neither
builds nor tests it. Each configuration in signoff/ is run with `signoff run`,
and the limits it reads are unchanged copies of the locked files
(signoff/*.limits.toml). Only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in signoff/pending with
its reason.

| Configuration | What it holds |
|---|---|
| signoff/nipaf.toml | every row of the specification at tt, slow and fast, the project's own rows and two planted faults |
| signoff/nipaf_ff_passives_high.toml | the wake-up rows at ff, 0.99 V with the passives high at 0 C, 27 C, 50 C and 70 C, from power-down and after a power-up with PD high, and one planted fault |
| signoff/nipaf_ss_passives_high.toml | the cutoff window and the wake-up rows at ss, 70 C with the passives high, at 0.81 V and 0.99 V |
| signoff/nipaf_bq1.toml, signoff/nipaf_bq2.toml | DRC, LVS and extraction of each drawn biquad, its section row and its planted fault |

The blocks' netlists, which these configurations share, are listed in
signoff/parts/nipaf_netlists.toml, and the wake bench with its rows that
the two own corner sets share in signoff/parts/nipaf_wake_rows.toml.

## Commands

Two commands do all the set-up on a fresh machine (they install the Python
packages in requirements.txt with pip):

| Command | What it does |
|---|---|
| `make bench CORNER=tt` | the whole filter's benches at one corner (tt, slow or fast) through `signoff sim`, then their results tables; a few minutes |
| `make check` | the project's test command: the pytest tests, then `make layout`, then `signoff run` whole on each configuration in signoff/, then signoff/pending |

`make model CORNER=tt` runs the model bench at one corner and draws the model's
curves against the transistors' into build/model/tt/. `make layout` draws nipaf_bq1 and nipaf_bq2 into build/gds/ and writes the netlists that every bench simulates, Magic's extraction of each GDS with its parallel fingers merged (build/extracted/CELL.merged.spice, by scripts/merge_fingers.py). `make gds` only draws, and `make layout-png` redraws doc/layout_bq1.png and doc/layout_bq2.png from the GDS. `make crossings` runs the block benches at the crossings. `make tables` regenerates the device tables in tables/ and `make datasheet`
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
| scripts/ | measurement code (measure.py), post scripts of the benches, the model bench, the finger merge of extracted netlists, tables and plots |
| tests/ | pytest tests of the measurement code, the model and the finger merge, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tables/ | device tables generated by scripts/tables.py |
| doc/ | datasheet, design review, design notes and the curves |
