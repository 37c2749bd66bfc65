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

RESULTS_TABLE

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
