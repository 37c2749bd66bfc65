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
 │ durac_startup ─► VBN (start bias), kicks PGP/PGC/VCP while dead; each OTA biased from the other line
 └──────────────────┘
                VSS ─────────────────────────────────────────────────────────────────────
```

## Results

Figures from the sign-off run of this landing (`.ci/run` on a clean clone: `make check`, which runs
`signoff run` on signoff/durac.toml, signoff/durac_core.toml and signoff/durac_mirrors.toml side
by side). Every leaf is drawn (layout/durac_core.tcl, layout/durac_mirrors.tcl), passes DRC and
LVS, and every bench simulates all eight leaves as their extracted views (`make extracted`); the
routes between leaves in durac_top are estimates, to both rails as they will be drawn.
docs/datasheet.md gives them by corner with the untrimmed spread beside the trimmed one. Each
trimmed figure comes from the whole macro trimmed by its own procedure on ITEST readings. Worst of
the runs named; signoff/pending lists every row not met, with its reason.

| figure | limit | value (worst) | run |
|---|---|---|---|
| function_tt: trimmed output at 27 C, tt | ±0.5 % | -0.199 % (slope 78, level 93) | trim bench, tt |
| iout_27c, three corners | ±0.5 % | -0.199 % (tt); slow_cold +0.007 %, fast_hot +0.004 % | trim bench |
| iout_27c_mismatch, 20 samples each trimmed | ±0.5 % | -0.265 % (sample 20); -0.265..+0.185 % | trim bench, tt mismatch |
| tempco, -40..105 C | 1.0 % | 0.382 % (fast_hot); tt 0.344, slow_cold 0.351 | trim bench |
| tempco_mismatch | 1.0 % | 0.417 % (sample 14); 0.316..0.417 % | trim bench |
| line_reg, 3.0..3.6 V | 0.5 % | 0.156 % (fast_hot); tt 0.041, slow_cold 0.011 | trim bench |
| psr_1mhz and psr_1mhz_ends: each process at its corner's own supply and temperature and at 3.0 and 3.6 V at -40 and 105 C, the worst of these points | 3 %/V | 2.66 %/V (fast_hot's process, -40 C, 3.0 V); tt 2.48 (-40 C, 3.0 V), slow_cold 2.37 (-40 C, 3.6 V) | trim bench |
| mirrors_ripple (durac_mirrors.toml): psr_1mhz with the five leaves drawn, each corner's own supply and temperature | 3 %/V | 2.34 %/V (slow_cold); tt 2.06, fast_hot 1.56 | trim bench |
| psr_20mhz and psr_20mhz_ends (stretch), the worst of the same points | 3 %/V | 3.82 %/V (tt, -40 C, 3.6 V); slow_cold 3.58 (-40 C, 3.6 V), fast_hot's process 3.75 (-40 C, 3.6 V); missed | trim bench |
| pm_ptat, pm_ctat at -40 and 105 C | 55 deg | PTAT 79.7-83.4, CTAT 84.8-90.5 deg over the six runs | loop bench |
| core_loops (durac_core.toml) | 55 deg | pm_min 79.7 deg (fast_hot, -40 C) | loop bench |
| settle after a 10 us ramp | 30 us | 26.33 us (slow_cold); tt 18.94, fast_hot 16.40 | start-up bench, trimmed codes |
| startup_level | ±2.0 % | -0.38 % (fast_hot); tt -0.20, slow_cold -0.30 | start-up bench |
| idd, trimmed, test off, tt | 90 uA | 80.7 uA | start-up bench, tt |
| idd_supply: idd at 3.0 / 3.3 / 3.6 V, corner temperature | 90 uA | fast_hot 88.1 / 88.3 / 88.5; tt 80.6 / 80.7 / 80.9; slow_cold 70.8 / 71.0 / 71.2 uA | trim bench |
| pin_switch_slope, _level, _test | 0.35..0.65 VDD | SLOPE0 and LEVEL0 0.557-0.616, TEST_EN 0.472-0.498 | pins bench |
| test_pins_open: IOUT, test pins open against driven low | ±0.01 % | 1.3e-4 % (slow_cold); pull-downs 0.14-0.28 uA a pin at 3.6 V | pins bench |
| op_full, op_balance, op_startup_off at -40, 27, 105 C | Newton; 1 mV; 1 nA | Newton at all nine; 0.50 mV (fast_hot, 105 C); 0.043 nA (fast_hot, 105 C) | op bench |
| op_newton: named nodes alone | Newton | fails at all nine (open, pending) | op bench |
| OTA gain, fold current | 80 dB, 20 nA | 90.0 dB, 44.9 nA | ota deck |
| slope_dnl, level_dnl | 0.5 LSB | 3.5e-4, 4.0e-5 LSB | mirror bench |
| slope_dnl_mismatch, level_dnl_mismatch, 20 samples | 0.5, 1 LSB | slope 0.740 LSB (sample 10; 2 of 20 over: open, pending), level 0.541 LSB | mirror bench, tt mismatch |
| model_agree | 0.4 % | 0.0048 % (model codes 78, 93, as the transistors') | model bench, tt |
| model_yield (stretch): 200 model samples on 12 block-mismatch patterns | 99 % | 100 %; worst 0.73 % | model bench, tt |
| DRC, LVS of the eight leaves | 0 errors, match | 0 errors, match for each | all three configurations |
| untrimmed output at 27 C | — | tt +2.28 %, slow_cold -6.43 %, fast_hot +13.08 % | trim bench |
| codes (slope, level) | — | tt 78, 93; slow_cold 79, 112; fast_hot 77, 74 | trim bench |

Areas (signoff's LVS figures, um2): durac_cores 37,001; durac_ota 40,435 (two of them);
durac_miller 14,846; durac_startup 28,262; durac_cascode_bias 6,822; durac_slope_mirror 91,730;
durac_level_mirror 473,970; durac_test_sense 37,420. Core (cores + 2 x OTA + Miller) 132,717;
the five leaves around it (mirrors_area_um2) 638,210; all eight leaves 770,927 um2.
docs/layout.png shows the eight leaves (`make picture`).

The planted faults: ota_inputs_swapped (fails op_balance) and slope_lines_crossed (the slope
mirror's gate lines crossed in durac_top: fails tempco, and moves the model's slope
coefficients) in durac.toml; layout_q2_emitter_open (fails LVS) in durac_core.toml. The start-up
at the crossings and on a 1 ms supply ramp are in docs/crossings.md and the datasheet.

Times. `.ci/run` took 3722 s (62.0 min) from a clean clone of d97be9d with an empty HOME (3811 s
on 7120a2d, the same figures), over the 30 minutes aimed at: this machine runs one ngspice process about 2.7 times slower than the one on which the last
landing's 1428 s was measured (the trim bench's power-up step 70-84 s against 28 s, five runs side
by side on 8 cores), and rows psr_1mhz_ends and psr_20mhz_ends add twelve whole trim bench runs
(each supply and temperature end of each corner: 50.6 of the run's 384 ngspice-minutes). The trim
bench at tt took 263 s here beside its four end runs and, for its last minutes, two start-up runs
(`signoff sim signoff/durac.toml trim --corner tt --samples 0`, each run on its own core); it took
105.5 s on one core of an idle machine on f7bd2e7, against a target of 90 s.

## Pins (durac_top)

| pin | dir | meaning |
|---|---|---|
| VDD, VSS | supply | 3.0-3.6 V, -40..105 C |
| IOUT | out | 10 uA sourced into a diode-connected sg13_hv NMOS (W 4 um, L 1 um) with 2 pF of route; compliance 0.4 V to VDD-1.2 V |
| ITEST | out | tester pin, held at 1.0 V through 1 kOhm; open while TEST_EN=0 |
| SLOPE6..SLOPE0 | in | CTAT share = SLOPE/64 (0..1.98); static 3.3 V CMOS, each into a VDD/VSS inverter pair |
| LEVEL7..LEVEL0 | in | gain = (128+LEVEL)/256 (0.5..1.496); static 3.3 V CMOS |
| TEST_EN, TEST_SEL1, TEST_SEL0 | in | TEST_EN=1: TEST_SEL=00 a copy of I_PTAT, 01 a copy of I_CTAT, 1x the output array steered from IOUT to ITEST; each pulled down inside the macro (0.14-0.28 uA at 3.6 V), so they may be left open; the code pins must be driven |

## The two commands

    make demo     # the main job: netlists, the eight leaves' layouts and extracted views, then the trim bench at tt (codes and figures) and at tt's four supply and temperature ends (the ripple rows)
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
