# Durac

Durac is a trimmed 10 uA bias-current reference for the 3.3 V analog domain of an optical-link
transceiver, designed at transistor level on the open IHP SG13G2 kit (sg13_hv MOS, npn13G2,
rppd, cap_cmim). A PTAT and a CTAT generator, each closed by a two-stage Miller OTA, feed a
temperature and process compensation mirror: a 7-bit mirror sets the CTAT share (the slope), an
8-bit mirror sets the level. A start-up, a test sense that puts I_PTAT, I_CTAT or the output
array itself on one tester pin, and a Python trim procedure for the test floor complete it. After
trim the output is to hold ±1.5 % from -40 to 105 C while the supply ripples.

## Block diagram

```
                VDD ─┬──────────────┬───────────────────────┬──────────────────┐
 ┌ durac_gen ───────┐│              │                       │                  │
 │ durac_ota ─► PGP ┼┼─► slope_mirror: PTAT copy + SLOPE/64 x I_CTAT ─► ISUM    │
 │ durac_miller (Cc,││   (7 bit, cascoded, common-gate output)│                 │
 │  nulling R)      ││                                        ▼                 │
 │ durac_cores: npn ├┼─► test_sense ─► ITEST ◄── IOUT (TEST_SEL1) ◄─ level_mirror:
 │  1:8, R_PTAT, npn,│   (TEST_EN, TEST_SEL1..0)          ISUM x (128+LEVEL)/256, 8 bit
 │  R_CTAT (cascoded)│   cascode_bias ─► VCP                      ─► IOUT ─► 2 pF route
 │ durac_ota ─► PGC ┼┘                                                    + hv NMOS diode
 │ durac_startup ─► VBN (the OTAs' supply-fed bias), kicks PGP/PGC/VCP while dead
 └──────────────────┘
                VSS ─────────────────────────────────────────────────────────────────────
```

## Results

Figures from the sign-off runs of commit 84c0496 (`signoff run signoff/durac.toml`, spec 670 s
and its two planted faults 70 s; `signoff run signoff/durac_core.toml`, both run by `make check`,
12.5 min on 8 cores). docs/datasheet.md gives them by view (model, schematic, extracted) with the
untrimmed spread beside the trimmed one. Every bench simulates the drawn core (durac_cores, durac_ota, durac_miller) as its
extracted view (`make extracted`: signoff's extraction with the schematic's selft=0 on each
npn13G2, fingers merged) and the five undrawn leaves as schematics; signoff's table calls a row
"met on the schematic" while any leaf is undrawn. Each trimmed figure comes from the whole macro
trimmed by its own procedure on ITEST readings. Worst of the runs named; signoff/pending lists
every row not met, with its reason.

| figure | limit | value (worst) | run, view |
|---|---|---|---|
| function_tt: trimmed output at 27 C, tt | ±0.5 % | -0.196 % (slope 78, level 93) | trim bench, tt |
| iout_27c, three corners | ±0.5 % | -0.196 % (tt); slow_cold +0.010 %, fast_hot -0.160 % | trim bench |
| iout_27c_mismatch, 20 samples each trimmed | ±0.5 % | +0.180 % (sample 3); -0.173..+0.180 % | trim bench, tt mismatch |
| tempco, -40..105 C | 1.0 % | 0.360 % (fast_hot); tt 0.350, slow_cold 0.356 | trim bench |
| tempco_mismatch | 1.0 % | 0.535 % (sample 5); 0.294..0.535 % | trim bench, tt mismatch |
| line_reg, 3.0..3.6 V | 0.5 % | 0.209 % (fast_hot); tt 0.057, slow_cold 0.022 | trim bench |
| psr_1mhz | 3 %/V | 2.16 %/V (slow_cold); tt 1.84, fast_hot 0.89 | trim bench |
| psr_20mhz (stretch) | 3 %/V | 4.59 %/V (slow_cold); tt 3.97, fast_hot 3.38; missed | trim bench |
| pm_ptat, pm_ctat at -40 and 105 C | 55 deg | PTAT 80.0-82.9, CTAT 91.7-107.8 deg over the four runs measured; tt and slow_cold at 105 C not measured (kit model, open) | loop bench |
| core_loops (durac_core.toml) | 55 deg | pm_min 80.0 deg (fast_hot, -40 C) over the four runs measured; tt and slow_cold at 105 C not measured (open) | loop bench (`signoff run signoff/durac_core.toml`) |
| DRC, LVS of the drawn core | 0 errors, match | 0 errors, match for all three cells | durac_core.toml |
| settle after a 10 us ramp | 30 us | 10.43 us (fast_hot); tt 9.17, slow_cold 9.27 | start-up bench, trimmed codes |
| startup_level | ±2.0 % | -0.66 % (fast_hot); tt -0.20, slow_cold -0.28 | start-up bench |
| idd, trimmed, test off, tt | 90 uA | 81.9 uA | start-up bench, tt |
| pin_switch_slope, _level, _test | 0.35..0.65 VDD | SLOPE0 and LEVEL0 0.557-0.615, TEST_EN 0.471-0.498 | pins bench, three corners |
| op_balance: OTA input differences | 1 mV | 0.49 mV (fast_hot) | op bench |
| start-up injection in the live state | 1 nA | 0.045 nA (fast_hot, 105 C); not printed at 105 C at tt and slow_cold (open) | op bench |
| OTA gain, fold current | 80 dB, 20 nA | 91.4 dB, 52.7 nA | ota deck |
| untrimmed output at 27 C | — | tt +2.28 %, slow_cold -6.42 %, fast_hot +13.08 %; samples -2.12..+6.80 % | trim bench |
| untrimmed deviation over -40..105 C | — | tt 1.96 %, slow_cold 2.05 %, fast_hot 1.90 %; samples 1.20..2.77 % | trim bench |
| codes (slope, level) | — | tt 78, 93; slow_cold 79, 112; fast_hot 78, 72; samples 71..87, 71..117 | trim bench |
| core area (durac_cores + 2 x durac_ota + durac_miller) | — | 117,971 um2 (37,001 + 2 x 30,180 + 20,610) | durac_core.toml |
| model_agree: model against transistors, trimmed output over -40..105 C | 0.4 % | 0.0050 % (model codes 78, 93, as the transistors') | model bench, tt |
| model_yield (stretch): 200 model samples trimmed, inside ±1.5 % over -40..105 C at 3.0-3.6 V | 99 % | 100 %; worst 0.70 % | model bench, tt (block mismatch from 12 seeded runs) |
| slope_dnl, level_dnl: mirrors' DNL from their bit weights | 0.5 LSB | 4.4e-5 LSB (slope, slow_cold), 3.7e-5 LSB (level, fast_hot) | mirror bench |

The trim bench takes 70 s at tt on one core of an otherwise idle machine (24 ngspice processes;
bench run outside signoff); the model bench 252 s at tt with its twelve mismatch runs four at a
time (4.3 min wall, 11.4 min of processor time; `signoff sim signoff/durac.toml model --corner tt`
on 84c0496). The later bench, with one model process a step where 84c0496 ran two and the
untrimmed sweep taken once, gave the same figures, model card and samples in 306 s by the same
command (the 54 s between the two runs is not traced). The planted faults:
ota_inputs_swapped (fails op_balance), slope_bit3_seven_units (bit 3 of the slope mirror drawn
with 7 units: slope_dnl reads 1.016 LSB and the model's sw3 moves from 8/64 to 7/64) and, in
durac_core.toml, layout_q2_emitter_open (fails LVS). Runs at the crossings (ss at -40 C and 3.6 V, ff at 105 C and 3.0 V)
are in docs/crossings.md. `make check` took 12.5 min on 8 cores at this landing; `.ci/run` adds the
installs and the build of a clean clone to it.

## Pins (durac_top)

| pin | dir | meaning |
|---|---|---|
| VDD, VSS | supply | 3.0-3.6 V, -40..105 C |
| IOUT | out | 10 uA sourced into a diode-connected sg13_hv NMOS (W 4 um, L 1 um) with 2 pF of route; compliance 0.4 V to VDD-1.2 V |
| ITEST | out | tester pin, held at 1.0 V through 1 kOhm; open while TEST_EN=0 |
| SLOPE6..SLOPE0 | in | CTAT share = SLOPE/64 (0..1.98); static 3.3 V CMOS, each into a VDD/VSS inverter pair |
| LEVEL7..LEVEL0 | in | gain = (128+LEVEL)/256 (0.5..1.496); static 3.3 V CMOS |
| TEST_EN, TEST_SEL1, TEST_SEL0 | in | TEST_EN=1: TEST_SEL=00 a copy of I_PTAT, 01 a copy of I_CTAT, 1x the output array steered from IOUT to ITEST |

## The two commands

    make demo     # the main job: netlists, the drawn core's layout and extracted view, then the trim bench at tt (codes and figures)
    make check    # the tests: pytest, `signoff run` on every configuration in signoff/, then signoff/pending

Both install the pinned Python packages they import (numpy, scipy, pytest, klayout, matplotlib) and build the
netlists, the layout and the extracted view first. `.ci/run` runs `make check` from a clean clone.

## Tools it needs

- `signoff`, the sign-off command of this workplace: it judges every row of the specification
  (signoff/durac.limits.toml, signoff/durac_core.limits.toml and
  signoff/durac_mirrors.limits.toml, locked) through the project's benches, and every drawn
  leaf's DRC and LVS. Only a last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
  everything that failed is listed in signoff/pending.
- ngspice 45, xschem, Magic and Netgen (through signoff), OpenVAF (the model bench compiles
  model/durac.va), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, scipy, the klayout
  module (the layout scripts' GDS) and matplotlib (the datasheet's plots), make; the KLayout
  program for `make picture` (docs/layout.png, from layout/layout_png.py).

## Layout of the project

- `xschem/` leaf cells (.sch, .sym), drawn by `xschem/gen/draw.py` from each leaf's device list
  `xschem/gen/CELL.cell` (the source: one device a line with the reason for its size; edit it, then
  `make schematics`); `make netlists` writes `build/xschem/CELL.spice`.
- `netlist/` the parents `durac_gen` and `durac_top`, hand-written SPICE; durac_top carries the
  estimates of the routes between the drawn leaves (gate lines, ISUM, IOUT), to both rails as they
  will be drawn.
- `layout/` the drawn macro in Magic, on the primitives of `layout/draw.tcl`:
  `layout/durac_core.tcl` draws the generator core (durac_cores, durac_ota, durac_miller),
  `layout/durac_mirrors.tcl` the leaves around it (durac_startup, durac_cascode_bias,
  durac_slope_mirror, durac_level_mirror, durac_test_sense); each line shielded to the rail that
  holds it. `make layout` writes build/layout/, `make extracted` the extracted view that every
  bench simulates (`layout/extracted_view.py`: selft=0 back on each npn13G2, fingers merged,
  devices named as in the schematic).
- `benches/` the benches, each a Python command that writes plain ngspice decks and runs each with
  `ngspice -b`, one process a step (`steps.py`, `macro.py`, `fixture.py`), and the OTA deck; the
  measurement functions (`measure.py`); `benches/crossings.toml`, the same benches at the
  crossings, outside CI (docs/crossings.md).
- `trim/` the trim procedure: `python3 -m trim slope READINGS.csv` prints the slope code for a
  test floor's CSV of readings (temp_c and two current columns, any order);
  `python3 -m trim level --reader "COMMAND"` (or `--table LEVEL.csv`) the level code from
  readings of ITEST. The benches call the same functions (`trim.procedure`).
- `model/durac.va` the Verilog-A model of the whole macro (OpenVAF), the view an integrator
  simulates: ports as durac_top, equations and parameters in `model/README.md`; its coefficients
  come from the model bench (`benches/model_bench.py`, `benches/blocks.py`), which measures each
  block's transfer in the macro at the corner, holds the trimmed model against the transistors and
  runs the 200-sample trim yield; `model/durac_tt.spice` is the model card of the typical corner
  that the sign-off run wrote. `make yield` (outside CI) runs the yield on 60 block-mismatch
  patterns.
- `tests/` pytest tests; `tests/cases/` the project's own test inputs; `tests/faults/` planted
  faults (patches applied to a copy by signoff).
- `signoff/` the configurations (durac.toml, durac_core.toml, durac_mirrors.toml), the locked
  limits, and `pending`: every row or part not met or not built yet, with its reason and best
  figure.
- `docs/` the datasheet (`docs/datasheet.md`) and its plots (generated by `docs/plots.py`, `make
  plots` after `make check`), the design review table, design failures, the runs at the
  crossings, the drawn macro's layout picture.
