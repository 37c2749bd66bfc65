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
 │ durac_miller (Cc)││   (7 bit, cascoded, common-gate output)│                 │
 │ durac_cores: npn ││                                        ▼                 │
 │  1:8, R_PTAT, npn,├─► test_sense ─► ITEST ◄── IOUT (TEST_SEL1) ◄─ level_mirror:
 │  R_CTAT (cascoded)│   (TEST_EN, TEST_SEL1..0)          ISUM x (128+LEVEL)/256, 8 bit
 │ durac_ota ─► PGC ┼┘   cascode_bias ─► VCP                      ─► IOUT ─► 2 pF route
 │ durac_startup ───┘                                                   + hv NMOS diode
                VSS ─────────────────────────────────────────────────────────────────────
```

## Results

Status at this landing: every leaf is a first-cut transistor circuit and the whole macro powers
up at tt, but the trimmed figures do not exist yet: the benches reach operating points of the
whole macro only by continuation (docs/failures.md, item 5b), the bit switches flip steeply at
0.87 VDD so a code change takes thousands of small steps (item 5e'), and the untrimmed walk over
temperature stops at 102 C (item 5i). All figures come from the schematic (no layout yet); "stand-in" marks block benches
whose gate lines came from a stand-in generator. signoff/pending lists every unmet row.

| figure | limit | value | run |
|---|---|---|---|
| function_tt, iout_27c: trimmed output at 27 C | ±0.5 % | not measured | trim bench, tt: its untrimmed walk over temperature stops at 102 C, before the trim |
| untrimmed output at 27 C (slope 64, level 128) | — | +2.41 % | trim bench, tt, schematic |
| untrimmed output after the supply ramp, tt | — | +2.37 % | start-up bench, tt, schematic |
| start-up settling after the 10 us ramp, untrimmed codes | 30 us | 58.3 us | start-up bench, tt, schematic |
| supply current less IOUT, untrimmed codes | 90 uA | 56.9 uA | start-up bench, tt, schematic (mean of the last 10 us) |
| tempco, tempco_mismatch, line_reg, psr_1mhz | 1.0 %, 1.0 %, 0.5 %, 3 %/V | not measured | trim bench: stops before them |
| pm_ptat, pm_ctat | 55 deg | not measured (stand-in cores: 78.8 / 46.9 deg) | loop deck: no Newton operating point; the stand-in figure is the loop deck on a SPICE stand-in of the cores, tt, 27 C |
| OTA open-loop gain, offset sigma | 80 dB, 1.5 mV | 122 dB, 1.36 mV ±0.15 | OTA bench, 40-sample mismatch run, tt |
| level gain law, drift over -40..105 C | — | +0.016 % at 10 uA, <= 0.009 % drift | level-mirror bench, stand-in lines, tt/ss/ff |
| array on ITEST against IOUT | 0.05 % | <= 0.0004 % | level-mirror bench, stand-in lines, three corners |
| IOUT ripple at 1 MHz from the mirrors | 3 %/V (whole macro) | 2.08 %/V | mirror bench, stand-in lines, tt |


## Pins (durac_top)

| pin | dir | meaning |
|---|---|---|
| VDD, VSS | supply | 3.0-3.6 V, -40..105 C |
| IOUT | out | 10 uA sourced into a diode-connected sg13_hv NMOS (W 4 um, L 1 um) with 2 pF of route; compliance 0.4 V to VDD-1.2 V |
| ITEST | out | tester pin, held at 1.0 V through 1 kOhm; open while TEST_EN=0 |
| SLOPE6..SLOPE0 | in | CTAT share = SLOPE/64 (0..1.98); static 3.3 V CMOS |
| LEVEL7..LEVEL0 | in | gain = (128+LEVEL)/256 (0.5..1.496); static 3.3 V CMOS |
| TEST_EN, TEST_SEL1, TEST_SEL0 | in | TEST_EN=1: TEST_SEL=00 a copy of I_PTAT, 01 a copy of I_CTAT, 1x the output array steered from IOUT to ITEST |

## The two commands

    make demo     # the main job: netlists from xschem, then the trim bench at tt (codes and figures)
    make check    # the tests: pytest, `signoff run` on every configuration in signoff/, then signoff/pending

Both install the pinned Python packages they import (numpy, scipy, pytest) and build the
netlists first. `.ci/run` runs `make check` from a clean clone.

## Tools it needs

- `signoff`, the sign-off command of this workplace: it judges every row of the specification
  (signoff/durac.limits.toml, locked) through the project's benches. Only a last line
  `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in
  signoff/pending.
- ngspice 45 with its shared library (the trim and start-up benches drive libngspice through
  ctypes), xschem, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy and scipy, make.

## Layout of the project

- `xschem/` leaf cells (.sch, .sym), written by the scripts in `xschem/gen/` (generated files:
  edit the script, then run it); `make netlists` writes `build/xschem/CELL.spice`.
- `netlist/` the parents `durac_gen` and `durac_top`, hand-written SPICE.
- `benches/` the trim and start-up benches (Python over libngspice), the loop deck and its
  post-processing, the measurement functions.
- `trim/` the trim procedure: `python3 -m trim slope READINGS.csv` prints the slope code for a
  test floor's CSV of readings (temp_c and two current columns, any order);
  `python3 -m trim level --reader "COMMAND"` (or `--table LEVEL.csv`) the level code from
  readings of ITEST. The benches call the same functions (`trim.procedure`).
- `tests/` pytest tests; `tests/cases/` the project's own test inputs.
- `signoff/` the configuration (durac.toml), the locked limits, and `pending`: every row or part
  not met yet, with its reason and best figure.
- `docs/` the design review table, design failures, plots.
