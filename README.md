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

Figures from the sign-off runs of this landing (`signoff run signoff/durac.toml`, 30.6 min on
8 cores with its planted fault; `signoff/durac_core.toml`, 9.8 min), schematic view of every cell unless the row says otherwise; each
trimmed figure comes from the whole macro trimmed by its own procedure on ITEST readings. Worst
of the runs named; signoff/pending lists every row not met, with its reason.

| figure | limit | value (worst) | run, view |
|---|---|---|---|
| function_tt: trimmed output at 27 C, tt | ±0.5 % | -0.196 % (slope 78, level 93) | trim bench, tt, schematic |
| iout_27c, three corners | ±0.5 % | -0.196 % (tt); slow_cold +0.010 %, fast_hot -0.160 % | trim bench, schematic |
| iout_27c_mismatch, 20 samples each trimmed | ±0.5 % | +0.212 % (sample 6); -0.189..+0.212 % | trim bench, tt mismatch, schematic |
| tempco, -40..105 C | 1.0 % | 0.360 % (fast_hot); tt 0.350, slow_cold 0.356 | trim bench, schematic |
| tempco_mismatch | 1.0 % | 0.507 % (sample 1) | trim bench, tt mismatch, schematic |
| line_reg, 3.0..3.6 V | 0.5 % | 0.210 % (fast_hot) | trim bench, schematic |
| psr_1mhz | 3 %/V | 2.06 %/V (slow_cold); tt 1.77, fast_hot 1.00 | trim bench, schematic; extracted core at tt: 8.72 %/V (open) |
| psr_20mhz (stretch) | 3 %/V | 4.57 %/V (slow_cold); missed at all three corners | trim bench, schematic |
| pm_ptat, pm_ctat at -40 and 105 C | 55 deg | 84.8 / 95.3 deg over the four runs measured; tt and slow_cold at 105 C not measured (open) | loop bench, schematic |
| core_loops (durac_core.toml) | 55 deg | 79.9 deg (fast_hot, -40 C) over the four runs measured; tt and slow_cold at 105 C not measured (open) | loop bench (`signoff run signoff/durac_core.toml`), extracted view of the drawn core, other leaves schematic |
| DRC, LVS of the drawn core | 0 errors, match | 0 errors, match for all three cells | durac_core.toml |
| settle after a 10 us ramp | 30 us | 9.92 us (fast_hot); tt 8.56, slow_cold 8.47 | start-up bench, trimmed codes, schematic |
| startup_level | ±2.0 % | -0.66 % (fast_hot) | start-up bench, schematic |
| idd, trimmed, test off, tt | 90 uA | 81.9 uA | start-up bench, tt, schematic |
| untrimmed output at 27 C | — | tt +2.28 %, slow_cold -6.42 %, fast_hot +13.08 %; samples -2.61..+8.90 % | trim bench, schematic |
| untrimmed deviation over -40..105 C | — | tt 1.96 %, slow_cold 2.05 %, fast_hot 1.90 % | trim bench, schematic |
| OTA gain, fold current, offset sigma | 80 dB, 20 nA, 1.5 mV | 91.4 dB, 52.7 nA; sigma 1.49 mV (20 seeds, OTA deck outside signoff) | ota bench, schematic |
| start-up injection in the live state | 1 nA | 0.045 nA (fast_hot, 105 C) | op bench, schematic |
| core area (durac_cores + 2 x durac_ota + durac_miller) | — | 102,391 um2 | durac_core.toml, LVS of the drawn core |
| model_agree | 0.4 % | not built | — |

The trim bench takes 60-100 s a corner on one core (24 ngspice processes). `.ci/run` on a clean
clone with an empty HOME took 2148 s on 8 cores at this landing (both configurations side by side:
durac.toml's rows 1349 s and its planted fault 787 s), over the 30-minute aim. Runs at the
crossings (ss at -40 C and 3.6 V, ff at 105 C and 3.0 V) are in docs/crossings.md.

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

    make demo     # the main job: netlists from xschem, then the trim bench at tt (codes and figures)
    make check    # the tests: pytest, `signoff run` on every configuration in signoff/, then signoff/pending

Both install the pinned Python packages they import (numpy, scipy, pytest) and build the
netlists first. `.ci/run` runs `make check` from a clean clone.

## Tools it needs

- `signoff`, the sign-off command of this workplace: it judges every row of the specification
  (signoff/durac.limits.toml and signoff/durac_core.limits.toml, locked) through the project's
  benches, and the drawn core's DRC and LVS. Only a last line `SIGNOFF PASS` is signed off;
  `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.
- ngspice 45, xschem, Magic and Netgen (through signoff), the IHP SG13G2 kit under `$PDK_ROOT`,
  Python 3 with numpy and scipy, make.

## Layout of the project

- `xschem/` leaf cells (.sch, .sym), drawn by `xschem/gen/draw.py` from each leaf's device list
  `xschem/gen/CELL.cell` (the source: one device a line with the reason for its size; edit it, then
  `make schematics`); `make netlists` writes `build/xschem/CELL.spice`.
- `netlist/` the parents `durac_gen` and `durac_top`, hand-written SPICE.
- `layout/durac_core.tcl` the drawn core (durac_cores, durac_ota, durac_miller) in Magic;
  `make layout` writes build/layout/.
- `benches/` the benches, each a Python command that writes plain ngspice decks and runs each with
  `ngspice -b`, one process a step (`steps.py`, `macro.py`), and the OTA deck; the measurement
  functions (`measure.py`).
- `trim/` the trim procedure: `python3 -m trim slope READINGS.csv` prints the slope code for a
  test floor's CSV of readings (temp_c and two current columns, any order);
  `python3 -m trim level --reader "COMMAND"` (or `--table LEVEL.csv`) the level code from
  readings of ITEST. The benches call the same functions (`trim.procedure`).
- `tests/` pytest tests; `tests/cases/` the project's own test inputs; `tests/faults/` planted
  faults (patches applied to a copy by signoff).
- `signoff/` the configurations (durac.toml, durac_core.toml), the locked limits, and `pending`:
  every row or part not met yet, with its reason and best figure.
- `docs/` the design review table, design failures, the core's layout picture.
