# Durac at the crossings

The crossings put the process and the supply at opposite ends, with the resistors and capacitors
at the extreme opposite to the transistors: **ss_cross** (ss, 3.6 V, -40 C, res and cap bcs, hbt
wcs) and **ff_cross** (ff, 3.0 V, 105 C, res and cap wcs, hbt bcs). These runs are outside CI:
`signoff sim benches/crossings.toml BENCH --corner ss_cross` (or ff_cross), the project's
benches through the crossing's header, with every leaf drawn and extracted (`make extracted`).
The trim bench trims at 3.3 V as at every corner; line, ripple, loops, pins and start-up use the
crossing's supply and temperature.

## The drawn macro (every leaf extracted)

Start-up bench, trimmed codes, on 7120a2d (the level mirror's PGL bypass CPB in; bench runs of
`signoff sim benches/crossings.toml startup`); in brackets the run on the commit that closed the
drawn macro, before CPB:

| figure | ss_cross | ff_cross | limit |
|---|---|---|---|
| slope, level codes | 81, 65 | 76, 121 | within 1..126, 0..255 |
| settle_us after the 10 us ramp | 19.84 (18.66) | 20.52 (18.10) | 30 |
| iout_end_err_pct | -0.214 % | -0.386 % | ±2 % |
| idd_ua (trimmed, less IOUT) | 87.25 | 72.83 | 90 |
| untrimmed power-up: output error, settle | +14.53 %, 20.71 us (18.93) | -7.61 %, 20.32 us (18.34) | — |

The other benches were not rerun at the crossings on the drawn macro; the 1 MHz ripple at the
supply and temperature ends of the three corners is in signoff (row psr_1mhz_ends). With the repaired OTA
(design review R28) and the other five leaves as schematics, the trim bench gave psr_1mhz 2.30
(ss_cross) and 1.59 (ff_cross) %/V and idd 82.8-83.2 and 70.4-70.7 uA over 3.0-3.6 V (runs on the
repair's own branch before the mirrors were drawn: ff_cross through the bench, ss_cross through a
scratch copy of the benches without the npn13G2 marks at -40 C, docs/failures.md item 43).

## The model's landing (drawn core, other leaves schematic)

| bench | figure | ss_cross | ff_cross | limit |
|---|---|---|---|---|
| trim | untrimmed output at 27 C | +14.54 % | -7.61 % | — |
| trim | slope, level codes | 81, 65 | 76, 121 | within 1..126, 0..255 |
| trim | iout_err_pct (27 C) | +0.095 % | -0.148 % | ±0.5 % |
| trim | tc_dev_pct (-40..105 C) | 0.315 % | 0.360 % | 1.0 % |
| trim | line_pct (3.0..3.6 V) | 0.022 % | 0.213 % | 0.5 % |
| trim | psr_1mhz_pct_per_v | 1.73 | 1.42 | 3 |
| start-up | settle_us after the ramp | 5.64 | 16.31 | 30 |
| start-up | iout_end_err_pct | -0.22 % | -0.39 % | ±2 % |
| start-up | idd_ua (trimmed, less IOUT) | 98.6 | 67.8 | 90 at tt only |
| loop | pm_ptat_deg, pm_ctat_deg | 80.8, 103.8 (-40 C) | 83.2, 92.5 (105 C) | 55 |
| pins | SLOPE0 and LEVEL0, TEST_EN switching point, share of VDD | 0.580, 0.477 | 0.601, 0.496 | 0.35..0.65 |

Every figure holds its limit at both crossings. The start-up bench stopped at ss_cross on the
extracted core before the sense-node caps ('timestep too small' at the PTAT sense node,
docs/failures.md item 42); that mend is in the cell, so no row of the project's own was added.
The schematic runs of the last landing (the same benches, every cell a schematic) gave the same
codes, psr_1mhz 1.67 and 1.27 %/V and phase margins 85.3/114.8 and 86.3/95.4 degrees.
